# Cascode stage leaf cells and their placement in Magic
#
# Draws the leaves hbt_array, emitter_net, base_cap, coupling_cap, mirror and
# lb_damp, then their placement: stage1 and stage2 (one drawing, two Lb
# lengths, stage 1's Lb lines damped) and core (both stages and Cc), into
# build/layout/, one GDS each, with every
# cell's lower-left corner at the origin except the stages', whose origin is
# hbt_array's. Writes build/layout/wires.txt, the drawn length of every RF
# wire between leaves, for the lumped lines at the level above. Run from the
# project's root by `make layout`. npn13G2 is the kit's fixed cell, read with
# `gds readonly true`; rppd, cap_rfcmim and cap_cmim come from the kit's
# Magic generators. Sizes are in um.
#
# Not drawn, and schematic only: the CB-base divider, the mirror node's
# decoupling, the load top's decoupling and resonant plates, the own VCC
# branch, the load stubs and the matching networks. The ground return is the
# substrate taps' rings; no metal ground plane is drawn.

# Set the stage's sizes
# strap_w: least Metal2, as the CE-CB node's capacitance is budgeted.
# pad_in, pad_out: via pads beside each bar, clear of the device and its ring.
# pad_h: one TopVia1 (0.42, Metal5 0.1 round it); taller pads gain little
# inductance and add capacitance to the substrate taps beside them.
# tv1_sur: TopMetal1 beyond a TopVia1 stack (the deck asks 0.42 beyond a cut).
# tm1_gap: TopMetal1 spacing, the deck's 1.64 and a margin.
# in_w: at least the pads need; a wider in edge couples more to out.
# bcb_w: TopMetal1 bus width, 3 um for a low inductance.
# out_w: Metal5 bus width; wider brings out's edge nearer in.
# stub_w: least TopMetal2, the part of out that crosses bcb.
# tv2_cut, tv2_sur: one TopVia2 and the TopMetal enclosure round it.
# bcb_lift: bcb's TopVia1 this far up its pads, away from out.
# pin_w: width of the in and bcb pins.
# re_w, re_l: R_E of one CE pair, 16.5 ohm, half of a unit's 33 ohm.
# ce_w, ce_l, ce_wfeed: the pair's bypass, series-resonant near 140 GHz;
# l runs along its feed, which enters the edge of width w.
# ce_ret_w: Metal5 from the bypass's bottom plate to its ring.
# cb_side, cb_wfeed: one of C_B's four 150 fF plates and its feed.
# cb_ret_w: Metal5 from C_B's bottom plates to their ring.
# rb_w, rb_l: R_B, 2 kohm, and each of its four copies in the reference's
# base path.
# rref_w, rref_l: R_E_ref, 33 ohm, as one CE unit's share of R_E.
# cc_side: Cc's plate, the schematic's 3.9 um (23 fF).
# cc_stub: Cc's pin stubs beyond its Metal5, short for little feed inductance.
# ls1, ls2: Lb line from the bcb bus's end to the fork bar, stage 1 and 2.
# dp_w, dp_l: stage 1's Lb damping resistor, about 66 ohm, four times R_E's
# length over width, so it shares R_E's generator and tracks it.
# tm1_min: least TopMetal1 width (the deck's 1.64): lb_damp's pads and the
# damping wire, narrow so that it adds little to the Lb line beside it.
# lb_w: Lb line width, the bus's own.
# fork_w: fork bar width, the plate feeds' own.
# jbar_w: emitter join bar, TopMetal1, wide for a low inductance.
# efeed_w: pair feed from a join bar to its emitter_net.
# infeed_w: in feed down the stage's axis on TopMetal2, the in pin's width;
# TopMetal2 lies higher than TopMetal1, so 4.5 um keeps about the width to
# height of the 3 um TopMetal1 lines, and its thicker metal loses less.
# is_w: interstage line from Cc's b to stage 2's in.
set size [dict create \
    n_ce      4    \
    strap_w   0.2  \
    pad_in    1.6  \
    pad_out   2.3  \
    pad_h     0.7  \
    tv1_sur   0.35 \
    tm1_gap   1.8  \
    in_w      2.7  \
    out_w     2.2  \
    bcb_w     3.0  \
    stub_w    2.0  \
    tv2_cut   0.9  \
    tv2_sur   0.5  \
    bcb_lift  2.0  \
    pin_w     3.0  \
    re_w      12.0 \
    re_l      0.5  \
    ce_w      11.0 \
    ce_l      11.0 \
    ce_wfeed  6.0  \
    ce_ret_w  3.0  \
    cb_side   10.0 \
    cb_wfeed  8.0  \
    cb_ret_w  8.0  \
    rb_w      0.5  \
    rb_l      3.7  \
    rref_w    6.0  \
    rref_l    0.5  \
    cc_side   3.9  \
    cc_stub   1.0  \
    ls1       12.0 \
    ls2       5.0  \
    dp_w      3.0  \
    dp_l      0.5  \
    tm1_min   1.64 \
    lb_w      3.0  \
    fork_w    8.0  \
    jbar_w    4.0  \
    efeed_w   4.0  \
    infeed_w  4.5  \
    is_w      3.0  \
]

# Measure the kit's npn13G2 about its origin
# Its inner cell is mirrored, so the collector bar is the upper one. Its Activ
# ring is 0.5 wide and reaches ring_yt above the origin but 0.45 less below;
# at these pitches neighbours share one side of it.
set npn [dict create \
    psd_x  3.35   psd_yb 3.33   psd_yt 3.78  \
    c_yb   1.01   c_yt   1.25   \
    b_yb  -1.26   b_yt  -1.02   \
    e_yb  -0.785  e_yt   0.77   e_x    0.925 \
    ring_yt 3.58  ring_side 0.5 px     5.8   \
]

# Note the generators' fixed margins
# cap_rfcmim: Metal5 0.6 round the MIM, guard ring 3.0 out and 2.0 wide,
# pSD 0.03 beyond; rppd: contact rows 0.24 past the body (their Metal2 0.36
# wide and 0.37 long), its guard ring's Metal1 0.64 beside the body, its pSD
# edge 1.17 past the body's ends and 0.74 beside it; rppd's nx repeats a
# 0.5 um body every 0.98 um in one ring
set gen [dict create \
    m5_sur 0.6  top_in 0.2  ring_gap 3.0  ring_w 2.0  psd_sur 0.03 \
    rp_head 0.24  rp_side 0.64  rp_psd 1.17  rp_psd_x 0.74 \
    rp_hw 0.18  rp_hh 0.185  rp_pitch 0.98 \
]

