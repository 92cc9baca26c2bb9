# Real-number model tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model]
set model_sources [list [file join $root model complex_math.sv] [file join $root model invar_dband.sv]]
set testbench [file join $here invar_dband_tb.sv]
set top [file join $root benches model_top.sv]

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
customMatch micro_db {within 1e-6}

# Run a program and return its exit status and its output
# A program that is not on the PATH is an error, so the test fails.
proc run {program arguments} {
    if {[auto_execok $program] eq ""} {
        return -code error "$program is not on the PATH"
    }
    set status 0
    if {[catch {exec $program {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
    }
    list $status $output
}

# Compile sources against a figures table
# An empty table leaves the define out, so the model looks for its default
# file through the include folders.
proc compile {name table sources {options {}}} {
    set image [file join $::scratch $name.vvp]
    file delete $image
    # Options come first, so that an -I of a test is searched before model
    set arguments [list -g2012 {*}$options -I [file join $::root model] -o $image]
    if {$table ne ""} {
        lappend arguments "-DINVAR_DBAND_FIGURES_FILE=\"$table\""
    }
    lassign [run iverilog [concat $arguments $sources]] status output
    list $status $output $image
}

# Compile and run the model's top at one corner
proc run_top {name table corner range_arguments {options {}}} {
    set defines [list "-DINVAR_DBAND_CORNER=\"$corner\"" -s model_top {*}$options]
    lassign [compile $name $table [concat $::model_sources [list $::top]] $defines] status output image
    if {$status != 0} {
        return [list $status $output]
    }
    run vvp [list -n $image {*}$range_arguments]
}

# Figures that the top prints, in its order
# Every line but the simulator's own $finish note must be a figure.
proc top_figures {name table corner range} {
    lassign [run_top $name $table $corner [list +RANGE=$range]] status output
    if {$status != 0} {
        return -code error "exit $status: $output"
    }
    set names {}
    set values {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(model_\w+) = (\S+)$} $line -> figure value]} {
            lappend names $figure
            lappend values $value
        } elseif {![regexp {\$finish called} $line]} {
            return -code error "unexpected line: $line"
        }
    }
    if {$names ne {model_s21_db model_nf_db model_s11_db model_s22_db model_idd_ma}} {
        return -code error "figures printed: $names"
    }
    return $values
}

# Compile and run the testbench
proc run_testbench {name table sources} {
    lassign [compile $name $table [concat $sources [list $::testbench]]] status output image
    if {$status != 0} {
        return [list $status $output]
    }
    run vvp [list -n $image]
}

# Copy the model with one slip planted
# The copy goes to the scratch folder, and a slip whose text is not found in
# the model is an error.
proc planted {name from to} {
    set channel [open [lindex $::model_sources 1]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        return -code error "the model has no '$from'"
    }
    set path [file join $::scratch $name.sv]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    list [lindex $::model_sources 0] $path
}

# Lines of an output that match a pattern
proc matching {output pattern} {
    llength [lsearch -all -regexp [split $output \n] $pattern]
}

set known [file join $cases known_answers.svh]

# Testbench on the known answers
test testbench-1 {the testbench passes every check on the known-answer table} -body {
    lassign [run_testbench known $known $model_sources] status output
    list $status [matching $output {^FAIL}] [matching $output {^PASS }] \
        [lindex [split [string trim $output] \n] end-1]
} -result {0 0 50 {invar_dband_tb: PASS}}

test testbench-2 {each of the five models reports each unknown RANGE once} -body {
    lassign [run_testbench unknown $known $model_sources] status output
    list $status [matching $output {^ERROR: .*: invar_dband_tb\.corner\[\d\]\.\S+: RANGE is x, so every output is NaN}] \
        [matching $output {^ERROR: .*: RANGE is z, so every output is NaN}]
} -result {0 10 10}

