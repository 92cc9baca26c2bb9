# Noise figure with the drawn leaves

## Failure

With the extracted leaves and the wires between them, the noise figure at
slow_hot rose from 8.96 to 9.21 dB (noise bench's circuit, scratch runs),
above the specification's 9 dB.

## Cause

The input section no longer presented stage 1 with a source near its noise
optimum: the in bus, the emitter feeds and the extracted row capacitance moved
both the optimum and the match.

## What was tried

Each is a scratch run of the noise and sp benches' circuits, leaves extracted:

| Change | NF slow_hot (dB) | NF tt (dB) | S11 fast_cold (dB) |
|---|---|---|---|
| input stub 75 um, as the network search left it | 9.06 | 6.36 | -11.5 |
| stub 78 um | 8.96 | 6.24 | -10.1 |
| stub 81 um (kept) | 8.89 | 6.14 | -9.07 |
| stub 90 um | 8.78 | 5.97 | -7.0 |
| stub 85 um, 6.5 um DC block | 8.89 | 6.19 | -8.5 |
| 24 um emitter feeds instead of 16 um | +0.03 | | |

The stub trades noise for S11 at fast_cold, and the 6.5 um block is below the
smallest cap_rfcmim. CI's sign-off run of commit e15c9c4 reads 8.89 dB at slow_hot: the kept
81 um leaves 0.11 dB of margin, short of the
0.5 dB that the plan asked for before drawing. A larger cut needs stage 1
itself: the CE-CB node resonated by a short line, or a stage 1 of its own with
more units.
