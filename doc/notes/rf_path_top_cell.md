# The RF path's top cell

The top cell rf_path (layout/rf_path.tcl) places the drawn core between the
RFIN pad at the bottom and the RFOUT pad at the top, with the input stub,
Lload2 and the output stub to the right over a Metal1 plane. The RFIN pad
stands right under the input stub (its TopMetal2 5.0 um below the stub, the
deck's wide-line space TM2.bR), and a 20 um line runs up from the tee to
dc_block_in. Stage 2's load top (cell load_top) sits at Lload2's end:
res_plates' three plates stand round a 15 um junction square, below it,
beyond it and above it, each pin on an edge; a spine runs up from the square
over the upper plate, whose top plate is the junction's own node, to
load_decap, and vcc_branch stands right of the spine. The de-Q resistor
hangs under Lload2 beside the load top, b on the line, a on a 2 um feed back
to the output tee. Each stage's CB-base divider and mirror node decoupling
stand on the core's left; each ibias wire is 3 um of Metal5. The failures
below were met on the way to DRC and LVS clean (`signoff run
signoff/invar_dband_core.toml --only drc,lvs -j 2`); RFOUT keeps its pad
37.5 um from the stub's tee, the length the retuned output network holds.

## Lload1 and stage 1's load top find no room

Lload1 is not drawn. c1 lies inside the core, on stage 1's row under Cc
(y 15.5 um), and stage 2's in feed runs up the axis on TopMetal2 from 10.3
um above it. A 15 um line from c1 can only run to the right over stage 1's
own right Lb line, its lb_damp, fork bar and C_B, or just above them over
stage 2's right emitter_net and stage 1's right base cap. Either way a line
of load1 (89.50 um) from c1 ends 9 to 22 um right of the core's right edge,
where the load top has to stand.

load_top is 147.3 um tall from t1's ring to load_decap's top, its junction
27.5 um above the bottom. Standing so, at c1's height, load_decap would
reach 36 um past Lload2's lower edge, over Lload2 and stage 2's load top;
turned over, it would reach 47 um below the input stub's upper edge, across
the stub and its via stack. Standing it beyond the input stub's end, or
turning it across its spine at the end of a bent line, needs a line of
about 130 um or more.

A narrow feed from c1 through the gap between stage 1's row and stage 2's
nets' tier, up into the free corridor between the two right base caps, was
tried on paper. It would be about 57 um of 3 um TopMetal2, about 30 pH,
against the 28 pH of Lload1 itself, so the retuned stub would have no length
left.

Any of these would make room: the input stub run to the left of its tee, a
stage 1 load top of its own arrangement (its feeds then in input_stage
rather than cascode_core), a longer Lload1 with the interstage retuned, or
a channel for c1 drawn in the core.

## The plates' rings met at the junction's corners

Each plate's ring is 19.5 to 20.6 um square, wider than the 15 um junction,
so with all three plates centred on their edges the upper and lower rings
overlapped t2's ring at the square's right corners. t1 and t3 now stand 2.4
and 2.2 um left of the square's axis, their rings abutting t2's on its left
edge, each pin still on its own edge (res_plates in layout/supply.tcl); a
Metal1 strap joins the abutting rings, whose own Metal1 edges would lie
0.14 um apart. The cell draws a Metal1 floor under the square, joined to the
three rings, where the level above's plane cannot reach.

## A notch beside vcc_branch's pin

vcc_branch's TopMetal2 runs 0.02 um past its top pin, and a stub drawn to
the pin's height left two 0.02 um steps that KLayout read as TM2.b notches.
The stub now runs to the TopMetal2's height.

## Holes near the RFIN pad

With the pad right under the stub, holes of the plane's grid fell 1.6 um from
the pad's edge, and the deck's recommended Metal1 exit length from a pad
(Pad.fR, 7.0 um) failed at 10 places. No hole now stands within 7 um of
either pad.

## The divider's cbt strap made a notch

Stage 1's divider stands above its left fork bar, and a TopMetal1 strap
takes its cbt pad down onto the bar. Landing 0.5 um onto the bar's top edge,
with 1.2 um of strap beside the bar, left a 0.5 um step that KLayout read
as TM1.a (4 errors, two at each divider). The strap now reaches 2.0 um down
the bar's side, over the least TopMetal1 width.

## Stage 1's left C_B reached vss through the substrate

LVS failed with "the device at (-28.97, 31.67) reaches the rest of its net
only through the well or substrate": the divider's vss strap was painted
before the plane was cleared from the core's box, and then ran to stage 1's
left base cap's guard ring, which had no metal path to vss, as the plane
joins the core along its bottom, right and top edges only. The divider and
stage 2's mirror decoupling return on one Metal1 bus to stage 2's left
emitter_net ring, painted after the clearing. That base cap's ring is now
strapped across the 0.5 um gap to stage 1's mirror decoupling's tap ring,
which the plane overlaps; a KLayout probe of rf_path.gds over Metal1 to
TopMetal2 puts it on the plane's net, where before it was a net of its own.

## vcc in three pieces

The load top's vcc and the two dividers' vcc pads are not joined in
rf_path, and LVS reported the port vcc open. The macro's top cell joins
them to the VCC pin, so the cell's entry lists vcc as `joined`.

## What LVS does not see

Lload2 is a plain net in spice/rf_path.sp, so the de-Q resistor has both
ends on c2, and signoff's LVS drops it from both netlists, as it drops the
core's lb_damp (doc/notes/lb_damp_lvs.md). deq's own LVS checks its size.

## rf_pad

rf_pad's own LVS fails with "the schematic holds no device": the pad is
metal alone, and spice/rf_pad.sp is an empty subcircuit. rf_path's LVS,
which holds both pads, passes.
