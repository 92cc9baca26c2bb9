* mirror_decap, the decoupling of one stage's mirror node

* ibias is the node between the bias DAC's output and the mirror's R_B,
* which feeds the reference's base path.
.subckt mirror_decap ibias vss

xc ibias vss cap_cmim w=26u l=26u $ 1 pF, keeps the reference's noise and the DAC off the RF base

.ends mirror_decap
