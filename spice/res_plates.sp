* res_plates, the series-resonant shunts at the top of one stage's load

* The load top's 2 pF plate is inductive at 140 GHz, so these ground the load
* top there. One plate alone resonates too sharply to hold over the cap
* corners, so three slightly different plates share the band. Each feed is
* its own pin; the level above joins them to the load top by drawn lines.
.subckt res_plates t1 t2 t3 vss

xcres1 t1 vss vss cap_rfcmim w=8.7u l=8.7u wfeed=4u $ about 148 GHz alone at the typical corner, the band's middle
xcres2 t2 vss vss cap_rfcmim w=9.3u l=9.3u wfeed=4u $ about 136 GHz alone, the band's lower part
xcres3 t3 vss vss cap_rfcmim w=8.2u l=8.2u wfeed=4u $ about 158 GHz alone; holds 150 GHz at the wcs cap corner, where the other two have turned inductive

.ends res_plates
