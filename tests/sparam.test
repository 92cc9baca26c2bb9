# S-parameter extraction tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools sparam.tcl]
set cases [file join $here cases]
source $tool

# Work in a fresh folder under the system's temporary directory
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -tmpdir $scratch

# Compare numbers within a tolerance
# A relative tolerance scales with the expected value, down to a floor of 1.
proc within {tolerance relative expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        set scale [expr {$relative ? max(1.0, abs($want)) : 1.0}]
        if {![string is double -strict $have] || abs($have - $want) > $tolerance * $scale} {
            return 0
        }
    }
    return 1
}
customMatch near {within 1e-6 1}
customMatch near_centi_db {within 0.01 0}

# Run the command on a file and collect its output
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

# Named figures of a file, in the order asked
proc figures {name args} {
    set split [lsearch -exact $args --]
    set options [lrange $args 0 [expr {$split - 1}]]
    lassign [run_tool [list {*}$options [file join $::cases $name]]] status output errors
    if {$status != 0} {
        return -code error "exit $status: $errors"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> figure value]} {
            dict set values $figure $value
        }
    }
    set result {}
    foreach figure [lrange $args [expr {$split + 1}] end] {
        lappend result [dict get $values $figure]
    }
    return $result
}

# Exit status, count of error lines and the message for a bad file
proc failure {name args} {
    lassign [run_tool [list {*}$args [file join $::cases $name]]] status output errors
    list $status [llength [split $errors \n]] $errors
}

# Thru and pads
test thru-1 {a thru reads 0 dB through and a perfect match of -300 dB} -body {
    figures thru.s2p --band no -- s21_db s11_db s22_db
} -match near -result {0 -300 -300}

test thru-2 {a thru sits on the stability edge with mu, mu-prime and K of 1} -body {
    figures thru.s2p --band no -- mu_min mu_prime_min k mag_db
} -match near -result {1 1 1 0}

test pad-1 {a matched 6.0206 dB pad passes half the wave} -body {
    figures matched_pad_6db.s2p --band no -- s21_db s11_db s22_db
} -match near -result {-6.020599913 -300 -300}

test pad-2 {a matched 6.0206 dB pad has mu 4, K 2.125 and a MAG of its loss} -body {
    figures matched_pad_6db.s2p --band no -- mu_min mu_prime_min k mag_db
} -match near -result {4 4 2.125 -6.020599913}

test pad-3 {a series 25 ohm resistor gives S11 0.2 and S21 0.8} -body {
    figures series_25_ohm.s2p --band no -- s21_db s11_db s22_db
} -match near -result {-1.938200260 -13.97940009 -13.97940009}

test pad-4 {a series resistor maps an open source to an open output, so mu is 1} -body {
    figures series_25_ohm.s2p --band no -- mu_min mu_prime_min k mag_db
} -match near -result {1 1 1 0}

# Port order
test ports-1 {a non-reciprocal two-port reads S21 10 dB and S11 above S22} -body {
    figures nonreciprocal_db_ghz.s2p --band no -- s21_db s11_db s22_db
} -match near -result {10 -6.020599913 -13.97940009}

test ports-2 {the conjugate in mu makes mu 3.75 and mu-prime 1.7143} -body {
    figures nonreciprocal_db_ghz.s2p --band no -- mu_min mu_prime_min k mag_db
} -match near -result {3.75 1.714285714 3.75 11.32873949}

test ports-3 {the same two-port with swapped ports reads S21 -30 dB and exchanged reflections} -body {
    figures nonreciprocal_swapped_ma_mhz.s2p --band no -- s21_db s11_db s22_db
} -match near -result {-30 -13.97940009 -6.020599913}

test ports-4 {swapped ports exchange mu and mu-prime and give the reverse MAG} -body {
    figures nonreciprocal_swapped_ma_mhz.s2p --band no -- mu_min mu_prime_min k mag_db
} -match near -result {1.714285714 3.75 3.75 -28.67126051}

test forms-1 {real and imaginary parts in kHz with a 75 ohm label read as the dB form} -body {
    figures nonreciprocal_ri_khz_r75.s2p --band no -- s21_db s11_db s22_db mu_min mu_prime_min mag_db
} -match near -result {10 -6.020599913 -13.97940009 3.75 1.714285714 11.32873949}

