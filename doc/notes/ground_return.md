# Shared ground return of a stage

## Failure

With the drawn leaves wired into cascode_core, every leaf's ground at first
returned to the macro's ground through one shared inductance per stage, 0.5 pH
for the via stack and plane (the stage's `gs` node). The locked mu rows hold
there, but with the return doubled, as the stability rows must also be, least
mu from 1 to 300 GHz fell to 0.96 at fast_cold in the high-gain range at
1.2 times Lb (sp bench, `gnd_scale = 2`, extracted leaves), and to 0.84 in a
scratch run of the same circuit with 1 pH per stage.

## Cause

The emitter current of the CE units and the load current that returns through
the decoupling at the top of each load both crossed the shared return. Its
voltage then appears in series with every CE emitter, in phase with the
output, which closes a loop from the output back to the input of the stage.

Moving the returns one group at a time in scratch runs (1 pH a stage,
fast_cold, high gain, 1.2 times Lb) gave: decoupling to the plane on its own,
0.26; C_B on its own, 0.93; the four emitter networks on their own, 1.07, the
same as with no return inductance at all.

## Fix

Each emitter network returns to the ground plane through its own via stack
(`xer1` to `xer4` in cascode_core, 0.5 pH each, scaled with the shared one),
and the stage's shared return carries C_B, the decoupling and the row's
substrate. The rows mu_ground and mu_prime_ground hold the locked stability
limits with every return doubled, and mu_inband and mu_prime_inband run at
both scales.
