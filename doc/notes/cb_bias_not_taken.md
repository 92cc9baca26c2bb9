# CB-base bias: the shunt-held level was not taken

## Failure

The shunt-held CB-base level of `cb_bias_headroom.md` (one VBE plus the DAC's
copy across a resistor) cut the change of S21 from 1.9 to 2.1 V at slow_hot
from 0.77 to 0.63 dB, but its level follows the resistor corner, not a ratio:
with ss transistors and bcs passives at 1.9 V and 85 C the noise figure rose
from 9.03 to 9.14 dB, and the absolute-maximum input fell by 2 dB.

## Cause

At 1.9 V both devices of each cascode sit near quasi-saturation, so the
supply figure follows the whole stack, not only the CE (`supply_cb_vce.md`):
no CB-base bias reaches the 0.2 dB asked at tt, slow_cold or slow_hot.

## Fix

The divider stays, at 0.98 of VCC instead of 0.93 (`spice/cascode_core.sp`),
which shares the stack between the CE and the CB (about 0.9 V each at
slow_hot). On copies of the supply bench at the five corners it read 0.36 dB
at tt, 0.43 at slow_cold, 0.51 at slow_hot, 0.15 at fast_cold and 0.24 at
fast_hot, better than the shunt at slow_hot and tracking the passives as a
ratio. Stage 2's extra current (2.1 mA a unit) then costs some of that back;
the sign-off run's figure is in the pending list.
