# Benches: an unbiased macro passes rows

## Failure

The benches judged their rows on whatever operating point ngspice found. A
macro with an IREF pin left open still met the kick's ring-down, the load-top
coupling and the supply ripple rows, because an idle stage neither rings nor
ripples, and a stage biased at a third of its current still reads as stable.
At tt and fast_cold ngspice reaches the operating point only by dynamic gmin
stepping, after the HBT model's temperature limiting has received a NaN, so a
wrong point would have passed unseen.

## Cause

No bench checked its own bias.

## Fix

Each deck that runs an operating point (sp, noise, coupling, tone, kick, p1db,
power, lb_sweep, and the decks that `tools/model_bench.tcl` writes) checks the
supply current and the collector-emitter voltage of each of the eight CE units
(m1 to m4 against e1 to e4 of each stage) before its figures. Outside its
window it prints `error:` and quits with exit code 1, so that signoff voids
the run. The transient benches check the first point of the transient, which
is the operating point, and the power bench checks the end of its power-up.
The window is stated once near the top of each deck.

| Decks | Supply, high gain (mA) | Supply, low power (mA) | CE VCE (V) |
|---|---|---|---|
| noise, coupling, tone, kick, p1db, power, supply, bias_dac | 14 to 24 | 7 to 12 | 0.5 to 1.3 |
| model bench (macro) | 11 to 24 | 5.5 to 12 | 0.5 to 1.3 |
| sp | 3.5 to 24 | 1.75 to 12 | 0.5 to 1.3 |
| lb_sweep, model bench (one section) | 5.5 to 12 | 2.75 to 6 | 0.5 to 1.3 |
| lb_sweep_input (stage 1 alone) | 5.5 to 10 | 2.75 to 5 | 0.5 to 1.3 |

The sp deck's floor lies under a third of the bias. signoff counts a stopped
run as a crash, and a crash catches no planted fault, so the DAC fault
(`tests/faults/dac_reference_copied.patch`, which cuts both stages to a third)
must reach the gain rows and fail them on its figures. A macro with one
stage unbiased passes the sp deck's floor, and its run then fails in
`tools/sparam.tcl`, which finds no point where |S21| reaches 0 dB (IREF1 left
open, tt, both ranges).

## Figures

The windows come from the operating points below, from `signoff sim
signoff/invar_dband.toml sp --corner tt,slow_cold,slow_hot,fast_cold,fast_hot
--at hg=0,1 --samples 0` on the circuit of commit ac71305 with the drawn
leaves extracted. The two stages sit at the same VCE to within 10 uV.

| Corner | Supply, high gain (mA) | CE VCE, high gain (V) | Supply, low power (mA) | CE VCE, low power (V) |
|---|---|---|---|---|
| tt | 15.08 | 0.876 | 7.72 | 0.957 |
| slow_cold | 14.88 | 0.715 | 7.58 | 0.811 |
| slow_hot | 14.87 | 0.765 | 7.60 | 0.882 |
| fast_cold | 15.28 | 0.966 | 7.83 | 1.028 |
| fast_hot | 15.44 | 1.039 | 7.93 | 1.111 |

Stage 2 alone in the lb_sweep bench draws 7.44 to 7.72 mA in the high-gain
range and 3.79 to 3.97 mA in the low-power range at the same corners.
Stage 1 alone in the lb_sweep_input bench (units 5) draws 7.46 mA at
slow_hot and 7.72 mA at fast_cold in the high-gain range, and 3.82 and
3.95 mA in the low-power range (`signoff sim signoff/invar_dband.toml
lb_sweep_input --corner fast_cold,slow_hot --at hg=0,1`, commit 13ec5ba), so
its ceiling sits 25 % above the larger.

The supply window leaves room for stage currents 25 % above these, and still
fails a macro with one stage unbiased at that current (about 9.8 mA in the
high-gain range and 5.1 mA in the low-power range). An unbiased stage's CE
floats to 1.0 to 1.34 V, inside the VCE window, so the supply current is what
catches it. The VCE window's floor of 0.5 V keeps each CE out of saturation,
and its ceiling leaves each CB about half a volt at 1.9 V.

## Runs that trip the check

Each was run at tt in both ranges on a scratch copy of the project, not
committed.

