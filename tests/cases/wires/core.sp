* Stage wires and load top feeds of a made-up cascode_core
.subckt cascode_core in out vss lb_len=12
xfl1 a b vss lumped_line len=5.9 z0=45 q=20
xfl2 a c vss lumped_line len=5.9 z0=45 q=20
xfr1 d e vss lumped_line len=5.9 z0=45 q=20
xfr2 d f vss lumped_line len=5.9 z0=45 q=20
xdrop1 e1 d1 vss lumped_line len=3.8 z0=80 q=10
xdrop2 e2 d2 vss lumped_line len=3.8 z0=80 q=10
xdrop3 e3 d3 vss lumped_line len=3.8 z0=80 q=10
xdrop4 e4 d4 vss lumped_line len=3.8 z0=80 q=10
xbar1 d1 j vss lumped_line len=2.9 z0=60 q=20
xbar2 d2 j vss lumped_line len=2.9 z0=60 q=20
xbar3 d3 k vss lumped_line len=2.9 z0=60 q=20
xbar4 d4 k vss lumped_line len=2.9 z0=60 q=20
xfeed12 j m vss lumped_line len=6.2 z0=60 q=20
xfeed34 k n vss lumped_line len=6.2 z0=60 q=20
xinfeed in p vss lumped_line len=33.79 z0=66 q=20
xbrfeed vtop vbr vss lumped_line len=22.20 z0=50 q=30 eeff=3.44
xdecfeed vtop vdec vss lumped_line len=30.88 z0=50 q=30 eeff=3.44
xresf1 vtop vr1 vss lumped_line len=27.70 z0=50 q=30 eeff=3.44
xresf2 vtop vr2 vss lumped_line len=7.50 z0=50 q=30 eeff=3.44
xresf3 vtop vr3 vss lumped_line len=27.45 z0=50 q=30 eeff=3.44
.ends cascode_core
