* kick bench, ring-down after current kicks inside the macro

.include spice/invar_dband.sp

* kick pulse and spacing
* 0.5 mA for 3 ps between 1 ps edges puts 2 fC on the node. The kicks are
* 1.5 ns apart, so each ring-down is judged 1.0 to 1.3 ns after its kick
* before the next one comes.
.param kick_amps = 0.5m
.param kick_edge = 1p
.param kick_flat = 3p
.param kick_first = 0.2n
.param kick_spacing = 1.5n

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

* 50 ohm terminations
rin rfin 0 50
rout rfout 0 50

xdut rfin rfout vcc iref1 iref2 range 0 invar_dband

* kicks into the CB-base side of each Lb and into stage 2's base
* A top-level node named after a node inside xdut is that node.
ikick_bcb1 0 xdut.xinput.bcb1 dc 0 pulse(0 {kick_amps} {kick_first} {kick_edge} {kick_edge} {kick_flat})
ikick_bcb2 0 xdut.xoutput.bcb2 dc 0 pulse(0 {kick_amps} {kick_first+kick_spacing} {kick_edge} {kick_edge} {kick_flat})
ikick_b2 0 xdut.b2 dc 0 pulse(0 {kick_amps} {kick_first+2*kick_spacing} {kick_edge} {kick_edge} {kick_flat})

* Integrate with the trapezoid rule, because gear's numerical damping would
* shorten a ring. Keep reltol at 1e-4 for the CB base nodes' long RC, as in the
* tone bench.
.option method=trap reltol=1e-4 noinit itl1=500
* a 100 Gohm shunt from every node to ground, noiseless in ngspice's matrix,
* against an operating point lost as in the sp and noise benches
* (doc/notes/bench_operating_point.md)
.option rshunt=1e11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* keep the output, the kicks and the operating-point probes
save v(rfout) @ikick_bcb1[current] @ikick_bcb2[current] @ikick_b2[current] i(vsupply)
foreach stage xdut.xinput.xcore1 xdut.xoutput.xcore2
  foreach unit 1 2 3 4
    save v({$stage}.m{$unit}) v({$stage}.e{$unit})
  end
end

* Run from the operating point past the last window
* The supply and RANGE carry their DC value, so the operating point is the
* settled bias. The last window closes 4.5 ns in, with half of the 50 ps
* running mean after it. A 0.2 ps step is 33 points a period at 150 GHz, and
* 0.1 ps moved ring_pct by under 1 % at fast_cold.
echo "kick: transient of 4.6 ns, one kick each at bcb1, bcb2 and b2"
tran 0.2p 4.6n 0 0.2p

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

* Resample on a uniform grid for tools/kick.tcl
linearize v(rfout) @ikick_bcb1[current] @ikick_bcb2[current] @ikick_b2[current]
let kick_bcb1 = @ikick_bcb1[current]
let kick_bcb2 = @ikick_bcb2[current]
let kick_b2 = @ikick_b2[current]
wrdata kick.txt v(rfout) kick_bcb1 kick_bcb2 kick_b2
echo "kick: waveform written to kick.txt"
.endc

.end
