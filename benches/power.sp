* power bench, supply power-up and settled bias

.include spice/invar_dband.sp

* supply ramp through 1 nH and 0.5 ohm of wiring
vsupply supply 0 pwl(0 0 200n {vdd})
lwire supply wire 1n
rwire wire vcc 0.5

* reference sinks, 50 uA out of each IREF pin to ground, with their compliance
iref1 iref1 0 pwl(0 0 200n 50u)
rcomp1 iref1 0 10meg
iref2 iref2 0 pwl(0 0 200n 50u)
rcomp2 iref2 0 10meg

* range pin follows the supply
vrange rangedrv 0 pwl(0 0 200n {hg*vdd})
rrange rangedrv range 100

* operating-point window
* An unbiased macro still passes some rows, so the run stops with an error
* outside this window (doc/notes/bench_bias_window.md gives its figures).
.csparam idd_least_ma = {hg > 0.5 ? 14 : 7}
.csparam idd_greatest_ma = {hg > 0.5 ? 24 : 12}
.csparam vce_least = 0.5
.csparam vce_greatest = 1.3

* 50 ohm terminations
rin rfin 0 50
rout rfout 0 50

xdut rfin rfout vcc iref1 iref2 range 0 invar_dband

* Steps of at most 200 ps: 40 ps gave the same power and ripple (36.20 mW at
* tt, 0.7355 against 0.7351 % at slow_hot) in 1.6 to 1.8 times the time
.tran 40p 1.5u 0 200p

.control
set num_threads=1
run

* check the settled operating point, at the end of the run
let point = length(time) - 1
let idd_ma = 0
let inside = 0
let idd_ma = -1000 * i(vsupply)[point]
let inside = (idd_ma ge idd_least_ma) and (idd_ma le idd_greatest_ma)
if inside eq 0
  echo "error: the supply draws $&idd_ma mA, outside $&idd_least_ma to $&idd_greatest_ma mA"
  quit 1
end
let vce_low = 10
let vce_high = -10
foreach stage xdut.xinput.xcore1 xdut.xoutput.xcore2
  foreach unit 1 2 3 4
    let inside = 0
    let vce = 0
    let vce = v({$stage}.m{$unit})[point] - v({$stage}.e{$unit})[point]
    let inside = (vce ge vce_least) and (vce le vce_greatest)
    if inside eq 0
      echo "error: CE unit $unit of {$stage} sits at $&vce V, outside $&vce_least to $&vce_greatest V"
      quit 1
    end
    let vce_low = min(vce_low, vce)
    let vce_high = max(vce_high, vce)
  end
end
echo "note: the supply draws $&idd_ma mA, and each CE sits at $&vce_low to $&vce_high V"

* settled supply power and current ripple
let isupply_t = -i(vsupply)
meas tran isupply avg isupply_t from=1u to=1.5u
meas tran imax max isupply_t from=1u to=1.5u
meas tran imin min isupply_t from=1u to=1.5u
let pdc_mw = isupply * v(supply)[point] * 1e3
let ripple_pct = (imax - imin) / isupply * 100
print pdc_mw ripple_pct

* bias points at the end of the run
let vce_ce1 = v(xdut.xinput.xcore1.m1)[point] - v(xdut.xinput.xcore1.e1)[point]
let vce_cb1 = v(xdut.xinput.top1)[point] - v(xdut.xinput.xcore1.m1)[point]
let vce_ce2 = v(xdut.xoutput.xcore2.m1)[point] - v(xdut.xoutput.xcore2.e1)[point]
let vce_cb2 = v(xdut.xoutput.top2)[point] - v(xdut.xoutput.xcore2.m1)[point]
let vdac1 = v(xdut.xinput.ib1)[point]
let viref1 = v(iref1)[point]
print vce_ce1 vce_cb1 vce_ce2 vce_cb2 vdac1 viref1
.endc

.end
