* supply bench, change of S21 at 140 GHz from 1.9 to 2.1 V

.include spice/invar_dband.sp

* supply through 1 nH and 0.5 ohm of wiring, set to each end below
vsupply supply 0 dc {vdd}
lwire supply wire 1n
rwire wire vcc 0.5

* reference sinks, 50 uA out of each IREF pin to ground, with their compliance
iref1 iref1 0 50u
rcomp1 iref1 0 10meg
iref2 iref2 0 50u
rcomp2 iref2 0 10meg

* range pin from a CMOS driver on the same supply
erange rangedrv 0 supply 0 {hg}
rrange rangedrv range 100

* operating-point window, the other macro benches' (doc/notes/bench_bias_window.md)
* It holds at both ends of the supply range.
.csparam idd_least_ma = {hg > 0.5 ? 14 : 7}
.csparam idd_greatest_ma = {hg > 0.5 ? 24 : 12}
.csparam vce_least = 0.5
.csparam vce_greatest = 1.3

* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* more Newton steps for the operating point, as in the sp bench
.option itl1=500
* a 100 Gohm shunt from every node to ground, noiseless in ngspice's matrix
* With the RF path's leaves and feeds, gmin and source stepping both failed
* in some cases and the transient operating point left the macro unbiased
* (doc/notes/bench_operating_point.md); it moves S21 by about 1e-4 dB.
.option rshunt=1e11

xdut rfin rfout vcc iref1 iref2 range 0 invar_dband

.control
set num_threads=1

* S21 at each end of the specification's supply range
let s21_levels = vector(2)
let index = 0
foreach level 1.9 2.1
  alter vsupply dc = $level

  * check the operating point at this end
  * A macro left unbiased reads nearly the same S21 at both ends, so an
  * operating point outside the window stops the bench instead.
  echo "operating point at $level V"
  op
  let idd_ma = 0
  let inside = 0
  let idd_ma = -1000 * i(vsupply)
  let inside = (idd_ma ge idd_least_ma) and (idd_ma le idd_greatest_ma)
  if inside eq 0
    echo "error: at $level V the supply draws $&idd_ma mA, outside $&idd_least_ma to $&idd_greatest_ma mA"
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
        echo "error: at $level V CE unit $unit of {$stage} sits at $&vce V, outside $&vce_least to $&vce_greatest V"
        quit 1
      end
      let vce_low = min(vce_low, vce)
      let vce_high = max(vce_high, vce)
    end
  end
  let vce_cb1 = v(xdut.xinput.top1) - v(xdut.xinput.xcore1.m1)
  let vce_cb2 = v(xdut.xoutput.top2) - v(xdut.xoutput.xcore2.m1)
  echo "note: at $level V the supply draws $&idd_ma mA, each CE sits at $&vce_low to $&vce_high V, the CB units at $&vce_cb1 and $&vce_cb2 V"
  destroy $curplot

  * S21 at 140 GHz
  echo "running .sp at 140 GHz"
  sp lin 1 140g 140g
  let s21_now = db(s_2_1)
  set result_plot = $curplot
  setplot const
  let s21_levels[index] = {$result_plot}.s21_now
  destroy $result_plot
  let index = index + 1
end

* report both ends and the change
let s21_low_db = s21_levels[0]
let s21_high_db = s21_levels[1]
let s21_supply_db = abs(s21_high_db - s21_low_db)
echo "s21_low_db = $&s21_low_db"
echo "s21_high_db = $&s21_high_db"
echo "s21_supply_db = $&s21_supply_db"
.endc

.end
