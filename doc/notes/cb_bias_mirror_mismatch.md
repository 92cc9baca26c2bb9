# CB-base bias: an npn13G2 sink mirror spreads the bias

## Failure

The first CB-base bias sank the DAC's 50 uA copy from its sense node through a
1:1 mirror of two npn13G2. The mismatch row's sp bench at fast_cold (40
fixed-seed samples, leaves extracted) read a sigma of S21 of 0.435 dB, over
the specification's 0.4 dB, and 0.347 dB at fast_hot; with the divider the
same seeds read 0.350 and 0.262 dB.

## Cause

The kit draws a 10 % (1 sigma) emitter-area variation for every npn13G2
instance whatever its size, so the two mirror devices differ by 14 % and the
bias node, 50 uA across 19 kohm, moves 0.12 V from sample to sample in each
stage.

## Fix

The sink mirror is two thick-oxide NMOS of 40 um by 4 um, about 0.4 % apart in
current. On commit d5d8e81 the same seeds read 0.369 dB at fast_cold and 0.288
dB at fast_hot. Each added device with mismatch also takes random draws, so
the locked seeds give other samples to every device that follows in the
netlist. That alone moves the 40-sample sigma by a few hundredths of a dB:
with the bias replaced by an ideal source through 2 kohm, the same seeds read
0.353 dB at fast_cold, while S21 moves only 1.3 dB for each volt of both
stages' bias together, which puts the NMOS mirror's own share near 0.01 dB.
