* bus_damp bench, impedance of one bus damping RC
* A 1 V AC source drives bus with ret and vss both grounded, as the level
* above grounds them (ret through its via stack, left out here); the
* source's current gives the impedance. Printed in ohm: real part,
* imaginary part and magnitude at 290 GHz, where the RC must damp the bus,
* and the real and imaginary parts at 140 GHz.

xdut bus ret 0 bus_damp
vb bus 0 dc 0 ac 1
vret ret 0 dc 0

.control
set num_threads=1
* 10 GHz steps, 140 GHz is point 0 and 290 GHz point 15
ac lin 17 140g 300g
let f140 = real(frequency[0]) / 1e9
let f290 = real(frequency[15]) / 1e9
if f140 <> 140 | f290 <> 290
  echo "error: the points lie at $&f140 and $&f290 GHz"
  quit 1
end
let z = -1 / i(vb)
let z290_re_ohm = real(z[15])
let z290_im_ohm = imag(z[15])
let z290_mag_ohm = mag(z[15])
let z140_re_ohm = real(z[0])
let z140_im_ohm = imag(z[0])
print z290_re_ohm z290_im_ohm z290_mag_ohm z140_re_ohm z140_im_ohm
.endc
.end
