# Model bench and figures table tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools model_bench.tcl]
set table_tool [file join $root tools model_figures.tcl]

# Work in a fresh folder under the system's temporary directory
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -tmpdir $scratch

# Compare numbers within a relative 1e-9
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return "lengths differ: $expected against $actual"
    }
    foreach e $expected a $actual {
        if {abs($e - $a) > 1e-9 * max(1.0, abs($e))} {
            return "$a is not $e"
        }
    }
    return ok
}

# Noise factor of a known two-port at one source admittance
proc factor {fmin rn gopt bopt g b} {
    expr {$fmin + $rn / $g * (($g - $gopt) ** 2 + ($b - $bopt) ** 2)}
}

# Four source points of a known two-port
proc points {fmin rn gopt bopt} {
    set points {}
    foreach source {{0.02 0.0} {0.0066667 0.0} {0.012 -0.016} {0.012 0.016}} {
        lassign $source g b
        lappend points [list $g $b [factor $fmin $rn $gopt $bopt $g $b]]
    }
    return $points
}

test model-bench-1 {the four noise parameters of a known two-port come back} -body {
    near {2.0 20.0 0.015 -0.005} [model_bench::noise_parameters [points 2.0 20.0 0.015 -0.005]]
} -result ok

test model-bench-2 {an optimum susceptance of the other sign comes back with it} -body {
    near {3.5 35.0 0.008 0.012} [model_bench::noise_parameters [points 3.5 35.0 0.008 0.012]]
} -result ok

test model-bench-3 {the fit holds whatever order the sources come in} -body {
    near {2.0 20.0 0.015 -0.005} [model_bench::noise_parameters [lreverse [points 2.0 20.0 0.015 -0.005]]]
} -result ok

test model-bench-4 {three sources are too few} -body {
    model_bench::noise_parameters [lrange [points 2.0 20.0 0.015 -0.005] 0 2]
} -returnCodes error -match glob -result {*four source admittances are needed, not 3}

test model-bench-5 {four sources at one admittance give no fit} -body {
    set point [lindex [points 2.0 20.0 0.015 -0.005] 0]
    model_bench::noise_parameters [list $point $point $point $point]
} -returnCodes error -match glob -result {*singular fit}

test model-bench-6 {a source reflection of 0.5 is 150 ohm, of j0.5 is 30 + j40 ohm} -body {
    near {150.0 0.0 30.0 40.0} [concat [model_bench::impedance {0.5 0.0}] [model_bench::impedance {0.0 0.5}]]
} -result ok

test model-bench-7 {an optimum admittance of 1/50 S is no reflection, 1/100 S is 1/3} -body {
    near {0.0 0.0 0.333333333333 0.0} [concat [model_bench::gamma_opt 0.02 0.0] [model_bench::gamma_opt 0.01 0.0]]
} -result ok

test model-bench-8 {an inductive optimum reflects above the real axis} -body {
    # Yopt = (1 - j)/50 S is 25 + j25 ohm, a reflection of (-1 + j)/(3 + j)
    near {-0.2 0.4} [model_bench::gamma_opt 0.02 -0.02]
} -result ok

