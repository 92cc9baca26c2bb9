# Model bench: a capacitive source left a floating node

## Failure

The model bench fits section 2's noise parameters from four sources. In its
first version every source reached stage 2's base through the 1 nF DC block
that the S-parameter deck uses, and the source with a reflection of -j0.5
(30 - j40 ohm) was a series capacitor ahead of that block. At slow_cold in the
high-gain range ngspice found no operating point ("singular matrix: check node
p1", then gmin and source stepping failed), every node read NaN, and the deck
stopped with its own error that .noise made no plot. At the other corners the
gmin stepping happened to rescue it.

## Cause

The node between two series capacitors has no DC path, so its voltage is not
defined at the operating point.

## Fix

A capacitive source now reaches the base through its own capacitor alone,
which blocks DC by itself, and the fit takes that source's admittance without
the block's reactance. The inductive and resistive sources keep the block,
whose -j1.1 mohm is counted in their admittance. The bench then ran at all
five corners in both ranges.
