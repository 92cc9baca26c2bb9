# RF path top cell in Magic
#
# Places the drawn core and the RF path's leaves, reads from build/layout/
# (core.gds and its leaves, rf_pad, dc_block_in, dc_block_out, load_decap,
# res_plates, vcc_branch, deq, cb_divider, mirror_decap), and writes
# build/layout/load_top.gds and build/layout/rf_path.gds. Run from the
# project's root after the leaf scripts, as layout/core.tcl is; then
# layout/extblock.py on both files, as they hold the rppd of the core,
# load_decap and deq and the dividers' rhigh. Appends the drawn length of
# every line and feed to build/layout/wires.txt, under cells rf_path and
# load_top. Sizes are in um.
#
# The core keeps its own coordinates (stage 1's hbt_array at the origin,
# the stage axis at the x of its in pin). RFIN lies at the bottom, RFOUT at
# the top, and the lines run to the right; the left, the side of the core's
# cbt and ibias pins, is left free for the bias DACs. Every line is
# TopMetal2 over a Metal1 ground plane that stops at the core's cells and at
# the leaves, overlapping their guard rings where they have one. The
# pins are read from the leaves' labels, so a leaf may move its pins
# without this script changing.
#
# The RFIN pad stands right under the input stub, its tee at the pad, and a
# line of tee_in runs up to dc_block_in. Stage 2's de-Q resistor hangs under
# Lload2 near the load top, b on the line, and its a feed runs back over the
# core's top to the output tee.
#
# Each stage's CB-base divider stands above its left fork bar, cbt strapped
# down onto the bar; stage 1's mirror node decoupling fills the corner under
# its left base cap, stage 2's stands left of its base cap, and each joins
# its core's ibias pin on a 3 um Metal5 wire. The dividers' vcc pads are
# labelled vcc, for the level above to join to the load top's.
#
# Not drawn yet: Lload1 and stage 1's load top, which find no room at the
# end of a line of load1 from c1 (doc/notes/rf_path_top_cell.md), stage 2's
# bus damping and the bias DACs.

# Set the sizes
# line_w: every RF line and tee, 50 ohm over the plane (doc/notes/line_width.md).
# plane_k: the plane reaches this many line widths beyond a line's edges;
# the RFOUT pad stands that far from the stub that runs past it.
# stub_in, load2, out_line, stub_out: the lines' lengths, as the schematic's
# lumped lines (match_in, output_stage, match_out).
# pad_gap: the RFIN pad's TopMetal2 below the input stub's lower edge, the
# deck's wide-line TopMetal2 space (TM2.bR, 5.0 beside a line wider than 5 um
# over more than 50 um), so that the tee stands right at the pad.
# tee_in: the line from the input tee's centre up to dc_block_in's a.
# dec_len: load_decap's pin above P, the schematic's dec feed; it must clear
# t3's ring by ring_gap.
# vb_gap: vcc_branch's edge right of the spine, over the pSD space to t3's
# ring and a margin.
# pad_exit: no hole in the plane this near a pad (the deck's Pad.fR).
# lt_strip: load_top's plane strip reaches this far left of res_plates; deq
# stands m1_gap left of it.
# short_l: length of a stub's via stack to the plane, centred on the
# stub's counted end.
# of_w: out feed from c2 to the output tee, as wide as the lines: at 6 um
# (about 84 ohm) its inductance raised the sigma of S21 at fast_cold from
# about 0.3 to 0.45 dB (doc/notes/rf_path_drawn.md). Its plane stays 4 um
# inside stage 2's fork bars, so it reaches less than two widths beside it.
# cap_gap: Lload2's lower edge above stage 2's base caps, about the strip's
# height over the plane (9.77), so that its fringe lands on the plane.
# join: the plane overlaps a guard ring's Metal1 this far from the cell's
# edge; rings are 2 um wide.
# tier_half: half the width of stage 1's nets' tier (two emitter_nets abutted
# on the axis, core.tcl), whose bottom and side rings the plane meets.
# fork_in: stage 2's fork bars stand this far either side of the axis
# (core.tcl: the bcb bus ends 14.25 from it, then Lb of 5 um).
# spine_w: load_top's junction square and its spine, as wide as a line.
# ring_gap: least gap between t3's ring and load_decap's.
# m1_gap: plane to vcc_branch and deq, whose ring Metal1 is 0.16 wide and
# too narrow to overlap (the deck's M1.e asks 0.22).
# dq_w: deq's a feed, the least TopMetal2 width, as its pads.
# dq_clear: deq's box this far right of dc_block_out's (and of the out line).
# dq_rise: deq's a feed runs this far above Lload2's upper edge, the
# wide-line TopMetal2 space (TM2.bR), and drops this far left of load_top.
# (TopMetal2 space 2.0 and a margin).
# fork_w, fork_half: a fork bar's width and half height (core.tcl: fork_w,
# and cb_pitch + cb_wfeed over 2).
# div_in: a divider's right edge stands this far inside its fork bar's;
# div_gap: the divider stands this far above the bar.
# strap_in: the cbt strap reaches this far down the bar's side, at least
# the least TopMetal1 width, so that its corner with the bar's top edge
# leaves no notch.
# strap_w: that strap, TopMetal1 over its least width.
# cell_gap: between the pSD of two cells' rings, the deck's 0.31 and a margin;
# md_gap: a mirror decoupling's ring to an emitter_net's or a base cap's.
# md_via: depth of mirror_decap's ibias via stack below its top edge
# (bias.tcl: one TopVia1 and its TopMetal1, 0.21 + 0.42).
# m4_w: the via stack from the core's ibias pad up to the ibias wire.
# ib_w, ib_low: the ibias wires, Metal5, at least 3 um wide for little
# inductance in series with the 1 pF; the lower edge ib_low below the via
# at the pin (see the wires).
# m4_below: stage 2's ibias wire runs this far below its left base cap, in
# the 5.3 um between the cap and the nets' tier.
# hole_w, hole_pitch, hole_sur: the plane's square holes, on a grid, and the
# least Metal1 round each. The deck asks a slit in any Metal1 that holds a
# 30 um square (Slt.c), and the kit's Magic draws no slit layer; a 2 um hole
# every 20 um leaves no point of the plane 15 um from an edge, takes 1 % of
# it, and is small beside the strip's 9.77 um height.
set size [dict create \
    line_w    15.0   \
    plane_k   2.0    \
    stub_in   84.00  \
    load2     118.00 \
    out_line  78.00  \
    stub_out  72.00  \
    pad_gap   5.0    \
    tee_in    11.00  \
    dec_len   30.88  \
    vb_gap    0.6    \
    lt_strip  1.0    \
    pad_exit  7.0    \
    short_l   10.0   \
    of_w      15.0   \
    cap_gap   10.0   \
    join      1.0    \
    tier_half 22.23  \
    fork_in   19.25  \
    spine_w   15.0   \
    ring_gap  1.0    \
    m1_gap    0.3    \
    dq_w      2.0    \
    dq_clear  5.0    \
    dq_rise   5.0    \
    fork_w    8.0    \
    fork_half 9.9    \
    div_in    0.8    \
    div_gap   0.5    \
    strap_in  2.0    \
    strap_w   2.0    \
    cell_gap  0.5    \
    md_gap    0.6    \
    md_via    0.63   \
    m4_w      0.4    \
    m4_below  3.0    \
    ib_w      3.0    \
    ib_low    0.48   \
    hole_w    2.0    \
    hole_pitch 20.0  \
    hole_sur  1.5    \
]

