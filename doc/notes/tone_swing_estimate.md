# p1db bench: compression read from the output swing

## Failure

The first p1db bench decided when to stop from the peak-to-peak swing of the
output over its last ten cycles. At the step where the 140 GHz component was
1.05 dB below its small-signal gain, the swing was only 0.28 dB down, and it
reached 1 dB two steps later. The run would have ended four steps past the
1 dB point instead of two.

## Cause

As the stages compress, the second and third harmonics at the output rise to
within 16 to 24 dB of the fundamental. They add to the peaks of the waveform, and the clipping is
not symmetrical, so the swing keeps growing while the fundamental falls behind.

## Fix

The deck estimates the gain of each step with a single-bin DFT over the last
ten cycles, the same measure that `tools/tone.tcl` applies to the written
files. The estimate only chooses the next step; every printed figure comes from
the tool.
