"""Adds EXTBlock (111/0) over the rppd resistors of a GDS that Magic wrote without it.

The kit's Magic output rule puts EXTBlock over the whole polysilicon of each resistor
(body and heads, where PolyRes 128/0 marks the body) grown by 0.18 um, with notches under
0.31 um closed. Magic leaves that layer out of its GDS (signoff help drawn), so the layout
script's GDS gets it here, cell by cell, from the same rule.

    python3 layout/extblock.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18
CLOSE_UM = 0.155


def add_extblock(layout):
    poly = layout.layer(*GATPOLY)
    res = layout.layer(*POLYRES)
    ext = layout.layer(*EXTBLOCK)
    grow = round(GROW_UM / layout.dbu)
    close = round(CLOSE_UM / layout.dbu)
    added = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(res))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        block = (heads + bodies).merged().sized(grow).sized(close).sized(-close)
        cell.shapes(ext).insert(block)
        added += block.count()
    return added


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: extblock.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    added = add_extblock(layout)
    if added == 0:
        raise SystemExit(f"{argv[1]}: no PolyRes shapes; nothing to block")
    layout.write(argv[2])
    print(f"extblock: {added} EXTBlock shapes added in {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
