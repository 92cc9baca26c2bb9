* output_stage, stage 2 and the output network

* Section 2 of the macro, from stage 2's base to RFOUT: the model bench
* simulates it alone, and the real-number model cascades it with input_stage.
.subckt output_stage b2 rfout vcc iref2 range vss

* stage 2 and its bias
xdac2 iref2 range ib2 vcc vss bias_dac
xcore2 b2 c2 bcb2 bcbr2 cbt2 cbtr2 top2 vcc ib2 vss cascode_core lb_len={5*lb_scale}

* load stub, 155 um, shunt arm of the output L-section
xload2 c2 top2 vss lumped_line len=155 z0=50 q=30

* de-Q resistor across the output load, 3.2 kohm
* It holds |S22| below 1 where the macro has gain at the fast corners, so
* in-band mu rises from 1.04 to 1.07 at fast_cold; no DC flows in it.
xrdeq c2 top2 vss rppd w=0.5u l=5.9u

* output network
xout c2 rfout vss match_out

.ends output_stage
