# Kick ring-down tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools kick.tcl]
set cases [file join $here cases]
source $tool

# Work in a fresh folder under the system's temporary directory
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# Compare numbers within a fraction of the expected value
proc near {fraction expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($have - $want) > $fraction * abs($want)} {
            return 0
        }
    }
    return 1
}
customMatch two_percent {near 0.02}

# Compare words exactly and numbers within 2 %
proc words_and_numbers {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {[string is double -strict $want]} {
            if {![near 0.02 $want $have]} {
                return 0
            }
        } elseif {$want ne $have} {
            return 0
        }
    }
    return 1
}
customMatch words_and_numbers words_and_numbers

# Find the decay time that leaves a given percentage after 1 ns
proc tau_of {percent} {
    expr {1e-9 / log(100.0 / $percent)}
}

# Write a synthetic record on a 0.2 ps grid
# Each kick is {name time volts tau}: a 0.5 mA, 4 ps current pulse and a
# 100 GHz cosine ring of volts decaying with tau from the kick on. The 50 ps
# mean holds whole half periods of it at each crest, so the peak reads volts
# and the crest 1 ns later volts times exp(-1 ns / tau). Extras add to the
# output: {ramp SLOPE}, {settle VOLTS TAU}, {burst TIME VOLTS}, a 100 GHz
# burst of 10 ps Gaussian width, and {pulse TIME VOLTS}, a Gaussian pulse of
# 5 ps width.
proc write_kicks {name stop kicks {extras {}}} {
    set step 0.2e-12
    set omega [expr {2.0 * acos(-1.0) * 100e9}]
    set path [file join $::scratch $name]
    set channel [open $path w]
    set header "time v(rfout)"
    foreach kick $kicks {
        append header " kick_[lindex $kick 0]"
    }
    puts $channel $header
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set output 0.0
        set currents {}
        foreach kick $kicks {
            lassign $kick kick_name start volts tau
            set age [expr {$time - $start}]
            if {$age >= -1e-18} {
                set output [expr {$output + $volts * exp(-$age / $tau) * cos($omega * $age)}]
            }
            lappend currents [expr {$age >= -1e-18 && $age <= 4e-12 ? 5e-4 : 0.0}]
        }
        foreach extra $extras {
            switch -- [lindex $extra 0] {
                ramp {
                    set output [expr {$output + [lindex $extra 1] * $time}]
                }
                settle {
                    set output [expr {$output + [lindex $extra 1] * (1.0 - exp(-$time / [lindex $extra 2]))}]
                }
                pulse {
                    set offset [expr {$time - [lindex $extra 1]}]
                    set output [expr {$output + [lindex $extra 2] * exp(-(($offset / 5e-12) ** 2))}]
                }
                burst {
                    set offset [expr {$time - [lindex $extra 1]}]
                    set output [expr {$output + [lindex $extra 2] * exp(-(($offset / 10e-12) ** 2)) * cos($omega * $offset)}]
                }
            }
        }
        puts $channel [format "%.10e %.10e %s" $time $output [join [lmap current $currents {format %.4e $current}]]]
    }
    close $channel
    return $path
}

# Run the command and collect its status, output and errors
proc run_tool {arguments} {
    set errors [file tempfile error_path]
    close $errors
    set status 0
    if {[catch {exec [info nameofexecutable] $::tool {*}$arguments 2> $error_path} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            file delete $error_path
            return -code error $output
        }
        set status [lindex $code 2]
    }
    set channel [open $error_path]
    set errors [string trimright [read $channel] \n]
    close $channel
    file delete $error_path
    list $status $output $errors
}

# Read the figure of a run that must pass
proc ring_pct {arguments} {
    lassign [run_tool $arguments] status output errors
    if {$status != 0} {
        return -code error "exit $status: $errors"
    }
    if {![regexp -line {^ring_pct = (\S+)$} $output -> value]} {
        return -code error "no ring_pct in: $output"
    }
    return $value
}

# Read each kick's ratio from the notes
proc ratios {arguments} {
    lassign [run_tool $arguments] status output errors
    if {$status != 0} {
        return -code error "exit $status: $errors"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^note: kick (\S+) at .* (\S+) %$} $line -> name ratio]} {
            lappend result $name $ratio
        }
        if {[regexp {^note: the worst kick is (\S+)$} $line -> name]} {
            lappend result worst $name
        }
    }
    return $result
}

# Exit status and the error message of a run that must fail
proc failure {arguments} {
    lassign [run_tool $arguments] status output errors
    list $status $errors
}

