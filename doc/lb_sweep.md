# Base inductance sweep

This page's tables and text are of the circuit before the RF path was drawn
(stage 1's Lb lines at 24 um, Lload1 83 um, Lload2 155 um, no out feed); they
were not rewritten for the present circuit. The benches now hold the drawn
circuit (stage 1's Lb lines at 12 um and Lload1 at 90 um; stage 2 with its out
feed, Lload2 in three stretches and the de-Q resistor). The two plots were
redrawn from the lb_sweep and lb_sweep_input runs of the sign-off run of
commit ab5eefd on a fresh clone (2026-12-24), and the stage-alone rows of the
present circuit stand in `signoff/pending` with that run's figures.


## The bench

The base inductance Lb sets how much gain the base resonator of a cascode stage
adds, and how close the stage comes to oscillation. The lb_sweep bench
(`benches/lb_sweep.sp`) simulates stage 2 alone: `cascode_core` with its own
`bias_dac` (IREF 50 uA, RANGE at hg times VCC), Lb as a `lumped_l` of Q 20, and
the 155 um load stub with its 3.2 kohm de-Q resistor across it, between 50 ohm
ports at the CE base and at the collector. `cascode_core` joins the drawn
leaves (`hbt_array`, `emitter_net`, `base_cap`, `mirror`) with lumped lines of
drawn length for the wires between them, so `signoff sim` extracts the leaves from the GDS that
`make layout` writes: run that first. The bench sweeps the Lb lines' length over 0,
0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 2.0, 2.5 and 3.0 times the nominal 5 um
(times lb_scale), and writes one Touchstone file for each. It reports Lb as the
two lines' inductance in parallel (0.2135 pH a um, by `spice/lumped_line.sp`'s
own formula at z0 64), which leaves out the bus, the fork bars and C_B's own
feeds. The zero point is simulated at 0.01 um (see
notes/lb_sweep_zero_inductance.md).

`tools/lb_sweep.tcl` reads the files and prints, for each point N, the MAG at
140 GHz (`mag_db_N`), the least mu and mu-prime from 1 to 300 GHz (`mu_min_N`,
`mu_prime_min_N`) and Lb (`lb_N_ph`). It then prints the nominal Lb
(`lb_chosen_ph`), the lesser of mu and mu-prime at 1.2 times nominal
(`mu_at_1p2_min`) and the smallest swept Lb at which either falls below 1
(`lb_limit_ph`). It stops with an error if a file is missing, or if the
bench's nominal Lb or stub length differs from stage 2's in
`spice/output_stage.sp`.

To redraw the figure below at fast_cold and slow_hot in both ranges, run
`make lb-sweep`. For one corner, run
`signoff sim signoff/invar_dband.toml lb_sweep --corner tt`.

## Choosing Lb

MAG rises with Lb, so you should choose the largest Lb that keeps mu and
mu-prime at 1.1 or more at 1.2 times that value, in both ranges, at fast_cold
and slow_hot. The stage alone must also keep mu and mu-prime at 1 or more up
to 1.5 times that value. The base resonator's negative resistance grows with
fT, so fast_cold sets the bound.

![MAG and least mu against Lb](lb_sweep.png)

