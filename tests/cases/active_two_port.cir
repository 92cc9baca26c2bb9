Active two-port with feedback capacitance
* A transconductance stage with input and output RC and a feedback
* capacitor. It is stable at low frequency, where little signal flows back
* through the capacitor, and potentially unstable higher up.

* Ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50

* Input network
rin in 0 100
cin in 0 20f

* Transconductance and output network
g1 out 0 in 0 40m
rout out 0 200
cout out 0 20f

* Feedback capacitance
cfeedback in out 5f

.control
set num_threads=1
sp dec 5 1e9 300e9
* wrs2p needs the reference resistance as a vector
let Rbase = 50
wrs2p active_two_port.s2p
.endc
.end
