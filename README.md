# invar-dband

invar-dband is a 140 GHz low-noise amplifier hard macro on IHP SG13G2 for the
receiver channels of a passive imaging radiometer. Two npn13G2 cascode stages
carry the signal. The base of each common-base device reaches RF ground through
a small base inductance Lb and a MIM capacitor, and this base resonator raises
the stage's gain. Each stage has its own emitter-degenerated npn13G2 bias
mirror, fed by an sg13_hv current DAC whose RANGE pin selects the high-gain
range for imaging or the low-power range for standby scanning.

```
           pad 12 fF                                       pad 12 fF
  RFIN ──┬──[match_in]──► B1 [cascode_core] C1 ─┬─ Cc ─► B2 [cascode_core] C2 ─┬──[match_out]──┬── RFOUT
         ┴                   │bcb    │cbt      │         │bcb    │cbt         │               ┴
                             └─Lb1───┘      Lload1       └─Lb2───┘         Lload2
                             (drawn lines in each core; Lb1 damped by lb_damp)
                                                 │top1                         │top2
  VCC ──── own branch and RF decoupling in each core ──────────────────────────┘
  IREF1 ◄─[bias_dac]── ib1 ──► core 1 mirror      IREF2 ◄─[bias_dac]── ib2 ──► core 2 mirror
  RANGE ───────┴──────────────────────────────────────────────┘
```

## Results