# Known answers
test known-1 {a ring that keeps 1.5 % after 1 ns reads 1.5 %} -body {
    ring_pct [list [write_kicks above.txt 1.5e-9 [list [list b2 0.1e-9 0.01 [tau_of 1.5]]]]]
} -match two_percent -result 1.5

test known-2 {a ring that keeps 0.5 % after 1 ns reads 0.5 %} -body {
    ring_pct [list [write_kicks below.txt 1.5e-9 [list [list b2 0.1e-9 0.01 [tau_of 0.5]]]]]
} -match two_percent -result 0.5

test known-3 {ten times the ring reads the same ratio} -body {
    ring_pct [list [write_kicks larger.txt 1.5e-9 [list [list b2 0.1e-9 0.1 [tau_of 1.5]]]]]
} -match two_percent -result 1.5

test known-4 {a slow ramp and bias settling under the ring do not count} -body {
    set path [write_kicks ramp.txt 1.5e-9 [list [list b2 0.1e-9 0.01 [tau_of 1.5]]] \
        {{ramp 20e6} {settle 0.05 2e-9}}]
    ring_pct [list $path]
} -match two_percent -result 1.5

test known-5 {a burst 1.15 ns after the kick reads its size over the peak} -body {
    ring_pct [list [write_kicks burst_in.txt 1.5e-9 [list [list b2 0.1e-9 0.01 50e-12]] {{burst 1.25e-9 2e-4}}]]
} -match two_percent -result 2.0

test known-6 {a burst before or after the window does not count} -body {
    set before [ring_pct [list [write_kicks burst_before.txt 1.6e-9 [list [list b2 0.1e-9 0.01 50e-12]] {{burst 1.0e-9 2e-4}}]]]
    set after [ring_pct [list [write_kicks burst_after.txt 1.6e-9 [list [list b2 0.1e-9 0.01 50e-12]] {{burst 1.5e-9 2e-4}}]]]
    expr {$before < 1e-3 && $after < 1e-3}
} -result 1

test known-7 {a negative pulse in the window counts by its size less its share of the mean} -body {
    ring_pct [list [write_kicks pulse.txt 1.5e-9 [list [list b2 0.1e-9 0.01 50e-12]] {{pulse 1.25e-9 -2e-4}}]]
} -match two_percent -result [expr {2.0 * (1.0 - 5e-12 * sqrt(acos(-1.0)) / 50e-12)}]

test known-8 {a ring with the sign turned reads the same} -body {
    ring_pct [list [write_kicks negative.txt 1.5e-9 [list [list b2 0.1e-9 -0.01 [tau_of 1.5]]]]]
} -match two_percent -result 1.5

test known-9 {a later window reads the ring at 1.2 ns} -body {
    ring_pct [list --start 1.2e-9 --stop 1.3e-9 [write_kicks later.txt 1.5e-9 [list [list b2 0.1e-9 0.01 [tau_of 1.5]]]]]
} -match two_percent -result [expr {1.5 ** 1.2 / 100.0 ** 0.2}]

# Worst of two kicks
test worst-1 {the worse kick first sets the figure} -body {
    set path [write_kicks worse_first.txt 3.0e-9 [list \
        [list cbt1 0.1e-9 0.01 [tau_of 1.5]] [list cbt2 1.6e-9 0.005 [tau_of 0.5]]]]
    list [ring_pct [list $path]] {*}[ratios [list $path]]
} -match words_and_numbers -result {1.5 cbt1 1.5 cbt2 0.5 worst cbt1}

test worst-2 {the worse kick last sets the figure} -body {
    set path [write_kicks worse_last.txt 3.0e-9 [list \
        [list cbt1 0.1e-9 0.005 [tau_of 0.5]] [list cbt2 1.6e-9 0.01 [tau_of 1.5]]]]
    list [ring_pct [list $path]] {*}[ratios [list $path]]
} -match words_and_numbers -result {1.5 cbt1 0.5 cbt2 1.5 worst cbt2}

test worst-3 {kick columns out of time order are judged in time order} -body {
    set path [write_kicks columns_swapped.txt 3.0e-9 [list \
        [list late 1.6e-9 0.01 [tau_of 1.5]] [list early 0.1e-9 0.005 [tau_of 0.5]]]]
    ratios [list $path]
} -match words_and_numbers -result {early 0.5 late 1.5 worst late}

# Records that must fail
test bad-1 {a missing file fails} -body {
    failure [list [file join $scratch no_such_file.txt]]
} -match glob -result {1 {kick.tcl: cannot read *no_such_file.txt}}

