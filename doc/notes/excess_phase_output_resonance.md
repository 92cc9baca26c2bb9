# Excess phase: negative output resistance near 290 GHz

## Failure

With the kit's excess phase on (`sw_nqs = 1` on all nine npn13G2 of
hbt_array), the macro at fast_cold reads |S22| above 1 from 282 to 300 GHz,
so mu and mu-prime fall below 1 there. With the excess phase off, every case
holds 1.004 and 1.0042 from 1 to 300 GHz, and with it on so do the other four
sign-off corners.

| Case, fast_cold, ground return as drawn | mu | mu-prime | Greatest \|S22\| |
|---|---|---|---|
| High gain, Lb 0.8 times | 0.856 | -1.099 | 1.044 near 292 GHz |
| High gain, Lb nominal | 0.909 | -0.764 | 1.024 near 292 GHz |
| High gain, Lb 1.2 times | 0.951 | -0.323 | |
| Low power, Lb 0.8 times | 0.976 | 0.150 | |
| Low power, Lb nominal | 0.991 | 0.703 | |
| Low power, Lb 1.2 times | 1.004 | 1.0042 | |

With the ground return doubled the high-gain range reads 0.777 and -1.086 at
Lb 0.8 times.

Every figure in this note comes from copies of the sp and noise decks that
`signoff run signoff/invar_dband.toml` wrote for commit 69ffdf4, whose circuit
commit a3747ea keeps unchanged. To repeat a case, copy `run.sp` and
`cells.spice` from its folder under `build/signoff/invar_dband/spec/sp/`, add
` sw_nqs=1` to each line of `cells.spice` that ends in `npn13g2 nx=1`, run
`ngspice -b run.sp` in the copy with `SPICE_USERINIT_DIR` set to the kit's
`libs.tech/ngspice` folder and `PDK=ihp-sg13g2`, and read the result with
`tclsh tools/sparam.tcl sp.s2p`. The drawn leaves are their extracted
netlists and the matching networks are schematic, so the figures are on the
schematic in signoff's terms.

## Cause

The resonance lives in stage 2's common-base device, whose base reaches
ground through an inductive path. Its output was split from the output
network by an AC current into the collector node, once with stage 2 in place
and once with stage 2 disconnected (its collector fed by a copy of the load
stub). At 290 GHz, high gain, nominal Lb, fast_cold:

| Node | Excess phase off | Excess phase on |
|---|---|---|
| Stage 2's output, core alone | -1.8 - j16.0 ohm | -4.2 - j14.3 ohm |
| Output network seen from the collector | | 47.8 - j9.8 ohm |
| Stage 2's CB-base bus | 2.3 + j14.4 ohm | 2.4 + j15.4 ohm |
| Stage 2's load top | 2.6 + j1.6 ohm | 2.7 + j1.6 ohm |

The CB-base bus is inductive above C_B's series resonance near 100 GHz
(about 8 pH at 290 GHz, from the bus halves, the Lb lines, the fork bars,
C_B's feeds and the stage's shared return). Through the common-base device
this appears at the collector as a negative resistance, which is already
-1.8 ohm at 290 GHz with the excess phase off and grows to -4.2 ohm with the
extra 0.28 ps of delay. The load top stays a few ohms at 290 GHz, so it is not
part of the loop.

Changing one part at a time (high gain, nominal Lb, excess phase on) confirms
it. Stage 2's Lb lines at 3, 8 and 12 um, instead of 5, read mu-prime -0.05,
-1.35 and -1.43. Stage 2's outbus or its shared return shortened to nothing
lifts mu-prime to 0.18 or 0.11, and the load top's damping resistor at 40 ohm
instead of 10 leaves it at -0.83.

## Attempts

Each attempt was judged at fast_cold with the excess phase on (both ranges,
Lb 0.8, 1.0 and 1.2 times) and with the excess phase off on S21 at slow_hot
(13.408 dB), S11 at fast_cold (-10.045 dB), the noise figure at slow_hot
(8.9175 dB), mu and mu-prime in all 60 sp cases, and the in-band mu at
fast_cold with Lb 0.8 times and the return doubled (1.043).

1. **A resistor across each of stage 2's Lb lines**, as lb_damp does for
   stage 1, with its return wire of 5.68 um (kit rppd, 0.5 um long). Not taken.
   The 5 um line is a small part of the base path's inductance, and the
   resistor's wire adds its own.

   | Resistor | mu-prime, Lb 0.8 | mu-prime, nominal | mu-prime, Lb 1.2 | mu-prime, low power |
   |---|---|---|---|---|
   | 66 ohm | -1.126 | -0.793 | -0.342 | 0.665 |
   | 30 ohm | -1.111 | -0.731 | -0.171 | 0.764 |
   | 15 ohm | -1.071 | -0.600 | 0.115 | 0.915 |

