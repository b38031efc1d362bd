#!/usr/bin/env python3
"""Write the small GDS cases of the own rule scripts (rules/lub.py, rules/widespace.py) into a folder."""
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def box(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def tie(layout, cell, x, y):
    """A 1 um substrate tie with one contact, lower-left corner at (x, y)."""
    box(layout, cell, ACTIV, x, y, x + 1, y + 1)
    box(layout, cell, PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(layout, cell, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def write(folder, name, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    draw(layout, cell)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(folder / f"{name}.gds"), options)


# LU.B
# The tie spans x 0 to 1; an N+ box's far corner sets the worst distance.
def lub_pass(layout, cell):
    tie(layout, cell, 0, 0)
    box(layout, cell, ACTIV, 5, 0, 15, 1)          # 14 um at (15, 0)


def lub_fail(layout, cell):
    tie(layout, cell, 0, 0)
    box(layout, cell, ACTIV, 25, 0, 31, 1)         # 30 um at (31, 0)


def lub_near_far(layout, cell):
    tie(layout, cell, 0, 0)
    box(layout, cell, ACTIV, 5, 0, 13, 1)          # 12 um
    box(layout, cell, ACTIV, -26, 0, -20, 1)       # 26 um at (-26, 0)


def lub_far_near(layout, cell):
    tie(layout, cell, 0, 0)
    box(layout, cell, ACTIV, 5, 0, 27, 1)          # 26 um at (27, 0)
    box(layout, cell, ACTIV, -12, 0, -6, 1)        # 12 um


def lub_in_well(layout, cell):
    tie(layout, cell, 0, 0)
    box(layout, cell, ACTIV, 5, 0, 15, 1)          # 14 um
    box(layout, cell, NWELL, 30, -2, 45, 3)
    box(layout, cell, ACTIV, 34, 0, 40, 1)         # in the well, not counted


def lub_no_tie(layout, cell):
    box(layout, cell, ACTIV, 5, 0, 15, 1)


def lub_diagonal(layout, cell):
    tie(layout, cell, 0, 0)
    box(layout, cell, ACTIV, 13, 13, 17, 17)       # corner (17, 17) is 16 by 16 from (1, 1): 22.627 um


def labelled(layout, cell):
    tie(layout, cell, 0, 0)
    box(layout, cell, ACTIV, 5, 0, 15, 1)          # 14 um
    for name, x in (("A", 0), ("B", 4)):
        box(layout, cell, METAL1, x, 3, x + 1, 4)
        cell.shapes(layout.layer(8, 2)).insert(db.DBox(x, 3, x + 1, 4))
        cell.shapes(layout.layer(8, 2)).insert(db.DText(name, db.DTrans(x + 0.5, 3.5)))


# WIDE-LINE SPACE
# Pairs of lines 10 um long; the space and the width decide.
def pair(layout, cell, layer, x, width, space, length=10.0, offset=0.0):
    box(layout, cell, layer, x, 0, x + width, length)
    box(layout, cell, layer, x + width + space, offset, x + 2 * width + space, offset + length)


def space_pass(layout, cell):
    pair(layout, cell, METAL2, 0, 0.5, 0.30)       # margin 0.06


def space_fail(layout, cell):
    pair(layout, cell, METAL2, 0, 0.5, 0.12)       # 0.12 under 0.24


def space_short_run(layout, cell):
    pair(layout, cell, METAL2, 0, 0.5, 0.12, offset=9.2)   # run of 0.8 um, not checked


def space_narrow(layout, cell):
    pair(layout, cell, METAL2, 0, 0.3, 0.22)       # not wider than 0.39, not checked


def space_metal1(layout, cell):
    pair(layout, cell, METAL1, 0, 0.4, 0.18)       # 0.18 under 0.22


def space_two_orders(layout, cell, first, second):
    pair(layout, cell, METAL2, 0, 0.5, first)
    pair(layout, cell, METAL2, 20, 0.5, second)


def space_topmetal2(layout, cell):
    pair(layout, cell, TOPMETAL2, 0, 6.0, 4.0, length=60.0)   # 4 under 5


CASES = {
    "lub_pass": lub_pass, "lub_fail": lub_fail, "lub_near_far": lub_near_far,
    "lub_far_near": lub_far_near, "lub_in_well": lub_in_well, "lub_no_tie": lub_no_tie,
    "lub_diagonal": lub_diagonal, "labelled": labelled,
    "space_pass": space_pass, "space_fail": space_fail, "space_short_run": space_short_run,
    "space_narrow": space_narrow, "space_metal1": space_metal1,
    "space_wide_first": lambda layout, cell: space_two_orders(layout, cell, 0.20, 0.23),
    "space_wide_last": lambda layout, cell: space_two_orders(layout, cell, 0.23, 0.20),
    "space_topmetal2": space_topmetal2,
}

if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gen_rule_cases.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        write(folder, name, draw)
