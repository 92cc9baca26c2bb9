# Tone gain and compression tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools tone.tcl]
set cases [file join $here cases]
source $tool

# Work in a fresh folder under the system's temporary directory
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# Compare numbers within a tolerance
proc within {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($have - $want) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch centi_db {within 0.01}

# Write a synthetic record of a 140 GHz tone
# The source is an EMF sine of amplitude source_volts. The output is a sine of
# output_volts with a phase shift, a second harmonic of a tenth of it and a DC
# offset, and takes last_volts instead over the last ten cycles when given. A
# jitter above 0 spaces the samples unevenly, as ngspice does.
proc write_record {name source_volts output_volts {cycles 30} {jitter 0.0} {last_volts {}}} {
    set omega [expr {2.0 * acos(-1.0) * 140e9}]
    set step [expr {1.0 / 140e9 / 100.0}]
    set stop [expr {$cycles / 140e9}]
    set tail_start [expr {$stop - 10.0 / 140e9}]
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "time v(emf) v(rfout)"
    set time 0.0
    set count 0
    while {$time <= $stop * (1.0 + 1e-12)} {
        set amplitude [expr {$last_volts ne "" && $time > $tail_start ? $last_volts : $output_volts}]
        set source [expr {$source_volts * sin($omega * $time)}]
        set output [expr {$amplitude * (sin($omega * $time + 0.7) + 0.1 * sin(2.0 * $omega * $time)) + 0.05}]
        puts $channel [format "%.12e %.12e %.12e" $time $source $output]
        incr count
        set time [expr {$count * $step + $jitter * $step * sin(1.3 * $count)}]
    }
    close $channel
    return $path
}

# EMF amplitude of an available power in dBm from 50 ohm
proc emf_of {power} {
    expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($power / 10.0))}
}