# Draw everything, failing on any error
# Magic itself exits with status 0 after a script error.
set failed [catch {

source [file join [file dirname [info script]] draw.tcl]

gds readonly true
gds read $kit_gds

dict with size {}
dict with npn {}
dict with gen {}

# Generate the passive devices
device rppd_re rppd w $re_w l $re_l bar 0
device rfcmim_ce cap_rfcmim w $ce_w l $ce_l tconnect 0 bconnect 0
device rfcmim_cb cap_rfcmim w $cb_side l $cb_side nx 1 ny 2 tconnect 0 bconnect 0
device cmim_cc cap_cmim w $cc_side l $cc_side
device rppd_rb rppd w $rb_w l $rb_l nx 5 bar 0
# R_E_ref's ring has no contacts on the side it shares with the row's ring
# Two contact rows there would lie closer than the deck's 0.18.
device rppd_ref rppd w $rref_w l $rref_l bar 0 gbc 0
device rppd_dp rppd w $dp_w l $dp_l bar 0
set rp_hy [expr {$re_l / 2.0 + $rp_psd}]

#---------------------------------------------------------------------------
# hbt_array: CE CE REF CE CE, each CB upside down one row above its CE
#---------------------------------------------------------------------------
load hbt_array -silent
set ncol [expr {$n_ce + 1}]
set kref [expr {$n_ce / 2}]
set y_ce $psd_yb
# Share the ring side between the rows
# The CB is flipped, so its base faces the top edge and its collector the CE.
set y_cb [expr {$y_ce + 2 * $ring_yt - $ring_side}]
set sw [expr {$strap_w / 2.0}]
set xs {}
set ce_cols {}
for {set k 0} {$k < $ncol} {incr k} {
    lappend xs [expr {$psd_x + $k * $px}]
    if {$k != $kref} { lappend ce_cols $k }
}
set xref [lindex $xs $kref]
set x_first [lindex $xs [lindex $ce_cols 0]]
set x_last [lindex $xs [lindex $ce_cols end]]

# Place the transistors, reference centred
foreach k $ce_cols {
    place npn13G2 [lindex $xs $k] $y_ce
    place npn13G2 [lindex $xs $k] $y_cb v
}
place npn13G2 $xref $y_ce

# Tap the substrate on shared ring sides
# Magic notes that parent and child disagree on pSD where these overlap the
# kit cell's ring; the union it writes is what the DRC deck checks.
for {set k 0} {$k <= $ncol} {incr k} {
    set xt [expr {$psd_x + ($k - 0.5) * $px}]
    set rows [list [list [expr {$y_ce - $psd_yb}] [expr {$y_ce + $psd_yt}]]]
    # Tap the CB row only beside a CB
    if {([expr {$k - 1}] in $ce_cols) || ($k in $ce_cols)} {
        lappend rows [list [expr {$y_cb - $psd_yt}] [expr {$y_cb + $psd_yb}]]
    }
    foreach row $rows {
        lassign $row lo hi
        rect psc [expr {$xt - 0.2}] [expr {$lo + 0.9}] [expr {$xt + 0.2}] [expr {$hi - 0.9}]
    }
}

# Set the via pads and the buses
# Every base and CB collector bar runs out on Metal1 to a pad on each side,
# pad_in to pad_out from the device's centre, with stacked vias up to its
# bus. in (TopMetal1) lies over the CE bases at the bottom edge. bcb
# (TopMetal1) lies over the CB bases at the top edge, its TopVia1 bcb_lift up
# the pad, away from out. out runs between the rows on Metal5, whose thin
# sides couple less to in and bcb than TopMetal1's would.
set in_p1 [expr {$y_ce + $b_yt - $pad_h}]
set in_p2 [expr {$y_ce + $b_yt}]
set bcb_p0 [expr {$y_cb - $b_yt + 0.09}]
set bcb_p1 [expr {$bcb_p0 + $bcb_lift}]
set bcb_p2 [expr {$bcb_p1 + $pad_h}]
set out_p2 [expr {$y_cb - $c_yb}]
set out_p1 [expr {$out_p2 - $pad_h}]
set in_y2 [expr {max($in_w, $in_p2 + $tv1_sur)}]
set out_y2 [expr {$out_p2 + 0.02}]
set out_y1 [expr {$out_y2 - $out_w}]
set bcb_y1 [expr {$bcb_p1 - $tv1_sur}]
set height [expr {max($bcb_y1 + $bcb_w, $bcb_p2 + $tv1_sur, $y_cb + $psd_yb)}]
set bus_x1 [expr {$x_first - $pad_out - $tv1_sur}]
set bus_x2 [expr {$x_last + $pad_out + $tv1_sur}]

# Draw the buses
rect m6 $bus_x1 0 $bus_x2 $in_y2
rect m5 $bus_x1 $out_y1 $bus_x2 $out_y2
rect m6 $bus_x1 $bcb_y1 $bus_x2 $height

# Lift out to TopMetal2 over bcb at the centre
# No CB stands above the reference, so out's stub climbs there, through one
# TopVia1 and one TopVia2 on a least TopMetal1 island midway between in and
# bcb; Metal5 reaches down to it.
set hs [expr {$stub_w / 2.0}]
set hi [expr {$tv2_cut / 2.0 + $tv2_sur}]
set yi [expr {($in_y2 + $bcb_y1) / 2.0}]
if {$yi - $hi < $in_y2 + $tm1_gap || $yi + $hi > $bcb_y1 - $tm1_gap} {
    error "hbt_array: no room for out's TopMetal1 island at $yi"
}
rect m5 [expr {$xref - $hi}] [expr {min($yi - $hi, $out_y1)}] [expr {$xref + $hi}] [expr {max($yi + $hi, $out_y2)}]
rect m6 [expr {$xref - $hi}] [expr {$yi - $hi}] [expr {$xref + $hi}] [expr {$yi + $hi}]
stack [expr {$xref - $hi + $tv1_sur}] [expr {$yi - $hi + $tv1_sur}] [expr {$xref + $hi - $tv1_sur}] [expr {$yi + $hi - $tv1_sur}] 5 6
stack [expr {$xref - $hi}] [expr {$yi - $hi}] [expr {$xref + $hi}] [expr {$yi + $hi}] 6 7
rect m7 [expr {$xref - $hs}] [expr {$yi - $hi}] [expr {$xref + $hs}] $height

# Run emitters down to the edge
foreach k [concat $ce_cols $kref] {
    set x [lindex $xs $k]
    rect m2 [expr {$x - $e_x}] 0 [expr {$x + $e_x}] [expr {$y_ce + $e_yb + 0.1}]
}

# Widen the reference's base bar to its via pad
rect m1 [expr {$xref - $pad_out}] [expr {$y_ce + $b_yb}] [expr {$xref + $pad_out}] [expr {$y_ce + $b_yt}]

foreach k $ce_cols {
    set x [lindex $xs $k]
    # Widen the bars to their pads
    rect m1 [expr {$x - $pad_out}] [expr {$y_ce + $b_yb}] [expr {$x + $pad_out}] [expr {$y_ce + $b_yt}]
    rect m1 [expr {$x - $pad_out}] [expr {$y_cb - $b_yt}] [expr {$x + $pad_out}] [expr {$y_cb - $b_yb}]
    rect m1 [expr {$x - $pad_out}] [expr {$y_cb - $c_yt}] [expr {$x + $pad_out}] [expr {$y_cb - $c_yb}]
    foreach s {-1 1} {
        set x1 [expr {min($x + $s * $pad_in, $x + $s * $pad_out)}]
        set x2 [expr {max($x + $s * $pad_in, $x + $s * $pad_out)}]
        # Stack CE bases to in
        stack $x1 $in_p1 $x2 $in_p2 1 6
        # Stack CB bases to bcb
        stack $x1 $bcb_p0 $x2 $bcb_p2 1 5
        stack $x1 $bcb_p1 $x2 $bcb_p2 5 6
        # Stack CB collectors to out
        stack $x1 $out_p1 $x2 $out_p2 1 5
    }
    # Strap CE collector to CB emitter
    rect m2 [expr {$x - $sw}] [expr {$y_ce + $c_yb - 0.015}] [expr {$x + $sw}] [expr {$y_cb - $e_yt + 0.1}]
    stack [expr {$x - $sw}] [expr {$y_ce + $c_yb + 0.03}] [expr {$x + $sw}] [expr {$y_ce + $c_yt - 0.01}] 1 2
}

# Take the reference collector down
rect m2 [expr {$xref - $pad_in - 0.4}] [expr {$y_ce + $c_yb + 0.02}] [expr {$xref - 0.4}] [expr {$y_ce + $c_yt - 0.01}]
rect m2 [expr {$xref - $pad_in - 0.4}] 0 [expr {$xref - $pad_in}] [expr {$y_ce + $c_yt - 0.01}]
stack [expr {$xref - 0.8}] [expr {$y_ce + $c_yb + 0.03}] [expr {$xref - 0.4}] [expr {$y_ce + $c_yt - 0.01}] 1 2
# Take the reference base down
stack [expr {$xref + $pad_in}] [expr {$y_ce + $b_yb}] [expr {$xref + $pad_out}] [expr {$y_ce + $b_yt}] 1 2
rect m2 [expr {$xref + $pad_in}] 0 [expr {$xref + $pad_in + 0.4}] [expr {$y_ce + $b_yt}]

# Label ports in schematic order
# in, out and bcb are fed at the row's centre, so their pins sit there;
# out's on TopMetal2 lies over bcb's on TopMetal1.
set hp [expr {$pin_w / 2.0}]
pin in m6 [expr {$xref - $hp}] 0 [expr {$xref + $hp}] 0.5
set i 0
foreach k $ce_cols {
    set x [lindex $xs $k]
    pin m[incr i] m2 [expr {$x - $sw}] [expr {$y_ce + $c_yt + 0.3}] [expr {$x + $sw}] [expr {$y_ce + $c_yt + 0.8}]
}
pin out m7 [expr {$xref - $hs}] [expr {$height - 0.5}] [expr {$xref + $hs}] $height
pin bcb m6 [expr {$xref - $hp}] [expr {$height - 0.5}] [expr {$xref + $hp}] $height
set i 0
foreach k $ce_cols {
    set x [lindex $xs $k]
    pin e[incr i] m2 [expr {$x - $e_x}] 0 [expr {$x + $e_x}] 0.5
}
pin iref_c m2 [expr {$xref - $pad_in - 0.4}] 0 [expr {$xref - $pad_in}] 0.5
pin iref_b m2 [expr {$xref + $pad_in}] 0 [expr {$xref + $pad_in + 0.4}] 0.5
pin iref_e m2 [expr {$xref - $e_x}] 0 [expr {$xref + $e_x}] 0.5
set xt [expr {$psd_x - 0.5 * $px}]
pin vss m1 [expr {$xt - 0.2}] [expr {$y_ce - 0.5}] [expr {$xt + 0.2}] [expr {$y_ce + 0.5}]
gds write $out_dir/hbt_array.gds

#---------------------------------------------------------------------------
# emitter_net: one CE pair's R_E above its bypass plate
#---------------------------------------------------------------------------
load emitter_net -silent
set rx [expr {$ce_w / 2.0 + $m5_sur + $ring_gap + $ring_w}]
set ry [expr {$ce_l / 2.0 + $m5_sur + $ring_gap + $ring_w}]
set c0 [expr {$rx + $psd_sur}]
set c0y [expr {$ry + $psd_sur}]
place rfcmim_ce $c0 $c0y
# Abut R_E's guard ring on the plate's
# Overlapping rings would put two contact grids on one Activ.
set yr [expr {$c0y + $ry + $rp_hy - $psd_sur}]
place rppd_re $c0 $yr
set en_top [expr {$yr + $rp_hy}]
set en_w [expr {2 * $c0}]
set r1 [expr {$yr + $re_l / 2.0 + $rp_head}]
set r2 [expr {$yr - $re_l / 2.0 - $rp_head}]

# Ground R_E's lower end on both rings
rect m1 [expr {$c0 - $re_w / 2.0 - $rp_side}] [expr {$c0y + $ry - 0.2}] \
    [expr {$c0 + $re_w / 2.0 + $rp_side}] $r2

# Feed the top plate from e
rect m6 [expr {$c0 - $ce_wfeed / 2.0}] [expr {$c0y + $ce_l / 2.0 - $top_in - 0.1}] \
    [expr {$c0 + $ce_wfeed / 2.0}] $en_top
# Lift R_E's upper end to the feed
stack [expr {$c0 - 0.6}] [expr {$r1 - 0.12}] [expr {$c0 + 0.6}] [expr {$r1 + 0.12}] 2 5
stack [expr {$c0 - 0.31}] [expr {$r1 - 0.31}] [expr {$c0 + 0.31}] [expr {$r1 + 0.31}] 5 6

# Drop the bottom plate to the ring
set m5_edge [expr {$c0y - $ce_l / 2.0 - $m5_sur}]
set ring_lo [expr {$c0y - $ry + 0.07}]
set ring_hi [expr {$c0y - $ry + $ring_w - 0.07}]
rect m5 [expr {$c0 - $ce_ret_w / 2.0}] $ring_lo [expr {$c0 + $ce_ret_w / 2.0}] [expr {$m5_edge + 0.1}]
stack [expr {$c0 - $ce_ret_w / 2.0 + 0.1}] [expr {$ring_lo + 0.1}] \
    [expr {$c0 + $ce_ret_w / 2.0 - 0.1}] [expr {$ring_hi - 0.1}] 1 5

pin e m6 [expr {$c0 - $ce_wfeed / 2.0}] [expr {$en_top - 0.5}] [expr {$c0 + $ce_wfeed / 2.0}] $en_top
pin vss m1 [expr {$c0 + $ce_ret_w / 2.0 + 0.3}] $ring_lo [expr {$c0 + $ce_ret_w / 2.0 + 1.3}] [expr {$ring_lo + 0.5}]
gds write $out_dir/emitter_net.gds
# Keep what the stage needs: centre, plate ring's top, width, height
set en_cx $c0
set en_ring_top [expr {$c0y + $ry}]
set en_activ [expr {$rx}]

#---------------------------------------------------------------------------
# base_cap: half of C_B, two plates in a column, each fed from the right edge
#---------------------------------------------------------------------------
load base_cap -silent
# Place the generator's 1 x 2 array, centred
# It spaces the Metal5 plates 0.6 apart.
set cb_pitch [expr {$cb_side + 2 * $m5_sur + 0.6}]
set m5_hx [expr {$cb_side / 2.0 + $m5_sur}]
set m5_hy [expr {($cb_pitch + $cb_side + 2 * $m5_sur) / 2.0}]
set rx [expr {$m5_hx + $ring_gap + $ring_w}]
set ry [expr {$m5_hy + $ring_gap + $ring_w}]
set c0 [expr {$rx + $psd_sur}]
set c0y [expr {$ry + $psd_sur}]
set bc_w [expr {2 * $c0}]
set bc_cy $c0y
place rfcmim_cb $c0 $c0y

# Join the bottom plates
rect m5 [expr {$c0 - $m5_hx}] [expr {$c0y - $m5_hy}] [expr {$c0 + $m5_hx}] [expr {$c0y + $m5_hy}]

# Feed each top plate straight across the ring to the right edge
# Lb's fork lands on both feeds from the right, so no feed crosses a plate.
set hf [expr {$cb_wfeed / 2.0}]
foreach s {1 -1} name {cbt1 cbt2} {
    set yc [expr {$c0y + $s * $cb_pitch / 2.0}]
    rect m6 $c0 [expr {$yc - $hf}] $bc_w [expr {$yc + $hf}]
    pin $name m6 [expr {$bc_w - 0.5}] [expr {$yc - $hf}] $bc_w [expr {$yc + $hf}]
}

# Return Metal5 to the ring above, below and on the left
# The right side is left to the feeds, away from their TopMetal1.
set a [expr {$c0 - $cb_ret_w / 2.0}]
set b [expr {$c0 + $cb_ret_w / 2.0}]
set lo [expr {$c0y - $ry + 0.07}]
set hi [expr {$c0y + $ry - 0.07}]
set lo_in [expr {$c0y - $ry + $ring_w - 0.07}]
set hi_in [expr {$c0y + $ry - $ring_w + 0.07}]
set left [expr {$c0 - $rx + 0.07}]
set left_in [expr {$c0 - $rx + $ring_w - 0.07}]
set ya [expr {$c0y - $cb_ret_w / 2.0}]
set yb [expr {$c0y + $cb_ret_w / 2.0}]
rect m5 $a $lo $b $hi
rect m5 $left $ya $c0 $yb
foreach {x1 y1 x2 y2} [list $a $lo $b $lo_in  $a $hi_in $b $hi  $left $ya $left_in $yb] {
    stack [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 1 5
}
pin vss m1 [expr {$b + 0.3}] $lo [expr {$b + 1.3}] [expr {$lo + 0.5}]
gds write $out_dir/base_cap.gds

#---------------------------------------------------------------------------
# coupling_cap: Cc, top plate out to a at the left, bottom plate to b at the right
#---------------------------------------------------------------------------
load coupling_cap -silent
set cc_m5 [expr {$cc_side / 2.0 + $m5_sur}]
set cc_top [expr {$cc_side / 2.0 - $top_in}]
set cc_x [expr {$cc_stub + $cc_m5}]
set cc_y $cc_m5
place cmim_cc $cc_x $cc_y
set cc_y1 [expr {$cc_y - $cc_top}]
set cc_y2 [expr {$cc_y + $cc_top}]
set cc_right [expr {$cc_x + $cc_m5 + $cc_stub}]

# Run the top plate out past the bottom plate
# Only the stub's first 0.8 um lies over Metal5, which adds little to Cc.
rect m6 0 $cc_y1 [expr {$cc_x - $cc_top}] $cc_y2
# Run the bottom plate out the other side
rect m5 [expr {$cc_x + $cc_m5}] $cc_y1 $cc_right $cc_y2

pin a m6 0 $cc_y1 0.5 $cc_y2
pin b m5 [expr {$cc_right - 0.5}] $cc_y1 $cc_right $cc_y2
gds write $out_dir/coupling_cap.gds

#---------------------------------------------------------------------------
# mirror: R_B common-centroid among its four copies, R_E_ref above
#---------------------------------------------------------------------------
# One row of five bodies in one ring: p0 p1 R_B p3 p4. R_B runs from ibias
# at its top to in at its bottom; the copies chain ibias, p1, p0, p4, p3 to
# rb4, so each pair of sides holds one copy and the chain's hops alternate
# ends. R_E_ref lies above, next to the reference's pins.
load mirror -silent
set mx [expr {$rref_w / 2.0 + $rp_psd_x}]
set rb_hy [expr {$rb_l / 2.0 + $rp_psd}]
set ref_hy [expr {$rref_l / 2.0 + $rp_psd}]
set yb $rb_hy
place rppd_rb $mx $yb
# Abut R_E_ref's ring on the row's
set yr [expr {$yb + $rb_hy + $ref_hy - 2 * $psd_sur}]
place rppd_ref $mx $yr
set mir_h [expr {$yr + $ref_hy}]
set ht [expr {$yb + $rb_l / 2.0 + $rp_head}]
set hb [expr {$yb - $rb_l / 2.0 - $rp_head}]
for {set i 0} {$i < 5} {incr i} {
    set hx($i) [expr {$mx + ($i - 2) * $rp_pitch}]
}
# Pitch of the reference's collector and base pins about its emitter
set ir_dx [expr {$pad_in + 0.2}]

# Join ibias's heads, rb1's and rb3's on Metal2
rect m2 [expr {$hx(1) - $rp_hw}] [expr {$ht - $rp_hh}] [expr {$hx(2) + $rp_hw}] [expr {$ht + $rp_hh}]
rect m2 [expr {$hx(0) - $rp_hw}] [expr {$hb - $rp_hh}] [expr {$hx(1) + $rp_hw}] [expr {$hb + $rp_hh}]
rect m2 [expr {$hx(3) - $rp_hw}] [expr {$hb - $rp_hh}] [expr {$hx(4) + $rp_hw}] [expr {$hb + $rp_hh}]
# Hop rb2 from p0 to p4 on Metal4
# A head's own Metal2 is under the deck's least area, so its pads run on
# over the ring.
set hp2 [expr {$ht + $rp_hh + 0.25}]
foreach i {0 4} {
    stack [expr {$hx($i) - $rp_hw}] [expr {$ht - $rp_hh}] [expr {$hx($i) + $rp_hw}] $hp2 2 4
}
rect m4 [expr {$hx(0) - $rp_hw}] [expr {$ht - $rp_hh}] [expr {$hx(4) + $rp_hw}] [expr {$ht + $rp_hh}]
# Take in down to the bottom edge
rect m2 [expr {$hx(2) - $rp_hw}] 0 [expr {$hx(2) + $rp_hw}] [expr {$hb + $rp_hh}]
# Take ibias and rb4 up over R_E_ref on Metal3, to the reference's pitch
set jy1 [expr {$mir_h - 0.55}]
set jy2 [expr {$mir_h - 0.25}]
foreach i {1 3} s {-1 1} {
    set x $hx($i)
    set xp [expr {$mx + $s * $ir_dx}]
    stack [expr {$x - $rp_hw}] [expr {$ht - $rp_hh}] [expr {$x + $rp_hw}] $hp2 2 3
    rect m3 [expr {$x - 0.15}] [expr {$ht - $rp_hh}] [expr {$x + 0.15}] $jy2
    rect m3 [expr {min($x, $xp) - 0.2}] $jy1 [expr {max($x, $xp) + 0.2}] $jy2
    rect m3 [expr {$xp - 0.2}] $jy1 [expr {$xp + 0.2}] $mir_h
}
# Take eref up at the emitter pin's width
set rt [expr {$yr + $rref_l / 2.0 + $rp_head}]
rect m2 [expr {$mx - $e_x}] [expr {$rt - $rp_hh}] [expr {$mx + $e_x}] $mir_h
# Ground R_E_ref's lower end on both rings
set rl [expr {$yr - $rref_l / 2.0 - $rp_head}]
rect m1 [expr {$mx - $rref_w / 2.0 - $rp_side}] [expr {$yb + $rb_hy - 0.2}] \
    [expr {$mx + $rref_w / 2.0 + $rp_side}] $rl

set ring_m1 [expr {2 * $rp_pitch + $rb_w / 2.0 + $rp_side}]
pin ibias m3 [expr {$mx - $ir_dx - 0.2}] [expr {$mir_h - 0.3}] [expr {$mx - $ir_dx + 0.2}] $mir_h
pin in m2 [expr {$hx(2) - $rp_hw}] 0 [expr {$hx(2) + $rp_hw}] 0.3
pin rb4 m3 [expr {$mx + $ir_dx - 0.2}] [expr {$mir_h - 0.3}] [expr {$mx + $ir_dx + 0.2}] $mir_h
pin eref m2 [expr {$mx - $e_x}] [expr {$mir_h - 0.3}] [expr {$mx + $e_x}] $mir_h
pin vss m1 [expr {$mx - $ring_m1}] [expr {$yb - 0.5}] [expr {$mx - $ring_m1 + 0.16}] [expr {$yb + 0.5}]
gds write $out_dir/mirror.gds

#---------------------------------------------------------------------------
# lb_damp: one Lb line's damping resistor, a pad on TopMetal1 at each end
#---------------------------------------------------------------------------
# The body runs across the cell, a at its top head and b at its bottom. Each
# head climbs to Metal5, which carries it out past the ring to a least
# TopMetal1 pad; the pads stand one TopMetal1 gap apart, which the heads'
# 0.98 um pitch alone can't give.
load lb_damp -silent
set dx [expr {$dp_w / 2.0 + $rp_psd_x}]
set dp_pad [expr {($tm1_gap + $tm1_min) / 2.0}]
set hm [expr {$tm1_min / 2.0}]
set dy [expr {$dp_pad + $hm}]
place rppd_dp $dx $dy
set dp_head [expr {$dp_l / 2.0 + $rp_head}]
foreach name {a b} s {1 -1} {
    set yh [expr {$dy + $s * $dp_head}]
    set yp [expr {$dy + $s * $dp_pad}]
    # Stack the head to Metal5 and run it out to the pad
    stack [expr {$dx - 1.0}] [expr {$yh - 0.12}] [expr {$dx + 1.0}] [expr {$yh + 0.12}] 2 5
    rect m5 [expr {$dx - 1.0}] [expr {min($yh - 0.12, $yp - 0.31)}] [expr {$dx + 1.0}] [expr {max($yh + 0.12, $yp + 0.31)}]
    stack [expr {$dx - 0.31}] [expr {$yp - 0.31}] [expr {$dx + 0.31}] [expr {$yp + 0.31}] 5 6
    rect m6 [expr {$dx - $hm}] [expr {$yp - $hm}] [expr {$dx + $hm}] [expr {$yp + $hm}]
    pin $name m6 [expr {$dx - $hm}] [expr {$yp - $hm}] [expr {$dx + $hm}] [expr {$yp + $hm}]
}
set dp_ring [expr {$dp_w / 2.0 + $rp_side}]
pin vss m1 [expr {$dx - $dp_ring}] [expr {$dy - 0.5}] [expr {$dx - $dp_ring + 0.16}] [expr {$dy + 0.5}]
gds write $out_dir/lb_damp.gds
# Keep its half sizes: across the body, and along it to a pad's outer edge
set dp_hx $dx
set dp_hy $dy

#---------------------------------------------------------------------------
# stage1, stage2: one stage's placement, hbt_array at the origin
#---------------------------------------------------------------------------
# Lb: the bcb bus runs on from both ends to a fork bar that joins the two
# plate feeds of a base_cap, entering at the bar's middle. Emitters: e1 and e2
# (e3 and e4) drop on Metal2 below the in bus, climb to a TopMetal1 join bar,
# and one feed runs from the bar's middle to the pair's emitter_net. The two
# emitter_nets abut at the axis; the mirror sits between their R_E rings,
# under the reference's pins, and the in feed runs down the axis over it all.
# Stage 1 only: an lb_damp beside each fork bar, above the Lb line, its b pad
# abutting the bar and its a pad led back to the bcb bus's end by a least
# TopMetal1 wire, one TopMetal1 gap above the Lb line and parallel to it.
set wires {}
proc wire {cell name len w layer} {
    lappend ::wires [format "%s %s %.2f %.2f %s" $cell $name $len $w $layer]
}
set yc [expr {($bcb_y1 + $height) / 2.0}]
set fork_h [expr {$cb_pitch + $cb_wfeed}]
set jb2 [expr {-$tm1_gap}]
set jb1 [expr {$jb2 - $jbar_w}]
set net_top [expr {$jb1 - $tm1_gap}]
set en_y [expr {$net_top - $en_top}]
set tier_bot $en_y
set cap_top [expr {$en_y + $en_ring_top}]
set mir_y [expr {$cap_top - $psd_sur}]
set mir_top [expr {$mir_y + $mir_h}]
set tv2_h [expr {$tv2_cut / 2.0 + $tv2_sur}]
# Outer columns of the array's substrate taps, and the CB row's tap top
set xt_out [list [expr {$psd_x - 0.5 * $px}] [expr {$psd_x + ($ncol - 0.5) * $px}]]
set tap_top [expr {$y_cb + $psd_yb - 0.9}]
# Refuse a mirror that meets the array or the R_E rings
# 0.21 is the deck's Activ spacing.
set re_act [expr {$re_w / 2.0 + $rp_psd_x - $psd_sur}]
set gap [expr {$en_activ - $re_act - ($mx - $psd_sur)}]
if {$mir_top > -0.5 || $gap < 0.21} {
    error "mirror: top at $mir_top, $gap from the R_E rings"
}

foreach stage {stage1 stage2} ls [list $ls1 $ls2] {
    load $stage -silent
    place hbt_array 0 0
    set forkl [expr {$bus_x1 - $ls - $fork_w}]
    set forkr [expr {$bus_x2 + $ls + $fork_w}]
    dict set fork_x $stage $forkl

    # Run Lb from both ends of bcb to the fork bars
    rect m6 [expr {$bus_x1 - $ls}] [expr {$yc - $lb_w / 2.0}] [expr {$bus_x1 + 0.5}] [expr {$yc + $lb_w / 2.0}]
    rect m6 [expr {$bus_x2 - 0.5}] [expr {$yc - $lb_w / 2.0}] [expr {$bus_x2 + $ls}] [expr {$yc + $lb_w / 2.0}]
    rect m6 [expr {$forkl - 0.5}] [expr {$yc - $fork_h / 2.0}] [expr {$bus_x1 - $ls}] [expr {$yc + $fork_h / 2.0}]
    rect m6 [expr {$bus_x2 + $ls}] [expr {$yc - $fork_h / 2.0}] [expr {$forkr + 0.5}] [expr {$yc + $fork_h / 2.0}]
    # Set C_B's halves against the fork bars, the right one mirrored
    place base_cap [expr {$forkl - $bc_w}] [expr {$yc - $bc_cy}]
    place base_cap [expr {$forkr + $bc_w}] [expr {$yc - $bc_cy}] h
    foreach side {left right} {
        wire $stage lb_$side $ls $lb_w TopMetal1
        wire $stage fork_${side}_upper [expr {$cb_pitch / 2.0}] $fork_w TopMetal1
        wire $stage fork_${side}_lower [expr {$cb_pitch / 2.0}] $fork_w TopMetal1
    }

    # Damp stage 1's Lb lines
    # The cell's a faces the array: turned clockwise on the left, so the
    # b pad's outer edge lands on the origin, anticlockwise on the right.
    if {$stage eq "stage1"} {
        set y_d [expr {$yc + $lb_w / 2.0 + $tm1_gap + $hm}]
        set xfl [expr {$bus_x1 - $ls}]
        set xfr [expr {$bus_x2 + $ls}]
        place lb_damp $xfl [expr {$y_d + $dp_hx}] 90
        place lb_damp $xfr [expr {$y_d - $dp_hx}] 270
        set xal [expr {$xfl + 2 * $dp_hy - $hm}]
        set xar [expr {$xfr - 2 * $dp_hy + $hm}]
        # Lead each a pad back along the line and drop onto the bus's end
        rect m6 $xal [expr {$y_d - $hm}] [expr {$bus_x1 + $tm1_min}] [expr {$y_d + $hm}]
        rect m6 $bus_x1 $yc [expr {$bus_x1 + $tm1_min}] [expr {$y_d + $hm}]
        rect m6 [expr {$bus_x2 - $tm1_min}] [expr {$y_d - $hm}] $xar [expr {$y_d + $hm}]
        rect m6 [expr {$bus_x2 - $tm1_min}] $yc $bus_x2 [expr {$y_d + $hm}]
        # Count from the a pin across to the drop's centre line, then down
        # to the bus's centre line
        set dl [expr {($bus_x1 + $hm - $xal) + ($y_d - $yc)}]
        wire $stage damp_left $dl $tm1_min TopMetal1
        wire $stage damp_right $dl $tm1_min TopMetal1
    }

    # Join each pair's emitters and feed its emitter_net
    set i 0
    foreach pair {{0 1} {2 3}} side {-1 1} name {e12 e34} {
        set xa [lindex $xs [lindex $ce_cols [lindex $pair 0]]]
        set xb [lindex $xs [lindex $ce_cols [lindex $pair 1]]]
        set xm [expr {($xa + $xb) / 2.0}]
        foreach x [list $xa $xb] {
            rect m2 [expr {$x - $e_x}] [expr {$jb1 + $tv1_sur}] [expr {$x + $e_x}] 0.3
            stack [expr {$x - $e_x}] [expr {$jb1 + $tv1_sur}] [expr {$x + $e_x}] [expr {$jb2 - $tv1_sur}] 2 6
            incr i
            wire $stage drop_e$i [expr {-($jb1 + $jb2) / 2.0}] [expr {2 * $e_x}] Metal2
            wire $stage bar_e$i [expr {abs($x - $xm)}] $jbar_w TopMetal1
        }
        rect m6 [expr {$xa - $e_x - $tv1_sur}] $jb1 [expr {$xb + $e_x + $tv1_sur}] $jb2
        rect m6 [expr {$xm - $efeed_w / 2.0}] $net_top [expr {$xm + $efeed_w / 2.0}] $jb1
        set xn [expr {$xref + $side * $en_activ}]
        place emitter_net [expr {$xn - $en_cx}] $en_y
        # Count the feed down to the net's top and across to its pin
        wire $stage feed_$name [expr {$jbar_w / 2.0 + $tm1_gap + abs($xm - $xn)}] $efeed_w TopMetal1
    }

    # Set the mirror under the reference's pins
    place mirror [expr {$xref - $mx}] $mir_y
    # Join the Metal1 of abutted rings
    # Their own Metal1 ends 0.14 apart, under the deck's spacing.
    rect m1 [expr {$xref - 0.2}] [expr {$en_y + $psd_sur + 0.07}] [expr {$xref + 0.2}] [expr {$cap_top - 0.1}]
    # Tie the tier's rings to the array's outer taps on Metal1
    # The R_E ends reach vss in metal, not through the substrate alone; this
    # is a DC tie, not an RF return.
    foreach xt $xt_out {
        rect m1 [expr {$xt - 0.2}] [expr {$net_top - 0.2}] [expr {$xt + 0.2}] $tap_top
    }
    rect m1 [expr {$xref - $ring_m1}] [expr {$cap_top - 0.2}] [expr {$xref + $ring_m1}] [expr {$mir_y + 0.25}]
    foreach dx [list [expr {-$ir_dx}] $ir_dx] {
        set x [expr {$xref + $dx}]
        rect m2 [expr {$x - 0.2}] $mir_top [expr {$x + 0.2}] 0.3
        rect m3 [expr {$x - 0.2}] [expr {$mir_top - 0.3}] [expr {$x + 0.2}] [expr {$mir_top + 0.5}]
        box values [expr {$x - 0.2}]um [expr {$mir_top + 0.05}]um [expr {$x + 0.2}]um [expr {$mir_top + 0.45}]um
        paint via2
    }
    rect m2 [expr {$xref - $e_x}] [expr {$mir_top - 0.3}] [expr {$xref + $e_x}] 0.3
    # Stack R_B's in end up to the in feed
    rect m2 [expr {$xref - $rp_hw}] [expr {$mir_y - 0.5}] [expr {$xref + $rp_hw}] [expr {$mir_y + 0.3}]
    stack [expr {$xref - 0.5}] [expr {$mir_y - 1.4}] [expr {$xref + 0.5}] [expr {$mir_y - 0.4}] 2 6
    set yr [expr {$mir_y - 0.9}]
    rect m6 [expr {$xref - $tv2_h}] [expr {$yr - $tv2_h}] [expr {$xref + $tv2_h}] [expr {$yr + $tv2_h}]
    stack [expr {$xref - $tv2_h}] [expr {$yr - $tv2_h}] [expr {$xref + $tv2_h}] [expr {$yr + $tv2_h}] 6 7

    # Run in down the axis on TopMetal2 to the bottom of the nets' tier
    # One TopVia2 lands it on the row's TopMetal1 in bus.
    set y_iv [expr {0.2 + $tv2_h}]
    stack [expr {$xref - $tv2_h}] 0.2 [expr {$xref + $tv2_h}] [expr {0.2 + 2 * $tv2_h}] 6 7
    rect m7 [expr {$xref - $infeed_w / 2.0}] $tier_bot [expr {$xref + $infeed_w / 2.0}] [expr {0.2 + 2 * $tv2_h}]
    wire $stage in_feed [expr {$y_iv - $tier_bot}] $infeed_w TopMetal2

    set hp [expr {$infeed_w / 2.0}]
    pin in m7 [expr {$xref - $hp}] $tier_bot [expr {$xref + $hp}] [expr {$tier_bot + 0.5}]
    pin out m7 [expr {$xref - $hs}] [expr {$height - 0.5}] [expr {$xref + $hs}] $height
    pin cbt m6 $forkl [expr {$yc - 0.5}] [expr {$forkl + 1.0}] [expr {$yc + 0.5}]
    pin ibias m2 [expr {$xref - $ir_dx - 0.2}] [expr {$mir_top + 0.5}] [expr {$xref - $ir_dx + 0.2}] [expr {$mir_top + 1.0}]
    set xt [expr {$psd_x - 0.5 * $px}]
    rect m1 [expr {$xt - 0.2}] [expr {$y_ce - 0.5}] [expr {$xt + 0.2}] [expr {$y_ce + 0.5}]
    pin vss m1 [expr {$xt - 0.2}] [expr {$y_ce - 0.5}] [expr {$xt + 0.2}] [expr {$y_ce + 0.5}]
    gds write $out_dir/$stage.gds
}

#---------------------------------------------------------------------------
# core: stage1, Cc above its out, stage2 above with its nets' tier nested
#---------------------------------------------------------------------------
load core -silent
place stage1 0 0
# Turn Cc so that a faces down, its stub end one TopMetal1 gap above bcb
set y_cc [expr {$height + $tm1_gap}]
place coupling_cap [expr {$xref + $cc_y}] $y_cc 270
# Feed a from out's TopMetal2 stub through one TopVia2
stack [expr {$xref - $tv2_h}] $y_cc [expr {$xref + $tv2_h}] [expr {$y_cc + 2 * $tv2_h}] 6 7
rect m7 [expr {$xref - $hs}] [expr {$height - 0.5}] [expr {$xref + $hs}] [expr {$y_cc + 2 * $tv2_h}]
wire core out_cc [expr {$y_cc + $tv2_h - $height}] $stub_w TopMetal2
# Lift b to TopMetal1, one gap above a's plate
set y_b [expr {$y_cc + $cc_right}]
if {$cc_stub + $m5_sur + $top_in < $tm1_gap} {
    error "core: Cc's b stub is too short for the TopMetal1 gap to a"
}
set y_in2 [expr {$y_b + $pad_h + 2 * $tv1_sur}]
rect m5 [expr {$xref - $cc_top}] [expr {$y_b - 0.5}] [expr {$xref + $cc_top}] [expr {$y_in2 - 0.25}]
stack [expr {$xref - 0.6}] [expr {$y_b + $tv1_sur}] [expr {$xref + 0.6}] [expr {$y_in2 - $tv1_sur}] 5 6
# Run the interstage line up to stage2's in, and climb to its TopMetal2
set y2 [expr {$y_in2 - $tier_bot}]
rect m6 [expr {$xref - $is_w / 2.0}] $y_b [expr {$xref + $is_w / 2.0}] [expr {$y_in2 + 2 * $tv2_h}]
stack [expr {$xref - $tv2_h}] $y_in2 [expr {$xref + $tv2_h}] [expr {$y_in2 + 2 * $tv2_h}] 6 7
wire core interstage [expr {$y_in2 + $tv2_h - $y_b}] $is_w TopMetal1
place stage2 0 $y2
# Tie stage2's tier to stage1's outer taps on Metal1
foreach xt $xt_out {
    rect m1 [expr {$xt - 0.2}] [expr {$tap_top - 0.5}] [expr {$xt + 0.2}] [expr {$y_in2 + 1.0}]
}

set hp [expr {$infeed_w / 2.0}]
pin in m7 [expr {$xref - $hp}] $tier_bot [expr {$xref + $hp}] [expr {$tier_bot + 0.5}]
pin c1 m7 [expr {$xref - $hs}] [expr {$height - 0.5}] [expr {$xref + $hs}] $height
pin out m7 [expr {$xref - $hs}] [expr {$y2 + $height - 0.5}] [expr {$xref + $hs}] [expr {$y2 + $height}]
foreach stage {stage1 stage2} name {cbt1 cbt2} y0 [list 0 $y2] {
    set x [dict get $fork_x $stage]
    rect m6 $x [expr {$y0 + $yc - 0.5}] [expr {$x + 1.0}] [expr {$y0 + $yc + 0.5}]
    pin $name m6 $x [expr {$y0 + $yc - 0.5}] [expr {$x + 1.0}] [expr {$y0 + $yc + 0.5}]
}
foreach name {ibias1 ibias2} y0 [list 0 $y2] {
    set x [expr {$xref - $ir_dx}]
    rect m2 [expr {$x - 0.2}] [expr {$y0 + $mir_top + 0.5}] [expr {$x + 0.2}] [expr {$y0 + $mir_top + 1.0}]
    pin $name m2 [expr {$x - 0.2}] [expr {$y0 + $mir_top + 0.5}] [expr {$x + 0.2}] [expr {$y0 + $mir_top + 1.0}]
}
rect m1 [expr {$xt - 0.2}] [expr {$y_ce - 0.5}] [expr {$xt + 0.2}] [expr {$y_ce + 0.5}]
pin vss m1 [expr {$xt - 0.2}] [expr {$y_ce - 0.5}] [expr {$xt + 0.2}] [expr {$y_ce + 0.5}]
# Bound the core by its outer base_caps and stage1's nets
set xs1 [expr {min([dict get $fork_x stage1], [dict get $fork_x stage2]) - $bc_w}]
set core_box [list $xs1 $tier_bot [expr {2 * $xref - $xs1}] [expr {$y2 + $yc + $bc_cy}]]
gds write $out_dir/core.gds

# Write the wire list
set channel [open $out_dir/wires.txt w]
puts $channel "# RF wires between leaves, generated by layout/core.tcl: cell wire length_um width_um layer"
puts $channel "# Lengths run along the centre line from leaf pin to leaf pin; a bar's branch is"
puts $channel "# counted from the centre line of the wire that enters it. drop_eN runs from"
puts $channel "# hbt_array's eN pin to its join bar's centre line, then climbs to TopMetal1;"
puts $channel "# feed_e12 and feed_e34 run down from the bar and across to the net's e pin."
puts $channel "# damp_left and damp_right run from lb_damp's a pin along the Lb line and drop"
puts $channel "# onto the bcb bus's centre line at its end; lb_damp's b pad abuts the fork"
puts $channel "# bar, so its tie is under 1 um (0.82 from the b pin's centre) and not listed."
puts $channel [format "# core bounding box %.2f %.2f %.2f %.2f um, stage2 at y %.2f" {*}$core_box $y2]
foreach line $wires { puts $channel $line }
close $channel

} err]
if {$failed} {
    puts stderr "core.tcl: $::errorInfo"
    exit 1
}
exit 0
