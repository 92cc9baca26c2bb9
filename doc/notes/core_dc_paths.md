# The core's DC paths against the kit's current limits (open)

## Failure

The review of the drawn RF path counted the cuts on the core's DC paths
(build/layout/hbt_array.gds) against the kit's current limits and found
them over: the drawn core carries each stage's whole collector current
through single cuts. No row of the specification judges current density,
and no bench measures it.

## Cause
The drawn core (layout/core.tcl) carries each stage's DC currents through
single cuts and least-width strips, drawn for low capacitance before the
load's current was known. The kit's limits (SG13G2 process specification
Rev. 1.2, section 2.15, Maximum Current Densities, 11 years at 105 C):
TopVia1 1.4 mA, TopVia2 10 mA, Via1 to Via4 0.4 mA, Contact 0.3 mA a cut;
Metal2 to Metal5 2 mA/um (0.6 mA at 0.2 to 0.3 um), Metal1 1 mA/um
(0.36 mA at 0.16 to 0.36 um), TopMetal1 15 and TopMetal2 16 mA/um.

- out: the whole collector current (6 mA in stage 1, 8.4 mA in stage 2)
  climbs from the Metal5 bus to the TopMetal2 stub through one TopVia1
  (4.3 and 6 times over) and one TopVia2 (0.84 of its limit in stage 2).
  Each 2.2 um Metal5 bus half carries 4.2 mA next to the stub, 1.9 mA/um.
- iref_c: the DAC's current (1.5 and 2.1 mA) runs from the ibias pin to the
  reference's collector on a 0.4 um Metal2 strip (0.8 mA allowed) and
  enters the collector bar through one Via1 (0.4 mA allowed).
- ibias: the top cell's ibias wire lands through one Via4 and one Via3
  (layout/rf_path.tcl), and the core's pad joins its Metal2 through one
  Via2. The DAC's current crosses them wherever it joins the wire.

## A repair, drawn in a scratch copy and not applied

The VCC branch's rsil, the other path of a stage's whole current, is 9 um
wide in this change (spice/vcc_branch.sp): about 29 contacts a head, 0.29 mA
each at stage 2's 8.4 mA, and 21 cuts a via level, 0.40 mA each. For the
core, this repair was drawn in a scratch copy:

- out (core.tcl): a TopMetal1 island of 4.0 by 3.16 um under the stub holds
  four by three TopVia1 (0.7 mA each in stage 2) and two TopVia2 side by side
  (4.2 mA each); the Metal5 bus is 3.0 um high between the innermost CB pads,
  1.4 mA/um. Three rows keep the deck's plain via space.
- iref_c (core.tcl): a Metal1 and Metal2 plate over the whole reference
  collector bar, 1.3 um high, holds five by three Via1 (0.14 mA each at
  2.1 mA); the strip to iref_c and on down to the ibias pin is 1.4 um wide,
  1.5 mA/um. The pins stay where they were.
- ibias (core.tcl, rf_path.tcl): the landing under the pin is a 1.4 um wide
  Metal2 and Metal3 pad with three by three Via2, and the ibias wire's stack
  onto it three by three Via3 and Via4 (0.23 mA each at 2.1 mA).

No pin and no wire of build/layout/wires.txt moved.

### What was run on the repair
`make layout`, then `signoff run signoff/invar_dband_core.toml --only drc,lvs`:
DRC passes, LVS passes on every cell but rf_pad, whose schematic holds no
device (known, unchanged). `--only pex` before and after, hbt_array and core
extracted (wiring capacitance, fF):

| net | before | after |
| --- | --- | --- |
| stage out (hbt_array out, total) | 8.44 | 9.05 |
| out to vss | 5.20 | 5.47 |
| in to out | 0.53 | 0.66 |
| bcb to out | 1.33 | 1.46 |
| mirror side (hbt_array iref_c, total) | 1.08 | 2.18 |
| core ibias1, ibias2 (total) | 2.45 | 3.82 |
| core in (total) | 14.68 | 14.83 |
| CE-CB nodes m1 to m4 | 1.41 to 1.42 | 1.41 to 1.43 |

The ibias node sits on the 1 pF mirror decoupling, so its 1.4 fF more is
nothing. out gains 0.6 fF against a tuned load; in to out rises 0.12 fF.

`signoff sim signoff/invar_dband.toml sp --corner tt --at hg=1 --at
lb_scale=1`, nominal case only (the mismatch samples were not run), before
and after: S21 22.96 to 22.33 dB, peak 135 to 134 GHz, band 130.0-144.6 to
129.1-143.6 GHz, S21 spread 6.34 to 6.86 dB, S11 -15.2 to -15.7 dB, S22
-17.1 to -16.1 dB, mu in band 1.086 to 1.088. The 0.6 fF on each out
detunes the loads about 1 GHz down; the loads were not retuned.

The repair is not in this change: it detunes both loads (S21 at tt 0.63 dB
down before any retune), and the units' own paths below stay over the limits
in any case, so the core's current paths are redrawn as one change, with the
retune and the CE-CB node's budget, and stand open in `signoff/pending`
(core_current_density) until then.

## Still over the limits after the repair
Each unit's own collector path inside the cascode still runs at least-width:
the CE collector reaches the CB emitter through one Via1 and a 0.2 um Metal2
strap (strap_w, kept least for the CE-CB node's 1.5 fF budget), and the CB
collector's 0.24 um Metal1 bar carries half a unit's current to each pad.
At 1.5 and 2.1 mA a unit these are over the kit's 0.4 mA a Via1, 0.6 mA a
0.2 um Metal2 line and 0.36 mA a 0.24 um Metal1 line.
