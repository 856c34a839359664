"""Add EXTBlock (111/0) over every rppd of a GDS written by Magic.

Magic writes rppd without EXTBlock. The resistor's own pSD is the pSD
polygon that touches its SalBlock, so EXTBlock is drawn as exactly those
polygons, in the cell that holds them.

usage: gds_extblock.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    psd = layout.find_layer(*PSD)
    salblock = layout.find_layer(*SALBLOCK)
    if salblock is None:
        return 0
    if psd is None:
        psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    added = 0
    for cell in layout.each_cell():
        blocks = db.Region(cell.shapes(salblock))
        if blocks.is_empty():
            continue
        covered = db.Region(cell.shapes(psd)).merged().interacting(blocks)
        if covered.is_empty():
            raise SystemExit(f"gds_extblock: {cell.name} has SalBlock with no pSD around it")
        cell.shapes(extblock).insert(covered)
        added += covered.count()
    return added


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: gds_extblock.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    added = add_extblock(layout)
    layout.write(argv[2])
    print(f"gds_extblock: {added} EXTBlock shapes in {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