test model-bench-9 {a figures line carries the corner, range and 23 numbers in order} -body {
    set s1 {140e9 {0.1 0.2} {3.0 -1.0} {0.01 0.02} {-0.5 0.4}}
    set s2 {140e9 {-0.6 -0.1} {2.9 0.9} {0.03 0.04} {0.2 -0.2}}
    model_bench::figures_line tt 1 $s1 $s2 3.9 {3.4 27.8 0.01 0.0} 7.5 7.6
} -result {`INVAR_DBAND_FIGURES("tt", 1, 0.1, 0.2, 3, -1, 0.01, 0.02, -0.5, 0.4, -0.6, -0.1, 2.9, 0.9, 0.03, 0.04, 0.2, -0.2, 3.9, 3.4, 27.8, 0.333333333, 0, 7.5, 7.6)}

test model-bench-10 {a figure missing from a log fails and names it} -body {
    set path [makeFile "model_s21_db = 22.5\nmodel_nf_db = 6.1\n" missing.log]
    model_bench::read_figures $path {model_s21_db model_nf_db model_s11_db}
} -returnCodes error -match glob -result {*missing.log: no figure model_s11_db}

test model-bench-11 {a garbled figure fails} -body {
    set path [makeFile "model_s21_db = 22.5dB\n" garbled.log]
    model_bench::read_figures $path {model_s21_db}
} -returnCodes error -match glob -result {*model_s21_db is not a number '22.5dB'}

test model-bench-12 {the bench outside signoff fails and says so} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {
        unset ::env($name)
    }
    set status [catch {model_bench::main} message]
    array set ::env $saved
    list $status $message
} -match glob -result {1 {model_bench: SIGNOFF_DIR is not set*}}

# Supply window of an operating-point check
proc supply_window {check} {
    regexp {idd_ma ge (\S+)\) and \(idd_ma le (\S+)\)} $check -> least greatest
    list $least $greatest
}

test model-bench-13 {the macro's check doubles the high-gain stage window and probes both stages} -body {
    set check [model_bench::operating_point_check {xdut.xinput.xcore1 xdut.xoutput.xcore2} 1]
    list [supply_window $check] [regexp {foreach stage xdut.xinput.xcore1 xdut.xoutput.xcore2\n} $check]
} -result {{11.0 24} 1}

test model-bench-14 {one stage in the low-power range takes the stage window alone} -body {
    supply_window [model_bench::operating_point_check xsection.xcore2 0]
} -result {2.75 6}

# Run a check on a stand-in for one stage
# Sources set each CE's collector and emitter, and a resistor the supply
# current. Returns the run's outcome and the check's own line from its log.
proc run_check {name milliamps collectors range} {
    set model_bench::dir [file join $::scratch checks]
    file mkdir $model_bench::dir
    set lines [list "* check stand-in" "vsupply supply 0 dc 2" \
        "rload supply 0 [expr {2.0 / ($milliamps * 1e-3)}]"]
    set unit 0
    foreach collector $collectors {
        incr unit
        lappend lines "vm$unit xsection.xcore1.m$unit 0 dc [expr {$collector + 0.05}]"
        lappend lines "ve$unit xsection.xcore1.e$unit 0 dc 0.05"
    }
    lappend lines .control op {let idd_ma = -1000 * i(vsupply)} \
        [model_bench::operating_point_check xsection.xcore1 $range] {echo "check passed"} .endc .end
    set deck [file join $model_bench::dir $name.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set outcome [expr {[catch {model_bench::ngspice $deck}] ? "stopped" : "ran"}]
    set channel [open [file rootname $deck].log]
    set said [lsearch -inline -regexp [split [read $channel] \n] {^(error|check passed)}]
    close $channel
    list $outcome $said
}

test model-bench-15 {a stage inside the window runs on} -body {
    run_check inside 7.5 {0.9 0.9 0.9 0.9} 1
} -result {ran {check passed}}

test model-bench-16 {a supply current under the window stops the deck} -body {
    run_check starved 5 {0.9 0.9 0.9 0.9} 1
} -result {stopped {error: the supply draws 5 mA, outside 5.5 to 12 mA}}

test model-bench-17 {a supply current over the window stops the deck, here the high-gain current in the low-power range} -body {
    run_check range_stuck 7.5 {0.9 0.9 0.9 0.9} 0
} -result {stopped {error: the supply draws 7.5 mA, outside 2.75 to 6 mA}}

test model-bench-18 {one CE under the window stops the deck and is named} -body {
    run_check low_vce 7.5 {0.9 0.9 0.45 0.9} 1
} -result {stopped {error: CE unit 3 of xsection.xcore1 sits at 0.45 V, outside 0.5 to 1.3 V}}

test model-bench-19 {one CE over the window stops the deck and is named} -body {
    run_check high_vce 7.5 {1.35 0.9 0.9 0.9} 1
} -result {stopped {error: CE unit 1 of xsection.xcore1 sits at 1.35 V, outside 0.5 to 1.3 V}}

test model-bench-20 {a probe that names no node stops the deck} -body {
    run_check missing_node 7.5 {0.9 0.9 0.9} 1
} -match glob -result {stopped {error: CE unit 4 of xsection.xcore1 sits at * V, outside 0.5 to 1.3 V}}

test model-bench-21 {a range other than 0 or 1 fails} -body {
    model_bench::operating_point_check xsection.xcore1 2
} -returnCodes error -result {model_bench: no supply window for range '2'}

test model-bench-22 {a deck with no stage to check fails} -body {
    model_bench::operating_point_check {} 1
} -returnCodes error -result {model_bench: a deck needs one stage or more to check}

# Made-up run folders, one figures line in each
# Each entry is {corner range count}, count being the numbers after the range.
proc runs {folder entries} {
    variable scratch
    set top [file join $scratch $folder]
    file delete -force $top
    foreach entry $entries {
        lassign $entry corner range count
        set run [file join $top ${corner}_hg_$range]
        file mkdir $run
        set numbers {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend numbers [expr {$index / 8.0}]
        }
        set channel [open [file join $run invar_dband_figures.svh] w]
        puts $channel "// made-up figures"
        puts $channel "`INVAR_DBAND_FIGURES(\"$corner\", $range, [join $numbers {, }])"
        close $channel
    }
    return $top
}

