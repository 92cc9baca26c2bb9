* cascode_core, one amplifier stage

.subckt cascode_core in out bcb cbt vtop vcc ibias vss

* common-emitter units, 1.5 mA each in the high-gain range
* Nx=1 units at 1.5 mA sit near the fT peak (330 GHz typical); four make 6 mA
xce1 m in e1 vss npn13G2 Nx=1
xce2 m in e2 vss npn13G2 Nx=1
xce3 m in e3 vss npn13G2 Nx=1
xce4 m in e4 vss npn13G2 Nx=1

* degeneration, 50 mV at 1.5 mA
* kept low because a bypassed R_E turns into negative input resistance below 60 GHz
xre1 e1 vss vss rppd w=6u l=0.5u
xre2 e2 vss vss rppd w=6u l=0.5u
xre3 e3 vss vss rppd w=6u l=0.5u
xre4 e4 vss vss rppd w=6u l=0.5u

* emitter bypass, series-resonant near 150 GHz with its own feed
* 9 um square gives 0.12 pF and about 9 pH
xcep1 e1 vss vss cap_rfcmim w=9u l=9u wfeed=2u
xcep2 e2 vss vss cap_rfcmim w=9u l=9u wfeed=2u
xcep3 e3 vss vss cap_rfcmim w=9u l=9u wfeed=2u
xcep4 e4 vss vss cap_rfcmim w=9u l=9u wfeed=2u

* common-base units, one over each common-emitter unit
xcb1 out bcb m vss npn13G2 Nx=1
xcb2 out bcb m vss npn13G2 Nx=1
xcb3 out bcb m vss npn13G2 Nx=1
xcb4 out bcb m vss npn13G2 Nx=1

* estimated wire load between CE collectors and CB emitters
* 1.5 fF a unit: a 3 um Metal1 collector bar and a 6 um Metal2 strap to the CB
* emitter stacked above it, at the kit's Metal1 and Metal2 area and fringe
* coefficients, with a third more for neighbours; the drawn core must stay
* under it, because stage 1's noise figure rises 0.06 dB a femtofarad
cpar m vss 6f

* base capacitor C_B, four plates in parallel
* parallel plates keep C_B's own feed near 2 pH, which adds to Lb
xcbp1 cbt vss vss cap_rfcmim w=10u l=10u wfeed=8u
xcbp2 cbt vss vss cap_rfcmim w=10u l=10u wfeed=8u
xcbp3 cbt vss vss cap_rfcmim w=10u l=10u wfeed=8u
xcbp4 cbt vss vss cap_rfcmim w=10u l=10u wfeed=8u

* CB-base divider, 0.93 of VCC at 55 uA
* 0.93 rather than 0.86 gives the CE 0.15 V more, which cut slow_hot's noise
* figure by 0.3 dB, and still leaves the CB 0.9 V at fast_hot
xrdt vcc cbt vss rhigh w=0.5u l=0.7u
xrdb cbt vss vss rhigh w=0.5u l=10.4u

* bias feed R_B, 2 kohm
xrb ibias in vss rppd w=0.5u l=3.7u

* mirror reference at the CE units' density, N = 4
xref ibias rb4 eref vss npn13G2 Nx=1
xreref eref vss vss rppd w=6u l=0.5u

* N times R_B in the reference's own base path
* four copies of R_B in series track R_B over process and temperature
xrbr1 ibias rb1 vss rppd w=0.5u l=3.7u
xrbr2 rb1 rb2 vss rppd w=0.5u l=3.7u
xrbr3 rb2 rb3 vss rppd w=0.5u l=3.7u
xrbr4 rb3 rb4 vss rppd w=0.5u l=3.7u

* mirror node decoupling
* 1 pF keeps the reference's noise and the DAC off the RF base
xcib ibias vss cap_cmim w=26u l=26u

* own VCC branch, a few ohms
xrbr vcc vtop vss rsil w=6u l=2u

* RF decoupling at the top of the load
* 2 pF to ground, damped by 4 ohm and 2 pF
xcdec vtop vss vss cap_rfcmim w=36u l=36u wfeed=10u
xrdamp vtop damp vss rppd w=20u l=0.5u
xcdamp damp vss cap_cmim w=36u l=36u

* series-resonant shunts near 140 GHz
* The 2 pF plate is inductive at 140 GHz, so these ground the load top there.
* One plate alone resonates too sharply to hold over the cap corners, so two
* slightly different plates share the band.
xcres1 vtop vss vss cap_rfcmim w=8.7u l=8.7u wfeed=4u
xcres2 vtop vss vss cap_rfcmim w=9.3u l=9.3u wfeed=4u

.ends cascode_core
