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

Every figure in this datasheet is from the sign-off run of commit 3e92987
on a fresh clone (`signoff run signoff/invar_dband.toml`, 2026-12-23),
unless a figure names another run. In that run the drawn leaves of the core (each stage's HBT row,
emitter networks, base capacitors, mirror and Lb damping, and the coupling
capacitor) are their extracted netlists, capacitance only, and every wire
between them is a lumped line of its drawn length. The matching networks, load stubs, bias
DACs and decoupling are schematic, so signoff labels these figures "on the
schematic". No figure here is from a fully extracted macro.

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
Cc. Section 2 (`spice/output_stage.sp`) is stage 2 with its DAC, the load stub
Lload2 with its 3.2 kohm de-Q resistor, and the output network. The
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
| RF input power at 140 GHz, continuous | -34 dBm |
| Supply voltage VCC | 2.1 V |

Above the input rating, the common-base units of stage 2 swing past the kit
model's vce_max of 1.6 V at fast_cold; the rating keeps at least 3 dB under
the lowest level where they do. The p1db bench's search steps the input towards
the 1 dB point, and ngspice reports each npn13G2 that passes vce_max in a
step. The figures are from `signoff sim signoff/invar_dband.toml p1db
--corner tt,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --at hg=1` in a
working copy whose circuit and p1db bench are those of commit 3e92987, in the
high-gain range; at tt it gives the sign-off run's -22.98 dBm. The search's
steps are uneven, so the level where vce_max is first passed lies between the
last two columns. At fast_cold the search's steps after -40 dBm were -28 and
-30.8 dBm, both past vce_max, so single steps of a scratch copy of its deck were run at -35 to -30.5 dBm: up
to -31 dBm no unit passes vce_max, and at -30.9 dBm three of stage 2's four
CB units do.

| Corner | Input 1 dB compression (dBm) | Highest step inside vce_max (dBm) | Lowest step past vce_max (dBm) |
|---|---|---|---|
| tt | -23.0 | -22.3 | -19.1 |
| slow_cold | -18.5 | -18.5 | -16 |
| slow_hot | -15.9 | -15 | none up to -15 |
| fast_cold | -29.6 | -31 (scratch steps) | -30.9 (scratch steps) |
| fast_hot | -27.8 | -27 | none up to -27 |

At tt and slow_cold the CB units leave their safe area less than 4 dB above
the compression point, and at fast_cold at or below it, so the compression
point is not a safe input level. No run above the operating supply range was made, so 2.1 V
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
| tt | 1 (high gain) | 22.86 | 6.14 | -13.24 | -11.74 | 1.096 | 1.504 | 36.2 | 0.041 |
| tt | 0 (low power) | 20.11 | 6.28 | -15.46 | -11.20 | 1.116 | 1.652 | 18.5 | 0.058 |
| slow_cold | 1 (high gain) | 18.63 | 6.51 | -12.88 | -11.43 | 1.102 | 1.696 | 34.0 | 0.019 |
| slow_cold | 0 (low power) | 16.46 | 6.55 | -14.94 | -11.27 | 1.121 | 1.874 | 17.3 | 0.003 |
| slow_hot | 1 (high gain) | 13.41 | 8.92 | -13.46 | -11.02 | 1.128 | 2.171 | 33.8 | 0.033 |
| slow_hot | 0 (low power) | 10.79 | 9.22 | -16.63 | -11.19 | 1.170 | 2.540 | 17.3 | 0.012 |
| fast_cold | 1 (high gain) | 31.02 | 4.35 | -10.01 | -8.04 | 1.074 | 1.216 | 38.6 | 0.044 |
| fast_cold | 0 (low power) | 28.13 | 4.48 | -10.08 | -7.00 | 1.092 | 1.296 | 19.8 | 0.060 |
| fast_hot | 1 (high gain) | 27.34 | 5.92 | -12.25 | -9.23 | 1.092 | 1.349 | 38.9 | 0.030 |
| fast_hot | 0 (low power) | 23.85 | 6.21 | -13.07 | -8.09 | 1.107 | 1.490 | 20.0 | 0.009 |

The table is printed by `tools/datasheet_table.tcl` from the run's folders.

