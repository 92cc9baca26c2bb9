# Kick bench on a copy made to oscillate

The kick_ringdown row must miss on a circuit that oscillates. To show this, the
project (commit fad636c with the kick bench added, uncommitted) was copied
outside the repository, and only stage 2's base inductance (`xlb2` in
`spice/invar_dband.sp`) was raised there. No file of the copy is kept. Every
figure below is from the schematic at fast_cold, without mismatch samples
(`--samples 0`).

## Where stage 2 alone loses mu

The lb_sweep bench on the project itself
(`signoff sim signoff/invar_dband.toml lb_sweep --corner fast_cold --at hg=1 --samples 0 --out build/kick/lb`)
gives a least mu from 1 to 300 GHz of -1.34 to -1.38 for every Lb factor,
set near 51 GHz by the emitter bypass (see
lb_sweep_fast_cold_stability.md). The base resonator's dip was read
separately, by `tools/sparam.tcl --from 100e9 --to 300e9` on the same run's
Touchstone files:

| Lb of stage 2 | Least mu, 100 to 300 GHz | Least mu-prime, 100 to 300 GHz |
|---|---|---|
| 2.9 pH (nominal) | 1.012 at 160 GHz | 1.049 |
| 3.48 pH | 0.9996 at 160 GHz | 0.998 |
| 5.8 pH | 0.946 at 161 GHz | 0.716 |
| 8.7 pH | 0.873 at 163 GHz | 0.211 |

Stage 2 alone therefore passes below mu of 1 between 1.0 and 1.2 times the
nominal Lb.

## Kick and sp benches on the copy

Each line is one value of `xlb2` in the copy. The kick row's own conditions
(`lb_scale = 1.2`) apply, so the simulated Lb is 1.2 times the value written.
The kick runs were
`signoff sim signoff/invar_dband.toml kick --corner fast_cold --samples 0 -j 2`
(both ranges) or with `--at hg=1` (high-gain range alone). The macro's mu
comes from the sp bench at fast_cold, `hg = 1`, `lb_scale = 1.2`. The kick
figures of the first line are the project's own run (`--out build/kick/k`);
every other figure is from the copy.

| xlb2 | Simulated Lb | Macro mu, mu-prime (hg = 1) | ring_pct, hg = 0 | ring_pct, hg = 1 |
|---|---|---|---|---|
| 2.9 pH (project) | 3.48 pH | 1.0029, 1.0043 | 0.004688 | 0.004545 |
| 8.7 pH | 10.4 pH | 0.793, -0.417 | 0.004112 | 0.004013 |
| 14.5 pH | 17.4 pH | 0.259, -2.39 | 0.004052 | 0.004178 |
| 21.75 pH | 26.1 pH | -0.019, -2.34 | not run | 159.6 |
| 29 pH | 34.8 pH | 0.275, -2.36 | 99.54 | 100.6 |

At 26.1 pH the output after each kick grows by about 1.6 times in 1 ns, at
146 GHz. At 34.8 pH the macro settles into a limit cycle at 143 to 145 GHz,
0.25 V (`hg = 0`) and 0.35 V (`hg = 1`) in amplitude at RFOUT, from the first
kick on, so the later kicks meet a circuit that is already oscillating. The
row misses by a factor of about 100 in both cases.

The macro's mu row falls below 1 from 10.4 pH, while the macro with its 50 ohm
terminations still rings down within 1 ns up to 17.4 pH. A mu below 1 says
that some passive termination could make the amplifier oscillate, and the kick
judges the terminations of the bench, so the kick row does not replace the mu
rows. It covers what they cannot see, a loop inside the macro.

## Step size

With the step halved to 0.1 ps (copy with the nominal Lb, fast_cold,
`hg = 1`), ring_pct read 0.004573 against 0.004545 at 0.2 ps.

## Again on the redesigned macro

The kicks now go into bcb1 and bcb2, the CB-base side of each Lb, since cbt
(the C_B side) is close to an RF short in band. On the redesigned macro with
the drawn leaves extracted, a copy with stage 2's Lb typed as 33 pH instead of
3.3 pH (the planted fault tests/faults/lb2_decimal_slip.patch, applied to a
copy outside the repository) was run with
`signoff sim signoff/invar_dband.toml kick --corner fast_cold --samples 0`.
In the low-power range ring_pct read 100.3 % (0.27 V left at RFOUT 1 ns after
the last kick); in the high-gain range the transient stopped with "timestep
too small" at 3.2 ns, during the oscillation, so the row is not measured
there, which signoff counts as a miss. The project itself reads 0.0011 %.
