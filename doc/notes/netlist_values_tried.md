# Values tried on the matching lines, Lb lines and DC block

These are the alternatives that the netlist comments once carried beside
each size. Every figure is from the schematic with the core's leaves
extracted, at the line permittivity of 4.0 that the lines were then modelled
with; the lengths here are those of that model. Multiply a line's length by
1.078 for its drawn length at the permittivity of 3.44 (doc/notes/line_width.md).

## Stage 1's Lb lines (each of two)

| Length | S21 at slow_hot | S11 at fast_cold | Stage 2 |
|---|---|---|---|
| 36 um | 13.52 dB | -8.77 dB | 2.1 mA a unit |
| 24 um (taken) | 13.41 dB | -10.02 dB | 2.1 mA a unit |
| 12 um | 0.2 dB under 24 um | | 2.1 mA a unit |

A longer line gives more S21 at slow_hot and a worse S11 at fast_cold, where
the base resonator's negative resistance is largest. Without the damping
resistors across them, the lines bring a resonance near 300 GHz that takes
mu under 1.

## Lload1

| Length | S21 at slow_hot | Sigma of S21 at fast_cold |
|---|---|---|
| 81 um | 13.5 dB | 0.48 dB |
| 83 um (taken) | 13.2 dB | 0.34 dB |
| 85 um | 12.8 dB | 0.20 dB |

These were read before stage 2 rose to 2.1 mA a unit, on the lock's 40
mismatch samples, which the sigma row has since been judged on again.

## Input stub

| Length | S11 at fast_cold | Noise figure at slow_hot |
|---|---|---|
| 80 um | -9.5 dB | 9.01 dB |
| 84 um (taken) | between | between |
| 86 um | -7.9 dB | 8.92 dB |

84 um sets the source off the match, towards stage 1's noise optimum behind
its 33.79 um input feed.

## Input DC block (cap_rfcmim model)

A 7.2 um block stood here once with an 11 um line after it, until stage 1's
own 33.79 um input feed took that line's place. With the leaves extracted,
6 um left S11 at fast_cold at -8.1 dB and 5.8 um at -8.5 dB, for 0.001 dB
more noise figure at slow_hot. The drawn block is a plain MIM since
(doc/notes/dc_block_in.md).
