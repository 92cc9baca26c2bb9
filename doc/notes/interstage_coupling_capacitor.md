# Interstage: coupling capacitor too large to transform

## Failure

With the coupling capacitor Cc a cap_rfcmim of 7 um or more, the best tuning of
every line and capacitor in the macro gave 13.2 to 15.3 dB of S21 at the
typical corner, well short of the 22 dB that the worst corner needs.

## Cause

Stage 2's input is about 18 - j25 ohm at 140 GHz and stage 1's cascode output is
about 900 ohm in parallel with 12 fF. With no further interstage network, Cc in
series and Lload1 in shunt must form an L-section from 18 ohm up to several
hundred ohms, which needs Cc near 14 fF (-j80 ohm). The smallest cap_rfcmim is
74 fF with 8 pH of its own feed, so it reads about -j8 ohm and leaves stage 1
loaded by roughly 50 ohm: about 10 dB of power gain is lost.

## Fix

Cc is a 3 um cap_cmim (13.5 fF), below the cap_rfcmim range, with its feed
inductance added beside it as an estimated wire load of 6 pH (the cap_rfcmim
feed formula at that size). S21 at the typical corner rose to 23 to 24 dB. The
price is a sharper interstage: the mismatch spread of S21 grew, and the
s21_sigma row reads the result.
