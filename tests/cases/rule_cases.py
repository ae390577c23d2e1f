#!/usr/bin/env python3
# Layouts of known answer for layout/rule_margins.py, as CASE.gds with top cell CASE
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "t2": (134, 0)}


def draw(layout, cell, boxes):
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def write(folder, name, boxes, child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    draw(layout, top, boxes)
    # child: (boxes, x, y, rotated by 90 degrees)
    if child:
        sub = layout.create_cell(name + "_sub")
        draw(layout, sub, child[0])
        turn = db.DCplxTrans(1, 90 if child[3] else 0, False, child[1], child[2])
        top.insert(db.DCellInstArray(sub.cell_index(), turn))
    layout.write(os.path.join(folder, name + ".gds"))


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def lub_cases():
    strip = tie(-1, -5, 0, 25)
    near, far = nplus(10, 0, 19, 2), nplus(10, 10, 17, 12)
    ties_left, ties_right = tie(-16, -5, -15, 5), tie(6, -5, 7, 5)
    return {
        "lub_pass": strip + nplus(15, 0, 19, 10),
        "lub_fail": strip + nplus(15, 0, 21, 10),
        "lub_at_limit": strip + nplus(15, 0, 20, 10),
        "lub_diagonal": tie(0, 0, 1, 1) + nplus(10, 10, 13, 14),
        # the near end reaches the tie, the far end does not
        "lub_far_end": tie(-1, -5, 0, 5) + nplus(5, 0, 22, 1) + nplus(5, 0, 6, 4),
        "lub_two_worse_first": strip + near + far,
        "lub_two_worse_last": strip + far + near,
        "lub_near_tie_first": ties_right + ties_left + nplus(0, 0, 1, 1),
        "lub_near_tie_last": ties_left + ties_right + nplus(0, 0, 1, 1),
        # P+ in an NWell is no tie
        "lub_nwell_p": strip + nplus(25, 0, 26, 1) + tie(34, 0, 35, 1) + [(NWELL, 33, -1, 36, 2)],
        "lub_blocked": strip + nplus(40, 0, 41, 1) + [(NWELL, 39, -1, 42, 2)]
                       + nplus(40, 10, 41, 11) + [(PWELL_BLOCK, 39, 9, 42, 12)]
                       + nplus(40, 20, 41, 21) + [(NSD_BLOCK, 39, 19, 42, 22)],
        "lub_no_tie": nplus(0, 0, 1, 1),
        "lub_no_nplus": [(METAL[1], 0, 0, 1, 1)],
    }


def pair(layer, width, space, run, wide_length, narrow_width):
    # a wide line along x from 0, and a line above it over the given run, starting 1 um in
    return [(layer, 0, 0, wide_length, width), (layer, 1, width + space, 1 + run, width + space + narrow_width)]


def wide_cases(tag, layer, width_e, space_e, space_f):
    step = 0.01
    e = lambda width=width_e + 0.11, space=space_e, run=3: pair(layer, width, space, run, 5, 0.2)
    f = lambda width=10.5, space=space_f, run=11: pair(layer, width, space, run, 12, 0.5)
    return {
        f"{tag}e_fail": e(space=space_e - step),
        f"{tag}e_pass": e(space=space_e + step),
        f"{tag}e_at_rule": e(space=space_e),
        f"{tag}e_run_under": e(space=space_e - 0.02, run=1 - step),
        f"{tag}e_run_at": e(space=space_e - 0.02, run=1),
        f"{tag}e_run_over": e(space=space_e - 0.02, run=1 + step),
        f"{tag}e_narrow": e(width=width_e, space=space_e - 0.03),
        f"{tag}e_width_over": e(width=width_e + step, space=space_e - 0.03),
        f"{tag}e_both_wide": pair(layer, 0.5, space_e - step, 3, 5, 0.5),
        # a notch: the narrow line joins the wide one at its far end
        f"{tag}e_notch": e(space=space_e - step) + [(layer, 4, 0, 4.2, 1)],
        f"{tag}e_two_worse_first": e(space=space_e + step) + [(layer, 1, -0.3 - 0.2, 4, -0.3)],
        f"{tag}e_two_worse_last": [(layer, 1, -0.3 - 0.2, 4, -0.3)] + e(space=space_e + step),
        f"{tag}f_fail": f(space=space_f - 0.05),
        f"{tag}f_pass": f(space=space_f + 0.05),
        f"{tag}f_run_under": f(space=space_f - 0.1, run=10 - step),
        f"{tag}f_narrow": f(width=10, space=space_f - 0.1),
    }


def topmetal2_cases():
    layer = METAL["t2"]
    line = lambda width=5.5, space=4.9, run=55: pair(layer, width, space, run, 60, 2)
    return {
        "tm2_fail": line(),
        "tm2_pass": line(space=5.1),
        "tm2_at_rule": line(space=5),
        "tm2_run_under": line(space=3, run=49.9),
        "tm2_run_over": line(space=3, run=50.1),
        "tm2_narrow": line(width=5, space=3),
        "tm2_in_ind": line() + [(IND, -1, -1, 61, 6.5)],
    }


def main(folder):
    os.makedirs(folder, exist_ok=True)
    cases = lub_cases()
    cases.update(wide_cases("m1", METAL[1], 0.3, 0.22, 0.6))
    for n in (2, 3, 4, 5):
        cases.update(wide_cases(f"m{n}", METAL[n], 0.39, 0.24, 0.6))
    cases.update(topmetal2_cases())
    for name, boxes in cases.items():
        write(folder, name, boxes)

    # N+ in a subcell: x 15 to 19 once placed, as in lub_pass; turned, it reaches x 25
    write(folder, "lub_subcell", tie(-1, -5, 0, 25), (nplus(0, 0, 4, 10), 15, 0, False))
    write(folder, "lub_subcell_turned", tie(-1, -5, 0, 25), (nplus(0, -10, 4, 0), 15, 0, True))

    # inputs that must be refused
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("this is no layout\n")
    with open(os.path.join(folder, "lub_pass.gds"), "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[: len(whole) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_cases.py FOLDER")
    main(sys.argv[1])
