"""Add the rhigh layers that Magic leaves out of its GDS: python3 layout/rhigh_marks.py GDS.

Magic writes an rhigh resistor without EXTBlock (111/0) and nSD (7/0), so neither the kit's DRC
deck nor its extraction sees a resistor there. Both layers are drawn over the resistor's poly,
heads included, 0.18 um wider, and merged across the narrow gaps of a resistor array.
"""

import sys

import klayout.db as db

POLY, POLYRES, NSD, EXTBLOCK = (5, 0), (128, 0), (7, 0), (111, 0)
ENCLOSURE_UM = 0.18
MERGE_UM = 0.155


def mark(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    units = round(ENCLOSURE_UM / layout.dbu), round(MERGE_UM / layout.dbu)
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        sys.exit(f"{path} holds no resistor body on {POLYRES}")
    resistors = (poly.interacting(bodies) + bodies).merged().sized(units[0]).sized(units[1]).sized(-units[1])
    for layer in (NSD, EXTBLOCK):
        top.shapes(layout.layer(*layer)).insert(resistors)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rhigh_marks.py GDS")
    mark(sys.argv[1])
