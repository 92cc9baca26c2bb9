* output_stage, stage 2 and the output network

* Section 2 of the macro, from stage 2's base to RFOUT: the model bench
* simulates it alone, and the real-number model cascades it with input_stage.
.subckt output_stage b2 rfout vcc iref2 range vss

* stage 2 and its bias
* 2.1 mA a unit, against stage 1's 1.5 mA: with the CE's collector-emitter
* voltage at 0.9 V at slow_hot, the extra current raises S21 there by 0.2 dB
* and the low-power range's by 0.9 dB, and moves the fast corners' peak down
* to 140 GHz, where the sigma of S21 at fast_cold falls from 0.33 to 0.26 dB
xdac2 iref2 range ib2 vcc vss bias_dac units=7
xcore2 b2 c2 bcb2 bcbr2 cbt2 cbtr2 top2 vcc ib2 vss cascode_core lb_len={5*lb_scale}

* damping of stage 2's CB-base bus, an RC from each end to ground
* (spice/bus_damp.sp gives its sizes)
xbdl bcb2 vss bus_damp
xbdr bcbr2 vss bus_damp

* load stub, 155 um, shunt arm of the output L-section
xload2 c2 top2 vss lumped_line len=155 z0=50 q=30

* de-Q resistor across the output load, 3.2 kohm
* It holds |S22| below 1 where the macro has gain at the fast corners, so
* in-band mu rises from 1.04 to 1.07 at fast_cold; no DC flows in it.
xrdeq c2 top2 vss rppd w=0.5u l=5.9u

* output network
xout c2 rfout vss match_out

.ends output_stage