The table below is `build/signoff/invar_dband/spec/table.md` from
`signoff run signoff/invar_dband.toml` on 2026-12-24, on a fresh clone of
commit ab5eefd, at the five corners of the specification. In every figure the
drawn leaves of the core and of the RF path (pads, DC blocks, stage 2's load
top, dividers, mirror decouplings, bus damping, de-Q resistor) are their
extracted netlists, capacitance only, and every drawn line and wire between
them is a lumped line of its drawn length; Lload1, stage 1's load top (given
stage 2's drawn one) and the bias DACs are schematic, so signoff labels the
run "on the schematic". The run ended SIGNOFF OPEN: the rows not met stand in
`signoff/pending` with their best figures and attempts. The DAC fault was
caught in that run; the Lb slip no longer is (mu holds 1.005 with stage 2's
Lb lines at 50 um), and stands in `signoff/pending` as a listed miss. The
core configuration ended SIGNOFF OPEN (only rf_pad's LVS, a tool limit, is
open; its LVS fault caught) and the crossing configuration SIGNOFF PASS on
the same clone; the crossing configuration's noise figure at ss transistors
with bcs passives reads 8.981 dB, 0.019 dB inside its limit. The two rows of
the model on its committed figures table were judged in that run against the
table of the circuit before the RF path was drawn (commit 3e92987). The table
now holds the thirteen corners of the real-number model section below, and
`signoff sim signoff/invar_dband.toml model --corner
tt,slow_cold,slow_hot,fast_cold,fast_hot --at hg=0,1 --samples 0` on it reads
0.185 dB of S21 and 0.0041 dB of noise figure at worst, the same as the
model's rows against the transistors (run of 2026-12-24 on the circuit of
commit ab5eefd, unchanged since).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tone gain at 140 GHz, high-gain range, whole macro in transient, typical corner | at least 13 | 22.931 | dB | tt hg=1 | 22.931 | 22.931 | met on the schematic |
| Tone gain at 140 GHz, high-gain range, whole macro in transient | at least 13 | 13.606 | dB | slow_hot hg=1 | 13.606 | 30.784 | met on the schematic |
| S21 at 140 GHz, high-gain range | at least 13 | 13.642 | dB | slow_hot hg=1 | 13.642 | 30.799 | met on the schematic |
| Noise figure at 140 GHz, high-gain range, from .noise | at most 9 | 8.8954 | dB | slow_hot hg=1 | 4.292 | 8.8954 | met on the schematic |
| S11 at 140 GHz, high-gain range | at most -8 | -10.854 | dB | fast_cold hg=1 | -16.236 | -10.854 | met on the schematic |
| Least mu from 1 to 300 GHz, both ranges, Lb at plus or minus 20% | at least 1 | 1.0051 |  | fast_cold hg=0 lb_scale=0.8 | 1.0051 | 1.0051 | met on the schematic |
| Least mu-prime from 1 to 300 GHz, both ranges, Lb at plus or minus 20% | at least 1 | 1.0045 |  | tt hg=0 lb_scale=0.8 | 1.0045 | 1.0045 | met on the schematic |
| S21 at 140 GHz, low-power range | at least 9 | 11.095 | dB | slow_hot hg=0 | 11.095 | 28.126 | met on the schematic |
| Standard deviation of S21 at 140 GHz, high-gain range, fixed-seed mismatch, no trim | at most 0.4 | 0.29003 | dB | fast_cold hg=1, sigma of 40 samples | 0.22676 | 0.29003 | met on the schematic |
| DC power, high-gain range, typical corner, from transient | at most 42 | 36.201 | mW | tt hg=1 | 36.201 | 36.201 | met on the schematic |
| Supply-current ripple after power-up, peak to peak over mean: the bias loops settle without oscillation | at most 1 | 0.73505 | % | slow_hot hg=1 | 0 | 0.73505 | met on the schematic |
| Model S21 at 140 GHz against the transistors, magnitude of the difference | at most 0.5 | 0.185 | dB | fast_cold hg=0 | 0.007378 | 0.185 | met on the schematic |
| Stretch: noise figure at 140 GHz, typical corner | at most 7.5 | 6.119 | dB | tt hg=1 | 6.119 | 6.119 | met on the schematic (stretch) |
| Stretch: input 1 dB compression at 140 GHz, from transient, typical corner | at least -22 | -24.303 | dBm | tt hg=1 | -24.303 | -24.303 | missed on the schematic (stretch) |
| Stage 1 DAC (5 units), output current in the high-gain range, 1.5 mA within 5 % | at least 1.425, at most 1.575 | 1.5061 | mA | fast_hot hg=0 | 1.5005 | 1.5061 | met on the schematic |
| Stage 2 DAC (7 units), output current in the high-gain range, 2.1 mA within 5 % | at least 1.995, at most 2.205 | 2.108 | mA | fast_hot hg=0 | 2.0996 | 2.108 | met on the schematic |
| Stage 1 DAC, low-power over high-gain output current, half within 5 points | at least 45, at most 55 | 50.036 | % | slow_hot hg=0 | 50.017 | 50.036 | met on the schematic |
| Stage 2 DAC, low-power over high-gain output current, half within 5 points | at least 45, at most 55 | 50.055 | % | slow_hot hg=0 | 50.022 | 50.055 | met on the schematic |
| Stage 1 DAC, output PMOS source-drain voltage over its vdsat, high-gain range | at least 0.2 | 0.62078 | V | slow_hot hg=0 | 0.62078 | 0.91439 | met on the schematic |
| Stage 2 DAC, output PMOS source-drain voltage over its vdsat, high-gain range | at least 0.2 | 0.53194 | V | slow_hot hg=0 | 0.53194 | 0.86408 | met on the schematic |
| Stage 1 DAC, output current within 1 % of its settled value after a RANGE edge, both directions | at most 10 | 0.60359 | us | slow_hot hg=0 | 0.011632 | 0.60359 | met on the schematic |
| Stage 2 DAC, output current within 1 % of its settled value after a RANGE edge, both directions | at most 10 | 0.84871 | us | slow_hot hg=0 | 0.017391 | 0.84871 | met on the schematic |
| Least IREF pin voltage, both pins, both ranges | at least 0.8 | 0.82249 | V | slow_cold hg=0 | 0.82249 | 1.1922 | met on the schematic |
| Greatest IREF pin voltage, both pins, both ranges | at most 1.2 | 1.1967 | V | fast_hot hg=0 | 0.82688 | 1.1967 | met on the schematic |
| RF voltage at the top of Lload1 over the one at the top of Lload2, worst from 130 to 150 GHz | at most 10 | 8.0149 | % | slow_cold hg=0 | 5.7721 | 8.0149 | met on the schematic |
| RF ring-down 1 ns after a current kick at each CB base and at stage 2's base, fast_cold, Lb at 1.2 times nominal | at most 1 | 0.0009698 | % | fast_cold hg=0 lb_scale=1.2 | 0.0009475 | 0.0009698 | met on the schematic |
| Least mu where \|S21\| is 0 dB or more, both ranges, Lb at plus or minus 20%, ground return as drawn and doubled | at least 1.1 | 1.0812 |  | fast_cold gnd_scale=2 hg=1 lb_scale=1.2 | 1.0812 | 1.1409 | missed on the schematic |
| Least mu-prime where \|S21\| is 0 dB or more, both ranges, Lb at plus or minus 20%, ground return as drawn and doubled | at least 1.1 | 1.3049 |  | fast_cold gnd_scale=2 hg=1 lb_scale=1.2 | 1.3049 | 2.5955 | met on the schematic |
| Stretch: spread of S21 from 130 to 150 GHz, high-gain range | at most 3 | 7.6424 | dB | slow_hot hg=1 | 5.8617 | 7.6424 | missed on the schematic (stretch) |
| Least mu from 1 to 300 GHz, ground return doubled, both ranges, Lb at plus or minus 20% | at least 1 | 1.0051 |  | fast_cold gnd_scale=2 hg=0 lb_scale=0.8 | 1.0051 | 1.0051 | met on the schematic |
| Least mu-prime from 1 to 300 GHz, ground return doubled, both ranges, Lb at plus or minus 20% | at least 1 | 1.0045 |  | tt gnd_scale=2 hg=0 lb_scale=0.8 | 1.0045 | 1.0045 | met on the schematic |
| Model noise figure at 140 GHz against the transistors' .noise, magnitude of the difference, both ranges | at most 0.1 | 0.004054 | dB | slow_hot hg=1 | 0.000536 | 0.004054 | met on the schematic |
| S21 at 140 GHz of the model on its committed figures table against the transistors, both ranges | at most 0.5 | 0.29572 | dB | slow_cold hg=0 | 0.038919 | 0.29572 | met on the schematic |
| Noise figure at 140 GHz of the model on its committed figures table against the transistors, both ranges | at most 0.1 | 0.057733 | dB | fast_cold hg=1 | 0.00222 | 0.057733 | met on the schematic |
| Stage 2 alone at its nominal Lb, least mu from 1 to 300 GHz, both ranges | at least 1 | -0.50449 |  | fast_cold hg=1 | -0.50449 | 1.0432 | missed on the schematic |
| Stage 2 alone at its nominal Lb, least mu-prime from 1 to 300 GHz, both ranges | at least 1 | 0.86009 |  | fast_cold hg=1 | 0.86009 | 1.0612 | missed on the schematic |
| Stage 2 alone at 1.2 times its Lb, lesser of mu and mu-prime from 1 to 300 GHz, both ranges | at least 1 | -0.5047 |  | fast_cold hg=1 | -0.5047 | 1.0472 | missed on the schematic |
| Stage 2 alone at 1.6 times its Lb, least mu from 1 to 300 GHz, both ranges | at least 1 | -0.50512 |  | fast_cold hg=1 | -0.50512 | 1.0432 | missed on the schematic |
| Stage 2 alone at 1.6 times its Lb, least mu-prime from 1 to 300 GHz, both ranges | at least 1 | 0.8137 |  | fast_cold hg=1 | 0.8137 | 1.0612 | missed on the schematic |
| Stage 1 alone at its nominal Lb, least mu from 1 to 300 GHz, both ranges | at least 1 | 0.8482 |  | fast_cold hg=1 | 0.8482 | 1.0394 | missed on the schematic |
| Stage 1 alone at its nominal Lb, least mu-prime from 1 to 300 GHz, both ranges | at least 1 | -0.23982 |  | fast_cold hg=1 | -0.23982 | 1.0617 | missed on the schematic |
| Stage 1 alone at 1.2 times its Lb, lesser of mu and mu-prime from 1 to 300 GHz, both ranges | at least 1 | -0.25564 |  | fast_cold hg=1 | -0.25564 | 1.0394 | missed on the schematic |
| Stage 1 alone at 1.6 times its Lb, least mu from 1 to 300 GHz, both ranges | at least 1 | 0.79068 |  | fast_cold hg=1 | 0.79068 | 1.0394 | missed on the schematic |
| Stage 1 alone at 1.6 times its Lb, least mu-prime from 1 to 300 GHz, both ranges | at least 1 | -0.22277 |  | fast_cold hg=1 | -0.22277 | 1.0617 | missed on the schematic |
| S21 at 140 GHz, high-gain range, 1 dB over the specification's limit | at least 14 | 13.642 | dB | slow_hot hg=1 | 13.642 | 30.799 | missed on the schematic |
| S21 at 140 GHz, high-gain range, Lb at 0.8 and 1.2 times | at least 13 | 13.574 | dB | slow_hot gnd_scale=1 hg=1 lb_scale=0.8 | 13.574 | 31.02 | met on the schematic |
| S11 at 140 GHz, high-gain range, 2 dB under the specification's limit | at most -10 | -10.854 | dB | fast_cold hg=1 | -16.236 | -10.854 | met on the schematic |
| S11 at 140 GHz, high-gain range, Lb at 0.8 and 1.2 times | at most -8 | -10.667 | dB | fast_cold gnd_scale=1 hg=1 lb_scale=1.2 | -16.306 | -10.667 | met on the schematic |
| Noise figure at 140 GHz, high-gain range, 0.5 dB under the specification's limit | at most 8.5 | 8.8954 | dB | slow_hot hg=1 | 4.292 | 8.8954 | missed on the schematic |
| S21 at 140 GHz, low-power range, 1.5 dB over the specification's limit | at least 10.5 | 11.095 | dB | slow_hot hg=0 | 11.095 | 28.126 | met on the schematic |
| Standard deviation of S21 at 140 GHz, high-gain range, fixed-seed mismatch, 0.1 dB under the specification's limit | at most 0.3 | 0.29003 | dB | fast_cold hg=1, sigma of 40 samples | 0.22676 | 0.29003 | met on the schematic |
| S21 at 140 GHz, high-gain range, on every one of the fixed-seed mismatch samples | at least 13 | 12.735 | dB | slow_hot hg=1 sample 27 | 12.735 | 31.06 | missed on the schematic |
| Change of S21 at 140 GHz from 1.9 to 2.1 V, high-gain range, at each corner's process and temperature | at most 0.2 | 0.67977 | dB | slow_hot hg=1 | 0.19514 | 0.67977 | missed on the schematic |

