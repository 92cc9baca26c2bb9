* load_decap bench, impedance of one load top's damped decoupling
* A 1 A AC current into top makes v(top) the impedance to vss. Printed: the
* impedance at 1 GHz, and its least value from 1 to 10 GHz and where that
* falls. The 10 ohm damping resistor is small beside its 2 pF's 80 ohm at
* 1 GHz, so the impedance there reads the damping cap alone; towards 10 GHz
* the resistor is as large as the reactances, so the least value reads it.

xdut top 0 load_decap
itop 0 top dc 0 ac 1

.control
set num_threads=1
* 0.1 GHz steps, so point 0 is 1 GHz
ac lin 91 1g 10g
let zmag = mag(v(top))
let f0 = real(frequency[0])
if f0 <> 1e9
  echo "error: point 0 lies at $&f0 Hz"
  quit 1
end
let z1g_ohm = zmag[0]
let index = 0
let least = 0
while index < length(zmag)
  if zmag[index] < zmag[least]
    let least = index
  end
  let index = index + 1
end
let zmin_ohm = zmag[least]
let fmin_ghz = real(frequency[least]) / 1e9
print z1g_ohm zmin_ohm fmin_ghz
.endc
.end
