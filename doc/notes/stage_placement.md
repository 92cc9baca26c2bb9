# Drawing the stage's placement

## Failure

The redesign's review found that the stage as planned could not be drawn:
with C_B's feed at the centre of a 2 x 2 base_cap, the Lb wire alone came to
about 4.3 pH (more than stage 2's whole Lb of 3.3 pH), and at 4.3 and 4.5 pH
the macro read mu of -1.5 at fast_cold; four emitter_nets abutted below the
row left the outer units' feeds 18.8 um sideways, not the planned 16 um.

Once the placement was drawn (layout/core.tcl, cells stage1, stage2 and
core) and every wire between leaves carried at its drawn length, the first
tuning on the schematic with hbt_array extracted (scratch runs of
2026-12-23, `signoff sim ... sp` and `noise` with `--at` on a copy of the
tree) read:

- S21 at slow_hot 12.2 dB in the high-gain range (the limit is 13), with the
  response peaking near 149 GHz on the schematic and 130 to 139 GHz with the
  row extracted;
- noise figure at slow_hot 9.17 to 9.32 dB (limit 9) once the stage's input
  feed, 30 to 34 um of TopMetal1 up between the emitter networks, replaced
  the 11 um line of the input network;
- with stage 2's Lb lines at 11.6 um or more, least mu 0.92 to 0.998 near
  300 GHz at fast_cold, where |S22| rises above 1.

## Cause

- The placement moves inductance from lumped estimates into drawn lines:
  each stage's input now passes 32.64 um of line; stage 2's Lb lines set the
  output resonance near 300 GHz (the one of mu_ground), and stage 1's hardly
  matter (S21 moves 0.25 dB from 6 to 18 um).
- With the networks of a CE pair shared (one emitter_net for two units), the
  emitter branch changes: more feed and plate inductance, less bypass
  capacitance. The bypass sets the real part of stage 1's input impedance, and
  with it the trade between S11 at fast_cold and the noise figure at
  slow_hot: every bypass plate length and input stub swept (l 8 to 12 um,
  stub 70 to 90 um, DC block 5.5 to 7.2 um) lay on one front, from
  -6.1 dB with 8.90 dB to -9.4 dB with 8.99 dB.

## Fix

- C_B split in two halves (base_cap, two 10 um plates each, each with its
  own feed), one on each side of the row, fed by the bcb bus carried on
  outward as the Lb line.
- One emitter_net a CE pair (16.5 ohm and an 11 um square bypass), abutted
  under the row, so each pair's feed is 6.2 um after a 3.8 um drop and a
  2.9 um join.
- The input feed on TopMetal2 (4.5 um wide) rather than TopMetal1: its lower
  loss gave 0.05 dB of noise figure at slow_hot.
- Stage 1's Lb lines 36 um (from 12), with a 66 ohm resistor (lb_damp)
  across each: the longer lines gave back gain and noise figure at slow_hot,
  and the resistors, which load a 36 um line (j13 ohm at 140 GHz) far less at
  140 GHz than near 300 GHz, moved mu above 1 up to 450 GHz at tt, fast_cold
  and fast_hot with the ground returns as drawn and doubled (a scratch sp run
  from 1 to 450 GHz, high gain, Lb at 0.8, 1.0 and 1.2 times). The same
  resistor across stage 2's 5 um lines made it worse (0.989 near 293 GHz with
  the returns doubled), so stage 2 has none. Resistors across stage 1's 12 um
  lines (66 to 400 ohm) and stage 2's lines cut to 1 to 3 um did not hold
  the resonance; each placed it between 0.95 and 1.0 near 300 to 315 GHz.
- Retuned with the leaves extracted: Cc 3.9 um (23 fF), the interstage stub
  83 um, the output stub 155 um, the input stub 84 um and a 5.8 um DC block
  with no series line after it. The interstage stub trades S21 at slow_hot
  against the sigma of S21 at the fast corners: on one front, 0.4 dB of sigma
  at fast_cold went with 13.2 dB at slow_hot and 0.25 dB with 12.9 dB.
  The input stub trades S11 at fast_cold against the noise figure at
  slow_hot (-9.5 dB with 9.01 dB, -7.9 dB with 8.92 dB).
- `make layout` compares every drawn length in build/layout/wires.txt with
  the schematic's (tools/wires.tcl) and stops on a difference.

## Above 300 GHz

The mu rows stop at 300 GHz. A scratch copy of the sp bench swept to 450 GHz
(2026-12-23, the final circuit of this note, leaves extracted) read least mu
and mu-prime of 1.004 at 1 GHz, that is above 1 everywhere from 1 to 450 GHz,
in all 60 cases: the five sign-off corners, both ranges, Lb at 0.8, 1.0 and
1.2 times, ground returns as drawn and doubled. The same sweep of the
placement with 12 um undamped Lb lines in stage 1 had read 0.975 near 324 GHz
at fast_cold with the returns as drawn. No bench in CI covers 300 to 450 GHz;
the crossings were not swept there.
