* noise bench, noise figure at 140 GHz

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
* An unbiased macro still passes some rows, so the run stops with an error
* outside this window (doc/notes/bench_bias_window.md gives its figures).
.csparam idd_least_ma = {hg > 0.5 ? 14 : 7}
.csparam idd_greatest_ma = {hg > 0.5 ? 24 : 12}
.csparam vce_least = 0.5
.csparam vce_greatest = 1.3

* 50 ohm source, held at 290 K below
* A .sp port's z0 is a noiseless conductance, so the source is a plain voltage
* source behind a resistor at the standard noise temperature.
vsource source 0 dc 0 ac 1
rsource source rfin 50

* noiseless 50 ohm load
rload rfout 0 50 noisy=0

* more Newton steps for the operating point
* With ngspice's 100, some cases (a longer input stub at fast_cold, one
* mismatch sample at fast_hot) fell to its transient operating point, which
* left one of them unbiased, S21 near -49 dB. With 500, the circuit with
* stage 2's CB-base bus damped lost its operating point at tt here: dynamic
* gmin stepping failed and the transient operating point left the supplies at
* 0 V (0.05 mA); 800 was the least that held it, and 2000 leaves room.
.option itl1=2000
* a 100 Gohm shunt from every node to ground, noiseless in ngspice's matrix
* With the RF path's leaves and feeds, gmin and source stepping both failed
* in some cases and the transient operating point left the macro unbiased
* (doc/notes/bench_operating_point.md); it moves S21 by about 1e-4 dB.
.option rshunt=1e11

xdut rfin rfout vcc iref1 iref2 range 0 invar_dband

.control
set num_threads=1

* hold the source resistor at 290 K
* ngspice 45 puts a resistor given temp=T at T plus TNOM for its noise (317 K
* for temp=16.85), so dtemp sets it from the corner's temperature, which an
* instance reports only after an analysis.
echo "finding the corner's temperature"
op
let source_offset = 16.85 - @rsource[temp]
alter rsource dtemp = source_offset

* check the operating point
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

* noise at 140 GHz, with each device's contribution
echo "running .noise at 140 GHz"
noise v(rfout) vsource lin 1 140g 140g 1
strcmp plot_differs $curplot noise1
if $plot_differs ne 0
  echo "error: .noise made no noise plot"
  quit 1
end

* check the source reads 290 K
* The source's noise reaches the output through the same gain as the signal.
let boltzmann_constant = 1.380649e-23
let gain = onoise_spectrum/inoise_spectrum
let source_kelvin = (onoise_rsource/gain)^2/(4*boltzmann_constant*50)
let source_held = 0
let source_held = abs(source_kelvin - 290) lt 0.01
if source_held eq 0
  echo "error: the source resistor's noise is not at 290 K"
  quit 1
end

* noise figure, F = inoise^2 / (4 k T0 R0)
let factor = inoise_spectrum^2/(4*boltzmann_constant*290*50)
let nf_db = 10*log10(factor)

* report the noise figure
* It comes before the shares, so a failing share script cannot hide it.
echo "nf_db = $&nf_db"

* write every vector for the shares
* The bench's post script, tools/noise_shares.tcl, sums each block's device
* totals from this file and checks them against onoise_spectrum to 1e-6, so
* 16 digits keep the printed values' rounding out of that check.
set numdgt = 15
print all > noise_parts.txt

* noise figure from 100 to 180 GHz for the datasheet
* Without per-device parts ngspice leaves the integrated plot current, so the
* spectrum is the plot before it. Point 40 is 140 GHz, and must give nf_db.
echo "running .noise from 100 to 180 GHz"
set nf_point = "$&nf_db"
noise v(rfout) vsource lin 81 100g 180g
setplot previous
let sweep_points = 0
let sweep_points = length(inoise_spectrum)
if sweep_points ne 81
  echo "error: the .noise sweep made no spectrum of 81 points"
  quit 1
end
let nf_sweep_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_sweep_140 = nf_sweep_db[40]
let sweep_agrees = 0
let sweep_agrees = abs(frequency[40] - 140e9) lt 1 and abs(nf_sweep_140 - $nf_point) lt 1e-4
if sweep_agrees eq 0
  echo "error: the sweep's 140 GHz point gives $&nf_sweep_140 dB, not nf_db"
  quit 1
end

* write frequency and noise figure
set wr_vecnames
set wr_singlescale
set numdgt = 8
wrdata nf_sweep.txt nf_sweep_db
echo "wrote nf_sweep.txt, 81 points from 100 to 180 GHz"
.endc

.end
