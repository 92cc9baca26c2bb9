# Supply leaf cells of a cascode stage in Magic
#
# Draws the leaves load_decap (the load top's damped 2 pF), res_plates (its
# three series-resonant plates) and vcc_branch (the stage's own VCC
# branch) into build/layout/, one GDS each, every cell's lower-left corner
# at the origin. Each stage uses one of each. RF pins lie on TopMetal2 at
# the cell's left edge (vcc_branch: vcc on the left, top on the right;
# res_plates: on the edges of the load top's junction square), vss on the
# Metal1 of a guard ring. Run from the project's root, as
# layout/core.tcl is; rppd, rsil, cap_rfcmim and cap_cmim come from the
# kit's Magic generators. Sizes are in um.

# Set the leaves' sizes
# dec_side, dec_wfeed: the 2 pF plate and its feed, the schematic's.
# dp_w, dp_l: the damping resistor, 10 ohm with its heads.
# dpc_side: the damping cap, 2 pF; Magic's cap_cmim generator stops at
# 30 um unless told otherwise, and the deck allows 75.
# res_sides, res_wfeed: the three resonant plates (t1 below the load top's
# junction, t2 beyond it, t3 above it) and their feeds.
# jn_side: the load top's junction square, as wide as the load stub, on
# whose edges the plates' pins lie.
# join_in: the floor under the junction reaches this far onto the rings.
# br_w, br_l: the VCC branch's rsil.
# pad_w: TopMetal1 and TopMetal2 pad beside a resistor head, room for a
# TopVia1 row and a TopVia2 row side by side.
# tm1_gap: TopMetal1 spacing, the deck's 1.64 and a margin.
# tv2_w: one TopVia2 column with its 0.5 enclosure (Magic's via box).
# tm2_w: least TopMetal2 width and a margin.
# m5_gap: Metal5 between a head's pad and another plate, the deck's 0.6
# beside a wide line (M5.f) and a margin.
# ret_gap: Metal5 between a head's pad and the bottom plates' returns.
set size [dict create \
    dec_side  36.0 \
    dec_wfeed 10.0 \
    dp_w      20.0 \
    dp_l      0.5  \
    dpc_side  36.0 \
    res_sides {8.7 9.3 8.2} \
    res_wfeed 4.0  \
    jn_side   15.0 \
    join_in   1.0  \
    br_w      9.0  \
    br_l      3.0  \
    pad_w     4.0  \
    tm1_gap   1.8  \
    tv2_w     1.9  \
    tm2_w     2.5  \
    m5_gap    0.7  \
    ret_gap   1.5  \
]

# Note the generators' fixed margins
# cap_rfcmim and cap_cmim: Metal5 0.6 round the MIM, the top plate 0.2
# inside it; cap_rfcmim's guard ring 3.0 out from Metal5 and 2.0 wide (its
# Metal1 0.07 inside the Activ), pSD 0.03 beyond. rppd and rsil heads: the
# contact row's Metal2 starts 0.055 past the body and is rp_m2 wide (rppd)
# or rs_m2 (rsil); their rings' outer Activ lies rp_side and rs_side beside
# the body, rp_end and rs_end past its ends, and their Metal1 0.07 inside
# it, 0.16 wide; rsil's ring is drawn rs_gap from the body, not at 0.48.
set gen [dict create \
    m5_sur 0.6  top_in 0.2  ring_gap 3.0  ring_w 2.0  psd_sur 0.03  m1_in 0.07 \
    rp_m2 0.37  rp_side 0.71  rp_end 1.14 \
    rs_m2 0.29  rs_side 0.86  rs_end 1.21  rs_gap 0.63 \
]

source [file join [file dirname [info script]] draw.tcl]