source [file join [file dirname [info script]] draw.tcl]

# Take TopMetal2 down to the Metal1 plane over a box
# Every metal fills the box; TopVia2 stands 0.5 inside it, each TopVia1 cut
# 0.42 inside TopMetal1 (a 0.62 landing 0.32 in), the lower vias 0.3 inside.
proc short_stack {x1 y1 x2 y2} {
    foreach m {m1 m2 m3 m4 m5 m6 m7} { rect $m $x1 $y1 $x2 $y2 }
    stack [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}] 6 7
    cuts [expr {$x1 + 0.32}] [expr {$y1 + 0.32}] [expr {$x2 - 0.32}] [expr {$y2 - 0.32}] 0.62 0.84 5 6
    stack [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}] 1 5
}

# Read a leaf's box, or one of its pins, in its own coordinates
proc cell_box {cell} {
    load $cell -silent
    select top cell
    return [box values]
}
proc pin_box {cell name} {
    load $cell -silent
    box values -999um -999um -998um -998um
    findlabel $name
    set b [box values]
    if {[lindex $b 0] == -999} { error "$cell has no label $name" }
    return $b
}

# Map a point, or a box, of a child placed by `place` into the parent
# 90 turns the child clockwise, 270 anticlockwise, 180 half round.
proc xf {orient x0 y0 x y} {
    switch $orient {
        0   { return [list [expr {$x0 + $x}] [expr {$y0 + $y}]] }
        90  { return [list [expr {$x0 + $y}] [expr {$y0 - $x}]] }
        180 { return [list [expr {$x0 - $x}] [expr {$y0 - $y}]] }
        270 { return [list [expr {$x0 - $y}] [expr {$y0 + $x}]] }
    }
    error "xf: orientation $orient"
}
proc xbox {orient x0 y0 b} {
    lassign $b x1 y1 x2 y2
    lassign [xf $orient $x0 $y0 $x1 $y1] ax ay
    lassign [xf $orient $x0 $y0 $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}
proc mid {b} {
    lassign $b x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Paint a piece of the plane, and note it for the holes
proc plane_rect {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    lappend ::plane [list $x1 $y1 $x2 $y2]
}

# Erase the plane from a box, less by d on the sides listed (l b r t)
# Those are the sides where the plane overlaps the cell's ring.
proc keep_out {b d sides} {
    lassign $b x1 y1 x2 y2
    if {"l" in $sides} { set x1 [expr {$x1 + $d}] }
    if {"b" in $sides} { set y1 [expr {$y1 + $d}] }
    if {"r" in $sides} { set x2 [expr {$x2 - $d}] }
    if {"t" in $sides} { set y2 [expr {$y2 - $d}] }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    erase m1
}

# Erase the plane's holes
# The plane is its pieces, less what was cut from them, with what was
# painted back. A hole goes on the grid, or failing that up to half a pitch
# off it, where its box, hole_sur larger, lies on the plane (its corners and
# centre) and meets no box to avoid.
proc inside {x y b} {
    lassign $b x1 y1 x2 y2
    expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}
}
proc on_plane {x y} {
    foreach b $::repaint { if {[inside $x $y $b]} { return 1 } }
    foreach b $::cut { if {[inside $x $y $b]} { return 0 } }
    foreach b $::plane { if {[inside $x $y $b]} { return 1 } }
    return 0
}
proc hole_fits {x y m} {
    foreach {dx dy} {-1 -1 1 -1 -1 1 1 1 0 0} {
        if {![on_plane [expr {$x + $dx * $m}] [expr {$y + $dy * $m}]]} { return 0 }
    }
    foreach b $::avoid {
        lassign $b x1 y1 x2 y2
        if {$x + $m > $x1 && $x - $m < $x2 && $y + $m > $y1 && $y - $m < $y2} { return 0 }
    }
    return 1
}
proc perforate {} {
    global hole_w hole_pitch hole_sur plane repaint
    set m [expr {$hole_w / 2.0 + $hole_sur}]
    set h [expr {$hole_w / 2.0}]
    set q [expr {$hole_pitch / 4.0}]
    lassign [lindex $plane 0] bx1 by1 bx2 by2
    foreach b [concat $plane $repaint] {
        lassign $b x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]
        set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]
        set by2 [expr {max($by2, $y2)}]
    }
    set count 0
    for {set i [expr {int(floor($bx1 / $hole_pitch))}]} {$i * $hole_pitch <= $bx2} {incr i} {
        for {set j [expr {int(floor($by1 / $hole_pitch))}]} {$j * $hole_pitch <= $by2} {incr j} {
            foreach {dx dy} [list 0 0 $q 0 -$q 0 0 $q 0 -$q $q $q -$q $q $q -$q -$q -$q \
                    [expr {2 * $q}] 0 0 [expr {2 * $q}] [expr {-2 * $q}] 0 0 [expr {-2 * $q}]] {
                set x [expr {$i * $hole_pitch + $dx}]
                set y [expr {$j * $hole_pitch + $dy}]
                if {[hole_fits $x $y $m]} {
                    box values [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
                    erase m1
                    incr count
                    break
                }
            }
        }
    }
    return $count
}

