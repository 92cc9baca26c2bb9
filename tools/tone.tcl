# Tone gain and compression from transient waveforms

namespace eval tone {
    variable frequency 140e9
    variable cycles 10
    variable tolerance 0.05
    variable source_ohms 50.0
    variable usage "usage: tclsh tone.tcl gain ?OPTIONS? FILE\n       tclsh tone.tcl compression ?OPTIONS? ?--log FILE? FILE...\noptions: --frequency HZ --cycles N --tolerance DB --source-ohms OHMS"
}

# Read a waveform written by ngspice's wrdata
# The file holds a header of names and three columns: time, source EMF and
# output. Time must rise strictly, so that a window can be placed in it.
proc tone::read_waveform {path} {
    if {[catch {open $path} channel]} {
        return -code error "cannot read $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength [lindex $lines 0]] != 3 || [lindex $lines 0 0] ne "time"} {
        return -code error "$path: the first line must name time and two voltages"
    }
    set times {}
    set sources {}
    set outputs {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 3} {
            return -code error "$path line $number: three numbers expected"
        }
        foreach value $line {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                return -code error "$path line $number: '$value' is not a finite number"
            }
        }
        lassign $line time source output
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            return -code error "$path line $number: time does not rise"
        }
        lappend times $time
        lappend sources $source
        lappend outputs $output
    }
    if {[llength $times] < 2} {
        return -code error "$path: no waveform"
    }
    list $times $sources $outputs
}

# Amplitude of one frequency over a window
# The trapezoid rule on v(t) exp(-j w t) is a single-bin DFT, exact for a
# uniform grid over a whole number of periods. A window edge that falls
# between samples is placed by linear interpolation.
proc tone::amplitude {times values frequency start stop} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        return -code error "the window $start to $stop s lies outside the record"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set points {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne "" && $previous_time < $start && $time > $start} {
            lappend points $start [expr {$previous_value + ($value - $previous_value) * ($start - $previous_time) / ($time - $previous_time)}]
        }
        if {$previous_time ne "" && $previous_time < $stop && $time > $stop} {
            lappend points $stop [expr {$previous_value + ($value - $previous_value) * ($stop - $previous_time) / ($time - $previous_time)}]
        }
        if {$time >= $start && $time <= $stop} {
            lappend points $time $value
        }
        set previous_time $time
        set previous_value $value
    }
    set real 0.0
    set imaginary 0.0
    set last {}
    foreach {time value} $points {
        set cosine [expr {$value * cos($omega * $time)}]
        set sine [expr {-$value * sin($omega * $time)}]
        if {$last ne ""} {
            lassign $last last_time last_cosine last_sine
            set real [expr {$real + 0.5 * ($time - $last_time) * ($cosine + $last_cosine)}]
            set imaginary [expr {$imaginary + 0.5 * ($time - $last_time) * ($sine + $last_sine)}]
        }
        set last [list $time $cosine $sine]
    }
    expr {2.0 * hypot($real, $imaginary) / ($stop - $start)}
}

# Gain and available input power over the last two windows
# Returns {power_dbm gain_db change_db}: the gain of the last window, and its
# change from the window before, which shows whether the networks settled.
proc tone::measure {path} {
    variable frequency
    variable cycles
    variable source_ohms
    lassign [read_waveform $path] times sources outputs
    set width [expr {$cycles / $frequency}]
    set stop [lindex $times end]
    if {$stop - [lindex $times 0] < 2.0 * $width * (1.0 - 1e-9)} {
        return -code error "$path: the record is shorter than two windows of $cycles cycles"
    }
    set start [expr {max([lindex $times 0], $stop - 2.0 * $width)}]

    # An amplitude below a billionth of the record's peak is rounding, not a tone
    set floor_source [expr {1e-9 * max(abs([tcl::mathfunc::max {*}$sources]), abs([tcl::mathfunc::min {*}$sources]))}]
    set floor_output [expr {1e-9 * max(abs([tcl::mathfunc::max {*}$outputs]), abs([tcl::mathfunc::min {*}$outputs]))}]
    set gains {}
    foreach {from to} [list $start [expr {$stop - $width}] [expr {$stop - $width}] $stop] {
        set source [amplitude $times $sources $frequency $from $to]
        set output [amplitude $times $outputs $frequency $from $to]
        if {$source <= $floor_source || $output <= $floor_output} {
            return -code error "$path: no tone at [format %g $frequency] Hz"
        }
        lappend gains [expr {20.0 * log10(2.0 * $output / $source)}]
    }
    set power [expr {10.0 * log10($source ** 2 / (8.0 * $source_ohms) / 1e-3)}]
    list $power [lindex $gains 1] [expr {[lindex $gains 1] - [lindex $gains 0]}]
}

# Figure name of an input power, gain_at_m40 or gain_at_m21p5
proc tone::step_name {power} {
    set text [format %.1f $power]
    regsub {\.0$} $text {} text
    string map {- m . p} [expr {$power < 0 ? $text : "p$text"}]
}

