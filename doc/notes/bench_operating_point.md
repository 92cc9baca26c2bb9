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

# Benches: an operating point lost with the RF path drawn

## Failure

With the RF path's leaves and feeds in the schematic, the sp bench of some
scratch copies of the circuit stopped with "the supply draws 0.07 mA" at
fast_cold (seven of nine output-network variants in one sweep) and "0 mA" at
slow_hot in one more. The circuit did not change at DC between those
variants: only line lengths moved.

## Cause

ngspice's first Newton step hands the HBT model's temperature limiting a NaN,
and the operating point then depends on dynamic gmin stepping. With the
added nodes, dynamic and true gmin stepping and source stepping all failed
in those cases, and the transient operating point ended with the macro
unbiased, which the bench's window rightly refused. `itl1` of 1000 or 2000,
50 gmin steps or 50 source steps did not help (ngspice on a copy of one
failing run's deck).

## Fix

Every bench that runs an operating point gives `.option rshunt=1e11`, a
100 Gohm conductance from every node to ground in ngspice's matrix, which
makes no noise. On the failing decks dynamic gmin stepping then completed;
1e12 still failed on one, 1e9 moved S21 by 0.01 dB, 1e10 by 0.001 dB and
1e11 by about 1e-4 dB (one fast_cold deck, S21 26.4986 against 26.4977 and
26.4887 dB). The bench's bias window still stops any run whose operating
point is wrong.
