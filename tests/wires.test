# Drawn wire check tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools wires.tcl]
set cases [file join $here cases wires]

# Run the check on one drawn list against the made-up schematic
proc check {name} {
    variable tool
    variable cases
    set status [catch {exec tclsh $tool [file join $cases $name] \
        [file join $cases core.sp] [file join $cases input_stage.sp] \
        [file join $cases output_stage.sp]} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [lindex [split $output \n] end]
}

test wires-1 {lengths equal to the schematic's pass} -body {
    check drawn.txt
} -result {0 {wires.tcl: 38 drawn wires match the schematic}}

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

cleanupTests
