# Margins at every corner: what was tried on the drawn core

## Failure

With the drawn leaves extracted, every locked row was met at margins that a
small model error removes: S21 at slow_hot 13.30 dB with its peak at 131 GHz
(12.81 dB with cje, cjc and cjcp 2 % up), the noise figure at slow_hot
8.968 dB, S11 at fast_cold -8.51 dB (-7.61 dB with Lb at 1.2 times), the
sigma of S21 at fast_cold 0.35 dB. The targets set for margin were S21 of
14 dB, S11 of -10 dB, a noise figure of 8.5 dB, 10.5 dB in the low-power
range and a sigma of 0.30 dB, with S21 and S11 holding 13 dB and -8 dB at
0.8 and 1.2 times Lb and with the junction capacitances 2 % up and down.

## What was tried

Every figure below comes from copies of the sp and noise decks that
`signoff sim` wrote on commit ac71305 (drawn leaves extracted, wires lumped
at their drawn length), edited one element at a time and run by ngspice
alone; the sigma figures are `signoff sim ... sp` with the lock's 40 seeds on
a copy of the tree with the change applied. High-gain range throughout.

| Change | S21 slow_hot (dB) | NF slow_hot (dB) | S11 fast_cold (dB) | sigma fast_cold (dB) |
|---|---|---|---|---|
| none | 13.30 | 8.968 | -8.51 | 0.35 |
| stage 1 current 20 % up (1.8 mA a unit) | 13.34 | 9.153 | -8.42 | |
| stage 1 current 20 % down | 12.92 | 8.943 | -8.64 | |
| stage 2 current 20 % up | 13.26 | 9.017 | -8.63 | |
| CB-base divider at 0.97 of VCC | 13.43 | 8.888 | -8.51 | |
| Lload1 76 um (peaks 134 and 144 GHz) | 13.97 | 9.028 | -9.00 | |
| Lload1 73 um (peaks 138 and 145 GHz) | 13.92 | 9.122 | -9.60 | |
| stage 1 Lb lines 18 um, Cc 3.5 um (peaks 136 and 144 GHz) | 13.89 | 8.934 | -9.19 | 0.59 |
| stage 1 Lb lines 24 um, Cc 3.8 um (peaks 132 and 142 GHz) | 13.40 | 8.940 | -9.25 | 0.42 |
| stage 1 Lb lines 24 um | 13.17 | 8.955 | -9.74 | |
| stage 1 Lb lines 18 um, input stub 90 um | 13.03 | 8.906 | -8.54 | |
| 20 pH between each CE collector and its CB emitter | 13.73 | 8.892 | -6.70 | |
| 2 ohm in series with every emitter bypass plate | 13.26 | 9.031 | -7.81 | |
| stage 2 alone made stable (next section) | 12.50 | 9.017 | -7.67 | |

The power is not the lever: at slow_hot the units sit close to the current
of their best gain, and more current in stage 1 raises its noise. Stage 1
makes 72 % of the output noise at slow_hot (its CE units 36 %, its CB units
34 %, through the CE-CB node's capacitance), stage 2 12 %, the 50 ohm source
12.7 % and the input network 1.5 %, so a lower-loss input path has little to
give. Shorter Lb lines in stage 1 are the one lever found that moves S11 at
fast_cold without the noise figure (-9.7 dB at 24 um), but they cost S21 at
slow_hot. Every change that raised S21 at slow_hot by moving its peak
towards 140 GHz moved the fast corners' peak above 140 GHz, and the sigma of
S21 at fast_cold followed the slope there (0.42 and 0.59 dB against the
specification's 0.4). The 2 % capacitance case moves S21 at slow_hot by 0.5
dB wherever its peak sits below 140 GHz.

## Each stage alone

Stage 2 alone between 50 ohm ports (lb_sweep bench, fast_cold, high gain)
reads mu 0.63 near 44 GHz at every Lb (the bypassed emitter's negative
input resistance) and mu-prime 0.41 at 300 GHz at its nominal Lb. 2 to
10 ohm in series with each bypass plate removes the 44 GHz dip, and a few
ohm in series with each CB-base Lb line lifts the 300 GHz one:

| Stage 2 change | mu, mu-prime at nominal Lb | at 1.5 times Lb |
|---|---|---|
| none | 0.631, 0.408 | 0.632, 0.025 |
| 2 ohm with each bypass | 0.957, 0.404 | 0.934, 0.014 |
| 5 ohm with each bypass, 8 ohm in each Lb line | 0.999, 0.997 | 0.988, 0.958 |
| 6 ohm with each bypass, 8 ohm in each Lb line, 1.1 kohm de-Q | 1.010, 1.005 | 0.998, 0.992 |

The last one costs the macro 0.8 dB of S21 at slow_hot (12.50 dB, under the
locked 13 dB), 9.198 dB in the low-power range, and 0.05 dB of noise figure,
so it was not taken. Stage 1 alone, with its 36 um lines and their damping
resistors and the 83 um load stub, reads mu 0.68 and mu-prime 0.19 near
210 GHz at fast_cold (0.81 and -0.01 with 18 um lines, 0.88 and 0.02 with
8 um), and holds above 1 at slow_hot. At fast_cold fT is about 450 GHz, and
both stages alone carry more negative resistance than their 50 ohm ports
damp; in the macro the networks load both ports, and the mu rows and the
kick bench hold.

## Fix

Not found within the networks: the two fronts of `stage_placement.md` (S21
at slow_hot against sigma at fast_cold, S11 at fast_cold against the noise
figure at slow_hot) hold for every element tried here. The open targets stand
in the pending list with these figures. What is left to try is structural: a
broader fast-corner response (less regeneration where fT is high, for
example a bias that falls with temperature), and emitter networks of their
own for stage 2 with the gain that their loss costs made up elsewhere.
