* Matched pads for the noise bench

* Each arm sits under one of the macro's instance names, so the bench's shares
* have known answers: the input shunt under xinput.xin, the series arm in two
* halves under xinput.xcore1 and xinput.xdac1 (stage 1), the output shunt in
* two parallel halves under xoutput.xcore2 and xoutput.xdac2 (stage 2).
* The arms' temperatures are offsets from the test's .temp 27, because ngspice
* 45 puts a resistor given temp=T at T plus TNOM for its noise.

* 3 dB pad at 290 K
* 292.4 and 17.61 ohm give a loss of 1.9951 and 50.00 ohm at both ports.
.subckt noise_pad_3db rfin rfout gnd
xinput rfin rfout gnd noise_pad_3db_input
xoutput rfout gnd noise_pad_3db_output
.ends noise_pad_3db

.subckt noise_pad_3db_input rfin rfout gnd
xin rfin gnd noise_pad_arm resistance=292.4 rise=-10.15
xcore1 rfin middle noise_pad_arm resistance=8.805 rise=-10.15
xdac1 middle rfout noise_pad_arm resistance=8.805 rise=-10.15
.ends noise_pad_3db_input

.subckt noise_pad_3db_output rfout gnd
xcore2 rfout gnd noise_pad_arm resistance=584.8 rise=-10.15
xdac2 rfout gnd noise_pad_arm resistance=584.8 rise=-10.15
.ends noise_pad_3db_output

* 6 dB pad at 358 K
* 150.5 and 37.35 ohm give a loss of 3.9805 and 50.00 ohm at both ports.
.subckt noise_pad_6db rfin rfout gnd
xinput rfin rfout gnd noise_pad_6db_input
xoutput rfout gnd noise_pad_6db_output
.ends noise_pad_6db

.subckt noise_pad_6db_input rfin rfout gnd
xin rfin gnd noise_pad_arm resistance=150.5 rise=57.85
xcore1 rfin middle noise_pad_arm resistance=18.675 rise=57.85
xdac1 middle rfout noise_pad_arm resistance=18.675 rise=57.85
.ends noise_pad_6db_input

.subckt noise_pad_6db_output rfout gnd
xcore2 rfout gnd noise_pad_arm resistance=301.0 rise=57.85
xdac2 rfout gnd noise_pad_arm resistance=301.0 rise=57.85
.ends noise_pad_6db_output

* One arm, a plain resistor rise kelvin above the circuit
.subckt noise_pad_arm a b resistance=50 rise=0
rarm a b {resistance} dtemp={rise}
.ends noise_pad_arm
