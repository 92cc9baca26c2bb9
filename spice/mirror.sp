* mirror, the bias mirror's base resistors and the reference's emitter resistor

* One row in one ring, R_B at the centre and its four copies two on each
* side, so that the copies track R_B over gradients; the reference's pins
* are ibias (collector), rb4 (base) and eref (emitter).
.subckt mirror ibias in rb4 eref vss

xrb ibias in vss rppd w=0.5u l=3.7u $ R_B, 2 kohm, the bias feed to the CE bases
xrbr1 ibias rb1 vss rppd w=0.5u l=3.7u $ first of N = 4 copies in the reference's base path
xrbr2 rb1 rb2 vss rppd w=0.5u l=3.7u $ second copy
xrbr3 rb2 rb3 vss rppd w=0.5u l=3.7u $ third copy
xrbr4 rb3 rb4 vss rppd w=0.5u l=3.7u $ fourth copy
xreref eref vss vss rppd w=6u l=0.5u $ R_E_ref, 33 ohm, one CE unit's share of R_E

.ends mirror
