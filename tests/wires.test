# Drawn wire check tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools wires.tcl]
set cases [file join $here cases wires]

# Run the check on one drawn list against the made-up schematic
# The output section's file may be another made-up one; all gives the whole
# output rather than its last line.
proc check {name {output_stage output_stage.sp} {all 0}} {
    variable tool
    variable cases
    set status [catch {exec tclsh $tool [file join $cases $name] \
        [file join $cases core.sp] [file join $cases input_stage.sp] \
        [file join $cases $output_stage] [file join $cases match_in.sp] \
        [file join $cases match_out.sp]} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    if {$all} {
        return [list $status $output]
    }
    list $status [lindex [split $output \n] end]
}

test wires-1 {lengths equal to the schematic's pass} -body {
    check drawn.txt
} -result {0 {wires.tcl: 59 drawn wires match the schematic}}

test wires-2 {a longer drawn feed fails and names it} -body {
    check longer_feed.txt
} -match glob -result {1 {*stage2 feed_e34 is drawn 6.80 um but * has xfeed34 len=6.2}}

test wires-3 {a stage's Lb line is read from its own instance} -body {
    check lb_swapped.txt
} -match glob -result {1 {*stage2 lb_left is drawn 12.00 um but * has xcore2 lb_len=5}}

test wires-8 {a damping wire is read from the macro's own instance} -body {
    check damp_short.txt
} -match glob -result {1 {*stage1 damp_right is drawn 30.00 um but * has xdwr len=36.68}}

test wires-4 {a wire missing from the drawn list fails} -body {
    check no_interstage.txt
} -match glob -result {1 {*no core interstage}}

test wires-5 {a drawn wire the schematic does not carry fails} -body {
    check stray.txt
} -match glob -result {1 {*core stray stands nowhere in the schematic}}

test wires-6 {a garbled length fails} -body {
    check garbled.txt
} -match glob -result {1 {*expected cell, wire, length, width and layer*}}

test wires-7 {a missing drawn list fails} -body {
    check no_such_list.txt
} -match glob -result {1 {*cannot open the file}}

test wires-9 {a drawn RF line longer than the schematic's fails and names it} -body {
    check line_longer.txt
} -match glob -result {1 {*rf_path out_line is drawn 112.00 um but * has xline len=106}}

test wires-10 {each network's stub is read from its own file} -body {
    check stubs_swapped.txt
} -match glob -result {1 {*rf_path out_stub is drawn 84.00 um but *match_out.sp has xstub len=80}}

test wires-11 {a load top's feed is read from cascode_core} -body {
    check load_top_feed.txt
} -match glob -result {1 {*load_top res_feed2 is drawn 8.00 um but *core.sp has xresf2 len=7.5}}

test wires-12 {a drawn wire that the schematic does not carry fails} -body {
    check drawn.txt output_stage_no_deq.sp
} -match glob -result {1 {*output_stage_no_deq.sp: no instance xdqf}}

test wires-13 {the de-Q resistor's feed is compared as the other wires} -body {
    list [check drawn.txt] [check deq_longer.txt]
} -match glob -result {{0 {wires.tcl: 59 drawn wires match the schematic}} {1 {*rf_path deq_feed is drawn 85.00 um but * has xdqf len=80}}}

test wires-14 {a de-Q feed missing from the drawn list fails} -body {
    check no_deq_feed.txt
} -match glob -result {1 {*no rf_path deq_feed}}

test wires-15 {a stage's ibias wire is read from its own instance's mdec_len} -body {
    check ibias_longer.txt
} -match glob -result {1 {*rf_path ibias_feed2 is drawn 55.00 um but *output_stage.sp has xcore2 mdec_len=52}}

cleanupTests
