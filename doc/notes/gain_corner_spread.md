# Gain spread over the corners, and where S21's sigma comes from

## Failure

The first cut met s21_sigma at the typical corner only. Judged at every
corner (40 fixed seeds, sp bench, schematic), it read 0.30 dB at tt, 0.38 dB at
slow_cold and slow_hot, 1.20 dB at fast_cold and 1.04 dB at fast_hot, against
the specification's 0.4 dB. S21 at 140 GHz ran from 15.3 dB (slow_hot) to
32.4 dB (fast_cold), with its peak moving from 134 to 145 GHz.

## Cause

Most of the spread is the transistor itself. One npn13G2 (Nx=1) at 1.5 mA and
half the supply across it, simulated alone from 100 to 140 GHz, gives:

| Corner | fT (GHz) | Unilateral gain at 140 GHz (dB) |
|---|---|---|
| tt | 331 | 9.3 |
| slow_hot | 252 | 6.1 |
| fast_cold | 448 | 12.7 |

So two stages differ by about 13 dB between slow_hot and fast_cold before any
network is added, and the device capacitances (cje and cjc move by 13 to 17 %
between the HBT corners, the MIMs by 10 %) move every tuned node by 6 to 8 % in
frequency. The sigma follows the slope of S21 at 140 GHz: where a corner's
peak sits away from 140 GHz, each sample's capacitance spread moves the peak
and 140 GHz slides along the skirt.

Mismatch was switched off one group at a time (the kit's mm_ok = 0 on those
instances; 40 seeds; first cut, schematic):

| Mismatch kept | fast_cold (dB) | slow_hot (dB) |
|---|---|---|
| every device | 1.20 | 0.38 |
| all but the npn13G2 | 0.07 | 0.05 |
| all but the mirror references | 1.17 | 0.37 |
| all but the CB units | 0.48 | 0.09 |
| all but the CE units | 0.85 | 0.32 |

The kit draws a 10 % area spread for each npn13G2 instance, which moves its
capacitances and resistances by as much, and the CB units carry most of it.
The mirror, whose current changes by about 3 % a sample, adds little.

## What was tried on the first cut

Each is the first cut with one change, 16 to 20 seeds, schematic:

| Change | S21 slow_hot (dB) | sigma fast_cold (dB) | sigma slow_hot (dB) |
|---|---|---|---|
| none (20 seeds) | 15.3 | 0.81 | 0.26 |
| Lb of 0.5 pH instead of 2.9 pH | 14.6 | 1.05 | not run |
| 3 ohm in series with each CB base | 14.2 | 0.95 | 0.29 |
| 400 ohm across Lload1 | 12.5 | 0.54 | 0.14 |
| 250 ohm across each load | 7.0 | 0.36 | 0.11 |
| emitters grounded, no R_E | 15.9 | 1.21 (40 seeds) | not run |
| 20 pH of emitter line on each unit | 14.7 | 0.80 | 0.25 |

Lb is not the source of the fast corners' peak: at 0.5 pH the response keeps
its shape. De-Q resistors across the loads flatten the response at every
corner, but cost as much gain at slow_hot as they remove at fast_cold.

## Fix

The response is tuned so that the fast corners, where the peak is sharpest,
peak close to 140 GHz, and the slow corners, whose response is broader,
lie on their upper skirt. See `sigma_redesign.md` for the drawn core.
