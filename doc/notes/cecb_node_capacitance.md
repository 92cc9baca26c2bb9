# Drawn CE-CB node over its 1.5 fF budget

## Failure

The first hbt_arrays that passed LVS read 1.68 to 1.72 fF of extracted wiring
capacitance on each CE-CB node (m1 to m4), over the 1.5 fF a unit that the
schematic carries and that the `cecb_wiring` row of
`signoff/invar_dband_core.toml` holds. 0.48 fF of it went to `out`, 0.36 fF to
`bcb` and 0.61 fF to `vss` in the first.

## Cause

Most of it was not the strap. A bare npn13G2, extracted alone with
`signoff extract`, carries 0.28 fF on its collector bar and 0.64 fF on its
emitter plate, so a CE collector and a CB emitter bring 0.92 fF before any
wire is drawn. Of the rest, the largest part came from the Metal2 of the vias
that took `out` off the CB collector bar: it lay 0.26 um from the CB emitter's
Metal2 plate along 1.6 um, where Magic's Metal2 sidewall coefficient
(41 aF/um over the spacing less 0.033 um) gives about 0.27 fF. The Metal2 pads
of the CB bases beside the strap and the Metal3 buses at 0.24 um from the
plate added the rest.

## Fix

The CB collector and base bars now continue on Metal1, away from the emitter
plate, to via pads 1.6 to 2.3 um from the device's centre, so 1.5 um from the
strap. The bus that crosses the straps runs well above them: bcb on Metal4 in
the first array, out on Metal5 since the bus redraw
(`cb_base_path_inductance.md`). The strap stays Metal2 at its least width,
set by the kit cell's shared ring pitch. From the CE collector bar to the CB
emitter plate it ran 4.2 um and crossed the CB base bar. With the CB upside
down it runs 4.6 um and crosses the CB collector bar. The nodes read 1.369 to
1.378 fF in the first array and 1.407 to 1.422 fF now (0.92 fF of it is the
kit cells' own). Both figures are from `signoff run
signoff/invar_dband_core.toml` on 2026-12-22, extracted layout.
