* deq bench, DC resistance of the de-Q resistor
* 10 uA from a to b, which is grounded; no DC flows in it in the macro, so a
* small current reads its resistance at rest. Printed in kohm: rdeq_kohm.

xdut a 0 0 deq
ia 0 a dc 10u

.control
set num_threads=1
op
let rdeq_kohm = v(a) / 10u / 1e3
print rdeq_kohm
.endc
.end