The same run's power bench gives the bias points below in the high-gain range
(volts; the collector-emitter voltage of the first CE and CB unit of stage 1,
the DAC output that feeds the mirror reference, and the IREF1 pin).

| Corner | VCE of CE | VCE of CB | DAC output | IREF1 pin | Power (mW) |
|---|---|---|---|---|---|
| tt | 0.995 | 0.926 | 0.973 | 1.002 | 36.2 |
| slow_cold | 0.838 | 0.981 | 1.036 | 0.822 | 34.0 |
| slow_hot | 0.908 | 0.906 | 0.989 | 0.877 | 33.8 |
| fast_cold | 1.081 | 0.946 | 0.973 | 1.138 | 38.6 |
| fast_hot | 1.158 | 0.864 | 0.901 | 1.192 | 38.9 |

The CB-base divider sits at 0.98 of VCC, so at 1.9 V the CE and the CB share
the stack (about 0.9 V each at slow_hot), and stage 2 runs at 2.1 mA a unit
against stage 1's 1.5 mA (`bias_dac` with `units` 7 and 5). The margin targets
(S21 of 14 dB, noise figure of 8.5 dB, sigma of 0.3 dB, S21 within 0.2 dB from
1.9 to 2.1 V, each stage stable alone) are project rows; those still unmet are
in `signoff/pending` with the attempts, and `doc/notes/margin_front.md` gives
the fronts that bound them. Neither stage is stable alone at fast_cold
(stage 1: mu 0.848, mu-prime -0.240; stage 2: mu -0.504, mu-prime 0.860),
while the macro is.