test forms-2 {the prefix goes on every figure and note} -body {
    lassign [run_tool [list --prefix sp_ [file join $cases band_peak.s2p]]] status output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = } $line -> name]} {
            lappend names $name
        } elseif {[regexp {^note: (\S+) } $line -> name]} {
            lappend names note:$name
        }
    }
    list $status $names
} -result {0 {sp_s21_db sp_s11_db sp_s22_db sp_k sp_mag_db sp_mu_min sp_mu_prime_min sp_mu_inband_min sp_mu_prime_inband_min sp_peak_ghz sp_band_low_ghz sp_band_high_ghz sp_s21_spread_db note:sp_mu_min note:sp_mu_prime_min note:sp_mu_inband_min note:sp_mu_prime_inband_min note:sp_peak_ghz note:sp_s21_spread_db}}

test forms-3 {every line is a figure or a note, and notes hold no assignment} -body {
    lassign [run_tool [list --band no --freq 20e9 [file join $cases least_first.s2p]]] status output
    set odd {}
    foreach line [split $output \n] {
        if {![regexp {^[a-z_0-9]+ = \S+$} $line]
                && !([string match "note: *" $line] && ![string match "* = *" $line])} {
            lappend odd $line
        }
    }
    list $status $odd
} -result {0 {}}

test forms-4 {--band no leaves out every band figure and says so} -body {
    lassign [run_tool [list --band no [file join $cases band_peak.s2p]]] status output
    list $status [regexp -all -line {^[a-z_0-9]+ = } $output] \
        [regexp -all -line {inband|peak|band_|spread} $output] [lindex [split $output \n] end]
} -result {0 7 0 {note: band figures left out by --band no}}

test forms-5 {--band takes yes or no only} -body {
    lrange [failure band_peak.s2p --band 1] 0 2
} -result {2 1 {sparam.tcl: --band takes yes or no, not '1'}}

test forms-6 {a band whose edges are given in reverse fails} -body {
    lrange [failure band_peak.s2p --band-from 150e9 --band-to 130e9] 0 2
} -result {2 1 {sparam.tcl: --band-from 1.5e+11 Hz lies above --band-to 1.3e+11 Hz}}

# Interpolation
test interpolate-1 {halfway between points the real and imaginary parts are averaged} -body {
    figures interpolation.s2p --band no --freq 150e9 -- s21_db s11_db
} -match near -result {3.010299957 -9.030899870}

test interpolate-2 {a quarter of the way the parts move by a quarter} -body {
    figures interpolation.s2p --band no --freq 125e9 -- s21_db s11_db
} -match near -result {3.979400087 -8.061799740}

test interpolate-3 {a frequency on a point takes that point} -body {
    figures interpolation.s2p --band no --freq 200e9 -- s21_db s11_db
} -match near -result {6.020599913 -6.020599913}

test interpolate-4 {a frequency below the file fails} -body {
    failure interpolation.s2p --freq 99e9
} -match glob -result {1 1 {*interpolation.s2p: 9.9e+10 Hz lies outside*}}

test interpolate-5 {a frequency above the file fails} -body {
    failure interpolation.s2p --freq 201e9
} -match glob -result {1 1 {*interpolation.s2p: 2.01e+11 Hz lies outside*}}

# Worst point in both orders
test least-1 {least mu at the first point and least mu-prime at the last} -body {
    lrange [run_tool [list --band no --freq 20e9 [file join $cases least_first.s2p]]] 0 1
} -match glob -result {0 {*mu_min = 1.25
mu_prime_min = 1.25
note: mu_min falls at 1e+10 Hz
note: mu_prime_min falls at 3e+10 Hz
note: band figures left out by --band no}}

test least-2 {least mu at the last point and least mu-prime at the first} -body {
    lrange [run_tool [list --band no --freq 20e9 [file join $cases least_last.s2p]]] 0 1
} -match glob -result {0 {*mu_min = 1.25
mu_prime_min = 1.25
note: mu_min falls at 3e+10 Hz
note: mu_prime_min falls at 1e+10 Hz
note: band figures left out by --band no}}

test least-3 {a band starting on the first point includes it} -body {
    figures least_first.s2p --band no --freq 20e9 --from 10e9 -- mu_min
} -match near -result {1.25}