The figure and the table come from the lb_sweep bench's runs in `signoff run
signoff/invar_dband.toml` on 2026-12-23, on a fresh clone of commit 3e92987
(the cases `make lb-sweep` runs: fast_cold and slow_hot, both ranges), with
seed 1, the nominal Lb lines at 5 um (1.07 pH as reported) and the 155 um
stub; the figure was drawn from that run by `tools/plot_lb_sweep.tcl`, and
its title names the run. The leaves were extracted by Magic (capacitance
only), and the wires between them are lumped lines of their drawn length.
Stage 2 runs at 2.1 mA a unit (its DAC at units 7), and each end of its
CB-base bus has its RC to ground (5 ohm and 50 fF, as in
`spice/output_stage.sp`).

| Corner | Range | MAG at 5 um | mu and mu-prime at nominal Lb | mu_at_1p2_min | mu and mu-prime at 1.6 times Lb | lb_limit_ph |
|---|---|---|---|---|---|---|
| fast_cold | hg = 1 | 17.45 dB | -0.369 (45 GHz) and 0.842 (204 GHz) | -0.369 | -0.370 and 0.752 | 0.002 |
| fast_cold | hg = 0 | 16.43 dB | 0.975 and 0.872 (202 GHz) | 0.838 | 0.950 and 0.773 | 0.427 |
| slow_hot | hg = 1 | 8.60 dB | 1.040 and 1.055 | 1.040 | 1.040 and 1.055 | none to 3.2 |
| slow_hot | hg = 0 | 7.51 dB | 1.041 and 1.057 | 1.041 | 1.041 and 1.057 | none to 3.2 |

Stage 2 alone does not meet the margin that the design review asks for
(*invar-dband design review*, Review of the first cut, finding 20): each stage
alone stable to at least 1.5 times Lb at fast_cold and slow_hot. At fast_cold,
high gain, it is not stable at any swept Lb: mu reads -0.369 near 45 GHz at
the nominal lines, the emitter bypass's dip of finding 20, which deepened from
0.631 when the stage's current rose from 1.5 to 2.1 mA a unit, and mu-prime
0.842 near 204 GHz. Before the CB-base bus was damped (commit a3747ea),
mu-prime read 0.388 at 300 GHz, where |S22| of the stage alone rose above 1;
the RC raised it to 0.842 and moved its least to 204 GHz, and left the
45 GHz dip as it was (note *Excess phase: negative output resistance near
290 GHz*). In the low-power range it holds only below 0.4 times Lb. At slow_hot the stage is
stable up to three times Lb in both ranges, with its least mu, 1.040 near
21 GHz, below 1.1 at every Lb. The macro with its matching networks and stage
1's damped Lb lines is stable: its mu rows, swept to 300 GHz in CI
(doc/notes/stage_placement.md gives one scratch run to 450 GHz on an earlier
circuit). notes/lb_sweep_fast_cold_stability.md and notes/margin_front.md
give what is known of each dip's cause and the attempts to remove it. These
figures describe one stage between 50 ohm ports, and the sp bench's mu and
mu_prime rows judge the macro with its matching networks.

## Stage 1 alone

The lb_sweep_input bench (`benches/lb_sweep_input.sp`) sweeps stage 1 alone
on the same factors and prints the same figures through the same tool, which
checks its nominal Lb and stub against `spice/input_stage.sp`. It holds
`cascode_core` with its own `bias_dac` (units 5), the 24 um Lb lines (5.12 pH
as reported) with an `lb_damp` and its drawn wire across each, swept with the
line, and the 83 um load stub, between 50 ohm ports at the CE base and at the
collector. Cc and its feeds are left out: they are the interstage's series
arm, nearly lossless, so they cannot change whether the stage is
unconditionally stable, and below 50 GHz the 23 fF would put over 130 ohm
in series with the output port. `make lb-sweep` draws it to the figure below; for one corner, run
`signoff sim signoff/invar_dband.toml lb_sweep_input --corner tt`.

![MAG and least mu against Lb, stage 1 alone](lb_sweep_input.png)

The table comes from the stage 1 half of `make lb-sweep`
(`signoff sim signoff/invar_dband.toml lb_sweep_input --corner
fast_cold,slow_hot --at hg=0,1 -j 2`) on 2026-12-23 at commit 13ec5ba, with
seed 1, the drawn leaves extracted by Magic (capacitance only) and the wires
between them lumped at their drawn length. The lb_sweep_input runs in `signoff
run signoff/invar_dband.toml` on a fresh clone of commit a3747ea gave the same
figures to the printed digit, and so did the runs of the fresh clone of
commit 3e92987 (stage 1 was not changed between them); the figure is drawn
from the 3e92987 run.

| Corner | Range | MAG at 24 um | mu and mu-prime at nominal Lb | mu_at_1p2_min | mu and mu-prime at 1.6 times Lb | lb_limit_ph |
|---|---|---|---|---|---|---|
| fast_cold | hg = 1 | 16.79 dB | 0.769 and 0.132 | 0.180 | 0.666 and 0.230 | 0.002 |
| fast_cold | hg = 0 | 15.22 dB | 0.834 and 0.317 | 0.325 | 0.735 and 0.324 | 2.05 |
| slow_hot | hg = 1 | 8.06 dB | 1.031 and 1.062 | 1.031 | 1.031 and 1.062 | none to 15.4 |
| slow_hot | hg = 0 | 6.01 dB | 1.032 and 1.059 | 1.032 | 1.032 and 1.059 | none to 15.4 |

Stage 1 alone misses the same margin as stage 2 at fast_cold: mu and
mu-prime fall to their least between 200 and 245 GHz, where the base
resonator is inductive and its lb_damp resistors take out only part of the
CB's negative resistance. Between 50 ohm ports |S11| and |S22| stay below 1,
so it is a source or load other than 50 ohm that would make the stage
oscillate. At slow_hot the stage is stable up to three times Lb, with its
least mu, 1.031 near 21 GHz, below 1.1 at every Lb. The note *Stage 1 alone
is not stable at fast_cold* gives the cause and the three attempts to damp
it, none of which the macro's S21 at slow_hot allowed.
