# Drawing helpers shared by the layout scripts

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

# Paint single-cut vias in a grid over a box
# A TopVia1 area of more than one cut would join its cuts, so each cut gets
# its own landing of side land at a pitch.
proc cuts {x1 y1 x2 y2 land pitch from to} {
    set nx [expr {int(floor(($x2 - $x1 - $land) / $pitch + 1e-9)) + 1}]
    set ny [expr {int(floor(($y2 - $y1 - $land) / $pitch + 1e-9)) + 1}]
    set ox [expr {$x1 + ($x2 - $x1 - $land - ($nx - 1) * $pitch) / 2.0}]
    set oy [expr {$y1 + ($y2 - $y1 - $land - ($ny - 1) * $pitch) / 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$ox + $i * $pitch}]
            set y [expr {$oy + $j * $pitch}]
            stack $x $y [expr {$x + $land}] [expr {$y + $land}] $from $to
        }
    }
}
