# Drawn Cc over its first row limit at slow_hot

## Failure

The first `coupling_cap` row of `signoff/invar_dband_core.toml` held Cc between
23.4 and 29.5 fF. The drawn cell read 29.83 fF at slow_hot and missed
(`signoff sim signoff/invar_dband_core.toml coupling_cap`, extracted cell,
tt 27.21 fF, fast_cold 24.60 fF).

## Cause

The limits took Cc as 1.5 fF/um2 of plate area alone (26.08 fF) times the
corner's 0.9 to 1.1. The kit's cap_cmim also carries an edge term of 40 aF
per um of perimeter, 0.67 fF on a 4.17 um plate, which the corners do not
scale. The schematic cell alone gives 26.75 fF at tt, 29.36 fF at the wcs cap
corner and 24.14 fF at bcs (kit models, same bench). The drawn cell adds
0.46 fF of wiring between the pins, 1.7 % of Cc.

## Fix

The row now holds 24.1 to 30.2 fF: the schematic's corner values with up to
3 % (0.8 fF) of wiring beside them. By the model's formula (not simulated),
a plate of 4.10 um would read 23.8 fF at fast_cold and one of 4.25 um 30.9 fF
at slow_hot, so either misses.

The bench met two ngspice traps on the way: `ac lin 2 1g 2g` gives one point,
not two, and vectors made by `let` after one analysis are out of reach after
the next (each analysis opens a plot of its own). It sweeps three points and
keeps the first figure in a variable.
