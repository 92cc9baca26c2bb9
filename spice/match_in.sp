* match_in, input network

.subckt match_in rfin b1 vss

* pad, drawn, topped up to 12 fF
* The extraction of rf_pad gives 8.05 fF; layout/pad_cap.tcl stops the build
* when it and this top-up miss 12 fF.
xpad rfin vss rf_pad
xtopup rfin vss cparasitic c=3.95f

* pad feed, drawn from the pad's sig up to the input tee
* The pad stands two line widths of plane below the stub's edge, so that the
* plane between them is whole (layout/rf_path.tcl).
xpadfeed rfin tee vss lumped_line len=12.50 z0=50 q=30 eeff=3.44

* shunt stub to ground, shunt arm of the L-section to 50 ohm
* It absorbs the pad and holds RFIN at DC ground; its length sets the source
* off the match, towards stage 1's noise optimum behind its input feed
* (doc/notes/netlist_values_tried.md).
xstub tee vss vss lumped_line len=84.00 z0=50 q=30 eeff=3.44

* DC block into stage 1's in pin, from the tee's top edge
* A plain MIM, as the kit makes no cap_rfcmim of its size
* (doc/notes/dc_block_in.md); its b pin abuts the core's in pin.
xteefeed tee ba vss lumped_line len=11.00 z0=50 q=30 eeff=3.44
xblock ba b1 dc_block_in

.ends match_in