# Paint a pin's metal in the top cell and label it there
proc top_pin {name layer b} {
    rect $layer {*}$b
    pin $name $layer {*}$b
}

set wires {}
proc wire {cell name len w layer} {
    lappend ::wires [format "%s %s %.2f %.2f %s" $cell $name $len $w $layer]
}

# Draw everything, failing on any error
# Magic itself exits with status 0 after a script error.
set failed [catch {

dict with size {}
set lw $line_w
set hw [expr {$line_w / 2.0}]
set px [expr {$plane_k * $line_w}]

gds readonly true
foreach leaf {core rf_pad dc_block_in dc_block_out load_decap res_plates vcc_branch deq cb_divider mirror_decap} {
    gds read $out_dir/$leaf.gds
}

# Read the leaves' boxes and pins, each in its own coordinates
foreach {cell names} {
    core {in out c1 cbt1 cbt2 ibias1 ibias2}
    rf_pad {sig}
    dc_block_in {a b}
    dc_block_out {a b}
    load_decap {top}
    res_plates {t1 t2 t3}
    vcc_branch {vcc top vss}
    deq {a b vss}
    cb_divider {vcc cbt vss}
    mirror_decap {ibias vss}
} {
    set cbox($cell) [cell_box $cell]
    foreach name $names { set pin($cell,$name) [pin_box $cell $name] }
}

#---------------------------------------------------------------------------
# load_top: the load top's three leaves round one junction, origin at P
#---------------------------------------------------------------------------
# P, where the load stub ends, is the centre of a TopMetal2 square as wide
# as the stub, the junction, which the stub enters from the left.
# res_plates stands round it: t2's pin on its right edge, t3's on its top
# edge and t1's on its bottom edge. A spine as wide runs up from the top
# edge, over t3's plate, whose top plate is the junction's own node, to
# load_decap, turned so that its pin faces down dec_len above P.
# vcc_branch stands in the corner right of the spine and above t2's plate,
# turned so that its top pin faces the spine. Each feed runs from P along
# the spine's centre line and across half the spine to its pin; a plate's
# pin lies on the square's edge, half the square from P.
set hs [expr {$spine_w / 2.0}]

# Set res_plates with t2's pin on the square's right edge at P's height
set rp_t2 $pin(res_plates,t2)
set rp_at [list [expr {$hs - [lindex $rp_t2 0]}] [expr {-[lindex [mid $rp_t2] 1]}]]
set rp_box [xbox 0 {*}$rp_at $cbox(res_plates)]
foreach k {1 2 3} {
    set tk($k) [xbox 0 {*}$rp_at $pin(res_plates,t$k)]
}
foreach {k edge} {1 3 3 1} {
    lassign $tk($k) x1 y1 x2 y2
    if {abs([lindex $tk($k) $edge] - ($k == 1 ? -$hs : $hs)) > 0.005 || $x1 < -$hs || $x2 > $hs} {
        error "load_top: res_plates' t$k is not on the junction's edge"
    }
}

# Set load_decap above, its pin centred on the spine dec_len above P
set ld_pin $pin(load_decap,top)
set ld_at [list [lindex [mid $ld_pin] 1] [expr {$dec_len - [lindex $ld_pin 0]}]]
set ld_box [xbox 270 {*}$ld_at $cbox(load_decap)]
set y_st [lindex [xbox 270 {*}$ld_at $ld_pin] 1]
if {[lindex $ld_box 1] < [lindex $rp_box 3] + $ring_gap} {
    error "load_top: load_decap reaches res_plates"
}

# Set vcc_branch half round, above t2's ring, which is square from t2's pin
# to the cell's right edge, and vb_gap right of the spine
set vb_w [lindex $cbox(vcc_branch) 2]
set vb_h [lindex $cbox(vcc_branch) 3]
set y_vb [expr {([lindex $rp_box 2] - $hs) / 2.0 + $cell_gap}]
set vb_at [list [expr {$hs + $vb_gap + $vb_w}] [expr {$y_vb + $vb_h}]]
set vb_box [xbox 180 {*}$vb_at $cbox(vcc_branch)]
set vb_top [xbox 180 {*}$vb_at $pin(vcc_branch,top)]
set vb_vcc [xbox 180 {*}$vb_at $pin(vcc_branch,vcc)]
set vb_vss [xbox 180 {*}$vb_at $pin(vcc_branch,vss)]
if {[lindex $vb_box 3] > [lindex $ld_box 1] - $cell_gap} {
    error "load_top: vcc_branch reaches load_decap"
}

load load_top -silent
place res_plates {*}$rp_at
place vcc_branch {*}$vb_at 180
place load_decap {*}$ld_at 270

# Draw the junction and the spine up to load_decap's pin, and the branch's
# stub from the spine's right edge onto vcc_branch's top pin
rect m7 [expr {-$hs}] [expr {-$hs}] $hs $y_st
# vcc_branch's TopMetal2 runs 0.02 past its pin (supply.tcl), and so does the
# stub, which would otherwise leave a notch
rect m7 $hs [expr {[lindex $vb_top 1] - 0.02}] [expr {[lindex $vb_top 2] + 0.5}] [expr {[lindex $vb_top 3] + 0.02}]
set y_br [lindex [mid $vb_top] 1]
wire load_top dec_feed $y_st $spine_w TopMetal2
wire load_top res_feed1 $hs $spine_w TopMetal2
wire load_top res_feed2 $hs $spine_w TopMetal2
wire load_top res_feed3 $hs $spine_w TopMetal2
wire load_top branch_feed [expr {$y_br + [lindex $vb_top 0]}] $spine_w TopMetal2
# Return vcc_branch's vss along its ring's Metal1 to t3's ring, which it
# faces across cell_gap
rect m1 [expr {$hs - 0.5}] [lindex $vb_vss 1] [lindex $vb_vss 2] [lindex $vb_vss 3]

# Lay the plane left of res_plates, where the stub's plane meets it
# res_plates' own floor lies under the junction and the stub's end; this
# strip overlaps it, load_decap's ring and the rings on the cell's left
# edge, and the level above carries the stub's plane onto it.
set lt_x1 [expr {[lindex $rp_box 0] - $lt_strip}]
set lt_y1 [expr {-$hw - $px}]
set lt_y2 [expr {$hw + $px}]
set plane {}
set cut {}
set repaint {}
set avoid [list $rp_box]
plane_rect $lt_x1 $lt_y1 [expr {[lindex $rp_box 0] + $join}] $lt_y2
keep_out $ld_box $join {l b}
lappend avoid $ld_box
set vss_box [list $lt_x1 $lt_y1 [expr {$lt_x1 + 1.0}] [expr {$lt_y1 + 1.0}]]
lappend avoid $vss_box
puts "load_top: [perforate] holes in the plane"

pin top m7 [expr {-$hs}] [expr {-$hw}] [expr {-$hs + 0.5}] $hw
top_pin vcc m7 $vb_vcc
pin vss m1 {*}$vss_box
gds write $out_dir/load_top.gds
set lt_vcc $vb_vcc

#---------------------------------------------------------------------------
# rf_path: the core, RFIN below it, RFOUT above, Lload2 to the right
#---------------------------------------------------------------------------
load rf_path -silent
place core 0 0
set c_in $pin(core,in)
set c_out $pin(core,out)
set xref [lindex [mid $c_in] 0]
set y_in [lindex $c_in 1]
set y_out [lindex $c_out 3]
# Read the core's bounding box from the wire list that core.tcl wrote
set channel [open $out_dir/wires.txt r]
set text [read $channel]
close $channel
if {![regexp {core bounding box (\S+) (\S+) (\S+) (\S+) um} $text -> cx1 cy1 cx2 cy2]} {
    error "wires.txt gives no core bounding box"
}
# Find the base caps from the cbt pins, at the core's outer edge
# Stage 1's left base_cap bounds the core on the left; stage 2's are as
# wide, their top is the core's top, and the right ones mirror the left.
set cb1 $pin(core,cbt1)
set cb2 $pin(core,cbt2)
set bc_w [expr {[lindex $cb1 0] - $cx1}]
set bc_half [expr {$cy2 - [lindex [mid $cb2] 1]}]
set bc1_top [expr {[lindex [mid $cb1] 1] + $bc_half}]
set bc2r_x2 [expr {2 * $xref - ([lindex $cb2 0] - $bc_w)}]
if {$of_w / 2.0 + 2.0 > $fork_in - 4.0} {
    error "rf_path: the out feed reaches stage 2's fork bars"
}

# RFIN: dc_block_in on the core's in, a line of tee_in down to the tee, the
# pad right under the stub
set bi_b $pin(dc_block_in,b)
set bi_a $pin(dc_block_in,a)
set bi_at [list [expr {$xref - [lindex [mid $bi_b] 0]}] [expr {$y_in - [lindex $bi_b 3]}]]
place dc_block_in {*}$bi_at
set bi_box [xbox 0 {*}$bi_at $cbox(dc_block_in)]
set a_in [xbox 0 {*}$bi_at $bi_a]
if {abs([lindex [mid $a_in] 0] - $xref) > 0.01} { error "dc_block_in: a and b are not in line" }
set y_t1 [expr {[lindex $a_in 1] - $tee_in}]
set x_s1 [expr {$xref + $stub_in}]
set sig $pin(rf_pad,sig)
set pad_top [expr {$y_t1 - $hw - $pad_gap}]
set pi_at [list [expr {$xref - [lindex [mid $sig] 0]}] [expr {$pad_top - [lindex $sig 3]}]]
place rf_pad {*}$pi_at
set pi_box [xbox 0 {*}$pi_at $cbox(rf_pad)]
set rfin [xbox 0 {*}$pi_at $sig]

# Draw the pad feed, the tee and the line up to dc_block_in in one strip,
# and the input stub, shorted at its end
rect m7 [expr {$xref - $hw}] $pad_top [expr {$xref + $hw}] [lindex $a_in 1]
rect m7 [expr {$xref - $hw}] [expr {$y_t1 - $hw}] [expr {$x_s1 + $short_l / 2.0}] [expr {$y_t1 + $hw}]
set stacks {}
lappend stacks [list [expr {$x_s1 - $short_l / 2.0}] [expr {$y_t1 - $hw}] [expr {$x_s1 + $short_l / 2.0}] [expr {$y_t1 + $hw}]]
short_stack {*}[lindex $stacks end]
wire rf_path pad_in_feed [expr {$y_t1 - $pad_top}] $lw TopMetal2
wire rf_path tee_block_in [expr {[lindex $a_in 1] - $y_t1}] $lw TopMetal2
wire rf_path in_stub $stub_in $lw TopMetal2

# RFOUT: the out feed from c2 up to a tee clear of stage 2's base caps
set y_t2 [expr {$cy2 + $cap_gap + $hw}]
rect m7 [expr {$xref - $of_w / 2.0}] $y_out [expr {$xref + $of_w / 2.0}] $y_t2
rect m7 [expr {$xref - $hw}] [expr {$y_t2 - $hw}] [expr {$xref + $hw}] [expr {$y_t2 + $hw}]
wire rf_path out_feed [expr {$y_t2 - $y_out}] $of_w TopMetal2

# Run Lload2 straight to the right, into load_top's junction
set x_p [expr {$xref + $load2}]
place load_top $x_p $y_t2
rect m7 [expr {$xref + $hw}] [expr {$y_t2 - $hw}] [expr {$x_p - $hs}] [expr {$y_t2 + $hw}]
set lt_at [list $x_p $y_t2]

# Set dc_block_out on the tee, a down
set bo_a $pin(dc_block_out,a)
set bo_b $pin(dc_block_out,b)
set bo_at [list [expr {$xref - [lindex [mid $bo_a] 0]}] [expr {$y_t2 + $hw - [lindex $bo_a 1]}]]
place dc_block_out {*}$bo_at
set bo_box [xbox 0 {*}$bo_at $cbox(dc_block_out)]
set b_out [xbox 0 {*}$bo_at $bo_b]
wire rf_path block_out_feed $hw $lw TopMetal2

# Stand deq on Lload2's upper edge just right of dc_block_out, b down on the
# line, a up; a's feed runs right above the line, clear of its edge by more
# than the TopMetal2 space, and drops onto the line's upper edge left of
# load_top. The narrow feed thus hangs on the load top's side, which the
# decoupling holds at RF ground, and the output tee sees only the resistor
# (with the narrow feed on the tee, S21 at slow_hot fell 1 dB).
set hd [expr {$dq_w / 2.0}]
set dq_x1 [expr {max($xref + $hw, [lindex $bo_box 2]) + $dq_clear}]
set dq_at [list [expr {$dq_x1 - [lindex $cbox(deq) 0]}] [expr {$y_t2 + $hw - [lindex $pin(deq,b) 1]}]]
place deq {*}$dq_at
set dq_box [xbox 0 {*}$dq_at $cbox(deq)]
set dq_a [xbox 0 {*}$dq_at $pin(deq,a)]
set dq_b [xbox 0 {*}$dq_at $pin(deq,b)]
set dq_vss [xbox 0 {*}$dq_at $pin(deq,vss)]
if {abs([lindex $dq_b 1] - ($y_t2 + $hw)) > 0.005} { error "rf_path: deq's b is not on Lload2's edge" }
if {[lindex $dq_a 1] < [lindex $dq_b 3]} { error "rf_path: deq's a is not above its b" }
set x_db [lindex [mid $dq_b] 0]
set x_da [lindex [mid $dq_a] 0]
set y_r [expr {max([lindex $dq_a 3], $y_t2 + $hw + $dq_rise) + $hd}]
set lt_left [expr {$x_p + min([lindex $rp_box 0], [lindex $ld_box 0])}]
set x_fall [expr {$lt_left - $dq_rise - $hd}]
if {$x_fall - $hd < [lindex $dq_box 2] + $dq_rise} { error "rf_path: deq's a feed has no room to drop before load_top" }
rect m7 [expr {$x_da - $hd}] [lindex $dq_a 1] [expr {$x_da + $hd}] [expr {$y_r + $hd}]
rect m7 [expr {$x_da - $hd}] [expr {$y_r - $hd}] [expr {$x_fall + $hd}] [expr {$y_r + $hd}]
rect m7 [expr {$x_fall - $hd}] [expr {$y_t2 + $hw}] [expr {$x_fall + $hd}] [expr {$y_r + $hd}]
# Lload2 in three stretches, from the tee's centre to deq's b, on to where
# a's feed lands, and on to P; the feed from a's pin to the line's edge
set l2a [expr {$x_db - $xref}]
set l2c [expr {$x_p - $x_fall}]
wire rf_path load2_a $l2a $lw TopMetal2
wire rf_path load2_b [expr {$load2 - $l2a - $l2c}] $lw TopMetal2
wire rf_path load2_c $l2c $lw TopMetal2
wire rf_path deq_feed [expr {($y_r - [lindex [mid $dq_a] 1]) + ($x_fall - $x_da) + ($y_r - $y_t2 - $hw)}] $dq_w TopMetal2

# Run the output series line up to the pad's tee, the stub to the right
set y_b [lindex $b_out 3]
set y_t3 [expr {$y_b + $out_line}]
set x_s2 [expr {$xref + $stub_out}]
rect m7 [expr {$xref - $hw}] $y_b [expr {$xref + $hw}] [expr {$y_t3 + $hw}]
rect m7 [expr {$xref - $hw}] [expr {$y_t3 - $hw}] [expr {$x_s2 + $short_l / 2.0}] [expr {$y_t3 + $hw}]
lappend stacks [list [expr {$x_s2 - $short_l / 2.0}] [expr {$y_t3 - $hw}] [expr {$x_s2 + $short_l / 2.0}] [expr {$y_t3 + $hw}]]
short_stack {*}[lindex $stacks end]
wire rf_path out_line $out_line $lw TopMetal2
wire rf_path out_stub $stub_out $lw TopMetal2

# Turn the RFOUT pad so that its sig faces down, plane_k widths above the stub
set pad_bot [expr {$y_t3 + $hw + $px}]
set po_at [list [expr {$xref + [lindex [mid $sig] 0]}] [expr {$pad_bot + [lindex $sig 3]}]]
place rf_pad {*}$po_at 180
set po_box [xbox 180 {*}$po_at $cbox(rf_pad)]
set rfout [xbox 180 {*}$po_at $sig]
rect m7 [expr {$xref - $hw}] [expr {$y_t3 + $hw}] [expr {$xref + $hw}] $pad_bot
wire rf_path pad_out_feed [expr {$pad_bot - $y_t3}] $lw TopMetal2

#---------------------------------------------------------------------------
# Bias leaves: CB-base dividers and mirror node decouplings
#---------------------------------------------------------------------------
# Stand each divider on its stage's left fork bar, cbt's pad at its right
# edge strapped down onto the bar on TopMetal1
set dv_cbt $pin(cb_divider,cbt)
set div_boxes {}
set div_vcc {}
set div_vss {}
foreach cb [list $cb1 $cb2] {
    set x_fr [expr {[lindex $cb 0] + $fork_w}]
    set y_ft [expr {[lindex [mid $cb] 1] + $fork_half}]
    set at [list [expr {$x_fr - $div_in - [lindex $dv_cbt 2]}] [expr {$y_ft + $div_gap - [lindex $cbox(cb_divider) 1]}]]
    place cb_divider {*}$at
    set b [xbox 0 {*}$at $cbox(cb_divider)]
    if {[lindex $b 0] - [lindex $cb 0] < $cell_gap} {
        error "rf_path: a divider reaches its stage's base cap"
    }
    set cbt_pad [xbox 0 {*}$at $dv_cbt]
    rect m6 [lindex $cbt_pad 2] [expr {$y_ft - $strap_in}] [expr {[lindex $cbt_pad 2] + $strap_w}] [lindex $cbt_pad 3]
    wire rf_path cbt_strap[expr {[llength $div_boxes] + 1}] [expr {[lindex [mid $cbt_pad] 1] - $y_ft + $strap_w / 2.0}] $strap_w TopMetal1
    lappend div_boxes $b
    lappend div_vcc [xbox 0 {*}$at $pin(cb_divider,vcc)]
    lappend div_vss [xbox 0 {*}$at $pin(cb_divider,vss)]
}

# Set stage 1's mirror decoupling in the corner under its left base cap,
# left of the nets' tier, and stage 2's left of its own left base cap,
# turned so that ibias faces the core
set md_pin $pin(mirror_decap,ibias)
set md_c [lindex [mid $md_pin] 0]
set md_h [lindex $md_pin 3]
set md1_at [list [expr {$xref - $tier_half - $md_gap - 2 * $md_c}] \
    [expr {[lindex [mid $cb1] 1] - $bc_half - $cell_gap - $md_h}]]
place mirror_decap {*}$md1_at
set md1_box [xbox 0 {*}$md1_at [list 0 0 [expr {2 * $md_c}] $md_h]]
set bc2_x1 [expr {[lindex $cb2 0] - $bc_w}]
set bc2_y1 [expr {$cy2 - 2 * $bc_half}]
set y_m4 [expr {$bc2_y1 - $m4_below}]
set md2_at [list [expr {$bc2_x1 - $md_gap - $md_h}] [expr {$y_m4 + $md_c}]]
place mirror_decap {*}$md2_at 90
set md2_box [xbox 90 {*}$md2_at [list 0 0 [expr {2 * $md_c}] $md_h]]
if {[lindex $md2_box 1] - $bc1_top < $cell_gap} {
    error "rf_path: stage 2's mirror decoupling reaches stage 1's base cap"
}

# Run each ibias on Metal5, ib_w wide, from a via stack onto the core's
# Metal3 pad under the pin (core.tcl: 0.8 deep) to the decoupling's own
# ibias via stack. Beside the pin it runs in the gap between the stage's
# emitter stacks, whose Metal5 ends 0.78 below the via, and its array's
# Metal5, 2.98 above it (core.tcl), so its lower edge stands ib_low below
# the via's centre.
set hm [expr {$m4_w / 2.0}]
set hb [expr {$ib_w / 2.0}]
foreach name {ibias1 ibias2} {
    set p $pin(core,$name)
    set x_v($name) [lindex [mid $p] 0]
    set y_v($name) [expr {[lindex $p 1] - 0.25}]
    stack [expr {$x_v($name) - $hm}] [expr {$y_v($name) - $hm}] [expr {$x_v($name) + $hm}] [expr {$y_v($name) + $hm}] 3 5
    set y_c($name) [expr {$y_v($name) - $ib_low + $hb}]
    rect m5 [expr {$x_v($name) - $hb}] [expr {$y_c($name) - $hb}] [expr {$x_v($name) + $hm + 0.1}] [expr {$y_c($name) + $hb}]
}
# Stage 1's runs left over its decoupling's top edge and down onto its stack
set x_m1 [expr {[lindex $md1_box 0] + $md_c}]
set y_m1 [expr {[lindex $md1_box 3] - $md_via}]
rect m5 [expr {$x_m1 - $hb}] [expr {$y_c(ibias1) - $hb}] [expr {$x_v(ibias1) + $hm}] [expr {$y_c(ibias1) + $hb}]
rect m5 [expr {$x_m1 - $hb}] [expr {$y_m1 - 0.37}] [expr {$x_m1 + $hb}] [expr {$y_c(ibias1) + $hb}]
wire rf_path ibias_feed1 [expr {($x_v(ibias1) - $x_m1) + ($y_c(ibias1) - $y_m1) + ($y_c(ibias1) - $y_v(ibias1))}] $ib_w Metal5
# Stage 2's turns down between its base cap and its nets' tier, and runs
# left under the cap to the decoupling's side
set x_j [expr {([lindex $cb2 0] + $xref - $tier_half) / 2.0}]
set x_m2 [expr {[lindex $md2_box 2] - $md_via}]
rect m5 [expr {$x_j - $hb}] [expr {$y_c(ibias2) - $hb}] [expr {$x_v(ibias2) + $hm}] [expr {$y_c(ibias2) + $hb}]
rect m5 [expr {$x_j - $hb}] [expr {$y_m4 - $hb}] [expr {$x_j + $hb}] [expr {$y_c(ibias2) + $hb}]
rect m5 [expr {$x_m2 - 0.37}] [expr {$y_m4 - $hb}] [expr {$x_j + $hb}] [expr {$y_m4 + $hb}]
wire rf_path ibias_feed2 [expr {($y_c(ibias2) - $y_v(ibias2)) + ($x_v(ibias2) - $x_j) + ($y_c(ibias2) - $y_m4) + ($x_j - $x_m2)}] $ib_w Metal5
# Join stage 1's left base cap's guard ring to its decoupling's tap ring,
# which the plane overlaps, across cell_gap, where the two cells face
# The plane joins the core on its other three edges only, so that ring
# otherwise reaches vss through the substrate alone.
set bc1_x2 [expr {$cx1 + $bc_w}]
lappend straps [list [expr {[lindex $md1_box 0] + 0.5}] [expr {[lindex $md1_box 3] - 0.5}] \
    [expr {min($bc1_x2, [lindex $md1_box 2]) - $join}] [expr {[lindex $md1_box 3] + $cell_gap + $join}]]
# Return stage 1's divider and stage 2's decoupling to stage 2's left
# emitter_net ring on one Metal1 bus
# The ring reaches vss in metal (core.tcl ties the nets' tier to the array's
# taps); stage 1's left base cap's ring does not, as the plane joins the
# core on its other three edges. The bus runs between the divider's top and
# the base cap above; the ring's Metal1 starts 0.1 inside the tier's edge.
# These straps, inside the core's box, are painted after the plane is
# cleared from it.
set y_bus [expr {([lindex $div_boxes 0 3] + $bc2_y1) / 2.0}]
lassign [lindex $div_vss 0] x1 y1 x2 y2
lappend straps \
    [list [expr {[lindex $md2_box 2] - 0.5}] [expr {$y_bus - 0.5}] [expr {$xref - $tier_half + 1.0}] [expr {$y_bus + 0.5}]] \
    [list [expr {$x1 - 0.5}] $y1 $x2 [expr {$y_bus + 0.5}]]

#---------------------------------------------------------------------------
# The ground plane
#---------------------------------------------------------------------------
# Paint each line's plane, then clear the core but for the joins onto its
# rings along its bottom, right and top edges; paint back the places inside
# its box that hold no cell (the out feed's channel between stage 2's fork
# bars, beside stage 1's nets' tier, and right of stage 2's base cap); and
# clear the leaves last.
set in_x2 [expr {$x_s1 + $short_l / 2.0 + $px}]
set in_y2 [expr {[lindex $a_in 1] + $px}]
set band_y1 [expr {$y_t2 - $hw - $px}]
set band_x2 [expr {$x_p + $lt_x1 + $join}]
set ox [expr {min($of_w / 2.0 + $plane_k * $of_w, $fork_in - 4.0)}]
set pl_x1 [expr {$xref - $hw - $px}]
set plane {}
set cut {}
set repaint {}
set avoid [concat $stacks [list [list [expr {$x_p + $lt_x1}] [expr {$y_t2 + $lt_y1}] [expr {$x_p + $lt_x1 + $join}] [expr {$y_t2 + $lt_y2}]]]]
# Keep the holes off the core's cells that the plane meets
lappend avoid [list [expr {$xref - $tier_half}] $cy1 [expr {$xref + $tier_half}] $in_y2]
foreach {x2 y2} [list $cx2 $bc1_top $bc2r_x2 $cy2 [expr {2 * $xref - $bc2r_x2 + $bc_w}] $cy2] {
    lappend avoid [list [expr {$x2 - $bc_w}] [expr {$y2 - 2 * $bc_half}] $x2 $y2]
}
# Input: under the pad feed and the stub, down to the pad's top
plane_rect $pl_x1 $pad_top $in_x2 $in_y2
# Right of the core, from the input plane up to Lload2's
plane_rect [expr {$cx2 - $join}] $in_y2 $in_x2 $band_y1
# Lload2's band, up to load_top's own plane
plane_rect $pl_x1 $band_y1 $band_x2 [expr {$y_t2 + $hw + $px}]
# The output line, and the stub's band up to the pad's bottom
plane_rect $pl_x1 $y_t2 [expr {$xref + $hw + $px}] $y_t3
plane_rect $pl_x1 [expr {$y_t3 - $hw - $px}] [expr {$x_s2 + $short_l / 2.0 + $px}] $pad_bot
keep_out [list $cx1 $cy1 $cx2 $cy2] $join {b r t}
lappend cut [list $cx1 $cy1 $cx2 $cy2]
foreach b [list \
        [list [expr {$xref - $ox}] $y_out [expr {$xref + $ox}] $cy2] \
        [list $pl_x1 $cy1 [expr {$xref - $tier_half + $join}] $in_y2] \
        [list [expr {$xref + $tier_half - $join}] $cy1 $cx2 $in_y2] \
        [list [expr {$bc2r_x2 - $join}] [expr {$bc1_top - $join}] $cx2 $cy2]] {
    rect m1 {*}$b
    lappend repaint $b
}
# Right of the RFIN pad, the stub's plane reaches plane_k widths below it
if {$in_x2 > [lindex $pi_box 2]} {
    plane_rect [lindex $pi_box 2] [expr {$y_t1 - $hw - $px}] $in_x2 $pad_top
}
keep_out $pi_box 0 {}
keep_out $po_box 0 {}
# Keep load_decap, which stands over Lload2's band, out of it but for its ring
set ld_top [xbox 0 {*}$lt_at $ld_box]
keep_out $ld_top $join {l b}
lappend avoid $ld_top
keep_out $bi_box 0 {}
keep_out $bo_box $join {l b r t}
lassign $dq_box x1 y1 x2 y2
set dq_keep [list [expr {$x1 - $m1_gap}] [expr {$y1 - $m1_gap}] [expr {$x2 + $m1_gap}] [expr {$y2 + $m1_gap}]]
keep_out $dq_keep 0 {}
if {[lindex [mid $dq_vss] 0] > ($x1 + $x2) / 2.0} {
    rect m1 [lindex $dq_vss 0] [lindex $dq_vss 1] [expr {$x2 + $m1_gap + 0.5}] [lindex $dq_vss 3]
} else {
    rect m1 [expr {$x1 - $m1_gap - 0.5}] [lindex $dq_vss 1] [lindex $dq_vss 2] [lindex $dq_vss 3]
}
lappend avoid $pi_box $po_box $bi_box $bo_box $dq_keep
# Keep the holes pad_exit from the pads, so that the plane leaves each
# ground pad's Metal1 whole over the deck's recommended exit length (Pad.fR)
foreach b [list $pi_box $po_box] {
    lassign $b x1 y1 x2 y2
    lappend avoid [list [expr {$x1 - $pad_exit}] [expr {$y1 - $pad_exit}] [expr {$x2 + $pad_exit}] [expr {$y2 + $pad_exit}]]
}
# Clear the plane off stage 2's divider, whose vss a strap joins to it, and
# off stage 1's mirror decoupling but for its tap ring
lassign [lindex $div_boxes 1] x1 y1 x2 y2
set dv_keep [list [expr {$x1 - $m1_gap}] [expr {$y1 - $m1_gap}] [expr {$x2 + $m1_gap}] [expr {$y2 + $m1_gap}]]
keep_out $dv_keep 0 {}
lassign [lindex $div_vss 1] x1 y1 x2 y2
rect m1 [expr {[lindex $dv_keep 0] - 0.5}] $y1 $x2 $y2
keep_out $md1_box 0.5 {l b r t}
lappend avoid $dv_keep $md1_box
foreach b $straps { rect m1 {*}$b }
set vss_box [list $pl_x1 $pad_top [expr {$pl_x1 + 1.0}] [expr {$pad_top + 1.0}]]
lappend avoid $vss_box
puts "rf_path: [perforate] holes in the plane"

# Label the top cell's pins
top_pin rfin m7 [list [lindex $rfin 0] [expr {[lindex $rfin 3] - 0.5}] [lindex $rfin 2] [lindex $rfin 3]]
top_pin rfout m7 [list [lindex $rfout 0] [lindex $rfout 1] [lindex $rfout 2] [expr {[lindex $rfout 1] + 0.5}]]
top_pin vss m1 $vss_box
top_pin vcc m7 [xbox 0 {*}$lt_at $lt_vcc]
foreach b $div_vcc {
    top_pin vcc m7 [list [lindex $b 0] [expr {[lindex $b 3] - 0.5}] [lindex $b 2] [lindex $b 3]]
}
foreach {name layer} {c1 m7 cbt1 m6 cbt2 m6 ibias1 m2 ibias2 m2} {
    top_pin $name $layer $pin(core,$name)
}
gds write $out_dir/rf_path.gds

# Append the wires to the list, replacing any that an earlier run appended
set kept {}
foreach line [split [string trimright $text \n] \n] {
    if {[regexp {^(rf_path|load_top) } $line] || [string match "# rf_path.tcl*" $line]} { continue }
    lappend kept $line
}
set channel [open $out_dir/wires.txt w]
foreach line $kept { puts $channel $line }
puts $channel "# rf_path.tcl: TopMetal2 lines and feeds of the RF path and its load top, over the plane;"
puts $channel "# rf_path.tcl: lengths from pin to pin along the centre line, from a tee's centre; the"
puts $channel "# rf_path.tcl: stubs to the centre of their via stack; load2 to P, the centre of load_top's"
puts $channel "# rf_path.tcl: 15 um junction square; load_top's feeds from P along the spine's centre"
puts $channel "# rf_path.tcl: line, then across half the spine to the leaf's pin, a plate's pin on the"
puts $channel "# rf_path.tcl: square's edge. Lload2 runs in three stretches: load2_a from the output tee's"
puts $channel "# rf_path.tcl: centre to deq's b pin on its upper edge, load2_b on to where deq's feed lands,"
puts $channel "# rf_path.tcl: load2_c on to P; deq_feed, which bends twice, runs from deq's a pin up, right"
puts $channel "# rf_path.tcl: above the line and down to its upper edge. The ibias feeds bend too."
foreach line $wires { puts $channel $line }
close $channel

puts [format "rf_path: core at 0 0, xref %.2f; tees at y %.2f, %.2f, %.2f; P at %.2f %.2f" \
    $xref $y_t1 $y_t2 $y_t3 $x_p $y_t2]

} err]
if {$failed} {
    puts stderr "rf_path.tcl: $::errorInfo"
    exit 1
}
exit 0