# Slips the testbench must catch
# Each slip is planted in a copy of the model; the figure named must fail.
foreach {name from to figure} {
    swapped_s21 {s21 = div(mul(s21a, s21b), loop);} {s21 = div(mul(s12a, s12b), loop);} GAIN_DB
    s21_denominator {s21 = div(mul(s21a, s21b), loop);} {s21 = mul(s21a, s21b);} GAIN_DB
    s11_denominator {s11 = add(s11a, div(mul(mul(s12a, s21a), s11b), loop));} {s11 = add(s11a, mul(mul(s12a, s21a), s11b));} S11_DB
    s22_denominator {s22 = add(s22b, div(mul(mul(s21b, s12b), s22a), loop));} {s22 = add(s22b, mul(mul(s21b, s12b), s22a));} S22_DB
    source_50_ohm {gamma_s2 = s22a;} {gamma_s2 = to_complex(0.0);} NF_DB
    source_conjugate {gamma_s2 = s22a;} {gamma_s2 = to_complex(s22a.re, -s22a.im);} NF_DB
    source_s11b {gamma_s2 = s22a;} {gamma_s2 = s11b;} NF_DB
    available_gain {ga1 = abs2(s21a) / (1.0 - abs2(s22a));} {ga1 = abs2(s21a);} NF_DB
    friis_excess {f = f1 + (f2 - 1.0) / ga1;} {f = f1 + f2 / ga1;} NF_DB
    one_current {idd_ma_by_range[range] = i1_ma + i2_ma;} {idd_ma_by_range[range] = i1_ma;} IDD_MA
    ranges_swapped {GAIN_DB = gain_db_by_range[RANGE];} {GAIN_DB = gain_db_by_range[!RANGE];} GAIN_DB
    unknown_wave {s21_magnitude = not_a_number;} {s21_magnitude = 0.0;} RFOUT
} {
    test slip-$name "the testbench fails the model with the slip $name on $figure" -body {
        lassign [run_testbench $name $known [planted $name $from $to]] status output
        list [expr {$status != 0}] [expr {[matching $output "^FAIL .*: $figure = "] > 0}] \
            [matching $output {^FATAL: .*invar_dband_tb: FAIL}]
    } -result {1 1 1}
}

# The testbench ends on $fatal, whose message is on the FATAL line
test slip-summary {a failing testbench names the failure count and stops on FATAL} -body {
    lassign [run_testbench summary $known [planted summary {gamma_s2 = s22a;} {gamma_s2 = s11b;}]] status output
    list $status [matching $output {^invar_dband_tb: 300 checks, [1-9]\d* failed$}] \
        [matching $output {^FATAL: .*invar_dband_tb: FAIL}]
} -result {1 1 1}

# Model top
test top-1 {the top prints the tt high-gain figures} -body {
    top_figures top_tt_1 $known tt 1
} -match micro_db -result {18.860566477 4.842998393 -7.407370122 -10.969100130 20.0}

test top-2 {the top prints the tt low-power figures} -body {
    top_figures top_tt_0 $known tt 0
} -match micro_db -result {11.666934847 4.831909344 -15.531266586 -8.552972839 8.25}

test top-3 {the top prints another corner's figures} -body {
    top_figures top_fast_hot_0 $known fast_hot 0
} -match micro_db -result {19.084850189 4.036923376 -12.041199827 -9.118639113 13.5}

test top-4 {the model finds invar_dband_figures.svh through -I by default} -body {
    set folder [file join $scratch default_table]
    file mkdir $folder
    file copy -force $known [file join $folder invar_dband_figures.svh]
    lassign [run_top top_default "" slow_hot {+RANGE=1} [list -I $folder]] status output
    list $status [regexp {model_s21_db = 19\.0848502} $output]
} -result {0 1}

test top-5 {a top without +RANGE fails} -body {
    lassign [run_top top_no_range $known tt {}] status output
    list $status [regexp {model_top: \+RANGE must be 0 or 1, not nothing} $output]
} -result {1 1}

test top-6 {a top with +RANGE=2 fails} -body {
    lassign [run_top top_range_two $known tt {+RANGE=2}] status output
    list $status [regexp {model_top: \+RANGE must be 0 or 1, not 2} $output]
} -result {1 1}

test top-7 {a top compiled without a corner fails} -body {
    lassign [compile top_no_corner $known [concat $model_sources [list $top]] {-s model_top}] status output image
    lassign [run vvp [list -n $image +RANGE=1]] status output
    list $status [regexp {model_top: no corner} $output]
} -result {1 1}

