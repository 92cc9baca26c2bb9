* invar_dband, 140 GHz low-noise amplifier

.include match_in.sp
.include match_out.sp

.subckt invar_dband rfin rfout vcc iref1 iref2 range vss

* input network
xin rfin b1 vss match_in

* stage 1 and its bias
xdac1 iref1 range ib1 vcc vss bias_dac
xcore1 b1 c1 bcb1 cbt1 top1 vcc ib1 vss cascode_core

* base inductance, C_B's own feed adds about 2 pH
* 2.9 pH keeps the macro's mu above 1 at 1.2 times Lb; stage 2 alone at
* fast_cold in the high-gain range falls below 1 there (lb_sweep bench)
xlb1 bcb1 cbt1 lumped_l l={2.9p*lb_scale} q=20

* load stub, shunt arm of the interstage L-section
* 128 um at 50 ohm, about 43 pH, resonates stage 1's output with the section
xload1 c1 top1 vss lumped_line len=128 z0=50 q=30

* coupling capacitor, series arm of the interstage L-section
* A cap_rfcmim is at least 7 um square (74 fF, 8 pH), far above the 14 fF that
* lifts stage 2's 18 ohm input to stage 1's load line, so Cc is a small cap_cmim
* with its feed inductance added as an estimated wire load (6 pH, from the
* cap_rfcmim feed formula at 3 um).
xcc c1 ccf cap_cmim w=3.1u l=3.1u
xccfeed ccf b2 lumped_l l=6p q=30

* stage 2 and its bias
xdac2 iref2 range ib2 vcc vss bias_dac
xcore2 b2 c2 bcb2 cbt2 top2 vcc ib2 vss cascode_core
xlb2 bcb2 cbt2 lumped_l l={2.9p*lb_scale} q=20

* load stub, 218 um, shunt arm of the output L-section
xload2 c2 top2 vss lumped_line len=218 z0=50 q=30

* output network
xout c2 rfout vss match_out

.ends invar_dband
