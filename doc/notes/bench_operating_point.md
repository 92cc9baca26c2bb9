# Benches: an unpowered operating point

## Failure

The first sp bench read S21 of -103 dB at the typical corner, and every
stability row passed.

## Cause

The supply and RANGE sources were pure PWL ramps starting at 0 V. The
operating point of a small-signal analysis takes each source's value at time
zero, so the whole macro was biased off.

## Fix

Each source in a small-signal bench carries `dc {vdd}` (or `dc {hg*vdd}`)
beside its ramp. The transient benches keep the ramps, and the power bench
reads the settled current after them.
