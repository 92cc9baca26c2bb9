* p1db bench, input 1 dB compression at 140 GHz

.include spice/invar_dband.sp

* tone from 50 ohm, its available power stepped by alterparam
.param frequency = 140e9
.param power_dbm = -40
.param emf = {2*sqrt(2*50*1e-3*10**(power_dbm/10))}
.param ramp = {10/frequency}

* supply through 1 nH and 0.5 ohm of wiring, powered at the operating point
vsupply supply 0 dc {vdd}
lwire supply wire 1n
rwire wire vcc 0.5

* reference currents sunk by the chip, with their compliance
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
.csparam idd_least_ma = {hg > 0.5 ? 11 : 5.5}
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
* the step size. warn=1 makes ngspice report each HBT past the model's
* vce_max of 1.6 V, up to maxwarns lines for each step.
.option method=trap reltol=1e-4 noinit warn=1 maxwarns=8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf) v(rfout) i(vsupply)
foreach stage xdut.xinput.xcore1 xdut.xoutput.xcore2
  foreach unit 1 2 3 4
    save v({$stage}.m{$unit}) v({$stage}.e{$unit})
  end
end

* Step the power
* 2 dB steps from -40 dBm. Once a step is 1 dB down, three 0.5 dB steps fill
* the 2 dB below it, and one more 2 dB step ends the run, two steps past the
* 1 dB point. If the gain never falls 1 dB, the steps end at 0 dBm and
* tools/tone.tcl fails the run. At a step of a hundredth of a period ip1db
* read 0.18 dB below a run at a six-hundredth, which takes six times as long.
let power = -40
let index = 0
let past = 0
let fine = 0
let crossing = 0
let small = 0
while (past lt 2) and (power le 0)
  alterparam power_dbm = $&power
  reset
  echo "p1db: step $&index at $&power dBm"
  tran 0.0714285714p 428.571428p 0 0.0714285714p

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

  wrdata p1db_step_{$&index}.txt v(emf) v(rfout)

  * Estimate the gain over the last ten cycles
  * ngspice cannot call tools/tone.tcl between steps, so this single-bin
  * DFT only decides when to stop; the figures come from the written files.
  linearize v(emf) v(rfout)
  let last = length(time) - 2
  let first = last - 999
  let phase = 2*pi*140e9*time[first,last]
  let output = v(rfout)[first,last]
  let source = v(emf)[first,last]
  let gain = 20*log10(2*sqrt(mean(output*cos(phase))^2 + mean(output*sin(phase))^2) / sqrt(mean(source*cos(phase))^2 + mean(source*sin(phase))^2))
  if index eq 0
    let small = gain
  end
  let drop = small - gain
  echo "p1db: gain estimate $&gain dB, $&drop dB below the first step"

  * Choose the next power
  if fine gt 0
    let fine = fine - 1
    if fine gt 0
      let power = power + 0.5
    else
      let power = crossing + 2
    end
  else
    if past gt 0
      let past = past + 1
      let power = power + 2
    else
      if drop ge 1
        let past = 1
        let crossing = power
        let fine = 3
        let power = power - 1.5
      else
        let power = power + 2
      end
    end
  end
  let index = index + 1
end
echo "p1db: $&index steps written"
.endc

.end
