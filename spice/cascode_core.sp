* cascode_core, one amplifier stage

* The drawn leaves (hbt_array, emitter_net, base_cap) are joined here by the
* wires between them, each a lumped_line of its planned length with its Q,
* because a capacitance-only extraction gives every wire zero inductance.
* ground-return scale, 2 in the rows that double it
.param gnd_scale = 1

.subckt cascode_core in out bcb cbt vtop vcc ibias vss

* stage ground, returned to the macro's ground plane
* 0.5 pH for the via stack and plane between the stage and the pads' ground;
* the stability rows hold with it doubled (gnd_scale = 2)
xreturn gs vss lumped_l l={0.5p*gnd_scale} q=20

* transistor row, CE CE REF CE CE with each CB above its CE
xarray ina m1 m2 m3 m4 outa bcba e1 e2 e3 e4 ibias rb4 eref gs hbt_array

* wires of the row's buses, carried at this level
* Each bus is fed at its centre, so the four units together see about
* (L1 + L2/4)/2 of it, with L1 and L2 the 5.8 um from the pin to the inner
* units and on to the outer ones: 2.6 um of TopMetal1 line for in and bcb,
* each with 0.45 pH of via stacks down to the bases; out is 3.2 um of Metal5
* line and its 7.5 um TopMetal2 stub to the row's top edge.
xinbus in inv gs lumped_line len=2.6 z0=66 q=20
xinvia inv ina lumped_l l=0.45p q=20
xoutbus out outa gs lumped_line len=10.7 z0=80 q=20
xbcbbus bcb bcbv gs lumped_line len=2.6 z0=64 q=20
xbcbvia bcbv bcba lumped_l l=0.45p q=20

* emitter networks, one per CE unit, on equal-length TopMetal1 feeds
* 16 um each, so every unit sees the same emitter inductance
xefeed1 e1 ef1 gs lumped_line len=16 z0=60 q=20
xefeed2 e2 ef2 gs lumped_line len=16 z0=60 q=20
xefeed3 e3 ef3 gs lumped_line len=16 z0=60 q=20
xefeed4 e4 ef4 gs lumped_line len=16 z0=60 q=20
xen1 ef1 er1 emitter_net
xen2 ef2 er2 emitter_net
xen3 ef3 er3 emitter_net
xen4 ef4 er4 emitter_net

* emitter returns, each network's own via stack to the ground plane
* Kept apart from the stage's shared return, which carries the load current
* from the decoupling: sharing it closes a loop from output to input, and at
* twice the estimate mu fell to 0.84 at fast_cold.
xer1 er1 vss lumped_l l={0.5p*gnd_scale} q=20
xer2 er2 vss lumped_l l={0.5p*gnd_scale} q=20
xer3 er3 vss lumped_l l={0.5p*gnd_scale} q=20
xer4 er4 vss lumped_l l={0.5p*gnd_scale} q=20

* reference emitter, the same network so the mirror sees the same R_E
xenref eref gs emitter_net

* base capacitor C_B, fed from Lb at the level above
xcb cbt gs base_cap

* CB-base divider, 0.93 of VCC at 55 uA
* 0.93 rather than 0.86 gives the CE 0.15 V more, which cut slow_hot's noise
* figure by 0.3 dB, and still leaves the CB 0.9 V at fast_hot
xrdt vcc cbt gs rhigh w=0.5u l=0.7u
xrdb cbt gs gs rhigh w=0.5u l=10.4u

* bias feed R_B, 2 kohm
xrb ibias in gs rppd w=0.5u l=3.7u

* N times R_B in the reference's own base path
* four copies of R_B in series track R_B over process and temperature
xrbr1 ibias rb1 gs rppd w=0.5u l=3.7u
xrbr2 rb1 rb2 gs rppd w=0.5u l=3.7u
xrbr3 rb2 rb3 gs rppd w=0.5u l=3.7u
xrbr4 rb3 rb4 gs rppd w=0.5u l=3.7u

* mirror node decoupling
* 1 pF keeps the reference's noise and the DAC off the RF base
xcib ibias gs cap_cmim w=26u l=26u

* own VCC branch, a few ohms
xrbr vcc vtop gs rsil w=6u l=2u

* RF decoupling at the top of the load
* 2 pF to ground, damped by 4 ohm and 2 pF
xcdec vtop gs gs cap_rfcmim w=36u l=36u wfeed=10u
xrdamp vtop damp gs rppd w=20u l=0.5u
xcdamp damp gs cap_cmim w=36u l=36u

* series-resonant shunts near 140 GHz
* The 2 pF plate is inductive at 140 GHz, so these ground the load top there.
* One plate alone resonates too sharply to hold over the cap corners, so three
* slightly different plates share the band; the 8.2 um one holds 150 GHz at
* the wcs cap corner, where the other two have turned inductive.
xcres1 vtop gs gs cap_rfcmim w=8.7u l=8.7u wfeed=4u
xcres2 vtop gs gs cap_rfcmim w=9.3u l=9.3u wfeed=4u
xcres3 vtop gs gs cap_rfcmim w=8.2u l=8.2u wfeed=4u

.ends cascode_core
