* mirror_decap bench, capacitance of the mirror node's decoupling at 1 GHz
* A 1 V AC source drives ibias against vss; its current is the capacitance
* to vss. Printed in pF: cib_pf.

xdut ibias 0 mirror_decap
vib ibias 0 dc 0 ac 1

.control
set num_threads=1
* Sweep 1, 2 and 3 GHz and read 1 GHz (two points give one)
ac lin 3 1g 3g
let f = real(frequency[0])
if f <> 1e9
  echo "error: the point lies at $&f Hz"
  quit 1
end
let cib_pf = -imag(i(vib)[0]) / (2 * pi * f) * 1e12
print cib_pf
.endc
.end
