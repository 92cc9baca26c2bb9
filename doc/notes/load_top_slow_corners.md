# Load-top coupling at the slow corners

## Failure

With the coupling bench judging the worst point from 130 to 150 GHz, the
RF voltage at the top of Lload1 reached 12.49 % of the one at the top of
Lload2 at slow_cold in the low-power range, at 150 GHz (leaves extracted),
against the project's 10 %.

## Cause

The two series-resonant plates (8.7 and 9.3 um) beside the damped 2 pF sit
near 140 GHz at the typical cap corner. At the wcs corner their capacitance is
10 % higher and both resonate below 140 GHz, so at 150 GHz they are inductive
and the load top is no longer held at RF ground there.

## Fix

A third, smaller plate. Coupling bench, five corners, both ranges:

| Plates | Worst coupling | Where |
|---|---|---|
| 8.7 and 9.3 um | 12.49 % | slow_cold, low power |
| and 8.0 um | 8.61 % | slow_cold, low power |
| and 8.2 um (kept) | 7.34 % | slow_cold, low power |

The extra plate moved the interstage a little, and Lload1 was retuned with it
(see the note on S21's sigma with the drawn leaves). CI's run of commit
e15c9c4 reads 7.33 % worst.
