# Crossing corners

The five sign-off corners pair slow transistors with slow passives and fast
transistors with fast passives, at the supply and temperature that go with
them. The specification's ranges allow other pairings, and the kit's excess
phase of npn13G2 is off by default. Before the corners count as closed, each
bench's shortest case is run once at these crossings. This page gives those
runs on the drawn placement and what missed there, and the present circuit's
runs against a small model error and with the excess phase on. The earlier runs, on commit
e15c9c4 before the placement was drawn, are in this file's history.

## Model error and excess phase on the present circuit

These runs check that the figures hold against a small error of the
npn13G2 model and with the kit's excess phase on, at the five sign-off
corners. They are copies of the sp and noise decks that `signoff run
signoff/invar_dband.toml` wrote on a fresh clone of commit 3e92987 (the
circuit of the present commit, with stage 2's CB-base bus damped; drawn
leaves extracted, capacitance only,
wires lumped at their drawn length, gnd_scale 1, no mismatch sample), each
edited in one way and run by ngspice alone on 2026-12-23, not through
signoff and not in CI:

- capacitances 2 % up or down: a `.param` line after the corner's HBT
  library scales `vbic_cje`, `vbic_cjc` and `vbic_cjcp` by 1.02 or 0.98
  on top of the corner's own factors;
- excess phase on: `sw_nqs=1` on the nine npn13G2 instances of the
  extracted `hbt_array` in the deck's `cells.spice`.

The unedited copies gave the sign-off run's figures to the printed digit
(the rows "as signed off"). S-parameters are read by `tools/sparam.tcl`,
the noise figure by the noise deck. Mu and mu-prime are the least from 1 to
300 GHz over the four sp cases (high gain at Lb 0.8, 1.0 and 1.2 times,
low power at nominal Lb); the in-band mu over the same cases. A figure in
bold misses the specification's limit (S21 13 dB, S11 -8 dB, S21 in the
low-power range 9 dB, noise figure 9 dB, mu and mu-prime 1).

| Corner | Case | S21 hg (dB), Lb 0.8, 1.0, 1.2 | S11 hg (dB), Lb 0.8, 1.0, 1.2 | S21 lp (dB) | NF (dB) | least mu, mu-prime | least in-band mu |
|---|---|---|---|---|---|---|---|
| tt | as signed off | 22.64, 22.86, 23.07 | -13.55, -13.24, -12.89 | 20.11 | 6.137 | 1.004, 1.004 | 1.096 |
| tt | capacitances 2 % up | 22.29, 22.49, 22.70 | -13.57, -13.26, -12.92 | 19.73 | 6.178 | 1.004, 1.004 | 1.093 |
| tt | capacitances 2 % down | 22.99, 23.21, 23.43 | -13.53, -13.22, -12.86 | 20.47 | 6.098 | 1.004, 1.004 | 1.094 |
| tt | excess phase on | 24.53, 24.75, 24.96 | -12.82, -12.49, -12.13 | 22.18 | 5.994 | 1.004, 1.004 | 1.088 |
| slow_cold | as signed off | 18.48, 18.63, 18.76 | -13.13, -12.88, -12.61 | 16.46 | 6.513 | 1.004, 1.004 | 1.097 |
| slow_cold | capacitances 2 % up | 18.04, 18.18, 18.31 | -13.10, -12.85, -12.58 | 16.00 | 6.572 | 1.004, 1.004 | 1.099 |
| slow_cold | capacitances 2 % down | 18.91, 19.07, 19.21 | -13.16, -12.91, -12.63 | 16.91 | 6.456 | 1.004, 1.004 | 1.100 |
| slow_cold | excess phase on | 20.47, 20.62, 20.76 | -12.44, -12.18, -11.90 | 18.64 | 6.306 | 1.004, 1.004 | 1.093 |
| slow_hot | as signed off | 13.31, 13.41, 13.49 | -13.64, -13.46, -13.26 | 10.79 | 8.920 | 1.004, 1.004 | 1.128 |
| slow_hot | capacitances 2 % up | **12.83**, **12.92**, **13.00** | -13.58, -13.40, -13.21 | 10.28 | **9.022** | 1.004, 1.004 | 1.131 |
| slow_hot | capacitances 2 % down | 13.79, 13.90, 13.99 | -13.70, -13.52, -13.32 | 11.30 | 8.822 | 1.004, 1.004 | 1.124 |
| slow_hot | excess phase on | 15.60, 15.71, 15.80 | -13.07, -12.87, -12.66 | 13.29 | 8.570 | 1.004, 1.004 | 1.113 |
| fast_cold | as signed off | 30.68, 31.02, 31.39 | -10.44, -10.01, -9.52 | 28.13 | 4.352 | 1.004, 1.004 | 1.074 |
| fast_cold | capacitances 2 % up | 30.57, 30.92, 31.29 | -10.55, -10.12, -9.62 | 28.06 | 4.368 | 1.004, 1.004 | 1.075 |
| fast_cold | capacitances 2 % down | 30.76, 31.11, 31.47 | -10.33, -9.91, -9.43 | 28.18 | 4.337 | 1.004, 1.004 | 1.074 |
| fast_cold | excess phase on | 32.19, 32.56, 32.95 | -9.60, -9.14, -8.62 | 29.79 | 4.295 | 1.004, 1.004 | 1.072 |
| fast_hot | as signed off | 27.03, 27.34, 27.66 | -12.65, -12.25, -11.79 | 23.85 | 5.925 | 1.004, 1.004 | 1.092 |
| fast_hot | capacitances 2 % up | 26.84, 27.14, 27.46 | -12.76, -12.36, -11.90 | 23.68 | 5.951 | 1.004, 1.004 | 1.093 |
| fast_hot | capacitances 2 % down | 27.20, 27.51, 27.83 | -12.54, -12.14, -11.68 | 24.00 | 5.899 | 1.004, 1.004 | 1.091 |
| fast_hot | excess phase on | 28.76, 29.09, 29.42 | -11.98, -11.54, -11.05 | 25.82 | 5.830 | 1.004, 1.004 | 1.088 |

