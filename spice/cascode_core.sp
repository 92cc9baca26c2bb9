* cascode_core, one amplifier stage

* The drawn leaves (hbt_array, two base_cap, two emitter_net, mirror) are
* joined here by the wires between them, each a lumped_line of its drawn
* length with its Q, because a capacitance-only extraction gives every wire
* zero inductance. layout/core.tcl draws the placement (cells stage1 and
* stage2) and writes each wire's length to build/layout/wires.txt; `make
* layout` stops when a length here differs from the drawn one.
* The CB-base divider, the mirror node decoupling, the own VCC branch and the
* load top's decoupling and resonant plates are drawn leaves too.
* ground-return scale, 2 in the rows that double it
.param gnd_scale = 1

* lb_len: length of each of the two Lb lines, um
* pins bcb and bcbr are the CB-base bus's left and right ends, cbt and cbtr
* the left and right fork bars, so that the macro can lay a damping resistor
* across an Lb line; the CB-base divider lands on cbt
.subckt cascode_core in out bcb bcbr cbt cbtr vtop vcc ibias vss lb_len=12 mdec_len=40 div_len=10

* stage ground, returned to the macro's ground plane
* 0.5 pH for the via stack and plane between the stage and the pads' ground;
* the stability rows hold with it doubled (gnd_scale = 2)
xreturn gs vss lumped_l l={0.5p*gnd_scale} q=20

* transistor row, CE CE REF CE CE with each CB above its CE
xarray ina m1 m2 m3 m4 outa bcba e1 e2 e3 e4 ibias rb4 eref gs hbt_array

* input feed, drawn 33.79 um of TopMetal2 4.5 um wide
* from the stage's in pin up between the emitter networks to a TopVia2 on the
* row's in bus; the networks' guard rings lie under it as its ground. About
* the width to height of the 3 um TopMetal1 lines, so the same z0, and the
* Q of the thicker metal: on TopMetal1 (q 20) the noise figure at slow_hot
* read 0.05 dB higher
xinfeed in inb gs lumped_line len=33.79 z0=66 q=30

* wires of the row's buses, carried at this level
* in and out are fed at the row's centre, so the four units together see
* about (L1 + L2/4)/2 of each: 2.6 um of TopMetal1 line for in, with 0.45 pH
* of via stacks down to the bases; out is 3.2 um of Metal5 line and its 7.5 um
* TopMetal2 stub to the row's top edge.
xinbus inb inv gs lumped_line len=2.6 z0=66 q=20
xinvia inv ina lumped_l l=0.45p q=20
xoutbus out outa gs lumped_line len=10.7 z0=80 q=20

* CB-base bus, fed from both ends by the Lb lines
* Each end feeds two units, 2.65 and 8.45 um in, so each half of the bus
* carries about 2.65 + 5.8/4 = 4.1 um of TopMetal1 line (3 um wide).
xbcbl bcb bcbv gs lumped_line len=4.1 z0=64 q=20
xbcbr bcbr bcbv gs lumped_line len=4.1 z0=64 q=20
xbcbvia bcbv bcba lumped_l l=0.45p q=20

* Lb, drawn as the bcb bus carried on outward from each end
* TopMetal1 3 um wide to a fork bar, which feeds the two plates of that side's
* base_cap 5.9 um above and below (an 8 um wide bar). With C_B's own feed this
* is the base resonator's inductance; lb_len is 12 um in stage 1, with a
* damping resistor across each line at the level above, and 5 um in stage 2.
xlbl bcb cbt gs lumped_line len={lb_len} z0=64 q=20
xlbr bcbr cbtr gs lumped_line len={lb_len} z0=64 q=20
xfl1 cbt cbl1 gs lumped_line len=5.9 z0=45 q=20
xfl2 cbt cbl2 gs lumped_line len=5.9 z0=45 q=20
xfr1 cbtr cbr1 gs lumped_line len=5.9 z0=45 q=20
xfr2 cbtr cbr2 gs lumped_line len=5.9 z0=45 q=20

* base capacitor C_B, four 150 fF plates in two halves
xcbl cbl1 cbl2 gs base_cap
xcbr cbr1 cbr2 gs base_cap

* emitter joins, drawn
* Each CE emitter drops 3.8 um on Metal2 (1.85 um wide) and climbs to a
* TopMetal1 join bar 4 um wide, 2.9 um from the bar's middle; a 6.2 um feed,
* 4 um wide, runs from the middle to the pair's network.
xdrop1 e1 d1 gs lumped_line len=3.8 z0=80 q=10
xdrop2 e2 d2 gs lumped_line len=3.8 z0=80 q=10
xdrop3 e3 d3 gs lumped_line len=3.8 z0=80 q=10
xdrop4 e4 d4 gs lumped_line len=3.8 z0=80 q=10
xbar1 d1 j12 gs lumped_line len=2.9 z0=60 q=20
xbar2 d2 j12 gs lumped_line len=2.9 z0=60 q=20
xbar3 d3 j34 gs lumped_line len=2.9 z0=60 q=20
xbar4 d4 j34 gs lumped_line len=2.9 z0=60 q=20
xfeed12 j12 ef12 gs lumped_line len=6.2 z0=60 q=20
xfeed34 j34 ef34 gs lumped_line len=6.2 z0=60 q=20

* emitter networks, one per CE pair
xen12 ef12 er12 emitter_net
xen34 ef34 er34 emitter_net

* emitter returns, each network's own via stack to the ground plane
* Kept apart from the stage's shared return, which carries the load current
* from the decoupling: sharing it closes a loop from output to input, and at
* twice the estimate mu fell to 0.84 at fast_cold.
xer12 er12 vss lumped_l l={0.5p*gnd_scale} q=20
xer34 er34 vss lumped_l l={0.5p*gnd_scale} q=20

* mirror: R_B, its four copies in the reference's base path, and R_E_ref
xmirror ibias ina rb4 eref gs mirror

* CB-base divider, 0.98 of VCC at 55 uA
* At 1.9 V and 85 C both devices of the cascode sit near quasi-saturation, so
* the divider shares the stack rather than favouring the CB (spice/cb_divider.sp
* and doc/notes/supply_cb_vce.md). It stands beside the left fork bar, on a
* drawn TopMetal1 strap of div_len um, 2 um wide (about 74 ohm in the oxide).
xdivfeed cbt cbd gs lumped_line len={div_len} z0=74 q=20
xdiv vcc cbd gs cb_divider
* mirror node decoupling, 1 pF, at the end of a drawn wire of mdec_len um
* (Metal5, 3 um wide, about 65 ohm in the oxide over the core's taps)
xmdfeed ibias imd gs lumped_line len={mdec_len} z0=65 q=20
xmdec imd gs mirror_decap
* the load top: Lload ends at vtop, the centre of a 15 um TopMetal2 junction
* square (cell load_top); the three resonant plates sit on three of its
* edges, the decoupling and the VCC branch at the ends of drawn feeds, each
* modelled as a line from vtop to its pin
* own VCC branch, a few ohms
xbrfeed vtop vbr gs lumped_line len=24.42 z0=50 q=30 eeff=3.44
xbranch vcc vbr gs vcc_branch
* RF decoupling at the top of the load, damped
xdecfeed vtop vdec gs lumped_line len=30.88 z0=50 q=30 eeff=3.44
xdec vdec gs load_decap
* series-resonant shunts near 140 GHz, where the decoupling plate is inductive
xresf1 vtop vr1 gs lumped_line len=7.50 z0=50 q=30 eeff=3.44
xresf2 vtop vr2 gs lumped_line len=7.50 z0=50 q=30 eeff=3.44
xresf3 vtop vr3 gs lumped_line len=7.50 z0=50 q=30 eeff=3.44
xres vr1 vr2 vr3 gs res_plates
.ends cascode_core
