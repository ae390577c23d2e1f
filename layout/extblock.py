# EXTBlock (111/0) over every rppd that Magic wrote: the pSD box of the device, which encloses its poly by 0.18 um
import pya

layout = pya.Layout()
layout.read(gds)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        box = cell.bbox_per_layer(psd)
        if box.empty():
            raise RuntimeError(f"{cell.name} has no pSD")
        cell.shapes(extblock).insert(box)
layout.write(gds)
