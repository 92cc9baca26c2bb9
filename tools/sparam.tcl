# S-parameter and stability extraction

namespace eval sparam {
    # Magnitudes below this floor are raised to it before a logarithm or a
    # division, so a perfect match reads -300 dB and an ideal unilateral
    # two-port gives a large finite mu instead of a division by zero.
    variable floor 1e-15

    # Frequency edges match within this relative distance, because a file in
    # GHz does not always scale to the exact double of a limit given in Hz.
    variable edge 1e-9

    variable units {hz 1.0 khz 1e3 mhz 1e6 ghz 1e9}
    variable usage "usage: tclsh sparam.tcl ?--freq HZ? ?--from HZ? ?--to HZ? ?--prefix NAME? FILE"
}

# Complex arithmetic on {re im} pairs
proc sparam::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc sparam::subtract {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc sparam::conjugate {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}

proc sparam::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc sparam::magnitude_db {a} {
    variable floor
    expr {20.0 * log10(max([magnitude $a], $floor))}
}

# Stability figures of one point {freq s11 s21 s12 s22}
proc sparam::delta {point} {
    lassign $point frequency s11 s21 s12 s22
    subtract [multiply $s11 $s22] [multiply $s12 $s21]
}

proc sparam::mu {point} {
    variable floor
    lassign $point frequency s11 s21 s12 s22
    set reflection [subtract $s22 [multiply [delta $point] [conjugate $s11]]]
    set denominator [expr {[magnitude $reflection] + [magnitude [multiply $s12 $s21]]}]
    expr {(1.0 - [magnitude $s11] ** 2) / max($denominator, $floor)}
}

# mu-prime is mu seen from port 2
proc sparam::mu_prime {point} {
    lassign $point frequency s11 s21 s12 s22
    mu [list $frequency $s22 $s12 $s21 $s11]
}

proc sparam::stability_k {point} {
    variable floor
    lassign $point frequency s11 s21 s12 s22
    set numerator [expr {1.0 - [magnitude $s11] ** 2 - [magnitude $s22] ** 2
                         + [magnitude [delta $point]] ** 2}]
    expr {$numerator / max(2.0 * [magnitude [multiply $s12 $s21]], $floor)}
}

# Maximum available gain where K > 1 and |delta| < 1, else maximum stable gain
# The form 1 / (K + sqrt(K^2 - 1)) avoids the cancellation of K - sqrt(K^2 - 1)
# at large K.
proc sparam::max_gain {point} {
    variable floor
    lassign $point frequency s11 s21 s12 s22
    set stable_gain [expr {[magnitude $s21] / max([magnitude $s12], $floor)}]
    set k [stability_k $point]
    if {$k > 1.0 && [magnitude [delta $point]] < 1.0} {
        return [expr {$stable_gain / ($k + sqrt($k * $k - 1.0))}]
    }
    return $stable_gain
}

proc sparam::max_gain_db {point} {
    variable floor
    expr {10.0 * log10(max([max_gain $point], $floor))}
}

# Point at one frequency
# Real and imaginary parts are interpolated linearly between the two points
# that bracket the frequency.
proc sparam::at_frequency {points frequency} {
    variable edge
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$frequency < $first * (1.0 - $edge) || $frequency > $last * (1.0 + $edge)} {
        return -code error -errorcode {SPARAM RANGE} \
            [format "%g Hz lies outside the file's range of %g to %g Hz" $frequency $first $last]
    }
    set frequency [expr {min(max($frequency, $first), $last)}]

    for {set index 1} {$index < [llength $points]} {incr index} {
        set upper [lindex $points $index]
        if {[lindex $upper 0] >= $frequency} {
            break
        }
    }
    set lower [lindex $points [expr {$index - 1}]]
    set fraction [expr {($frequency - [lindex $lower 0]) / ([lindex $upper 0] - [lindex $lower 0])}]

    set result [list $frequency]
    foreach low [lrange $lower 1 end] high [lrange $upper 1 end] {
        lassign $low low_re low_im
        lassign $high high_re high_im
        lappend result [list [expr {$low_re + $fraction * ($high_re - $low_re)}] \
                             [expr {$low_im + $fraction * ($high_im - $low_im)}]]
    }
    return $result
}

# Least figure over a band, with its frequency
# The band includes both edges, and the first of equal values is kept.
proc sparam::least {points figure from to} {
    variable edge
    set found 0
    foreach point $points {
        set frequency [lindex $point 0]
        if {$frequency < $from * (1.0 - $edge) || $frequency > $to * (1.0 + $edge)} {
            continue
        }
        set value [$figure $point]
        if {!$found || $value < $least} {
            set least $value
            set where $frequency
            set found 1
        }
    }
    if {!$found} {
        return -code error -errorcode {SPARAM RANGE} [format "no point lies from %g to %g Hz" $from $to]
    }
    list $least $where
}

# Touchstone reading
proc sparam::fail {path line message} {
    if {$line > 0} {
        set path $path:$line
    }
    return -level 2 -code error -errorcode {SPARAM INPUT} "$path: $message"
}

# Option line, GHz S MA R 50 unless given
# Every figure is taken in the file's own reference resistance.
proc sparam::parse_options {path line words} {
    variable units
    set options [dict create scale 1e9 format ma resistance 50.0]
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [string tolower [lindex $words $index]]
        if {[dict exists $units $word]} {
            dict set options scale [dict get $units $word]
        } elseif {$word in {ri ma db}} {
            dict set options format $word
        } elseif {$word eq "s"} {
            continue
        } elseif {$word in {y z h g}} {
            fail $path $line "only S parameters can be read, not [string toupper $word]"
        } elseif {$word eq "r"} {
            incr index
            set value [lindex $words $index]
            if {![is_number $value] || [to_double $value] <= 0.0} {
                fail $path $line "option R needs a positive resistance"
            }
            dict set options resistance [to_double $value]
        } else {
            fail $path $line "unknown option word '[lindex $words $index]'"
        }
    }
    return $options
}

