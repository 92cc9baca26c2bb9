# rppd lost its pSD in the placement's GDS

## Failure

The first `make layout` with the placement drawn gave a core whose LVS found
no rppd at all (0 in the layout, 10 in the schematic), and whose DRC reported
48 EXTB.c (EXTBlock to pSD) errors round every resistor. The same resistors
passed LVS in emitter_net.gds and mirror.gds, written earlier in the same
Magic session.

## Cause

Magic writes an rppd cell's pSD (14/0) over the whole device on the cell's
first `gds write` in a session, and over its guard ring alone, not the body,
on every later write. A scratch session that writes one rppd cell twice shows
it: the two files differ in pSD only (27 um2). Magic's GDS input reads a
resistor body as rppd only under pSD, so the placement's copy had none.

## Fix

layout/extblock.py, which already adds the EXTBlock that Magic leaves out,
fills the pSD ring of any resistor cell whose body pSD misses, as the first
write has it. The same pass closes gaps under 0.32 um between the EXTBlock
of the bodies in one ring (the mirror's five), which the deck's EXTB.b
(0.31) refused. LVS and DRC of every cell are clean
(`signoff run signoff/invar_dband_core.toml`, 2026-12-23).
