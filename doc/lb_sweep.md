# Base inductance sweep

## The bench

The base inductance Lb sets how much gain the base resonator of a cascode stage
adds, and how close the stage comes to oscillation. The lb_sweep bench
(`benches/lb_sweep.sp`) simulates stage 2 alone: `cascode_core` with its own
`bias_dac` (IREF 50 uA, RANGE at hg times VCC), Lb as a `lumped_l` of Q 20, and
the 155 um load stub with its 3.2 kohm de-Q resistor across it, between 50 ohm
ports at the CE base and at the collector. `cascode_core` joins the drawn
leaves (`hbt_array`, `emitter_net`, `base_cap`) with lumped lines for the
wires between them, so `signoff sim` extracts the leaves from the GDS that
`make layout` writes: run that first. The bench sweeps Lb over 0, 0.4, 0.6,
0.8, 1.0, 1.2, 1.4, 1.6, 2.0, 2.5 and 3.0 times the nominal value (times
lb_scale), and writes one Touchstone file for each. The zero point is
simulated at 0.01 pH (see notes/lb_sweep_zero_inductance.md).

`tools/lb_sweep.tcl` reads the files and prints, for each point N, the MAG at
140 GHz (`mag_db_N`), the least mu and mu-prime from 1 to 300 GHz (`mu_min_N`,
`mu_prime_min_N`) and Lb (`lb_N_ph`). It then prints the nominal Lb
(`lb_chosen_ph`), the lesser of mu and mu-prime at 1.2 times nominal
(`mu_at_1p2_min`) and the smallest swept Lb at which either falls below 1
(`lb_limit_ph`). It stops with an error if a file is missing, or if the
bench's nominal Lb or stub length differs from stage 2's in
`spice/invar_dband.sp`.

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

The figure and the table come from `make lb-sweep` on 2026-12-22, with seed
1, the nominal Lb at 3.3 pH and the 155 um stub; the figure's title names the
commit it was drawn at. The three leaves were extracted by Magic (capacitance
only), and everything else, including the wires between the leaves, is from
the schematic. The last two columns
are the least mu and mu-prime from 100 to 300 GHz, which you read from the
same files with
`tclsh tools/sparam.tcl --from 100e9 --band no FILE`. Give `--band no`:
without it the tool also works out the band figures, and stops with an error
on a file whose S21 has no peak with 3 dB edges inside the sweep, which a
stage between 50 ohm ports need not have.

| Corner | Range | MAG at 3.3 pH | mu_at_1p2_min | lb_limit_ph | mu, 100 to 300 GHz, at 1.0 and 1.2 times Lb | mu-prime, 100 to 300 GHz, at 1.0 and 1.2 times Lb |
|---|---|---|---|---|---|---|
| fast_cold | hg = 1 | 18.96 dB | -1.026 | 0.01 | 0.867 and 0.827 | -0.867 and -1.026 |
| fast_cold | hg = 0 | 17.22 dB | -0.794 | 0.01 | 0.913 and 0.883 | -0.562 and -0.794 |
| slow_hot | hg = 1 | 9.06 dB | 1.039 | none to 9.9 | 1.148 and 1.138 | 1.416 and 1.409 |
| slow_hot | hg = 0 | 7.06 dB | 1.042 | none to 9.9 | 1.171 and 1.164 | 1.446 and 1.441 |

The nominal 3.3 pH does not meet the margin that the design review asks for
(*invar-dband design review*, Review of the first cut, finding 20): each stage
alone stable to at least 1.5 times Lb, 4.95 pH here, at fast_cold and slow_hot.
At fast_cold stage 2 is not stable at any swept Lb in either range, so
`lb_limit_ph` reads 0.01. In the high-gain range |S11| rises to 1.013 near
40 GHz at every Lb, and mu reads -0.725 at 38 GHz at the nominal Lb. In the
low-power range the same dip leaves mu at 0.995 to 0.998 near 36 GHz. Above
100 GHz mu and mu-prime stay at 1 or more only at 0.01 pH. At 1.32 pH, 0.4
times Lb, the least mu-prime there is already 0.44 in the high-gain range and
0.75 in the low-power range. At the nominal Lb mu and mu-prime fall below 1
from 162 GHz (164 GHz at low power), and |S22| rises above 1 from 254 GHz
(263 GHz), so mu-prime ends at -0.87 (-0.56) at 300 GHz. The least values
sit at the last point of the sweep, so the bench does not show how far they
fall above 300 GHz.
At slow_hot the stage is stable up to 9.9 pH, three times Lb, in both ranges,
but its least mu, 1.039 near 22 GHz at high gain and 1.042 near 21 GHz at low
power, stays below 1.1 at every Lb. Above 100 GHz it stays at 1.138 or more up
to 1.2 times Lb. notes/lb_sweep_fast_cold_stability.md gives what is known of
each dip's cause. These figures describe one stage between 50 ohm ports, and
the sp bench's mu and mu_prime rows judge the macro with its matching networks.
