* invar_dband, 140 GHz low-noise amplifier

.include match_in.sp
.include match_out.sp
.include cascode_core.sp

.subckt invar_dband rfin rfout vcc iref1 iref2 range vss

* input network
xin rfin b1 vss match_in

* stage 1 and its bias
xdac1 iref1 range ib1 vcc vss bias_dac
xcore1 b1 c1 bcb1 cbt1 top1 vcc ib1 vss cascode_core

* base inductance
* The CB-base bus in cascode_core and C_B's own feed (about 2 pH) add to it.
xlb1 bcb1 cbt1 lumped_l l={2.9p*lb_scale} q=20

* load stub, shunt arm of the interstage L-section
* 87 um at 50 ohm, about 29 pH; with Cc it sets the response's peak near
* 140 GHz at the fast corners, whose peak is the sharpest, and near 132 GHz at
* the slow ones, so that no corner's mismatch slides 140 GHz down a steep skirt
xload1 c1 top1 vss lumped_line len=87 z0=50 q=30

* coupling capacitor, series arm of the interstage L-section
* A cap_rfcmim is at least 7 um square (74 fF, 8 pH), far above the 26 fF that
* lifts stage 2's input to stage 1's load line, so Cc is a small cap_cmim, drawn
* as its own leaf, with its feed inductance added as an estimated wire load
* (6 pH, from the cap_rfcmim feed formula at 3 um).
xcc c1 ccf coupling_cap
xccfeed ccf b2 lumped_l l=6p q=30

* stage 2 and its bias
xdac2 iref2 range ib2 vcc vss bias_dac
xcore2 b2 c2 bcb2 cbt2 top2 vcc ib2 vss cascode_core
xlb2 bcb2 cbt2 lumped_l l={3.3p*lb_scale} q=20

* load stub, 155 um, shunt arm of the output L-section
xload2 c2 top2 vss lumped_line len=155 z0=50 q=30

* de-Q resistor across the output load, 3.2 kohm
* It holds |S22| below 1 where the macro has gain at the fast corners, so
* in-band mu rises from 1.04 to 1.07 at fast_cold; no DC flows in it.
xrdeq c2 top2 vss rppd w=0.5u l=5.9u

* output network
xout c2 rfout vss match_out

.ends invar_dband
