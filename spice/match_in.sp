* match_in, input network

.subckt match_in rfin b1 vss

* pad
xpad rfin vss cparasitic c=12f

* shunt stub to ground, 81 um
* shunt arm of the L-section to 50 ohm; it absorbs the pad and holds RFIN at
* DC ground. 81 um sets the source a little off the match, towards stage 1's
* noise optimum: 78 um gave -10 dB of S11 at fast_cold and 8.96 dB of noise
* figure at slow_hot, 85 um -8.5 dB and 8.89 dB
xstub rfin vss vss lumped_line len=81 z0=50 q=30

* DC block, near the smallest cap_rfcmim
* 78 fF with its 8 pH feed reads close to a short at 140 GHz
xblock rfin mid vss cap_rfcmim w=7.2u l=7.2u wfeed=4u

* series line to the first base, 11 um of wiring
xline mid b1 vss lumped_line len=11 z0=50 q=30

.ends match_in
