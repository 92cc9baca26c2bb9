"""Add EXTBlock over poly resistors in a GDS, and mend their pSD.

Magic writes the kit's rppd without EXTBlock (111/0), which the kit's layer
rules ask for over a poly resistor and its heads; without it the resistor is
no device. This adds the layer in each cell that draws a resistor body
(PolyRes 128/0): the body and the GatPoly heads that touch it, grown by
0.18 um as Magic's own output rule for that layer intends, with gaps under
0.32 um between the bodies of one ring closed (the deck's EXTBlock notch is
0.31). Magic also writes an rppd cell's pSD (14/0) over its ring alone, not
over the body, from the second `gds write` of that cell in one session on;
where pSD misses a body, the pSD ring is filled as the first write has it.
The file is rewritten in place.

    $PYTHON_EXE layout/extblock.py FILE.gds [FILE.gds ...]
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
GROW_UM = 0.18
CLOSE_UM = 0.16


def add_extblock(path):
    """Add EXTBlock in every resistor cell of one file; return how many bodies."""
    layout = db.Layout()
    layout.read(path)
    res = layout.find_layer(*POLYRES)
    if res is None:
        return 0
    poly = layout.layer(*GATPOLY)
    ext = layout.layer(*EXTBLOCK)
    psd = layout.layer(*PSD)
    grow = int(round(GROW_UM / layout.dbu))
    close = int(round(CLOSE_UM / layout.dbu))
    bodies = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(res))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(body)
        # Refuse a body with no heads: Magic drew something unexpected
        for piece in body.each_merged():
            if heads.interacting(db.Region(piece)).is_empty():
                raise SystemExit(f"{path}: resistor body in {cell.name} has no poly heads")
        block = (body + heads).merged().sized(grow).sized(close).sized(-close)
        cell.shapes(ext).insert(block)
        # Fill the pSD ring where it misses the body
        implant = db.Region(cell.shapes(psd)).merged()
        if not (body - implant).is_empty():
            cell.shapes(psd).insert(implant.hulls() - implant)
        bodies += body.merged().count()
    layout.write(path)
    return bodies


def main(paths):
    if not paths:
        raise SystemExit("usage: extblock.py FILE.gds [FILE.gds ...]")
    for path in paths:
        print(f"extblock: {path}: {add_extblock(path)} resistor bodies")


if __name__ == "__main__":
    main(sys.argv[1:])
