# Stage 2's bus damping, drawn

## Failure

The bus damping RC (5 ohm of rppd, 40 um wide, in series with a 50 fF
cap_cmim) was sized on the schematic to make each end of stage 2's CB-base
bus resistive near 290 GHz. Its first drawing climbed to the upper metals
over the resistor's heads, which stood two 40 um via walls 0.6 um apart: 19 fF
across the resistor, which shunted it at 290 GHz.

## Cause

A 40 um wide, 0.5 um long resistor has heads as long as it is wide, so any
metal that follows the heads upwards faces its twin over the whole width.

## Fix

Each head runs out on Metal2 past the guard ring before it climbs, which
brings the capacitance across the resistor to 11 fF. A guard ring replaced by
end taps only took the heads' capacitance to ground from 15.6 to 12.7 fF, and
was not taken. Drawn and extracted, the RC reads 2.73 to 3.18 ohm of real part
at 290 GHz over the corners (the schematic 4.18 to 4.75 ohm), and 3.1 - j12.7
ohm at 140 GHz at tt (the schematic -j18 to -j21 ohm). A scratch copy of the
lb_sweep deck with the drawn leaf, its 4 um feed and 0.5 pH via read stage 2
alone at fast_cold, high gain, with mu-prime 0.935 at the nominal Lb and 0.882
at 1.6 times, against 0.842 and 0.752 with the schematic leaf; slow_hot reads
1.0548 and 1.0547. The excess phase case that the RC exists for was not run
on the drawn leaf in that scratch copy.
