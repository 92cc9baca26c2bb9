* match_in, input network

.subckt match_in rfin b1 vss

* pad
xpad rfin vss cparasitic c=12f

* shunt stub to ground, 84 um
* shunt arm of the L-section to 50 ohm; it absorbs the pad and holds RFIN at
* DC ground. 84 um sets the source off the match, towards stage 1's noise
* optimum behind its 33.79 um input feed: on the schematic with the leaves
* extracted, 80 um gave -9.5 dB of S11 at fast_cold and 9.01 dB of noise
* figure at slow_hot, 86 um -7.9 dB and 8.92 dB
xstub rfin vss vss lumped_line len=84 z0=50 q=30

* DC block, 5.8 um cap_rfcmim, into stage 1's in pin
* smaller than the 7.2 um that stood here with an 11 um line after it: the
* stage's own 33.79 um input feed now takes that line's place. With the
* leaves extracted, 6 um left S11 at fast_cold at -8.1 dB, 5.8 um -8.5 dB,
* for 0.001 dB more noise figure at slow_hot
xblock rfin b1 vss cap_rfcmim w=5.8u l=5.8u wfeed=4u

.ends match_in
