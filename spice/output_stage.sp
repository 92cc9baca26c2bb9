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
* Above C_B's series resonance the bus is about 8 pH (j15 ohm at 290 GHz),
* which the CB turns into a negative resistance at its collector: with the
* kit's excess phase on at fast_cold, |S22| of the macro rose above 1 near
* 290 GHz. The two RCs make the bus resistive there (5.3 - j1.4 ohm), and at
* 140 GHz, where the bus is j3 ohm against each cap's -j23 ohm, they leave it
* nearly as it was (doc/notes/excess_phase_output_resonance.md).
* Not drawn: the 4 um feed and the via stack are estimates.
xbdwl bcb2 bdl1 vss lumped_line len=4 z0=64 q=20
xbdrl bdl1 bdl2 vss rppd w=40u l=0.5u $ 5 ohm, wide and short for little inductance
xbdcl bdl2 bdl3 cap_cmim w=5.8u l=5.8u $ about 50 fF, -j11 ohm at 290 GHz, -j23 ohm at 140 GHz
xbdgl bdl3 vss lumped_l l={0.5p*gnd_scale} q=20
xbdwr bcbr2 bdr1 vss lumped_line len=4 z0=64 q=20
xbdrr bdr1 bdr2 vss rppd w=40u l=0.5u $ 5 ohm, wide and short for little inductance
xbdcr bdr2 bdr3 cap_cmim w=5.8u l=5.8u $ about 50 fF, -j11 ohm at 290 GHz, -j23 ohm at 140 GHz
xbdgr bdr3 vss lumped_l l={0.5p*gnd_scale} q=20

* load stub, 155 um, shunt arm of the output L-section
xload2 c2 top2 vss lumped_line len=155 z0=50 q=30

* de-Q resistor across the output load, 3.2 kohm
* It holds |S22| below 1 where the macro has gain at the fast corners, so
* in-band mu rises from 1.04 to 1.07 at fast_cold; no DC flows in it.
xrdeq c2 top2 vss rppd w=0.5u l=5.9u

* output network
xout c2 rfout vss match_out

.ends output_stage
