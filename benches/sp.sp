* sp bench, S-parameters and stability from 1 to 300 GHz

.include spice/invar_dband.sp

* supply through 1 nH and 0.5 ohm of wiring, 100 ns ramp
vsupply supply 0 dc {vdd} pwl(0 0 100n {vdd})
lwire supply wire 1n
rwire wire vcc 0.5

* reference sinks, 50 uA out of each IREF pin to ground, with their compliance
iref1 iref1 0 50u
rcomp1 iref1 0 10meg
iref2 iref2 0 50u
rcomp2 iref2 0 10meg

* range pin from a CMOS driver
vrange rangedrv 0 dc {hg*vdd} pwl(0 0 100n {hg*vdd})
rrange rangedrv range 100

* operating-point window
* An unbiased macro still reads as stable, so the run stops with an error
* outside this window (doc/notes/bench_bias_window.md gives its figures).
* Its floor lies under a third of the bias, unlike the other benches', so that
* a macro biased low still gives S-parameters and fails the gain rows on its
* figures, which a stopped run would not.
.csparam idd_least_ma = {hg > 0.5 ? 3.5 : 1.75}
.csparam idd_greatest_ma = {hg > 0.5 ? 24 : 12}
.csparam vce_least = 0.5
.csparam vce_greatest = 1.3

* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* more Newton steps for the operating point
* With ngspice's 100, some cases (a longer input stub at fast_cold, one
* mismatch sample at fast_hot) fell to its transient operating point, which
* left one of them unbiased, S21 near -49 dB.
.option itl1=500
* a 100 Gohm shunt from every node to ground, noiseless in ngspice's matrix
* With the RF path's leaves and feeds, gmin and source stepping both failed
* in some cases and the transient operating point left the macro unbiased
* (doc/notes/bench_operating_point.md); it moves S21 by about 1e-4 dB.
.option rshunt=1e11

xdut rfin rfout vcc iref1 iref2 range 0 invar_dband

.control
set num_threads=1

* check the operating point
op
let idd_ma = 0
let inside = 0
let idd_ma = -1000 * i(vsupply)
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
    let vce = v({$stage}.m{$unit}) - v({$stage}.e{$unit})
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

* S-parameters from 1 to 300 GHz
sp lin 300 1g 300g
let Rbase=50
wrs2p sp.s2p
.endc

.end
