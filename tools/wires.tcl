# Drawn wire lengths against the schematic
#
# Reads build/layout/wires.txt, which layout/core.tcl and layout/rf_path.tcl
# write, and the schematic files that carry each wire as a lumped_line, and
# fails when a wire is missing on either side or its length differs by more
# than the file's last digit. Usage: tclsh wires.tcl WIRES CASCODE_CORE
# INPUT_STAGE OUTPUT_STAGE MATCH_IN MATCH_OUT

source [file join [file dirname [file normalize [info script]]] lb_sweep.tcl]

set usage "usage: tclsh wires.tcl WIRES CASCODE_CORE INPUT_STAGE OUTPUT_STAGE MATCH_IN MATCH_OUT"

# Where each drawn wire stands in the schematic
# Every stage's wires but its Lb lines stand in cascode_core, which both
# stages share; the Lb lines are each stage's lb_len in the macro's section
# that holds the stage, and so are the wires of stage 1's damping resistors
# and Cc's feeds (section 1, input_stage).
set stage_wires {
    fork_left_upper xfl1 len  fork_left_lower xfl2 len
    fork_right_upper xfr1 len fork_right_lower xfr2 len
    drop_e1 xdrop1 len drop_e2 xdrop2 len drop_e3 xdrop3 len drop_e4 xdrop4 len
    bar_e1 xbar1 len bar_e2 xbar2 len bar_e3 xbar3 len bar_e4 xbar4 len
    feed_e12 xfeed12 len feed_e34 xfeed34 len in_feed xinfeed len
}
# The RF path's lines and feeds stand in the matching networks and in the
# section that holds each load stub, and so do the de-Q resistor's feed and
# Lload2's three stretches; the load top's feeds stand in cascode_core, as
# both stages share them. Each stage's ibias wire to its mirror node
# decoupling and its divider's cbt strap stand in cascode_core too, as the
# stage instance's mdec_len and div_len, as its Lb lines do.
set section_wires {
    stage1 input {lb_left xcore1 lb_len lb_right xcore1 lb_len damp_left xdwl len damp_right xdwr len}
    stage2 output {lb_left xcore2 lb_len lb_right xcore2 lb_len}
    core input {out_cc xoutcc len interstage xinterstage len}
    rf_path match_in {pad_in_feed xpadfeed len tee_block_in xteefeed len in_stub xstub len}
    rf_path input {ibias_feed1 xcore1 mdec_len cbt_strap1 xcore1 div_len}
    rf_path output {out_feed xofeed len load2_a xload2a len load2_b xload2b len load2_c xload2c len
        deq_feed xdqf len ibias_feed2 xcore2 mdec_len cbt_strap2 xcore2 div_len}
    rf_path match_out {block_out_feed xbfeed len out_line xline len out_stub xstub len pad_out_feed xpadfeed len}
    load_top core {dec_feed xdecfeed len res_feed1 xresf1 len res_feed2 xresf2 len res_feed3 xresf3 len branch_feed xbrfeed len}
}
set tolerance 0.005

proc fail {message} {
    puts stderr "wires.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open the file"
    }
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] != 6} {
    puts stderr $usage
    exit 2
}
lassign $argv wires_path core_path input_path output_path match_in_path match_out_path

# Read the drawn lengths
set drawn [dict create]
set number 0
foreach line [split [slurp $wires_path] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 5 || ![string is double -strict [lindex $words 2]]
            || ![string is double -strict [lindex $words 3]]} {
        fail "$wires_path:$number: expected cell, wire, length, width and layer, found '$line'"
    }
    lassign $words cell wire length
    if {[dict exists $drawn $cell $wire]} {
        fail "$wires_path:$number: $cell $wire is listed twice"
    }
    dict set drawn $cell $wire $length
}

# Compare each expected wire, then refuse any other
set expected [dict create]
foreach cell {stage1 stage2} {
    foreach {wire instance name} $stage_wires {
        dict set expected $cell $wire [list $core_path $instance $name]
    }
}
foreach {cell section entries} $section_wires {
    set path [set ${section}_path]
    foreach {wire instance name} $entries {
        dict set expected $cell $wire [list $path $instance $name]
    }
}
set compared 0
dict for {cell wires} $expected {
    dict for {wire where} $wires {
        if {![dict exists $drawn $cell $wire]} {
            fail "$wires_path: no $cell $wire"
        }
        lassign $where path instance name
        # Read the value as the Lb sweep's macro check does
        if {[catch {lb_sweep::macro_value $path $instance $name} schematic]} {
            fail $schematic
        }
        set length [dict get $drawn $cell $wire]
        if {abs($schematic - $length) > $tolerance} {
            fail "$cell $wire is drawn $length um but $path has $instance $name=[format %g $schematic]"
        }
        incr compared
    }
}
dict for {cell wires} $drawn {
    dict for {wire length} $wires {
        if {![dict exists $expected $cell $wire]} {
            fail "$wires_path: $cell $wire stands nowhere in the schematic"
        }
    }
}
puts "wires.tcl: $compared drawn wires match the schematic"
