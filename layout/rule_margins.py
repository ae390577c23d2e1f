#!/usr/bin/env python3
# LU.b and wide-line spacing margins of one GDS cell, as `name = number` lines
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LUB_LIMIT_UM = 20.0

# wide-line cases of the kit: (rule, line wider than, run above, space) in um
METALS = [
    ("metal1", (8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    ("metal2", (10, 0), [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)]),
    ("metal3", (30, 0), [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)]),
    ("metal4", (50, 0), [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)]),
    ("metal5", (67, 0), [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)]),
    ("topmetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
]

# a space this much wider than the rule counts as nothing to measure
SEARCH_UM = 2.0

CIRCLE_POINTS = 512


class InputError(Exception):
    pass


def fmt(value):
    return f"{value:.3f}"


def load(path, top_name):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise InputError(f"cannot open {path}: {error.strerror}")
    # KLayout reads many formats, so insist on the GDS HEADER record to avoid measuring some other file
    if head != b"\x00\x06\x00\x02":
        raise InputError(f"{path} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}")
    if not layout.has_cell(top_name):
        raise InputError(f"no cell {top_name} in {path}")
    return layout, layout.cell(top_name)


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def grown(pieces, radius):
    # Euclidean growth of convex pieces: sized without cutting corners, then rounded about each corner.
    # KLayout's arcs stay within 1 nm of the circle at 20 um (2.4 nm at 100 um), so a distance is good
    # to about that either way.
    region = db.Region()
    for piece in pieces:
        region.insert(piece.sized(radius, 5).round_corners(0, radius, CIRCLE_POINTS))
    return region


def farthest(area, ties, start):
    # smallest radius (dbu) around the ties that covers every point of area
    pieces = [shape.polygon for shape in ties.decompose_convex().each()]

    def covers(radius):
        return (area - grown(pieces, radius)).is_empty()

    # Double up from a small radius because the merge at a radius much larger than the answer
    # takes most of the time.
    low, high = 0, start
    while not covers(high):
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if covers(middle):
            high = middle
        else:
            low = middle
    return high


def latchup(layout, top, out):
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    wells = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    nplus = activ - psd - shapes(layout, top, NSD_BLOCK) - wells
    ties = (activ & psd) - wells

    if nplus.is_empty():
        out.append("lub: no N+ outside a well")
        return True
    if ties.is_empty():
        out.append("lub: N+ outside a well and no substrate tie")
        return False

    # every point of the N+ counts, not only whether each N+ area reaches a tie at all
    distance = farthest(nplus, ties, round(1 / layout.dbu))
    out.append(f"lub_max_um = {fmt(distance * layout.dbu)}")
    out.append(f"lub_margin_um = {fmt(LUB_LIMIT_UM - distance * layout.dbu)}")
    return distance <= round(LUB_LIMIT_UM / layout.dbu)


def smallest_space(metal, wide, run, window):
    # Shielding is off because KLayout's shielding drops the pair when both lines are wide (each line's
    # edge coincides with its wide part's edge), so the kit's deck misses those. Without it a space can
    # be taken across a short shape in between, which can only make a margin smaller.
    pairs = metal.separation_check(wide, window, min_projection=run + 1, shielded=False)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else None


def spacing(layout, top, name, layer, cases, out):
    metal = shapes(layout, top, layer)
    if metal.is_empty():
        out.append(f"spacing_{name}: no {name} shapes")
        return True
    # TM2.bR leaves inductors out
    outside = " outside IND" if name == "topmetal2" else ""
    body = metal - shapes(layout, top, IND) if outside else metal
    dbu = layout.dbu
    worst = None

    for rule, width, run, space in cases:
        key = f"{name}_{rule.split('.')[1].lower()}"
        half = round(width / dbu) // 2
        # opening by the width limit keeps the parts of a line strictly wider than it
        wide = body.sized(-half).sized(half)
        if wide.is_empty():
            out.append(f"spacing_{key}: no line wider than {width:g} um{outside}")
            continue
        window = round((space + SEARCH_UM) / dbu)
        found = smallest_space(metal, wide, round(run / dbu), window)
        if found is None:
            out.append(f"spacing_{key}: no space under {space + SEARCH_UM:g} um beside a line wider than "
                       f"{width:g} um over a run above {run:g} um")
            continue
        # margins are kept in dbu so that a space exactly at the rule passes
        margin = found - round(space / dbu)
        out.append(f"spacing_um_{key} = {fmt(found * dbu)}")
        out.append(f"spacing_margin_um_{key} = {fmt(margin * dbu)}")
        if worst is None or margin < worst[0]:
            worst = (margin, f"{rule}, {space:g} um beside lines wider than {width:g} um over a run above {run:g} um")

    if worst is None:
        return True
    out.append(f"spacing_margin_um_{name} = {fmt(worst[0] * dbu)}")
    out.append(f"spacing_rule_{name}: {worst[1]}")
    return worst[0] >= 0


def main(argv):
    if len(argv) != 3:
        print("usage: rule_margins.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1], argv[2])
    except InputError as error:
        print(f"rule_margins: {error}", file=sys.stderr)
        return 2

    out = []
    try:
        passed = latchup(layout, top, out)
        for name, layer, cases in METALS:
            passed = spacing(layout, top, name, layer, cases, out) and passed
    except RuntimeError as error:
        print(f"rule_margins: cannot measure {argv[1]}: {error}", file=sys.stderr)
        return 2
    print("\n".join(out))

    if not passed:
        print("rule_margins: violation", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
