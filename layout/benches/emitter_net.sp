* emitter_net bench, impedance of one CE pair's R_E and bypass
* A 1 A AC current into e makes v(e) the impedance to vss. Printed: the
* impedance at 140 GHz, its least value from 60 to 300 GHz and where that
* falls (the bypass's series resonance), and the DC resistance.

xdut e 0 emitter_net
ie 0 e dc 0 ac 1

.control
set num_threads=1
* DC resistance from a 1 mA operating point
alter ie dc = 1m
op
let re_ohm = v(e) / 1m
print re_ohm
alter ie dc = 0

* 1 GHz steps over the band
ac lin 241 60g 300g
let zmag = mag(v(e))
let index = 0
let least = 0
while index < length(zmag)
  if zmag[index] < zmag[least]
    let least = index
  end
  let index = index + 1
end
let zmin_ohm = zmag[least]
let fres_ghz = real(frequency[least]) / 1e9
* 140 GHz is point 80
let z140_ohm = zmag[80]
let f140 = real(frequency[80]) / 1e9
if f140 <> 140
  echo "error: point 80 lies at $&f140 GHz"
  quit 1
end
print z140_ohm zmin_ohm fres_ghz
.endc
.end