# The sign-off corners, and the supply and temperature ends, out of order
set signoff_corners {fast_hot tt slow_hot fast_cold slow_cold}
set end_corners {ff_hot_low tt_cold_low ss_hot_high tt_hot_high ff_cold_low tt_cold_high ss_cold_high tt_hot_low}

proc corner_entries {corners} {
    set entries {}
    foreach corner $corners {
        lappend entries [list $corner 0 23] [list $corner 1 23]
    }
    return $entries
}

proc every_corner {} {
    corner_entries [concat $::signoff_corners $::end_corners]
}

# Run the table tool on folders of made-up runs
proc table {args} {
    variable table_tool
    variable scratch
    set out [file join $scratch table.svh]
    file delete $out
    set status [catch {exec tclsh $table_tool --run "test run" {*}$args $out} output options]
    if {$status} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [lindex [split $output \n] end]
}

# The table's lines, as corner/range
proc table_corners {} {
    set channel [open [file join $::scratch table.svh] r]
    set corners {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^`INVAR_DBAND_FIGURES\("([a-z_]+)", ([01]),} $line -> corner range]} {
            lappend corners $corner/$range
        }
    }
    close $channel
    return $corners
}

set table_order {tt/1 tt/0 slow_cold/1 slow_cold/0 slow_hot/1 slow_hot/0 fast_cold/1 fast_cold/0 fast_hot/1 fast_hot/0 tt_cold_low/1 tt_cold_low/0 tt_hot_low/1 tt_hot_low/0 tt_cold_high/1 tt_cold_high/0 tt_hot_high/1 tt_hot_high/0 ss_cold_high/1 ss_cold_high/0 ss_hot_high/1 ss_hot_high/0 ff_cold_low/1 ff_cold_low/0 ff_hot_low/1 ff_hot_low/0}

test model-figures-1 {26 runs in one folder make a table of 26 lines, sign-off corners first} -body {
    set result [table [runs whole [every_corner]]]
    list $result [expr {[table_corners] eq $table_order}]
} -result {{0 {model_figures.tcl: 26 lines written to *}} 1} -match glob

test model-figures-1a {the two configurations' runs in two folders make the same table} -body {
    set result [table [runs signoff_part [corner_entries $signoff_corners]] \
        [runs ends_part [corner_entries $end_corners]]]
    list $result [expr {[table_corners] eq $table_order}]
} -result {{0 {model_figures.tcl: 26 lines written to *}} 1} -match glob

test model-figures-1b {the sign-off corners alone leave the table short and name the first corner missing} -body {
    table [runs signoff_part [corner_entries $signoff_corners]]
} -match glob -result {1 {*no figures for corner tt_cold_low in range 1}}

test model-figures-1c {a corner in two folders fails} -body {
    table [runs whole [every_corner]] [runs signoff_part [corner_entries {tt}]]
} -match glob -result {1 {*corner tt in range * is there twice}}

test model-figures-2 {a corner missing in one range fails and names it} -body {
    table [runs no_fast_hot_low [lrange [every_corner] 1 end]]
} -match glob -result {1 {*no figures for corner fast_hot in range 0}}

test model-figures-3 {a line with a figure too few fails} -body {
    set entries [every_corner]
    lset entries 3 2 22
    table [runs short_line $entries]
} -match glob -result {1 {*expected 23 figures after the corner and range, found 22}}

test model-figures-4 {a corner outside the specification fails} -body {
    table [runs stray_corner [linsert [every_corner] 0 {nocorner 1 23}]]
} -match glob -result {1 {*corner nocorner is not one of the table's*}}

foreach folder {checks whole signoff_part ends_part no_fast_hot_low short_line stray_corner} {
    file delete -force [file join $scratch $folder]
}
cleanupTests
file delete -force $scratch
