# The core's LVS and stage 1's Lb damping resistors

## Failure

Stage 1's two damping resistors (lb_damp, rppd w 3, l 0.5 um, one across
each 36 um Lb line) are in the drawn core and in its LVS view
(spice/core.sp, both ends on cbt1), and the core's LVS passes
(`signoff run signoff/invar_dband_core.toml -j 2`, 2026-12-23). The same run
with the two instances taken out of spice/core.sp, on a scratch copy of the
tree, passes too: the core's LVS does not see them.

## Cause

Magic extracts no inductance, so the drawn Lb line is one net from the bcb
bus to the fork bar, and each resistor has both ends on cbt1. Magic's flat
netlist of the core holds both (`rppd l=0.5u w=3u`, both ends on one net);
the netlists that signoff hands netgen hold neither, on either side, as
signoff's drawn checks say ("shorted dummies dropped"). signoff prints no
note about it.

## Fix

None in LVS that stays honest: the resistors are shorted in any extraction
without inductance. What is checked, and how:

- lb_damp's own LVS compares the resistor's w and l with spice/lb_damp.sp.
- The core's LVS fails a damping resistor that touches any net other than
  cbt1. Scratch run: the left cell moved 1 um off its fork bar, so that its
  b pad floats, fails with "rppd: 11 in the layout, 10 in the schematic ...
  in the layout, port cbt1 also has 1 rppd end".
- A missing one passes the core's LVS; the drawing (layout/core.tcl, one
  place each) and build/layout/wires.txt (damp_left, damp_right) are where
  it shows.

spice/core.sp keeps the two instances as the drawn connectivity, with this
limit in its comment.
