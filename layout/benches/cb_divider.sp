* cb_divider bench, the CB-base divider's ratio at DC
* vcc at the corner's supply, cbt unloaded. Printed: ratio, v(cbt) over
* v(vcc), and the divider's current in uA.

xdut vcc cbt 0 cb_divider
vcc vcc 0 dc {vdd}

.control
set num_threads=1
op
let ratio = v(cbt) / v(vcc)
let idiv_ua = -i(vcc) * 1e6
print ratio idiv_ua
.endc
.end
