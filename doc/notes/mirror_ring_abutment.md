# The mirror's rings and the nets' rings

## Failure

The first drawn mirror abutted R_E_ref's guard ring on the ring of the five
base resistors, and the stage abutted the mirror on the emitter nets' plate
rings and the two nets on each other. KLayout's DRC reported Cnt.b (15 in the
mirror), M1.b and M1.e along those sides, Metal2 and Metal3 under the least
area (0.144 um2) on the resistor heads with a via, and LVS refused both R_E
resistors: they reached vss only through the substrate.

## Cause

Two rppd rings are 0.3 um wide, so their contact rows lie under 0.18 um apart
when they abut; the rings' own Metal1 ends 0.14 um apart, under the deck's
spacing. A rppd head's Metal2 is 0.36 by 0.37 um. The nets' rings and the
mirror touched no metal that reached the stage's vss pin, so signoff counted
the resistors' ground ends open.

## Fix

R_E_ref is generated without contacts on its lower side (`gbc 0`), so the
row's ring alone contacts the shared side. Metal1 patches join the abutted
rings' Metal1. The via pads on the heads run 0.25 um on over the ring. A
Metal1 tie runs from each outer substrate tap of hbt_array down to the R_E
rings, and in the core from stage 1's outer taps up to stage 2's nets, a DC
tie and not an RF return. DRC and LVS are clean
(`signoff run signoff/invar_dband_core.toml`, 2026-12-23).
