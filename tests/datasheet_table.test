# Datasheet results table tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools datasheet_table.tcl]

# Work in a fresh folder under the system's temporary directory
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# Write one log of a made-up run
proc log {spec bench case name text} {
    set folder [file join $spec $bench $case]
    file mkdir $folder
    set channel [open [file join $folder $name] w]
    puts $channel $text
    close $channel
}

# Made-up run: every figure differs by corner and range
# A corner's index i and the range r give S21 = 20 + i + r, NF = 5 + i/10 in
# the noise bench and 7 + i/10 in the model bench, S11 = -10 - i, S22 = -11 - i,
# in-band mu = 1.1 + i/100, mu-prime 1.2 + i/100, power 15 + 15 r + i, error i/1000.
proc make_run {folder} {
    variable scratch
    set spec [file join $scratch $folder]
    file delete -force $spec
    set index 0
    foreach corner {tt slow_cold slow_hot fast_cold fast_hot} {
        foreach range {0 1} {
            set case ${corner}_hg_$range
            log $spec sp $case post.log [join [list \
                "s21_db = [expr {20 + $index + $range}]" "s11_db = [expr {-10 - $index}]" \
                "s22_db = [expr {-11 - $index}]" "mu_inband_min = [expr {1.1 + $index / 100.0}]" \
                "mu_prime_inband_min = [expr {1.2 + $index / 100.0}]"] \n]
            log $spec model $case command.log [join [list \
                "macro_nf_db = [expr {7 + $index / 10.0}]" "s21_err_db = [expr {$index / 1000.0}]"] \n]
            log $spec power $case run.log "pdc_mw = [expr {15 + 15 * $range + $index}]"
            if {$range == 1} {
                log $spec noise $case run.log "nf_db = [expr {5 + $index / 10.0}]"
            }
        }
        incr index
    }
    return $spec
}

proc table {spec} {
    variable tool
    set status [catch {exec tclsh $tool $spec} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

test datasheet-table-1 {each corner's rows carry its own figures, high gain first} -body {
    lassign [table [make_run whole]] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 2] [lindex $lines 9]
} -result {0 12 {| tt | 1 (high gain) | 21.00 | 5.00 | -10.00 | -11.00 | 1.100 | 1.200 | 30.0 | 0.000 |} {| fast_cold | 0 (low power) | 23.00 | 7.30 | -13.00 | -14.00 | 1.130 | 1.230 | 18.0 | 0.003 |}}

test datasheet-table-2 {a missing log fails and names it} -body {
    set spec [make_run no_power]
    file delete [file join $spec power slow_hot_hg_0 run.log]
    table $spec
} -match glob -result {1 {*slow_hot_hg_0*run.log: cannot open the file}}

test datasheet-table-3 {a garbled figure fails} -body {
    set spec [make_run garbled]
    log $spec sp fast_hot_hg_1 post.log "s21_db = 2x1\ns11_db = -9"
    table $spec
} -match glob -result {1 {*s21_db is not a number '2x1'}}

test datasheet-table-4 {a figure printed twice fails} -body {
    set spec [make_run twice]
    log $spec noise tt_hg_1 run.log "nf_db = 5\nnf_db = 6"
    table $spec
} -match glob -result {1 {*expected one nf_db, found 2}}

file delete -force $scratch
cleanupTests
