# The drawn CB base path is as long as Lb

## Failure

Open. Lb is 2.9 pH (`spice/invar_dband.sp`), and the macro's mu holds above 1
only within 20 % of it. In the drawn hbt_array the four CB bases are joined by
a Metal4 bus, 1.0 um wide, fed at the row's centre through a 6.5 um stub from
the top edge; the outer CB bases lie 11.6 um along the bus from the stub. The
extraction is capacitance only, so none of this inductance reaches the
extracted netlist, and no lumped line at the level above covers it either.

## Cause

Four CB units in a row at the kit cell's 5.8 um pitch span 17.4 um between
their outer bases. A thin strip of that length has a few pH of partial
inductance (Grover's formula gives about 7 pH for 11.6 um of a 1 um strip), the
same order as Lb. The CE-CB straps limit how far the bus may widen, since it
crosses every one: each um of its width adds about 0.09 fF to every CE-CB node.

## Fix

None in the leaf. What the level above can do: count the bus as part of Lb
(model it as a lumped_line from the bcb pin to each base), shrink the lumped Lb
by as much, or split C_B into four plates, one beside each CB base, so that no
shared base wire is left. C_B's own pin sits at the centre of base_cap, on a
TopMetal2 pad over the four plates' feed point, for the same reason.
