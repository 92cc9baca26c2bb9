# invar-dband datasheet

invar-dband is a 140 GHz low-noise amplifier hard macro on IHP SG13G2, made
for the receiver channels of a passive imaging radiometer. Two npn13G2 cascode
stages give 13 dB or more of gain at 140 GHz at every corner in the high-gain
range. The base of each
common-base device reaches RF ground through a small base inductance Lb and a
MIM capacitor, and this base resonator raises the stage's gain. Each stage is
biased by its own emitter-degenerated npn13G2 mirror, fed by an sg13_hv current
DAC, and the RANGE pin selects the high-gain range for imaging or the
low-power range for standby scanning. Input and output are matched to 50 ohm.

Every figure in this datasheet is from the sign-off run of commit ab5eefd
on a fresh clone (`signoff run signoff/invar_dband.toml`, 2026-12-24),
unless a figure names another run. In that run the drawn leaves of the core
(each stage's HBT row, emitter networks, base capacitors, mirror and Lb
damping, and the coupling capacitor) and of the RF path (both pads, both DC
blocks, the load top's decoupling, resonant plates and VCC branch, the
CB-base dividers, the mirror node decouplings, the bus damping and the de-Q
resistor) are their extracted netlists, capacitance only, and every drawn
line and wire is a lumped line of its drawn length. Lload1, stage 1's load
top (modelled as stage 2's drawn one) and the bias DACs are schematic, so
signoff labels these figures "on the schematic". No figure here is from a
fully extracted macro.

## Block diagram

```
           pad 12 fF                                       pad 12 fF
  RFIN ──┬──[match_in]──► B1 [cascode_core] C1 ─┬─ Cc ─► B2 [cascode_core] C2 ─┬──[match_out]──┬── RFOUT
         ┴                   │bcb    │cbt      │         │bcb    │cbt         │               ┴
                             └─Lb1───┘      Lload1       └─Lb2───┘         Lload2
                                                 │top1                         │top2
  VCC ──── own branch and RF decoupling in each stage ─────────────────────────┘
  IREF1 ◄─[bias_dac]── ib1 ──► stage 1 mirror    IREF2 ◄─[bias_dac]── ib2 ──► stage 2 mirror
  RANGE ───────┴──────────────────────────────────────────────┘
  ◄──────────── input_stage (section 1) ────────►◄────── output_stage (section 2) ──────►
```

Section 1 (`spice/input_stage.sp`) runs from RFIN to stage 2's base: the input
network, stage 1 with its DAC, the load stub Lload1 and the coupling capacitor
Cc. Section 2 (`spice/output_stage.sp`) is stage 2 with its DAC, its drawn
out feed, the load stub Lload2 with its 3.2 kohm de-Q resistor, and the
output network. The
real-number model cascades the two sections.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| RFIN | RF input | DC ground through the input stub | 50 ohm input, 12 fF pad |
| RFOUT | RF output | DC ground through the output stub | 50 ohm output, 12 fF pad |
| VCC | supply | 1.9 to 2.1 V | supply of both stages and both DACs |
| VSS | ground | 0 V | common ground and substrate |
| IREF1 | reference current, out | 0.82 to 1.20 V at the pin | 50 uA sourced by the macro for stage 1, to be sunk to ground |
| IREF2 | reference current, out | 0.82 to 1.20 V at the pin | 50 uA sourced by the macro for stage 2, to be sunk to ground |
| RANGE | static control | CMOS, 0 or VCC | 1 selects the high-gain range, 0 the low-power range |

Both RF pins sit at DC ground, so you need no DC block on the board side.
Each IREF pin is the drain and gate of its DAC's diode-connected PMOS
reference, whose source is at VCC, so the macro sources the reference current
out of the pin. Your bias circuit sets it by sinking 50 uA from each pin to
ground, and it must hold 50 uA while the pin sits between 0.82 V (slow_cold)
and 1.20 V (fast_hot). A pin left open leaves its stage unbiased.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VCC | 1.9 | 2.0 | 2.1 | V |
| Temperature | -20 | 27 | 85 | C |
| IREF1, IREF2, sunk from each pin to ground | | 50 | | uA |
| RF frequency | | 140 | | GHz |

The sign-off corners are tt (typical, 2.0 V, 27 C), slow_cold and slow_hot
(ss at 1.9 V, -20 C and 85 C) and fast_cold and fast_hot (ff at 2.1 V, -20 C
and 85 C).

## Absolute maximum ratings

| Parameter | Limit |
|---|---|
| RF input power at 140 GHz, continuous | -35 dBm |
| Supply voltage VCC | 2.1 V |

Above the input rating, the common-base units of stage 2 swing past the kit
model's vce_max of 1.6 V at fast_cold; the rating keeps 3 dB under the
highest level where none does in the bench's steps. The p1db bench's search
steps the input towards the 1 dB point, and ngspice reports each npn13G2
that passes vce_max in a step. The figures are from `signoff sim
signoff/invar_dband.toml p1db --corner tt,slow_cold,slow_hot,fast_cold,fast_hot
--samples 0 --at hg=1` on the fresh clone of commit ab5eefd, in the
high-gain range; at tt it gives the sign-off run's -24.30 dBm. The search's
steps are uneven, so the level where vce_max is first passed lies between the
last two columns. At fast_cold stage 2's four CB units pass vce_max at
-30.6 dBm and none does at -32.1 dBm, so the rating is -35 dBm (-34 dBm on
the circuit before the RF path was drawn, where single steps placed the
threshold at -30.9 dBm).

| Corner | Input 1 dB compression (dBm) | Highest step inside vce_max (dBm) | Lowest step past vce_max (dBm) |
|---|---|---|---|
| tt | -24.3 | -23.3 | -20.2 |
| slow_cold | -20.0 | -28 | -20.1 |
| slow_hot | -17.4 | -17 | none up to -17 |
| fast_cold | -30.6 | -32.1 | -30.6 |
| fast_hot | -28.8 | -28 | none up to -28 |

At tt the CB units leave their safe area about 4 dB above the compression
point, and at slow_cold and fast_cold at it, so the compression point is not
a safe input level. No run above the operating supply range was made, so 2.1 V
is also the supply's limit. Only the high-gain range was run with large
signals.

## The RANGE pin

RANGE switches half of each DAC's output units. In the high-gain range stage
1's DAC gives 1.5 mA to its mirror and stage 2's 2.1 mA, and in the
low-power range half of that (the bias_dac bench reads 1.500 to 1.506 mA and
2.100 to 2.108 mA over the five corners, and a ratio of 50.02 to 50.05 %).
After RANGE changes, each DAC's output settles within 1 % in 0.85 us or less;
entering the high-gain range is the slower direction, as the switched units'
gates share their charge with the bias line.

| Corner | High-gain range (mW) | Low-power range (mW) |
|---|---|---|
| tt | 36.2 | 18.5 |
| slow_cold | 34.0 | 17.3 |
| slow_hot | 33.8 | 17.3 |
| fast_cold | 38.6 | 19.8 |
| fast_hot | 38.9 | 20.0 |

The power is VCC times the supply current after power-up, from the power
bench's transient.

## Performance

| Corner | RANGE | S21 (dB) | NF (dB) | S11 (dB) | S22 (dB) | in-band mu | in-band mu-prime | Power (mW) | Model S21 error (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 (high gain) | 22.96 | 6.12 | -15.24 | -17.13 | 1.086 | 1.615 | 36.2 | 0.016 |
| tt | 0 (low power) | 20.28 | 6.27 | -17.92 | -16.28 | 1.100 | 1.782 | 18.5 | 0.038 |
| slow_cold | 1 (high gain) | 18.87 | 6.51 | -15.86 | -14.08 | 1.089 | 1.799 | 34.0 | 0.044 |
| slow_cold | 0 (low power) | 16.75 | 6.56 | -18.94 | -14.42 | 1.105 | 1.986 | 17.3 | 0.054 |
| slow_hot | 1 (high gain) | 13.64 | 8.90 | -16.24 | -12.16 | 1.105 | 2.213 | 33.8 | 0.007 |
| slow_hot | 0 (low power) | 11.10 | 9.20 | -21.13 | -13.14 | 1.139 | 2.549 | 17.3 | 0.024 |
| fast_cold | 1 (high gain) | 30.80 | 4.29 | -10.85 | -10.71 | 1.085 | 1.337 | 38.6 | 0.167 |
| fast_cold | 0 (low power) | 28.13 | 4.42 | -11.06 | -9.18 | 1.091 | 1.398 | 19.8 | 0.185 |
| fast_hot | 1 (high gain) | 27.11 | 5.87 | -13.16 | -12.54 | 1.089 | 1.483 | 38.9 | 0.084 |
| fast_hot | 0 (low power) | 23.82 | 6.15 | -14.12 | -10.73 | 1.103 | 1.619 | 20.0 | 0.108 |

The table is printed by `tools/datasheet_table.tcl` from the run's folders.

S21, S11, S22 and the in-band mu and mu-prime are from the sp bench, at the
nominal Lb. The in-band figures are the least over the points from 1 to
300 GHz where |S21| is 0 dB or more. Below that band the stubs hold mu and
mu-prime at 1.004 to 1.005 at every corner, and mu and mu-prime from 1 to 300 GHz stay
above 1 in both ranges with Lb at plus or minus 20 %. The noise figure is
from the noise bench's `.noise` in the high-gain range, and from the model
bench's `.noise` of the whole macro in the low-power range, where the noise
bench does not run. The power
is from the power bench. The last column is the real-number model's S21 at
140 GHz against the transistors' (the specification allows 0.5 dB).

### Mismatch

S21 at 140 GHz in the high-gain range over the 40 fixed-seed mismatch
samples of the sign-off run (the s21_sigma and s21_yield rows), at each
corner (the specification allows a sigma of 0.4 dB, and the project's
s21_yield row asks 13 dB of every sample):

| Corner | Samples | Mean (dB) | sigma (dB) | Least (dB) | Under 13 dB |
|---|---|---|---|---|---|
| tt | 40 | 22.82 | 0.250 | 21.97 | 0 |
| slow_cold | 40 | 18.75 | 0.283 | 18.02 | 0 |
| slow_hot | 40 | 13.50 | 0.270 | 12.73 | 1 |
| fast_cold | 40 | 30.55 | 0.290 | 29.90 | 0 |
| fast_hot | 40 | 26.90 | 0.227 | 26.27 | 0 |

`make mismatch MISMATCH_JOBS=8` draws 200 other samples at each corner (seed
7, none shared with those 40). Run on the same fresh clone of commit ab5eefd
on 2026-12-24 with the drawn leaves extracted, it reads:

| Corner | Samples | Mean (dB) | sigma (dB) | 95 % interval of sigma (dB) | Least (dB) | Under 13 dB |
|---|---|---|---|---|---|---|
| tt | 200 | 22.85 | 0.237 | 0.216 to 0.263 | 22.20 | 0 |
| slow_cold | 200 | 18.75 | 0.242 | 0.220 to 0.268 | 18.17 | 0 |
| slow_hot | 200 | 13.51 | 0.248 | 0.226 to 0.275 | 12.92 | 3 |
| fast_cold | 200 | 30.68 | 0.239 | 0.218 to 0.265 | 29.88 | 0 |
| fast_hot | 200 | 27.00 | 0.229 | 0.209 to 0.254 | 26.44 | 0 |

The interval is the chi-square interval of a standard deviation with 199
degrees of freedom (`build/mismatch/s21_sigma.txt`); the means, least samples
and counts are read from the same run's per-sample values. The design's
margin on sigma is the 200-sample figure: 0.239 dB at fast_cold, against
0.289 dB before the RF path was drawn (commit 3e92987), where the 40 samples
read 0.396 dB. Nearly all of the spread comes from the npn13G2's area
mismatch (`doc/notes/rf_path_drawn.md`). At slow_hot the samples' mean
sits 0.13 dB under the nominal 13.64 dB, and 3 of the 200 samples (1.5 %)
read under 13 dB.

## Curves

Each plot is drawn from that run by `make datasheet RUN=FOLDER LAYOUT=FOLDER
LABEL="signoff run of commit ab5eefd on a fresh clone, 2026-12-24"`, with the
run's folder and the layout that it simulated, and carries that label in its
title. The drawn RF path is rendered by `make layout`.

![S21, S11 and S22 from 100 to 180 GHz](datasheet/s_params.png)

![Noise figure from 100 to 180 GHz](datasheet/noise_figure.png)

![mu and mu-prime from 1 to 300 GHz](datasheet/stability.png)

![Stage 2 alone, MAG and mu against Lb](datasheet/lb_sweep.png)

Stage 1 alone has its own sweep, in `doc/lb_sweep.md`.

![S21 over the mismatch samples](datasheet/s21_mismatch.png)

![The drawn core](datasheet/core_layout.png)

![The drawn RF path](datasheet/rf_path_layout.png)

## Real-number model

`model/invar_dband.sv` is a SystemVerilog model of the macro for system
simulations. It holds each section's S-parameters, section 1's noise factor,
section 2's four noise parameters and each section's supply current at
140 GHz, for every corner and both ranges, and computes the macro's figures
from them:

- S21 = S21a S21b / (1 - S22a S11b), with S11 and S22 likewise;
- F = F1 + (F2 - 1) / GA1, where F2 is section 2's noise factor at the source
  that section 1 presents (S22a) and GA1 is section 1's available gain.

| Port | Type | Function |
|---|---|---|
| CORNER | parameter string | one of the thirteen corners below |
| RANGE | input wire | 1 high gain, 0 low power |
| RFIN | input real | 140 GHz wave amplitude, square root of watts |
| RFOUT | output real | RFIN times \|S21\| |
| GAIN_DB, NF_DB, S11_DB, S22_DB | output real | figures at 140 GHz for the present RANGE |
| IDD_MA | output real | supply current of both stages |

The model has no compression, phase or delay, and it follows RANGE at once.
When RANGE is x or z every output is NaN and the model reports an error. A
corner that the table does not hold stops the simulation at time 0. Compile
it with Icarus from the project's root:

    iverilog -g2012 -I model -o sim.vvp model/complex_math.sv model/invar_dband.sv your_top.sv

The model holds thirteen corners, each in both ranges: the five sign-off
corners (tt, slow_cold, slow_hot, fast_cold, fast_hot) and the eight ends of
supply and temperature that those leave out:

| Corner | Transistors, resistors, capacitors | Supply (V) | Temperature (C) |
|---|---|---|---|
| tt_cold_low, tt_hot_low | typical | 1.9 | -20, 85 |
| tt_cold_high, tt_hot_high | typical | 2.1 | -20, 85 |
| ss_cold_high, ss_hot_high | ss, HBT, resistors and capacitors wcs | 2.1 | -20, 85 |
| ff_cold_low, ff_hot_low | ff, HBT, resistors and capacitors bcs | 1.9 | -20, 85 |

The figures table, `model/invar_dband_figures.svh`, is generated by `make
model-figures` from the model bench's runs of the sign-off configuration and
of the model corners configuration (`signoff/invar_dband_model_corners.toml`).
In CI the model bench simulates both sections again at every corner and
range of both configurations, runs the model on those figures and on the
committed table, and compares each with the whole macro on transistors.

S21 at 140 GHz at the eight ends, from `signoff sim
signoff/invar_dband_model_corners.toml model` at those corners in both
ranges (2026-12-24, on the circuit of commit ab5eefd, unchanged since, the
drawn leaves extracted); the model reads the committed table:

| Corner | RANGE 1, transistors (dB) | RANGE 1, model (dB) | RANGE 0, transistors (dB) | RANGE 0, model (dB) |
|---|---|---|---|---|
| tt_cold_low | 24.74 | 24.71 | 22.37 | 22.32 |
| tt_hot_low | 20.18 | 20.18 | 17.27 | 17.24 |
| tt_cold_high | 25.09 | 25.05 | 22.70 | 22.64 |
| tt_hot_high | 20.63 | 20.63 | 17.65 | 17.62 |
| ss_cold_high | 19.37 | 19.32 | 17.14 | 17.09 |
| ss_hot_high | 14.32 | 14.30 | 11.54 | 11.51 |
| ff_cold_low | 30.60 | 30.45 | 27.91 | 27.74 |
| ff_hot_low | 26.83 | 26.76 | 23.54 | 23.44 |

There the worst S21 error is 0.175 dB (ff_cold_low, low power) and the worst
noise figure error 0.002 dB (ss_hot_high, high gain); S11 and S22 stray by
up to 0.42 dB (ff_cold_low, high gain) and 0.68 dB (tt_cold_low, high gain).
At the five sign-off corners, in `signoff sim signoff/invar_dband.toml model`
at those corners in both ranges on the same day and circuit, the worst S21
error is 0.185 dB (fast_cold, low power) and the worst noise figure error
0.004 dB (slow_hot, high gain); S11 and S22 stray by up to 0.43 dB
(fast_cold, high gain) and 0.66 dB (tt, high gain). Every error comes
from the supply wiring that the two sections share in the macro (1 nH and
0.5 ohm in the benches), because each section is simulated alone with wiring
of its own. A scratch run of the model bench with VCC held ideal at the pin,
at tt and fast_cold in the high-gain range on the circuit of commit a3747ea
(before stage 2's CB-base bus was damped), left every
error of S21, S11, S22 and noise figure under 0.001 dB.

## Touchstone files

`make s2p` writes `build/s2p/invar_dband_CORNER_hg.s2p` and `..._lp.s2p`, the
S-parameters from 1 to 300 GHz at each corner in each range.

## Known limits

- In-band stability margin: where |S21| is 0 dB or more, mu reads 1.081
  at fast_cold with Lb at 1.2 times and the ground returns doubled, against
  the project's own 1.1. mu and mu-prime from 1 to 300 GHz stay above 1 at every
  corner, in both ranges, with Lb at plus or minus 20 %.
- Neither stage is stable alone at fast_cold (the Lb sweeps above and in
  `doc/lb_sweep.md`). The macro as a whole is.
- Model error: on the circuit before the RF path was drawn, with the npn13G2
  junction capacitances 2 % up, S21 at slow_hot read 12.92 dB and the noise
  figure 9.02 dB, past the 13 dB and 9 dB of the specification (copies of
  the sign-off run's decks of commit 3e92987, `doc/crossings.md`); not rerun
  on this circuit.
- With the kit's excess phase on (`sw_nqs=1`, off by default), mu and
  mu-prime from 1 to 300 GHz held 1.004 at every corner, and the in-band mu
  read 1.072 at fast_cold, on the circuit before the RF path was drawn
  (`doc/crossings.md`); not rerun on this circuit.
- S21 changes by 0.68 dB at slow_hot from 1.9 to 2.1 V (supply bench).
- The spread of S21 from 130 to 150 GHz is 5.9 to 7.6 dB over the corners
  in the high-gain range (7.6 dB at slow_hot). The gain
  peak is narrow, so the gain at the band's edges falls well below its value
  at 140 GHz.
- One of the lock's 40 mismatch samples reads S21 of 12.73 dB at slow_hot,
  under the 13 dB that the nominal meets (the mismatch section above).
- The core's DC paths exceed the kit's current limits in places
  (`doc/notes/core_dc_paths.md`); this is open.
- Drawn: the core and the RF path (pads, DC blocks, input stub, out feed,
  Lload2, output line and stub, stage 2's load top, the dividers and mirror
  decouplings, the de-Q resistor). Not drawn yet: Lload1 and stage 1's load
  top, the placement of stage 2's bus damping, the bias DACs, and the
  macro's top cell with its pins.
