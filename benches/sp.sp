* sp bench, S-parameters and stability from 1 to 300 GHz

.include spice/invar_dband.sp

* supply through 1 nH and 0.5 ohm of wiring, 100 ns ramp
vsupply supply 0 dc {vdd} pwl(0 0 100n {vdd})
lwire supply wire 1n
rwire wire vcc 0.5

* reference currents sunk by the chip, with their compliance
iref1 iref1 0 50u
rcomp1 iref1 0 10meg
iref2 iref2 0 50u
rcomp2 iref2 0 10meg

* range pin from a CMOS driver
vrange rangedrv 0 dc {hg*vdd} pwl(0 0 100n {hg*vdd})
rrange rangedrv range 100

* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* more Newton steps for the operating point
* With ngspice's 100, some cases (a longer input stub at fast_cold, one
* mismatch sample at fast_hot) fell to its transient operating point, which
* left one of them unbiased, S21 near -49 dB.
.option itl1=500

xdut rfin rfout vcc iref1 iref2 range 0 invar_dband

.control
set num_threads=1
sp lin 300 1g 300g
let Rbase=50
wrs2p sp.s2p
.endc

.end
