# Crossing corners

The five sign-off corners pair slow transistors with slow passives and fast
transistors with fast passives, at the supply and temperature that go with
them. The specification's ranges allow other pairings, and the kit's excess
phase of npn13G2 is off by default. Before the corners count as closed, each
bench's shortest case is run once at these crossings. This page gives those
runs and what missed there.

## What was run

Every figure in the first two tables is from one `signoff sim` run on
2026-12-22, on the circuit of commit 12f9579 (`spice/`, `benches/` and
`layout/` as in that commit), with `make layout` run first. The drawn leaves of
each cascode stage (`hbt_array`, `emitter_net`, `base_cap`) are the netlists
that signoff extracts from that GDS. The wires between them, Lb, Lload, Cc and
the matching networks are the lumped models of `cascode_core` and
`invar_dband`, and `bias_dac`, `lumped_l` and `lumped_line` are schematics. No
mismatch sample was run, and the ground return is as drawn (gnd_scale = 1).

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
`hbt_array` netlist with `sw_nqs=1` on all nine npn13G2 instances, given to the
cell as its `extracted` netlist in a scratch configuration. The parameter was
checked in the run's `cells.spice`. The same benches with the excess phase off
(the project's own configuration, extracted leaves) are given for comparison.
They ran sp, noise and coupling only.

Each corner ran these cases:

| Bench | Case |
|---|---|
| sp | hg = 1 and hg = 0, Lb nominal, and again at Lb 0.8 and 1.2 times nominal in both ranges |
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
limit of 42 mW is stated at the typical corner and is shown for reference.
Least mu and mu-prime are taken over both ranges, from 1 to 300 GHz; "in band"
takes the points where |S21| is 0 dB or more.

### S-parameters and noise

| Corner | S21 hg (dB) | S21 lp (dB) | S11 (dB) | mu | mu' | mu in band | mu' in band | mu, Lb 0.8 and 1.2 | mu', Lb 0.8 and 1.2 | NF (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| Limit | >= 13 | >= 9 | <= -8 | >= 1 | >= 1 | >= 1.1 | >= 1.1 | >= 1 | >= 1 | <= 9 |
| ss_bcs | 14.967 | 11.217 | -18.661 | 1.004 | 1.004 | 1.1886 | 2.2076 | 1.004 | 1.004 | **9.0108** |
| ff_wcs | 31.166 | 28.126 | -10.299 | 1.004 | 1.004 | **1.0621** | 1.2433 | **0.99284** | **0.48537** | 4.1222 |
| ff_hot_low | 27.42 | 22.903 | -11.707 | 1.004 | 1.004 | **1.0904** | 1.3952 | 1.004 | 1.004 | 5.9488 |
| ss_cold_high | 19.843 | 16.928 | -14.661 | 1.004 | 1.004 | **1.0991** | 1.6712 | 1.004 | 1.004 | 6.4581 |
| tt, excess phase on | 25.501 | 22.207 | -13.3 | 1.004 | 1.004 | **1.0879** | 1.4598 | 1.004 | 1.004 | 6.0052 |
| slow_cold, excess phase on | 21.329 | 18.74 | -13.681 | 1.004 | 1.004 | **1.0923** | 1.6084 | 1.004 | 1.004 | 6.3238 |
| slow_hot, excess phase on | 16.25 | 13.052 | -14.268 | 1.004 | 1.004 | 1.1135 | 2.1527 | 1.004 | 1.004 | 8.5553 |
| fast_cold, excess phase on | 33.106 | 29.526 | -8.3579 | **0.93094** | **-1.57** | **0.93094** | **-1.57** | **0.88099** | **-1.5968** | 4.3103 |
| fast_hot, excess phase on | 29.452 | 25.21 | -11.069 | **0.96057** | **-1.6099** | **0.96057** | **-1.6099** | **0.91456** | **-1.5944** | 5.8341 |
| tt, excess phase off | 23.569 | 20.076 | -14.027 | 1.004 | 1.004 | **1.0945** | 1.5338 | not run | not run | 6.1424 |
| slow_cold, excess phase off | 19.276 | 16.488 | -14.445 | 1.004 | 1.004 | **1.0999** | 1.7062 | not run | not run | 6.5216 |
| slow_hot, excess phase off | 13.903 | 10.51 | -14.935 | 1.004 | 1.004 | 1.126 | 2.3046 | not run | not run | 8.8907 |
| fast_cold, excess phase off | 31.576 | 27.802 | -9.0676 | 1.004 | 1.004 | **1.0673** | 1.2186 | not run | not run | 4.3665 |
| fast_hot, excess phase off | 27.695 | 23.169 | -11.626 | 1.004 | 1.004 | **1.0899** | 1.3841 | not run | not run | 5.9278 |

### Transient and coupling

| Corner | tone gain (dB) | power hg (mW) | ripple hg (%) | ripple lp (%) | ring_pct hg (%) | ring_pct lp (%) | top coupling (%) |
|---|---|---|---|---|---|---|---|
| Limit | >= 13 | <= 42 | <= 1 | <= 1 | <= 1 | <= 1 | <= 10 |
| ss_bcs | 14.934 | 28.372 | 0.08 | 0 | 0.0014 | 0.0014 | 5.533 |
| ff_wcs | 31.145 | 31.978 | 0.0002 | 0 | 0.0018 | 0.0019 | **11.668** |
| ff_hot_low | 27.404 | 28.892 | 0.0062 | 0 | 0.0012 | 0.0013 | 5.1252 |
| ss_cold_high | 19.816 | 31.559 | 0.0026 | 0 | 0.002 | 0.002 | **12.467** |
| tt, excess phase on | 25.466 | 30.175 | 0.0042 | 0 | 0.0014 | 0.0014 | 8.1849 |
| slow_cold, excess phase on | 21.299 | 28.29 | 0.0017 | 0 | 0.0018 | 0.0018 | **12.531** |
| slow_hot, excess phase on | 16.215 | 28.255 | 0.082 | 0 | 0.0021 | 0.0022 | 8.9083 |
| fast_cold, excess phase on | 33.1 | 32.112 | 0.0002 | 0 | 0.0063 | 0.00097 | 7.4069 |
| fast_hot, excess phase on | 29.434 | 32.429 | 0.003 | 0 | 0.0011 | 0.0011 | 5.1222 |

With the excess phase on, S21 at 140 GHz in the high-gain range rises by 1.5 dB
(fast_cold) to 2.3 dB (slow_hot), and the noise figure falls by 0.06 to 0.34
dB. With it off, the top coupling on the same circuit reads 8.0 % at tt, 12.4 %
at slow_cold (12.5 % in the low-power range), 8.8 % at slow_hot, 7.1 % at
fast_cold and 4.9 % at fast_hot. The low-power range draws 14.4 to 16.7 mW at
the nine corners, and its supply current is constant over the ripple window (1
to 1.5 us) to the last printed digit, so its ripple reads 0.

## Rerun on the newer circuit

Commit 200a004 added a third series-resonant plate at each load top and retuned
Lload1 after the runs above. The sp, noise and coupling cases were run again on
commit c86c2fb (its `spice/` and `benches/`; the Magic script already drew the
Cc leaf, which that circuit does not use), with the same corners and the same
patched hbt_array netlist made afresh from that tree's layout. Tone, power and
kick were run in the high-gain range only.

| Corner | S21 hg (dB) | S21 lp (dB) | S11 (dB) | mu | mu' | mu in band | mu' in band | mu, Lb 0.8 and 1.2 | mu', Lb 0.8 and 1.2 | NF (dB) | top coupling (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Limit | >= 13 | >= 9 | <= -8 | >= 1 | >= 1 | >= 1.1 | >= 1.1 | >= 1 | >= 1 | <= 9 | <= 10 |
| ss_bcs | 15.008 | 11.319 | -18.775 | 1.004 | 1.004 | 1.1623 | 2.1032 | 1.004 | 1.004 | 8.9861 | 4.5209 |
| ff_wcs | 31.081 | 28.114 | -10.509 | 1.004 | 1.004 | **1.06** | 1.2416 | **0.99327** | **0.52278** | 4.1171 | 6.9511 |
| ff_hot_low | 27.699 | 23.33 | -11.925 | 1.004 | 1.004 | **1.0853** | 1.3925 | 1.004 | 1.004 | 5.9311 | 4.251 |
| ss_cold_high | 19.769 | 16.88 | -14.84 | 1.004 | 1.004 | **1.0892** | 1.6165 | 1.004 | 1.004 | 6.4514 | 7.3227 |
| tt, excess phase on | 25.426 | 22.182 | -13.508 | 1.004 | 1.004 | **1.0793** | 1.4233 | 1.004 | 1.004 | 5.9986 | 6.6101 |
| slow_cold, excess phase on | 21.25 | 18.688 | -13.868 | 1.004 | 1.004 | **1.0862** | 1.6063 | 1.004 | 1.004 | 6.3184 | 7.3643 |
| slow_hot, excess phase on | 16.211 | 13.037 | -14.381 | 1.004 | 1.004 | 1.1009 | 2.049 | 1.004 | 1.004 | 8.5501 | 5.371 |
| fast_cold, excess phase on | 33.467 | 30.015 | -8.5708 | **0.93344** | **-1.5673** | **0.93344** | **-1.5673** | **0.88406** | **-1.5941** | 4.3012 | 6.1774 |
| fast_hot, excess phase on | 29.74 | 25.629 | -11.332 | **0.96191** | **-1.5952** | **0.96191** | **-1.5952** | **0.91613** | **-1.5925** | 5.8197 | 4.2466 |

| Corner | tone gain (dB) | power hg (mW) | ripple hg (%) | ring_pct hg (%) |
|---|---|---|---|---|
| Limit | >= 13 | <= 42 | <= 1 | <= 1 |
| ss_bcs | 14.975 | 28.372 | 0.08 | 0.0014 |
| ff_wcs | 31.058 | 31.978 | 0.0002 | 0.0019 |
| ff_hot_low | 27.677 | 28.892 | 0.0062 | 0.0013 |
| ss_cold_high | 19.741 | 31.559 | 0.0026 | 0.0021 |
| tt, excess phase on | 25.392 | 30.175 | 0.0042 | 0.0014 |
| slow_cold, excess phase on | 21.219 | 28.29 | 0.0017 | 0.0019 |
| slow_hot, excess phase on | 16.176 | 28.255 | 0.082 | 0.0022 |
| fast_cold, excess phase on | 33.456 | 32.112 | 0.0002 | 0.0099 |
| fast_hot, excess phase on | 29.717 | 32.429 | 0.003 | 0.0011 |

On this circuit the noise figure at ss_bcs is met, by 0.014 dB, and the top
coupling is met at every crossing. Tone gain, ripple and ring-down are met at
every corner, and the supply power is unchanged. The stability misses near 300
GHz and the in-band margin remain.

## What misses

The first four paragraphs below describe the runs of commit 12f9579.

**Noise figure at ss_bcs.** Slow transistors with best-case passives, at 85 C
and 1.9 V, give 9.01 dB against the limit of 9 dB. The nearest sign-off corner,
slow_hot, gives 8.89 dB. Stage 1 makes 73 % of the output noise there, against
72 % at slow_hot. The rerun above meets it, by 0.014 dB.

**Stability near 300 GHz.** At ff_wcs, high-gain range, Lb 1.2 times nominal,
mu falls to 0.993 and mu-prime to 0.485 at the top of the sweep (mu below 1
from 298 to 300 GHz). With the excess phase on, fast_cold fails at nominal Lb
in both ranges and fast_hot in the high-gain range. |S22| rises above 1 from
284 GHz at fast_cold (278 GHz with Lb 1.2 times nominal, peak 1.09) and from
290 GHz at fast_hot, so mu-prime goes negative (least -1.61). This is the
output resonance near 300 GHz of the open mu_ground item. These points still
have |S21| of 0 dB or more, so the in-band figures fail there too. The
specification's mu and mu-prime rows are judged at the sign-off corners, so
with the excess phase on they miss at fast_cold and fast_hot. The sweep stops
at 300 GHz, so the size of the region above it is not known from these runs.

**In-band stability margin.** The project's row asks for mu and mu-prime of 1.1
where |S21| is 0 dB or more. Mu misses at every corner except ss_bcs and
slow_hot, and it already misses at tt with the excess phase off (1.095). This
is the open mu_inband item, not a new one. The least crossing figure without
excess phase is 1.062, at ff_wcs.

**Top coupling at the cold corners.** ff_wcs and ss_cold_high give 11.7 % and
12.5 % against the project's 10 %, as slow_cold does at the sign-off corners.
The corners with worst-case passives at -20 C miss, whatever the transistors
and supply. The third load-top plate of commit 200a004 mends this, as the rerun
above shows.

The other figures are met at every crossing. S11 at fast_cold with the excess
phase on is the closest, at -8.36 dB against -8 dB (-8.09 dB with Lb 1.2 times
nominal, a case the S11 row does not judge).

## Not run

On the newer circuit, tone, power and kick ran in the high-gain range only. The
crossings ran no mismatch samples, no doubled ground return, no p1db or
lb_sweep bench, and tone and noise in the high-gain range only. The least mu
over Lb 0.8 and 1.2 times nominal was not run with the excess phase off at the
sign-off corners, which the sign-off run covers. Commit e15c9c4 (Lload1 at 87
um, Cc drawn as its own leaf) came after these runs and has not been run at the
crossings.
