* coupling bench, RF voltage at the top of Lload1 from stage 2's load current
* The worst ratio from 130 to 150 GHz is judged, with its frequency in a note.

.include spice/invar_dband.sp

* supply through 1 nH and 0.5 ohm of wiring
vsupply supply 0 dc {vdd}
lwire supply wire 1n
rwire wire vcc 0.5

* reference sinks, 50 uA out of each IREF pin to ground, and range pin
iref1 iref1 0 50u
rcomp1 iref1 0 10meg
iref2 iref2 0 50u
rcomp2 iref2 0 10meg
vrange rangedrv 0 dc {hg*vdd}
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

* stage 2's load current, injected at the top of Lload2
iload 0 xdut.xoutput.top2 dc 0 ac 1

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

* sweep the band in 0.5 GHz steps
ac lin 41 130g 150g
let coupling = 100 * mag(v(xdut.xinput.top1)) / mag(v(xdut.xoutput.top2))

* find the worst point and its frequency
let top_coupling_pct = vecmax(coupling)
let index = 0
let worst = 0
while index < length(coupling)
  if coupling[index] >= top_coupling_pct
    let worst = index
  end
  let index = index + 1
end
let worst_ghz = real(frequency[worst]) / 1e9
let top2_ohm = mag(v(xdut.xoutput.top2)[worst])
print top_coupling_pct top2_ohm
echo "note: top_coupling_pct, the worst from 130 to 150 GHz, falls at $&worst_ghz GHz"
.endc

.end
