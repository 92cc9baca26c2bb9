# Bias and damping leaf cells in Magic
#
# Draws the leaves cb_divider, mirror_decap, bus_damp and deq into
# build/layout/, one GDS each, with every cell's lower-left corner at the
# origin. Run from the project's root by `make layout`, then
# layout/extblock.py on each GDS: rhigh and rppd come from the kit's Magic
# generators, which leave out EXTBlock (and nSD on rhigh), and extblock.py
# knows an rhigh by its cell's name, so keep the rhigh_ names below. cap_cmim
# comes from the same generators. Each leaf's vss is a substrate ring on
# Metal1 at its edges: a resistor's own guard ring, or a drawn tap ring round
# mirror_decap's plate. Sizes are in um.

# Set the leaves' sizes
# dt_w, dt_l, db_w, db_l: the CB-base divider's rhigh, top and bottom.
# md_side: the mirror node's 1 pF plate.
# bd_w, bd_l: bus_damp's 5 ohm rppd; bd_side: its 50 fF plate.
# dq_w, dq_l: the 3.2 kohm de-Q rppd.
# ring_gap: pSD to pSD between two guard rings, the deck's pSD space (0.31)
# and a margin; a smaller gap would need the rings merged, and two contact
# grids on one Activ break the deck.
# tm1_min, tm1_gap: least TopMetal1 width and spacing (the deck's 1.64), the
# gap with a margin.
# tm2_w: TopMetal2 pad width, the deck's least 2.0, which holds one TopVia2
# and its enclosure.
# tv1_sur: TopMetal1 beyond a TopVia1 cut (the deck asks 0.42).
# tv2_cut, tv2_sur: one TopVia2 and the TopMetal enclosure round it.
# mim_gap: TopMetal1 to a MIM's edge, the deck's 0.6 and a margin.
# m5_gap: Metal5 of one net to another's, over the deck's 0.21.
# tap_w, tap_gap: mirror_decap's tap ring width, and its gap to the plate's
# Metal5.
# cbt_h: height of cbt's TopMetal1 pad on the right edge, over the least
# width, for a line to land on.
# pin_h: depth of a pin's label box from its edge.
# bus_pin: width of bus_damp's bus pin, where the 4 um feed lands.
set size [dict create \
    dt_w      2.14 \
    dt_l      0.96 \
    db_w      0.5  \
    db_l      11.5 \
    md_side   26.0 \
    bd_w      40.0 \
    bd_l      0.5  \
    bd_side   5.8  \
    dq_w      0.5  \
    dq_l      5.9  \
    ring_gap  0.4  \
    tm1_min   1.64 \
    tm1_gap   1.8  \
    tm2_w     2.0  \
    tv1_sur   0.42 \
    tv2_cut   0.9  \
    tv2_sur   0.5  \
    mim_gap   0.7  \
    m5_gap    0.3  \
    tap_w     0.8  \
    tap_gap   0.5  \
    cbt_h     2.2  \
    pin_h     0.5  \
    bus_pin   4.0  \
]

# Note the generators' fixed margins
# rppd and rhigh: the head's contact row 0.24 past the body, its Metal2 0.37
# long and 0.07 inside the body's sides; the guard ring's pSD 1.17 past the
# body's ends and 0.74 beside it, its Metal1 0.1 inside the pSD edge and
# 0.3 wide. cap_cmim: Metal5 0.6 round the MIM, the TopMetal1 plate 0.2
# inside it.
set gen [dict create \
    rp_head 0.24  rp_hh 0.185  rp_m2in 0.07 \
    rp_psd 1.17  rp_psd_x 0.74  ring_m1 0.1  ring_m1w 0.3 \
    m5_sur 0.6  top_in 0.2 \
]

# Stack one TopVia1 and one TopVia2 on a TopMetal1 island round a point
# Returns the island's half width.
proc island {x y} {
    upvar #0 tv2_cut tv2_cut tv2_sur tv2_sur
    set hi [expr {$tv2_cut / 2.0 + $tv2_sur}]
    stack [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}] 5 6
    rect m6 [expr {$x - $hi}] [expr {$y - $hi}] [expr {$x + $hi}] [expr {$y + $hi}]
    stack [expr {$x - $hi}] [expr {$y - $hi}] [expr {$x + $hi}] [expr {$y + $hi}] 6 7
    return $hi
}

