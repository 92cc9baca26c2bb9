# Interval of a mismatch sigma

package require csv

namespace eval sigma_interval {
    # Two-sided 95 %: the normal quantile at 0.975
    variable z 1.959963985
    variable usage "usage: tclsh sigma_interval.tcl --row ROW --samples N --corners A,B ?--label TEXT? VALUES_CSV OUTPUT"
}

# Approximate a chi-square quantile by Wilson-Hilferty
# z is the normal quantile of the wanted probability.
proc sigma_interval::chi_square_quantile {freedom z} {
    set spread [expr {2.0 / (9.0 * $freedom)}]
    set base [expr {1.0 - $spread + $z * sqrt($spread)}]
    if {$base <= 0.0} {
        return -code error "$freedom degrees of freedom are too few for the Wilson-Hilferty approximation"
    }
    expr {$freedom * $base ** 3}
}

# Find the 95 % interval of a standard deviation
# sigma is the sample standard deviation (n - 1 in the divisor) of n samples,
# so (n - 1) sigma^2 / true^2 is chi-square with n - 1 degrees of freedom.
proc sigma_interval::interval {sigma samples} {
    variable z
    if {![string is integer -strict $samples] || $samples < 3} {
        return -code error "at least 3 samples are needed, not '$samples'"
    }
    if {![string is double -strict $sigma] || !($sigma > 0.0) || $sigma == Inf} {
        return -code error "sigma must be a positive number, not '$sigma'"
    }
    set freedom [expr {$samples - 1}]
    set upper [chi_square_quantile $freedom $z]
    set lower [chi_square_quantile $freedom [expr {-$z}]]
    list [expr {$sigma * sqrt($freedom / $upper)}] [expr {$sigma * sqrt($freedom / $lower)}]
}

# Read one row's sigma at each corner from a run's spec/values.csv
# Every line must parse, whatever its row. The row's where field reads
# "CORNER CONDITIONS, sigma of N samples"; a corner with two cases is refused,
# because the figure would be ambiguous. Returns a dictionary of corner to
# {sigma samples unit netlist conditions}.
proc sigma_interval::read_values {path row} {
    if {[catch {open $path} channel]} {
        return -code error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        return -code error "$path: the first line must be row,where,value,unit,netlist"
    }
    set found [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            return -code error "$path line $number: five fields expected"
        }
        lassign $fields name where value unit netlist
        if {$name ne $row} {
            continue
        }
        if {![regexp {^(\S+)( [^,]*)?, sigma of (\d+) samples$} $where -> corner conditions count]} {
            return -code error "$path line $number: '$where' does not read 'CORNER ..., sigma of N samples'"
        }
        if {![string is double -strict $value] || !($value > 0.0) || $value == Inf} {
            return -code error "$path line $number: sigma '$value' is not a positive number"
        }
        if {[dict exists $found $corner]} {
            return -code error "$path line $number: row $row has a second case at $corner"
        }
        dict set found $corner [list $value $count $unit $netlist [string trim $conditions]]
    }
    if {[dict size $found] == 0} {
        return -code error "$path: no line of row $row"
    }
    return $found
}

# Parse the options
# Returns {row samples corners label values output}. The output file is
# removed as soon as it is known, so that no failure leaves an older one.
proc sigma_interval::options {arguments} {
    set settings [dict create --row "" --samples "" --corners "" --label ""]
    set files {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {![dict exists $settings $word]} {
            lappend files $word
            continue
        }
        if {[llength $arguments] == 0} {
            return -code error "$word needs a value"
        }
        set arguments [lassign $arguments value]
        dict set settings $word $value
    }
    if {[llength $files] != 2} {
        return -code error "a values file and an output file expected"
    }
    file delete [lindex $files 1]
    foreach word {--row --samples --corners} {
        if {[dict get $settings $word] eq ""} {
            return -code error "$word is needed"
        }
    }
    set samples [dict get $settings --samples]
    if {![string is integer -strict $samples] || $samples < 3} {
        return -code error "--samples needs a count of 3 or more, not '$samples'"
    }
    set corners [split [dict get $settings --corners] ,]
    if {"" in $corners || [llength [lsort -unique $corners]] != [llength $corners]} {
        return -code error "--corners needs distinct names with commas between them"
    }
    list [dict get $settings --row] $samples $corners [dict get $settings --label] {*}$files
}

# Write each corner's sigma with its interval
# The output is written only once every corner has passed.
proc sigma_interval::report {arguments} {
    lassign [options $arguments] row samples corners label path output
    puts "sigma_interval: reading $row from $path"
    set found [read_values $path $row]
    set lines {}
    lappend lines "# $row: sample standard deviation and its 95 % interval"
    if {$label ne ""} {
        lappend lines "# $label"
    }
    lappend lines "# chi-square interval with n - 1 degrees of freedom, quantiles by the Wilson-Hilferty approximation"
    lappend lines [format "%-12s %7s %9s %9s %9s %-5s %-10s %s" corner samples sigma low high unit netlist conditions]
    foreach corner $corners {
        if {![dict exists $found $corner]} {
            return -code error "$path: row $row has no case at $corner"
        }
        lassign [dict get $found $corner] sigma count unit netlist conditions
        if {$count != $samples} {
            return -code error "$path: row $row at $corner is the sigma of $count samples, not $samples"
        }
        lassign [interval $sigma $samples] low high
        lappend lines [format "%-12s %7d %9.4f %9.4f %9.4f %-5s %-10s %s" \
            $corner $samples $sigma $low $high $unit $netlist $conditions]
        puts [format "sigma_interval: %s sigma %.4f %s, 95 %% interval %.4f to %.4f" $corner $sigma $unit $low $high]
    }
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
    puts "sigma_interval: wrote $output"
}

# Run the command
proc sigma_interval::main {arguments} {
    variable usage
    if {[llength $arguments] == 0} {
        puts stderr $usage
        return 2
    }
    if {[catch {report $arguments} message]} {
        puts stderr "sigma_interval.tcl: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [sigma_interval::main $::argv]
}
