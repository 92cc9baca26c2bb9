# Noise figure at slow_hot

## Failure

The first cut read 9.62 dB at slow_hot in the high-gain range (noise bench,
schematic), against the specification's 9 dB; 6.58 dB at the typical corner.
Stage 1 gave 75 % of the output noise, its CB devices as much as its CE devices.

## Cause

The CB device's noise reaches the output through the capacitance at the node
between CE and CB, which the estimated wire load Cpar (12 fF for four units)
dominated. At 85 C with the wcs models the CE also runs closer to its
collector-emitter floor.

## What was tried

Each run is the noise bench at slow_hot, high-gain range, schematic:

| Change | NF (dB) | S21 (dB) |
|---|---|---|
| first cut | 9.62 | 14.8 |
| Lb1 at 0.5 pH instead of 2.9 pH | 9.71 | 14.3 |
| input stub and line retuned for noise | 9.45 | 14.6 |
| stage 1 at 0.75 mA a unit (two reference units) | 9.83 | 12.9 |
| stage 1 CE units of Nx = 2 | 10.3 | 14.1 |
| Cpar of 6 fF (1.5 fF a unit) | 9.23 | 14.3 |
| CB-base divider at 0.90 of VCC | 9.37 | 15.0 |
| both of the last two | 9.02 | 15.0 |
| divider at 0.93, input and sections retuned | 8.97 | 14.9 |

## Fix

Cpar is estimated again from the kit's Metal1 and Metal2 coefficients for a CB
stacked over its CE (1.5 fF a unit, 6 fF for four), and the drawn core must
stay under that figure. The CB-base divider is at 0.93 of VCC, and the input
section was retuned with S11 at fast_cold kept under -9.5 dB. The noise figure
at slow_hot is 8.97 dB, so the margin to 9 dB is only 0.03 dB on the
schematic, and the drawn core's Cpar decides it.