S21, S11, S22 and the in-band mu and mu-prime are from the sp bench, at the
nominal Lb. The in-band figures are the least over the points from 1 to
300 GHz where |S21| is 0 dB or more. Below that band the stubs hold mu and
mu-prime at 1.004 at every corner, and mu and mu-prime from 1 to 300 GHz stay
above 1 in both ranges with Lb at plus or minus 20 %. The noise figure is
from the noise bench's `.noise` in the high-gain range, and from the model
bench's `.noise` of the whole macro in the low-power range, where the noise
bench does not run. The power
is from the power bench. The last column is the real-number model's S21 at
140 GHz against the transistors' (the specification allows 0.5 dB).

Over the 40 fixed-seed mismatch samples of the sign-off run, the standard
deviation of S21 at 140 GHz in the high-gain range is 0.211 dB at tt,
0.238 dB at slow_cold, 0.245 dB at slow_hot, 0.396 dB at fast_cold and
0.292 dB at fast_hot (the specification allows 0.4 dB).

`make mismatch` draws 200 other samples (seed 7, none shared with those 40)
at fast_cold and slow_hot. Run on the same fresh clone of commit 3e92987 on
2026-12-23 with the drawn leaves extracted, it reads:

| Corner | Samples | sigma of S21 (dB) | 95 % interval (dB) |
|---|---|---|---|
| fast_cold | 200 | 0.289 | 0.263 to 0.320 |
| slow_hot | 200 | 0.215 | 0.195 to 0.238 |

The interval is the chi-square interval of a standard deviation with 199
degrees of freedom. The 40-sample figure at fast_cold, 0.396 dB, lies above
this interval: the 40 samples are one draw, and this run was not used to tune
the circuit.

## Curves

Each plot is drawn from that run by `make datasheet RUN=FOLDER LAYOUT=FOLDER
LABEL="signoff run of commit 3e92987 on a fresh clone, 2026-12-23"`, with the run's folder
and the layout that it simulated, and carries that label in its title.

![S21, S11 and S22 from 100 to 180 GHz](datasheet/s_params.png)

![Noise figure from 100 to 180 GHz](datasheet/noise_figure.png)

![mu and mu-prime from 1 to 300 GHz](datasheet/stability.png)

![Stage 2 alone, MAG and mu against Lb](datasheet/lb_sweep.png)

Stage 1 alone has its own sweep, in `doc/lb_sweep.md`.

![S21 over the mismatch samples](datasheet/s21_mismatch.png)

![The drawn core](datasheet/core_layout.png)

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
| CORNER | parameter string | tt, slow_cold, slow_hot, fast_cold or fast_hot |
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

The figures table, `model/invar_dband_figures.svh`, is generated by `make
model-figures` from the model bench's runs in that run. In CI the model bench
simulates both sections again at every corner and range, runs the model on
those figures and on the committed table, and compares each with the whole
macro on transistors. The worst S21 error is 0.060 dB (fast_cold, low power)
and the worst noise figure error 0.004 dB (slow_hot, high gain). S11 and S22
of the model stray further, by up to 0.36 dB (fast_cold, high gain) and
0.34 dB (tt, high gain). Every error comes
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

- In-band stability margin: where |S21| is 0 dB or more, mu reads 1.073
  near 103 GHz at fast_cold with Lb at 1.2 times and the ground returns
  doubled, against the project's own 1.1. mu and mu-prime from 1 to 300 GHz stay above 1 at every
  corner, in both ranges, with Lb at plus or minus 20 %.
- Neither stage is stable alone at fast_cold (the Lb sweeps above and in
  `doc/lb_sweep.md`). The macro as a whole is.
- Model error: with the npn13G2 junction capacitances 2 % up, S21 at
  slow_hot reads 12.92 dB and the noise figure 9.02 dB, past the 13 dB and
  9 dB of the specification (copies of the sign-off run's decks,
  `doc/crossings.md`).
- With the kit's excess phase on (`sw_nqs=1`, off by default), mu and
  mu-prime from 1 to 300 GHz hold 1.004 at every corner, and the in-band mu
  reads 1.072 at fast_cold (`doc/crossings.md`).
- S21 changes by 0.67 dB at slow_hot from 1.9 to 2.1 V (supply bench).
- The spread of S21 from 130 to 150 GHz is 8.2 dB at fast_cold in the
  high-gain range. The gain peak is narrow, so the gain at the band's edges
  falls well below its value at 140 GHz.
- Only the core is drawn. The matching networks, stubs, pads, DACs and
  decoupling are schematic.
