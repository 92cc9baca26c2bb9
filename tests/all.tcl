# Tcl test suite

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files in $here"
    exit 1
}

# Read the listed misses
# Each line of known_misses holds a test name and the reason it fails. A
# listed test that fails is reported but not counted, and one that passes or
# no longer runs fails the suite, so the list stays true.
set listed [dict create]
set list_path [file join $here known_misses]
if {[file exists $list_path]} {
    set channel [open $list_path r]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            puts stderr "known_misses:$number: a test name and its reason are needed"
            exit 1
        }
        dict set listed $name $reason
    }
    close $channel
}

# Run each file in its own interpreter
# A file that stops early, or exits with an error, counts as one failure,
# because its own tests never reach the totals.
set totals [dict create Total 0 Passed 0 Skipped 0 Failed 0]
set broken {}
set passed_names {}
set failed_names {}
foreach file $files {
    puts [file tail $file]
    flush stdout
    set pipe [open |[list [info nameofexecutable] $file -verbose bp {*}$argv 2>@1]]
    set counted 0
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failed_names $name
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            lappend passed_names $name
        }
        if {[regexp {:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line \
                -> total passed skipped failed]} {
            foreach name {Total Passed Skipped Failed} value [list $total $passed $skipped $failed] {
                dict incr totals $name $value
            }
            set counted 1
        }
    }
    if {[catch {close $pipe} message] || !$counted} {
        lappend broken [file tail $file]
        dict incr totals Failed
    }
}

# Set the listed misses apart
dict for {name reason} $listed {
    if {$name in $failed_names} {
        puts "listed miss: $name ($reason)"
        dict incr totals Failed -1
    } elseif {$name in $passed_names} {
        puts "listed miss $name passed: remove it from tests/known_misses"
        dict incr totals Failed
    } else {
        puts "listed miss $name did not run: remove it from tests/known_misses"
        dict incr totals Failed
    }
}

# Report
if {[llength $broken] > 0} {
    puts "test files that stopped early or exited with an error: [join $broken {, }]"
}
puts "[dict get $totals Passed] passed, [dict get $totals Failed] failed, [dict get $totals Skipped] skipped"
if {[dict get $totals Failed] > 0 || [dict get $totals Total] == 0} {
    exit 1
}
exit 0
