* load_decap, the damped decoupling at the top of one stage's load

* The 2 pF plate holds the load top at RF ground below the band, and the
* 10 ohm and 2 pF across it damp it, so that the load top's decoupling
* keeps a resistive part and no sharp resonance. At 140 GHz the plate is
* inductive; the series-resonant plates (res_plates) hold the load top there.
.subckt load_decap top vss

xcdec top vss vss cap_rfcmim w=36u l=36u wfeed=10u $ 2 pF to ground; a 10 um feed for a low series inductance
xrdamp top damp vss rppd w=20u l=0.5u $ 10 ohm with its heads (6.5 ohm of body), the damping
xcdamp damp vss cap_cmim w=36u l=36u $ 2 pF, blocks DC through the damping resistor

.ends load_decap
