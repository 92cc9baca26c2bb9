* noise bench, noise figure at 140 GHz

.include spice/invar_dband.sp

* supply through 1 nH and 0.5 ohm of wiring, 100 ns ramp
vsupply supply 0 dc {vdd} pwl(0 0 100n {vdd})
lwire supply wire 1n
rwire wire vcc 0.5

* reference currents sunk by the chip, with their compliance
iref1 iref1 0 50u
rcomp1 iref1 0 10meg
iref2 iref2 0 50u
rcomp2 iref2 0 10meg

* range pin from a CMOS driver
vrange rangedrv 0 dc {hg*vdd} pwl(0 0 100n {hg*vdd})
rrange rangedrv range 100

* 50 ohm source, held at 290 K below
* A .sp port's z0 is a noiseless conductance, so the source is a plain voltage
* source behind a resistor at the standard noise temperature.
vsource source 0 dc 0 ac 1
rsource source rfin 50

* noiseless 50 ohm load
rload rfout 0 50 noisy=0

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

* list each device's total output noise
* A noisy device gives a vector onoise_DEVICE and an onoise_DEVICE_PART for
* each of its generators, so a name with its last part stripped that is also a
* whole vector name is a device total. ngspice lowercases the command line
* below, so it holds no capital letters; if it fails, the list is empty and the
* sum check stops the run.
print all > noise_parts.txt
set sources = ( `grep -o '^onoise_[a-z0-9_.]*_[a-z0-9]* ' noise_parts.txt | rev | cut -d_ -f2- | rev | sort -u | grep -w -f - noise_parts.txt | cut -d' ' -f1` )

* sum output noise power by instance name prefix
let total = 0
let stage1 = 0
let stage2 = 0
let input = 0
let resistor = 0
let other = 0
foreach name $sources
  let power = $name^2
  let total = total + power
  strstr core1 $name .xdut.xcore1.
  strstr dac1 $name .xdut.xdac1.
  strstr core2 $name .xdut.xcore2.
  strstr dac2 $name .xdut.xdac2.
  strstr network $name .xdut.xin.
  strcmp source_differs $name onoise_rsource
  if $core1 ge 0 or $dac1 ge 0
    let stage1 = stage1 + power
  else
    if $core2 ge 0 or $dac2 ge 0
      let stage2 = stage2 + power
    else
      if $network ge 0
        let input = input + power
      else
        if $source_differs eq 0
          let resistor = resistor + power
        else
          let other = other + power
        end
      end
    end
  end
end

* check the devices account for the whole output noise
let sums_agree = 0
let sums_agree = abs(total/onoise_spectrum^2 - 1) lt 1e-6
if sums_agree eq 0
  echo "error: the device totals do not sum to the output noise"
  quit 1
end

* report
let nf_share_stage1_pct = 100*stage1/total
let nf_share_stage2_pct = 100*stage2/total
let nf_share_input_pct = 100*input/total
let nf_share_source_pct = 100*resistor/total
let nf_share_other_pct = 100*other/total
echo "nf_db = $&nf_db"
echo "nf_share_stage1_pct = $&nf_share_stage1_pct"
echo "nf_share_stage2_pct = $&nf_share_stage2_pct"
echo "nf_share_input_pct = $&nf_share_input_pct"
echo "nf_share_source_pct = $&nf_share_source_pct"
echo "nf_share_other_pct = $&nf_share_other_pct"
.endc

.end