# Climb from a resistor head to TopMetal1
# The head's Metal2 strip runs along y from y1 to y2 between x1 and x2; a
# via stack climbs it to Metal5, which runs across to a TopVia1 row from
# tv_x1 to tv_x2 under a TopMetal1 pad from tm_x1 to tm_x2. Metal3 and
# Metal4 copy the strip, so that each via has its enclosure.
proc head_up {x1 x2 y1 y2 tv_x1 tv_x2 tm_x1 tm_x2} {
    rect m3 $x1 $y1 $x2 $y2
    rect m4 $x1 $y1 $x2 $y2
    stack [expr {$x1 + 0.025}] [expr {$y1 + 0.13}] [expr {$x2 - 0.025}] [expr {$y2 - 0.13}] 2 5
    set m5_x1 [expr {min($x1 + 0.025, $tv_x1)}]
    set m5_x2 [expr {max($x2 - 0.025, $tv_x2)}]
    rect m5 $m5_x1 [expr {$y1 + 0.03}] $m5_x2 [expr {$y2 - 0.03}]
    stack $tv_x1 [expr {$y1 + 0.33}] $tv_x2 [expr {$y2 - 0.33}] 5 6
    rect m6 $tm_x1 [expr {$y1 - 0.02}] $tm_x2 [expr {$y2 + 0.02}]
}

