# Stage 1 alone: a de-Q resistor across Lload1

## Attempt

Lower the Q of stage 1's load with an rppd of about 1 kohm (0.5 um wide,
1.8 um long) across the 83 um Lload1 stub, as the 3.2 kohm across Lload2
does for stage 2, so that the collector sees a loss where stage 1 alone is
unstable near 240 GHz (note *Stage 1 alone is not stable at fast_cold*).

## Figures

Copies of the same run decks of commit a29bd3c as in note *Stage 1 alone: a
smaller damping resistor*, with the resistor added in the copy, run by
ngspice alone.

| Load | Stage 1 alone, fast_cold hg = 1: mu and mu-prime at 1.0 times Lb | at 1.6 times | fast_cold hg = 0, at 1.0 times | S21 slow_hot | NF slow_hot | S11 fast_cold | in-band mu |
|---|---|---|---|---|---|---|---|
| as built | 0.769 and 0.132 | 0.666 and 0.230 | 0.834 and 0.317 | 13.408 dB | 8.918 dB | -10.045 dB | 1.043 |
| 1 kohm across Lload1 | 0.793 and 0.294 | 0.711 and 0.430 | 0.865 and 0.499 | 12.858 dB | 9.035 dB | -11.053 dB | 1.052 |

In stage 1 alone, 3.2 kohm gives 0.777 and 0.187, 500 ohm 0.809 and 0.400,
and a stub of Q 5 in place of Q 30 0.826 and 0.496, each at nominal Lb,
fast_cold, high gain.

## Result

Not taken. The stage stays unstable, and the macro loses 0.55 dB of S21 and
gains 0.12 dB of noise figure at slow_hot. The load's loss reaches the
collector at 140 GHz as much as at 240 GHz.
