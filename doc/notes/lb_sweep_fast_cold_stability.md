# lb_sweep: stage 2 alone is not stable at fast_cold in the high-gain range

## Failure

With Lb at the nominal 2.9 pH and the 212 um load stub, `make lb-sweep` gave
these least values of mu and mu-prime for stage 2 alone between 50 ohm ports
(schematic, seed 1):

| Corner, range | 1 to 300 GHz, at 1.0 and 1.2 times Lb | 100 to 300 GHz, at 1.0 and 1.2 times Lb |
|---|---|---|
| fast_cold, hg = 1 | -1.262 and -1.269, near 49 GHz | 1.010 and 0.983, near 151 GHz |
| fast_cold, hg = 0 | 1.028 and 1.020 | 1.032 and 1.020, near 151 GHz |
| slow_hot, hg = 1 | 1.049 and 1.049, near 20 GHz | 1.191 and 1.190 |
| slow_hot, hg = 0 | 1.051 and 1.051, near 20 GHz | 1.198 and 1.197 |

Two limits are missed at fast_cold in the high-gain range. |S11| rises above 1
near 45 GHz for every Lb from 0.01 to 8.7 pH (1.005 at 44 GHz at the nominal
Lb), and the dip of the base resonator
near 150 GHz crosses 1 between 1.0 and 1.2 times the nominal Lb. The margin
that the stability rows ask of Lb, mu and mu-prime of 1.1 or more at 1.2 times
Lb, is not met in any of the four cases.

## Cause

The 40 to 50 GHz dip is the negative input resistance of the bypassed emitter
degeneration (see emitter_bypass_negative_resistance.md), which is largest where
fT is highest. One diagnostic run at fast_cold, hg = 1, with the four emitter
bypass capacitors left out of a copy of the core, removed it: mu then had its
least value near 152 GHz. That run also showed the 150 GHz dip deeper without
the bypasses (least mu-prime 0.949 at the nominal Lb), so leaving them out is
not a fix by itself.

The 150 GHz dip is the base resonator's own negative resistance, which grows
with Lb and with fT, so fast_cold bounds Lb and slow_hot does not.

## Fix

Not made yet. The 150 GHz dip needs a smaller Lb at fast_cold or a lower Q in
the base resonator, and the 40 to 50 GHz dip a change in the emitter network;
a de-Q resistor in a bias feed is the remedy the stability budget names. These
figures come from one stage between 50 ohm ports, so the sp bench's mu and
mu_prime rows, with the matching networks in place, decide for the macro.

## With the drawn leaves

`make lb-sweep` on 2026-12-22 at commit 57c180c, with Lb at 3.3 pH, the
155 um stub and its 3.2 kohm de-Q resistor, and cascode_core built from the
extracted leaves with schematic wires between them, gave these least values
(seed 1):

| Corner, range | 1 to 300 GHz, at 1.0 and 1.2 times Lb | 100 to 300 GHz, mu, at 1.0 and 1.2 times Lb | 100 to 300 GHz, mu-prime, at 1.0 and 1.2 times Lb |
|---|---|---|---|
| fast_cold, hg = 1 | -0.867 and -1.026 | 0.867 and 0.827, at 300 GHz | -0.867 and -1.026, at 300 and 289 GHz |
| fast_cold, hg = 0 | -0.562 and -0.794 | 0.913 and 0.883, at 300 GHz | -0.562 and -0.794, at 300 and 292 GHz |
| slow_hot, hg = 1 | 1.039 and 1.039, near 22 GHz | 1.148 and 1.138 | 1.416 and 1.409 |
| slow_hot, hg = 0 | 1.042 and 1.042, near 21 GHz | 1.171 and 1.164 | 1.446 and 1.441 |

The low dip is still there at fast_cold: |S11| of 1.013 near 40 GHz and mu of
-0.725 at 38 GHz at every Lb in the high-gain range, mu of 0.995 to 0.998 near
36 GHz in the low-power range. It was not rerun without the emitter bypasses,
so its cause above is carried over, not shown again.

The dip near 150 GHz has given way to a fall that grows with Lb. At 0.01 pH mu
and mu-prime stay at 1 or more from 100 to 300 GHz. From 1.32 pH, 0.4 times
Lb, they do not. At the nominal Lb both cross 1 at 162 GHz (164 GHz at low
power), and |S22| passes 1 at 254 GHz (263 GHz), so the least values sit at
the sweep's last point and the bench cannot say how far they fall above it.
Its cause in the drawn core is not established: no diagnostic run was made.
The stage alone is stable to 3 times Lb at slow_hot but to no swept Lb at
fast_cold, so the margin of 1.5 times Lb is not met. The fix is still open.
