# Base inductance sweep figures

source [file join [file dirname [file normalize [info script]]] sparam.tcl]

namespace eval lb_sweep {
    # Factors on the nominal Lb that benches/lb_sweep.sp sweeps, in its order
    variable factors {0 0.4 0.6 0.8 1.0 1.2 1.4 1.6 2.0 2.5 3.0}

    # Factor whose least mu and mu-prime hold the stability margin
    variable margin_factor 1.2

    # Factors and inductances match within this relative distance, because
    # ngspice prints them with six significant digits.
    variable tolerance 1e-5

    variable frequency 140e9
    variable from 1e9
    variable to 300e9
    variable usage "usage: tclsh lb_sweep.tcl ?--factors LIST? ?--macro FILE? ?--inductor NAME? ?--parameter NAME? ?--henry-per-unit X? ?--load NAME,...? FOLDER"
}

proc lb_sweep::fail {message} {
    return -level 2 -code error -errorcode {LB_SWEEP INPUT} $message
}

proc lb_sweep::same {first second} {
    variable tolerance
    expr {abs($first - $second) <= $tolerance * max(abs($first), abs($second))}
}

# SPICE number with an optional scale suffix
proc lb_sweep::spice_number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} \
            $word -> mantissa suffix]} {
        fail "not a SPICE number '$word'"
    }
    set value [scan $mantissa %g]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Swept values written by the bench
# Each data line holds the index, the factor, Lb and the nominal Lb in henry,
# and the load stub's length in um.
proc lb_sweep::read_values {path} {
    variable factors
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open the file"
    }
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set number 0
    foreach content $lines {
        incr number
        set content [string trim $content]
        if {$content eq "" || [string index $content 0] eq "!"} {
            continue
        }
        set words [regexp -all -inline {\S+} $content]
        if {[llength $words] != 5} {
            fail "$path:$number: expected index, factor, Lb, nominal Lb and stub length, found '$content'"
        }
        foreach word $words {
            if {![sparam::is_number $word]} {
                fail "$path:$number: not a number '$word'"
            }
        }
        lassign [lmap word $words {sparam::to_double $word}] index factor inductance nominal length
        if {$index != [llength $rows]} {
            fail "$path:$number: index [lindex $words 0] where [llength $rows] was due"
        }
        if {$inductance < 0.0 || $nominal <= 0.0 || $length <= 0.0} {
            fail "$path:$number: Lb, the nominal Lb and the stub length must be positive"
        }
        lappend rows [list $factor $inductance $nominal $length]
    }

    # Check the rows against the factors
    set found [lmap row $rows {lindex $row 0}]
    if {[llength $found] != [llength $factors]} {
        fail "$path: [llength $found] rows for the [llength $factors] factors $factors"
    }
    foreach row $rows want $factors {
        if {![same [lindex $row 0] $want]} {
            fail "$path: factors $found differ from $factors"
        }
        if {![same [lindex $row 2] [lindex $rows 0 2]] || ![same [lindex $row 3] [lindex $rows 0 3]]} {
            fail "$path: the nominal Lb or the stub length changes within the sweep"
        }
    }
    return $rows
}

# Value of one parameter of one instance in the macro
# The value may be plain (len=212) or scaled by lb_scale (l={2.9p*lb_scale}).
proc lb_sweep::macro_value {path instance parameter} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open the file"
    }
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] ne [string tolower $instance]} {
            continue
        }
        set pattern [format {^%s=\{?([^*{}]+)(\*lb_scale)?\}?$} $parameter]
        foreach word $words {
            if {[regexp $pattern $word -> value]} {
                return [spice_number $value]
            }
        }
        fail "$path: $instance has no $parameter=VALUE"
    }
    fail "$path: no instance $instance"
}

