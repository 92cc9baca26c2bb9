# Thick buses couple in, out and bcb

## Failure

The first redraw of hbt_array with the CB units upside down
(`cb_base_path_inductance.md`) put all three buses on TopMetal1. out ran
between the rows and crossed bcb to the top edge on a 3.9 um TopMetal2 stub.
DRC and LVS passed, but the extraction read these couplings, against the
first drawn array:

| Between | First array | All TopMetal1 | Now |
|---|---|---|---|
| in and out | none listed | 2.00 fF | 0.53 fF |
| bcb and out | 0.50 fF | 3.26 fF | 1.33 fF |
| in and vss | 3.29 fF | 6.30 fF | 5.71 fF |
| out and vss | 3.63 fF | 6.46 fF | 5.20 fF |
| worst CE-CB node | 1.378 fF | 1.428 fF | 1.422 fF |

in to out is direct feedback around the stage. bcb to out adds to the CB
units' own base-collector capacitance, about 1.9 fF a unit at zero bias in
the kit's model, which sets the base resonator.

## Cause

TopMetal1 is 2.0 um thick, and its least spacing is 1.64 um. Side by side,
two such buses 26 um long couple through their sidewalls. Magic's fringe
terms also reach 8 um (the kit's sidehalo), so a thick edge 4 um from a bus
still couples to it. With the CB upside down, out lies between in and bcb.

## Fix

out is a Metal5 bus, 2.2 um wide, and only a least TopMetal1 island carries it
up to TopMetal2. The island sits midway between in and bcb, and the TopMetal2
stub is 2.0 um wide. bcb's TopVia1 stands 2.0 um up its pads, away from out.
Each pad is one TopVia1 tall, which cut 1.2 to 1.3 fF from in and out to vss.
Vss strips on Metal5 between the buses, tried in a scratch run, took 0.13 to
0.22 fF off the couplings and added 0.05 fF to the CE-CB node, so they were
left out. The
figures in the last column come from `signoff run
signoff/invar_dband_core.toml` on 2026-12-22, extracted layout.

Open: the added capacitance moves the macro's gain peak. In a scratch run at
fast_cold (`cb_base_path_inductance.md`) the peak fell from 145 GHz on the
schematic to 137 GHz with the first array, 131 GHz with this one, and
128 GHz with its bus inductance too. Lload, the coupling capacitor and the
matching need retuning around the drawn core.