`make mismatch MISMATCH_JOBS=8` on the same fresh clone of commit ab5eefd
(200 samples of seed 7 at each corner, drawn leaves extracted) reads a sigma
of S21 of 0.239 dB at fast_cold (95 % interval 0.218 to 0.265 dB) and 0.248
dB at slow_hot (0.226 to 0.275 dB), against the 0.290 and 0.270 dB of the
s21_sigma row's 40 samples; 3 of its 200 samples at slow_hot read under 13 dB
(least 12.92 dB). The datasheet gives every corner.

`doc/crossings.md` gives copies of the sign-off run's decks with the npn13G2
junction capacitances 2 % up and down and with the kit's excess phase on, at
the five corners, on the fresh clone of commit 3e92987, before the RF path
was drawn; they were not rerun on the present circuit. With the
capacitances 2 % up, S21 at slow_hot reads 12.92 dB (12.83 dB at 0.8 times
Lb) and the noise figure 9.02 dB, both past the specification's limits; they
stand in `signoff/pending` (s21_margin, nf_margin). With the excess phase on,
mu and mu-prime hold 1.004 at every corner: the RC that now damps stage 2's
CB-base bus removed the negative output resistance near 290 GHz that it
showed at fast_cold before (mu 0.909, mu-prime -0.764).

## Pins

| Pin | Kind | Level | Function |
|---|---|---|---|
| RFIN | RF input | DC ground through the input stub | 50 ohm, 12 fF pad |
| RFOUT | RF output | DC ground through the output stub | 50 ohm, 12 fF pad |
| VCC | supply | 1.9 to 2.1 V | every block |
| GND | ground | 0 V | one substrate ground; every block's ground pin is named `vss`, because ngspice joins any node named `gnd` to node 0 |
| IREF1, IREF2 | reference current, out of the macro | 0.82 V (slow_cold) to 1.20 V (fast_hot) | 50 uA for each stage, sourced by the DAC's diode-connected PMOS reference from VCC; your circuit sinks it to ground and must hold 50 uA from 0.82 to 1.20 V at the pin |
| RANGE | static control | VCC CMOS | 1 selects high gain, 0 low power |

## Blocks

