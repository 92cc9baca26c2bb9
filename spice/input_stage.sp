* input_stage, input network, stage 1 and the interstage

* Section 1 of the macro, from RFIN to stage 2's base: the model bench
* simulates it alone, and the real-number model cascades it with output_stage.
.subckt input_stage rfin b2 vcc iref1 range vss

* input network
xin rfin b1 vss match_in

* stage 1 and its bias
xdac1 iref1 range ib1 vcc vss bias_dac units=5
* Lb is drawn inside the stage as two lines of lb_len um (lb_scale sweeps it)
* 12 um trades S21 at slow_hot against S11 at fast_cold, where the base
* resonator's negative resistance is largest (doc/notes/netlist_values_tried.md)
xcore1 b1 c1 bcb1 bcbr1 cbt1 cbtr1 top1 vcc ib1 vss cascode_core lb_len={12*lb_scale} mdec_len=40.04 div_len=11.38

* damping of stage 1's Lb lines, one resistor across each
* About 66 ohm, large beside the line's j9 ohm at 140 GHz, so it costs little
* there and holds mu above 1 towards 300 GHz. Each sits by its fork bar, with
* a narrow TopMetal1 wire beside the Lb line back to the bus end (lb_scale
* scales it with the line).
xdwl bcb1 dal vss lumped_line len={12.68*lb_scale} z0=80 q=20
xdampl dal cbt1 vss lb_damp
xdwr bcbr1 dar vss lumped_line len={12.68*lb_scale} z0=80 q=20
xdampr dar cbtr1 vss lb_damp

* load stub, shunt arm of the interstage L-section
* With Cc it sets the fast corners' peak near 140 GHz, so that their mismatch
* does not slide 140 GHz far down a steep skirt; it trades S21 at slow_hot
* against the sigma of S21 at fast_cold (doc/notes/netlist_values_tried.md)
xload1 c1 top1 vss lumped_line len=90.00 z0=50 q=30 eeff=3.44

* coupling capacitor, series arm of the interstage L-section
* A cap_rfcmim is at least 7 um square (74 fF, 8 pH), far above the 23 fF that
* lifts stage 2's input to stage 1's load line, so Cc is a small cap_cmim, drawn
* as its own leaf just above stage 1's out. Its drawn feeds: 2.75 um of
* TopMetal2 (2 um wide) from out, and 2.35 um of TopMetal1 (3 um wide) on to
* a TopVia2 at stage 2's in pin, from where stage 2's own input feed climbs.
xoutcc c1 c1cc vss lumped_line len=2.75 z0=80 q=30
xcc c1cc ccb coupling_cap
xinterstage ccb b2 vss lumped_line len=2.35 z0=66 q=20

.ends input_stage
