# Crossing corners

The five sign-off corners pair slow transistors with slow passives and fast
transistors with fast passives, at the supply and temperature that go with
them. The specification's ranges allow other pairings, and the kit's excess
phase of npn13G2 is off by default. Before the corners count as closed, each
bench's shortest case is run once at these crossings. This page gives those
runs on the final circuit and what missed there.

## What was run

Every figure on this page is from `signoff sim` runs on 2026-12-22, on a fresh
clone of commit e15c9c4 (Lload1 at 87 um, Cc drawn as the `coupling_cap` leaf,
third series-resonant plate at each load top), with `make layout` run first.
The four drawn leaves (`hbt_array`, `emitter_net` and `base_cap` of each
cascode stage, and `coupling_cap`) are the netlists that signoff extracts from
that GDS, capacitance only. The wires between them, Lb, Lload and the matching
networks are the lumped models of `cascode_core` and `invar_dband`, and
`bias_dac`, `lumped_l` and `lumped_line` are schematics. No mismatch sample was
run, and the ground returns are at their planned values (gnd_scale = 1).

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
configuration. The other three leaves were extracted as usual. The parameter
was checked in the run's `cells.spice` (nine instances).

Each of the nine corners ran these cases:

| Bench | Case |
|---|---|
| sp | hg = 1 and hg = 0, each at Lb 0.8, 1.0 and 1.2 times nominal |
| noise | hg = 1 |
| tone | hg = 1 |
| power | hg = 1 and hg = 0 |
| kick | hg = 1 and hg = 0, Lb 1.2 times nominal |
| coupling | hg = 1 and hg = 0 |

To repeat a run, copy the project's cells and benches into a scratch
configuration, add the corner, and run one bench, for example:

    signoff sim cross.toml noise --corner ss_bcs --samples 0 -j 1 --at hg=1 --at lb_scale=1

## Results

A figure in bold misses its limit. The limits are the specification's rows
(S21, S11, mu, mu-prime, noise figure, tone gain, power, ripple) and the
project's rows (mu and mu-prime in band, ring_pct, top coupling). The power
limit of 42 mW is stated at the typical corner and is shown for reference; the
low-power range has no power limit. Least mu and mu-prime are taken over both
ranges from 1 to 300 GHz, at nominal Lb in the columns "mu" and "mu'", and at
Lb 0.8 and 1.2 times nominal in the two columns after. "In band" takes the
points where |S21| is 0 dB or more, at nominal Lb. Top coupling is the greater
of the two ranges.

### S-parameters and noise

| Corner | S21 hg (dB) | S21 lp (dB) | S11 (dB) | mu | mu' | mu in band | mu' in band | mu, Lb 0.8 and 1.2 | mu', Lb 0.8 and 1.2 | NF (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | >= 13 | >= 9 | <= -8 | >= 1 | >= 1 | >= 1.1 | >= 1.1 | >= 1 | >= 1 | <= 9 |
| ss_bcs | 14.883 | 11.222 | -18.992 | 1.004 | 1.004 | 1.1623 | 2.1046 | 1.004 | 1.004 | 8.9862 |
| ff_wcs | 30.876 | 27.947 | -10.858 | 1.004 | 1.004 | **1.0599** | 1.2418 | **0.99003** | **-0.045** | 4.1146 |
| ff_hot_low | 27.628 | 23.369 | -12.311 | 1.004 | 1.004 | **1.0852** | 1.3928 | 1.004 | 1.004 | 5.9254 |
| ss_cold_high | 19.594 | 16.717 | -15.064 | 1.004 | 1.004 | **1.0891** | 1.6169 | 1.004 | 1.004 | 6.4514 |
| tt, excess phase on | 25.234 | 22.02 | -13.858 | 1.004 | 1.004 | **1.0821** | 1.4577 | 1.004 | 1.004 | 5.9965 |
| slow_cold, excess phase on | 21.077 | 18.528 | -14.076 | 1.004 | 1.004 | **1.0862** | 1.6067 | 1.004 | 1.004 | 6.3184 |
| slow_hot, excess phase on | 16.079 | 12.915 | -14.51 | 1.004 | 1.004 | 1.1008 | 2.0497 | 1.004 | 1.004 | 8.5543 |
| fast_cold, excess phase on | 33.466 | 30.114 | -8.9679 | **0.9279** | **-1.5633** | **0.9279** | **-1.5633** | **0.87708** | **-1.5906** | 4.2979 |
| fast_hot, excess phase on | 29.678 | 25.664 | -11.76 | **0.95852** | **-1.5963** | **0.95852** | **-1.5963** | **0.91197** | **-1.5892** | 5.8148 |
| tt, excess phase off | 23.321 | 19.907 | -14.525 | 1.004 | 1.004 | **1.0851** | 1.4917 | not run | not run | 6.1321 |
| slow_cold, excess phase off | 19.03 | 16.277 | -14.815 | 1.004 | 1.004 | **1.0936** | 1.7044 | not run | not run | 6.5157 |
| slow_hot, excess phase off | 13.727 | 10.362 | -15.155 | 1.004 | 1.004 | 1.1122 | 2.1885 | not run | not run | 8.8914 |
| fast_cold, excess phase off | 31.97 | 28.436 | -9.5636 | 1.004 | 1.004 | **1.0671** | 1.2175 | not run | not run | 4.3516 |
| fast_hot, excess phase off | 27.947 | 23.674 | -12.215 | 1.004 | 1.004 | **1.0848** | 1.3817 | not run | not run | 5.9046 |

