# p1db bench: eight minutes and 5.7 GB for one figure

## Failure

The p1db bench, one ngspice run of 15 transient steps, was the last bench to
finish in CI. At tt it took 8 min 21 s on one thread with nothing else
running, and up to 11 minutes under CI's load, and it held 5.7 GB resident.
CI must finish within 15 minutes on 8 cores.

## Cause

Two things. After `reset` ngspice forgets the save list, so from the second
step on every node of the macro was kept, and each step's plot stayed in
memory until the end. And the steps climbed from -40 dBm in fixed 2 dB steps,
then filled the last 2 dB below the 1 dB point in 0.5 dB steps and took two
more past it. Of the 15, only the first (the small-signal gain) and the two
on either side of the point set the figure.

## Fix

Each step gives its save list again after `reset`, and destroys its plots
once its gain is estimated. The steps now search for the point: after the
first, each step lies where the gain's drop would reach 1 dB if it grew with
the input power, until a step passes 1 dB, and then where the logarithm of
the drop, drawn straight between the two ends of the bracket, reaches 1 dB.
The search stops once the bracket is 0.7 dB wide or less, and fails after ten
steps. Over 0.7 dB a straight line between the ends reads within 0.03 dB of
the gain curve at tt, whose curvature near the point is about 0.14 dB per dB
squared.

| Bench | Steps | Wall time | Resident | ip1db (dBm) |
|---|---|---|---|---|
| 2 dB ladder | 15 | 8 min 21 s | 5.66 GB | -21.098 |
| search | 6 | 2 min 41 s | 0.11 GB | -21.087 |

Both rows are from `/usr/bin/time -v signoff sim signoff/invar_dband.toml
p1db --corner tt --samples 0 -j 1`, in the high-gain range, on the circuit of
commit ac71305 with the drawn leaves extracted. The search stepped at -40,
-28, -19.1, -21.4, -21.1 and -21.0 dBm. At slow_hot it took five steps and
read -14.24 dBm, and at fast_cold three and read -28.01 dBm, where the ladder
had read -14.3 and -28.0 dBm on commit d7391d8 (the datasheet's absolute
maximum ratings).

The report of HBTs past vce_max is coarser with the search, because it names
the first step at which each was reported. At tt the ladder reported the four
CB units of stage 2 from the -22 dBm step, and the search reports them from
its -19.1 dBm step. A safe input level therefore needs its own run of the
ladder, as the absolute maximum rating in the datasheet had.
