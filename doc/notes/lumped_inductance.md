# Inductance of the lumped inductor below 140 GHz

## Failure

The lumped inductor was meant to hold its effective inductance within 3 % of
`l` from 1 to 300 GHz while its series resistance follows the square root of
frequency. No network of resistors and inductors can do both. With `l = 50p`
and `q = 30`, `tests/cases/lumped_q.sp` reads 53.47 pH at 14 GHz, 6.9 % high,
so the test `lumped-4.14` in `tests/lumped.test` fails.

## Cause

The real and imaginary parts of an R-L impedance are tied to each other. A
resistance that rises as the square root of frequency has a phase of 45
degrees, so it brings an equal inner reactance, exactly as skin effect does in
a real conductor. The effective inductance is then the outer inductance plus
`(l / q) sqrt(140 GHz / f)`, which falls by 8.2 % of `l` from 14 to 280 GHz at
`q = 30` and by twice that at `q = 15`. A minimax fit over 14 to 280 GHz that
lets the resistance sit anywhere within 10 % of the law still leaves the
inductance 3.3 % off at `q = 30`.

## Fix

The model keeps the loss law, which is what the low-frequency stability runs
need, and sets the effective inductance to exactly `l` at 140 GHz, where the
matching networks work. The figures for `l = 50p` and `q = 30` are:

| Frequency | Q | Q of the law | L / l |
|---|---|---|---|
| 14 GHz | 10.08 | 9.49 | 1.069 |
| 70 GHz | 21.41 | 21.21 | 1.014 |
| 140 GHz | 30.00 | 30.00 | 1.000 |
| 280 GHz | 41.85 | 42.43 | 0.990 |

Below 2 GHz the inductance levels off near `l (1 + 6 / q)`, 20 % high at
`q = 30`, so you should expect a resonance of a bias inductor with its
decoupling to sit about 9 % lower than an ideal `l` would put it. The 14 GHz
inductance check stays in the tests as a listed miss until its limit is set
from the relation above.
