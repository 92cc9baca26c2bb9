# Bypassed emitter degeneration: negative input resistance

## Failure

The first core had 80 ohm of rppd in each CE emitter (120 mV at 1.5 mA) with a
9 um cap_rfcmim bypass, series-resonant near 150 GHz. One stage alone, with
50 ohm ports, read |S11| above 1 from 20 to 50 GHz (1.07 at 30 GHz), so mu fell
to -0.97 near 27 GHz at every value of Lb. A 3 to 10 ohm resistor in series
with each bypass moved mu by less than 0.05.

## Cause

Below its series resonance the bypass makes the emitter impedance capacitive.
The base sees that impedance multiplied by the current gain, about
-j fT / f, so the capacitive part turns into a negative resistance of roughly
-2 pi fT C_E R_E^2 per unit between fT / beta and 1 / (2 pi R_E C_E). With
80 ohm and 0.12 pF this is about -1.6 kohm per unit, -400 ohm for four.

## Fix

R_E is 33 ohm (rppd, 6 um by 0.5 um), 50 mV at 1.5 mA. The negative resistance
falls with R_E squared, and a single stage at the typical corner then keeps
|S11| below 1 (least mu 0.72, at 36 GHz, with 50 ohm ports). At fast_cold in the
high-gain range the lb_sweep bench still reads |S11| of 1.005 near 44 GHz for
stage 2 alone; the whole macro, whose input network and interstage load the
bases, keeps mu above 1 at every corner. The mirror loses some of its
degeneration: an npn13G2 area spread of 10 % (2.5 mV of VBE) now moves a unit's
current by about 3.3 % instead of 1.7 %, which the s21_sigma row measures.
