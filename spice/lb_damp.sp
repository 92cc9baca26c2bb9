* lb_damp, the damping resistor across one of stage 1's Lb lines

* Across an Lb line of stage 1 it damps the base resonator's resonance near
* 300 GHz and costs little at 140 GHz, where the line's reactance is small
* beside it.
.subckt lb_damp a b vss

xr a b vss rppd w=3u l=0.5u $ about 66 ohm, four times R_E's l over w on R_E's generator, so it tracks R_E over corners

.ends lb_damp
