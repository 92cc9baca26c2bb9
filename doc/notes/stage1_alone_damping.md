# Stage 1 alone: a smaller damping resistor

## Attempt

Lower each lb_damp resistor from 66 ohm (rppd 3 um wide, 0.5 um long) to
50 ohm (4 um) or 33 ohm (6 um), so that it damps the Lb lines more near
240 GHz, where stage 1 alone is unstable (note *Stage 1 alone is not stable
at fast_cold*).

## Figures

Each figure comes from a copy of a run deck of commit a29bd3c, with the
resistor's width changed in the copy's extracted lb_damp, run by ngspice
alone. Stage 1 alone: the lb_sweep_input decks of `signoff sim
signoff/invar_dband.toml lb_sweep_input --corner fast_cold,slow_hot --at
hg=0,1 --samples 0 -j 2`, swept at 1.0, 1.2 and 1.6 times Lb. The macro: the
sp decks of `signoff sim signoff/invar_dband.toml sp --corner
slow_hot,fast_cold --samples 0 --at hg=0,1 --at lb_scale=0.8,1,1.2 --at
gnd_scale=1,2 -j 2` and the noise deck of `signoff sim
signoff/invar_dband.toml noise --corner slow_hot --samples 0 --at hg=1`,
read by `tools/sparam.tcl`. The unedited copies give the runs' own figures
to the last digit. The in-band mu is the row's worst case, fast_cold with Lb
at 0.8 times and the ground returns doubled.

| Damping | Stage 1 alone, fast_cold hg = 1: mu and mu-prime at 1.0 times Lb | at 1.6 times | fast_cold hg = 0, at 1.0 times | S21 slow_hot | NF slow_hot | S11 fast_cold | in-band mu |
|---|---|---|---|---|---|---|---|
| 66 ohm, as built | 0.769 and 0.132 | 0.666 and 0.230 | 0.834 and 0.317 | 13.408 dB | 8.918 dB | -10.045 dB | 1.043 |
| 50 ohm | 0.803 and 0.293 | 0.717 and 0.338 | 0.864 and 0.476 | 13.363 dB | 8.931 dB | -10.022 dB | 1.071 |
| 33 ohm | 0.841 and 0.410 | 0.759 and 0.346 | 0.899 and 0.607 | 13.289 dB | 8.952 dB | -10.041 dB | 1.073 |

Narrower still does not help: 22 ohm gives 0.857 and 0.386, 16 ohm 0.854 and
0.292, at nominal Lb, fast_cold, high gain.

## Result

Not taken. The stage stays unstable, and S21 at slow_hot falls 0.045 and
0.12 dB, past the 0.02 dB that an attempt may cost. The in-band mu of the
macro rises from 1.043 to 1.07 with either value.
