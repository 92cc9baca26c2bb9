# The pair network's bypass resonates low

## Failure

With one emitter_net for each CE pair (R_E 16.5 ohm, rppd w 12 um; bypass
cap_rfcmim w 11, l 12, wfeed 6 um, the planned sizes), the row
emitter_resonance reads 107 GHz at slow_hot, 113 at tt and 119 at fast_cold,
against 112 to 168 GHz (`signoff run signoff/invar_dband_core.toml`,
2026-12-23, emitter_net extracted).

## Cause

The pair's plate is 132 um2, 1.6 times the 81 um2 of the former one-unit
network, with the feed inductance of a 6 um feed, so its series resonance
falls near 113 GHz; the slow cap corner adds capacitance.

## Fix

The plate went to w 11, l 11 um, chosen with the schematic: the row then
reads 114 to 126 GHz (114 at slow_hot; `signoff run
signoff/invar_dband_core.toml`, 2026-12-23). Against l 12 it also lowered the
noise figure at slow_hot and raised S11 at fast_cold less than a shorter plate
would (doc/notes/stage_placement.md). Under w 11 the nets' rings narrow so that
the mirror no longer fits between their R_E rings (0.18 um of Activ gap
against the deck's 0.21), and layout/core.tcl stops with an error.
