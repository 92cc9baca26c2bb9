# Tone benches: gain under drive that moved with the time step

## Failure

In the first p1db runs the gain at -22 dBm, with the tone 1 dB into
compression, changed by 0.12 to 0.17 dB each time the step limit was halved,
and did not settle to a value. Over cycles 40 to 50 at tt, with ngspice's
default reltol of 1e-3 and the trapezoid rule, it read:

| Step limit (period / N) | Gain at -22 dBm | CB base of stage 2 after 60 cycles |
|---|---|---|
| 300 | 22.58 dB | 1.699 V |
| 600 | 22.46 dB | 1.689 V |
| 1200 | 22.29 dB | 1.672 V |
| 2400 | 22.14 dB | 1.661 V |

The CB base started from 1.685 V at the operating point. Gear at N = 1200 read
22.28 dB, so the integration rule was not the cause. At -40 dBm the gain
converged as the square of the step, as a linear network should.

## Cause

The error that Newton's iteration leaves in each time step is a small charge,
and on the CB base node it accumulates. That node has a high DC impedance (the
divider and C_B, about 1 ns of RC), so the errors add up over the thousands of
steps of a run instead of dying out. A finer step takes more steps and leaves
a different bias. The gain in compression follows that bias, because the
swing at which the CB saturates moves with it.

## Fix

Both tone benches set `reltol=1e-4`. At -22 dBm the gain then read 22.282 dB at
N = 600 and 22.283 dB at N = 1200, and 22.22 to 22.26 dB at N = 100 to 300, with
the CB base within 15 mV of its operating point. The circuit then had an S21 of
23.3 dB at tt; the table comes from that version.
