* input_stage, input network, stage 1 and the interstage

* Section 1 of the macro, from RFIN to stage 2's base: the model bench
* simulates it alone, and the real-number model cascades it with output_stage.
.subckt input_stage rfin b2 vcc iref1 range vss

* input network
xin rfin b1 vss match_in

* stage 1 and its bias
xdac1 iref1 range ib1 vcc vss bias_dac units=5
* Lb is drawn inside the stage as two lines of lb_len um (lb_scale sweeps it)
* 24 um lines: the longer the line, the more S21 at slow_hot and the worse S11
* at fast_cold, where the base resonator's negative resistance is largest
* (36 um: 13.52 and -8.77 dB with stage 2 at 2.1 mA a unit; 24 um: 13.41 and
* -10.02 dB; 12 um: 0.2 dB less S21 again). Without damping the lines bring a
* resonance near 300 GHz below 1 in mu.
xcore1 b1 c1 bcb1 bcbr1 cbt1 cbtr1 top1 vcc ib1 vss cascode_core lb_len={24*lb_scale}

* damping of stage 1's Lb lines, one resistor across each
* About 66 ohm: at 140 GHz a line of 24 um is j9 ohm, so the resistor adds
* little loss there, and more towards 300 GHz, where it holds mu above 1 up to
* 450 GHz with the ground returns doubled. Each sits by its fork bar, with a
* narrow TopMetal1 wire beside the Lb line back to the bus end (lb_scale
* scales it with the line).
xdwl bcb1 dal vss lumped_line len={24.68*lb_scale} z0=80 q=20
xdampl dal cbt1 vss lb_damp
xdwr bcbr1 dar vss lumped_line len={24.68*lb_scale} z0=80 q=20
xdampr dar cbtr1 vss lb_damp

* load stub, shunt arm of the interstage L-section
* 83 um at 50 ohm; with Cc it sets the response's peak near 140 GHz at the
* fast corners, whose peak is the sharpest, so that their mismatch does not
* slide 140 GHz far down a steep skirt. It trades S21 at slow_hot against the
* sigma of S21 at fast_cold: 85 um gave 12.8 dB and 0.20 dB, 83 um 13.2 dB and
* 0.34 dB, 81 um 13.5 dB and 0.48 dB (leaves extracted)
xload1 c1 top1 vss lumped_line len=83 z0=50 q=30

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