| Block | File | Contents |
|---|---|---|
| hbt_array | `spice/hbt_array.sp`, drawn | four CE and four CB npn13G2 (Nx=1, 1.5 mA each in stage 1 and 2.1 mA in stage 2) with the mirror reference at the row's centre (CE CE REF CE CE), each CB above its CE; CE bases on a TopMetal1 bus fed at the centre, CB bases on one fed from both ends |
| emitter_net | `spice/emitter_net.sp`, drawn | one CE pair's R_E of 16.5 ohm (rppd) and its 11 um cap_rfcmim bypass |
| base_cap | `spice/base_cap.sp`, drawn | half of C_B: two 10 um cap_rfcmim plates, each with its own feed; a stage has one each side of its row |
| mirror | `spice/mirror.sp`, drawn | R_B with its four copies in the reference's base path (N = 4) in one common-centroid row, and the reference's own R_E of 33 ohm |
| coupling_cap | `spice/coupling_cap.sp`, drawn | Cc, one 3.9 um cap_cmim (about 23 fF) with short stubs to its two edges |
| lb_damp | `spice/lb_damp.sp`, drawn | one rppd of about 66 ohm, laid across each of stage 1's Lb lines to damp a resonance near 300 GHz |
| rf_pad | `spice/rf_pad.sp`, drawn | a ground-signal-ground pad, metal only; its extraction (8.05 fF) and a top-up make the 12 fF of the specification in match_in and match_out |
| dc_block_in, dc_block_out | `spice/dc_block_in.sp`, `spice/dc_block_out.sp`, drawn | the input network's 6.5 um cap_cmim and the output network's 17.8 um cap_rfcmim |
| load_decap, res_plates, vcc_branch | `spice/load_decap.sp`, `spice/res_plates.sp`, `spice/vcc_branch.sp`, drawn | a load top's damped 2 pF, its three series-resonant plates round the load stub's end, and the stage's own VCC branch (a 3 ohm rsil) |
| cb_divider, mirror_decap | `spice/cb_divider.sp`, `spice/mirror_decap.sp`, drawn | a stage's CB-base divider at 0.98 of VCC (two rhigh) and its mirror node's 1 pF |
| bus_damp, deq | `spice/bus_damp.sp`, `spice/deq.sp`, drawn | stage 2's CB-base bus damping (5 ohm rppd and 50 fF), and the 3.2 kohm de-Q rppd across Lload2 |
| cascode_core | `spice/cascode_core.sp` | one stage from the leaves above, with a lumped line of its drawn length for every wire between them (input feed, bus halves, Lb lines and fork bars, emitter drops, join bars and feeds, the load top's feeds, the ibias wire and the divider's strap) and a via-stack inductance for each ground return |
| bus_damp_feed | `spice/bus_damp_feed.sp` | a bus_damp with its 4 um feed and via stack at each end of stage 2's CB-base bus, which removes the output's negative resistance near 290 GHz with the kit's excess phase on; the leaf is drawn, but not yet placed at the bus's ends |
| bias_dac | `spice/bias_dac.sp` | sg13_hv PMOS mirror, units times 0.3 mA out of 50 uA in the high-gain range (5 for stage 1, 7 for stage 2) and half of it in the low-power range, thick-oxide RANGE buffer |
| lumped_l | `spice/lumped_l.sp` | inductor with Q stated at 140 GHz and a loss that follows the square root of frequency (R-L ladder) |
| lumped_line | `spice/lumped_line.sp` | microstrip as eight pi sections, with its length, impedance and Q |
| match_in, match_out | `spice/match_in.sp`, `spice/match_out.sp` | pads with their top-up, drawn feeds, stubs, the output series line and the DC blocks |
| input_stage | `spice/input_stage.sp` | section 1, from RFIN to stage 2's base: match_in, stage 1 with its bias_dac, 12 um Lb lines and an lb_damp across each, Lload1 (90 um, not drawn yet), and coupling_cap with its drawn feeds |
| output_stage | `spice/output_stage.sp` | section 2, from stage 2's base to RFOUT: stage 2 with its bias_dac, 5 um Lb lines and a bus_damp at each end of its CB-base bus, the 32.5 um out feed, Lload2 (118 um in three drawn stretches) with the 3.2 kohm de-Q resistor across most of it, and match_out |
| invar_dband | `spice/invar_dband.sp` | the macro: input_stage and output_stage joined at stage 2's base, where the real-number model cascades them |
| stage, core, load_top, rf_path | `spice/stage.sp`, `spice/core.sp`, `spice/load_top.sp`, `spice/rf_path.sp` | the drawn placements' connectivity, for their LVS only: the same leaves joined by plain nets |

