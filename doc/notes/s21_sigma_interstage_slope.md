# S21 spread: the interstage tuned off its peak at the typical corner

## Failure

The first tuning, chosen for the most S21 at slow_hot, gave a standard deviation
of S21 of 0.84 dB over 40 fixed-seed mismatch samples at the typical corner
(sp bench, schematic), against the specification's 0.4 dB. At slow_hot the same
samples spread by 0.21 dB.

## Cause

The npn13G2 mismatch model varies the whole area of every instance by 10 %
(1 sigma), capacitances included. At the typical corner the interstage and
output sections sat on the slope of their response: 2 fF more at stage 1's
collector raised S21 by 1.27 dB, and 2 fF at stage 2's by 0.43 dB. Runs with
mismatch in one group of devices at a time (20 seeds each, scratch copies of
the core) gave 0.25 dB from the CB devices, 0.17 dB from the CE devices, 0.15
dB from the mirror references, and 0.04 dB from every resistor, capacitor and
MOS together.

## Fix

The load stubs, Cc and the output section were tuned again so that 1 fF more at
either collector moves S21 at the typical corner by less than 0.1 dB, with
slow_hot's S21 held above 14 dB. The spread fell to 0.42 dB (40 samples), and
to 0.36 dB once Cpar and the CB-base divider changed for noise (see
noise_slow_hot.md). What is left comes mostly from the single reference unit
of each mirror and the CB units, so the margin is small: a drawn core with
more Cpar or a reference split into two units are the next things to check.