# Stack a resistor head's Metal2 up to Metal5 over its length
# The cuts sit in the head's Metal2; Metal3 to Metal5 reach on past them by
# the deck's endcap.
proc head_stack {x1 x2 y} {
    stack $x1 [expr {$y - 0.12}] $x2 [expr {$y + 0.12}] 2 5
    foreach m {m3 m4 m5} { rect $m $x1 [expr {$y - 0.22}] $x2 [expr {$y + 0.22}] }
}

# Stack vias between two metals, with each metal reaching past the cuts
# Magic sets a small cut array's cuts nearly at the box's edge; the metals
# reach 0.06 past it for the deck's 0.05 endcap.
proc vstack {x1 y1 x2 y2 from to} {
    stack $x1 $y1 $x2 $y2 $from $to
    for {set m $from} {$m <= $to} {incr m} {
        rect m$m [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
}

# Draw everything, failing on any error
# Magic itself exits with status 0 after a script error, or when a file
# that the script sources is missing.
set failed [catch {

source [file join [file dirname [info script]] draw.tcl]

dict with size {}
dict with gen {}

# Generate the devices
device rhigh_dt rhigh w $dt_w l $dt_l bar 0
device rhigh_db rhigh w $db_w l $db_l bar 0
device cmim_md cap_cmim w $md_side l $md_side
device rppd_bd rppd w $bd_w l $bd_l bar 0
device cmim_bd cap_cmim w $bd_side l $bd_side
device rppd_dq rppd w $dq_w l $dq_l bar 0

#---------------------------------------------------------------------------
# cb_divider: rdb upright on the left, rdt beside its top end
#---------------------------------------------------------------------------
# rdt's lower head (cbt) lies level with rdb's upper head, so one Metal2 link
# joins them across both rings. cbt climbs from the link to a TopMetal1 pad
# under rdt at the right edge; vcc climbs from rdt's upper head to an island
# and a TopMetal2 pad at the top edge, one TopMetal1 gap above cbt's pad.
load cb_divider -silent
set bx [expr {$db_w / 2.0 + $rp_psd_x}]
set by [expr {$db_l / 2.0 + $rp_psd}]
place rhigh_db $bx $by
set tx_h [expr {$dt_w / 2.0 + $rp_psd_x}]
set tx [expr {2 * $bx + $ring_gap + $tx_h}]
set y_cbt [expr {$by + $db_l / 2.0 + $rp_head}]
set ty [expr {$y_cbt + $dt_l / 2.0 + $rp_head}]
place rhigh_dt $tx $ty
set dv_w [expr {$tx + $tx_h}]
set dv_h [expr {$ty + $dt_l / 2.0 + $rp_psd}]

# Link rdb's upper head to rdt's lower head
rect m2 [expr {$bx - $db_w / 2.0 + $rp_m2in}] [expr {$y_cbt - $rp_hh}] \
    [expr {$tx + $dt_w / 2.0 - $rp_m2in}] [expr {$y_cbt + $rp_hh}]
# Pad rdb's lower head past the Metal2 least area, and ground it on its ring
set y_vss [expr {$by - $db_l / 2.0 - $rp_head}]
set hw [expr {$db_w / 2.0 - $rp_m2in}]
rect m2 [expr {$bx - $hw}] [expr {$y_vss - $rp_hh - 0.25}] [expr {$bx + $hw}] [expr {$y_vss + $rp_hh}]
rect m1 [expr {$bx - $hw}] [expr {$ring_m1 + 0.1}] [expr {$bx + $hw}] $y_vss
# Join the two rings' Metal1 above the link
set xg1 [expr {2 * $bx - $ring_m1 - $ring_m1w}]
set xg2 [expr {2 * $bx + $ring_gap + $ring_m1 + $ring_m1w}]
set yj [expr {2 * $by - $ring_m1 - $ring_m1w}]
rect m1 $xg1 $yj $xg2 [expr {$yj + $ring_m1w}]

# Climb cbt from the link between the rings to its TopMetal1 pad
set xc [expr {2 * $bx + $ring_gap / 2.0}]
set cp_top [expr {$ty - $tv2_cut / 2.0 - $tv2_sur - $tm1_gap}]
set cp_bot [expr {$cp_top - max($tm1_min, $cbt_h)}]
set yv [expr {$cp_top - $tv1_sur - 0.21}]
stack [expr {$xc - 0.25}] [expr {$y_cbt - 0.15}] [expr {$xc + 0.25}] [expr {$y_cbt + 0.15}] 2 5
rect m5 [expr {$xc - 0.31}] [expr {$yv - 0.31}] [expr {$xc + 0.31}] [expr {$y_cbt + 0.15}]
stack [expr {$xc - 0.31}] [expr {$yv - 0.31}] [expr {$xc + 0.31}] [expr {$yv + 0.31}] 5 6
rect m6 [expr {$xc - 0.21 - $tv1_sur}] $cp_bot $dv_w $cp_top

# Climb vcc from rdt's upper head to its island and TopMetal2 pad
set y_vcc [expr {$ty + $dt_l / 2.0 + $rp_head}]
set hw [expr {$dt_w / 2.0 - $rp_m2in}]
head_stack [expr {$tx - $hw}] [expr {$tx + $hw}] $y_vcc
rect m5 [expr {$tx - $hw}] [expr {$ty - 0.31}] [expr {$tx + $hw}] $y_vcc
set hi [island $tx $ty]
set ht [expr {$tm2_w / 2.0}]
set dv_h [expr {max($dv_h, $ty + $hi)}]
rect m7 [expr {$tx - $ht}] [expr {$ty - $hi}] [expr {$tx + $ht}] $dv_h

pin vcc m7 [expr {$tx - $ht}] [expr {$dv_h - $pin_h}] [expr {$tx + $ht}] $dv_h
pin cbt m6 [expr {$dv_w - $pin_h}] $cp_bot $dv_w $cp_top
pin vss m1 $ring_m1 [expr {$by - 0.5}] [expr {$ring_m1 + 0.16}] [expr {$by + 0.5}]
gds write $out_dir/cb_divider.gds

#---------------------------------------------------------------------------
# mirror_decap: the plate inside a substrate tap ring
#---------------------------------------------------------------------------
# The bottom plate's Metal5 reaches the ring on the left, right and bottom
# sides, with a via stack down to the ring's Metal1 on each. The top plate
# runs up on TopMetal1 past the bottom plate to one TopVia1, which drops to
# Metal2 over the ring's top side and out to ibias at the top edge.
load mirror_decap -silent
set m5h [expr {$md_side / 2.0 + $m5_sur}]
set rr [expr {$m5h + $tap_gap + $tap_w}]
set c [expr {$rr + 0.03}]
place cmim_md $c $c
set x1 [expr {$c - $rr}]
set x2 [expr {$c + $rr}]
set i1 [expr {$c - $rr + $tap_w}]
set i2 [expr {$c + $rr - $tap_w}]
# Draw the tap ring
# Its contacts stand 0.15 inside the Activ and the Metal1, and the side
# strips' contacts stop short of the top and bottom strips', so that no two
# contact grids meet.
foreach {a1 b1 a2 b2} [list $x1 $x1 $i1 $x2  $i2 $x1 $x2 $x2  $x1 $x1 $x2 $i1  $x1 $i2 $x2 $x2] {
    rect psd $a1 $b1 $a2 $b2
    rect m1 $a1 $b1 $a2 $b2
}
set e 0.15
rect psc [expr {$x1 + $e}] [expr {$x1 + $e}] [expr {$x2 - $e}] [expr {$i1 - $e}]
rect psc [expr {$x1 + $e}] [expr {$i2 + $e}] [expr {$x2 - $e}] [expr {$x2 - $e}]
rect psc [expr {$x1 + $e}] [expr {$i1 + 0.4}] [expr {$i1 - $e}] [expr {$i2 - 0.4}]
rect psc [expr {$i2 + $e}] [expr {$i1 + 0.4}] [expr {$x2 - $e}] [expr {$i2 - 0.4}]
# Return the bottom plate to the ring on three sides
# Each tab is 12 um wide; the Metal5 stays under 30 um across, the deck's
# width without slits.
set hb 6.0
rect m5 [expr {$x1 + 0.1}] [expr {$c - $hb}] [expr {$c - $m5h + 0.1}] [expr {$c + $hb}]
rect m5 [expr {$c + $m5h - 0.1}] [expr {$c - $hb}] [expr {$x2 - 0.1}] [expr {$c + $hb}]
rect m5 [expr {$c - $hb}] [expr {$x1 + 0.1}] [expr {$c + $hb}] [expr {$c - $m5h + 0.1}]
stack [expr {$x1 + 0.2}] [expr {$c - $hb + 0.1}] [expr {$i1 - 0.2}] [expr {$c + $hb - 0.1}] 1 5
stack [expr {$i2 + 0.2}] [expr {$c - $hb + 0.1}] [expr {$x2 - 0.2}] [expr {$c + $hb - 0.1}] 1 5
stack [expr {$c - $hb + 0.1}] [expr {$x1 + 0.2}] [expr {$c + $hb - 0.1}] [expr {$i1 - 0.2}] 1 5
# Take the top plate up to ibias
# The TopVia1 sits as high as the TopMetal1 round it allows inside the ring.
set md_h [expr {$c + $rr + 0.03}]
set yi [expr {$md_h - 0.21 - $tv1_sur}]
if {$yi - 0.37 - ($c + $m5h) < $m5_gap} {
    error "mirror_decap: ibias's via pad lies [expr {$yi - 0.37 - $c - $m5h}] from the plate's Metal5"
}
set hn [expr {$tm1_min / 2.0 + 0.2}]
rect m6 [expr {$c - $hn}] [expr {$c + $md_side / 2.0 - $top_in - 0.1}] [expr {$c + $hn}] [expr {$yi + 0.21 + $tv1_sur}]
stack [expr {$c - 0.31}] [expr {$yi - 0.31}] [expr {$c + 0.31}] [expr {$yi + 0.31}] 5 6
vstack [expr {$c - 0.31}] [expr {$yi - 0.31}] [expr {$c + 0.31}] [expr {$yi + 0.31}] 2 5
rect m2 [expr {$c - 0.37}] [expr {$yi - 0.37}] [expr {$c + 0.37}] $md_h

pin ibias m2 [expr {$c - 0.37}] [expr {$md_h - $pin_h}] [expr {$c + 0.37}] $md_h
pin vss m1 [expr {$x1 + 0.1}] [expr {$c - 0.5}] [expr {$x1 + 0.5}] [expr {$c + 0.5}]
gds write $out_dir/mirror_decap.gds

#---------------------------------------------------------------------------
# bus_damp: the wide rppd across the top, its plate centred below
#---------------------------------------------------------------------------
# Current crosses the body from its upper head (bus) to its lower head (mid)
# over its whole 40 um. Each head runs out on Metal2 across its side of the
# guard ring and climbs there, through a via wall and a row of TopVia1, to a
# TopMetal1 strip as long as the head. Climbing over the heads themselves
# put the two 40 um via walls 0.6 um apart, with 19 fF across the resistor
# against 11 fF here. The lower strip narrows to the
# plate's own width and becomes its top plate; the bottom plate's Metal5
# (ret) ends at the bottom edge.
load bus_damp -silent
set bx [expr {$bd_w / 2.0 + $rp_psd_x}]
set hw [expr {$bd_w / 2.0 - $rp_m2in}]
# Set the via walls 0.2 past the ring's pSD, and the strips round them
set ym [expr {$bd_l / 2.0 + $rp_psd + 0.2}]
set s1 [expr {$ym - 0.5}]
set s2 [expr {$s1 + $tm1_gap}]
set pm5 [expr {$bd_side / 2.0 + $m5_sur}]
set pc [expr {-$s2 - $mim_gap - $bd_side / 2.0}]
set by [expr {$pm5 - $pc}]
place rppd_bd $bx $by
place cmim_bd $bx [expr {$by + $pc}]
set bd_h [expr {$by + $s2}]
foreach s {1 -1} {
    set yh [expr {$by + $s * ($bd_l / 2.0 + $rp_head - $rp_hh)}]
    set y1 [expr {$by + $s * $ym}]
    set y2 [expr {$by + $s * ($ym + 0.62)}]
    # Run the head out past the ring and climb
    rect m2 [expr {$bx - $hw}] [expr {min($yh, $y2)}] [expr {$bx + $hw}] [expr {max($yh, $y2)}]
    vstack [expr {$bx - $hw + 0.1}] [expr {min($y1, $y2)}] [expr {$bx + $hw - 0.1}] [expr {max($y1, $y2)}] 2 5
    stack [expr {$bx - $hw + 0.4}] [expr {min($y1, $y2)}] [expr {$bx + $hw - 0.4}] [expr {max($y1, $y2)}] 5 6
    rect m6 [expr {$bx - $hw}] [expr {$by + min($s * $s1, $s * $s2)}] [expr {$bx + $hw}] [expr {$by + max($s * $s1, $s * $s2)}]
}
# Narrow the lower strip onto the top plate
set tp [expr {$bd_side / 2.0 - $top_in}]
rect m6 [expr {$bx - $tp}] [expr {$by + $pc + $tp - 0.1}] [expr {$bx + $tp}] [expr {$by - $s2}]

set hp [expr {$bus_pin / 2.0}]
pin bus m6 [expr {$bx - $hp}] [expr {$bd_h - $pin_h}] [expr {$bx + $hp}] $bd_h
pin ret m5 [expr {$bx - $pm5}] 0 [expr {$bx + $pm5}] $pin_h
pin vss m1 $ring_m1 [expr {$by - 0.5}] [expr {$ring_m1 + 0.16}] [expr {$by + 0.5}]
gds write $out_dir/bus_damp.gds

#---------------------------------------------------------------------------
# deq: the rppd upright, a TopMetal2 pad at each end
#---------------------------------------------------------------------------
# Each head climbs to an island just past its end of the body, under a
# TopMetal2 pad at the cell's edge: a at the top, b at the bottom. The pad
# runs 0.5 past the island, over the deck's least TopMetal2 width.
load deq -silent
set hi [expr {$tv2_cut / 2.0 + $tv2_sur}]
set ht [expr {$tm2_w / 2.0}]
set dx [expr {max($dq_w / 2.0 + $rp_psd_x, $ht)}]
set yh [expr {$dq_l / 2.0 + $rp_head}]
set yi [expr {$yh + 0.5}]
set dy [expr {max($dq_l / 2.0 + $rp_psd, $yi + $hi)}]
place rppd_dq $dx $dy
set hw [expr {$dq_w / 2.0 - $rp_m2in}]
foreach name {a b} s {1 -1} {
    set y0 [expr {$dy + $s * $yh}]
    set y1 [expr {$dy + $s * $yi}]
    # Pad the head's Metal2 on over the ring, past the least area
    rect m2 [expr {$dx - $hw}] [expr {min($y0, $y0 + $s * 0.45)}] [expr {$dx + $hw}] [expr {max($y0, $y0 + $s * 0.45)}]
    head_stack [expr {$dx - $hw}] [expr {$dx + $hw}] $y0
    rect m5 [expr {$dx - 0.31}] [expr {min($y0, $y1) - 0.31}] [expr {$dx + 0.31}] [expr {max($y0, $y1) + 0.31}]
    island $dx $y1
    set ye [expr {$dy + $s * $dy}]
    set yp [expr {$y1 - $s * ($hi + 0.5)}]
    rect m7 [expr {$dx - $ht}] [expr {min($yp, $ye)}] [expr {$dx + $ht}] [expr {max($yp, $ye)}]
    pin $name m7 [expr {$dx - $ht}] [expr {min($ye, $ye - $s * $pin_h)}] [expr {$dx + $ht}] [expr {max($ye, $ye - $s * $pin_h)}]
}
set xr [expr {$dx - $dq_w / 2.0 - $rp_psd_x + $ring_m1}]
pin vss m1 $xr [expr {$dy - 0.5}] [expr {$xr + 0.16}] [expr {$dy + 0.5}]
gds write $out_dir/deq.gds

} err]
if {$failed} {
    puts stderr "bias.tcl: $::errorInfo"
    exit 1
}
exit 0
