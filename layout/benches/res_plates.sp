* res_plates bench, impedance of one load top's three series-resonant plates
* The three feeds are tied, as the level above joins them at the load top,
* and a 1 A AC current into them makes v(t) the impedance to vss. Printed:
* the least impedance from 60 to 300 GHz and where it falls, the impedance
* at 140 GHz, and the greatest from 130 to 150 GHz. Each plate gives a dip
* near its own resonance, the three of nearly one depth (0.40 to 0.43 ohm at
* the typical corner), so the least can fall at any of them.

xdut t t t 0 res_plates
it 0 t dc 0 ac 1

.control
set num_threads=1
* 0.5 GHz steps over the band
ac lin 481 60g 300g
let zmag = mag(v(t))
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
* 140 GHz is point 160
let z140_ohm = zmag[160]
let f140 = real(frequency[160]) / 1e9
if f140 <> 140
  echo "error: point 160 lies at $&f140 GHz"
  quit 1
end
* Points 140 to 180 span 130 to 150 GHz
let zband_max_ohm = vecmax(zmag[140,180])
print zmin_ohm fres_ghz z140_ohm zband_max_ohm
.endc
.end
