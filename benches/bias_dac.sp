Bias DAC range switching

* Supply through package wiring
vsupply supply 0 {vdd}
rsupply supply supply_wire 0.5
lsupply supply_wire vcc 1n

* Reference sink with its own output resistance
iref_sink iref 0 dc 50u
rref_sink iref 0 10meg $ cascoded sink, adds 0.1 uA at 1 V
cref_sink iref 0 0.5p

* Range drive
* RANGE starts in the state that hg selects and flips to the other at 30 us, so one
* transient gives both ranges and the switching in one direction.
vrange range_source 0 pwl(0 {hg*vdd} 30u {hg*vdd} 30.0001u {(1-hg)*vdd})
rrange range_source range 100
vrange_flag range_flag 0 {hg}

* Device under test
xdac iref range out vcc vss bias_dac

* Mirror reference stand-in
vsense out collector 0
xbase collector base vss rppd w=0.5u l=5.6u $ 3.0 kohm
xreference1 collector base emitter1 vss npn13G2 Nx=1
xreference2 collector base emitter2 vss npn13G2 Nx=1
xemitter1 emitter1 vss vss rppd w=4u l=0.8u $ 70 ohm
xemitter2 emitter2 vss vss rppd w=4u l=0.8u $ 70 ohm

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(out) v(vcc) v(range) v(range_flag) i(vsense) @n.xdac.xfixed1.nsg13_hv_pmos[vdss]

* Run both ranges
echo "bias_dac: transient, 60 us"
tran 10n 60u
let vdsat_unit = @n.xdac.xfixed1.nsg13_hv_pmos[vdss]
let vsd_unit = v(vcc) - v(out)

* Average each range's settled window
meas tran range_start find v(range_flag) at=1u
meas tran current_first avg i(vsense) from=25u to=30u
meas tran current_second avg i(vsense) from=55u to=60u
meas tran vout_first avg v(out) from=25u to=30u
meas tran vout_second avg v(out) from=55u to=60u
meas tran vsd_first avg vsd_unit from=25u to=30u
meas tran vsd_second avg vsd_unit from=55u to=60u
meas tran vdsat_first avg vdsat_unit from=25u to=30u
meas tran vdsat_second avg vdsat_unit from=55u to=60u

* Time to settle within 1 % after the range edge
let settle_error = abs(i(vsense) - current_second) / current_second
meas tran settled_at when settle_error=0.01 cross=last

* Sort into ranges
let high = range_start
let low = 1 - range_start
let iout_hg = 1e3 * (high * current_first + low * current_second)
let iout_lp = 1e3 * (low * current_first + high * current_second)
let vout_hg = high * vout_first + low * vout_second
let vsd_margin_hg = high * (vsd_first - vdsat_first) + low * (vsd_second - vdsat_second)
let range_ratio_pct = 100 * iout_lp / iout_hg
let range_settle_us = 1e6 * (settled_at - 30u)

echo "iout_hg = $&iout_hg"
echo "iout_lp = $&iout_lp"
echo "vout_hg = $&vout_hg"
echo "vsd_margin_hg = $&vsd_margin_hg"
echo "range_ratio_pct = $&range_ratio_pct"
echo "range_settle_us = $&range_settle_us"
.endc

.end
