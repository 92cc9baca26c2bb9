# S-parameter and stability extraction

namespace eval sparam {
    # Magnitudes below this floor are raised to it before a logarithm or a
    # division, so a perfect match reads -300 dB and an ideal unilateral
    # two-port gives a large finite mu instead of a division by zero.
    variable floor 1e-15

    # Frequency edges match within this relative distance, because a file in
    # GHz does not always scale to the exact double of a limit given in Hz.
    variable edge 1e-9

    # The 3 dB edges lie this far below the peak of |S21|
    variable edge_drop_db 3.0

    variable units {hz 1.0 khz 1e3 mhz 1e6 ghz 1e9}
    variable usage "usage: tclsh sparam.tcl ?--freq HZ? ?--from HZ? ?--to HZ? ?--band yes|no?\
        ?--band-from HZ? ?--band-to HZ? ?--prefix NAME? FILE"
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

# True where a frequency lies outside a band, edges kept within the tolerance
proc sparam::outside {frequency from to} {
    variable edge
    expr {$frequency < $from * (1.0 - $edge) || $frequency > $to * (1.0 + $edge)}
}

# Point at one frequency
# Real and imaginary parts are interpolated linearly between the two points
# that bracket the frequency.
proc sparam::at_frequency {points frequency} {
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {[outside $frequency $first $last]} {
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
    set found 0
    foreach point $points {
        set frequency [lindex $point 0]
        if {[outside $frequency $from $to]} {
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

# Band figures of an amplifier
proc sparam::s21_db {point} {
    magnitude_db [lindex $point 2]
}

# Points from one frequency to another where |S21| is 0 dB or more
proc sparam::in_band {points from to} {
    set kept {}
    foreach point $points {
        set frequency [lindex $point 0]
        if {[outside $frequency $from $to]} {
            continue
        }
        if {[s21_db $point] >= 0.0} {
            lappend kept $point
        }
    }
    if {[llength $kept] == 0} {
        return -code error -errorcode {SPARAM BAND} \
            [format "no point from %g to %g Hz has an |S21| of 0 dB or more" $from $to]
    }
    return $kept
}

# Index of the largest |S21|, the first of equal values
proc sparam::peak_index {points} {
    set best 0
    for {set index 1} {$index < [llength $points]} {incr index} {
        if {[s21_db [lindex $points $index]] > [s21_db [lindex $points $best]]} {
            set best $index
        }
    }
    return $best
}

# Frequency where S21 first falls to the edge level, walking from the peak
# The step is -1 for the lower edge and 1 for the upper one, and the edge lies
# between two points by linear interpolation in dB.
proc sparam::band_edge {points peak step} {
    variable edge_drop_db
    set level [expr {[s21_db [lindex $points $peak]] - $edge_drop_db}]
    set inner $peak
    for {set index [expr {$peak + $step}]} {$index >= 0 && $index < [llength $points]} {incr index $step} {
        set outer_db [s21_db [lindex $points $index]]
        if {$outer_db <= $level} {
            set inner_db [s21_db [lindex $points $inner]]
            set inner_frequency [lindex $points $inner 0]
            set outer_frequency [lindex $points $index 0]
            set fraction [expr {($inner_db - $level) / ($inner_db - $outer_db)}]
            return [expr {$inner_frequency + $fraction * ($outer_frequency - $inner_frequency)}]
        }
        set inner $index
    }
    set side [expr {$step < 0 ? "first" : "last"}]
    return -code error -errorcode {SPARAM BAND} [format \
        "S21 does not fall %g dB below its peak of %.4f dB at %g Hz before the file's %s point" \
        $edge_drop_db [s21_db [lindex $points $peak]] [lindex $points $peak 0] $side]
}

# Peak of S21 and its edges, as {frequency dB lower upper}
proc sparam::passband {points} {
    set peak [peak_index $points]
    list [lindex $points $peak 0] [s21_db [lindex $points $peak]] \
        [band_edge $points $peak -1] [band_edge $points $peak 1]
}

# Greatest minus least S21 in dB over a band, both edges included
# The edges are interpolated when they fall between points. Returns {spread
# least_db least_frequency greatest_db greatest_frequency}.
proc sparam::spread {points from to} {
    variable edge
    set candidates [list [at_frequency $points $from]]
    foreach point $points {
        set frequency [lindex $point 0]
        if {$frequency > $from * (1.0 + $edge) && $frequency < $to * (1.0 - $edge)} {
            lappend candidates $point
        }
    }
    lappend candidates [at_frequency $points $to]

    set least [s21_db [lindex $candidates 0]]
    set greatest $least
    set least_where [lindex $candidates 0 0]
    set greatest_where $least_where
    foreach point [lrange $candidates 1 end] {
        set value [s21_db $point]
        if {$value < $least} {
            set least $value
            set least_where [lindex $point 0]
        }
        if {$value > $greatest} {
            set greatest $value
            set greatest_where [lindex $point 0]
        }
    }
    list [expr {$greatest - $least}] $least $least_where $greatest $greatest_where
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
# A noise-parameter block after the S data (five numbers a line, its frequency
# starting again) is checked and left out; a note saying so is appended to the
# list named by notes_name when one is given.
proc sparam::read_touchstone {path {notes_name ""}} {
    if {$notes_name ne ""} {
        upvar 1 $notes_name notes
    }
    if {[catch {open $path r} channel]} {
        fail $path 0 "cannot open the file"
    }
    fconfigure $channel -translation auto
    set text [read $channel]
    close $channel

    # Mark a last line without a line end
    # It is read when whole; a wrong count of numbers there means a cut file.
    set lines [split $text \n]
    set unended 0
    if {[string index $text end] eq "\n"} {
        set lines [lrange $lines 0 end-1]
    } elseif {$text ne ""} {
        set unended [llength $lines]
    }

    set options {}
    set points {}
    set noise_points 0
    set noise_line 0
    set noise_last 0.0
    set line 0
    foreach content $lines {
        incr line
        set cut [expr {$line == $unended ? "truncated last line, no line end: " : ""}]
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
                fail $path $line "${cut}a NaN or Inf value '$word'"
            }
            if {![is_number $word]} {
                fail $path $line "${cut}not a number '$word'"
            }
            set value [to_double $word]
            if {abs($value) > 1e300} {
                fail $path $line "${cut}a value out of range '$word'"
            }
            lappend values $value
        }
        set frequency [expr {[lindex $values 0] * [dict get $options scale]}]

        # Noise-parameter line, five numbers
        # The block starts where the frequency falls back to or below the last
        # S point, and holds nothing else.
        if {$noise_points > 0 || ([llength $values] == 5 && [llength $points] > 0
                                  && $frequency <= [lindex $points end 0])} {
            if {[llength $values] != 5} {
                fail $path $line [format "%sexpected 5 numbers in the noise-parameter block from line %d, found %d" \
                    $cut $noise_line [llength $values]]
            }
            if {$noise_points == 0} {
                set noise_line $line
            } elseif {$frequency <= $noise_last} {
                fail $path $line [format "frequency %g Hz does not rise above %g Hz in the noise-parameter block" \
                    $frequency $noise_last]
            }
            set noise_last $frequency
            incr noise_points
            continue
        }
        if {[llength $values] == 5} {
            fail $path $line [format "%s5 numbers at %g Hz: a noise-parameter block must follow the S data\
                and start again at or below its last frequency" $cut $frequency]
        }

        # S-parameter line, nine numbers
        if {[llength $values] != 9} {
            fail $path $line "${cut}expected 9 numbers for a two-port point, found [llength $values]"
        }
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
    if {$noise_points > 0} {
        lappend notes [format "%s: the noise-parameter block of %d points from line %d is not read" \
            $path $noise_points $noise_line]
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
    set parsed [options $arguments [dict create --freq 140e9 --from 1e9 --to 300e9 \
        --band yes --band-from 130e9 --band-to 150e9 --prefix ""] $usage]
    if {[llength $parsed] == 0} {
        return 2
    }
    lassign $parsed settings path
    foreach option {--freq --from --to --band-from --band-to} {
        if {![is_number [dict get $settings $option]]} {
            puts stderr "sparam.tcl: $option needs a frequency in Hz, not '[dict get $settings $option]'"
            return 2
        }
    }
    set band [dict get $settings --band]
    if {$band ni {yes no}} {
        puts stderr "sparam.tcl: --band takes yes or no, not '$band'"
        return 2
    }
    set prefix [dict get $settings --prefix]
    set frequency [to_double [dict get $settings --freq]]
    set from [to_double [dict get $settings --from]]
    set to [to_double [dict get $settings --to]]
    set band_from [to_double [dict get $settings --band-from]]
    set band_to [to_double [dict get $settings --band-to]]
    foreach {low high low_name high_name} [list $from $to --from --to $band_from $band_to --band-from --band-to] {
        if {$low > $high} {
            puts stderr [format "sparam.tcl: %s %g Hz lies above %s %g Hz" $low_name $low $high_name $high]
            return 2
        }
    }

    # Figures
    set notes {}
    if {[catch {
        set points [read_touchstone $path notes]
        set point [at_frequency $points $frequency]
        lassign [least $points mu $from $to] mu_min mu_where
        lassign [least $points mu_prime $from $to] mu_prime_min mu_prime_where
        if {$band} {
            set inside [in_band $points $from $to]
            lassign [least $inside mu $from $to] mu_inband_min mu_inband_where
            lassign [least $inside mu_prime $from $to] mu_prime_inband_min mu_prime_inband_where
            lassign [passband $points] peak_frequency peak_db band_low band_high
            lassign [spread $points $band_from $band_to] \
                s21_spread least_db least_where greatest_db greatest_where
        }
    } message]} {
        if {[string first $path: $message] != 0} {
            set message "$path: $message"
        }
        puts stderr "sparam.tcl: $message"
        return 1
    }
    lassign $point frequency s11 s21 s12 s22

    # Report
    set figures [list \
            s21_db [magnitude_db $s21] \
            s11_db [magnitude_db $s11] \
            s22_db [magnitude_db $s22] \
            k [stability_k $point] \
            mag_db [max_gain_db $point] \
            mu_min $mu_min \
            mu_prime_min $mu_prime_min]
    if {$band} {
        lappend figures \
            mu_inband_min $mu_inband_min \
            mu_prime_inband_min $mu_prime_inband_min \
            peak_ghz [expr {$peak_frequency / 1e9}] \
            band_low_ghz [expr {$band_low / 1e9}] \
            band_high_ghz [expr {$band_high / 1e9}] \
            s21_spread_db $s21_spread
    }
    foreach {name value} $figures {
        puts [format "%s%s = %.10g" $prefix $name $value]
    }
    puts [format "note: %smu_min falls at %.6g Hz" $prefix $mu_where]
    puts [format "note: %smu_prime_min falls at %.6g Hz" $prefix $mu_prime_where]
    if {$band} {
        puts [format "note: %smu_inband_min falls at %.6g Hz" $prefix $mu_inband_where]
        puts [format "note: %smu_prime_inband_min falls at %.6g Hz" $prefix $mu_prime_inband_where]
        puts [format "note: %speak_ghz holds S21 of %.4f dB" $prefix $peak_db]
        puts [format "note: %ss21_spread_db runs from %.4f dB at %.6g Hz to %.4f dB at %.6g Hz" \
            $prefix $least_db $least_where $greatest_db $greatest_where]
    } else {
        puts [format "note: %sband figures left out by --band no" $prefix]
    }
    foreach note $notes {
        puts "note: $note"
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [sparam::main $::argv]
}
