* match_in, input network

.subckt match_in rfin b1 vss

* pad
xpad rfin vss cparasitic c=12f

* shunt stub to ground, 87 um
* shunt arm of the L-section from stage 1's 18 - j25 ohm to 50 ohm; it absorbs
* the pad and holds RFIN at DC ground
xstub rfin vss vss lumped_line len=87 z0=50 q=30

* DC block, near the smallest cap_rfcmim
* 82 fF with its 8 pH feed reads close to a short at 140 GHz
xblock rfin mid vss cap_rfcmim w=7.4u l=7.4u wfeed=4u

* series line to the first base, 15 um of wiring
xline mid b1 vss lumped_line len=15 z0=50 q=30

.ends match_in
