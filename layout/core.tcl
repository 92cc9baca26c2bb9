# Cascode stage leaf cells in Magic
#
# Draws hbt_array, emitter_net and base_cap into build/layout/, one GDS each,
# with every cell's lower-left corner at the origin. Run from the project's
# root by `make layout`. npn13G2 is the kit's fixed cell, read with
# `gds readonly true`; rppd and cap_rfcmim come from the kit's Magic
# generators. Sizes are in um.

# Set the stage's sizes
set size [dict create \
    n_ce      4    \
    strap_w   0.2  \
    in_w      1.0  \
    bcb_w     1.0  \
    bus_gap   1.0  \
    re_w      6.0  \
    re_l      0.5  \
    ce_side   9.0  \
    ce_wfeed  2.0  \
    ce_ret_w  3.0  \
    cb_side   10.0 \
    cb_wfeed  8.0  \
    cb_ret_w  8.0  \
]

# Measure the kit's npn13G2 about its origin
# Its inner cell is mirrored, so the collector bar is the upper one. Its Activ
# ring is 0.5 wide; at these pitches neighbours share one side of it.
set npn [dict create \
    psd_x  3.35   psd_yb 3.33   psd_yt 3.78  \
    c_yb   1.01   c_yt   1.25   c_x    0.925 \
    b_yb  -1.26   b_yt  -1.02   \
    e_yb  -0.785  e_x    0.925 \
    px     5.8    py     6.21  \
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
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um ${y}um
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
set rp_hy [expr {$re_l / 2.0 + $rp_psd}]

#---------------------------------------------------------------------------
# hbt_array: CE CE REF CE CE, each CB one pitch above its CE
#---------------------------------------------------------------------------
load hbt_array -silent
set ncol [expr {$n_ce + 1}]
set kref [expr {$n_ce / 2}]
set y_ce $psd_yb
set y_cb [expr {$y_ce + $py}]
set height [expr {$y_cb + $psd_yt}]
set sw [expr {$strap_w / 2.0}]
set xs {}
set ce_cols {}
for {set k 0} {$k < $ncol} {incr k} {
    lappend xs [expr {$psd_x + $k * $px}]
    if {$k != $kref} { lappend ce_cols $k }
}
set xref [lindex $xs $kref]

# Place the transistors, reference centred
foreach k $ce_cols {
    place npn13G2 [lindex $xs $k] $y_ce
    place npn13G2 [lindex $xs $k] $y_cb
}
place npn13G2 $xref $y_ce

# Tap the substrate on shared ring sides
# Magic notes that parent and child disagree on pSD where these overlap the
# kit cell's ring; the union it writes is what the DRC deck checks.
for {set k 0} {$k <= $ncol} {incr k} {
    set xt [expr {$psd_x + ($k - 0.5) * $px}]
    set rows [list $y_ce]
    # Tap the CB row only beside a CB
    if {([expr {$k - 1}] in $ce_cols) || ($k in $ce_cols)} { lappend rows $y_cb }
    foreach y0 $rows {
        rect psc [expr {$xt - 0.2}] [expr {$y0 - $psd_yb + 0.9}] \
            [expr {$xt + 0.2}] [expr {$y0 + $psd_yt - 0.9}]
    }
}

# Widen base bars to via pads
set pad_in 1.6
set pad_out 2.3
set base_rows [list [list $xref $y_ce]]
foreach k $ce_cols {
    lappend base_rows [list [lindex $xs $k] $y_ce] [list [lindex $xs $k] $y_cb]
}
foreach xy $base_rows {
    lassign $xy x y0
    rect m1 [expr {$x - $pad_out}] [expr {$y0 + $b_yb}] [expr {$x + $pad_out}] [expr {$y0 + $b_yt}]
}

# Draw the buses before their vias
# in (Metal4) runs through the CE base bars; bcb (Metal4) below the CB base
# bars and out (Metal3) above the CB collector bars keep bus_gap from them, so
# that none runs beside the CE-CB node. Metal4 sits farther than Metal3 above
# the emitters and straps it crosses. in and bcb are fed at the row's centre,
# in from the bottom edge and bcb from the top through the place that has no
# CB; out's pin sits half a pitch beside bcb's.
set in_y1 [expr {$y_ce + ($b_yb + $b_yt) / 2.0 - $in_w / 2.0}]
set in_y2 [expr {$in_y1 + $in_w}]
set bcb_y2 [expr {$y_cb + $b_yb - $bus_gap}]
set bcb_y1 [expr {$bcb_y2 - $bcb_w}]
set out_y1 [expr {$y_cb + $c_yt + $bus_gap}]
set x_first [lindex $xs [lindex $ce_cols 0]]
set x_last [lindex $xs [lindex $ce_cols end]]
rect m4 [expr {$x_first - $pad_out}] $in_y1 [expr {$x_last + $pad_out}] $in_y2
rect m4 [expr {$xref - $in_w / 2.0}] 0 [expr {$xref + $in_w / 2.0}] $in_y2
rect m4 [expr {$x_first - $pad_out}] $bcb_y1 [expr {$x_last + $pad_out}] $bcb_y2
rect m4 [expr {$xref - $bcb_w / 2.0}] $bcb_y1 [expr {$xref + $bcb_w / 2.0}] $height
rect m3 [expr {$x_first - $c_x}] $out_y1 [expr {$x_last + $c_x}] $height

# Run emitters down to the edge
foreach k [concat $ce_cols $kref] {
    set x [lindex $xs $k]
    rect m2 [expr {$x - $e_x}] 0 [expr {$x + $e_x}] [expr {$y_ce + $e_yb + 0.1}]
}

foreach k $ce_cols {
    set x [lindex $xs $k]
    # Join CE bases to in, CB bases to bcb
    foreach s {-1 1} {
        set x1 [expr {min($x + $s * $pad_in, $x + $s * $pad_out)}]
        set x2 [expr {max($x + $s * $pad_in, $x + $s * $pad_out)}]
        stack $x1 [expr {$y_ce + $b_yb}] $x2 [expr {$y_ce + $b_yt}] 1 4
        rect m1 $x1 $bcb_y1 $x2 [expr {$y_cb + $b_yt}]
        stack $x1 [expr {$bcb_y1 + 0.1}] $x2 [expr {$bcb_y2 - 0.1}] 1 4
    }
    # Take CB collectors up to out
    rect m1 [expr {$x - 0.8}] [expr {$y_cb + $c_yb}] [expr {$x + 0.8}] [expr {$out_y1 + 0.6}]
    stack [expr {$x - 0.8}] [expr {$out_y1 + 0.1}] [expr {$x + 0.8}] [expr {$out_y1 + 0.5}] 1 3
    # Strap CE collector to CB emitter
    rect m2 [expr {$x - $sw}] [expr {$y_ce + $c_yb - 0.015}] [expr {$x + $sw}] [expr {$y_cb + $e_yb + 0.1}]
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
pin in m4 [expr {$xref - $in_w / 2.0}] 0 [expr {$xref + $in_w / 2.0}] 0.5
set i 0
foreach k $ce_cols {
    set x [lindex $xs $k]
    pin m[incr i] m2 [expr {$x - $sw}] [expr {$y_ce + $c_yt + 0.3}] [expr {$x + $sw}] [expr {$y_ce + $c_yt + 0.8}]
}
set xout [expr {$xref + $px / 2.0}]
pin out m3 [expr {$xout - 0.5}] [expr {$height - 0.5}] [expr {$xout + 0.5}] $height
pin bcb m4 [expr {$xref - $bcb_w / 2.0}] [expr {$height - 0.5}] [expr {$xref + $bcb_w / 2.0}] $height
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

} err]
if {$failed} {
    puts stderr "core.tcl: $::errorInfo"
    exit 1
}
exit 0
