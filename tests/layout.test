# Drawn core leaf measurement tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set tool [file join $root layout node_cap.tcl]
source $tool

# Work in a fresh folder under the system's temporary directory
# An empty start-up file there keeps a user's .spiceinit out of these runs.
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set channel [open [file join $scratch .spiceinit] w]
puts $channel "* no start-up commands"
close $channel
set env(SPICE_USERINIT_DIR) $scratch

# Compare numbers within a relative tolerance
proc near {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($have - $want) > $tolerance * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch micro {near 1e-6}
customMatch milli {near 1e-3}

# Figures of node_cap's report as a dict
proc report_dict {args} {
    set figures [dict create]
    foreach line [split [node_cap::report {*}$args] \n] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    return $figures
}

test node-cap-known {each node sums its capacitors once, coupling on both sides} -body {
    set f [report_dict [file join $cases node_cap_known.spice] hbt_array cecb {m1 m2}]
    list [dict get $f cecb_m1_ff] [dict get $f cecb_m2_ff]
} -match micro -result {1.0 1.2}

test node-cap-worst-second {the greatest is found when listed second} -body {
    dict get [report_dict [file join $cases node_cap_known.spice] hbt_array cecb {m1 m2}] cecb_max_ff
} -match micro -result 1.2

test node-cap-worst-first {the greatest is found when listed first} -body {
    dict get [report_dict [file join $cases node_cap_known.spice] hbt_array cecb {m2 m1}] cecb_max_ff
} -match micro -result 1.2

test node-cap-suffixes {SPICE scale suffixes} -body {
    list [node_cap::number 0.5f] [node_cap::number 2E-16] [node_cap::number 1.5meg] [node_cap::number 3pF]
} -match micro -result {0.5e-15 2e-16 1.5e6 3e-12}

test node-cap-untouched {a node that no capacitor touches is an error} -body {
    node_cap::report [file join $cases node_cap_known.spice] hbt_array cecb {m1 m9}
} -returnCodes error -match glob -result {*no capacitor touches node m9*}

test node-cap-no-subckt {a missing subcircuit is an error} -body {
    node_cap::report [file join $cases node_cap_known.spice] base_cap cecb {m1}
} -returnCodes error -match glob -result {*no subcircuit base_cap*}

test node-cap-missing-file {a missing netlist is an error} -body {
    node_cap::report [file join $cases no_such_netlist.spice] hbt_array cecb {m1}
} -returnCodes error -match glob -result {cannot read*}

test node-cap-not-a-number {a value that is no number is an error} -body {
    node_cap::report [file join $cases node_cap_not_a_number.spice] hbt_array cecb {m1}
} -returnCodes error -match glob -result {*'zero' is not a number*}

test node-cap-negative {a negative capacitor is an error} -body {
    node_cap::report [file join $cases node_cap_negative.spice] hbt_array cecb {m1}
} -returnCodes error -match glob -result {*negative*}

test node-cap-no-ends {a subcircuit without .ends is an error} -body {
    node_cap::report [file join $cases node_cap_no_ends.spice] hbt_array cecb {m1}
} -returnCodes error -match glob -result {*has no .ends*}

test node-cap-short-line {a capacitor without its value is an error} -body {
    node_cap::report [file join $cases node_cap_short_line.spice] hbt_array cecb {m1}
} -returnCodes error -match glob -result {*lacks its nodes or value*}

test node-cap-command {the command prints figures and fails on a bad netlist} -body {
    set good [exec [info nameofexecutable] $tool [file join $cases node_cap_known.spice] hbt_array cecb m1 m2]
    set bad [catch {exec [info nameofexecutable] $tool [file join $cases node_cap_negative.spice] hbt_array cecb m1} message]
    list [lindex [split $good \n] end] $bad
} -result {{cecb_max_ff = 1.2} 1}

# Copy a leaf bench around the ideal networks
# The networks' file is included after the title line, and every instance
# line of the leaf takes the given parameters.
proc leaf_deck {bench cell params {networks leaf_networks.sp}} {
    set channel [open [file join $::root layout benches $bench]]
    set lines [split [read $channel] \n]
    close $channel
    set found [lsearch -all -regexp $lines "^x\\w+\\s.*\\s${cell}\\s*$"]
    if {[llength $found] == 0} {
        return -code error "$bench has no instance of $cell"
    }
    foreach at $found {
        lset lines $at "[lindex $lines $at] $params"
    }
    set include ".include [file join $::cases $networks]"
    join [list [lindex $lines 0] $include {*}[lrange $lines 1 end]] \n
}

# Run a deck from the scratch folder and return its figures
# A missing ngspice, a non-zero exit or an error line fails the run.
proc run_deck {text} {
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not on the PATH"
    }
    set path [file join $::scratch leaf_case.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set previous [pwd]
    cd $::scratch
    set status [catch {exec ngspice -b $path 2>@1} output options]
    cd $previous
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        return -code error "ngspice exited with [lindex [dict get $options -errorcode] 2]: $output"
    }
    if {$status} {
        return -code error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*[Ee]rror} $line]} {
            return -code error "ngspice reported an error: $line"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Pick figures, failing when one is missing
proc figures {all names} {
    lmap name $names {
        if {![dict exists $all $name]} {
            return -code error "no figure $name in [dict keys $all]"
        }
        dict get $all $name
    }
}

# Impedance of the ideal emitter network at a frequency
proc emitter_ohms {f0 frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set c [expr {1.0 / (pow(2 * acos(-1) * $f0, 2) * 10e-12)}]
    # Series branch 0.5 + jX beside 33 ohm
    set x [expr {$w * 10e-12 - 1.0 / ($w * $c)}]
    set num_re [expr {33 * (0.5 * 33.5 + $x * $x)}]
    set num_im [expr {33 * $x * 33}]
    set den [expr {33.5 * 33.5 + $x * $x}]
    expr {hypot($num_re / $den, $num_im / $den)}
}

test emitter-bench-140 {resonance, least and 140 GHz impedance, and R_E at DC} -body {
    figures [run_deck [leaf_deck emitter_net.sp emitter_net f0=140g]] {re_ohm fres_ghz zmin_ohm z140_ohm}
} -match milli -result [list 33.0 140.0 [emitter_ohms 140e9 140e9] [emitter_ohms 140e9 140e9]]

test emitter-bench-100 {a resonance at 100 GHz leaves 140 GHz inductive} -body {
    figures [run_deck [leaf_deck emitter_net.sp emitter_net f0=100g]] {fres_ghz z140_ohm}
} -match milli -result [list 100.0 [emitter_ohms 100e9 140e9]]

test emitter-bench-least-first {a resonance below the sweep gives its first point} -body {
    figures [run_deck [leaf_deck emitter_net.sp emitter_net f0=40g]] {fres_ghz zmin_ohm}
} -match milli -result [list 60.0 [emitter_ohms 40e9 60e9]]

test emitter-bench-least-last {a resonance above the sweep gives its last point} -body {
    figures [run_deck [leaf_deck emitter_net.sp emitter_net f0=400g]] {fres_ghz zmin_ohm}
} -match milli -result [list 300.0 [emitter_ohms 400e9 300e9]]

test emitter-bench-no-cell {the bench fails without its cell} -body {
    run_deck [leaf_deck emitter_net.sp emitter_net {} node_cap_known.spice]
} -returnCodes error -match glob -result {*unknown subckt*}

test base-bench-known {capacitance and feed inductance of C_B} -body {
    figures [run_deck [leaf_deck base_cap.sp base_cap {cb=0.6p lfeed=2p}]] {cb_pf feed_ph}
} -match milli -result {0.6 2.0}

test base-bench-halved {half the capacitance, twice the feed} -body {
    figures [run_deck [leaf_deck base_cap.sp base_cap {cb=0.3p lfeed=4p}]] {cb_pf feed_ph}
} -match milli -result {0.3 4.0}

test base-bench-no-cell {the bench fails without its cell} -body {
    run_deck [leaf_deck base_cap.sp base_cap {} node_cap_known.spice]
} -returnCodes error -match glob -result {*unknown subckt*}

test coupling-bench-known {capacitance between the pins and from each to ground} -body {
    figures [run_deck [leaf_deck coupling_cap.sp coupling_cap {cab=26f ca=2f cb=5f} coupling_networks.sp]] {cab_ff ca_ff cb_ff}
} -match milli -result {26.0 2.0 5.0}

test coupling-bench-swapped {the pins' grounds swapped, the figures follow} -body {
    figures [run_deck [leaf_deck coupling_cap.sp coupling_cap {cab=13f ca=5f cb=2f} coupling_networks.sp]] {cab_ff ca_ff cb_ff}
} -match milli -result {13.0 5.0 2.0}

test coupling-bench-no-cell {the bench fails without its cell} -body {
    run_deck [leaf_deck coupling_cap.sp coupling_cap {} node_cap_known.spice]
} -returnCodes error -match glob -result {*unknown subckt*}

file delete -force $scratch
cleanupTests
