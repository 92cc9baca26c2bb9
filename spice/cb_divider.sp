* cb_divider, the CB-base divider of one stage

* At 1.9 V and 85 C both devices of the cascode sit near quasi-saturation, so
* the divider shares the stack rather than favouring the CB: at 0.98 of VCC
* the CE and the CB each keep about 0.9 V at slow_hot (0.77 and 1.05 V at
* 0.93), S21 there rises 0.1 dB, the noise figure falls 0.1 dB, and S21 moves
* less with VCC (0.51 dB from 1.9 to 2.1 V at slow_hot against 0.77 dB). The
* CB keeps 0.86 V at fast_hot. cbt lands on a stage's left fork bar, where
* C_B holds it at RF ground.
.subckt cb_divider vcc cbt vss

xrdt vcc cbt vss rhigh w=2.14u l=0.96u $ 0.7 kohm, wide so that its heads add little; 0.96 um, the PCell's least length
xrdb cbt vss vss rhigh w=0.5u l=11.5u $ 34.3 kohm; with xrdt 0.98 of VCC at 52 uA (tt), both rhigh so that the ratio tracks

.ends cb_divider
