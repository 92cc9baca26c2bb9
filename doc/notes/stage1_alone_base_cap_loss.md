# Stage 1 alone: loss in C_B's return

## Attempt

Put a resistance in series with C_B, between the bottom plates of stage 1's
two base_cap halves and the stage ground, to lower the Q of the base
resonator that makes stage 1 alone unstable near 240 GHz (note *Stage 1 alone
is not stable at fast_cold*). The trial used an ideal resistor in a copy of
the decks, as a bound: built, it would be a drawn rppd in each base_cap's
return.

## Figures

Copies of the same run decks of commit a29bd3c as in note *Stage 1 alone: a
smaller damping resistor*, with the resistor added to stage 1's core alone,
run by ngspice alone.

| C_B return | Stage 1 alone, fast_cold hg = 1: mu and mu-prime at 1.0 times Lb | at 1.6 times | fast_cold hg = 0, at 1.0 times | S21 slow_hot | NF slow_hot | S11 fast_cold | in-band mu |
|---|---|---|---|---|---|---|---|
| as built | 0.769 and 0.132 | 0.666 and 0.230 | 0.834 and 0.317 | 13.408 dB | 8.918 dB | -10.045 dB | 1.043 |
| 2 ohm | 0.858 and 0.694 | 0.765 and 0.620 | 0.912 and 0.804 | 12.963 dB | 9.084 dB | -9.063 dB | 1.073 |
| 4 ohm | 0.920 and 0.879 | 0.849 and 0.798 | 0.967 and 0.944 | 12.506 dB | 9.256 dB | -8.363 dB | 1.073 |

At 8 ohm the high dip is gone (mu-prime 0.997) but the emitter bypass's dip
near 45 GHz appears, with mu 0.661 at nominal Lb, as in stage 2 alone.

## Result

Not taken. It is the strongest of the three levers, but even 2 ohm costs the
macro 0.45 dB of S21 and 0.17 dB of noise figure at slow_hot and 1 dB of S11
at fast_cold, because C_B is -j1.9 ohm at 140 GHz and the resistance damps
the resonator in band as well.