# Corners and tables that must fail
test corner-1 {a corner with no figures stops at time 0 and names the corners that have them} -body {
    lassign [run_top nocorner $known nocorner {+RANGE=1}] status output
    list $status [regexp {FATAL: .*invar_dband: no figures for corner 'nocorner' in \S*known_answers\.svh, which has figures for tt, slow_cold, slow_hot, fast_cold, fast_hot\n\s*Time: 0 } $output] \
        [matching $output {^model_}]
} -result {1 1 0}

foreach {name table message} {
    comments_only comments_only.svh {no figures for corner 'tt' in \S+, which has figures for no corner}
    line_twice line_twice.svh {tt RANGE 1 has two lines}
    range_two range_two.svh {tt RANGE 2 in \S+: RANGE must be 0 or 1}
    noise_factor_in_db noise_factor_in_db.svh {tt RANGE 1 in \S+: f1 0\.9 and fmin2 3\.2 must be linear noise factors}
    s22a_active s22a_active.svh {tt RANGE 1 in \S+: \|S22a\| 1\.25 leaves section 1 no available gain}
    gamma_opt_outside gamma_opt_outside.svh {tt RANGE 1 in \S+: \|Gamma_opt2\| 1 is 1 or more}
    negative_current negative_current.svh {tt RANGE 1 in \S+: currents 12\.5 and -7\.5 mA must not be negative}
    loop_gain_one loop_gain_one.svh {tt RANGE 0 in \S+: the cascade is not finite}
} {
    test table-$name "the table $table stops the model" -body {
        lassign [run_top table_$name [file join $cases $table] tt {+RANGE=1}] status output
        list $status [regexp "FATAL: \[^\n\]*invar_dband: $message" $output] [matching $output {^model_}]
    } -result {1 1 0}
}

test table-one_range-1 {a table with one range of a corner serves that range} -body {
    top_figures one_range_1 [file join $cases one_range.svh] tt 1
} -match micro_db -result {18.860566477 4.842998393 -7.407370122 -10.969100130 20.0}

test table-one_range-0 {the range missing from a table reads NaN with an error} -body {
    lassign [run_top one_range_0 [file join $cases one_range.svh] tt {+RANGE=0}] status output
    list $status [regexp {ERROR: [^\n]*model_top\.dut: no figures for corner 'tt' at RANGE 0 in \S+one_range\.svh, so every output is NaN} $output] \
        [regexp {FATAL: [^\n]*model_top: model_s21_db is NaN} $output] [matching $output {^model_}]
} -result {1 1 1 0}

test table-short_line {a line with a field lost fails to compile} -body {
    lassign [run_top table_short [file join $cases short_line.svh] tt {+RANGE=1}] status output
    list $status [regexp {short_line\.svh:\d+: error: too few arguments for `INVAR_DBAND_FIGURES} $output]
} -result {1 1}

test table-garbled_number {a garbled number fails to compile} -body {
    lassign [run_top table_garbled [file join $cases garbled_number.svh] tt {+RANGE=1}] status output
    list [expr {$status != 0}] [regexp {garbled_number\.svh:\d+: syntax error} $output]
} -result {1 1}

test table-missing {a missing table fails to compile} -body {
    lassign [run_top table_missing [file join $scratch no_such_table.svh] tt {+RANGE=1}] status output
    list [expr {$status != 0}] [regexp {no_such_table\.svh} $output]
} -result {1 1}

# Lint
test lint-1 {verilator -Wall accepts the model} -body {
    lassign [run verilator [list --lint-only --timing -Wall -I[file join $root model] -I$cases \
        {-DINVAR_DBAND_FIGURES_FILE="known_answers.svh"} {*}$model_sources]] status output
    list $status [matching $output {%(Warning|Error)}]
} -result {0 0}

test lint-2 {verilator -Wall accepts the model top} -body {
    lassign [run verilator [list --lint-only --timing -Wall -I[file join $root model] -I$cases \
        {-DINVAR_DBAND_FIGURES_FILE="known_answers.svh"} {-DINVAR_DBAND_CORNER="tt"} \
        {*}$model_sources $top]] status output
    list $status [matching $output {%(Warning|Error)}]
} -result {0 0}

cleanupTests
file delete -force $scratch
