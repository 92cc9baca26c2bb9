# Cascode stage leaf cells in Magic
#
# Draws hbt_array, emitter_net, base_cap and coupling_cap into build/layout/,
# one GDS each, with every cell's lower-left corner at the origin. Run from
# the project's root by `make layout`. npn13G2 is the kit's fixed cell, read
# with `gds readonly true`; rppd, cap_rfcmim and cap_cmim come from the kit's
# Magic generators. Sizes are in um.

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
# cc_side: Cc's plate, the schematic's 4.17 um (26 fF).
# cc_stub: Cc's pin stubs beyond its Metal5, short for little feed inductance.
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
    re_w      6.0  \
    re_l      0.5  \
    ce_side   9.0  \
    ce_wfeed  2.0  \
    ce_ret_w  3.0  \
    cb_side   10.0 \
    cb_wfeed  8.0  \
    cb_ret_w  8.0  \
    cc_side   4.17 \
    cc_stub   1.0  \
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
# pSD 0.03 beyond; rppd: contact rows 0.24 past the body, its guard ring's
# Metal1 0.64 beside the body, its pSD edge 1.17 past the body
set gen [dict create \
    m5_sur 0.6  top_in 0.2  ring_gap 3.0  ring_w 2.0  psd_sur 0.03 \
    rp_head 0.24  rp_side 0.64  rp_psd 1.17 \
]

set out_dir build/layout
set kit_gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint stacked vias between two metals
proc stack {x1 y1 x2 y2 from to} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    for {set m $from} {$m < $to} {incr m} { paint via$m }
}

# Label a port on a metal
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Place a cell with its origin at a point
# An orientation of v turns it upside down about its origin.
proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# Make a generated device under a fixed cell name
proc device {name gen args} {
    load scratch_$name -silent
    set before [cellname list allcells]
    box values 0 0 0 0
    magic::gencell sg13g2::$gen ${name}_inst {*}$args
    set made {}
    foreach c [cellname list allcells] {
        if {$c ni $before} { lappend made $c }
    }
    if {[llength $made] != 1} { error "device $name: generator made <$made>" }
    cellname rename [lindex $made 0] $name
}

