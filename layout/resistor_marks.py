"""Add the implant marks that Magic leaves out of its GDS around poly resistors.

Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0),
so the kit's extraction sees no resistor. Both marks follow the pSD (14/0) that
Magic does write around each resistor body, as in the kit's own PCells.
"""
import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def mark(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        name = cell.name
        if not (name.startswith("rppd") or name.startswith("rhigh")):
            continue
        region = db.Region(cell.shapes(psd)).merged()
        if region.is_empty():
            raise SystemExit(f"{name}: no pSD to follow")
        cell.shapes(extblock).insert(region)
        if name.startswith("rhigh"):
            cell.shapes(nsd).insert(region)
        marked += 1
    if marked == 0:
        raise SystemExit(f"{path}: no resistor cells")
    layout.write(path)
    print(f"{path}: marked {marked} resistor cells")


if __name__ == "__main__":
    mark(sys.argv[1])
