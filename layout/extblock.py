"""Adds EXTBlock (111/0) over every rppd of a Magic-written GDS, which Magic leaves out on IHP.

python3 layout/extblock.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# The kit's rppd has EXTBlock 0.18 um beyond its poly, heads included.
MARGIN_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if marker.is_empty():
        sys.exit(f"{source}: no rppd marker (128/0) found")
    bodies = poly.interacting(marker) + marker
    block = bodies.sized(int(round(MARGIN_UM / layout.dbu))).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
