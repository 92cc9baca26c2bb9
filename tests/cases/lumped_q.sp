* Lumped inductor and line figures

.include ../../spice/lumped_l.sp
.include ../../spice/lumped_line.sp

* Drive a 50 pH inductor of Q 30 with 1 A
Iinductor 0 coil dc 1 ac 1
Xinductor coil 0 lumped_l l=50p q=30

* Drive a shorted 200 um stub with 1 A
Istub 0 stub dc 0 ac 1
Xstub stub 0 0 lumped_line len=200 z0=50 q=30

.control
set num_threads=1

* Measure DC resistance
op
let inductor_r_dc_mohm = 1e3*v(coil)
print inductor_r_dc_mohm

* Measure Q and L at each frequency
foreach ghz 14 70 140 280
  echo "measuring at $ghz GHz"
  ac lin 1 {$ghz}e9 {$ghz}e9
  let impedance = v(coil)
  let quality = imag(impedance)/real(impedance)
  let picohenry = 1e12*imag(impedance)/(6.283185307*real(frequency))
  echo "inductor_q_{$ghz}ghz = $&quality"
  echo "inductor_l_{$ghz}ghz_ph = $&picohenry"
  if $ghz = 140
    let stub_reactance = imag(v(stub))
    echo "stub_reactance_ohm = $&stub_reactance"
  end
  destroy all
end
.endc

.end
