* coupling_cap, the interstage coupling capacitor Cc

* a is the top plate, towards stage 1's collector c1; b the bottom plate,
* towards stage 2's base
.subckt coupling_cap a b

xcc a b cap_cmim w=3.9u l=3.9u $ about 23 fF, -j49 ohm at 140 GHz: the series arm of the interstage L-section into stage 2's base, with its drawn feeds

.ends coupling_cap