proc sparam::is_number {word} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $word
}

# Convert with scan, because expr reads a leading zero as octal
proc sparam::to_double {word} {
    scan $word %g
}

proc sparam::to_complex {format first second} {
    switch -- $format {
        ri {
            return [list $first $second]
        }
        ma {
            set magnitude $first
        }
        db {
            set magnitude [expr {10.0 ** ($first / 20.0)}]
        }
    }
    set angle [expr {$second * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# Read a two-port Touchstone file into a list of {freq s11 s21 s12 s22}
proc sparam::read_touchstone {path} {
    if {[catch {open $path r} channel]} {
        fail $path 0 "cannot open the file"
    }
    fconfigure $channel -translation auto
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    if {[string index $text end] eq "\n"} {
        set lines [lrange $lines 0 end-1]
    } elseif {$text ne ""} {
        fail $path [llength $lines] "truncated last line, no line end"
    }

    set options {}
    set points {}
    set line 0
    foreach content $lines {
        incr line
        set content [string trim [lindex [split $content !] 0]]
        if {$content eq ""} {
            continue
        }

        # Option line
        if {[string index $content 0] eq "#"} {
            if {$options ne ""} {
                fail $path $line "a second option line"
            }
            set options [parse_options $path $line [regexp -all -inline {\S+} [string range $content 1 end]]]
            continue
        }
        if {[string index $content 0] eq "\["} {
            fail $path $line "Touchstone 2 keywords are not read"
        }
        if {$options eq ""} {
            fail $path $line "no option line before the data"
        }

        # Data line
        set words [regexp -all -inline {\S+} $content]
        set values {}
        foreach word $words {
            if {[regexp -nocase {^[+-]?(nan|inf)} $word]} {
                fail $path $line "a NaN or Inf value '$word'"
            }
            if {![is_number $word]} {
                fail $path $line "not a number '$word'"
            }
            set value [to_double $word]
            if {abs($value) > 1e300} {
                fail $path $line "a value out of range '$word'"
            }
            lappend values $value
        }
        if {[llength $values] != 9} {
            fail $path $line "expected 9 numbers for a two-port point, found [llength $values]"
        }
        set frequency [expr {[lindex $values 0] * [dict get $options scale]}]
        if {[llength $points] > 0 && $frequency <= [lindex $points end 0]} {
            fail $path $line [format "frequency %g Hz does not rise above %g Hz" $frequency [lindex $points end 0]]
        }
        set point [list $frequency]
        foreach {first second} [lrange $values 1 end] {
            lappend point [to_complex [dict get $options format] $first $second]
        }
        lappend points $point
    }

    if {$options eq ""} {
        fail $path $line "no option line"
    }
    if {[llength $points] < 2} {
        fail $path $line "fewer than two frequency points"
    }
    return $points
}

# Command line
# Split a command line into its options and one argument
# Returns {settings argument}, or an empty list once the usage is printed.
proc sparam::options {arguments defaults usage} {
    set settings $defaults
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {![dict exists $settings $option] || [llength $arguments] == 0} {
            puts stderr $usage
            return {}
        }
        dict set settings $option $value
    }
    if {[llength $arguments] != 1} {
        puts stderr $usage
        return {}
    }
    list $settings [lindex $arguments 0]
}

proc sparam::main {arguments} {
    variable usage
    set parsed [options $arguments [dict create --freq 140e9 --from 1e9 --to 300e9 --prefix ""] $usage]
    if {[llength $parsed] == 0} {
        return 2
    }
    lassign $parsed settings path
    foreach option {--freq --from --to} {
        if {![is_number [dict get $settings $option]]} {
            puts stderr "sparam.tcl: $option needs a frequency in Hz, not '[dict get $settings $option]'"
            return 2
        }
    }
    set prefix [dict get $settings --prefix]
    set frequency [to_double [dict get $settings --freq]]
    set from [to_double [dict get $settings --from]]
    set to [to_double [dict get $settings --to]]
    if {$from > $to} {
        puts stderr [format "sparam.tcl: --from %g Hz lies above --to %g Hz" $from $to]
        return 2
    }

    # Figures
    if {[catch {
        set points [read_touchstone $path]
        set point [at_frequency $points $frequency]
        lassign [least $points mu $from $to] mu_min mu_where
        lassign [least $points mu_prime $from $to] mu_prime_min mu_prime_where
    } message]} {
        if {[string first $path: $message] != 0} {
            set message "$path: $message"
        }
        puts stderr "sparam.tcl: $message"
        return 1
    }
    lassign $point frequency s11 s21 s12 s22

    # Report
    foreach {name value} [list \
            s21_db [magnitude_db $s21] \
            s11_db [magnitude_db $s11] \
            s22_db [magnitude_db $s22] \
            k [stability_k $point] \
            mag_db [max_gain_db $point] \
            mu_min $mu_min \
            mu_prime_min $mu_prime_min] {
        puts [format "%s%s = %.10g" $prefix $name $value]
    }
    puts [format "note: %smu_min falls at %.6g Hz" $prefix $mu_where]
    puts [format "note: %smu_prime_min falls at %.6g Hz" $prefix $mu_prime_where]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [sparam::main $::argv]
}
