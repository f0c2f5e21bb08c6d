# Writes the rule script's test layouts (GDS) into the folder given; generated, never committed.
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL3, METAL5, TOPMETAL2 = (8, 0), (30, 0), (67, 0), (134, 0)


def base(layout, cell):
    """A clean start: an N+ active 3 um from a substrate tie, an N+ well tie, a short Metal1 line."""
    box(layout, cell, ACTIV, 0, 0, 10, 2)
    box(layout, cell, ACTIV, 13, 0, 15, 2)
    box(layout, cell, PSD, 12.9, -0.1, 15.1, 2.1)
    box(layout, cell, NWELL, 0, 40, 60, 50)
    box(layout, cell, ACTIV, 2, 42, 58, 44)
    box(layout, cell, METAL1, 0, 5, 5, 5.5)


def box(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def pair(layout, cell, layer, x, y, wide, long, space, other, run):
    """A wide line and a narrower neighbour beside it over a common run."""
    box(layout, cell, layer, x, y, x + long, y + wide)
    box(layout, cell, layer, x, y + wide + space, x + run, y + wide + space + other)


CASES = {
    "clean": lambda l, c: (
        pair(l, c, METAL1, 0, 10, 1.0, 5, 0.25, 0.16, 5),         # 0.25 >= 0.22
        pair(l, c, METAL1, 10, 10, 1.0, 5, 0.19, 0.16, 0.8),      # run 0.8: only 0.18 applies
        pair(l, c, METAL3, 20, 10, 0.5, 5, 0.25, 0.2, 5),         # 0.25 >= 0.24
        pair(l, c, METAL5, 0, 60, 12, 15, 0.7, 0.3, 12),          # 0.7 >= 0.6
        pair(l, c, TOPMETAL2, 100, 0, 6, 60, 5.5, 2, 55)),        # 5.5 >= 5
    "lu_far": lambda l, c: box(l, c, ACTIV, 40, 0, 45, 2),       # 25 um from the tie
    "lu_part": lambda l, c: box(l, c, ACTIV, 0, -6, 40, -4),     # its right end is beyond 20 um
    "m1_wide": lambda l, c: pair(l, c, METAL1, 0, 10, 0.4, 5, 0.20, 0.16, 2),
    "m1_huge": lambda l, c: pair(l, c, METAL1, 0, 10, 12, 15, 0.4, 0.3, 12),
    "m3_wide": lambda l, c: pair(l, c, METAL3, 0, 10, 0.5, 5, 0.22, 0.2, 2),
    "m5_huge": lambda l, c: pair(l, c, METAL5, 0, 60, 12, 15, 0.5, 0.3, 11),
    "tm2_wide": lambda l, c: pair(l, c, TOPMETAL2, 100, 0, 6, 60, 4, 2, 55),
}

folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)
for name, extra in CASES.items():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    base(layout, cell)
    extra(layout, cell)
    layout.write(os.path.join(folder, f"{name}.gds"))

# no pSD at all: no tie can be told from an N+ area
layout = db.Layout()
cell = layout.create_cell("no_psd")
box(layout, cell, ACTIV, 0, 0, 10, 2)
box(layout, cell, METAL1, 0, 5, 5, 5.5)
layout.write(os.path.join(folder, "no_psd.gds"))
print(f"rule cases: {len(CASES) + 1} layouts in {folder}")
