* lb_sweep bench, one stage against its base inductance

.include spice/cascode_core.sp
.include spice/bus_damp_feed.sp

* stage 2's Lb lines and load stub
* Both must equal stage 2's in spice/output_stage.sp, and tools/lb_sweep.tcl
* stops when either differs (the stub as the sum of its three drawn
* stretches). Lb is the two drawn Lb lines (lb_len um each,
* z0 64 as spice/cascode_core.sp has them); the bench reports their
* inductance in parallel, by spice/lumped_line.sp's own formula, so 2.1348e-13
* henry a um. Each line is held at 0.01 um or more, because a zero-length
* ladder makes the operating point singular.
.param lb_len_nominal = 5
.param load_a = 20.72
.param load_b = 67.55
.param load_c = 29.73
.param load_length = {load_a + load_b + load_c}
.param lb_factor = 1
.param lb_len = {max(lb_len_nominal*lb_factor*lb_scale, 0.01)}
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
.csparam idd_greatest_ma = {hg > 0.5 ? 12 : 6}
.csparam vce_least = 0.5
.csparam vce_greatest = 1.3

* stage 2 with its own bias, Lb lines, out feed, load stub and de-Q resistor,
* as spice/output_stage.sp draws them; port 2 stands on the output tee
xdac iref range ibias vcc 0 bias_dac units=7
* more Newton steps for the operating point, as in the sp bench
.option itl1=500
* a 100 Gohm shunt from every node to ground, noiseless in ngspice's matrix
* With the RF path's leaves and feeds, gmin and source stepping both failed
* in some cases and the transient operating point left the macro unbiased
* (doc/notes/bench_operating_point.md); it moves S21 by about 1e-4 dB.
.option rshunt=1e11

xcore base collector bcb bcbr cbt cbtr top vcc ibias 0 cascode_core lb_len={lb_len} mdec_len=53.89 div_len=11.38

* damping of the CB-base bus, as spice/output_stage.sp has it
xbdl bcb 0 bus_damp_feed
xbdr bcbr 0 bus_damp_feed
xofeed collector tee 0 lumped_line len=32.53 z0=52 q=30 eeff=3.44
xload2a tee n2a 0 lumped_line len={load_a} z0=50 q=30 eeff=3.44
xload2b n2a n2b 0 lumped_line len={load_b} z0=50 q=30 eeff=3.44
xload2c n2b top 0 lumped_line len={load_c} z0=50 q=30 eeff=3.44
xrdeq dqa n2a 0 deq
xdqf dqa n2b 0 lumped_line len=79.08 z0=93 q=30 eeff=3.2

* 50 ohm ports through DC blocks
* The blocks are ideal and large (0.16 mohm at 1 GHz), so the ports see the
* stage alone, and the CE base takes its DC from the core's own R_B.
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 base 1u
vport2 port2 0 dc 0 ac 1 portnum 2 z0 50
cblock2 port2 tee 1u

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
