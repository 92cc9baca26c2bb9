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
                                                 │top1                         │top2
  VCC ──── own branch and RF decoupling in each core ──────────────────────────┘
  IREF1 ──[bias_dac]── ib1 ──► core 1 mirror      IREF2 ──[bias_dac]── ib2 ──► core 2 mirror
  RANGE ───────┴──────────────────────────────────────────────┘
```

## Results

The table below is `spec/table.md` from `signoff run signoff/invar_dband.toml`
on 2026-12-22, at the five corners of the specification (tt; ss at 1.9 V and
-20 C or 85 C; ff at 2.1 V and -20 C or 85 C). Every figure is from the
schematic: the core is not drawn yet, so no row has been run on an extracted
layout, and the model row waits for the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Tone gain at 140 GHz, high-gain range, whole macro in transient, typical corner | at least 13 | 26.673 | dB | tt hg=1 | 26.673 | 26.673 | met on the schematic |
| Tone gain at 140 GHz, high-gain range, whole macro in transient | at least 13 | 15.271 | dB | slow_hot hg=1 | 15.271 | 32.352 | met on the schematic |
| S21 at 140 GHz, high-gain range | at least 13 | 15.308 | dB | slow_hot hg=1 | 15.308 | 32.379 | met on the schematic |
| Noise figure at 140 GHz, high-gain range, from .noise | at most 9 | 8.9586 | dB | slow_hot hg=1 | 4.4661 | 8.9586 | met on the schematic |
| S11 at 140 GHz, high-gain range | at most -8 | -9.348 | dB | fast_cold hg=1 | -16.278 | -9.348 | met on the schematic |
| Least mu from 1 to 300 GHz, both ranges, Lb at plus or minus 20% | at least 1 | 1.0029 |  | fast_cold hg=0 lb_scale=0.8 | 1.0029 | 1.0029 | met on the schematic |
| Least mu-prime from 1 to 300 GHz, both ranges, Lb at plus or minus 20% | at least 1 | 1.0043 |  | fast_cold hg=0 lb_scale=0.8 | 1.0043 | 1.0043 | met on the schematic |
| S21 at 140 GHz, low-power range | at least 9 | 11.659 | dB | slow_hot hg=0 | 11.659 | 27.305 | met on the schematic |
| Standard deviation of S21 at 140 GHz, high-gain range, fixed-seed mismatch, no trim | at most 0.4 | 0.29981 | dB | tt hg=1, sigma of 40 samples | 0.29981 | 0.29981 | met on the schematic |
| DC power, high-gain range, typical corner, from transient | at most 42 | 30.183 | mW | tt hg=1 | 30.183 | 30.183 | met on the schematic |
| Supply-current ripple after power-up, peak to peak over mean: the bias loops settle without oscillation | at most 1 | 0.08216 | % | slow_hot hg=1 | 0 | 0.08216 | met on the schematic |
| Model S21 at 140 GHz against the transistors, magnitude of the difference | at most 0.5 |  | dB |  |  |  | not measured |
| Stretch: noise figure at 140 GHz, typical corner | at most 7.5 | 6.2513 | dB | tt hg=1 | 6.2513 | 6.2513 | met on the schematic (stretch) |
| Stretch: input 1 dB compression at 140 GHz, from transient, typical corner | at least -22 | -26.182 | dBm | tt hg=1 | -26.182 | -26.182 | missed on the schematic (stretch) |
| RF voltage at the top of Lload1 over the one at the top of Lload2, 140 GHz | at most 10 | 5.9085 | % | fast_cold hg=0 | 2.6844 | 5.9085 | met on the schematic |

The same run's power bench gives the bias points below, in the high-gain range
(volts; the collector-emitter voltage of the first CE and CB unit of each
stage, and the DAC output that feeds the mirror reference).

| Corner | VCE of CE | VCE of CB | DAC output | Power (mW) |
|---|---|---|---|---|
| tt | 0.876 | 1.044 | 0.973 | 30.2 |
| slow_cold | 0.715 | 1.104 | 1.036 | 28.3 |
| slow_hot | 0.765 | 1.047 | 0.989 | 28.3 |
| fast_cold | 0.966 | 1.061 | 0.973 | 32.1 |
| fast_hot | 1.039 | 0.981 | 0.901 | 32.4 |

The low-power range draws 14.4 to 16.7 mW.

## Pins

| Pin | Kind | Level | Function |
|---|---|---|---|
| RFIN | RF input | DC ground through the input stub | 50 ohm, 12 fF pad |
| RFOUT | RF output | DC ground through the output stub | 50 ohm, 12 fF pad |
| VCC | supply | 1.9 to 2.1 V | every block |
| GND | ground | 0 V | one substrate ground |
| IREF1, IREF2 | reference current | 0.8 to 1.2 V | 50 uA sunk by the chip for each stage |
| RANGE | static control | VCC CMOS | 1 selects high gain, 0 low power |

## Blocks

| Block | File | Contents |
|---|---|---|
| cascode_core | `spice/cascode_core.sp` | four CE and four CB npn13G2 (Nx=1, 1.5 mA each), R_E of 33 ohm with a 9 um cap_rfcmim bypass on every emitter, C_B of four 10 um cap_rfcmim, CB-base divider at 0.93 of VCC, mirror reference (N = 4) with four copies of R_B in its base path, own VCC branch, damped 2 pF and series-resonant decoupling at the load top |
| bias_dac | `spice/bias_dac.sp` | sg13_hv PMOS mirror, 1.5 mA out of 50 uA in the high-gain range and half of it in the low-power range, thick-oxide RANGE buffer |
| lumped_l | `spice/lumped_l.sp` | inductor with Q stated at 140 GHz and a loss that follows the square root of frequency (R-L ladder) |
| lumped_line | `spice/lumped_line.sp` | TopMetal2 microstrip as eight pi sections |
| match_in, match_out | `spice/match_in.sp`, `spice/match_out.sp` | pads, stubs, series lines and DC blocks |
| invar_dband | `spice/invar_dband.sp` | the macro: the blocks above, Lb1, Lb2, Lload1, Lload2 and Cc |

## Getting started

You need ngspice 45, Tcl with tcllib, Python 3 with venv, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only the last
line of a `signoff run`, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means
that everything that failed is on the list in `signoff/pending`.

Run the main bench, the whole macro in transient at the typical corner:

    make tone

Run the tests:

    make test

| Target | What it does |
|---|---|
| `make test` | Tcl tests of the extraction, the benches' measurements and the models, then the scikit-rf cross-check |
| `make tone`, `make sp`, `make noise`, `make power`, `make p1db` | one bench at the typical corner |
| `make lb-sweep` | the Lb sweep at fast_cold and slow_hot in both ranges, plotted to `doc/lb_sweep.png` (needs gnuplot-nox) |
| `make signoff` | `signoff run signoff/invar_dband.toml`, every row at every corner |

## Benches

Each bench is a plain ngspice deck in `benches/` that includes the macro and
drives it as a chip would: 50 ohm ports, IREF from current sources with their
compliance, RANGE at hg times VCC through 100 ohm, and VCC through 1 nH and
0.5 ohm of wiring.

| Bench | Analysis | Figures |
|---|---|---|
| sp | `.sp` from 1 to 300 GHz, Touchstone through `tools/sparam.tcl` | s21_db, s11_db, s22_db, mag_db, mu_min, mu_prime_min |
| noise | `.noise` at 140 GHz, source through 50 ohm at 290 K | nf_db and each stage's share |
| tone | transient, -40 dBm at 140 GHz | gain_db |
| p1db | transient, stepped input power | ip1db_dbm |
| power | transient power-up | pdc_mw, ripple_pct, bias voltages |
| coupling | `.ac` current into the top of Lload2 | top_coupling_pct |
| lb_sweep | `.sp` of stage 2 alone, Lb swept | MAG and least mu for each Lb (see `doc/lb_sweep.md`) |
| bias_dac | transient of the DAC alone | output currents and headroom |

## S-parameter extraction

`tools/sparam.tcl` reads the Touchstone file that ngspice's `wrs2p` writes and
prints S21, S11 and S22 at 140 GHz, the least mu and mu-prime over a band, and
MAG. Its tcltest tests cover a thru, resistive pads with exact S-parameters,
swapped ports, the least value at the first and at the last point, and garbled
or truncated files, which must fail. scikit-rf reads the same files. It has no
mu function, so `tests/test_sparam_skrf.py` computes mu with the Edwards-Sinsky
formula on scikit-rf's parsed S-matrices, compares it with the Tcl values, checks
at every point that mu above 1 agrees with scikit-rf's K above 1 and |delta|
below 1, and compares MAG with scikit-rf's `max_gain`.

## Open items

`signoff/pending` lists every row not met yet with its best figure, and every
part of the specification not built yet: the real-number model, the drawn core
and the planted faults that come with them. Design failures met on the way are
in `doc/notes/`, and `doc/design_review.rst` keeps the review findings with the
run that covers each.
