* match_out, output network

.subckt match_out c2 rfout vss

* DC block, 17.8 um cap_rfcmim
* 0.48 pF less its feed gives the series capacitive arm of the output section
xblock c2 mid vss cap_rfcmim w=17.8u l=17.8u wfeed=4u

* series line to the pad, 106 um
* with the stub below it lowers the stage's several hundred ohms to 50 ohm
xline mid rfout vss lumped_line len=106 z0=50 q=30

* shunt stub at the pad, 80 um, absorbs the pad
xstub rfout vss vss lumped_line len=80 z0=50 q=30

* pad
xpad rfout vss cparasitic c=12f

.ends match_out