# Command line
proc lb_sweep::main {arguments} {
    variable factors
    variable margin_factor
    variable frequency
    variable from
    variable to
    variable usage
    set parsed [sparam::options $arguments [dict create --factors $factors --macro "" --inductor xlb2 --parameter l --henry-per-unit 1 --load xload2] $usage]
    if {[llength $parsed] == 0} {
        return 2
    }
    lassign $parsed settings folder
    set factors [dict get $settings --factors]
    set per_unit [dict get $settings --henry-per-unit]
    if {![sparam::is_number $per_unit] || [sparam::to_double $per_unit] <= 0.0} {
        puts stderr "lb_sweep.tcl: --henry-per-unit needs a positive number, not '$per_unit'"
        return 2
    }
    set per_unit [sparam::to_double $per_unit]
    if {[llength $factors] == 0 || [lsearch -not [lmap factor $factors {sparam::is_number $factor}] 1] >= 0} {
        puts stderr "lb_sweep.tcl: --factors needs a list of numbers, not '$factors'"
        return 2
    }
    set margin_index -1
    foreach factor $factors {
        if {[same $factor $margin_factor]} {
            set margin_index [lsearch -exact $factors $factor]
        }
    }
    if {$margin_index < 0} {
        puts stderr "lb_sweep.tcl: the factors $factors leave out $margin_factor"
        return 2
    }

    # Read every file before any figure is printed
    if {[catch {
        set rows [read_values [file join $folder lb_values.txt]]
        set nominal [lindex $rows 0 2]
        if {[dict get $settings --macro] ne ""} {
            set macro [dict get $settings --macro]
            set inductor [dict get $settings --inductor]
            set load [dict get $settings --load]
            set parameter [dict get $settings --parameter]
            set macro_inductance [expr {[macro_value $macro $inductor $parameter] * $per_unit}]
            if {![same $macro_inductance $nominal]} {
                error [format "the bench sweeps about %g pH but %s sets %s to %g pH" \
                    [expr {$nominal * 1e12}] $macro $inductor [expr {$macro_inductance * 1e12}]]
            }
            # A stub drawn in stretches is the sum of its instances' lengths
            set macro_length 0.0
            foreach instance [split $load ,] {
                set macro_length [expr {$macro_length + [macro_value $macro $instance len]}]
            }
            if {![same $macro_length [lindex $rows 0 3]]} {
                error [format "the bench's stub is %g um but %s sets %s to %g um" \
                    [lindex $rows 0 3] $macro [join [split $load ,] " + "] $macro_length]
            }
        }
        set results {}
        foreach row $rows {
            set index [llength $results]
            set path [file join $folder lb_$index.s2p]
            puts stderr "lb_sweep.tcl: reading $path"
            set points [sparam::read_touchstone $path]
            set point [sparam::at_frequency $points $frequency]
            lassign [sparam::least $points sparam::mu $from $to] mu mu_where
            lassign [sparam::least $points sparam::mu_prime $from $to] mu_prime mu_prime_where
            lappend results [dict create inductance [lindex $row 1] mag [sparam::max_gain_db $point] \
                mu $mu mu_where $mu_where mu_prime $mu_prime mu_prime_where $mu_prime_where]
        }
    } message]} {
        puts stderr "lb_sweep.tcl: $message"
        return 1
    }

    # Figures of each Lb
    set index 0
    foreach result $results {
        dict with result {
            puts [format "mag_db_%d = %.10g" $index $mag]
            puts [format "mu_min_%d = %.10g" $index $mu]
            puts [format "mu_prime_min_%d = %.10g" $index $mu_prime]
            puts [format "lb_%d_ph = %.10g" $index [expr {$inductance * 1e12}]]
            puts [format "note: mu_min_%d falls at %.6g Hz, mu_prime_min_%d at %.6g Hz" \
                $index $mu_where $index $mu_prime_where]
        }
        incr index
    }

    # Margin at 1.2 times nominal
    set margin [lindex $results $margin_index]
    puts [format "lb_chosen_ph = %.10g" [expr {$nominal * 1e12}]]
    puts [format "mu_at_1p2_min = %.10g" [expr {min([dict get $margin mu], [dict get $margin mu_prime])}]]

    # Smallest Lb where mu or mu-prime falls below 1
    set limit ""
    foreach result $results {
        if {min([dict get $result mu], [dict get $result mu_prime]) < 1.0
                && ($limit eq "" || [dict get $result inductance] < $limit)} {
            set limit [dict get $result inductance]
        }
    }
    if {$limit eq ""} {
        set limit [tcl::mathfunc::max {*}[lmap result $results {dict get $result inductance}]]
        puts [format "note: mu and mu-prime stay at 1 or more up to the largest swept Lb, %.6g pH" \
            [expr {$limit * 1e12}]]
    }
    puts [format "lb_limit_ph = %.10g" [expr {$limit * 1e12}]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [lb_sweep::main $::argv]
}
