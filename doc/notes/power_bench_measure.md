# Power bench: measures evaluated twice

## Failure

The first power bench printed its figures and then `pdc_mw = failed` and
`ripple_pct = failed`, so the rows had no value.

## Cause

The deck had `.meas ... param=` lines and a control block with `run`. ngspice
evaluated the parameter measures once after the analysis and again with their
own text substituted, and the second pass failed.

## Fix

The bench measures in the control block (`meas`, then `let` and `print`), where
each figure is computed once.