With the capacitances 2 % up, S21 at slow_hot falls 0.49 dB, under the
specification's 13 dB at every swept Lb (12.999 dB at 1.2 times), and the
noise figure there rises 0.10 dB, over its 9 dB. With them 2 % down both move
the other way by about as much. S11 holds -8 dB in every case, at worst
-8.62 dB with the excess phase on at fast_cold and Lb at 1.2 times.

With the excess phase on, mu and mu-prime hold 1.004 at all five corners.
On the circuit before stage 2's CB-base bus was damped (the same copies of
the decks of commit 69ffdf4), the macro's output showed negative resistance
near 290 GHz at fast_cold: in the high-gain range mu read 0.909 and mu-prime
-0.764 at 289 GHz at nominal Lb (0.856 and -1.099 at 0.8 times, 0.951 and
-0.323 at 1.2 times), and in the low-power range 0.991 and 0.703. The RC
from each end of the bus to ground (note *Excess phase: negative output
resistance near 290 GHz*) removed it, and lifted the in-band mu with the
excess phase on at fast_hot from 1.043 to 1.088. The in-band mu stays under
the project's 1.1 at four corners with the excess phase on, as it does
without it (the open mu_inband item). The capacitance misses stand in
`signoff/pending` (s21_margin, nf_margin).

## What was run

