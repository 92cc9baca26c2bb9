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
* the step size. warn=1 makes ngspice report each HBT past the model's
* vce_max of 1.6 V, up to maxwarns lines for each step.
.option method=trap reltol=1e-4 noinit warn=1 maxwarns=8
* a 100 Gohm shunt from every node to ground, noiseless in ngspice's matrix,
* against an operating point lost as in the sp and noise benches
* (doc/notes/bench_operating_point.md)
.option rshunt=1e11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Search for the 1 dB point
* The first step, at -40 dBm, gives the small-signal gain, and the search
* stops once two steps bracket the 1 dB point within 0.7 dB. tools/tone.tcl
* interpolates the figure between them, and over 0.7 dB a straight line reads
* within 0.03 dB of the gain curve at tt. Every power lies on a 0.1 dB grid,
* because tools/tone.tcl names each step by it. A run without a 1 dB drop
* ends at 0 dBm, and tools/tone.tcl fails it.
let power = -40
let index = 0
let small = 0
let low_power = -40
let low_drop = 0
let high_power = 0
let high_drop = 0
let bracketed = 0
let searching = 1
let step_limit = 10
let jump = 0
let next = 0
let span = 0
while searching
  alterparam power_dbm = $&power
  reset

  * keep the tone and the operating-point probes
  * reset forgets the save list, and without one every node is kept.
  save v(emf) v(rfout) i(vsupply)
  foreach stage xdut.xinput.xcore1 xdut.xoutput.xcore2
    foreach unit 1 2 3 4
      save v({$stage}.m{$unit}) v({$stage}.e{$unit})
    end
  end
  * A step of a hundredth of a period reads ip1db 0.18 dB below one of a
  * six-hundredth, which takes six times as long.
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

  * Write the step for tools/tone.tcl
  wrdata p1db_step_{$&index}.txt v(emf) v(rfout)

  * Estimate the gain over the last ten cycles
  * ngspice cannot call tools/tone.tcl between steps, so this single-bin
  * DFT only steers the search; the figures come from the written files.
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

  * Narrow the bracket
  if drop lt 1
    if power ge low_power
      let low_power = power
      let low_drop = drop
    end
  else
    if (bracketed eq 0) or (power lt high_power)
      let high_power = power
      let high_drop = drop
      let bracketed = 1
    end
  end
  let index = index + 1
  let span = high_power - low_power
  destroy all

  * Choose the next power, or stop
  * Below the point the next step lies where the drop would reach 1 dB if it
  * grew with the input power, 1 to 12 dB higher. Inside the bracket it lies
  * where the drop's logarithm, drawn straight between the ends, reaches 1 dB.
  if bracketed
    if span le 0.75
      let searching = 0
    else
      if low_drop gt 0.01
        let next = low_power - log10(low_drop) * span / log10(high_drop / low_drop)
      else
        let next = high_power - 10 * log10(high_drop)
      end
      let next = min(max(next, low_power + 0.1), high_power - 0.1)
    end
  else
    if low_power ge 0
      let searching = 0
    else
      let jump = 12
      if low_drop gt 0.01
        let jump = 10 * log10(1 / low_drop)
      end
      let next = min(low_power + min(max(jump, 1), 12), 0)
    end
  end
  if searching
    if index ge step_limit
      echo "error: the 1 dB point is not bracketed within 0.7 dB after $&index steps"
      quit 1
    end
    let power = floor(10 * next + 0.5) / 10
  end
end
echo "p1db: $&index steps written, the 1 dB point between $&low_power and $&high_power dBm"
.endc

.end
