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
xcore2 b2 c2 bcb2 bcbr2 cbt2 cbtr2 top2 vcc ib2 vss cascode_core lb_len={5*lb_scale} mdec_len=53.89 div_len=11.38

* damping of stage 2's CB-base bus, an RC from each end to ground
* (spice/bus_damp.sp gives its sizes)
xbdl bcb2 vss bus_damp_feed
xbdr bcbr2 vss bus_damp_feed

* out feed, from the core's out pin up to the output tee clear of stage 2's
* base caps; 15 um wide as the lines, its plane narrowed to stay off the fork
* bars, about 52 ohm (doc/notes/line_width.md); at 6 um and 84 ohm the sigma
* of S21 at fast_cold rose from about 0.3 to 0.45 dB
xofeed c2 t2 vss lumped_line len=32.53 z0=52 q=30 eeff=3.44
* load stub, shunt arm of the output L-section, drawn in three stretches
* between the de-Q resistor's taps (118 um in all)
xload2a t2 n2a vss lumped_line len=20.72 z0=50 q=30 eeff=3.44
xload2b n2a n2b vss lumped_line len=67.55 z0=50 q=30 eeff=3.44
xload2c n2b top2 vss lumped_line len=29.73 z0=50 q=30 eeff=3.44

* de-Q resistor across most of the output load, 3.2 kohm
* It holds |S22| below 1 where the macro has gain at the fast corners, so
* in-band mu rises at fast_cold; no DC flows in it. It stands on Lload2's
* upper edge just past dc_block_out (b), and its a feed, 2 um of TopMetal2
* (about 93 ohm), runs above the line and lands on it near the load top:
* the narrow feed hangs on the decoupled side (at the tee it cost 1 dB of
* S21 at slow_hot).
xrdeq dqa n2a vss deq
xdqf dqa n2b vss lumped_line len=79.08 z0=93 q=30 eeff=3.2

* output network
xout t2 rfout vss match_out

.ends output_stage
