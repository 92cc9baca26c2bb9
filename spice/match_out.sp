* match_out, output network

.subckt match_out t2 rfout vss

* DC block, 17.8 um cap_rfcmim, on the output tee's top edge
* 0.48 pF less its feed gives the series capacitive arm of the output section
xbfeed t2 ba vss lumped_line len=7.50 z0=50 q=30 eeff=3.44
xblock ba mid vss dc_block_out

* series line to the pad
* with the stub below it lowers the stage's several hundred ohms to 50 ohm
xline mid tee vss lumped_line len=78.00 z0=50 q=30 eeff=3.44

* shunt stub at the pad's tee, absorbs the pad
xstub tee vss vss lumped_line len=72.00 z0=50 q=30 eeff=3.44

* pad feed, from the tee up to the pad's sig, as at RFIN
xpadfeed tee rfout vss lumped_line len=37.50 z0=50 q=30 eeff=3.44

* pad, drawn, topped up to 12 fF as at RFIN
xpad rfout vss rf_pad
xtopup rfout vss cparasitic c=3.95f

.ends match_out