2. **A trap at the output pad**: a resistor in series with a 268 um shorted
   stub (80 ohm, Q 30), a quarter wave at 140 GHz and a half wave at 280 GHz,
   so that the resistor loads the pad only near 280 GHz. The resistor was an
   ideal one. Not taken. The open stub's own loss at 140 GHz costs S21 at
   slow_hot, and a resistor large enough to keep that under 0.05 dB no longer
   holds mu.

   | Resistor | S21 at slow_hot, off | mu, Lb 0.8, on | mu-prime, Lb 0.8, on |
   |---|---|---|---|
   | 300 ohm | 13.351 dB | not run | not run |
   | 600 ohm | 13.356 dB | 0.989 | 0.965 |
   | 1000 ohm | 13.361 dB | 0.934 | 0.644 |
   | 1500 ohm | 13.367 dB | 0.908 | 0.283 |

3. **An RC from each end of stage 2's CB-base bus to ground**: 4 um of
   TopMetal1 feed (z0 64 ohm, Q 20), an rppd of 5 ohm (40 um wide, 0.5 um
   long), a 5.8 um cap_cmim (about 50 fF) and its own 0.5 pH via stack to the
   ground plane (scaled by the ground-return parameter). At 290 GHz the two
   RCs make the bus resistive (5.3 - j1.4 ohm instead of 2.4 + j15.4), while at 140 GHz the cap's reactance keeps the
   bus near its old value (0.48 + j3.17 ohm instead of 0.30 + j2.91). Stage
   2's output then reads +3.0 - j16.0 ohm at 290 GHz. It meets every
   condition above, and it was taken (see Fix). It is not drawn, and the
   feed and via are estimates.

   | Figure | Now | With the RC |
   |---|---|---|
   | mu and mu-prime, fast_cold, excess phase on, 12 cases (both ranges, three Lb, both returns) | 0.777 and -1.099 | 1.004 and 1.0042 |
   | Least of mu and mu-prime from 200 to 300 GHz, same 12 cases | -1.099 | 1.095 |
   | mu and mu-prime, excess phase on, the other four corners | 1.004 and 1.0042 | 1.004 and 1.0042 |
   | S21 at 140 GHz, slow_hot, high gain | 13.408 dB | 13.410 dB |
   | S11 at 140 GHz, fast_cold, high gain | -10.045 dB | -10.011 dB |
   | S11 at 140 GHz, fast_cold, Lb 1.2 times | -9.564 dB | -9.518 dB |
   | Noise figure at 140 GHz, slow_hot | 8.9175 dB | 8.9204 dB |
   | mu and mu-prime, all 60 sp cases | 1.004 and 1.0042 | 1.004 and 1.0042 |
   | Least in-band mu, all 60 sp cases | 1.0429 | 1.0731 |
   | Sigma of S21, fast_cold, the sign-off run's 40 samples | 0.3939 dB | 0.3957 dB |

   Every row is with the excess phase off unless it says otherwise. The
   in-band mu at fast_cold with Lb 0.8 times and the return doubled was
   least at 277 GHz; with the RC it is least on the lower skirt near 103 GHz.
   The result holds with the feed at 0.5 or 12 um and with the resistor at
   about 6.7 ohm (30 um wide). A sweep to 450 GHz of the two worst cases
   (fast_cold, excess phase on, Lb 0.8 times, high gain with the return
   doubled and low power) reads mu and mu-prime of 1.066 or more above
   300 GHz.

The tone, power, kick and coupling benches were not run with the RC, nor the
stage 2 alone rows, nor any corner but fast_cold and slow_hot for S21, S11
and the noise figure.

## Fix

The third attempt is `spice/bus_damp.sp`, one instance at each end of the
bus in `spice/output_stage.sp` (xbdl and xbdr), and the lb_sweep bench
carries the same two on stage 2 alone. The rest of the macro
is as it was. `signoff sim signoff/invar_dband.toml sp --corner
slow_hot,fast_cold --samples 0 --at hg=1 --at lb_scale=0.8,1,1.2 --at
gnd_scale=1,2` on the change reads S21 13.41 dB at slow_hot, S11 -10.01 dB at
fast_cold (-9.52 dB at 1.2 times Lb), and an in-band mu of 1.073 at
fast_cold, as the copies above gave. Stage 2 alone at fast_cold, high gain,
now reads mu-prime 0.842 at its nominal Lb (0.388 before); its mu of -0.369
near 45 GHz, the emitter bypass's dip, is unchanged. The planted Lb slip of
stage 2 (50 um lines) still fails the mu row: 0.397 near 137 GHz at
fast_cold with Lb at 0.8 times. The whole sign-off run of the change is
named in the README.
