* bias_dac bench, both DACs through a range edge

.include spice/invar_dband.sp

* supply through 1 nH and 0.5 ohm of wiring, powered at the operating point
vsupply supply 0 dc {vdd}
lwire supply wire 1n
rwire wire vcc 0.5

* reference sinks, 50 uA out of each IREF pin to ground, with their compliance
iref1 iref1 0 dc 50u
rcomp1 iref1 0 10meg
cpin1 iref1 0 0.5p
iref2 iref2 0 dc 50u
rcomp2 iref2 0 10meg
cpin2 iref2 0 0.5p

* range pin from a CMOS driver
* RANGE starts in the range that hg selects and turns to the other at the
* edge, so the runs at hg = 1 and hg = 0 give the edge in both directions.
* The run goes on 12 us past the edge, beyond the settling row's 10 us, so
* that a DAC that never settles reads a settling time over the limit.
.param edge = 0.5u
.param rise = 1n
.param stop = 12.5u
vrange rangedrv 0 pwl(0 {hg*vdd} {edge} {hg*vdd} {edge+rise} {(1-hg)*vdd})
rrange rangedrv range 100

* operating-point window
* An unbiased macro still passes some rows, so the run stops with an error
* outside this window (doc/notes/bench_bias_window.md gives its figures).
.csparam idd_least_ma = {hg > 0.5 ? 14 : 7}
.csparam idd_greatest_ma = {hg > 0.5 ? 24 : 12}
.csparam vce_least = 0.5
.csparam vce_greatest = 1.3

* range order and windows for the control section
.csparam high_first = {hg > 0.5 ? 1 : 0}
.csparam edge_time = {edge}
.csparam first_from = {edge - 0.2u}
.csparam last_from = {stop - 0.5u}
.csparam stop_time = {stop}

* 50 ohm terminations
rin rfin 0 50
rout rfout 0 50

xdut rfin rfout vcc iref1 iref2 range 0 invar_dband

* ngspice's own reltol of 1e-3 lies ten times under the settling row's 1 %.
* At 1e-4 the run at slow_hot from the high-gain range chattered at steps
* of 0.1 to 3 ns for the whole 12.5 us and took over 30 minutes, against
* about a minute at the other corners (doc/notes/bias_dac_bench.md).
.option method=gear itl1=2000
* a 100 Gohm shunt from every node to ground, noiseless in ngspice's matrix,
* against an operating point lost as in the sp and noise benches
* (doc/notes/bench_operating_point.md)
.option rshunt=1e11

.control
set num_threads=1

* keep the DACs' devices, pins and the operating-point probes
save i(vsupply) v(vcc) v(iref1) v(iref2) v(xdut.xinput.ib1) v(xdut.xoutput.ib2)
foreach dac xdut.xinput.xdac1 xdut.xoutput.xdac2
  foreach half xfixed xswitched
    save @n.{$dac}.{$half}.nsg13_hv_pmos[ids] @n.{$dac}.{$half}.nsg13_hv_pmos[vdss]
  end
end
foreach stage xdut.xinput.xcore1 xdut.xoutput.xcore2
  foreach unit 1 2 3 4
    save v({$stage}.m{$unit}) v({$stage}.e{$unit})
  end
end

* Run from the operating point through the range edge
echo "bias_dac: transient through a RANGE edge at $&edge_time s"
tran 10n $&stop_time 0 10n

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

* Measure each DAC
* The output current is the drain current of the two halves, which feed the
* stage's ib node and nothing else. The switched half is off in the
* low-power range, so the margin over vdsat is read in the high-gain range.
let high = high_first
let low = 1 - high_first
let viref_least = 10
let viref_greatest = -10
foreach number 1 2
  if $number eq 1
    set dac = xdut.xinput.xdac1
    set output = xdut.xinput.ib1
  else
    set dac = xdut.xoutput.xdac2
    set output = xdut.xoutput.ib2
  end

  * output current and headroom over time
  let iout = @n.{$dac}.xfixed.nsg13_hv_pmos[ids] + @n.{$dac}.xswitched.nsg13_hv_pmos[ids]
  let vsd = v(vcc) - v({$output})
  let vdsat = max(@n.{$dac}.xfixed.nsg13_hv_pmos[vdss], @n.{$dac}.xswitched.nsg13_hv_pmos[vdss])
  let margin = vsd - vdsat

  * settled values before the edge and at the end
  meas tran iout_first_{$number} avg iout from=$&first_from to=$&edge_time
  meas tran iout_last_{$number} avg iout from=$&last_from to=$&stop_time
  meas tran margin_first_{$number} avg margin from=$&first_from to=$&edge_time
  meas tran margin_last_{$number} avg margin from=$&last_from to=$&stop_time
  meas tran viref_first_{$number} avg v(iref{$number}) from=$&first_from to=$&edge_time
  meas tran viref_last_{$number} avg v(iref{$number}) from=$&last_from to=$&stop_time

  * last time the current lies 1 % off its settled value
  * A current that never comes within 1 % leaves the measure unmet, and
  * then reads as settling at the end of the run.
  let settle_error = abs(iout - iout_last_{$number}) / abs(iout_last_{$number})
  let settled_at_{$number} = stop_time
  meas tran settled_at_{$number} when settle_error=0.01 cross=last from=$&edge_time
  let settle_us_{$number} = 1e6 * (settled_at_{$number} - edge_time)

  * sort into ranges
  let iout_hg_ma_{$number} = 1e3 * (high * iout_first_{$number} + low * iout_last_{$number})
  let iout_lp_ma_{$number} = 1e3 * (low * iout_first_{$number} + high * iout_last_{$number})
  let range_ratio_pct_{$number} = 100 * iout_lp_ma_{$number} / iout_hg_ma_{$number}
  let vsd_margin_{$number} = high * margin_first_{$number} + low * margin_last_{$number}
  let viref_hg_{$number} = high * viref_first_{$number} + low * viref_last_{$number}
  let viref_lp_{$number} = low * viref_first_{$number} + high * viref_last_{$number}
  let viref_least = min(viref_least, min(viref_hg_{$number}, viref_lp_{$number}))
  let viref_greatest = max(viref_greatest, max(viref_hg_{$number}, viref_lp_{$number}))
end

print iout_hg_ma_1 iout_lp_ma_1 range_ratio_pct_1 vsd_margin_1 settle_us_1 viref_hg_1 viref_lp_1
print iout_hg_ma_2 iout_lp_ma_2 range_ratio_pct_2 vsd_margin_2 settle_us_2 viref_hg_2 viref_lp_2
print viref_least viref_greatest
.endc

.end
