* coupling bench, RF voltage at the top of Lload1 from stage 2's load current
* The worst ratio from 130 to 150 GHz is judged, with its frequency in a note.

.include spice/invar_dband.sp

* supply through 1 nH and 0.5 ohm of wiring
vsupply supply 0 dc {vdd}
lwire supply wire 1n
rwire wire vcc 0.5

* reference currents and range pin
iref1 iref1 0 50u
rcomp1 iref1 0 10meg
iref2 iref2 0 50u
rcomp2 iref2 0 10meg
vrange rangedrv 0 dc {hg*vdd}
rrange rangedrv range 100

* 50 ohm terminations
rin rfin 0 50
rout rfout 0 50

* more Newton steps for the operating point
* With ngspice's 100, some cases (a longer input stub at fast_cold, one
* mismatch sample at fast_hot) fell to its transient operating point, which
* left one of them unbiased, S21 near -49 dB.
.option itl1=500

xdut rfin rfout vcc iref1 iref2 range 0 invar_dband

* stage 2's load current, injected at the top of Lload2
iload 0 xdut.xoutput.top2 dc 0 ac 1

.control
set num_threads=1
* sweep the band in 0.5 GHz steps
ac lin 41 130g 150g
let coupling = 100 * mag(v(xdut.xinput.top1)) / mag(v(xdut.xoutput.top2))

* find the worst point and its frequency
let top_coupling_pct = vecmax(coupling)
let index = 0
let worst = 0
while index < length(coupling)
  if coupling[index] >= top_coupling_pct
    let worst = index
  end
  let index = index + 1
end
let worst_ghz = real(frequency[worst]) / 1e9
let top2_ohm = mag(v(xdut.xoutput.top2)[worst])
print top_coupling_pct top2_ohm
echo "note: top_coupling_pct, the worst from 130 to 150 GHz, falls at $&worst_ghz GHz"
.endc

.end
