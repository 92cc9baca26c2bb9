# Two guard rings on one Activ

## Failure

The first emitter_net placed R_E (rppd) so that the lower side of its guard
ring lay on the upper side of the bypass plate's guard ring. KLayout's DRC
reported 16 to 52 errors each of Cnt.b, Cnt.b1, CntB.a, CntB.a1, CntB.b,
CntB.b2 and M1.c1 along that side.

## Cause

Each of the kit's Magic generators fills its own ring with contacts on its
own grid. Where the rings overlap, the two grids fall within a contact of each
other, and merged contacts read as contact bars of the wrong size.

## Fix

The two rings abut: R_E's ring starts at the plate ring's outer Activ edge,
and one Metal1 patch joins their Metal1 and R_E's lower end. DRC is clean
(`signoff run signoff/invar_dband_core.toml`, 2026-12-22).
