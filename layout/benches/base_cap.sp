* base_cap bench, impedance of a stage's whole C_B
* A stage sets two base_caps, one on each side, so both plates of both are
* tied to one node cbt here. A 1 A AC current into cbt makes v(cbt) the
* impedance to vss. Printed: the capacitance at 1 GHz, the impedance at
* 140 GHz, and the series inductance that the reactance at 140 GHz shows
* beyond that capacitance (C_B's own feeds, which add to Lb; the fork bars
* and Lb lines are the stage's wires, not counted here).

xleft cbt cbt 0 base_cap
xright cbt cbt 0 base_cap
icbt 0 cbt dc 0 ac 1

.control
set num_threads=1
* 1 GHz steps, so point 0 is 1 GHz and point 139 is 140 GHz
ac lin 140 1g 140g
let z = v(cbt)
let w = 2 * pi * real(frequency)
let cb_pf = -1 / (w[0] * imag(z[0])) * 1e12
let z140_ohm = mag(z[139])
let feed_ph = (imag(z[139]) + 1 / (w[139] * cb_pf * 1e-12)) / w[139] * 1e12
print cb_pf z140_ohm feed_ph
.endc
.end
