* bus_damp, an RC from one end of stage 2's CB-base bus to ground

* Above C_B's series resonance the bus is about 8 pH (j15 ohm at 290 GHz),
* which the CB turns into a negative resistance at its collector: with the
* kit's excess phase on at fast_cold, |S22| of the macro rose above 1 near
* 290 GHz. One RC at each end makes the bus resistive there (5.3 - j1.4 ohm),
* and at 140 GHz, where the bus is j3 ohm against each cap's -j23 ohm, the
* two leave it nearly as it was (doc/notes/excess_phase_output_resonance.md).
* ret is the cap's bottom plate, which spice/output_stage.sp returns to ground
* through its via stack; the 4 um feed from the bus's end is there too. vss is
* the resistor's guard ring.
.subckt bus_damp bus ret vss

xr bus mid vss rppd w=40u l=0.5u $ 5 ohm, wide and short for little inductance
xc mid ret cap_cmim w=5.8u l=5.8u $ about 50 fF, -j11 ohm at 290 GHz, -j23 ohm at 140 GHz

.ends bus_damp
