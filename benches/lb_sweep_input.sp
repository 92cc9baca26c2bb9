* lb_sweep_input bench, stage 1 against its base inductance

.include spice/cascode_core.sp

* stage 1's Lb lines, damping wires and load stub
* Each must equal stage 1's in spice/input_stage.sp; tools/lb_sweep.tcl stops
* when the Lb lines or the stub differ. Lb is the two drawn Lb lines (lb_len um
* each, z0 64 as spice/cascode_core.sp has them); the bench reports their
* inductance in parallel, 2.1348e-13 henry a um, without the lb_damp resistors
* across them. Each damping wire runs beside its line back to the bus end, so
* it is swept with the line. Both are held at 0.01 um or more, because a
* zero-length ladder makes the operating point singular.
.param lb_len_nominal = 12
.param damp_len_nominal = 12.68
.param load_length = 90.00
.param lb_factor = 1
.param lb_len = {max(lb_len_nominal*lb_factor*lb_scale, 0.01)}
.param damp_len = {max(damp_len_nominal*lb_factor*lb_scale, 0.01)}
.csparam lb_swept = {lb_len*1e-6*sqrt(4.0)/299792458*64/2}
.csparam lb_chosen = {lb_len_nominal*1e-6*sqrt(4.0)/299792458*64/2}
.csparam load_um = {load_length}

* supply through 1 nH and 0.5 ohm of wiring, 100 ns ramp
vsupply supply 0 dc {vdd} pwl(0 0 100n {vdd})
lwire supply wire 1n
rwire wire vcc 0.5

* reference sink, 50 uA out of the DAC's IREF pin to ground, with its compliance
iref iref 0 50u
rcomp iref 0 10meg

* range pin from a CMOS driver
vrange rangedrv 0 dc {hg*vdd} pwl(0 0 100n {hg*vdd})
rrange rangedrv range 100

* operating-point window
* An unbiased stage still reads as stable, so the run stops with an error
* outside this window (doc/notes/bench_bias_window.md gives its figures).
.csparam idd_least_ma = {hg > 0.5 ? 5.5 : 2.75}
.csparam idd_greatest_ma = {hg > 0.5 ? 10 : 5}
.csparam vce_least = 0.5
.csparam vce_greatest = 1.3

* stage 1 with its own bias, damped Lb lines and load stub
* Cc and its feeds to stage 2's base are left out. They are the interstage
* L-section's series arm, nearly lossless, so they cannot decide whether the
* stage is unconditionally stable, and below 50 GHz the 23 fF is over
* 130 ohm in series with port 2, where the bench would read the port and not
* the stage. Stage 2's own bench drives its in pin directly, so the macro's
* sp rows alone judge Cc.
xdac iref range ibias vcc 0 bias_dac units=5
* more Newton steps for the operating point, as in the sp bench
.option itl1=500
* a 100 Gohm shunt from every node to ground, noiseless in ngspice's matrix
* With the RF path's leaves and feeds, gmin and source stepping both failed
* in some cases and the transient operating point left the macro unbiased
* (doc/notes/bench_operating_point.md); it moves S21 by about 1e-4 dB.
.option rshunt=1e11

xcore base collector bcb bcbr cbt cbtr top vcc ibias 0 cascode_core lb_len={lb_len} mdec_len=40.04 div_len=11.38
xdwl bcb dal 0 lumped_line len={damp_len} z0=80 q=20
xdampl dal cbt 0 lb_damp
xdwr bcbr dar 0 lumped_line len={damp_len} z0=80 q=20
xdampr dar cbtr 0 lb_damp
xload collector top 0 lumped_line len={load_length} z0=50 q=30 eeff=3.44

* 50 ohm ports through DC blocks
* The blocks are ideal and large (0.16 mohm at 1 GHz), so the ports see the
* stage alone, and the CE base takes its DC from the core's own R_B.
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 base 1u
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblock2 port2 collector 1u

* sweep Lb, one Touchstone file per value
* lb_values.txt lists each file's index, factor, Lb and nominal Lb in henry
* and the stub length in um for the post script.
.control
set num_threads=1

* check the operating point
* The Lb lines carry only the CB base current, so one check before the sweep
* serves every length.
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
foreach stage xcore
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

* sweep from the constants plot, where the loop's index lives
destroy all
let index = 0
echo "! index factor lb_henry nominal_henry load_um" > lb_values.txt
foreach factor 0 0.4 0.6 0.8 1.0 1.2 1.4 1.6 2.0 2.5 3.0
  alterparam lb_factor = $factor
  reset
  sp lin 300 1g 300g
  let Rbase=50
  wrs2p lb_{$&index}.s2p
  echo "$&index $factor $&lb_swept $&lb_chosen $&load_um" >> lb_values.txt
  let index = index + 1
end
.endc

.end
