#!/usr/bin/env python3
# ------------------------------------------------------------------
# add_extblock.py: EXTBlock over rppd bodies in Magic's GDS
# ------------------------------------------------------------------

# Magic writes rppd without EXTBlock (111/0), and the kit's LVS deck
# then finds no resistor at all. The block covers PolyRes and its
# touching GatPoly heads grown by 0.18 um (Rppd.d), with gaps under
# 0.31 um closed (EXTB.b).

import sys

import klayout.db as db

POLYRES  = (128, 0)
GATPOLY  = (5, 0)
EXTBLOCK = (111, 0)
GROW_UM  = 0.18
GAP_UM   = 0.31


def add_extblock(layout):
    polyres = layout.layer(*POLYRES)
    gatpoly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    grow = round(GROW_UM / layout.dbu)
    close = round(GAP_UM / layout.dbu / 2)
    cells = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        block = (bodies + heads).merged().sized(grow).sized(close).sized(-close)
        cell.shapes(extblock).insert(block)
        cells += 1
    return cells


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: add_extblock.py IN.gds [OUT.gds]")
    source = argv[1]
    target = argv[2] if len(argv) == 3 else source
    layout = db.Layout()
    layout.read(source)
    cells = add_extblock(layout)
    if cells == 0:
        sys.exit(f"error: {source} holds no PolyRes (128/0)")
    layout.write(target)
    print(f"EXTBlock added in {cells} cells of {target}")


if __name__ == "__main__":
    main(sys.argv)
