"""Add the EXTBlock (111/0) that Magic leaves out over every rppd of a GDS, in its top cell."""

import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)


def main(path, top):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(top)
    if cell is None:
        sys.exit(f"{path} has no cell {top}")
    regions = {}
    for spec in (POLY, POLYRES, EXTBLOCK):
        index = layout.layer(*spec)
        regions[spec] = db.Region(cell.begin_shapes_rec(index))
    bodies = (regions[POLY].interacting(regions[POLYRES]) | regions[POLYRES]).merged()
    if regions[POLYRES].is_empty():
        sys.exit(f"{path} has no rppd")
    # Rppd.d wants 0.18 um around the whole poly; closing the gaps keeps EXTB.b clean
    block = bodies.sized(180).sized(160).sized(-160) | regions[EXTBLOCK]
    cell.shapes(layout.layer(*EXTBLOCK)).insert(block.merged())
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
