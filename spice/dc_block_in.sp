* dc_block_in, the input network's DC block

* a is the top plate, towards the pad; b the bottom plate, towards stage 1's
* input feed, which the line at the level above carries.
.subckt dc_block_in a b

xc a b cap_cmim w=6.5u l=6.5u $ about 63 fF; a plain MIM, as the kit makes no cap_rfcmim under 7 um; with the drawn feeds 6.5 um holds S11 at fast_cold and the noise figure at ss with bcs passives together (doc/notes/dc_block_in.md)

.ends dc_block_in
