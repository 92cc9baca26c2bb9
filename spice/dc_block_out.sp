* dc_block_out, the output network's DC block

* a is the top plate, from stage 2's collector; b the bottom plate, towards the
* output series line.
.subckt dc_block_out a b vss

xc a b vss cap_rfcmim w=17.8u l=17.8u wfeed=4u $ about 0.48 pF: with its feed, the series capacitive arm of the output section

.ends dc_block_out
