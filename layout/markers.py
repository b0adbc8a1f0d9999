# ==============================================================================
# markers.py  resistor marker layers that Magic leaves out
# ==============================================================================

# Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so both
# are added over each resistor's pSD, as the kit's own cells draw them.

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
    resistors = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rhigh_"):
            targets = [nsd, extblock]
        elif cell.name.startswith("rppd_"):
            targets = [extblock]
        else:
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            raise SystemExit(f"{path}: resistor cell {cell.name} has no pSD")
        for target in targets:
            cell.shapes(target).insert(region)
        resistors += 1
    if resistors == 0:
        raise SystemExit(f"{path}: no rppd or rhigh cell found")
    layout.write(path)
    print(f"{path}: markers added to {resistors} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: markers.py GDS")
    mark(sys.argv[1])
