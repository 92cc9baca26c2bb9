# Bias DAC bench: a stale deck that no configuration ran

## Failure

The bias DAC bench could not run. It saved the operating point of
`xdac.xfixed1`, a device that had become `xfixed` when the DAC gained its
`units` parameter, and it left the DAC's `vss` pin on a floating node. It
benched only the default of 5 units, so stage 2's DAC (7 units) was never
benched, and it loaded the DAC with a hand-made copy of the mirror
reference (two npn13G2 with their own resistors) instead of the stage.

## Cause

No configuration listed the bench, so nothing ran it after the DAC and the
mirror changed, and its stand-in load did not follow the drawn mirror.

## Fix

The bench now runs the whole macro, so each DAC sees exactly what it sees in
use: its own 50 uA sink at its IREF pin (with 10 Mohm and 0.5 pF of
compliance), the stage's mirror leaf, reference unit, CE bases and node
decoupling at its output, and RANGE from a 100 ohm driver with a 1 ns edge.
Each run starts in the range that `hg` selects and turns to the other 0.5 us
in, and goes on 12 us past the edge. The output current is the sum of the two
output halves' drain currents. In a scratch copy with a 0 V source in series
with stage 1's DAC output, the sum agreed with that source's current within
1 nA settled and within 1 % during the edge.

The bench is in `signoff/common/invar_dband_blocks.toml`, and
`signoff/invar_dband.toml` holds both DACs to their high-gain current within
5 %, the low-power ratio within 5 points of half, the output PMOS's
source-drain voltage at least 0.2 V over its vdsat, settling within 1 % in
10 us, and the IREF pins at 0.8 to 1.2 V.

## Figures

From `signoff sim signoff/invar_dband.toml bias_dac --corner
tt,slow_cold,slow_hot,fast_cold,fast_hot --at hg=0,1 --samples 0 -j 2` on
commit 22cc6ba, drawn leaves extracted and the DACs
schematic (labelled "on the schematic"). Currents are in the high-gain (HG)
and low-power (LP) range, the margin is the output PMOS's source-drain
voltage over its vdsat in the high-gain range, and settling is the slower of
the two edge directions (from LP to HG at every corner).

| Corner | DAC | HG (mA) | LP (mA) | LP/HG (%) | Margin (V) | Settling (us) | IREF, HG (V) | IREF, LP (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1.5033 | 0.7520 | 50.02 | 0.770 | 0.44 | 1.0018 | 1.0062 |
| tt | 2 | 2.1038 | 1.0526 | 50.03 | 0.711 | 0.62 | 1.0018 | 1.0062 |
| slow_cold | 1 | 1.5005 | 0.7507 | 50.03 | 0.628 | 0.44 | 0.8225 | 0.8269 |
| slow_cold | 2 | 2.0996 | 1.0507 | 50.04 | 0.560 | 0.62 | 0.8225 | 0.8269 |
| slow_hot | 1 | 1.5016 | 0.7513 | 50.04 | 0.621 | 0.60 | 0.8774 | 0.8818 |
| slow_hot | 2 | 2.1009 | 1.0516 | 50.05 | 0.532 | 0.85 | 0.8774 | 0.8818 |
| fast_cold | 1 | 1.5048 | 0.7527 | 50.02 | 0.896 | 0.34 | 1.1382 | 1.1427 |
| fast_cold | 2 | 2.1063 | 1.0536 | 50.02 | 0.853 | 0.48 | 1.1382 | 1.1427 |
| fast_hot | 1 | 1.5061 | 0.7533 | 50.02 | 0.914 | 0.41 | 1.1922 | 1.1967 |
| fast_hot | 2 | 2.1080 | 1.0545 | 50.02 | 0.864 | 0.57 | 1.1922 | 1.1967 |

From HG to LP each DAC settles within 0.011 to 0.042 us. Entering HG takes
longer, because the switched half's gates, held at VCC, share their charge
with the reference line. The IREF pin sits 4 to 5 mV higher in the low-power
range, and at fast_hot it reads 1.1967 V there, 3 mV under the 1.2 V that
the pin's level allows.

Not run: mismatch samples (the DAC's own spread is held only through the
sigma of S21), the crossing corners, and supplies other than each corner's.

## Run time at slow_hot

The sign-off run of commit 3e92987 on a fresh clone spent 2187 s in its spec
group, most of it in one case of this bench: slow_hot from the high-gain
range. There the transient, under `reltol=1e-4`, chattered at steps of 0.1 to
3 ns from the start and through the whole 12.5 us, rejecting a third of its
steps (a scratch copy of the run's deck to 1.2 us: 1573 points accepted and
523 rejected, 188 s), where the other corners took 1 to 6 minutes. No node
moved: the output read 0 mV peak to peak before and after the edge.

Fix: the bench keeps ngspice's own `reltol` of 1e-3, ten times under the
1 % of the settling row. On the same copy that gave 152 points and 3 s, and
the same figures to 1 part in 10^5, except the settling time at 0.0288
against 0.0279 us. With it the operating point at fast_hot in the
low-power range failed (dynamic and true gmin stepping and source stepping
failed, then the transient operating point), so the bench now allows 2000
Newton iterations, as the noise bench does. `signoff sim
signoff/invar_dband.toml bias_dac --corner
tt,slow_cold,slow_hot,fast_cold,fast_hot --at hg=0,1 --samples 0 -j 6` on
the result took 3 min 42 s and met every row; the slowest settling reads
0.604 us (stage 1) and 0.849 us (stage 2) at slow_hot, against 0.605 and
0.849 us in the sign-off run, and the currents, ratios, margins and IREF
levels agree with the table above in every printed digit.
