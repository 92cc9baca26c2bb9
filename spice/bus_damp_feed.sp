* bus_damp_feed, one end of stage 2's CB-base bus damped to ground

* The drawn bus_damp leaf with its feed from the bus's end and its via stack
* to the ground plane, which the extraction of the leaf gives no inductance.
* The feed and the via are estimates until the damping is placed in the top
* cell.
.subckt bus_damp_feed bus vss

xwire bus n1 vss lumped_line len=4 z0=64 q=20 $ 4 um feed from the bus end
xdamp n1 ret vss bus_damp
xvia ret vss lumped_l l={0.5p*gnd_scale} q=20 $ via stack to ground, as each stage's ground return

.ends bus_damp_feed
