* rf_pad bench, the pad's capacitance from sig to vss at 140 GHz
* A 1 A AC current into sig makes v(sig) the pad's impedance to vss; its
* reactance gives the capacitance, printed in fF as sig_ff. The extraction has
* no resistance, so the impedance is a pure reactance.

xdut sig 0 rf_pad
isig 0 sig dc 0 ac 1
* Give sig a DC path, which the extracted pad lacks; at 140 GHz it carries
* a millionth of the pad's current
rdc sig 0 1e12

.control
set num_threads=1
* Sweep 139, 140 and 141 GHz and read the middle point
ac lin 3 139g 141g
let f = real(frequency[1])
if f <> 140e9
  echo "error: the point lies at $&f Hz"
  quit 1
end
let sig_ff = -1 / (2 * pi * f * imag(v(sig)[1])) * 1e15
print sig_ff
.endc
.end