test bad-2 {a value that is not a number fails} -body {
    failure [list [file join $cases kick_not_a_number.txt]]
} -match glob -result {1 {kick.tcl: *kick_not_a_number.txt line 4: 'nan' is not a finite number}}

test bad-3 {a last line cut short fails} -body {
    failure [list [file join $cases kick_truncated_line.txt]]
} -match glob -result {1 {kick.tcl: *kick_truncated_line.txt line 5: 3 numbers expected}}

test bad-4 {time that falls fails} -body {
    failure [list [file join $cases kick_time_falls.txt]]
} -match glob -result {1 {kick.tcl: *kick_time_falls.txt line 4: time does not rise}}

test bad-5 {a grid that is not uniform fails} -body {
    failure [list [file join $cases kick_uneven.txt]]
} -match glob -result {1 {kick.tcl: *kick_uneven.txt line 4: the time grid is not uniform}}

test bad-6 {a header without the time fails} -body {
    failure [list [file join $cases kick_no_header.txt]]
} -match glob -result {1 {kick.tcl: *kick_no_header.txt: the first line must name time, the output and one or more kicks}}

test bad-7 {a current column not named after a kick fails} -body {
    failure [list [file join $cases kick_unnamed_column.txt]]
} -match glob -result {1 {kick.tcl: *kick_unnamed_column.txt: column 'i(ikick_b2)' is not named kick_NODE}}

test bad-8 {a record that ends before the window fails} -body {
    failure [list [write_kicks short.txt 1.3e-9 [list [list b2 0.1e-9 0.01 [tau_of 1.5]]]]]
} -match glob -result {1 {kick.tcl: *short.txt: the record ends before the window of kick b2}}

test bad-9 {a kick with no response fails} -body {
    failure [list [write_kicks silent.txt 3.0e-9 [list [list b2 0.1e-9 0.01 50e-12] [list cbt2 1.6e-9 0.0 50e-12]]]]
} -match glob -result {1 {kick.tcl: *silent.txt: kick cbt2 has no response above 1e-05 V (peak *}}

test bad-10 {a response under a raised floor fails} -body {
    failure [list --floor 0.02 [write_kicks floor.txt 1.5e-9 [list [list b2 0.1e-9 0.01 [tau_of 1.5]]]]]
} -match glob -result {1 {kick.tcl: *floor.txt: kick b2 has no response above 0.02 V (peak 0.00*}}

test bad-11 {a kick before the last one's window ends fails} -body {
    failure [list [write_kicks close.txt 2.6e-9 [list [list cbt1 0.1e-9 0.01 50e-12] [list cbt2 1.2e-9 0.01 50e-12]]]]
} -match glob -result {1 {kick.tcl: *close.txt: kick cbt2 comes before the window of kick cbt1 ends}}

test bad-12 {a kick that never fires fails} -body {
    set path [write_kicks idle.txt 1.5e-9 [list [list b2 0.1e-9 0.01 50e-12]]]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all {5\.0000e-04} $text {0.0000e+00}]
    close $channel
    failure [list $path]
} -match glob -result {1 {kick.tcl: *kick b2 never fires}}

test bad-13 {a kick column that fires twice fails} -body {
    set path [write_kicks twice.txt 1.5e-9 [list [list b2 0.1e-9 0.01 50e-12]]]
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lset lines 5001 [lreplace [lindex $lines 5001] 2 2 5.0000e-04]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    failure [list $path]
} -match glob -result {1 {kick.tcl: *kick b2 fires more than once}}

test bad-14 {a kick within half a mean of the start fails} -body {
    failure [list [write_kicks early.txt 1.5e-9 [list [list b2 0.01e-9 0.01 [tau_of 1.5]]]]]
} -match glob -result {1 {kick.tcl: *early.txt: kick b2 comes within half a running mean of the record's start}}

test bad-15 {no file gives the usage} -body {
    failure {}
} -match glob -result {2 {usage: *}}

test bad-16 {a window that ends before it starts fails} -body {
    failure [list --start 1.3e-9 --stop 1.0e-9 [file join $cases kick_uneven.txt]]
} -result {1 {kick.tcl: --stop must come after --start}}

test bad-17 {an option without a positive value fails} -body {
    failure [list --mean -5e-11 [file join $cases kick_uneven.txt]]
} -result {1 {kick.tcl: --mean needs a positive number, not '-5e-11'}}

cleanupTests
file delete -force $scratch
