* vcc_branch, one stage's own branch from VCC to the top of its load

* Each stage draws its load current from the shared VCC through its own few
* ohms, so that its load top, held by its own decoupling, meets the other
* stage's only through this branch and the supply.
.subckt vcc_branch vcc top vss

xr vcc top vss rsil w=9u l=3u $ a few ohms, 2.3 of salicided body and about 0.5 a head; 9 um wide so that each head has contacts and vias enough for stage 2's 8.4 mA (6 um held 0.44 mA a contact against the kit's 0.3)

.ends vcc_branch
