* vcc_branch bench, DC resistance of one stage's own VCC branch
* A 10 mA current, about stage 2's load (four units at 2.1 mA), runs from vcc to top, which
* is held at ground; v(vcc) over it is the resistance.

xdut vcc 0 0 vcc_branch
ivcc 0 vcc dc 10m

.control
set num_threads=1
op
let r_ohm = v(vcc) / 10m
print r_ohm
.endc
.end