| Slip in the copy | Benches | Result |
|---|---|---|
| `iref1` removed from every bench (IREF1 left open) | sp, noise, coupling, tone, kick, p1db, power, model | stopped: 7.62 mA (high gain), 3.93 mA (low power) against 11 and 5.5 mA; sp stopped too, with its floor then at 11 mA |
| `iref` removed from the lb_sweep bench | lb_sweep | stopped: 0.077 mA and 0.066 mA |
| CB-base divider's lower resistor 1.04 um long, not 10.4 um | sp, power | stopped: CE unit 1 of stage 1 at 0.23 V (high gain) and 0.29 V (low power) |
| `tests/faults/dac_reference_copied.patch` | sp (row s21_hg, five corners) | ran at 5.14 to 5.40 mA; s21_hg failed at slow_hot with 6.55 dB, so the fault is caught |

The last was run with `signoff run --only faults` on a scratch configuration
that holds the sp bench, the s21_hg row and that fault alone, because the
project's configuration reruns every row on a clean copy first. With the
other benches' floor of 11 mA in the sp deck the fault's runs stopped, and
signoff reported that no item of s21_hg went from pass to fail. The same
scratch run with `tests/faults/lb2_decimal_slip.patch` and the mu row caught
that fault too.

## Floor raised after stage 2's current rose

Stage 2 now runs 7 DAC units at 2.1 mA a unit, so it alone draws about
10.4 to 10.8 mA in the high-gain range and 5.3 to 5.5 mA in the low-power
range. With IREF1 left open, the macro then sat 0.2 to 0.6 mA under the old
floor of 11 mA, and in the low-power range at tt only 0.07 mA under 5.5 mA:
a few per cent of process spread would have let an unbiased stage 1 through.
The floor of the macro benches is now 14 mA in the high-gain range and 7 mA
in the low-power one, about 20 % under the least fully biased macro and 30 %
over the macro with stage 1 unbiased.

| Corner | Macro, high gain (mA) | Macro, low power (mA) | IREF1 open, high gain (mA) | IREF1 open, low power (mA) |
|---|---|---|---|---|
| tt | 18.10 | 9.26 | 10.57 | 5.43 |
| slow_cold | 17.88 | 9.09 | 10.44 | 5.32 |
| slow_hot | 17.78 | 9.09 | 10.40 | 5.32 |
| fast_cold | 18.40 | 9.41 | 10.75 | 5.53 |
| fast_hot | 18.53 | 9.52 | 10.84 | CE unit 1 of stage 1 at 1.59 V |

The macro's figures are from `signoff sim signoff/invar_dband.toml power
--corner tt,slow_cold,slow_hot,fast_cold,fast_hot --at hg=0,1 --samples 0`
on commit 3112a40 with the drawn leaves extracted; the IREF1 columns from the
same command on a scratch copy with `iref1` removed from the power bench, not
committed. Each IREF1-open case at tt, the slow corners and fast_cold stopped
with an error under the new floor; the fast_hot cases are from the same copy
with the old floor, where they stopped already (10.84 mA lies under 14 mA
too). At
the fast corners in the low-power range the unbiased stage's CE floats above
the VCE window's ceiling, so that check stops it too. The model bench's
macro deck keeps a floor of twice one section's 5.5 mA. It writes its
section decks and its macro deck with the same reference sinks, and each
section deck checks its one stage against the 5.5 mA floor, which an
unbiased stage misses by far; its macro floor was not raised.

## The noise bench lost its operating point at tt

The sign-off run of commit e8dff95 on a fresh clone (the first with stage 2's
CB-base bus damped by an RC to ground) voided `nf_hg` at tt: the noise deck
stopped with "the supply draws 0.0509927 mA, outside 14 to 24 mA". Newton
failed within the deck's 500 iterations, dynamic and true gmin stepping and
source stepping failed after them, and ngspice's transient operating point
then returned the state at time 0 of the supplies' ramps: VCC at -21 uV,
RANGE at 3 uV and each IREF pin at -0.88 V. It is not a second state of the
bias: a scratch copy of the run's deck, with only the node VCC, RANGE and
IREF voltages printed on the error, showed the supplies themselves at 0 V.
The window check stopped the run, as it should; without it, the noise figure
of an unpowered macro would have been judged.

Copies of the same deck with `itl1` at 600 failed the same way; at 800, 1000,
1500 and 2000 dynamic gmin stepping completed and the deck read 18.10 mA and
6.137 dB. The noise deck now allows 2000 iterations.
`signoff sim signoff/invar_dband.toml noise --corner
tt,slow_cold,slow_hot,fast_cold,fast_hot --at hg=0,1 --samples 0` then
reached its operating point at each corner in both ranges (8.920 dB at
slow_hot in the high-gain range, as before). The other decks keep 500: on
the same commit each reached its operating point at every corner of the
sign-off run.
