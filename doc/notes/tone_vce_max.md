# p1db bench: stage 2 passes vce_max before compression at tt

## Failure

The p1db bench runs with ngspice's safe-operating-area check on (`warn=1`).
At tt the four CB units of stage 2 pass the model's vce_max of 1.6 V from the
-28 dBm step on, while the input 1 dB compression point is -25.4 dBm, so the
limit is passed 2.6 dB below compression rather than a few dB past it. At
slow_hot they pass it from the -16 dBm step, 0.5 dB past the 1 dB point at
-16.5 dBm. ngspice prints at most eight such warnings a step (`maxwarns`), and
these four units take all of them, so another HBT past the limit later in a
step would not show.

## Cause

The CB collector of stage 2 sits at 1.97 V and its emitter at 0.87 V at tt, a
DC collector-emitter voltage of 1.10 V. A collector swing of 0.50 V peak takes
it to 1.6 V, and the output network reaches that swing at about -2 dBm of
output power, while the gain is still only 0.4 dB below its small-signal value.

## Fix

None yet. The CB base divider sets the DC voltage; it moved from 0.90 to 0.93 of VCC for noise after these runs, which takes a little more from the CB, so a lower
ratio buys swing above at the cost of CE headroom below. The datasheet states
the input that keeps every HBT within vce_max as an absolute maximum rating:
-34 dBm, set by fast_cold, from the p1db bench at the five corners on commit
d7391d8 (tt -24 dBm, slow_cold -20, slow_hot -14, fast_hot -28).
