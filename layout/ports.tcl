# RF pad and DC block leaf cells in Magic
#
# Draws rf_pad (one ground-signal-ground probe pad, the cell of both RFIN and
# RFOUT), dc_block_in and dc_block_out (the matching networks' series MIM
# capacitors) into build/layout/, one GDS each, with every cell's lower-left
# corner at the origin. Run from the project's root by `make layout`, after
# layout/core.tcl. Each cell's RF pins sit on TopMetal2 at one edge, where the
# top cell's lines land, and its vss is Metal1 at its edge: the pad's ground
# pads, a MIM's guard ring. Sizes are in um.
#
# Magic writes its passivation cut (glass) as both Passiv and dfpad, on the
# same shape. The kit's pads (its bondpad cell) carry dfpad over the whole
# metal pad and Passiv 2.1 inside it, and the DRC deck reads dfpad as the pad:
# it asks 7 um of any metal that leaves dfpad (Pad.fR), which a cut-sized dfpad
# fails on its own 2.1 um TopMetal2 rim. So each pad's TopMetal2, Passiv and
# dfpad are written here into a small GDS file that Magic reads with `gds
# readonly true` and copies unchanged into rf_pad.gds.

# Set the sizes
# pitch: the probe's ground-signal-ground pitch.
# cut: passivation opening of every pad, the deck's least recommended pad
# width (Pad.aR), where a probe lands.
# pas_sur: TopMetal2 beyond the cut (Pas.c).
# sig_w: signal pad, its cut and rim and no more, for the least capacitance.
# gnd_w: ground pad across, wider than the signal pad by the TopVia2 bars that
# stand beside its cut; as tall as the signal pad, so that the three align.
# tv2_in: TopMetal1 beyond a TopVia2 within a pad (Pad.gR); the bars' cuts
# stay clear of the passivation opening (Pad.kR).
# bar_w: width of a ground pad's via bars, one TopVia2 and its rims.
# join_gap: Metal1 join below the signal pad, this far from it, so that its
# fringe adds little to sig.
# join_h: height of that join.
# tap_pitch: substrate tap strips under each ground pad's cut.
# tap_w: one contact wide, as the core's taps.
# wfeed: both DC blocks' feeds, the schematic's wfeed.
# side_in, side_out: the DC blocks' plates (schematic w = l).
# tv2_h: half a TopVia2 landing, one cut and 0.5 of metal round it.
# tm2_min: least TopMetal2 width (TM2.a), the height of a DC block's landings.
# tv1_h: half a TopVia1 landing, one cut and 0.1 of Metal5 round it.
# tv1_pitch: TopVia1 cuts, 0.42 wide and 0.42 apart.
set size [dict create \
    pitch     50.0 \
    cut       30.0 \
    pas_sur   2.1  \
    gnd_w     36.0 \
    tv2_in    1.4  \
    bar_w     1.9  \
    join_gap  10.0 \
    join_h    6.0  \
    tap_pitch 4.0  \
    tap_w     0.4  \
    wfeed     4.0  \
    side_in   6.5  \
    side_out  17.8 \
    tv2_h     0.95 \
    tm2_min   2.0  \
    tv1_h     0.31 \
    tv1_pitch 0.84 \
]
dict set size sig_w [expr {[dict get $size cut] + 2 * [dict get $size pas_sur]}]

# Note the cap_rfcmim generator's fixed margins (as layout/core.tcl)
# Metal5 0.6 round the MIM, the top plate's TopMetal1 0.2 inside it, guard
# ring 3.0 out and 2.0 wide, pSD 0.03 beyond.
set gen [dict create m5_sur 0.6 top_in 0.2 ring_gap 3.0 ring_w 2.0 psd_sur 0.03]

source [file join [file dirname [info script]] draw.tcl]