# Write one compression step of a given gain
proc write_step {name power gain} {
    set source [emf_of $power]
    write_record $name $source [expr {$source / 2.0 * 10.0 ** ($gain / 20.0)}]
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

# Named figures of a run, in the order asked
proc figures {arguments names} {
    lassign [run_tool $arguments] status output errors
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
    foreach name $names {
        lappend result [dict get $values $name]
    }
    return $result
}

# Exit status and the error message of a run that must fail
proc failure {arguments} {
    lassign [run_tool $arguments] status output errors
    list $status $errors
}

# Known gains
test gain-1 {an output of half the EMF is a matched thru and reads 0 dB} -body {
    figures [list gain [write_record thru.txt 0.01 0.005]] gain_db
} -match centi_db -result 0.0

test gain-2 {a 0.1 V output from -40 dBm available reads 30 dB} -body {
    figures [list gain [write_record gain.txt [emf_of -40] 0.1]] gain_db
} -match centi_db -result 30.0

test gain-3 {twice the output reads 6.0206 dB more} -body {
    set single [figures [list gain [write_record single.txt 0.01 0.02]] gain_db]
    set double [figures [list gain [write_record double.txt 0.01 0.04]] gain_db]
    list $single $double
} -match centi_db -result {12.0412 18.0618}

test gain-4 {unevenly spaced samples read the same gain} -body {
    figures [list gain [write_record uneven.txt 0.01 0.02 30 0.4]] gain_db
} -match centi_db -result 12.0412

test gain-5 {the note gives the available power of the source} -body {
    lassign [run_tool [list gain [write_record power.txt [emf_of -40] 0.1]]] status output
    list $status [regexp {^note: -40\.00 dBm available} $output]
} -result {0 1}

test gain-6 {the library reads the amplitude of a window} -body {
    lassign [tone::read_waveform [write_record library.txt 0.01 0.03]] times sources outputs
    list [tone::amplitude $times $sources 140e9 0.0 [expr {10 / 140e9}]] \
        [tone::amplitude $times $outputs 140e9 [expr {5 / 140e9}] [expr {25 / 140e9}]]
} -match centi_db -result {0.01 0.03}

# Settling
test settle-1 {an output that changes in the last window fails} -body {
    failure [list gain [write_record moving.txt 0.01 0.02 30 0.0 0.0202]]
} -match glob -result {1 {tone.tcl: the gain moved 0.0864 dB between the last two windows, more than 0.05 dB*}}

test settle-2 {a wider tolerance accepts the same record} -body {
    figures [list gain --tolerance 0.1 [write_record moving_wide.txt 0.01 0.02 30 0.0 0.0202]] gain_db
} -match centi_db -result 12.1276

# Unreadable input
test bad-1 {a missing file fails} -body {
    failure [list gain [file join $scratch no_such_file.txt]]
} -match glob -result {1 {tone.tcl: cannot read *no_such_file.txt}}

test bad-2 {a record shorter than two windows fails} -body {
    failure [list gain [write_record short.txt 0.01 0.02 19]]
} -match glob -result {1 {tone.tcl: *short.txt: the record is shorter than two windows of 10 cycles}}

test bad-3 {a header without the time fails} -body {
    failure [list gain [file join $cases tone_no_header.txt]]
} -match glob -result {1 {tone.tcl: *tone_no_header.txt: the first line must name time and two voltages}}

test bad-4 {a value that is not a number fails} -body {
    failure [list gain [file join $cases tone_not_a_number.txt]]
} -match glob -result {1 {tone.tcl: *tone_not_a_number.txt line 4: 'nan' is not a finite number}}

test bad-5 {a line with a value lost fails} -body {
    failure [list gain [file join $cases tone_wrong_count.txt]]
} -match glob -result {1 {tone.tcl: *tone_wrong_count.txt line 3: three numbers expected}}

test bad-6 {time that does not rise fails} -body {
    failure [list gain [file join $cases tone_time_falls.txt]]
} -match glob -result {1 {tone.tcl: *tone_time_falls.txt line 4: time does not rise}}

test bad-7 {a silent output fails} -body {
    failure [list gain [write_record silent.txt 0.01 0.0]]
} -match glob -result {1 {tone.tcl: *silent.txt: no tone at 1.4e+11 Hz}}

test bad-8 {an unknown command fails with the usage} -body {
    failure [list amplitude [write_record usage.txt 0.01 0.02]]
} -match glob -result {2 {usage: *}}

test bad-9 {a window of part of a cycle is refused} -body {
    failure [list gain --cycles 2.5 [write_record part.txt 0.01 0.02]]
} -match glob -result {1 {tone.tcl: --cycles needs a whole number of cycles, not '2.5'}}

# Compression
proc compression_steps {prefix gains} {
    set paths {}
    foreach power {-40 -38 -36 -34 -32} gain $gains {
        lappend paths [write_step ${prefix}_[string map {- m} $power].txt $power $gain]
    }
    return $paths
}

test compression-1 {gains of 20, 20, 19.6, 18.8 and 17 dB reach 1 dB at -34.5 dBm} -body {
    figures [list compression {*}[compression_steps rising {20 20 19.6 18.8 17}]] \
        {gain_at_m40 gain_at_m36 gain_at_m34 ip1db_dbm}
} -match centi_db -result {20 19.6 18.8 -34.5}

test compression-2 {the steps given in falling order give the same point} -body {
    figures [list compression {*}[lreverse [compression_steps falling {20 20 19.6 18.8 17}]]] ip1db_dbm
} -match centi_db -result -34.5

test compression-3 {the 1 dB point on a step is that step} -body {
    figures [list compression {*}[compression_steps exact {20 19.8 19.5 19 18}]] ip1db_dbm
} -match centi_db -result -34.0

test compression-4 {a half-dB step is named with p for the point} -body {
    set paths [compression_steps half {20 20 19.6 18.8 17}]
    lappend paths [write_step half_fine.txt -34.5 19.1]
    figures [list compression {*}$paths] {gain_at_m34p5 ip1db_dbm}
} -match centi_db -result {19.1 -34.3333}

test compression-5 {steps that never fall 1 dB fail} -body {
    failure [list compression {*}[compression_steps flat {20 19.9 19.8 19.5 19.1}]]
} -match glob -result {1 {tone.tcl: the gain never falls 1 dB below 20.000 dB, up to -32.00 dBm}}

test compression-6 {two steps at one power fail} -body {
    set paths [compression_steps twice {20 20 19.6 18.8 17}]
    failure [list compression {*}$paths [lindex $paths 1]]
} -match glob -result {1 {tone.tcl: *are both steps at -38.0 dBm}}

test compression-7 {one step alone fails} -body {
    failure [list compression [write_step alone.txt -40 20]]
} -match glob -result {1 {tone.tcl: compression needs two or more step files}}

test compression-8 {an unsettled step below the 1 dB point fails} -body {
    set paths [compression_steps unsettled {20 20 19.6 18.8 17}]
    set source [emf_of -38]
    set output [expr {$source / 2.0 * 10.0}]
    lset paths 1 [write_record unsettled_m38.txt $source $output 30 0.0 [expr {$output * 1.01}]]
    failure [list compression {*}$paths]
} -match glob -result {1 {tone.tcl: the step at -38.00 dBm moved 0.0864 dB between its last two windows, more than 0.05 dB}}

test compression-9 {an unsettled step past the first one beyond the point is reported} -body {
    set paths [compression_steps late {20 20 19.6 18.8 17}]
    set source [emf_of -32]
    set output [expr {$source / 2.0 * 10.0 ** (17 / 20.0)}]
    lset paths 4 [write_record late_m32.txt $source $output 30 0.0 [expr {$output * 1.01}]]
    figures [list compression {*}$paths] ip1db_dbm
} -match centi_db -result -34.5

test compression-10 {steps in the p1db bench's search order, unevenly spaced, give the point between the bracket's ends} -body {
    set paths {}
    foreach power {-40 -28 -19.1 -21.4 -21.1 -21.0} gain {20 19.9 17.9 19.1 19.02 18.96} {
        lappend paths [write_step search_[string map {- m . p} $power].txt $power $gain]
    }
    figures [list compression {*}$paths] {gain_at_m21p1 gain_at_m21 ip1db_dbm}
} -match centi_db -result {19.02 18.96 -21.0667}

# Safe-operating-area warnings
test soa-1 {each instance is reported from the first step that passed vce_max} -body {
    lassign [run_tool [list compression --log [file join $cases tone_soa.log] \
        {*}[compression_steps soa {20 20 19.6 18.8 17}]]] status output
    list $status [lsearch -all -inline -glob [split $output \n] {*vce_max*}]
} -result {0 {{note: q.xdut.xcore2.xcb1.qnpn13g2 passed vce_max from the step at -38 dBm} {note: q.xdut.xcore2.xcb4.qnpn13g2 passed vce_max from the step at -38 dBm} {note: q.xdut.xcore1.xcb2.qnpn13g2 passed vce_max from the step at -34 dBm}}}

test soa-2 {a log without warnings says so} -body {
    lassign [run_tool [list compression --log [file join $cases tone_no_soa.log] \
        {*}[compression_steps quiet {20 20 19.6 18.8 17}]]] status output
    list $status [lsearch -all -inline -glob [split $output \n] {*vce_max*}]
} -result {0 {{note: ngspice reported no HBT past vce_max}}}

test soa-3 {a warning before the first step line fails} -body {
    failure [list compression --log [file join $cases tone_soa_before_steps.log] \
        {*}[compression_steps early {20 20 19.6 18.8 17}]]
} -match glob -result {1 {tone.tcl: *tone_soa_before_steps.log: a vce_max warning comes before the first step line}}

test soa-4 {a missing log fails} -body {
    failure [list compression --log [file join $cases no_such.log] {*}[compression_steps nolog {20 20 19.6 18.8 17}]]
} -match glob -result {1 {tone.tcl: cannot read *no_such.log}}

cleanupTests
file delete -force $scratch
