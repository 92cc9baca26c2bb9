* tone bench, 140 GHz gain in transient

.include spice/invar_dband.sp

* tone of -40 dBm available from 50 ohm
.param frequency = 140e9
.param power_dbm = -40
.param emf = {2*sqrt(2*50*1e-3*10**(power_dbm/10))}
.param ramp = {10/frequency}

* supply through 1 nH and 0.5 ohm of wiring, powered at the operating point
vsupply supply 0 dc {vdd}
lwire supply wire 1n
rwire wire vcc 0.5

* reference sinks, 50 uA out of each IREF pin to ground, with their compliance
iref1 iref1 0 dc 50u
rcomp1 iref1 0 10meg
iref2 iref2 0 dc 50u
rcomp2 iref2 0 10meg

* range pin from a CMOS driver
vrange rangedrv 0 dc {hg*vdd}
rrange rangedrv range 100

* operating-point window
* An unbiased macro still passes some rows, so the run stops with an error
* outside this window (doc/notes/bench_bias_window.md gives its figures).
.csparam idd_least_ma = {hg > 0.5 ? 14 : 7}
.csparam idd_greatest_ma = {hg > 0.5 ? 24 : 12}
.csparam vce_least = 0.5
.csparam vce_greatest = 1.3

* 50 ohm source, tone ramped in over ten cycles
bsource emf 0 v = {emf} * sin(6.283185307 * {frequency} * time) * min(time / {ramp}, 1)
rsource emf rfin 50

* 50 ohm load
rload rfout 0 50

xdut rfin rfout vcc iref1 iref2 range 0 invar_dband

* Keep reltol at 1e-4. At the default 1e-3 the error left in each step charges
* the CB base nodes (about 1 ns of RC), and the gain under drive moves with
* the step size.
.option method=trap reltol=1e-4 noinit
* a 100 Gohm shunt from every node to ground, noiseless in ngspice's matrix,
* against an operating point lost as in the sp and noise benches
* (doc/notes/bench_operating_point.md)
.option rshunt=1e11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* keep the tone and the operating-point probes
save v(emf) v(rfout) i(vsupply)
foreach stage xdut.xinput.xcore1 xdut.xoutput.xcore2
  foreach unit 1 2 3 4
    save v({$stage}.m{$unit}) v({$stage}.e{$unit})
  end
end

* Run sixty cycles from the operating point
* A step of a two-hundredth of a period keeps the gain within 0.02 dB of S21
* and of a run at a six-hundredth. At a hundredth the trapezoid rule read up
* to 0.05 dB high, and gear 0.16 dB.
echo "tone: transient of 60 cycles at 140 GHz"
tran 0.0357142857p 428.571428p 0 0.0357142857p

* check the operating point, the transient's first point
let idd_ma = 0
let inside = 0
let idd_ma = -1000 * i(vsupply)[0]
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
    let vce = v({$stage}.m{$unit})[0] - v({$stage}.e{$unit})[0]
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

* Write the source and output for tools/tone.tcl
wrdata tone.txt v(emf) v(rfout)
echo "tone: waveform written to tone.txt"
.endc

.end
