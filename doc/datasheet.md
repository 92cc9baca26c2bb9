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

Every figure in this datasheet is from the sign-off run of commit d7391d8
(`signoff run signoff/invar_dband.toml`, 2026-12-23), unless a figure names
another run. In that run the drawn leaves of the core (each stage's HBT row,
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
| IREF1 | reference current, out | 0.82 to 1.19 V at the pin | 50 uA sourced by the macro for stage 1, to be sunk to ground |
| IREF2 | reference current, out | 0.82 to 1.19 V at the pin | 50 uA sourced by the macro for stage 2, to be sunk to ground |
| RANGE | static control | CMOS, 0 or VCC | 1 selects the high-gain range, 0 the low-power range |

Both RF pins sit at DC ground, so you need no DC block on the board side.
Each IREF pin is the drain and gate of its DAC's diode-connected PMOS
reference, whose source is at VCC, so the macro sources the reference current
out of the pin. Your bias circuit sets it by sinking 50 uA from each pin to
ground, and it must hold 50 uA while the pin sits between 0.82 V (slow_cold)
and 1.19 V (fast_hot). A pin left open leaves its stage unbiased.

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

Above the input rating, the four common-base units of stage 2 swing past the
kit model's vce_max of 1.6 V at fast_cold. On that commit the p1db bench
stepped the input by 2 dB from -40 dBm and reported each npn13G2 that passed
vce_max. The present bench searches for the 1 dB point in fewer and uneven
steps, so it no longer gives these levels (`doc/notes/p1db_run_time.md`). The
tt figures are from the sign-off run; the other corners are from `signoff sim
signoff/invar_dband.toml p1db` at slow_cold, slow_hot, fast_cold and fast_hot
on the same commit, in the high-gain range.

| Corner | Input 1 dB compression (dBm) | First step past vce_max (dBm) | Last step inside (dBm) |
|---|---|---|---|
| tt | -21.1 | -22 | -24 |
| slow_cold | -17.0 | -18 | -20 |
| slow_hot | -14.3 | -12 | -14 |
| fast_cold | -28.0 | -32 | -34 |
| fast_hot | -25.6 | -26 | -28 |

At every corner but slow_hot the CB units leave their safe area before the
macro compresses, so the compression point is not a safe input level. No run
above the operating supply range was made, so 2.1 V is also the supply's
limit. Only the high-gain range was run with large signals.

## The RANGE pin

RANGE switches half of each DAC's output units. In the high-gain range each
DAC gives 1.5 mA to its stage's mirror, and in the low-power range 0.75 mA.
After RANGE rises, the bias dips for about 0.5 us while the switched units'
gates share their charge with the bias line, and then settles.

| Corner | High-gain range (mW) | Low-power range (mW) |
|---|---|---|
| tt | 30.2 | 15.4 |
| slow_cold | 28.3 | 14.4 |
| slow_hot | 28.2 | 14.4 |
| fast_cold | 32.1 | 16.4 |
| fast_hot | 32.4 | 16.7 |

The power is VCC times the supply current after power-up, from the power
bench's transient.

## Performance

| Corner | RANGE | S21 (dB) | NF (dB) | S11 (dB) | S22 (dB) | in-band mu | in-band mu-prime | Power (mW) | Model S21 error (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 (high gain) | 22.84 | 6.14 | -11.94 | -11.91 | 1.097 | 1.547 | 30.2 | 0.068 |
| tt | 0 (low power) | 19.52 | 6.29 | -13.91 | -11.29 | 1.118 | 1.702 | 15.4 | 0.075 |
| slow_cold | 1 (high gain) | 18.52 | 6.52 | -11.78 | -11.96 | 1.099 | 1.703 | 28.3 | 0.004 |
| slow_cold | 0 (low power) | 15.86 | 6.58 | -13.75 | -11.59 | 1.125 | 1.953 | 14.4 | 0.008 |
| slow_hot | 1 (high gain) | 13.30 | 8.97 | -12.43 | -11.80 | 1.127 | 2.349 | 28.2 | 0.024 |
| slow_hot | 0 (low power) | 9.99 | 9.28 | -15.52 | -11.57 | 1.177 | 2.729 | 14.4 | 0.005 |
| fast_cold | 1 (high gain) | 31.18 | 4.35 | -8.51 | -7.37 | 1.078 | 1.248 | 32.1 | 0.087 |
| fast_cold | 0 (low power) | 27.66 | 4.50 | -8.62 | -6.50 | 1.097 | 1.337 | 16.4 | 0.086 |
| fast_hot | 1 (high gain) | 27.33 | 5.93 | -10.67 | -8.56 | 1.096 | 1.404 | 32.4 | 0.007 |
| fast_hot | 0 (low power) | 23.08 | 6.23 | -11.38 | -7.65 | 1.105 | 1.564 | 16.7 | 0.005 |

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

Over 40 fixed-seed mismatch samples of the kit's devices, the standard
deviation of S21 at 140 GHz in the high-gain range is 0.22 dB at tt, 0.23 dB at slow_cold, 0.18 dB at slow_hot, 0.35 dB at
fast_cold and 0.26 dB at fast_hot (the specification allows 0.4 dB).

## Curves

Each plot is drawn from that run by `make datasheet RUN=FOLDER LAYOUT=FOLDER
LABEL="signoff run of commit d7391d8, 2026-12-23"`, with the run's folder
and the layout that it simulated, and carries that label in its title.

![S21, S11 and S22 from 100 to 180 GHz](datasheet/s_params.png)

![Noise figure from 100 to 180 GHz](datasheet/noise_figure.png)

![mu and mu-prime from 1 to 300 GHz](datasheet/stability.png)

![Stage 2 alone, MAG and mu against Lb](datasheet/lb_sweep.png)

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
macro on transistors. The worst S21 error is 0.087 dB (fast_cold, high gain)
and the worst noise figure error 0.005 dB (slow_hot, high gain). S11 and S22
of the model stray further, by up to 0.36 dB and 0.40 dB. Every error comes
from the supply wiring that the two sections share in the macro (1 nH and
0.5 ohm in the benches), because each section is simulated alone with wiring
of its own. A scratch run of the model bench with VCC held ideal at the pin,
at tt and fast_cold in the high-gain range on the same circuit, left every
error of S21, S11, S22 and noise figure under 0.001 dB.

## Touchstone files

`make s2p` writes `build/s2p/invar_dband_CORNER_hg.s2p` and `..._lp.s2p`, the
S-parameters from 1 to 300 GHz at each corner in each range.

## Known limits

- In-band stability margin: where |S21| is 0 dB or more, mu reads 1.074
  at fast_cold with Lb at 1.2 times and the ground returns doubled, against the
  project's own 1.1. mu and mu-prime from 1 to 300 GHz stay above 1 at every
  corner, in both ranges, with Lb at plus or minus 20 %.
- Stage 2 alone is not stable at fast_cold (the Lb sweep above). The macro as a
  whole is.
- The spread of S21 from 130 to 150 GHz is 9.2 dB at fast_cold in the
  high-gain range. The gain peak is narrow, so the gain at the band's edges
  falls well below its value at 140 GHz.
- Only the core is drawn. The matching networks, stubs, pads, DACs and
  decoupling are schematic.