# Input power where the gain falls 1 dB below the first step's
# Each step is a list that starts with power and gain, in rising power. Returns
# the interpolated power and the index of the first step at or past the point.
proc tone::one_db_point {steps} {
    set target [expr {[lindex $steps 0 1] - 1.0}]
    for {set index 1} {$index < [llength $steps]} {incr index} {
        lassign [lindex $steps [expr {$index - 1}]] low_power low_gain
        lassign [lindex $steps $index] high_power high_gain
        if {$high_gain <= $target} {
            set fraction [expr {($low_gain - $target) / ($low_gain - $high_gain)}]
            return [list [expr {$low_power + $fraction * ($high_power - $low_power)}] $index]
        }
    }
    return -code error "the gain never falls 1 dB below [format %.3f [lindex $steps 0 1]] dB, up to [format %.2f [lindex $steps end 0]] dBm"
}

# Safe-operating-area warnings of ngspice, by step
# Returns {power instance} pairs: the first step power at which each instance
# was reported, from the log's step lines and the model's vce_max warnings.
proc tone::soa_warnings {path} {
    if {[catch {open $path} channel]} {
        return -code error "cannot read $path"
    }
    set power {}
    set found [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {p1db: step \S+ at (\S+) dBm} $line -> level]} {
            set power $level
        }
        if {[regexp {Instance: (\S+) .*\|Vce\|=\S+ has exceeded Vce_max} $line -> instance]} {
            if {$power eq ""} {
                close $channel
                return -code error "$path: a vce_max warning comes before the first step line"
            }
            if {![dict exists $found $instance]} {
                dict set found $instance $power
            }
        }
    }
    close $channel
    set pairs {}
    dict for {instance level} $found {
        lappend pairs [list $level $instance]
    }
    lsort -real -index 0 $pairs
}

# Parse the options of both commands
# Returns {log files}, and sets the namespace's settings.
proc tone::options {arguments} {
    set files {}
    set log {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word ni {--frequency --cycles --tolerance --source-ohms --log}} {
            lappend files $word
            continue
        }
        if {[llength $arguments] == 0} {
            return -code error "$word needs a value"
        }
        set arguments [lassign $arguments value]
        switch -- $word {
            --log {
                set log $value
            }
            --cycles {
                if {![string is integer -strict $value] || $value < 1} {
                    return -code error "--cycles needs a whole number of cycles, not '$value'"
                }
                variable cycles $value
            }
            default {
                if {![string is double -strict $value] || !($value > 0)} {
                    return -code error "$word needs a positive number, not '$value'"
                }
                variable [string map {- _} [string range $word 2 end]] $value
            }
        }
    }
    list $log $files
}

# Gain of one tone, from a settled record
proc tone::gain {arguments} {
    variable tolerance
    variable cycles
    lassign [options $arguments] log files
    if {[llength $files] != 1 || $log ne ""} {
        return -code error "gain takes one file and no --log"
    }
    lassign [measure [lindex $files 0]] power gain change
    puts [format "note: %.2f dBm available, the gain moved %.4f dB between the last two windows of %d cycles" \
        $power $change $cycles]
    if {abs($change) > $tolerance} {
        return -code error [format "the gain moved %.4f dB between the last two windows, more than %g dB, so the record has not settled" \
            $change $tolerance]
    }
    puts [format "gain_db = %.4f" $gain]
}

# Gain of each power step and the input 1 dB compression point
# The steps up to the first one past the 1 dB point must have settled,
# because the interpolation rests on them.
proc tone::compression {arguments} {
    variable tolerance
    lassign [options $arguments] log files
    if {[llength $files] < 2} {
        return -code error "compression needs two or more step files"
    }
    set steps {}
    foreach path $files {
        lappend steps [list {*}[measure $path] $path]
    }
    set steps [lsort -real -index 0 $steps]

    # Report each step
    set names {}
    foreach step $steps {
        lassign $step power gain change path
        set name gain_at_[step_name $power]
        if {[dict exists $names $name]} {
            return -code error "[dict get $names $name] and $path are both steps at [format %.1f $power] dBm"
        }
        dict set names $name $path
        puts [format "note: %.2f dBm, the gain moved %.4f dB between the last two windows" $power $change]
        puts [format "%s = %.4f" $name $gain]
    }

    # Find the 1 dB point
    lassign [one_db_point $steps] point last
    foreach step [lrange $steps 0 $last] {
        lassign $step power gain change
        if {abs($change) > $tolerance} {
            return -code error [format "the step at %.2f dBm moved %.4f dB between its last two windows, more than %g dB" \
                $power $change $tolerance]
        }
    }
    puts [format "note: %d steps lie past the 1 dB point" [expr {[llength $steps] - $last}]]

    # Report the model's vce_max warnings
    if {$log ne ""} {
        set warnings [soa_warnings $log]
        if {[llength $warnings] == 0} {
            puts "note: ngspice reported no HBT past vce_max"
        }
        foreach pair $warnings {
            puts "note: [lindex $pair 1] passed vce_max from the step at [lindex $pair 0] dBm"
        }
    }
    puts [format "ip1db_dbm = %.4f" $point]
}

# Run a command
proc tone::main {arguments} {
    variable usage
    set command [lindex $arguments 0]
    if {$command ni {gain compression}} {
        puts stderr $usage
        return 2
    }
    if {[catch {$command [lrange $arguments 1 end]} message]} {
        puts stderr "tone.tcl: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [tone::main $::argv]
}