Every figure from here to the end of the page is from `signoff sim` runs on
2026-12-23, on a fresh clone of commit 44eab5f, before the margin change (the
circuit then ran stage 2 at 1.5 mA a unit, the CB-base divider at 0.93 of
VCC and stage 1's Lb lines at 36 um; the stage placement was drawn in
`layout/core.tcl`, cells stage1, stage2 and core), with `make layout` run first. The six drawn leaves
(`hbt_array`, the two `base_cap` halves of C_B, one `emitter_net` per CE pair,
`mirror` and `lb_damp` in each stage, and `coupling_cap`) are the netlists that
signoff extracts from that GDS, capacitance only. The wires between the leaves
are lumped lines of their drawn length (stage 1's Lb lines 36 um with an
`lb_damp` resistor across each, stage 2's 5 um), and Lload, the matching
networks with their stubs and the ground returns are the lumped models of
`cascode_core` and `invar_dband`; `bias_dac`, `lumped_l` and `lumped_line` are
schematics. No mismatch sample was run, and the ground returns are at their
planned values (gnd_scale = 1).

The four crossing corners are below. MOS is the sg13_hv corner of the bias DAC,
HBT that of npn13G2.

| Corner | MOS | HBT | Resistors | Capacitors | VCC (V) | Temperature (C) |
|---|---|---|---|---|---|---|
| ss_bcs | ss | wcs | bcs | bcs | 1.9 | 85 |
| ff_wcs | ff | bcs | wcs | wcs | 2.1 | -20 |
| ff_hot_low | ff | bcs | bcs | bcs | 1.9 | 85 |
| ss_cold_high | ss | wcs | wcs | wcs | 2.1 | -20 |

The excess phase (`sw_nqs = 1`, a delay of 0.28 ps in the kit's npn13G2) was
run at each of the five sign-off corners of the limits file (tt, slow_cold,
slow_hot, fast_cold, fast_hot). It was set by a copy of the extracted
`hbt_array` netlist of this clone with `sw_nqs=1` on all nine npn13G2
instances, given to the cell as its `extracted` netlist in a scratch
configuration. The other five leaves were extracted as usual; none of them
holds an npn13G2, nor does any schematic cell or bench deck these runs use. The
parameter was checked in the run's `cells.spice`: nine npn13G2 instances, all
with `sw_nqs=1`, in the one `hbt_array` that each stage instantiates.

Each of the nine corners ran these cases:

| Bench | Case |
|---|---|
| sp | hg = 1 and hg = 0, each at Lb 0.8, 1.0 and 1.2 times nominal |
| noise | hg = 1 |
| tone | hg = 1 |
| power | hg = 1 and hg = 0 |
| kick | hg = 1 and hg = 0, Lb 1.2 times nominal |
| coupling | hg = 1 and hg = 0 |

The four crossings are the corners of `signoff/invar_dband_crossings.toml`,
which includes the same cells and benches as the macro's configuration
(`signoff/common/invar_dband_blocks.toml`). To repeat a run at a crossing, run
one bench of it, for example:

    signoff sim signoff/invar_dband_crossings.toml noise --corner ss_bcs --samples 0 -j 1 --at hg=1 --at lb_scale=1

The runs with the excess phase on need a scratch configuration that gives
`hbt_array` the edited netlist as its `extracted` one, as described above.

## Crossings in CI

CI runs `signoff run signoff/invar_dband_crossings.toml` on every landing. It
holds the specification's rows on S21 and S11 in the high-gain range, the
noise figure, mu and mu-prime from 1 to 300 GHz (both ranges, Lb at 0.8, 1.0
and 1.2 times nominal) and S21 in the low-power range, at the specification's
limits, and runs only the sp and noise benches that these rows use (28 runs,
about a minute on two cores with `-j 2`). The in-band mu, the transient
benches, the doubled ground return and the excess phase are not in it, and
the runs on this page still stand for them. The rows that miss there are
listed in `signoff/pending` under `invar_dband_crossings:spec:`.

`signoff run signoff/invar_dband_crossings.toml` on a fresh clone of commit
3e92987 (2026-12-23, drawn leaves extracted, the present circuit) signed off
(SIGNOFF PASS). Its figures, with the least in-band mu read from the same
runs' `tools/sparam.tcl` output (no row of this configuration judges it):

| Crossing | S21 hg (dB) | S21 lp (dB) | S11 hg (dB), Lb 0.8, 1.0, 1.2 | NF (dB) | least mu, mu-prime | least in-band mu, high gain | least in-band mu, low power |
|---|---|---|---|---|---|---|---|
| ss_bcs | 14.75 | 11.85 | -18.60, -18.27, -17.90 | 8.997 | 1.004, 1.004 | 1.188 | 1.264 |
| ff_wcs | 29.77 | 27.47 | -10.82, -10.56, -10.25 | 4.106 | 1.004, 1.004 | 1.065 | 1.074 |
| ff_hot_low | 27.09 | 23.59 | -12.69, -12.29, -11.83 | 5.939 | 1.004, 1.004 | 1.092 | 1.107 |
| ss_cold_high | 19.12 | 16.84 | -13.26, -13.01, -12.72 | 6.462 | 1.004, 1.004 | 1.097 | 1.120 |

The noise figure at ss_bcs is inside its 9 dB by 0.003 dB only. At ff_wcs the
in-band mu reads 1.065 near 99 GHz, on the lower skirt, where the open
mu_inband item falls at the sign-off corners. On commit a3747ea, before stage
2's CB-base bus was damped, it fell to 1.009 near 297 GHz with Lb at 0.8
times: the output resonance near 290 GHz that the excess phase pushed below 1
at fast_cold.

## Results

Every figure below is from the runs of 2026-12-23 on commit 44eab5f, with the
leaves extracted and the wires between them lumped lines of drawn length. A
figure in bold misses its limit. The limits are the specification's rows
(S21, S11, mu, mu-prime, noise figure, tone gain, power, ripple) and the
project's rows (mu and mu-prime in band, ring_pct, top coupling). The power
limit of 42 mW is stated at the typical corner and is shown for reference; the
low-power range has no power limit. Least mu and mu-prime are taken over both
ranges from 1 to 300 GHz, at nominal Lb in the columns "mu" and "mu'", and at
Lb 0.8 and 1.2 times nominal in the two columns after. "In band" takes the
points where |S21| is 0 dB or more, at nominal Lb, over both ranges. Top
coupling is the greater of the two ranges.

### S-parameters and noise

| Corner | S21 hg (dB) | S21 lp (dB) | S11 (dB) | mu | mu' | mu in band | mu' in band | mu, Lb 0.8 and 1.2 | mu', Lb 0.8 and 1.2 | NF (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | >= 13 | >= 9 | <= -8 | >= 1 | >= 1 | >= 1.1 | >= 1.1 | >= 1 | >= 1 | <= 9 |
| ss_bcs | 14.701 | 11.042 | -16.456 | 1.004 | 1.0042 | 1.1877 | 2.0962 | 1.004 | 1.0042 | **9.0328** |
| ff_wcs | 29.923 | 27.147 | -9.4272 | 1.004 | 1.0042 | **1.0657** | 1.282 | 1.004 | 1.0042 | 4.1019 |
| ff_hot_low | 27.065 | 22.819 | -10.686 | 1.004 | 1.0042 | **1.0963** | 1.4144 | 1.004 | 1.0042 | 5.9503 |
| ss_cold_high | 19.072 | 16.282 | -11.934 | 1.004 | 1.0042 | **1.098** | 1.6706 | 1.004 | 1.0042 | 6.4547 |
| tt, excess phase on | 24.75 | 21.652 | -11.149 | 1.004 | 1.0042 | **1.0889** | 1.4617 | 1.004 | 1.0042 | 5.9942 |
| slow_cold, excess phase on | 20.551 | 18.11 | -11.067 | 1.004 | 1.0042 | **1.0943** | 1.6469 | 1.004 | 1.0042 | 6.3188 |
| slow_hot, excess phase on | 15.666 | 12.584 | -11.829 | 1.004 | 1.0042 | 1.1126 | 2.1542 | 1.004 | 1.0042 | 8.6174 |
| fast_cold, excess phase on | 32.761 | 29.433 | **-7.5601** | 1.004 | 1.0042 | **1.0161** | 1.2063 | **0.98224** | **0.65159** | 4.2957 |
| fast_hot, excess phase on | 29.134 | 25.16 | -9.8698 | 1.004 | 1.0042 | **1.0808** | 1.3436 | 1.004 | 1.0042 | 5.8329 |
| tt, excess phase off | 22.837 | 19.518 | -11.945 | 1.004 | 1.0042 | **1.0965** | 1.5472 | not run | not run | 6.1358 |
| slow_cold, excess phase off | 18.523 | 15.855 | -11.778 | 1.004 | 1.0042 | **1.0988** | 1.7029 | not run | not run | 6.5241 |
| slow_hot, excess phase off | 13.302 | 9.9943 | -12.434 | 1.004 | 1.0042 | 1.1272 | 2.3488 | not run | not run | 8.9682 |
| fast_cold, excess phase off | 31.176 | 27.66 | -8.509 | 1.004 | 1.0042 | **1.0782** | 1.2476 | not run | not run | 4.3533 |
| fast_hot, excess phase off | 27.331 | 23.08 | -10.672 | 1.004 | 1.0042 | **1.0957** | 1.4042 | not run | not run | 5.9285 |

The rows with the excess phase off are the project's own configuration
(`signoff/invar_dband.toml`) on the same clone, sp at nominal Lb and noise. With
the excess phase on, S21 at 140 GHz in the high-gain range rises by 1.6 dB
(fast_cold) to 2.4 dB (slow_hot), the noise figure falls by 0.06 dB
(fast_cold) to 0.35 dB (slow_hot), and S11 rises by 0.6 to 0.95 dB.

### Transient and coupling

| Corner | tone gain (dB) | power hg (mW) | power lp (mW) | ripple hg (%) | ripple lp (%) | ring_pct hg (%) | ring_pct lp (%) | top coupling (%) |
|---|---|---|---|---|---|---|---|---|
| Limit | >= 13 | <= 42 |  | <= 1 | <= 1 | <= 1 | <= 1 | <= 10 |
| ss_bcs | 14.668 | 28.366 | 14.568 | 0.08 | 0 | 0.0013 | 0.0013 | 4.7253 |
| ff_wcs | 29.899 | 31.963 | 16.317 | 0.0002 | 0 | 0.0017 | 0.0017 | 7.1555 |
| ff_hot_low | 27.044 | 28.881 | 14.826 | 0.0062 | 0 | 0.0012 | 0.0012 | 4.475 |
| ss_cold_high | 19.045 | 31.549 | 16.112 | 0.0027 | 0 | 0.0019 | 0.0019 | 7.51 |
| tt, excess phase on | 24.717 | 30.165 | 15.438 | 0.0043 | 0 | 0.0013 | 0.0013 | 6.8231 |
| slow_cold, excess phase on | 20.521 | 28.281 | 14.409 | 0.0017 | 0 | 0.0017 | 0.0017 | 7.5595 |
| slow_hot, excess phase on | 15.632 | 28.248 | 14.442 | 0.082 | 0 | 0.002 | 0.002 | 5.5346 |
| fast_cold, excess phase on | 32.746 | 32.097 | 16.439 | 0.00013 | 0 | 0.00088 | 0.00088 | 6.3907 |
| fast_hot, excess phase on | 29.11 | 32.416 | 16.655 | 0.003 | 0 | 0.001 | 0.001 | 4.4848 |

The low-power range draws 14.4 to 16.7 mW. Its supply current is the same at
the window's greatest and least points to the printed digit, so its ripple
reads 0. Tone gain, ripple, ring-down and top coupling are met at every
corner; the greatest top coupling is 7.56 %, at slow_cold with the excess phase
on.

## What misses

**Noise figure at ss_bcs.** Slow transistors with best-case passives, at 85 C
and 1.9 V, give 9.033 dB against the 9 dB limit (stage 1 makes 74 % of the
output noise), and S21 there is 14.70 dB. The sign-off corner slow_hot, the
same transistors, supply and temperature with worst-case passives, reads
8.968 dB on this clone, so best-case passives cost the noise figure 0.065 dB
here. The noise figure at slow_hot is one of the figures of the
redesign_targets item (target 8.5 dB).

**S11 with the excess phase on at fast_cold.** S11 at 140 GHz in the high-gain
range reads -7.56 dB at nominal Lb against -8 dB (-8.51 dB with the excess
phase off), -8.40 dB with Lb at 0.8 times nominal and -6.63 dB at 1.2 times.
The specification judges S11 at the sign-off corners, so with the excess phase
on it misses at fast_cold.

**Stability near 285 GHz with the excess phase on at fast_cold.** In the
high-gain range with Lb at 0.8 times nominal, mu falls below 1 from 274 to
293 GHz (least 0.982 at 283 GHz) and mu-prime to 0.652 at 286 GHz. |S22| there
reaches 0.985 near 288 GHz and |S21| is about 7 dB, so the point is inside the
in-band window too. At nominal Lb and at 1.2 times nominal, and in the
low-power range, mu and mu-prime hold 1.004. This is the output resonance near
300 GHz of the mu_ground item. The specification's mu and mu-prime rows are
judged at the sign-off corners over Lb at plus or minus 20 %, so with the
excess phase on they miss at fast_cold. At fast_hot with the excess phase on,
mu and mu-prime now hold 1.004 in every case.

**In-band stability margin.** The project's row asks for mu and mu-prime of 1.1
where |S21| is 0 dB or more. Least in-band mu over the three Lb cases:

| Corner | High-gain range | Low-power range | Where (high-gain, nominal Lb) |
|---|---|---|---|
| ff_wcs | **1.066** | **1.077** | 100 GHz |
| ff_hot_low | **1.096** | 1.106 | 109 GHz |
| ss_cold_high | **1.098** | 1.123 | 107 GHz |
| tt, excess phase on | **1.089** | 1.107 | 106 GHz |
| slow_cold, excess phase on | **1.094** | 1.111 | 106 GHz |
| fast_cold, excess phase on | **0.982** | **1.043** | 279 GHz |
| fast_hot, excess phase on | **1.079** | **1.078** | 259 GHz |

ss_bcs (1.187) and slow_hot with the excess phase on (1.112) meet it. Away
from fast_cold and fast_hot the least point is the lower skirt near 105 GHz,
where the open mu_inband item already falls; with the excess phase on at the
fast corners it moves up, to 200 to 285 GHz. Mu-prime in band is
1.20 or more wherever mu is above 1. With the excess phase off, on the same
clone at nominal Lb, it misses at tt (1.097), slow_cold (1.099), fast_cold
(1.078) and fast_hot (1.096) as well.

ff_wcs no longer misses mu near 300 GHz: with the placement drawn it holds
1.004 at every Lb. The closest of the other figures are S11 at ff_wcs
(-9.43 dB against -8 dB) and S21 at ss_bcs (14.70 dB against 13 dB in the
high-gain range, 11.04 dB against 9 dB in the low-power range).

## Not run

The crossings ran no mismatch samples, no doubled ground return, no p1db or
lb_sweep bench, and tone and noise in the high-gain range only. The rows with
the excess phase off ran sp at nominal Lb and noise only; the sign-off run
covers the rest there.
