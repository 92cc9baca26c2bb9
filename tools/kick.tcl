# Ring-down after current kicks

namespace eval kick {
    variable mean_width 50e-12
    variable window_start 1.0e-9
    variable window_stop 1.3e-9
    variable floor 10e-6
    variable usage "usage: tclsh kick.tcl ?OPTIONS? FILE\noptions: --mean S --start S --stop S --floor V"
}

# Read a record written by ngspice's wrdata
# The header names time, the output voltage and one current column for each
# kick (kick_NAME). Time must rise on a uniform grid, because the running
# mean counts samples.
proc kick::read_record {path} {
    if {[catch {open $path} channel]} {
        return -code error "cannot read $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    if {[llength $header] < 3 || [lindex $header 0] ne "time"} {
        return -code error "$path: the first line must name time, the output and one or more kicks"
    }
    set names {}
    foreach name [lrange $header 2 end] {
        if {![regexp {^kick_(\S+)$} $name -> kick]} {
            return -code error "$path: column '$name' is not named kick_NODE"
        }
        lappend names $kick
    }
    set columns [llength $header]
    set times {}
    set outputs {}
    set kicks [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $columns} {
            return -code error "$path line $number: $columns numbers expected"
        }
        foreach value $line {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                return -code error "$path line $number: '$value' is not a finite number"
            }
        }
        set time [lindex $line 0]
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            return -code error "$path line $number: time does not rise"
        }
        lappend times $time
        lappend outputs [lindex $line 1]
        set index 0
        foreach value [lrange $line 2 end] {
            lset kicks $index end+1 $value
            incr index
        }
    }
    if {[llength $times] < 3} {
        return -code error "$path: no waveform"
    }

    # Check the grid
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set number 1
    foreach time $times {
        incr number
        set expected [expr {[lindex $times 0] + ($number - 2) * $step}]
        if {abs($time - $expected) > 1e-6 * $step} {
            return -code error "$path line $number: the time grid is not uniform"
        }
    }
    list $names $times $outputs $kicks
}

# Find a kick's time, where its current first reaches half its peak
# A kick that never fires, or fires twice, is refused.
proc kick::kick_time {name times currents} {
    set peak 0.0
    foreach current $currents {
        set peak [expr {max($peak, abs($current))}]
    }
    if {$peak == 0.0} {
        return -code error "kick $name never fires"
    }
    set start {}
    set over 0
    foreach time $times current $currents {
        set now [expr {abs($current) >= 0.5 * $peak}]
        if {$now && !$over} {
            if {$start ne ""} {
                return -code error "kick $name fires more than once"
            }
            set start $time
        }
        set over $now
    }
    return $start
}

# Take the RF part, the signal less its centred running mean
# Returns the first index that has a whole window and the RF values from it.
proc kick::rf_part {values half} {
    set sums [list 0.0]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        lappend sums $sum
    }
    set count [expr {2 * $half + 1}]
    set rf {}
    for {set index $half} {$index < [llength $values] - $half} {incr index} {
        set mean [expr {([lindex $sums [expr {$index + $half + 1}]] - [lindex $sums [expr {$index - $half}]]) / $count}]
        lappend rf [expr {[lindex $values $index] - $mean}]
    }
    list $half $rf
}

# Find the largest RF magnitude from one time to another
proc kick::largest {times first rf from to} {
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set low [expr {max(int(ceil(($from - [lindex $times 0]) / $step - 1e-6)), $first)}]
    set high [expr {min(int(floor(($to - [lindex $times 0]) / $step + 1e-6)), $first + [llength $rf] - 1)}]
    set largest 0.0
    for {set index $low} {$index <= $high} {incr index} {
        set largest [expr {max($largest, abs([lindex $rf [expr {$index - $first}]]))}]
    }
    return $largest
}

# Measure the peak and residual of each kick
# Returns {name time peak residual} for each kick in time order.
proc kick::measure {path} {
    variable mean_width
    variable window_start
    variable window_stop
    variable floor
    lassign [read_record $path] names times outputs kicks
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set half [expr {int(round($mean_width / (2.0 * $step)))}]
    if {$half < 1} {
        return -code error "$path: a step of [format %g $step] s is too coarse for a running mean of [format %g $mean_width] s"
    }
    lassign [rf_part $outputs $half] first rf
    set reach [expr {$half * $step}]

    # Place the kicks in time
    set placed {}
    foreach name $names currents $kicks {
        lappend placed [list $name [kick_time $name $times $currents]]
    }
    set placed [lsort -real -index 1 $placed]

    # Judge each kick alone
    set results {}
    set index 0
    foreach kick $placed {
        lassign $kick name time
        incr index
        if {$time - $reach < [lindex $times 0]} {
            return -code error "$path: kick $name comes within half a running mean of the record's start"
        }
        set window_end [expr {$time + $window_stop}]
        if {$window_end + $reach > [lindex $times end] * (1.0 + 1e-12)} {
            return -code error "$path: the record ends before the window of kick $name"
        }
        if {$index < [llength $placed]} {
            lassign [lindex $placed $index] next next_time
            if {$next_time - $reach < $window_end} {
                return -code error "$path: kick $next comes before the window of kick $name ends"
            }
        }
        set peak [largest $times $first $rf $time [expr {$time + $window_start}]]
        if {$peak < $floor} {
            return -code error [format "%s: kick %s has no response above %g V (peak %g V)" $path $name $floor $peak]
        }
        set residual [largest $times $first $rf [expr {$time + $window_start}] $window_end]
        lappend results [list $name $time $peak $residual]
    }
    return $results
}

# Parse the options
# Returns the file, and sets the namespace's settings.
proc kick::options {arguments} {
    set files {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word ni {--mean --start --stop --floor}} {
            lappend files $word
            continue
        }
        if {[llength $arguments] == 0} {
            return -code error "$word needs a value"
        }
        set arguments [lassign $arguments value]
        if {![string is double -strict $value] || !($value > 0)} {
            return -code error "$word needs a positive number, not '$value'"
        }
        switch -- $word {
            --mean {variable mean_width $value}
            --start {variable window_start $value}
            --stop {variable window_stop $value}
            --floor {variable floor $value}
        }
    }
    variable window_start
    variable window_stop
    if {$window_stop <= $window_start} {
        return -code error "--stop must come after --start"
    }
    if {[llength $files] != 1} {
        return -code error "one file expected"
    }
    lindex $files 0
}

# Report the worst ring-down over the kicks
proc kick::ring {arguments} {
    variable window_start
    variable window_stop
    set path [options $arguments]
    set worst {}
    foreach result [measure $path] {
        lassign $result name time peak residual
        set ratio [expr {100.0 * $residual / $peak}]
        puts [format "note: kick %s at %.4f ns, peak %.4g V, largest %.4g V from %.2f to %.2f ns after it, %.4g %%" \
            $name [expr {$time * 1e9}] $peak $residual [expr {$window_start * 1e9}] [expr {$window_stop * 1e9}] $ratio]
        if {$worst eq "" || $ratio > [lindex $worst 1]} {
            set worst [list $name $ratio]
        }
    }
    puts "note: the worst kick is [lindex $worst 0]"
    puts [format "ring_pct = %.4g" [lindex $worst 1]]
}

# Run the command
proc kick::main {arguments} {
    variable usage
    if {[llength $arguments] == 0} {
        puts stderr $usage
        return 2
    }
    if {[catch {ring $arguments} message]} {
        puts stderr "kick.tcl: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [kick::main $::argv]
}
