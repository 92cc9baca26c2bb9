* rf_path, the drawn RF path: pads, DC blocks, core, stage 2's load top and the bias leaves

* The connectivity of layout/rf_path.tcl's top cell, for LVS. Its lines and
* feeds are plain nets here, as the core's wires are in spice/core.sp. Each
* stub ends in a via stack on the ground plane, so the RFIN pad, the input
* tee, dc_block_in's a, the output series line, dc_block_out's b and the
* RFOUT pad all lie on vss; Lload2 puts load_top's top on c2. c1 waits for
* Lload1 and stage 1's load top, not drawn yet. vcc is the load top's pad
* and each divider's, which the level above joins.
.subckt rf_path vss vcc c1 cbt1 cbt2 ibias1 ibias2

xpin vss vss rf_pad $ RFIN, at the bottom edge
xbin vss in dc_block_in $ a on the input tee, b on the core's in
xcore in c1 c2 cbt1 cbt2 ibias1 ibias2 vss core $ both stages and Cc
xload c2 vcc vss load_top $ stage 2's load top, at Lload2's end
* Stage 2's de-Q resistor, a on the output tee and b on load_top's junction.
* Lload2 is a plain net here, so both ends lie on c2 and signoff's LVS drops
* it from both netlists, as the core's lb_damp (doc/notes/lb_damp_lvs.md):
* it fails one that touches another net, not one that is missing. deq's own
* LVS checks its size.
xdeq c2 c2 vss deq $ under Lload2 near the load top, b on the line, its a feed back over the core's top to the output tee
xbout c2 vss vss dc_block_out $ a on the output tee, b up the series line
xdiv1 vcc cbt1 vss cb_divider $ above stage 1's left fork bar
xdiv2 vcc cbt2 vss cb_divider $ above stage 2's left fork bar
xmd1 ibias1 vss mirror_decap $ under stage 1's left base cap, its tap ring strapped to the cap's guard ring
xmd2 ibias2 vss mirror_decap $ left of stage 2's left base cap, turned
xpout vss vss rf_pad $ RFOUT, at the top edge, turned

.ends rf_path