# Drop Metal5 to a guard ring's Metal1 through a via stack
# Metal2 to Metal4 run 0.1 past the stack, so that each cut at a corner has
# its endcap enclosure.
proc ring_stack {x1 y1 x2 y2} {
    foreach m {m2 m3 m4} {
        rect $m [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    stack $x1 $y1 $x2 $y2 1 5
}

# Half sizes of a cap_rfcmim of side s: Metal5, ring's outer Activ, pSD
proc rf_half {s what} {
    set m5 [expr {$s / 2.0 + $::m5_sur}]
    switch $what {
        m5    { return $m5 }
        activ { return [expr {$m5 + $::ring_gap + $::ring_w}] }
        psd   { return [expr {$m5 + $::ring_gap + $::ring_w + $::psd_sur}] }
    }
}

# Draw everything, failing on any error
# Magic itself exits with status 0 after a script error.
set failed [catch {

gds readonly true

dict with size {}
dict with gen {}

# Generate the devices
device rfcmim_dec cap_rfcmim w $dec_side l $dec_side tconnect 0 bconnect 0
device rppd_damp rppd w $dp_w l $dp_l bar 0
device cmim_damp cap_cmim w $dpc_side l $dpc_side wmax $dpc_side lmax $dpc_side
foreach k {1 2 3} s $res_sides {
    device rfcmim_res$k cap_rfcmim w $s l $s tconnect 0 bconnect 0
}
# Keep rsil's ring clear of its EXTBlock
# The generator's 0.48 from body to ring leaves its EXTBlock 0.2 from the
# ring's pSD, under the deck's 0.31 (EXTB.c); rs_gap moves the ring out.
device rsil_vcc rsil w $br_w l $br_l bar 0 end_spacing $rs_gap res_diff_spacing $rs_gap

#---------------------------------------------------------------------------
# load_decap: the 2 pF plate, its damping resistor and cap to the right
#---------------------------------------------------------------------------
# The plate's feed leaves its left edge to the top pin. The resistor stands
# upright against the plate's ring, its body along y, so that its 20 um
# heads face the plate on the left and the damping cap on the right; each
# head climbs to a TopMetal1 strap that runs onto that plate's top plate.
# The two bottom plates share one Metal5 sheet round the resistor, dropped
# to the plate's ring on its top, bottom and right sides.
load load_decap -silent
set c0 [rf_half $dec_side psd]
set dm5 [rf_half $dec_side m5]
set dact [rf_half $dec_side activ]
set dtop [expr {$dec_side / 2.0 - $top_in}]
place rfcmim_dec $c0 $c0
set height [expr {2 * $c0}]

# Abut the resistor's ring on the plate's
# Overlapping rings would put two contact grids on one Activ.
set xr [expr {$c0 + $dact + $dp_l / 2.0 + $rp_end}]
place rppd_damp $xr $c0 90
set hy [expr {$dp_w / 2.0 - 0.07}]
set h1 [expr {$dp_l / 2.0 + 0.055}]
set h2 [expr {$h1 + $rp_m2}]
# Join the rings' Metal1, whose own edges end 0.14 apart
set rp_ring_y [expr {$dp_w / 2.0 + $rp_side - $m1_in}]
rect m1 [expr {$c0 + $dact - 0.2}] [expr {$c0 - $rp_ring_y}] [expr {$c0 + $dact + 0.2}] [expr {$c0 + $rp_ring_y}]

# Strap the left head to the plate's top plate
set tm_l2 [expr {$xr - $tm1_gap / 2.0}]
set tv_l2 [expr {$tm_l2 - 0.35}]
set tv_l1 [expr {$tv_l2 - 1.2}]
head_up [expr {$xr - $h2}] [expr {$xr - $h1}] [expr {$c0 - $hy}] [expr {$c0 + $hy}] \
    $tv_l1 $tv_l2 [expr {$c0 + $dtop - 0.5}] $tm_l2
# Strap the right head to the damping cap's top plate
set tm_r1 [expr {$xr + $tm1_gap / 2.0}]
set tv_r1 [expr {$tm_r1 + 0.35}]
set tv_r2 [expr {$tv_r1 + 1.2}]
set cpm5 [expr {$dpc_side / 2.0 + $m5_sur}]
set xc [expr {$tv_r2 + $m5_gap + $cpm5}]
set ctop [expr {$dpc_side / 2.0 - $top_in}]
place cmim_damp $xc $c0
head_up [expr {$xr + $h1}] [expr {$xr + $h2}] [expr {$c0 - $hy}] [expr {$c0 + $hy}] \
    $tv_r1 $tv_r2 $tm_r1 [expr {$xc - $ctop + 0.5}]
set width [expr {$xc + $cpm5}]

# Share one Metal5 sheet between the bottom plates
# It reaches the ring's outer Metal1 on the top, bottom and right, and
# bridges to the damping cap above and below the resistor's pads.
set r_lo [expr {$c0 - $dact + $m1_in}]
set r_hi [expr {$c0 + $dact - $m1_in}]
set r_in [expr {$ring_w - 2 * $m1_in}]
set gap_y [expr {$hy + 0.13 + $ret_gap}]
rect m5 [expr {$c0 - $dm5}] $r_lo $r_hi [expr {$c0 - $gap_y}]
rect m5 [expr {$c0 - $dm5}] [expr {$c0 + $gap_y}] $r_hi $r_hi
rect m5 [expr {$c0 - $dm5}] $r_lo [expr {$c0 + $dm5}] $r_hi
rect m5 $r_hi [expr {$c0 - $cpm5}] [expr {$xc - $cpm5 + 0.1}] [expr {$c0 - $gap_y}]
rect m5 $r_hi [expr {$c0 + $gap_y}] [expr {$xc - $cpm5 + 0.1}] [expr {$c0 + $cpm5}]
# Drop the sheet to the ring on its top, bottom and right
# The stacks sit 0.2 inside the ring's Metal1, their Metal2 to Metal4 0.1.
set v [expr {$r_hi - $r_in + 0.2}]
ring_stack [expr {$c0 - $dm5 + 0.2}] [expr {$r_lo + 0.2}] [expr {$r_hi - 0.2}] [expr {$r_lo + $r_in - 0.2}]
ring_stack [expr {$c0 - $dm5 + 0.2}] [expr {$r_hi - $r_in + 0.2}] [expr {$r_hi - 0.2}] [expr {$r_hi - 0.2}]
ring_stack $v [expr {$r_lo + 0.2}] [expr {$r_hi - 0.2}] [expr {$c0 - $gap_y - 0.2}]
ring_stack $v [expr {$c0 + $gap_y + 0.2}] [expr {$r_hi - 0.2}] [expr {$r_hi - 0.2}]

# Feed the top plate from the left edge, and climb to TopMetal2 there
set hf [expr {$dec_wfeed / 2.0}]
rect m6 0 [expr {$c0 - $hf}] [expr {$c0 - $dtop + 0.5}] [expr {$c0 + $hf}]
stack 0 [expr {$c0 - $hf + 0.05}] [expr {2 * $tv2_w + 0.1}] [expr {$c0 + $hf - 0.05}] 6 7
rect m7 0 [expr {$c0 - $hf}] [expr {2 * $tv2_w + 0.2}] [expr {$c0 + $hf}]

pin top m7 0 [expr {$c0 - $hf}] 0.5 [expr {$c0 + $hf}]
rect m1 [expr {$r_lo + 0.1}] $r_lo [expr {$r_lo + 1.1}] [expr {$r_lo + 0.5}]
pin vss m1 [expr {$r_lo + 0.1}] $r_lo [expr {$r_lo + 1.1}] [expr {$r_lo + 0.5}]
gds write $out_dir/load_decap.gds
puts [format "load_decap: %.2f x %.2f um" $width $height]

#---------------------------------------------------------------------------
# res_plates: three plates round the load top's junction square
#---------------------------------------------------------------------------
# The junction is a jn_side square of TopMetal2 that the level above draws,
# the load stub entering its left edge; this cell leaves it free, with a
# Metal1 floor under it. t2 stands beyond the square's right edge, t3 above
# its top edge and t1 below its bottom edge, each fed straight across its
# ring from a pin on that edge. t1 and t3 stand left of the square's axis
# so that their rings abut t2's at the corners rather than overlap it; their
# pins stay on the square's edges. Each bottom plate drops to its ring on
# the three sides away from its feed. Drawn about the square's centre P,
# then shifted so that the cell's lower-left corner is at the origin.
load res_plates -silent
set hs [expr {$jn_side / 2.0}]
set xe [expr {$hs + $psd_sur}]
set r_in [expr {$ring_w - 2 * $m1_in}]
set hf [expr {$res_wfeed / 2.0}]
# Each plate's centre and the side its feed enters: t1 below, t2 right, t3 above
foreach k {1 2 3} s $res_sides {
    set a($k) [rf_half $s activ]
}
set at(1) [list [expr {$xe - $a(1)}] [expr {-$xe - $a(1)}] t]
set at(2) [list [expr {$xe + $a(2)}] 0.0 l]
set at(3) [list [expr {$xe - $a(3)}] [expr {$xe + $a(3)}] b]
set x_lo [expr {min([lindex $at(1) 0] - $a(1), [lindex $at(3) 0] - $a(3)) - $psd_sur}]
set y_lo [expr {[lindex $at(1) 1] - $a(1) - $psd_sur}]
set ox [expr {-$x_lo}]
set oy [expr {-$y_lo}]
proc mv {x y} { return [list [expr {$x + $::ox}] [expr {$y + $::oy}]] }
proc mrect {layer x1 y1 x2 y2} {
    rect $layer [expr {$x1 + $::ox}] [expr {$y1 + $::oy}] [expr {$x2 + $::ox}] [expr {$y2 + $::oy}]
}
proc mstack {x1 y1 x2 y2 from to} {
    stack [expr {$x1 + $::ox}] [expr {$y1 + $::oy}] [expr {$x2 + $::ox}] [expr {$y2 + $::oy}] $from $to
}
proc mring {x1 y1 x2 y2} {
    ring_stack [expr {$x1 + $::ox}] [expr {$y1 + $::oy}] [expr {$x2 + $::ox}] [expr {$y2 + $::oy}]
}
foreach k {1 2 3} s $res_sides {
    lassign $at($k) cx cy side
    set m5 [rf_half $s m5]
    set tp [expr {$s / 2.0 - $top_in}]
    place rfcmim_res$k {*}[mv $cx $cy]
    # The ring's outer Metal1 edges
    set x1 [expr {$cx - $a($k) + $m1_in}]
    set x2 [expr {$cx + $a($k) - $m1_in}]
    set y1 [expr {$cy - $a($k) + $m1_in}]
    set y2 [expr {$cy + $a($k) - $m1_in}]
    # Return the bottom plate to the ring on the three sides away from the
    # feed, and stack it down on each
    set s1 [expr {$side eq "l" ? $cx - $m5 : $x1}]
    set s2 $x2
    set t1 [expr {$side eq "b" ? $cy - $m5 : $y1}]
    set t2 [expr {$side eq "t" ? $cy + $m5 : $y2}]
    mrect m5 $s1 $t1 $s2 $t2
    if {$side ne "l"} { mring [expr {$x1 + 0.2}] [expr {$t1 + 0.2}] [expr {$x1 + $r_in - 0.2}] [expr {$t2 - 0.2}] }
    mring [expr {$x2 - $r_in + 0.2}] [expr {$t1 + 0.2}] [expr {$x2 - 0.2}] [expr {$t2 - 0.2}]
    if {$side ne "b"} { mring [expr {$s1 + 0.2}] [expr {$y1 + 0.2}] [expr {$s2 - 0.2}] [expr {$y1 + $r_in - 0.2}] }
    if {$side ne "t"} { mring [expr {$s1 + 0.2}] [expr {$y2 - $r_in + 0.2}] [expr {$s2 - 0.2}] [expr {$y2 - 0.2}] }
    # Feed the top plate straight from the pin on the square's edge, and
    # climb to TopMetal2 there
    switch $side {
        l {
            mrect m6 $hs [expr {$cy - $hf}] [expr {$cx - $tp + 0.5}] [expr {$cy + $hf}]
            mstack $hs [expr {$cy - $hf + 0.05}] [expr {$hs + $tv2_w}] [expr {$cy + $hf - 0.05}] 6 7
            mrect m7 $hs [expr {$cy - $hf}] [expr {$hs + $tm2_w}] [expr {$cy + $hf}]
            set pb [list $hs [expr {$cy - $hf}] [expr {$hs + 0.5}] [expr {$cy + $hf}]]
        }
        b {
            mrect m6 [expr {$cx - $hf}] $hs [expr {$cx + $hf}] [expr {$cy - $tp + 0.5}]
            mstack [expr {$cx - $hf + 0.05}] $hs [expr {$cx + $hf - 0.05}] [expr {$hs + $tv2_w}] 6 7
            mrect m7 [expr {$cx - $hf}] $hs [expr {$cx + $hf}] [expr {$hs + $tm2_w}]
            set pb [list [expr {$cx - $hf}] $hs [expr {$cx + $hf}] [expr {$hs + 0.5}]]
        }
        t {
            mrect m6 [expr {$cx - $hf}] [expr {$cy + $tp - 0.5}] [expr {$cx + $hf}] [expr {-$hs}]
            mstack [expr {$cx - $hf + 0.05}] [expr {-$hs - $tv2_w}] [expr {$cx + $hf - 0.05}] [expr {-$hs}] 6 7
            mrect m7 [expr {$cx - $hf}] [expr {-$hs - $tm2_w}] [expr {$cx + $hf}] [expr {-$hs}]
            set pb [list [expr {$cx - $hf}] [expr {-$hs - 0.5}] [expr {$cx + $hf}] [expr {-$hs}]]
        }
    }
    lassign $pb px1 py1 px2 py2
    pin t$k m7 [expr {$px1 + $ox}] [expr {$py1 + $oy}] [expr {$px2 + $ox}] [expr {$py2 + $oy}]
}
# Join t1's and t3's rings' Metal1 to t2's where they abut, whose own
# edges would lie 0.14 apart
set hi2 [expr {$a(2) - $m1_in}]
mrect m1 [expr {$xe - 0.27}] [expr {$xe + $m1_in}] [expr {$xe + 0.27}] $hi2
mrect m1 [expr {$xe - 0.27}] [expr {-$hi2}] [expr {$xe + 0.27}] [expr {-$xe - $m1_in}]
# Lay the floor under the square and the stub's end, from the cell's left
# edge onto the three rings' Metal1
set fy [expr {$xe + $join_in}]
mrect m1 $x_lo [expr {-$fy}] [expr {$xe + $join_in}] $fy
set width [expr {[lindex $at(2) 0] + $a(2) + $psd_sur + $ox}]
set height [expr {[lindex $at(3) 1] + $a(3) + $psd_sur + $oy}]
mrect m1 [expr {$x_lo + 0.1}] -0.25 [expr {$x_lo + 1.1}] 0.25
pin vss m1 [expr {$x_lo + 0.1 + $ox}] [expr {-0.25 + $oy}] [expr {$x_lo + 1.1 + $ox}] [expr {0.25 + $oy}]
gds write $out_dir/res_plates.gds
puts [format "res_plates: %.2f x %.2f um, junction centre at %.2f %.2f" $width $height $ox $oy]

#---------------------------------------------------------------------------
# vcc_branch: the rsil on its side, vcc on the left, top on the right
#---------------------------------------------------------------------------
# Turned so that the current runs along x; each head climbs to a TopMetal1
# pad beside it and on through TopVia2 to a TopMetal2 pin at the cell's edge.
load vcc_branch -silent
set ax [expr {$br_l / 2.0 + $rs_end + $psd_sur}]
set ay [expr {$br_w / 2.0 + $rs_side + $psd_sur}]
set width [expr {2 * ($tm1_gap / 2.0 + $pad_w)}]
set xc [expr {$width / 2.0}]
if {$xc < $ax} { error "vcc_branch: pads narrower than the ring" }
set yc $ay
set height [expr {2 * $ay}]
place rsil_vcc $xc $yc 90
set hy [expr {$br_w / 2.0 - 0.07}]
set h1 [expr {$br_l / 2.0 + 0.055}]
set h2 [expr {$h1 + $rs_m2}]
foreach name {vcc top} s {-1 1} {
    # Set this side's pad from the head outwards
    set tm_in [expr {$xc + $s * $tm1_gap / 2.0}]
    set tv_in [expr {$tm_in + $s * 0.4}]
    set tv_out [expr {$tv_in + $s * 1.2}]
    set edge [expr {$xc + $s * $width / 2.0}]
    set xa [expr {$xc + $s * $h1}]
    set xb [expr {$xc + $s * $h2}]
    head_up [expr {min($xa, $xb)}] [expr {max($xa, $xb)}] [expr {$yc - $hy}] [expr {$yc + $hy}] \
        [expr {min($tv_in, $tv_out)}] [expr {max($tv_in, $tv_out)}] \
        [expr {min($tm_in, $edge)}] [expr {max($tm_in, $edge)}]
    # Climb to TopMetal2 at the edge
    set t2 [expr {$edge - $s * $tv2_w}]
    set m2x [expr {$edge - $s * $tm2_w}]
    stack [expr {min($t2, $edge)}] [expr {$yc - $hy + 0.1}] [expr {max($t2, $edge)}] [expr {$yc + $hy - 0.1}] 6 7
    rect m7 [expr {min($m2x, $edge)}] [expr {$yc - $hy - 0.02}] [expr {max($m2x, $edge)}] [expr {$yc + $hy + 0.02}]
    set p [expr {$edge - $s * 0.5}]
    pin $name m7 [expr {min($p, $edge)}] [expr {$yc - $hy}] [expr {max($p, $edge)}] [expr {$yc + $hy}]
}
set ry [expr {$br_w / 2.0 + $rs_side - $m1_in}]
rect m1 [expr {$xc - 0.5}] [expr {$yc - $ry}] [expr {$xc + 0.5}] [expr {$yc - $ry + 0.16}]
pin vss m1 [expr {$xc - 0.5}] [expr {$yc - $ry}] [expr {$xc + 0.5}] [expr {$yc - $ry + 0.16}]
gds write $out_dir/vcc_branch.gds
puts [format "vcc_branch: %.2f x %.2f um" $width $height]

} err]
if {$failed} {
    puts stderr "supply.tcl: $::errorInfo"
    exit 1
}
exit 0
