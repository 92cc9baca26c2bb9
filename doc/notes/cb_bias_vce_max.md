# CB-base bias: the shunt's collector over vce_max

## Failure

With the shunt's collector on the bias node, the p1db bench (which runs with
ngspice's safe-operating-area check on) warned at every step that both stages'
shunt npn13G2 sat at 1.79 V collector to emitter, over the kit model's vce_max
of 1.6 V, at tt. The eight warnings that ngspice prints a step were all
theirs, so the CB units' own warnings near compression could no longer show.

## Cause

The shunt sinks from the bias node to ground, and the node sits at 1.7 to 1.8
V.

## Fix

A diode-connected npn13G2 between the node and the shunt's collector takes a
VBE off it, so the shunt sits near 1.0 V. The shunt's collector-base voltage
stays at zero or above (0.0 V at fast_cold and 2.1 V, where R_f's 50 uA drop
is least and the clamp's VBE most), so it does not saturate. The p1db bench at
tt and fast_cold on commit d5d8e81 warns only of stage 2's CB units.
