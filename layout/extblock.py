"""Add EXTBlock over poly resistors in a GDS, mend their pSD, and mark rhigh.

Magic writes the kit's rppd and rhigh without EXTBlock (111/0), which the
kit's layer rules ask for over a poly resistor and its heads; without it the
resistor is no device. This adds the layer in each cell that draws a resistor
body (PolyRes 128/0): the body and the GatPoly heads that touch it, grown by
0.18 um as Magic's own output rule for that layer intends, with gaps under
0.32 um between the bodies of one ring closed (the deck's EXTBlock notch is
0.31). Magic also writes a resistor cell's pSD (14/0) over its ring alone,
not over the body, from the second `gds write` of that cell in one session
on; where pSD misses a body, the pSD ring is filled as the first write has
it.

Magic writes rhigh as it writes rppd, without the nSD (7/0) that makes the
poly n-doped, so nothing in the file tells the two apart. The layout scripts
name each device cell after its generator, so a resistor cell whose name
begins with "rhigh" gets nSD over the same area as its EXTBlock, inside its
filled pSD, as the kit's own rhigh cell draws pSD, nSD and EXTBlock as one
shape; one whose nSD would reach its ring's Activ is refused. Every other
resistor cell is left as rppd. The file is rewritten in place.

    $PYTHON_EXE layout/extblock.py FILE.gds [FILE.gds ...]
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
PSD = (14, 0)
RES = (24, 0)
ACTIV = (1, 0)
NSD = (7, 0)
RHIGH_PREFIX = "rhigh"
GROW_UM = 0.18
CLOSE_UM = 0.16


def add_extblock(path):
    """Add EXTBlock in every resistor cell of one file, and nSD in its rhigh cells.

    Return how many bodies, and how many of them are rhigh.
    """
    layout = db.Layout()
    layout.read(path)
    res = layout.find_layer(*POLYRES)
    if res is None:
        return 0, 0
    poly = layout.layer(*GATPOLY)
    ext = layout.layer(*EXTBLOCK)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    activ = layout.layer(*ACTIV)
    resmark = layout.find_layer(*RES)
    grow = int(round(GROW_UM / layout.dbu))
    close = int(round(CLOSE_UM / layout.dbu))
    bodies = 0
    rhigh = 0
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
        # Not over an rsil body (under RES, 24/0): Magic draws its ring's pSD
        # open round that n-type poly, and reads no rsil under pSD.
        doped = body
        if resmark is not None:
            doped = body - db.Region(cell.shapes(resmark))
        implant = db.Region(cell.shapes(psd)).merged()
        if not (doped - implant).is_empty():
            cell.shapes(psd).insert(implant.hulls() - implant)
        count = body.merged().count()
        # Dope an rhigh's body n-type over its EXTBlock
        # nSD over the ring's Activ would make that tap n-type.
        if cell.name.startswith(RHIGH_PREFIX):
            if not db.Region(cell.shapes(activ)).interacting(block).is_empty():
                raise SystemExit(f"{path}: nSD of {cell.name} would reach its ring's Activ")
            cell.shapes(nsd).insert(block)
            rhigh += count
        bodies += count
    layout.write(path)
    return bodies, rhigh


def main(paths):
    if not paths:
        raise SystemExit("usage: extblock.py FILE.gds [FILE.gds ...]")
    for path in paths:
        bodies, rhigh = add_extblock(path)
        print(f"extblock: {path}: {bodies} resistor bodies, {rhigh} of them rhigh")


if __name__ == "__main__":
    main(sys.argv[1:])
