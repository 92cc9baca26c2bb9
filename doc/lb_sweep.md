# Base inductance sweep

## The bench

The base inductance Lb sets how much gain the base resonator of a cascode stage
adds, and how close the stage comes to oscillation. The lb_sweep bench
(`benches/lb_sweep.sp`) simulates stage 2 alone: `cascode_core` with its own
`bias_dac` (IREF 50 uA, RANGE at hg times VCC), Lb as a `lumped_l` of Q 20, and
the 218 um load stub, between 50 ohm ports at the CE base and at the
collector. It sweeps Lb over 0, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 2.0, 2.5 and
3.0 times the nominal value (times lb_scale), and writes one Touchstone file
for each. The zero point is simulated at 0.01 pH (see
notes/lb_sweep_zero_inductance.md).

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
and slow_hot. The base resonator's negative resistance grows with fT, so
fast_cold sets the bound.

![MAG and least mu against Lb](lb_sweep.png)

The figure and the table come from `make lb-sweep` on 2026-12-22, on the
schematic with seed 1, with the nominal Lb at 2.9 pH and the 218 um stub. The
last column is the least mu or mu-prime from 100 to 300 GHz, read from the
same files with `tclsh tools/sparam.tcl --from 100e9`, and separates the base
resonator's dip from the low-frequency ones.

| Corner | Range | MAG at 2.9 pH | mu_at_1p2_min | lb_limit_ph | 100 to 300 GHz, at 1.0 and 1.2 times Lb |
|---|---|---|---|---|---|
| fast_cold | hg = 1 | 23.21 dB | -1.364 | 0.01 | 1.012 and 0.998 |
| fast_cold | hg = 0 | 20.04 dB | 1.018 | 4.64 | 1.029 and 1.018 |
| slow_hot | hg = 1 | 9.20 dB | 1.049 | none to 8.7 | 1.172 and 1.171 |
| slow_hot | hg = 0 | 7.10 dB | 1.051 | none to 8.7 | 1.177 and 1.176 |

The nominal 2.9 pH does not meet the margin yet. At fast_cold in the high-gain
range the stage's input reflection rises above 1 near 45 GHz at every Lb, so
`lb_limit_ph` reads 0.01 there, and the base resonator's dip near 150 GHz
falls to 0.998 at 1.2 times Lb. In the low-power range at fast_cold the same
dip sets `mu_at_1p2_min` at 1.018 and reaches 1 at 1.6 times Lb. At slow_hot the least mu, 1.05 between 15
and 20 GHz, hardly moves with Lb, and the resonator's dip stays above 1.17.
notes/lb_sweep_fast_cold_stability.md gives the cause of each dip. These
figures describe one stage between 50 ohm ports, and the sp bench's mu and
mu_prime rows judge the macro with its matching networks.
