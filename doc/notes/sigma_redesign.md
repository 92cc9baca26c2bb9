# S21's sigma with the drawn leaves

## Failure

The first cut's tuning, with the drawn leaves extracted and the wires between
them modelled, moved the gain peak to 125 to 135 GHz, read 9.3 dB at slow_hot
and went unstable at fast_cold (least mu -0.22 at 1.2 times Lb), because the
first hbt_array's CB-base stub and bus added about 5.4 pH to the 2.9 pH of Lb.
The bus was redrawn on TopMetal1 (about 1.6 pH with its via stacks), and the
networks around the stages had to be tuned again.

## What was tried

Figures are from the sp bench's circuit at the corners, 16 to 40 fixed seeds,
run by a scratch script outside the repository on the extracted leaves:

| Attempt | S21 slow_hot (dB) | sigma fast_cold (dB) | sigma slow_hot (dB) |
|---|---|---|---|
| fast corners' peak centred on 140 GHz (Lload1 125 um) | 11.3 to 11.8 | 0.27 to 0.29 | 0.40 to 0.45 |
| slow corners' peak on 140 GHz (Lload1 102 um) | 14.2 | 0.61 | 0.18 |
| 3.1 and 3.2 kohm across both loads | 14.2 | 0.56 | 0.16 |
| shunt feedback of 0.8 to 3 kohm around stage 1 or 2 | 13.2 to 14.0 | 0.45 to 0.54 | 0.16 to 0.17 |
| a weighted search over the twelve network values | 13.9 | 0.34 (40 seeds) | 0.24 |

A tuned node's detuning relative to its bandwidth is about pi f R dC, with R
its load resistance and dC the capacitance spread, so adding fixed capacitance
does not help, and de-Q resistors cost gain at slow_hot as fast as they flatten
the fast corners. What does help is where each corner's peak sits: the fast
corners, whose peak is sharp, are tuned to peak at 140 to 142 GHz, and the slow
corners, whose response is broad, peak near 132 GHz with 140 GHz on the upper
skirt.

## Result

With the third load-top plate, Lload1 at 88 um read 0.33 dB worst and 13.86 dB
at slow_hot, 89 um 0.31 dB and 13.72 dB, 87 um 0.38 dB and 14.00 dB. Drawing Cc
as its own leaf added about 2 fF and moved the tuning down, so Lload1 went
back to 87 um. CI's sign-off run of commit e15c9c4 (leaves and Cc extracted)
reads sigma of 0.30 dB (tt), 0.28 (slow_cold), 0.27 (slow_hot), 0.30
(fast_cold) and 0.29 (fast_hot) against 0.4 dB, and S21 at slow_hot of
13.73 dB against 13. The gain margin at slow_hot is 0.73 dB, short of the 2.5 dB the plan asked for before drawing, and the
response is still up to 8.2 dB from flat across 130 to 150 GHz.
