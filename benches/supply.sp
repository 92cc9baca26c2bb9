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

* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* more Newton steps for the operating point, as in the sp bench
.option itl1=500

xdut rfin rfout vcc iref1 iref2 range 0 invar_dband

.control
set num_threads=1

* S21 at each end of the specification's supply range
let s21_levels = vector(2)
let index = 0
foreach level 1.9 2.1
  alter vsupply dc = $level

  * check the operating point
  * A macro left unbiased reads nearly the same S21 at both ends, so an
  * operating point outside the window stops the bench instead. The first CE
  * emitter of each stage carries its stage's current through R_E (about 50 mV
  * in the high-gain range, 25 mV in the low-power one).
  echo "operating point at $level V"
  op
  let supply_ma = -i(vsupply) * 1e3
  let emitter1 = v(xdut.xinput.xcore1.e1)
  let emitter2 = v(xdut.xoutput.xcore2.e1)
  let vce_ce1 = v(xdut.xinput.xcore1.m1) - v(xdut.xinput.xcore1.e1)
  let vce_cb1 = v(xdut.xinput.top1) - v(xdut.xinput.xcore1.m1)
  let vce_ce2 = v(xdut.xoutput.xcore2.m1) - v(xdut.xoutput.xcore2.e1)
  let vce_cb2 = v(xdut.xoutput.top2) - v(xdut.xoutput.xcore2.m1)
  echo "supply $&supply_ma mA, CE emitters $&emitter1 and $&emitter2 V"
  echo "CE $&vce_ce1 and $&vce_ce2 V, CB $&vce_cb1 and $&vce_cb2 V"
  let biased = (supply_ma gt 5) and (supply_ma lt 25)
  let biased = biased and (emitter1 gt 0.01) and (emitter1 lt 0.1)
  let biased = biased and (emitter2 gt 0.01) and (emitter2 lt 0.1)
  let biased = biased and (vce_ce1 gt 0.3) and (vce_ce1 lt 1.5)
  let biased = biased and (vce_ce2 gt 0.3) and (vce_ce2 lt 1.5)
  if biased eq 0
    echo "error: the operating point at $level V is outside its window"
    quit 1
  end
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
