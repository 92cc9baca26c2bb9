# Noise shares: groups emptied by a change of hierarchy

## Failure

When the macro was split into input_stage and output_stage, every device of
the two stages moved from `xdut.xcore1...` to `xdut.xinput.xcore1...` and so
on. The noise shares' groups in `tools/noise_shares.tcl` still matched the old
paths, so a noise bench run on the working tree read 0 % for stage 1 and
stage 2 and 64 to 87 % for "other". The script's sum check still passed,
because every device was still counted once, so nothing failed.

## Cause

A device that matches no group falls into "other" by design, and the script
did not ask that each named group hold a device.

## Fix

The groups follow the new paths, the test pads and the recorded cases carry
them too, and the script now fails when the stages, the input network or the
source hold no device (test noise-6.10 plants the old paths).