test least-4 {a band starting past the first point leaves it out} -body {
    figures least_first.s2p --band no --freq 20e9 --from 10.01e9 -- mu_min
} -match near -result {2}

test least-5 {a band ending on the last point includes it} -body {
    figures least_first.s2p --band no --freq 20e9 --to 30e9 -- mu_prime_min
} -match near -result {1.25}

test least-6 {a band ending before the last point leaves it out} -body {
    figures least_first.s2p --band no --freq 20e9 --to 29.99e9 -- mu_prime_min
} -match near -result {2}

test least-7 {the edges of the other file leave out its least points too} -body {
    figures least_last.s2p --band no --freq 20e9 --from 10.01e9 --to 29.99e9 -- mu_min mu_prime_min
} -match near -result {2 2.5}

test least-8 {a band with no point fails} -body {
    failure least_first.s2p --freq 20e9 --from 11e9 --to 19e9
} -match glob -result {1 1 {*least_first.s2p: no point lies from 1.1e+10 to 1.9e+10 Hz}}

test least-9 {the library gives the least value and its frequency} -body {
    set points [sparam::read_touchstone [file join $cases least_last.s2p]]
    concat [sparam::least $points sparam::mu 0 1e12] [sparam::least $points sparam::mu_prime 0 1e12]
} -match near -result {1.25 30e9 1.25 10e9}

# Stability where the macro has gain
test inband-1 {in-band least mu first and mu-prime last, lower mu out of band ignored} -body {
    lrange [run_tool [list [file join $cases inband_least_first.s2p]]] 0 1
} -match glob -result {0 {*mu_min = 1.052631579
mu_prime_min = 1.052631579
mu_inband_min = 1.25
mu_prime_inband_min = 1.25
*note: mu_min falls at 1.4e+11 Hz
note: mu_prime_min falls at 1.4e+11 Hz
note: mu_inband_min falls at 1.1e+11 Hz
note: mu_prime_inband_min falls at 1.3e+11 Hz
*}}

test inband-2 {in-band least mu last and mu-prime first} -body {
    lrange [run_tool [list [file join $cases inband_least_last.s2p]]] 0 1
} -match glob -result {0 {*mu_inband_min = 1.25
mu_prime_inband_min = 1.25
*note: mu_inband_min falls at 1.3e+11 Hz
note: mu_prime_inband_min falls at 1.1e+11 Hz
*}}

test inband-3 {the out-of-band points still set the least mu over the whole file} -body {
    figures inband_least_last.s2p -- mu_min mu_prime_min mu_inband_min mu_prime_inband_min
} -match near -result {1.052631579 1.052631579 1.25 1.25}

test inband-4 {--from leaves out the in-band least point below it} -body {
    figures inband_least_first.s2p --from 115e9 -- mu_inband_min mu_prime_inband_min
} -match near -result {2 1.25}

test inband-5 {--to leaves out the in-band least point above it} -body {
    figures inband_least_first.s2p --to 125e9 -- mu_inband_min mu_prime_inband_min
} -match near -result {1.25 2}

test inband-6 {an |S21| of exactly 0 dB is in band and one of -0.0087 dB is not} -body {
    figures inband_zero_db.s2p -- mu_inband_min mu_min
} -match near -result {1.111111111 1.052631579}

test inband-7 {a file with no point at 0 dB or more fails} -body {
    failure inband_none.s2p
} -match glob -result {1 1 {*inband_none.s2p: no point from 1e+09 to 3e+11 Hz has an |S21| of 0 dB or more}}

test inband-8 {a band that holds only points below 0 dB fails} -body {
    failure inband_least_first.s2p --from 135e9
} -match glob -result {1 1 {*inband_least_first.s2p: no point from 1.35e+11 to 3e+11 Hz has an |S21| of 0 dB or more}}

test inband-9 {the library keeps only the in-band points} -body {
    set points [sparam::read_touchstone [file join $cases inband_least_first.s2p]]
    lmap point [sparam::in_band $points 0 1e12] {lindex $point 0}
} -match near -result {110e9 120e9 130e9}

# Peak and 3 dB edges
test peak-1 {the largest of three peaks, with its 3 dB edges found by hand} -body {
    figures band_peak.s2p -- peak_ghz band_low_ghz band_high_ghz
} -match near -result {140 132.5 147.1428571}

