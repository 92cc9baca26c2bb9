# CB-base bias: headroom at 1.9 V and the first cut's noise figure

## Failure

The CB-base bias (spice/cb_bias.sp) must hold the CB bases near 1.8 V at
slow_hot, where the CE needs its 0.77 V for the noise figure, and VCC is then
1.9 V. A PMOS copy of the DAC's reference feeding a resistor to ground, the
plain form of a level that does not follow VCC, needs 0.25 to 0.3 V across the
PMOS, so it would hold the bases at 1.6 V at most and leave the CE 0.6 V. The
first cut of the shunt that replaced it, with R_f of 36 um (18.4 kohm) and R_s
of 1 kohm, held the bias node at 1.74 V at slow_hot: the CE got 0.739 V and
the noise bench read 9.007 dB at slow_hot, over the specification's 9 dB
(8.968 dB with the divider). These runs were copies of the sp and noise
benches' decks at commit 7f38e6d with the divider replaced by the first cut.

## Cause

The node is one VBE plus the DAC's 50 uA across R_f, so a shorter R_f lowers
it at every corner. The VBE falls about 0.9 mV/K, so the node is about 0.05 V
higher at -20 C than at 85 C; at slow_cold and 1.9 V the shunt is close to
drop-out and the node there follows VCC more than at the other corners.

## Fix

R_f is 38 um (19.4 kohm): the node sits at 1.80 V at slow_hot and 1.9 V, with
R_s of 600 ohm keeping the shunt on with 0.1 V to spare. On commit d5d8e81
(`signoff sim` of each bench, leaves extracted) the power bench gives the CE
0.81 V at both slow corners, the noise bench 8.916 dB at slow_hot, and S21 at
slow_hot rises from 13.30 to 13.40 dB. The block draws 0.15 to 0.6 mA a stage
from VCC, 1.1 mW more than the divider at tt and 2.3 mW more at fast_hot.
R_f's corner spread moves the node with the resistor corner alone: with ss
transistors and bcs passives at 1.9 V and 85 C the CE gets 0.71 V and the
noise figure reads 9.14 dB (a copy of the noise bench's deck with bcs
passives), against 0.79 V and 9.03 dB with the divider, because the divider
was a ratio and R_f is not. A level set by a ratio of two resistors would need
a sink current of a VBE over a resistor in place of the DAC's copy, which was
not tried; this crossing stays open.
