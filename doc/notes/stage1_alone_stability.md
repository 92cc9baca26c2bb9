# Stage 1 alone is not stable at fast_cold

## Failure

The lb_sweep_input bench (`benches/lb_sweep_input.sp`) puts stage 1 alone
between 50 ohm ports: `cascode_core` with its own `bias_dac` (units 5), the
24 um Lb lines with an `lb_damp` and its wire across each, and the 83 um load
stub. At fast_cold it is not unconditionally stable at any swept Lb, and at
slow_hot it is stable up to three times Lb with its least mu near 21 GHz.

| Corner, range | mu at nominal Lb | mu-prime at nominal Lb | lesser at 1.2 times | mu and mu-prime at 1.6 times | MAG at 140 GHz |
|---|---|---|---|---|---|
| fast_cold, hg = 1 | 0.769 near 235 GHz | 0.132 near 244 GHz | 0.180 | 0.666 and 0.230 near 204 GHz | 16.79 dB |
| fast_cold, hg = 0 | 0.834 near 227 GHz | 0.317 near 239 GHz | 0.325 | 0.735 and 0.324 near 200 GHz | 15.22 dB |
| slow_hot, hg = 1 | 1.031 near 21 GHz | 1.062 | 1.031 | 1.031 and 1.062 | 8.06 dB |
| slow_hot, hg = 0 | 1.032 near 21 GHz | 1.059 | 1.032 | 1.032 and 1.059 | 6.01 dB |

The figures come from `signoff sim signoff/invar_dband.toml lb_sweep_input
--corner fast_cold,slow_hot --at hg=0,1 -j 2` (the stage 1 half of `make
lb-sweep`) at commit 13ec5ba, with the drawn leaves extracted and the wires
between them lumped at their drawn length. Between 50 ohm ports |S11| stays
near 0.64 and |S22| below 0.99 from 170 to 290 GHz, so the stage does not
oscillate there by itself, but some passive source or load does make it
oscillate. The macro's own mu rows hold, because stage 2's input through Cc
is not such a load.

## Cause

Above the series resonance of Lb and C_B (about 91 GHz with 5.1 pH and four
150 fF plates), the CB base sees an inductance, and the CB then shows a
negative resistance at its collector. Even at Lb of 0.01 um, mu reads 0.984
and mu-prime 0.898 at 300 GHz, because the bus, the fork bars and C_B's
feeds are an inductance of their own. The lb_damp resistors, at 66 ohm
across a line of j15 ohm at 240 GHz, take out part of it: without them the
same bench reads mu 0.593 and mu-prime -1.295 at fast_cold, high gain. The
dip moves down in frequency and deepens as Lb grows.

## Fix

Not made. Three attempts were made, each one lever of loss at a time (notes
*Stage 1 alone: a smaller damping resistor*, *Stage 1 alone: a de-Q
resistor across Lload1* and *Stage 1 alone: loss in C_B's return*). None of
them kept the macro's S21 at slow_hot within 0.02 dB, so none was taken.
With all three together (33 ohm dampers, 1 kohm across Lload1, 4 ohm in
C_B's return) stage 1 alone at fast_cold, high gain, reads mu 1.019 and
mu-prime 1.001 at nominal Lb and 1.002 and 1.001 at 1.6 times, but the macro
falls to 11.90 dB of S21 and 9.41 dB of noise figure at slow_hot, past the
specification's 13 dB and 9 dB. The base resonator that brings the gain at
140 GHz is the element that goes unstable 100 GHz above it, so a loss that
damps one costs the other. The rows stand in `signoff/pending`.
