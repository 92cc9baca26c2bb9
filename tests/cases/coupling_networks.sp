* Ideal networks with known answers for the coupling_cap bench

* Cc: cab between the pins behind 55 mohm, ca and cb from each pin to ground
.subckt coupling_cap a b cab=26f ca=0.7f cb=0.9f
rs a m 55m
cs m b {cab}
ca a 0 {ca}
cb b 0 {cb}
.ends coupling_cap
