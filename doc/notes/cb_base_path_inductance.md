# The drawn CB base path is as long as Lb

## Failure

Lb is 2.9 pH (`spice/invar_dband.sp`), and the macro's mu holds above 1
only within 20 % of it. In the first drawn hbt_array the four CB bases were
joined by a Metal4 bus, 1.0 um wide, fed at the row's centre through a 6.5 um
stub from the top edge; the outer CB bases lay 11.6 um along the bus from the
stub. The extraction is capacitance only, so none of this inductance reached
the extracted netlist. Carried at the level above as lumped inductance, it
cost the macro its stability at fast_cold.

## Cause

Four CB units in a row at the kit cell's 5.8 um pitch span 17.4 um between
their outer bases. A thin strip of that length has a few pH of partial
inductance, the same order as Lb: Grover's formula gives 3.5 pH for the stub
and 1.9 pH for the bus as the four units see it, 5.4 pH in all, before the
vias.

## Fix

The CB units now stand upside down, so each base bar faces the top edge. bcb
is a TopMetal1 bus, 3.0 um wide, along the top edge over the CB bases, and
each base runs straight up from a via pad on either side of the unit through
stacked vias. The bcb pin sits at the bus's centre on the top edge, with no
stub. in is a TopMetal1 bus, 2.7 um wide, along the bottom edge over the CE
bases. out runs between the rows on Metal5 and reaches the top edge through
a 2.0 um TopMetal2 stub over bcb at the row's centre, where no CB stands
(see `bus_coupling.md`).

The estimates below are hand calculations, not a field solution. Grover's
formula for a bar of length l, width w and thickness t is
L = 0.2 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) pH, with the lengths
in um. The bus is fed at its centre, and the current falls off along it, so
the four units see L_eff = (L1 + L2 / 4) / 2. L1 is the segment from the pin
to an inner unit and L2 the one from an inner to an outer unit, both 5.8 um.
The via stacks from the bars to a bus are counted apart, as two columns per
unit in parallel and four units in parallel. Mutual inductance between the
units is left out, so the stack figure reads a little low.

| Path | Bus | Pin to inner, outer unit | Over Metal1's top | L1 = L2 | L_eff | Via stacks |
|---|---|---|---|---|---|---|
| bcb | TopMetal1, 3.0 x 2.0 um | 5.8, 11.6 um | 4.97 um | 1.78 pH | 1.11 pH | 0.4 to 0.5 pH |
| in | TopMetal1, 2.7 x 2.0 um | 5.8, 11.6 um | 4.97 um | 1.84 pH | 1.15 pH | 0.4 to 0.5 pH |
| out | Metal5, 2.2 x 0.49 um | 5.8, 11.6 um | 3.63 um | 2.39 pH | 1.49 pH | about 0.3 pH |

Before, bcb had 3.5 pH of stub and 1.9 pH of bus, and in 1.9 pH of bus
(Metal4, 1.0 um). out's stub adds 2.9 pH: TopMetal2, 2.0 x 3.0 um, 8.0 um
from its TopVia2 to the pin, 9.77 um over Metal1. Its one TopVia1 and one
TopVia2 add about 1.2 pH.

As lumped_line elements (effective permittivity 4, so len times
6.67e-3 times z0 gives the inductance in pH), z0 is the microstrip impedance
over a Metal1 ground (Hammerstad, with Wheeler's thickness correction, in
oxide of 4.1). The length carries L_eff alone. The via stacks are best added
as a lumped_l.

| Path | z0 | len |
|---|---|---|
| bcb | 64 ohm | 2.6 um |
| in | 66 ohm | 2.6 um |
| out, bus | 70 ohm | 3.2 um |
| out, stub and its two vias | 83 ohm | 7.5 um |

out's stub is on the same metal as Lload, and the level above can count it as
part of that line.

A scratch copy of the project was run with the extracted hbt_array in place
of cascode_core's transistors, and lumped inductors of 1.5 pH on bcb, 1.5 pH
on in and 5.9 pH on out: `signoff sim signoff/invar_dband.toml sp --corner
fast_cold --at hg=0,1 --at lb_scale=0.8,1,1.2`, schematic otherwise. This is
not a sign-off run. With the first array, 5.8 pH on bcb, 2.3 pH on in and
2 pH on out (a guess), the least mu was -1.26. With this array it was 1.0029,
the same as the schematic's. In band, the least mu was 1.046 and the least
mu-prime 1.160. The kick bench in the same copy (`kick --corner fast_cold`,
Lb at 1.2 times nominal) rang down to 0.0033 %, and to 0.043 % with the
first array. The gain peak moved from 145 GHz on the schematic to 128 GHz
(see `bus_coupling.md`), so the macro needs retuning around the drawn core.
