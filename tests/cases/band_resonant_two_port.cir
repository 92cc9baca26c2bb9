Resonant two-port with feedback capacitance
* Two transconductance stages with a parallel RLC tank between them, tuned
* to 140 GHz, and a feedback capacitor across the whole. S21 peaks near the
* tank's resonance and falls below 0 dB far from it. The least mu of the
* file lies at 1 GHz and the least mu-prime at 300 GHz, both out of band and
* below the least values where |S21| is 0 dB or more.

* Ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50

* Input network
rin in 0 100
cin in 0 10f

* First transconductance into a tank at 140 GHz, loaded Q about 11
g1 tank 0 in 0 10m
rtank tank 0 500
ltank tank 0 50p
ctank tank 0 25.84f

* Second transconductance and output network, coupled to port 2 by a
* series capacitor that leaves |S22| near 1 at low frequency
g2 drain 0 tank 0 20m
rout drain 0 200
cout drain 0 20f
cblock drain out 100f

* Feedback capacitance
cfeedback in drain 0.3f

.control
set num_threads=1
sp lin 300 1e9 300e9
* wrs2p needs the reference resistance as a vector
let Rbase = 50
wrs2p band_resonant_two_port.s2p
.endc
.end
