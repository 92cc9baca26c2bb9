# Load-top decoupling: one resonant plate too sharp

## Failure

With one 9 um cap_rfcmim, series-resonant near 140 GHz, at each load top, the
coupling bench read 4.3 % of stage 2's load-top voltage at the top of Lload1
at the typical corner but 11.7 % at fast_cold, above the 10 % row of the
project's configuration.

## Cause

The plate's series resonance is sharp, and the bcs cap corner moves it up by
about 5 %, so at fast_cold the plate is already capacitive at 140 GHz and the
load top's impedance doubles. A larger plate moved the resonance below the band
at every corner and made things worse (12 % at 10 um).

## Fix

Two plates of 8.7 and 9.3 um share the band. The coupling is 2.7 to 5.9 % over
the five corners, and the load top stays under 0.56 ohm.
