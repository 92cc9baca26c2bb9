# Width and permittivity of the TopMetal2 lines

## Failure

The RF lines (the input stub, both load stubs, the output series line and
stub) are drawn on TopMetal2 over a continuous Metal1 ground plane, and each
needs a width that gives its 50 ohm. `spice/lumped_line.sp` had modelled every
line with an effective permittivity of 4.0, the oxide's own figure, which no
microstrip over this stack reaches: part of the field runs in the thin cover
above the strip and in air.

## Computation

The kit's stack (its layer file `sg13g2_beol` and its interconnect table
`sg13g2_typ`) puts the top of Metal1 at 1.46 um and the bottom of TopMetal2 at
11.23 um, so the strip stands h = 9.77 um over the plane, and it is 3.0 um
thick. Oxide of relative permittivity 4.1 fills the space and covers the strip
by 1.5 um, under 0.4 um of nitride (6.6), with air above.

- Hammerstad and Jensen's formula for an open microstrip (no cover), with its
  thickness correction, gives 50 ohm at w = 17.4 um (w/h = 1.79) with an
  effective permittivity of 2.95.
- The cover raises both the capacitance and the permittivity. A
  finite-difference solution of Laplace's equation over the cross-section
  (0.5 um grid, box 400 x 200 um with grounded walls) was made with and
  without the dielectrics. It gives:

| Width | Effective permittivity | z0, solver | z0, corrected |
|---|---|---|---|
| 17.44 um, no cover | 2.953 | 51.6 ohm | 50.0 ohm |
| 14 um | 3.435 | 52.4 ohm | 50.8 ohm |
| 15 um | 3.438 | 50.7 ohm | 49.1 ohm |
| 16 um | 3.442 | 49.2 ohm | 47.7 ohm |

The solver reads the open strip 3.2 % above the formula's 50 ohm, which comes
from the grid and the walls, so its z0 with the cover is corrected by that
factor. 50 ohm then lies between 14 and 15 um wide. The lines are drawn 15 um
wide, at 49 to 51 ohm by the two readings, with an effective permittivity of
3.44.

## Fix

`lumped_line` takes the permittivity as a parameter (`eeff`). The five lines
over the plane use 3.44, and each is drawn longer than it was modelled before
by sqrt(4.0 / 3.44) = 1.078. This keeps its delay and z0, and so its L and C,
exactly as before, and no figure moves:

| Line | At 4.0 | At 3.44 |
|---|---|---|
| input stub | 84 um | 90.58 um |
| Lload1 | 83 um | 89.50 um |
| Lload2 | 155 um | 167.14 um |
| output series line | 106 um | 114.30 um |
| output stub | 80 um | 86.27 um |

The core's short wires (TopMetal1 and Metal2 over the substrate taps and the
guard rings, not over a plane) keep the estimate of 4.0 with their own z0
estimates.

If the model had kept 4.0 and the lines had been drawn at the old lengths, the
circuit would have been off by what a scratch run shows. Copies of the sp deck
with every line's permittivity changed (`signoff sim ... sp --corner
slow_hot,fast_cold --at hg=1 --samples 0`, commit 53c53cb, the core's leaves
extracted) read:

| Every line at | S21 at slow_hot | S21 at fast_cold | Peak at slow_hot |
|---|---|---|---|
| 4.0 (the design) | 13.41 dB | 31.03 dB | 130 GHz |
| 3.44 | 14.31 dB | 26.59 dB | 138 GHz |
| 2.95 | 12.71 dB | 20.23 dB | 143 GHz |

Those runs changed the core's wires too, so they show the size of the
sensitivity, not the drawn design.

# The narrow feeds

The top cell (layout/rf_path.tcl) draws some feeds narrower than the 15 um
lines, and three of them run in the oxide rather than on top. Their z0 and
permittivity come from Hammerstad and Jensen's formula with its thickness
correction (the formula of the first section, which reads 49.1 ohm and 3.15
at 17.4 um on TopMetal2), scaled for TopMetal2 by the cover's effect that the
field solution gave at 15 um (z0 times 0.943, permittivity times 1.10):

| Feed | Drawn | Formula, open | Taken |
|---|---|---|---|
| out feed, c2 to the output tee | 15 um TopMetal2, its plane 7.75 um beyond each edge (stage 2's fork bars) | 53.0 ohm, 3.12 | 52 ohm, 3.44: the full plane's 50 ohm, a few per cent up for the narrow plane |
| de-Q resistor's feed | 2 um TopMetal2 | 99.0 ohm, 2.87 | 93 ohm, 3.2 |
| ibias feeds to the mirror node decouplings | 3 um Metal5, about 4 um over Metal1 | 77 ohm, 2.96 | 65 ohm, 4.0: embedded in the oxide, z0 falls by the root of 2.96 over 4.1 |
| cbt straps to the dividers | 2 um TopMetal1, about 5 um over Metal1 | 87 ohm, 2.91 | 74 ohm, 4.0, as the ibias feeds |

The heights of Metal5 and TopMetal1 are estimates from the stack, not a
solution. The ibias feeds and cbt straps carry bias into a 1 pF decoupling
and a divider of tens of kohm, where 10 % on their z0 moves no figure that a
run resolves; the de-Q feed hangs on the load top's decoupled side.