test peak-2 {the edges of a symmetric peak lie 3/6.0206 of a step from it} -body {
    figures inband_least_first.s2p -- peak_ghz band_low_ghz band_high_ghz
} -match near -result {120 115.0171079 124.9828921}

test peak-3 {the note gives the peak's S21} -body {
    lindex [run_tool [list [file join $cases band_peak.s2p]]] 1
} -match glob -result {*note: peak_ghz holds S21 of 20.0000 dB*}

test peak-4 {no 3 dB fall below the peak before the first point fails} -body {
    failure band_no_lower_edge.s2p
} -match glob -result {1 1 {*band_no_lower_edge.s2p: S21 does not fall 3 dB below its peak of 20.0000 dB at 1.4e+11 Hz before the file's first point}}

test peak-5 {no 3 dB fall above the peak before the last point fails} -body {
    failure band_no_upper_edge.s2p
} -match glob -result {1 1 {*band_no_upper_edge.s2p: S21 does not fall 3 dB below its peak of 20.0000 dB at 1.4e+11 Hz before the file's last point}}

test peak-6 {an edge on a point and the first of two equal peaks} -body {
    set points {}
    foreach {frequency gain_db} {100e9 0 110e9 9 120e9 12 130e9 12 140e9 6} {
        lappend points [list $frequency {0 0} [list [expr {10.0 ** ($gain_db / 20.0)}] 0] {0 0} {0 0}]
    }
    sparam::passband $points
} -match near -result {120e9 12 110e9 135e9}

# Spread from 130 to 150 GHz
test spread-1 {least at 130 GHz and greatest at 150 GHz, stronger points outside ignored} -body {
    figures band_spread_rising.s2p -- s21_spread_db
} -match near -result {3}

test spread-2 {greatest at 130 GHz and least at 150 GHz} -body {
    figures band_spread_falling.s2p -- s21_spread_db
} -match near -result {3}

test spread-3 {the note names both ends in either order} -body {
    lmap name {band_spread_rising.s2p band_spread_falling.s2p} {
        lindex [split [lindex [run_tool [list [file join $cases $name]]] 1] \n] end
    }
} -match glob -result {{*from 14.0000 dB at 1.3e+11 Hz to 17.0000 dB at 1.5e+11 Hz} {*from 14.0000 dB at 1.5e+11 Hz to 17.0000 dB at 1.3e+11 Hz}}

test spread-4 {an edge between points is interpolated: 30 and 14 dB average to 25.2572 dB at 125 GHz} -body {
    figures band_spread_rising.s2p --band-from 125e9 -- s21_spread_db
} -match near -result {11.25724077}

test spread-5 {a band past the end of the file fails} -body {
    failure band_spread_rising.s2p --band-to 170e9
} -match glob -result {1 1 {*band_spread_rising.s2p: 1.7e+11 Hz lies outside the file's range of 1.1e+11 to 1.6e+11 Hz}}

# Line ends and noise-parameter blocks
test ends-1 {a whole last line without a line end is read} -body {
    figures band_no_final_newline.s2p --band no --freq 180e9 -- s21_db
} -match near -result {12.04119983}

test ends-2 {a last line cut inside a number fails as truncated} -body {
    failure band_last_line_cut_exponent.s2p
} -match glob -result {1 1 {*band_last_line_cut_exponent.s2p:5: truncated last line, no line end: not a number '1e'}}

test noise-block-1 {a noise-parameter block after the S data is left out with a note} -body {
    lrange [run_tool [list --band no --freq 160e9 [file join $cases band_noise_block.s2p]]] 0 1
} -match glob -result {0 {s21_db = 12.04119983*note: *band_noise_block.s2p: the noise-parameter block of 3 points from line 9 is not read}}

test noise-block-2 {the S data before a noise-parameter block is whole} -body {
    set points [sparam::read_touchstone [file join $cases band_noise_block.s2p] notes]
    list [llength $points] [lindex $points end 0] [llength $notes]
} -result {3 160000000000.0 1}

test noise-block-3 {five numbers above the last S frequency fail, naming the block} -body {
    failure band_noise_not_restarting.s2p
} -match glob -result {1 1 {*band_noise_not_restarting.s2p:6: 5 numbers at 1.7e+11 Hz: a noise-parameter block must follow the S data and start again at or below its last frequency}}

test noise-block-4 {a noise-parameter line with a number lost fails} -body {
    failure band_noise_short_line.s2p
} -match glob -result {1 1 {*band_noise_short_line.s2p:7: expected 5 numbers in the noise-parameter block from line 6, found 4}}

# Unreadable input
test bad-1 {a missing file fails} -body {
    failure no_such_file.s2p
} -match glob -result {1 1 {*no_such_file.s2p: cannot open the file}}

test bad-2 {data without an option line fails} -body {
    failure no_option_line.s2p
} -match glob -result {1 1 {*no_option_line.s2p:5: no option line before the data}}

test bad-3 {a line with a number lost fails} -body {
    failure wrong_count.s2p
} -match glob -result {1 1 {*wrong_count.s2p:7: expected 9 numbers for a two-port point, found 8}}

test bad-4 {a log message inside the data fails} -body {
    failure not_a_number.s2p
} -match glob -result {1 1 {*not_a_number.s2p:7: not a number 'Warning:'}}

test bad-5 {a repeated frequency fails} -body {
    failure frequency_not_rising.s2p
} -match glob -result {1 1 {*frequency_not_rising.s2p:7: frequency 1e+09 Hz does not rise above 1e+09 Hz}}

test bad-6 {a single point fails} -body {
    failure one_point.s2p
} -match glob -result {1 1 {*one_point.s2p:6: fewer than two frequency points}}

test bad-7 {a file cut inside its last line fails} -body {
    failure truncated_last_line.s2p
} -match glob -result {1 1 {*truncated_last_line.s2p:8: truncated last line, no line end: expected 9 numbers for a two-port point, found 8}}

test bad-8 {a NaN fails} -body {
    failure nan_value.s2p
} -match glob -result {1 1 {*nan_value.s2p:7: a NaN or Inf value '-nan'}}

test bad-9 {an Inf fails} -body {
    failure inf_value.s2p
} -match glob -result {1 1 {*inf_value.s2p:8: a NaN or Inf value 'inf'}}

test bad-10 {Y parameters fail} -setup {
    set path [makeFile "# GHz Y RI R 50\n1 0 0 0 0 0 0 0 0\n2 0 0 0 0 0 0 0 0\n" admittance.s2p]
} -body {
    list [catch {sparam::read_touchstone $path} message] $message
} -cleanup {
    removeFile admittance.s2p
} -match glob -result {1 {*admittance.s2p:1: only S parameters can be read, not Y}}

test bad-11 {an unknown option fails} -body {
    lrange [failure thru.s2p --frequency 1e9] 0 1
} -result {2 1}

# Real ngspice output
set ngspice_folder [file join $scratch ngspice]
set ngspice_file [file join $ngspice_folder active_two_port.s2p]

test ngspice-1 {ngspice writes a Touchstone file from the active two-port} -setup {
    file mkdir $ngspice_folder
    file copy -force [file join $cases active_two_port.cir] $ngspice_folder
    set previous [pwd]
    cd $ngspice_folder
} -body {
    set status [catch {exec ngspice -b active_two_port.cir > ngspice.log 2>@1} message]
    set channel [open $ngspice_file]
    set header [lrange [split [read $channel] \n] 0 3]
    close $channel
    list $status [lindex $header 0] [lindex $header 3]
} -cleanup {
    cd $previous
} -result {0 {!2-port S-parameter file} {# Hz S RI R 50}}

test ngspice-2 {the ngspice file at 1 GHz reads the resistive gains of the two-port} -body {
    figures $ngspice_file --band no --freq 1e9 -- s21_db s11_db s22_db
} -match near_centi_db -result {6.5812 -9.5424 -4.4370}

test ngspice-3 {the active two-port is stable low and potentially unstable high} -body {
    set points [sparam::read_touchstone $ngspice_file]
    set low [sparam::least $points sparam::mu 1e9 30e9]
    set high [sparam::least $points sparam::mu 100e9 300e9]
    list [llength $points] [expr {[lindex $low 0] > 1.3}] [expr {[lindex $high 0] < 1.0}]
} -result {13 1 1}

# Clean up
file delete -force $scratch
cleanupTests
