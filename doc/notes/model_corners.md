# Real-number model: no figures at the supply and temperature ends

## Failure

The specification asks the model's S21 at 140 GHz within 0.5 dB of the
transistors' at every corner. The model's figures table held the five
sign-off corners alone, so at any other corner the model stopped at time 0
("no figures for corner ..."). The supply runs from 1.9 to 2.1 V and the
temperature from -20 to 85 C, and eight corners of that range were left
without a figure: typical transistors and passives at both supply ends and
both temperature ends, ss (all wcs) at 2.1 V and ff (all bcs) at 1.9 V, each
at both temperatures.

The configuration `signoff/invar_dband_model_corners.toml` was added first,
with the row model_table_s21 (the model on its committed table against the
transistors, both ranges) at those eight corners. `signoff sim
signoff/invar_dband_model_corners.toml model` at the eight corners, both
ranges, on the circuit of commit ab5eefd (run of 2026-12-24, the drawn leaves
extracted) left the row not measured in 16 of 16 runs: the bench printed no
table figure because the model refused each corner. In the same runs the
model on the figures of the bench's own section runs read within 0.175 dB of
the transistors (row model_s21), so the model's structure held there; only
the table lacked the lines. The nearest sign-off corner of the same process
was no stand-in: at tt_hot_low in the low-power range the transistors read
17.27 dB against the model's tt line, 20.24 dB.

## Cause

`tools/model_figures.tcl` built the table from one sign-off run, whose
configuration has the five corners alone, and the model rows were judged at
those five. The crossing configuration runs no model bench, so no run asked
the model for another corner.

## Fix

`make model-figures` now reads the model bench's runs of two configurations,
the sign-off configuration's five corners and the model corners
configuration's eight, and the table holds 26 lines, the five sign-off
corners first. The model and its cascade are unchanged. The ten lines of the
sign-off corners came out identical to the table they replace (the circuit is
that of commit ab5eefd). On the new table, the same eight-corner run reads
model_table_s21 at 0.175 dB at worst (ff_cold_low, low power), and the
sign-off configuration's model rows read as before: 0.185 dB of S21 and
0.0041 dB of noise figure at worst (fast_cold low power, slow_hot high gain).
