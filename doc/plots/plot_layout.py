# Renders drawn cells side by side with the kit's layer colours: plot_layout.py OUT.png CELL.gds [CELL.gds ...]
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 15.0

png, sources = sys.argv[1], sys.argv[2:]
layout = db.Layout()
sheet = layout.create_cell("sheet")
tops = []
x = 0.0
for path in sources:
    part = db.Layout()
    part.read(path)
    source = part.top_cell()
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    box = cell.dbbox()
    sheet.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.top)))
    tops.append(cell.cell_index())
    x += box.width() + GAP_UM

# only the cells' port labels, not the device procedures' own
for cell in layout.each_cell():
    if cell.cell_index() in tops:
        continue
    for layer in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(layer).each(db.Shapes.STexts)]
        for shape in texts:
            cell.shapes(layer).erase(shape)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
view.set_config("text-lazy-rendering", "false")
view.show_layout(layout, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.select_cell(sheet.cell_index(), 0)
view.max_hier()
box = sheet.dbbox().enlarged(3, 3)
height = 1000
width = int(height * box.width() / box.height())
view.zoom_box(box)
view.save_image(png, width, height)
