# Emitter inductance in stage 1: not taken

## Finding

A series emitter inductance Le in stage 1's CE units, the classic inductively
degenerated input, moves S11 at fast_cold but not the noise figure at
slow_hot. The best candidate improves the noise figure by 0.02 dB and S11 by
0.4 dB, and costs 0.12 dB of S21 at slow_hot. It was not taken.

## How it was run

Every figure comes from copies of the sp and noise decks that
`signoff run signoff/invar_dband.toml` wrote for commit a3747ea (the
`run.sp` and `cells.spice` of `build/signoff/invar_dband/spec/sp/CASE` and
`noise/slow_hot_hg_1`). Each copy was edited and run by `ngspice -b run.sp`
alone, and its S-parameters were read by `tclsh tools/sparam.tcl sp.s2p`.
The drawn leaves are extracted and the matching networks are schematic, so
the figures are "on the schematic". High-gain range throughout, unless a row
says otherwise. In each copy stage 1 got its own copy of cascode_core, so
stage 2 kept its emitters unchanged. The unedited copies reproduced the
sign-off run: S21 13.408 dB and a noise figure of 8.9175 dB at slow_hot, and
S11 of -10.045 dB at fast_cold.

## Ideal Le in each CE emitter, input network as it is

| Le a unit (pH) | S21 slow_hot (dB) | NF slow_hot (dB) | S11 fast_cold (dB) | S11 at 0.8 / 1.2 Lb (dB) | S21 fast_cold (dB) |
|---|---|---|---|---|---|
| 0 | 13.408 | 8.9175 | -10.045 | -10.47 / -9.56 | 30.99 |
| 2 | 13.363 | 8.930 | -10.73 | -11.17 / -10.24 | 30.83 |
| 6 | 13.271 | 8.955 | -12.20 | -12.66 / -11.66 | 30.52 |
| 10 | 13.181 | 8.981 | -13.82 | -14.33 / -13.23 | 30.23 |
| 15 | 13.068 | 9.016 | -16.16 | -16.77 / -15.44 | 29.87 |

Each pH buys about 0.37 dB of S11 at fast_cold, and costs 0.006 dB of noise
figure and 0.023 dB of S21 at slow_hot.

## Input network retuned

The input stub (72 to 96 um, 84 now) and the DC block (5.0 to 6.6 um,
5.8 now) were swept at Le of 0, 5, 10 and 15 pH, and finer at 6 to 12 pH.
Some points of the front:

| Le (pH) | Stub (um) | Block (um) | S21 slow_hot (dB) | NF slow_hot (dB) | S11 fast_cold (dB) |
|---|---|---|---|---|---|
| 0 | 84 | 5.8 | 13.408 | 8.9175 | -10.045 |
| 0 | 84 | 5.4 | 13.492 | 8.965 | -10.54 |
| 0 | 96 | 6.2 | 13.216 | 8.853 | -6.61 |
| 6 | 90 | 5.6 | 13.290 | 8.899 | -10.46 |
| 8 | 90 | 5.6 | 13.249 | 8.909 | -11.07 |
| 10 | 93 | 5.6 | 13.189 | 8.900 | -10.70 |
| 10 | 90 | 5.8 | 13.168 | 8.910 | -11.26 |
| 12 | 96 | 5.6 | 13.129 | 8.899 | -10.37 |

No point improved the noise figure at slow_hot by more than 0.02 dB while S11
at fast_cold improved by 0.3 dB, and every point with Le whose noise figure
stayed at or under 8.9175 dB lost 0.065 dB or more of S21 at slow_hot (Le of
5 pH, stub 90 um, block 5.4 um: 13.343 dB, 8.917 dB, -10.30 dB).

## The best candidate at every deck

Le of 6 pH a unit, stub 90 um, DC block 5.6 um.

| Case | Figure | Now | Candidate |
|---|---|---|---|
| slow_hot | S21 (dB) | 13.408 | 13.290 |
| slow_hot | NF (dB) | 8.9175 | 8.8993 |
| slow_hot, Lb 0.8 / 1.2 | S21 (dB) | 13.308 / 13.494 | 13.191 / 13.374 |
| slow_hot, low-power range | S21 (dB) | 10.787 | 10.690 |
| slow_hot, cje, cjc, cjcp 2 % up | S21 (dB) | 12.923 | 12.810 |
| slow_hot, cje, cjc, cjcp 2 % up | NF (dB) | 9.019 | 9.000 |
| fast_cold, Lb 0.8 / 1.0 / 1.2 | S11 (dB) | -10.47 / -10.04 / -9.56 | -10.89 / -10.46 / -10.00 |
| fast_cold | S21 (dB) | 30.99 | 30.37 |
| fast_cold, 12 cases (both ranges, Lb 0.8 to 1.2, returns 1 and 2) | least mu, 1 to 300 GHz | 1.0040 | 1.0040 |
| fast_cold, same 12 cases | least in-band mu | 1.0429 | 1.0454 |

The least mu falls at 1 GHz in both. The candidate misses the targets for
taking it: its noise figure gain is 0.018 dB against 0.1 dB, and S21 at
slow_hot falls by 0.12 dB in the high-gain range and 0.10 dB in the low-power
range.

As a drawn element, 6 pH a unit is about 3 pH in each pair's feed, that is
7.5 um more of the 4 um TopMetal1 feed (13.7 um). With the networks moved
outward, so that the input feed keeps its 33.79 um, that feed read 13.280 dB,
8.906 dB and -10.48 dB (S21 and NF at slow_hot, S11 at fast_cold): the feed's
loss adds 0.007 dB of noise figure to the ideal Le. With the networks moved
down and the input feed 7.5 um longer (41.29 um), S11 fell back to -9.91 dB.
Each CE drop 15 um long on Metal2 instead of 3.8 um read 13.273 dB, 8.912 dB
and -10.46 dB. None was drawn.

## Cause

The source is already close to stage 1's noise match at slow_hot. Noise
parameters at RFIN, fitted at 140 GHz from 25 source impedances (30 to 75 ohm
with -30 to +30 ohm in series, ideal elements, a fit error of about 0.01 dB),
give a least noise figure of 8.869 dB at 44.5 - j8.1 ohm and Rn of 92.5 ohm,
against 8.9155 dB from 50 ohm. No input network can therefore give more than
about 0.05 dB. Le does not lower that floor: it cuts stage 1's gain at 140 GHz,
so the noise of its CB units and of stage 2 counts for more at the input, and
the least noise figure rises to 8.885 dB at 4 pH and 8.909 dB at 10 pH. What
Le does is raise the input's real part, most where fT is highest, which is
why S11 at fast_cold moves and the noise figure at slow_hot does not. A noise
figure of 8.5 dB at slow_hot needs a lower floor, from stage 1's devices and
the CE-CB node, and not a better match.