The rows with the excess phase off are the project's own configuration on the
same clone. With the excess phase on, S21 at 140 GHz in the high-gain range
rises by 1.5 dB (fast_cold) to 2.4 dB (slow_hot), and the noise figure falls by
0.05 to 0.34 dB.

### Transient and coupling

| Corner | tone gain (dB) | power hg (mW) | power lp (mW) | ripple hg (%) | ripple lp (%) | ring_pct hg (%) | ring_pct lp (%) | top coupling (%) |
|---|---|---|---|---|---|---|---|---|
| Limit | >= 13 | <= 42 |  | <= 1 | <= 1 | <= 1 | <= 1 | <= 10 |
| ss_bcs | 14.85 | 28.372 | 14.571 | 0.08 | 0 | 0.0014 | 0.0015 | 4.5132 |
| ff_wcs | 30.852 | 31.978 | 16.324 | 0.0002 | 0 | 0.0019 | 0.0019 | 6.9371 |
| ff_hot_low | 27.605 | 28.892 | 14.831 | 0.0062 | 0 | 0.0013 | 0.0013 | 4.2386 |
| ss_cold_high | 19.567 | 31.559 | 16.117 | 0.0026 | 0 | 0.0021 | 0.0021 | 7.3103 |
| tt, excess phase on | 25.2 | 30.175 | 15.442 | 0.0042 | 0 | 0.0014 | 0.0014 | 6.598 |
| slow_cold, excess phase on | 21.046 | 28.29 | 14.413 | 0.0017 | 0 | 0.0019 | 0.0019 | 7.3525 |
| slow_hot, excess phase on | 16.044 | 28.255 | 14.446 | 0.082 | 0 | 0.0022 | 0.0023 | 5.3588 |
| fast_cold, excess phase on | 33.452 | 32.112 | 16.445 | 0.0002 | 0 | 0.0021 | 0.001 | 6.199 |
| fast_hot, excess phase on | 29.653 | 32.429 | 16.66 | 0.003 | 0 | 0.0011 | 0.0012 | 4.2364 |

The low-power range has no power limit and draws 14.4 to 16.7 mW. Its supply
current is the same at the window's greatest and least points to the printed
digit, so its ripple reads 0. Tone gain, ripple, ring-down and top coupling are
met at every corner.

## What misses

**Stability near 300 GHz at ff_wcs.** Fast transistors with worst-case
passives, at -20 C and 2.1 V, in the high-gain range with Lb at 1.2 times
nominal, give a least mu of 0.990 (below 1 from 296 to 300 GHz) and a least
mu-prime of -0.045 at 300 GHz, where |S22| reaches 1.000. At nominal Lb and at
0.8 times nominal, and in the low-power range, mu stays at 1.004. This is the
output resonance near 300 GHz of the open mu_ground item, and the sweep stops
at 300 GHz, so the size of the region above it is not known from these runs.

**Stability with the excess phase on.** At fast_cold, mu and mu-prime fall
below 1 at nominal Lb in both ranges: least mu 0.928 (high-gain range) and
mu-prime -1.56 (low-power range), both at 300 GHz. |S22| rises above 1 from 283
GHz in the low-power range and 285 GHz in the high-gain range, and with Lb at
1.2 times nominal from 272 GHz (peak 1.097), where mu falls to 0.877 and
mu-prime to -1.59. At fast_hot the high-gain range fails: mu 0.959 and mu-prime
-1.60 at nominal Lb, with |S22| above 1 from 288 GHz, and 0.912 and -1.59 with
Lb at 1.2 times nominal (|S22| above 1 from 277 GHz). The low-power range at
fast_hot holds 1.004. These points still have |S21| of 0 dB or more, so the
in-band figures fail there too. The specification's mu and mu-prime rows are
judged at the sign-off corners, so with the excess phase on they miss at
fast_cold and fast_hot.

**In-band stability margin.** The project's row asks for mu and mu-prime of 1.1
where |S21| is 0 dB or more. Mu misses at ff_wcs (1.060), ff_hot_low (1.085),
ss_cold_high (1.089), and with the excess phase on at tt (1.082) and slow_cold
(1.086), all in the high-gain range. The low-power range misses too at ff_wcs
(1.072), ff_hot_low (1.094) and tt with the excess phase on (1.0995). slow_hot
with the excess phase on meets it by 0.0008, and ss_bcs gives 1.162. Mu-prime
in band is 1.21 or more wherever mu is above 1. This is the open mu_inband
item, not a new one. With the excess phase off, on the same clone, it misses at
tt (1.085) and fast_cold (1.067) as well.

The noise figure at ss_bcs is met, by 0.014 dB (8.986 dB against 9 dB; stage 1
makes 73 % of the output noise there). The top coupling is met at every corner;
the greatest is 7.35 %, at slow_cold with the excess phase on. Earlier runs on
older commits showed the top coupling miss at the cold corners with worst-case
passives (up to 12.5 % on commit 12f9579) mended by the third load-top plate
(commit c86c2fb). S11 at fast_cold with the excess phase on is the closest of
the other figures, at -8.97 dB against -8 dB.

## Not run

The crossings ran no mismatch samples, no doubled ground return, no p1db or
lb_sweep bench, and tone and noise in the high-gain range only. The rows with
the excess phase off ran sp at nominal Lb and noise only; the sign-off run
covers the rest there.
