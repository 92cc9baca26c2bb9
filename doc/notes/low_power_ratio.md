# Low-power range at 40 % of the high-gain current

## Failure

With the DAC's low-power output at 40 % of the high-gain current (four of ten
units on), the sp bench at slow_hot gave 7.7 to 8.8 dB of S21 in the low-power
range, below the specification's 9 dB.

## Cause

At 0.6 mA a unit the npn13G2's fT at 85 C and the wcs models is about half its
peak, and both stages lose gain together.

## Fix

Five of the ten DAC units stay on in the low-power range, so both stages run at
50 %. The same tuning then gives 11.0 dB at slow_hot in the low-power range. The
low-power range draws about 15 mW instead of 12 mW.