# Write boxes into cells of a GDS file
# cells: {name shapes}, shapes {layer datatype x1 y1 x2 y2} each, in um;
# database unit 1 nm.
proc gds_record {type datatype {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}
proc gds_name {text} {
    if {[string length $text] % 2} { append text \0 }
    return $text
}
proc gds_cells {path cells} {
    set date [binary format S12 {2025 1 1 0 0 0 2025 1 1 0 0 0}]
    set data [gds_record 0x00 0x02 [binary format S 600]]
    append data [gds_record 0x01 0x02 $date]
    append data [gds_record 0x02 0x06 [gds_name pads]]
    # Units: 0.001 um a database unit, 1e-9 m
    append data [gds_record 0x03 0x05 [binary format WW 0x3E4189374BC6A7EF 0x3944B82FA09B5A53]]
    dict for {name shapes} $cells {
        append data [gds_record 0x05 0x02 $date]
        append data [gds_record 0x06 0x06 [gds_name $name]]
        foreach shape $shapes {
            lassign $shape layer datatype x1 y1 x2 y2
            lassign [lmap v [list $x1 $y1 $x2 $y2] { expr {round($v * 1000)} }] a b c d
            append data [gds_record 0x08 0x00]
            append data [gds_record 0x0D 0x02 [binary format S $layer]]
            append data [gds_record 0x0E 0x02 [binary format S $datatype]]
            append data [gds_record 0x10 0x03 [binary format I10 [list $a $b $c $b $c $d $a $d $a $b]]]
            append data [gds_record 0x11 0x00]
        }
        append data [gds_record 0x07 0x00]
    }
    append data [gds_record 0x04 0x00]
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $data
    close $channel
}

# Draw everything, failing on any error
# Magic itself exits with status 0 after a script error.
set failed [catch {

dict with size {}
dict with gen {}

#---------------------------------------------------------------------------
# rf_pad: ground, signal, ground in a row, sig's edge at the cell's top
#---------------------------------------------------------------------------
# Each ground pad is its TopMetal2 over every metal down to Metal1, joined by
# TopVia2 bars beside its cut and by Via1 to TopVia1 under them, with
# substrate taps under its cut. Both ground pads' Metal1 runs down to the
# cell's bottom edge and is joined there below the signal pad, so that sig
# has no metal beneath it; at the top edge the ground pads' Metal1 is where
# the macro's ground plane continues.
set y_p [expr {$join_h + $join_gap}]
set top [expr {$y_p + $sig_w}]
set xg(0) 0.0
set xs [expr {$gnd_w / 2.0 + $pitch - $sig_w / 2.0}]
set xg(1) [expr {2 * $pitch}]
set width [expr {$xg(1) + $gnd_w}]
set cs [expr {($sig_w - $cut) / 2.0}]
set cg [expr {($gnd_w - $cut) / 2.0}]
if {$tv2_in + 0.9 > $cg} {
    error "rf_pad: the ground pad's TopVia2 bars reach its cut"
}

# Write each pad's TopMetal2, cut and dfpad for Magic to copy
set pads $out_dir/rf_pad_pads.gds
gds_cells $pads [dict create \
    rf_pad_sig [list \
        [list 134 0 0 0 $sig_w $sig_w] \
        [list 9 0 $cs $cs [expr {$sig_w - $cs}] [expr {$sig_w - $cs}]] \
        [list 41 0 0 0 $sig_w $sig_w]] \
    rf_pad_gnd [list \
        [list 134 0 0 0 $gnd_w $sig_w] \
        [list 9 0 $cg $cs [expr {$gnd_w - $cg}] [expr {$sig_w - $cs}]] \
        [list 41 0 0 0 $gnd_w $sig_w]] \
]
gds readonly true
gds read $pads

load rf_pad -silent
place rf_pad_sig $xs $y_p
rect m7 $xs $y_p [expr {$xs + $sig_w}] $top
foreach k {0 1} {
    set x0 $xg($k)
    set x1 [expr {$x0 + $gnd_w}]
    place rf_pad_gnd $x0 $y_p
    # Fill every metal under the ground pad, Metal1 down to the join
    foreach m {m2 m3 m4 m5 m6 m7} {
        rect $m $x0 $y_p $x1 $top
    }
    rect m1 $x0 0 $x1 $top
    # Stack the bars beside the cut
    # TopVia2 stands tv2_in inside the pad and clear of the cut; TopVia1 is
    # one cut a landing, the lower vias fill the bar.
    set b1 [expr {$tv2_in - 0.5}]
    foreach {a b} [list [expr {$x0 + $b1}] [expr {$x0 + $b1 + $bar_w}] \
                        [expr {$x1 - $b1 - $bar_w}] [expr {$x1 - $b1}]] {
        set ya [expr {$y_p + $b1}]
        set yb [expr {$top - $b1}]
        stack $a $ya $b $yb 6 7
        cuts $a $ya $b $yb [expr {2 * $tv1_h}] $tv1_pitch 5 6
        stack [expr {$a + 0.3}] [expr {$ya + 0.3}] [expr {$b - 0.3}] [expr {$yb - 0.3}] 1 5
    }
    # Tap the substrate under the cut
    set n [expr {int(floor(($cut - 2.0) / $tap_pitch)) + 1}]
    set ox [expr {$x0 + ($gnd_w - ($n - 1) * $tap_pitch - $tap_w) / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$ox + $i * $tap_pitch}]
        rect psc $x [expr {$y_p + $cs + 1.0}] [expr {$x + $tap_w}] [expr {$top - $cs - 1.0}]
    }
}
# Join the ground pads below the signal pad
rect m1 0 0 $width $join_h

pin sig m7 $xs [expr {$top - 0.5}] [expr {$xs + $sig_w}] $top
pin vss m1 0 [expr {$top - 0.5}] $gnd_w $top
gds write $out_dir/rf_pad.gds

#---------------------------------------------------------------------------
# dc_block_out: one cap_rfcmim, a fed down, b fed up
#---------------------------------------------------------------------------
# As the kit's rfcmim cell, the top plate's feed leaves one side of the plate
# on TopMetal1 and the bottom plate's the opposite side on Metal5, each wfeed
# wide (the model's wfeed) at the middle of its side and straight across the
# guard ring. Over the ring each climbs to a TopMetal2 landing at the cell's
# edge: a through one TopVia2 at the bottom edge, b through TopVia1 cuts and
# one TopVia2 at the top edge.
foreach cell {dc_block_out} side [list $side_out] {
    device rfcmim_$cell cap_rfcmim w $side l $side tconnect 0 bconnect 0
    load $cell -silent
    set c [expr {$side / 2.0 + $m5_sur + $ring_gap + $ring_w + $psd_sur}]
    set h [expr {2 * $c}]
    set hf [expr {$wfeed / 2.0}]
    place rfcmim_$cell $c $c
    # Feed the top plate down to a
    rect m6 [expr {$c - $hf}] 0 [expr {$c + $hf}] [expr {$c - $side / 2.0 + $top_in + 0.1}]
    rect m7 [expr {$c - $hf}] 0 [expr {$c + $hf}] $tm2_min
    stack [expr {$c - $hf}] 0 [expr {$c + $hf}] [expr {2 * $tv2_h}] 6 7
    # Feed the bottom plate up to b
    set y_tv [expr {$h - 2 * $tv2_h}]
    rect m5 [expr {$c - $hf}] [expr {$c + $side / 2.0 + $m5_sur - 0.1}] [expr {$c + $hf}] $h
    rect m6 [expr {$c - $hf}] $y_tv [expr {$c + $hf}] $h
    rect m7 [expr {$c - $hf}] [expr {$h - $tm2_min}] [expr {$c + $hf}] $h
    # Keep each TopVia1 cut 0.42 inside the landing's TopMetal1
    set in [expr {0.42 - ($tv1_h - 0.21)}]
    cuts [expr {$c - $hf + $in}] [expr {$y_tv + $in}] [expr {$c + $hf - $in}] [expr {$h - $in}] \
        [expr {2 * $tv1_h}] $tv1_pitch 5 6
    stack [expr {$c - $hf}] $y_tv [expr {$c + $hf}] $h 6 7

    pin a m7 [expr {$c - $hf}] 0 [expr {$c + $hf}] 0.5
    pin b m7 [expr {$c - $hf}] [expr {$h - 0.5}] [expr {$c + $hf}] $h
    # Label vss on the ring's lower-left corner
    pin vss m1 0.3 0.3 1.3 1.3
    gds write $out_dir/$cell.gds
}

#---------------------------------------------------------------------------
# dc_block_in: one cap_cmim, a fed down on TopMetal1, b up on Metal5
#---------------------------------------------------------------------------
# The kit makes no cap_rfcmim under 7 um, and its least one is larger than
# the tuned block (doc/notes/dc_block_in.md), so the input block is a plain
# MIM of the tuned 6.5 um, as Cc is; the line at the level above carries its
# feed's inductance. The stubs keep the TopVia2 landings off the Metal5.
device cmim_block_in cap_cmim w $side_in l $side_in
load dc_block_in -silent
set m5_half [expr {$side_in / 2.0 + $m5_sur}]
set top_half [expr {$side_in / 2.0 - $top_in}]
set land [expr {2 * $tv2_h}]
set m5_y1 [expr {$land + 0.6}]
set cy [expr {$m5_y1 + $m5_half}]
set m5_y2 [expr {$cy + $m5_half}]
set cx $m5_half
set h [expr {$m5_y2 + 3.0}]
set hf [expr {$wfeed / 2.0}]
place cmim_block_in $cx $cy
# Feed the top plate down to a
rect m6 [expr {$cx - $hf}] 0 [expr {$cx + $hf}] [expr {$cy - $top_half + 0.1}]
rect m7 [expr {$cx - $hf}] 0 [expr {$cx + $hf}] $tm2_min
stack [expr {$cx - $hf}] 0 [expr {$cx + $hf}] $land 6 7
# Feed the bottom plate up to b, its landing one TopMetal1 gap over the top plate
set y_tv [expr {$h - $land}]
if {$y_tv - ($cy + $top_half) < 1.64} {
    error "dc_block_in: b's landing lies [expr {$y_tv - ($cy + $top_half)}] um from the top plate"
}
rect m5 [expr {$cx - $hf}] [expr {$m5_y2 - 0.1}] [expr {$cx + $hf}] $h
rect m6 [expr {$cx - $hf}] $y_tv [expr {$cx + $hf}] $h
rect m7 [expr {$cx - $hf}] [expr {$h - $tm2_min}] [expr {$cx + $hf}] $h
set in [expr {0.42 - ($tv1_h - 0.21)}]
cuts [expr {$cx - $hf + $in}] [expr {$y_tv + $in}] [expr {$cx + $hf - $in}] [expr {$h - $in}] \
    [expr {2 * $tv1_h}] $tv1_pitch 5 6
stack [expr {$cx - $hf}] $y_tv [expr {$cx + $hf}] $h 6 7
pin a m7 [expr {$cx - $hf}] 0 [expr {$cx + $hf}] 0.5
pin b m7 [expr {$cx - $hf}] [expr {$h - 0.5}] [expr {$cx + $hf}] $h
gds write $out_dir/dc_block_in.gds

} err]
if {$failed} {
    puts stderr "ports.tcl: $::errorInfo"
    exit 1
}
exit 0
