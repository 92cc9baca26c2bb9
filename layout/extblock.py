"""Add EXTBlock over poly resistors in a GDS.

Magic writes the kit's rppd without EXTBlock (111/0), which the kit's layer
rules ask for over a poly resistor and its heads; without it the resistor is
no device. This adds the layer in each cell that draws a resistor body
(PolyRes 128/0): the body and the GatPoly heads that touch it, grown by
0.18 um as Magic's own output rule for that layer intends. The file is
rewritten in place.

    $PYTHON_EXE layout/extblock.py FILE.gds [FILE.gds ...]
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(path):
    """Add EXTBlock in every resistor cell of one file; return how many bodies."""
    layout = db.Layout()
    layout.read(path)
    res = layout.find_layer(*POLYRES)
    if res is None:
        return 0
    poly = layout.layer(*GATPOLY)
    ext = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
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
        block = (body + heads).merged().sized(grow)
        cell.shapes(ext).insert(block)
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
