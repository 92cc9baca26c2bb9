# bias_dac: reference diode in strong inversion

The first sizing of the reference diode, one sg13_hv_pmos of W 20u and L 2u at
50 uA, ran too far into strong inversion. A DC sweep of the diode alone gave a
VSG of 1.25 V and a vdsat of 0.39 V at tt, and 1.31 V and 0.36 V at slow_cold.
At slow_cold this left the IREF pin at 0.59 V, below the 0.8 V that the chip's
reference sink needs, and an output unit at the same density would keep only
0.34 V above vdsat with the output at 1.2 V.

The cause is the low transconductance factor of the thick-oxide PMOS: at
W/L = 10 the 50 uA needs about 0.55 V of overdrive.

The fix widens the reference to W 60u (six 10u fingers) at the same length, with
every output unit at 18 such fingers. VSG is now 0.99 V at tt, 1.07 V at
slow_cold and 0.90 V at fast_hot, so IREF sits between 0.83 V and 1.20 V, and
vdsat is 0.23 to 0.28 V. The wider gate also brings the mismatch estimate to
0.25 %, against a target of about 1 %.
