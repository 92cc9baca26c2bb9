# Noise bench: the share list fails on a large netlist

## Failure

With the drawn core's extracted netlists in the macro, every noise run stopped
with "the device totals do not sum to the output noise", so nf_db was never
printed or judged. ngspice's log held "set: too many args" and
"Error: sources: no such variable" (a slow_hot run of the macro with the
leaves extracted, 1,627 device totals). The schematic, with 632 device totals, still ran.

## Cause

The deck built its list of device totals in the control language with a
backquoted shell pipeline inside `set sources = ( ... )`. At this size `set`
refused the word list, `sources` was never made, the loop summed nothing, and
the sum check stopped the run before nf_db was printed.

## Fix

The deck keeps the noise figure, the 290 K check and `print all >
noise_parts.txt`, prints nf_db before it, and writes 16 digits (`set numdgt =
15`) so the rounding of the printed values stays well under the sum check's
1e-6. The grouping moved to `tools/noise_shares.tcl`, the bench's post script:
it finds the device totals by the same rule, sums their squares by instance
prefix, checks them against onoise_spectrum squared to 1e-6, and exits
non-zero on a missing or garbled file, a missing onoise_spectrum or a sum that
does not agree. On a copy of that failing run (its deck with the new
ending, ngspice run by hand) the script found 1,627 device totals summing to
the output noise within 2e-15. The tests run it on a synthetic file of 3,203
devices with known shares, and with one device total left out, which must
fail.
