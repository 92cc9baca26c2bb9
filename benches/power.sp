* power bench, supply power-up and settled bias

.include spice/invar_dband.sp

* supply ramp through 1 nH and 0.5 ohm of wiring
vsupply supply 0 pwl(0 0 200n {vdd})
lwire supply wire 1n
rwire wire vcc 0.5

* reference currents sunk by the chip, with their compliance
iref1 iref1 0 pwl(0 0 200n 50u)
rcomp1 iref1 0 10meg
iref2 iref2 0 pwl(0 0 200n 50u)
rcomp2 iref2 0 10meg

* range pin follows the supply
vrange rangedrv 0 pwl(0 0 200n {hg*vdd})
rrange rangedrv range 100

* 50 ohm terminations
rin rfin 0 50
rout rfout 0 50

xdut rfin rfout vcc iref1 iref2 range 0 invar_dband

.tran 40p 1.5u 0 40p

.control
set num_threads=1
run

* settled supply power and current ripple
let isupply_t = -i(vsupply)
meas tran isupply avg isupply_t from=1u to=1.5u
meas tran imax max isupply_t from=1u to=1.5u
meas tran imin min isupply_t from=1u to=1.5u
let pdc_mw = isupply * v(supply)[length(v(supply)) - 1] * 1e3
let ripple_pct = (imax - imin) / isupply * 100
print pdc_mw ripple_pct

* bias points at the end of the run
let vce_ce1 = v(xdut.xinput.xcore1.m1)[length(v(supply)) - 1] - v(xdut.xinput.xcore1.e1)[length(v(supply)) - 1]
let vce_cb1 = v(xdut.xinput.top1)[length(v(supply)) - 1] - v(xdut.xinput.xcore1.m1)[length(v(supply)) - 1]
let vce_ce2 = v(xdut.xoutput.xcore2.m1)[length(v(supply)) - 1] - v(xdut.xoutput.xcore2.e1)[length(v(supply)) - 1]
let vce_cb2 = v(xdut.xoutput.top2)[length(v(supply)) - 1] - v(xdut.xoutput.xcore2.m1)[length(v(supply)) - 1]
let vdac1 = v(xdut.xinput.ib1)[length(v(supply)) - 1]
let viref1 = v(iref1)[length(v(supply)) - 1]
print vce_ce1 vce_cb1 vce_ce2 vce_cb2 vdac1 viref1
.endc

.end