# Draw everything, failing on any error
# Magic itself exits with status 0 after a script error.
set failed [catch {

gds readonly true
gds read $kit_gds

dict with size {}
dict with npn {}
dict with gen {}

# Generate the passive devices
device rppd_re rppd w $re_w l $re_l bar 0
device rfcmim_ce cap_rfcmim w $ce_side l $ce_side tconnect 0 bconnect 0
device rfcmim_cb cap_rfcmim w $cb_side l $cb_side nx 2 ny 2 tconnect 0 bconnect 0
device cmim_cc cap_cmim w $cc_side l $cc_side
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
# emitter_net: R_E above its bypass plate
#---------------------------------------------------------------------------
load emitter_net -silent
set ring_out [expr {$ce_side / 2.0 + $m5_sur + $ring_gap + $ring_w}]
set c0 [expr {$ring_out + $psd_sur}]
place rfcmim_ce $c0 $c0
# Abut R_E's guard ring on the plate's
# Overlapping rings would put two contact grids on one Activ.
set yr [expr {$c0 + $ring_out + $rp_hy - $psd_sur}]
place rppd_re $c0 $yr
set top [expr {$yr + $rp_hy}]
set r1 [expr {$yr + $re_l / 2.0 + $rp_head}]
set r2 [expr {$yr - $re_l / 2.0 - $rp_head}]

# Ground R_E's lower end on both rings
rect m1 [expr {$c0 - $re_w / 2.0 - $rp_side}] [expr {$c0 + $ring_out - 0.2}] \
    [expr {$c0 + $re_w / 2.0 + $rp_side}] $r2

# Feed the top plate from e
rect m6 [expr {$c0 - $ce_wfeed / 2.0}] [expr {$c0 + $ce_side / 2.0 - $top_in - 0.1}] \
    [expr {$c0 + $ce_wfeed / 2.0}] $top
# Lift R_E's upper end to the feed
stack [expr {$c0 - 0.6}] [expr {$r1 - 0.12}] [expr {$c0 + 0.6}] [expr {$r1 + 0.12}] 2 5
stack [expr {$c0 - 0.31}] [expr {$r1 - 0.31}] [expr {$c0 + 0.31}] [expr {$r1 + 0.31}] 5 6

# Drop the bottom plate to the ring
set m5_edge [expr {$c0 - $ce_side / 2.0 - $m5_sur}]
set ring_lo [expr {$c0 - $ring_out + 0.07}]
set ring_hi [expr {$c0 - $ring_out + $ring_w - 0.07}]
rect m5 [expr {$c0 - $ce_ret_w / 2.0}] $ring_lo [expr {$c0 + $ce_ret_w / 2.0}] [expr {$m5_edge + 0.1}]
stack [expr {$c0 - $ce_ret_w / 2.0 + 0.1}] [expr {$ring_lo + 0.1}] \
    [expr {$c0 + $ce_ret_w / 2.0 - 0.1}] [expr {$ring_hi - 0.1}] 1 5

pin e m6 [expr {$c0 - $ce_wfeed / 2.0}] [expr {$top - 0.5}] [expr {$c0 + $ce_wfeed / 2.0}] $top
pin vss m1 [expr {$c0 + $ce_ret_w / 2.0 + 0.3}] $ring_lo [expr {$c0 + $ce_ret_w / 2.0 + 1.3}] [expr {$ring_lo + 0.5}]
gds write $out_dir/emitter_net.gds

#---------------------------------------------------------------------------
# base_cap: four plates in a square, fed from its centre
#---------------------------------------------------------------------------
load base_cap -silent
# Place the generator's centred 2 x 2 array
# It spaces the Metal5 plates 0.6 apart.
set pitch [expr {$cb_side + 2 * $m5_sur + 0.6}]
set m5_half [expr {($pitch + $cb_side + 2 * $m5_sur) / 2.0}]
set top_half [expr {$m5_half - $m5_sur - $top_in}]
set ring_out [expr {$m5_half + $ring_gap + $ring_w}]
set c0 [expr {$ring_out + $psd_sur}]
place rfcmim_cb $c0 $c0

# Join the plates below and above
rect m5 [expr {$c0 - $m5_half}] [expr {$c0 - $m5_half}] [expr {$c0 + $m5_half}] [expr {$c0 + $m5_half}]
rect m6 [expr {$c0 - $top_half}] [expr {$c0 - $top_half}] [expr {$c0 + $top_half}] [expr {$c0 + $top_half}]

# Feed the plates at the centre
# No MIM lies there. Lb is a few pH, so its line lands on this TopMetal2 pad
# from above rather than at an edge.
set hf [expr {$cb_wfeed / 2.0}]
rect m7 [expr {$c0 - $hf}] [expr {$c0 - $hf}] [expr {$c0 + $hf}] [expr {$c0 + $hf}]
stack [expr {$c0 - 0.95}] [expr {$c0 - 0.95}] [expr {$c0 + 0.95}] [expr {$c0 + 0.95}] 6 7

# Return Metal5 to the ring, four sides
set a [expr {$c0 - $cb_ret_w / 2.0}]
set b [expr {$c0 + $cb_ret_w / 2.0}]
set lo [expr {$c0 - $ring_out + 0.07}]
set hi [expr {$c0 + $ring_out - 0.07}]
set lo_in [expr {$c0 - $ring_out + $ring_w - 0.07}]
set hi_in [expr {$c0 + $ring_out - $ring_w + 0.07}]
rect m5 $a $lo $b $hi
rect m5 $lo $a $hi $b
foreach {x1 y1 x2 y2} [list $a $lo $b $lo_in  $a $hi_in $b $hi  $lo $a $lo_in $b  $hi_in $a $hi $b] {
    stack [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 1 5
}

pin cbt m7 [expr {$c0 - $hf}] [expr {$c0 - $hf}] [expr {$c0 + $hf}] [expr {$c0 + $hf}]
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

} err]
if {$failed} {
    puts stderr "core.tcl: $::errorInfo"
    exit 1
}
exit 0
