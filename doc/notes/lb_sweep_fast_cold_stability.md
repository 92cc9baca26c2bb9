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