`layout/core.tcl` draws the core's leaves and their placement in Magic (`make
layout`), from the kit's npn13G2 cells and its rppd, cap_rfcmim and cap_cmim
generators: each stage (cells stage1 and stage2) has its row, a base_cap on
each side at the end of an Lb line, two emitter networks abutted under the row
with the mirror between them, and an input feed on TopMetal2 up the axis;
stage 1 also has an lb_damp beside each fork bar, wired back to the bus end;
the cell core stacks stage 2 above stage 1 with Cc between them.
`layout/ports.tcl`, `layout/supply.tcl` and `layout/bias.tcl` draw the RF
path's leaves (the pads, the DC blocks, the load top's decoupling, resonant
plates and VCC branch, the CB-base divider, the mirror node decoupling,
bus_damp and the de-Q resistor), and `layout/rf_path.tcl` places them with
the core in the top cell rf_path: RFIN at the bottom edge, RFOUT at the top,
the input stub, Lload2 and the output stub to the right on TopMetal2 over a
Metal1 ground plane at 50 ohm (`doc/notes/line_width.md`), stage 2's load top
(cell load_top) at Lload2's end, and each stage's divider and mirror
decoupling on the left, where the bias DACs will stand. Every script writes
each drawn wire's length to `build/layout/wires.txt`, and `make layout` stops
(`tools/wires.tcl`) when the schematic carries another length;
`layout/pad_cap.tcl` stops it when the drawn pad extracts more than 12 fF or
the schematic's top-up does not make 12 fF with it.
`signoff/invar_dband_core.toml` holds every leaf, the core, load_top and
rf_path to DRC and LVS (the LVS of a placement cannot see lb_damp or the de-Q
resistor, whose two ends are one net there: `doc/notes/lb_damp_lvs.md`; the
pad alone, metal only, is refused by signoff's LVS and stands in
`signoff/pending`), and each leaf to one row. Planted slips in the scripts
(`tests/faults/reference_pads_loop.patch`, `tests/faults/rfin_pad_shorted.patch`)
must fail LVS. In the macro's configuration every bench simulates the
leaves' extracted netlists (capacitance only), joined by the drawn wires as
lumped lines. Not drawn yet: Lload1 and stage 1's load top (no room in the
present floorplan, `doc/notes/rf_path_top_cell.md`; the schematic gives stage
1 stage 2's drawn load top), bus_damp's placement at stage 2's bus ends, the
bias DACs, and the macro's top cell with its VCC joins and pins.
`doc/datasheet/core_layout.png` shows the core and its leaves, and
`doc/datasheet/rf_path_layout.png` the RF path.

![Drawn core: stage 1, Cc and stage 2, with the leaves](doc/datasheet/core_layout.png)

![Drawn RF path: pads, networks, stubs and stage 2's load top round the core](doc/datasheet/rf_path_layout.png)

## Getting started

You need ngspice 45, Magic, KLayout's Python module (`$PYTHON_EXE`), Tcl with
tcllib, Python 3 with venv, Icarus Verilog and Verilator (the model's tests),
gnuplot (the plots), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only the last line of a
`signoff run`, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that
everything that failed is on the list in `signoff/pending`.

Run the main bench, the whole macro in transient at the typical corner:

    make tone

Every bench simulates the drawn leaves' extraction, so each bench target
draws them into `build/layout/` first when they are missing. After you change
`layout/`, draw them again with `make layout`.

Run the tests:

    make test

| Target | What it does |
|---|---|
| `make test` | Tcl tests of the extraction, the benches' measurements, the models and the layout's node-capacitance reader, then the scikit-rf cross-check |
| `make layout` | draws the leaves into `build/layout/`, which the bench targets do first when it lacks them |
| `make tone`, `make sp`, `make noise`, `make power`, `make p1db` | one bench at the typical corner |
| `make kick` | the kick bench at fast_cold, both ranges |
| `make lb-sweep` | the Lb sweep of each stage alone at fast_cold and slow_hot in both ranges, plotted to `doc/lb_sweep.png` (stage 2) and `doc/lb_sweep_input.png` (stage 1; needs gnuplot-nox) |
| `make signoff` | `signoff run signoff/invar_dband.toml`, every row at every corner |
| `make model-test` | the real-number model's testbench, planted slips in copies of the model, and its lint |
| `make model-figures` | the model's figures table, `model/invar_dband_figures.svh`, from the model bench's runs in `RUN` (default `build/signoff/invar_dband`) and `CORNERS_RUN` (default `build/signoff/invar_dband_model_corners`) |
| `make datasheet` | the datasheet's curves in `doc/datasheet/` from the sign-off run in `RUN`, labelled `LABEL` |
| `make s2p` | a Touchstone file for each corner and range in `build/s2p/` |
| `make mismatch` | the sigma of S21 at 140 GHz at each corner over 200 samples of another draw (seed 7), with its 95 % interval, in `build/mismatch/s21_sigma.txt`; `MISMATCH_SAMPLES=10` makes a short run, `MISMATCH_CORNERS` picks corners, `MISMATCH_JOBS` sets the cores |

`make mismatch` takes the sigma that signoff prints for the s21_sigma row in
the run's `spec/values.csv`, the sample standard deviation, and
`tools/sigma_interval.tcl` adds the chi-square interval for a standard
deviation with n - 1 degrees of freedom, with the quantiles by the
Wilson-Hilferty approximation (within 0.01 % of the exact interval at 200
samples, and 0.5 % at 10). The tool fails when the run holds another sample
count than the one asked, misses a corner, or has a line it cannot read.

CI (`.ci/run`) runs `make test`, `make layout`, and then `signoff run` on each
configuration in `signoff/`, printing each one's `spec/table.md`: the macro's
(`invar_dband.toml`), the drawn core's (`invar_dband_core.toml`), the
crossing corners' (`invar_dband_crossings.toml`) and the model corners'
(`invar_dband_model_corners.toml`: the real-number model against the
transistors at the supply and temperature ends). All but the core's
configuration include the same cells and benches from
`signoff/common/invar_dband_blocks.toml`, and the crossing and model corners
configurations share the corners ss_cold_high and ff_hot_low from
`signoff/common/invar_dband_end_corners.toml`; neither file is a
configuration itself.

## Benches

Each bench is a plain ngspice deck in `benches/` that includes the macro and
drives it as a chip would: 50 ohm ports, each IREF pin's 50 uA sunk to ground
by a current source with its compliance, RANGE at hg times VCC through 100 ohm, and VCC through 1 nH and
0.5 ohm of wiring. Before its figures, every deck that runs an operating point
checks the supply current and each CE unit's collector-emitter voltage against
a window stated near its top, and stops with an error outside it, so that a
macro left unbiased never passes a row (`doc/notes/bench_bias_window.md`).

| Bench | Analysis | Figures |
|---|---|---|
| sp | `.sp` from 1 to 300 GHz, Touchstone through `tools/sparam.tcl` | s21_db, s11_db, s22_db, mag_db, mu_min, mu_prime_min, mu_inband_min, mu_prime_inband_min, peak_ghz, band_low_ghz, band_high_ghz, s21_spread_db |
| noise | `.noise` at 140 GHz, source through 50 ohm at 290 K; shares by `tools/noise_shares.tcl` | nf_db and each stage's share |
| tone | transient, -40 dBm at 140 GHz | gain_db |
| p1db | transient, input power stepped in a search for the 1 dB point (`doc/notes/p1db_run_time.md`) | ip1db_dbm |
| power | transient power-up | pdc_mw, ripple_pct, bias voltages, the IREF1 pin's voltage |
| coupling | `.ac` current into the top of Lload2, 130 to 150 GHz | top_coupling_pct |
| kick | transient: a 0.5 mA, 3 ps current pulse into the CB-base side of each Lb and into stage 2's base, `tools/kick.tcl` | ring_pct, the RF residue 1 ns after each kick over its peak |
| lb_sweep | `.sp` of stage 2 alone, its Lb lines' length swept | MAG and least mu for each Lb (see `doc/lb_sweep.md`) |
| lb_sweep_input | `.sp` of stage 1 alone with its damping, its Lb lines' length swept | as lb_sweep |
| supply | `.op` and `.sp` at 140 GHz at 1.9 and 2.1 V | s21_low_db, s21_high_db, s21_supply_db |
| bias_dac | transient of the whole macro through a RANGE edge, each DAC loaded by its stage | each DAC's current in both ranges, the range ratio, the output devices' margin over vdsat, the settling time after the edge, the IREF pins' voltage in both ranges |
| model | command bench (`tools/model_bench.tcl`): `.sp` and `.noise` at 140 GHz of each section alone (section 2 from four sources, for its noise parameters), the model in Icarus on those figures and on the committed table, and the whole macro | s21_err_db, nf_err_db, s11_err_db, s22_err_db, idd_err_pct, table_s21_err_db, table_nf_err_db, and each figure of the macro and the model |

The project's own rows, beside the specification's, hold the in-band mu and
mu-prime at 1.1 or more (Lb at 0.8, 1.0 and 1.2 times, both ranges, ground
returns as planned and doubled), the locked stability limits with every ground
return doubled, the kick's ring-down under 1 % at fast_cold with Lb at 1.2
times, the coupling between the load tops, each stage alone against its Lb
(lb_sweep and lb_sweep_input), each DAC's current, range ratio, headroom and
settling and the IREF pins' level (bias_dac), the change of S21 over the
supply range (supply), and the margin targets (S21 of 14 dB, S11 of -10 dB,
noise figure of 8.5 dB, 10.5 dB in the low-power range, sigma of 0.3 dB,
S21 and S11 at 0.8 and 1.2 times Lb); a stretch row prints the spread of S21
from 130 to 150 GHz.

## S-parameter extraction

`tools/sparam.tcl` reads the Touchstone file that ngspice's `wrs2p` writes and
prints S21, S11 and S22 at 140 GHz, the least mu and mu-prime over a band and
over the points where |S21| is 0 dB or more, MAG, the peak of S21 with its
3 dB edges, and the spread of S21 from 130 to 150 GHz. Its tcltest tests cover
a thru, resistive pads with exact S-parameters, swapped ports, the least value
at the first and at the last point of the band and of the in-band points,
band edges and spreads with known answers, and garbled or truncated files,
which must fail. A file without a peak that falls 3 dB on both sides needs
`--band no`. scikit-rf reads the same files. It has no mu function, so
`tests/test_sparam_skrf.py` computes mu with the Edwards-Sinsky formula on
scikit-rf's parsed S-matrices, compares it with the Tcl values, checks at every
point that mu above 1 agrees with scikit-rf's K above 1 and |delta| below 1,
and compares MAG with scikit-rf's `max_gain`.

## Real-number model

`model/invar_dband.sv` models the macro at 140 GHz for system simulations,
with the RANGE pin and the corner as a parameter. It cascades the two
sections' S-parameters and adds section 2's noise by Friis, at the source
that section 1 presents and with section 1's available gain. Its figures come
from `model/invar_dband_figures.svh`, which `make model-figures` writes from
the model bench's runs in two runs: the sign-off configuration's (`RUN`) and
the model corners configuration's (`CORNERS_RUN`). The table holds thirteen
corners, each in both ranges: the five sign-off corners, and the eight ends
of supply and temperature that those leave out (tt_cold_low, tt_hot_low,
tt_cold_high, tt_hot_high, ss_cold_high, ss_hot_high, ff_cold_low and
ff_hot_low; `doc/datasheet.md` gives each one's process, supply and
temperature). At those eight the model on the committed table reads S21 at
140 GHz within 0.175 dB of the transistors (ff_cold_low, low power), and the transistors
read 14.32 to 30.60 dB in the high-gain range and 11.54 to 27.91 dB in the
low-power range over them (`signoff sim
signoff/invar_dband_model_corners.toml model` at the eight corners, both
ranges, 2026-12-24, on the circuit of commit ab5eefd, unchanged since, the
drawn leaves extracted). `doc/datasheet.md` describes its ports, and
`tests/invar_dband_tb.sv` is its self-checking testbench.

## Planted faults

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/lb2_decimal_slip.patch` | stage 2's Lb lines typed 50 um instead of 5 um | mu |
| `tests/faults/dac_reference_copied.patch` | the DAC's reference diode sized as an output unit, which cuts both stages' bias to a third | s21_hg |
| `tests/faults/reference_pads_loop.patch` (core configuration) | the loop that draws hbt_array's via pads runs over the mirror reference's column too | LVS of hbt_array |
| `tests/faults/rfin_pad_shorted.patch` (core configuration) | the RFIN pad's feed drawn up to the core's in pin, over dc_block_in, so that the pad (grounded by the stub) lands on stage 1's input | LVS of rf_path |

## Open items

`signoff/pending` lists every row not met yet with its best figure, and every
part of the specification not built yet: the parts of the RF path not drawn
yet (Lload1 and stage 1's load top, bus_damp's placement, the bias DACs, the
macro's top cell), the core's current densities, the in-band mu margin, each
stage alone at fast_cold, the margin targets not reached, the mismatch
sample under 13 dB, the planted Lb slip that the mu row no longer catches,
rf_pad's LVS (a tool limit), and the runs outside CI that miss: the junction
capacitances 2 % up at slow_hot and the excess phase on at fast_cold (runs
of the circuit before the RF path was drawn).
`doc/crossings.md` gives the runs at the crossings of the corners, and
`signoff/invar_dband_crossings.toml` holds the specification's S-parameter,
noise and stability rows at those four crossings in CI.
Design failures met on the way are in `doc/notes/`, and
`doc/design_review.rst` keeps the review findings with the run that covers
each.
