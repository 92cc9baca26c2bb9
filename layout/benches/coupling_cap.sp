* coupling_cap bench, capacitances of Cc at 1 GHz
* A 1 V AC source drives one pin while a 0 V source holds the other, so the
* holding source's current is the capacitance between the pins alone, and the
* rest of the driving source's current is the driven pin's capacitance to
* ground (the extraction's substrate). Printed in fF: cab_ff between a and b,
* ca_ff from a and cb_ff from b to ground.

xdut a b coupling_cap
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
* Keep cab_ff for the next analysis
* Its vectors live in a plot of their own.
set cab_first = $&cab_ff
* Drive b and read its side
alter va ac = 0
alter vb ac = 1
ac lin 3 1g 3g
let w = 2 * pi * real(frequency[0])
let cba_ff = imag(i(va)[0]) / w * 1e15
let cb_ff = -imag(i(vb)[0]) / w * 1e15 - cba_ff
* Require one capacitance between the pins both ways
let cab_first = $cab_first
if abs(cba_ff - cab_first) > 1e-4 * abs(cab_first)
  echo "error: a to b reads $cab_first fF, b to a $&cba_ff fF"
  quit 1
end
print cb_ff
.endc
.end
