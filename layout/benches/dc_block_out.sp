* dc_block_out bench, capacitances of the DC block at 1 GHz
* A 1 V AC source drives one pin while a 0 V source holds the other, so the
* holding source's current is the series capacitance alone, and the rest of
* the driving source's current is the driven pin's capacitance to vss (the
* MIM's substrate path and the extraction's wiring). Printed in fF: cab_ff
* between a and b, ca_ff from a and cb_ff from b to vss.

xdut a b 0 dc_block_out
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 0

.control
set num_threads=1
* Sweep 1, 2 and 3 GHz and read 1 GHz (two points give one)
ac lin 3 1g 3g
let f = real(frequency[0])
if f <> 1e9
  echo "error: the point lies at $&f Hz"
  quit 1
end
let w = 2 * pi * f
* Read a's side with a driven
let cab_ff = imag(i(vb)[0]) / w * 1e15
let ca_ff = -imag(i(va)[0]) / w * 1e15 - cab_ff
print cab_ff ca_ff
* Keep cab_ff for b's side
* Its vectors live in a plot of their own.
set cab_first = $&cab_ff
* Drive b and read its side
alter va ac = 0
alter vb ac = 1
ac lin 3 1g 3g
let w = 2 * pi * real(frequency[0])
let cb_ff = -imag(i(vb)[0]) / w * 1e15 - $cab_first
print cb_ff
.endc
.end
