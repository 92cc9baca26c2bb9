# Lumped inductor and line tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set deck [file join tests cases lumped_q.sp]
set figures [dict create]

# Compare a figure with its expected value within a percentage
# A value that is not a number, NaN included, never matches.
proc within_percent {percent expected actual} {
    if {![string is double -strict $actual]
            || [catch {expr {abs($actual - $expected) <= $percent / 100.0 * abs($expected)}} close]} {
        return 0
    }
    return $close
}
customMatch percent2 {within_percent 2}
customMatch percent3 {within_percent 3}
customMatch percent10 {within_percent 10}

# Run the deck from the project root and keep its figures
# A missing ngspice or a failed run leaves no figures, so every check fails.
proc run_deck {} {
    global root deck figures
    set figures [dict create]
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not on the PATH"
    }
    set previous [pwd]
    cd $root
    set status [catch {exec ngspice -b $deck 2>@1} output options]
    cd $previous
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        return -code error "ngspice exited with [lindex [dict get $options -errorcode] 2]: $output"
    }
    if {$status} {
        return -code error $output
    }
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict size $figures]
}

# Look up one figure, failing when it is missing
proc figure {name} {
    global figures
    if {![dict exists $figures $name]} {
        return -code error "ngspice printed no figure $name"
    }
    return [dict get $figures $name]
}

# Compute the expected values
set inductance_ph 50.0
set q_center 30.0
set omega_center [expr {2 * acos(-1) * 140e9}]
set loss_center [expr {$omega_center * $inductance_ph * 1e-12 / $q_center}]
set beta [expr {$omega_center * sqrt(4.0) / 299792458.0}]
set stub_reactance [expr {50.0 * tan($beta * 200e-6)}]

puts "running ngspice on $deck"
test lumped-1 {ngspice runs the deck and prints every figure} -body {
    run_deck
    set missing {}
    foreach ghz {14 70 140 280} {
        foreach name [list inductor_q_${ghz}ghz inductor_l_${ghz}ghz_ph] {
            if {![dict exists $figures $name]} {
                lappend missing $name
            }
        }
    }
    foreach name {inductor_r_dc_mohm stub_reactance_ohm} {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test lumped-2 {inductor Q at 140 GHz is q} -body {
    figure inductor_q_140ghz
} -match percent2 -result $q_center

test lumped-3 {inductor Q at 14 GHz follows the square-root law} -body {
    figure inductor_q_14ghz
} -match percent10 -result [expr {$q_center * sqrt(0.1)}]

foreach ghz {14 70 140 280} {
    test lumped-4.$ghz "inductor L at $ghz GHz is l" -body {
        figure inductor_l_${ghz}ghz_ph
    } -match percent3 -result $inductance_ph
}

foreach ghz {70 280} {
    test lumped-5.$ghz "inductor Q at $ghz GHz follows the square-root law" -body {
        figure inductor_q_${ghz}ghz
    } -match percent10 -result [expr {$q_center * sqrt($ghz / 140.0)}]
}

test lumped-6 {inductor DC resistance is positive and under a fifth of the 140 GHz loss} -body {
    set resistance [expr {[figure inductor_r_dc_mohm] / 1e3}]
    list [expr {$resistance > 0}] [expr {$resistance < 0.2 * $loss_center}]
} -result {1 1}

test lumped-7 {shorted stub reactance at 140 GHz is z0 tan(beta len)} -body {
    figure stub_reactance_ohm
} -match percent3 -result $stub_reactance

cleanupTests
