# The RF path drawn: what each drawn block cost, and the retune

The RF path's leaves (both pads, both DC blocks, each load top's decoupling,
resonant plates and VCC branch, the CB-base dividers, the mirror node
decouplings, stage 2's bus damping and the de-Q resistor) were drawn, and
the top cell rf_path placed them with the lines between them
(layout/rf_path.tcl). Each step below was simulated on scratch copies of the
working tree (`signoff sim signoff/invar_dband.toml sp noise --corner
slow_hot,fast_cold --samples 0 --at hg=1 --at lb_scale=1 --at gnd_scale=1`,
every drawn leaf extracted, capacitance only), unless a row names another
run. "Lock seeds" is the sigma of S21 at fast_cold over the 40 fixed-seed
samples of the s21_sigma row (`--samples 40`); "seed 7" is `--seed 7`, as
`make mismatch` draws.

## Before

| Step | S21, slow_hot | NF, slow_hot | S11, fast_cold | sigma, fast_cold | in-band mu, fast_cold |
|---|---|---|---|---|---|
| Landed circuit, core drawn (sign-off run of 3e92987) | 13.41 dB | 8.920 dB | -10.01 dB | 0.396 dB lock seeds, 0.289 dB on 200 of seed 7 | 1.074 |

## Failures met on the way

1. **dc_block_out's drawn parasitics.** With the ten leaves extracted and no
   feeds, S21 at tt read 19.9 dB and S22 -2.8 dB: the 17.8 um cap_rfcmim
   adds 3.3 fF at c2 and 6 fF at its far plate. Retuning the output network
   (Lload2 155 um, output line 84 um, stub 60 um in the lengths of the time)
   gave back 13.56 dB at slow_hot, with S11 at fast_cold -8.84 dB.
2. **The top cell's first feeds.** The first placement put the pads 37.5 um
   from their tees, a 32.5 um out feed 6 um wide (about 84 ohm) between c2
   and the output tee, and stage 2's three resonant plates on a 15 um spine,
   two of them 27.7 um from the load stub's end. With every feed in the
   schematic: S21 at slow_hot 8.51 dB, S11 at fast_cold -8.42 dB, NF at
   slow_hot 9.13 dB. Each feed alone, the others zero, at the output network
   of 1 (S21 at slow_hot 13.59 dB, S11 at fast_cold -8.35 dB with none):

   | Feed | S21, slow_hot | S11, fast_cold |
   |---|---|---|
   | out feed, 32.5 um at 84 ohm | 10.49 dB | -9.45 dB |
   | both pad feeds, 37.5 um | 13.55 dB | -6.82 dB |
   | plate feeds of 27.7 um against 7.5 um (Lload2 120 um, out feed on) | 11.82 against 12.82 dB | |

   Cause: the plates' series resonance (near 140 GHz with about 10 pH of
   their own) fell near 110 GHz with 8.6 pH of feed, so the load top stopped
   being an RF ground; the out feed's inductance moved stage 2's load; the
   pad's 12 fF, 37.5 um from the stub, turned the input match.
   Fix: res_plates redrawn round a 15 um junction square at the load stub's
   end, each plate's pin on one of its edges (7.5 um from its centre); the
   RFIN pad at its tee (12.5 um: half the line and the 5 um TopMetal2 space);
   the output network retuned. The input's retune is in
   `doc/notes/dc_block_in.md` (block 6.5 um, 11 um from the tee, stub 84 um,
   stage 1's Lb 12 um): S21 at slow_hot 13.38 dB, S11 at fast_cold -10.33 dB,
   NF at slow_hot 8.894 dB and at the ss_bcs crossing 8.985 dB.
3. **The de-Q resistor's narrow feed on the output tee.** The first drawing
   hung deq under Lload2 beside the load top, with its 2 um feed (about 110
   ohm) running back to the tee: S21 at slow_hot 12.36 dB against 13.38 dB
   with the narrow feed on the load top's side. Fix: deq stands on Lload2 just
   past dc_block_out, and its feed runs above the line to near the load top.
   The schematic first modelled both of its feeds as lines from t2 and top2;
   the review of this change found that the drawing taps Lload2 itself at
   20.7 um from the tee and 29.7 um before the load top, which moved S11 at
   fast_cold from -10.24 to -9.81 dB. Fix: Lload2 is three lumped lines
   between the two taps (load2_a, load2_b and load2_c in wires.txt).
4. **The out feed raised the sigma of S21 at fast_cold.** With the de-Q
   resistor's taps modelled, every retune of Lload1, Lload2, the output line
   and stub, stage 1's Lb (12, 18, 24 um) and the de-Q resistor (1.6 to 3.2
   kohm) read 0.54 to 0.76 dB on the lock seeds, and 0.452 dB on 100 samples
   of seed 7 (Lload1 92 um, Lload2 100 um, stub 70 um). Reruns of the lock
   seeds' decks with one mismatch library at a time set to its plain corner
   put all of it on the npn13G2 area mismatch (10 % a device): 0.559 dB with
   everything, 0.014 dB without the HBT's. With the out feed 15 um wide
   (about 52 ohm, its plane narrowed between stage 2's fork bars) the same
   circuit read 0.315 dB on 60 samples of seed 7 (Lload2 110 um) and 0.233 dB
   (Lload2 120 um). Fix: the out feed is drawn 15 um wide.

## After

The retune over Lload1 (89.5 to 94 um), Lload2 (110 to 120 um) and the
output stub (64 to 76 um), all with the 15 um out feed, on the lock seeds:

| Lload1 | Lload2 | Stub | sigma, lock seeds | S21, slow_hot | S11, fast_cold |
|---|---|---|---|---|---|
| 89.5 um | 115 um | 70 um | 0.396 dB | 13.83 dB | -10.42 dB |
| 92 um | 110 um | 70 um | 0.423 dB | 13.52 dB | -11.24 dB |
| 92 um | 115 um | 64 um | 0.426 dB | 13.48 dB | -11.34 dB |
| 92 um | 115 um | 70 um | 0.346 dB | 13.48 dB | -11.50 dB |
| 92 um | 115 um | 76 um | 0.283 dB | 13.43 dB | -11.62 dB |
| 92 um | 120 um | 70 um | 0.262 dB | 13.33 dB | -11.78 dB |
| 94 um | 115 um | 70 um | 0.389 dB | 13.19 dB | -12.62 dB |
| 90 um | 118 um | 72 um | 0.301 dB | 13.65 dB | -10.81 dB |

The last is taken (Lload1 90 um, Lload2 118 um in three stretches, output
line 78 um, stub 72 um). With the drawn lengths of that layout:

| Step | S21, slow_hot | NF, slow_hot | S11, fast_cold | sigma, fast_cold | in-band mu, fast_cold |
|---|---|---|---|---|---|
| Drawn RF path, scratch run of the working tree | 13.64 dB | 8.897 dB | -10.82 dB | 0.296 dB lock seeds | 1.083 |
| Drawn RF path, sign-off run of commit ab5eefd on a fresh clone | 13.64 dB | 8.895 dB | -10.85 dB | 0.290 dB lock seeds | 1.085 |

The noise figure at the ss_bcs crossing reads 8.982 dB in the scratch run and 8.981 dB in the sign-off run. The
sign-off run's other figures are in the README and the datasheet, and the 200-sample
figures of `make mismatch` in the datasheet.
