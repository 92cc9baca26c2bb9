# Datasheet curve tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools plot_datasheet.tcl]
set cases [file join $here cases datasheet]
source $tool

# Work in a fresh folder under the system's temporary directory
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# Compare numbers within 1e-6, relative above 1
proc within {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($have - $want) > 1e-6 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
customMatch near within

# Build a run folder from the cases
# Every corner gets the same Touchstone file, noise sweep and three samples;
# the Lb sweep has one case.
proc make_run {name} {
    set run [file join $::scratch $name]
    file delete -force $run
    foreach corner $::datasheet::corners {
        foreach hg {0 1} {
            set folder [file join $run spec sp ${corner}_hg_$hg]
            file mkdir $folder
            file copy [file join $::cases sp.s2p] [file join $folder sp.s2p]
        }
        foreach sample {1 2 3} {
            set folder [file join $run spec sp ${corner}_hg_1_sample_$sample]
            file mkdir $folder
            file copy [file join $::cases sample_$sample.log] [file join $folder post.log]
        }
        set folder [file join $run spec noise ${corner}_hg_1]
        file mkdir $folder
        file copy [file join $::cases nf_sweep.txt] [file join $folder nf_sweep.txt]
    }
    set folder [file join $run spec lb_sweep tt_hg_1]
    file mkdir $folder
    file copy [file join $::cases lb_sweep_post.log] [file join $folder post.log]
    return $run
}

# Put a case file in place of one of the run's files
proc spoil {run relative case} {
    file copy -force [file join $::cases $case] [file join $run {*}[file split $relative]]
}

# Error message of a script, or "no error"
proc message_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Run the tool and collect its exit status, output and error lines
proc run_tool {arguments {path ""}} {
    set command [list [info nameofexecutable] $::tool {*}$arguments]
    if {$path ne ""} {
        set command [list env PATH=$path {*}$command]
    }
    set status [catch {exec {*}$command 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

proc images {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder *.png] {file tail $path}]
}

# Width and height from a PNG's header
proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 1 3] ne "PNG" || [binary scan $header @16II width height] != 2} {
        return "not a PNG"
    }
    list $width $height
}

puts "running tools/plot_datasheet.tcl on the cases in $cases"

# Mean and standard deviation
test mean-1 {mean and sigma over n - 1 of a known set} -body {
    datasheet::mean_sigma {20.1 19.8 20.4}
} -match near -result {20.1 0.3}

test mean-2 {the order of the values does not matter} -body {
    datasheet::mean_sigma {20.4 20.1 19.8}
} -match near -result {20.1 0.3}

test mean-3 {sigma of 1 to 5 is the square root of 2.5} -body {
    datasheet::mean_sigma {5 4 3 2 1}
} -match near -result [list 3.0 [expr {sqrt(2.5)}]]

test mean-4 {one value has no sigma} -body {
    message_of {datasheet::mean_sigma {20.1}}
} -result "a standard deviation needs at least 2 values, not 1"

# Histogram
test histogram-1 {counts in 0.1 bins with an empty bin each side} -body {
    concat {*}[datasheet::histogram {0.15 -0.05 0.16 0.05} 0.1]
} -match near -result {-0.15 0 -0.05 1 0.05 1 0.15 2 0.25 0}

test histogram-2 {an empty bin between two values stays in} -body {
    concat {*}[datasheet::histogram {0.35 0.05} 0.1]
} -match near -result {-0.05 0 0.05 1 0.15 0 0.25 0 0.35 1 0.45 0}

# Figures of a post log
test figures-1 {a sample's figures and its notes} -body {
    set figures [datasheet::read_figures [file join $cases sample_2.log]]
    list [dict get $figures s21_db] [dict size $figures]
} -match near -result {19.8 3}

foreach {name case expected} {
    2 sample_unit.log {sample_unit.log:1: s21_db is not a finite number '20.1dB'}
    3 sample_stray_line.log {sample_stray_line.log:2: neither a figure nor a note}
    4 sample_empty.log {sample_empty.log: no figures}
    5 sample_twice.log {sample_twice.log:2: s21_db is given twice}
} {
    test figures-$name "a garbled post log fails: $case" -body {
        set message [message_of {datasheet::read_figures [file join $cases $case]}]
        expr {[string first $expected $message] >= 0 ? "found" : $message}
    } -result found
}

test figures-6 {a missing post log fails} -body {
    message_of {datasheet::read_figures [file join $cases no_such.log]}
} -match glob -result {*no_such.log: cannot open the file}

# Noise figure sweep
test sweep-1 {frequency and noise figure of each line} -body {
    concat {*}[datasheet::read_sweep [file join $cases nf_sweep.txt]]
} -match near -result {100e9 9.0 140e9 6.0 180e9 8.0}

foreach {name case expected} {
    2 nf_sweep_cut.txt {nf_sweep_cut.txt: the last line has no line end}
    3 nf_sweep_nan.txt {nf_sweep_nan.txt:3: not a finite number 'nan'}
    4 nf_sweep_header.txt {nf_sweep_header.txt:1: the header is not}
    5 nf_sweep_falling.txt {nf_sweep_falling.txt:4: frequency 1.40000000e+11 does not rise}
    6 nf_sweep_three_columns.txt {nf_sweep_three_columns.txt:2: expected 2 numbers, found 3}
} {
    test sweep-$name "a garbled sweep fails: $case" -body {
        set message [message_of {datasheet::read_sweep [file join $cases $case]}]
        expr {[string first $expected $message] >= 0 ? "found" : $message}
    } -result found
}

# Touchstone rows
test rows-1 {S21, S11 and S22 in dB from 100 to 180 GHz, ports in place} -body {
    concat {*}[datasheet::touchstone_rows [file join $cases sp.s2p] 100e9 180e9 \
        {sparam::s21_db datasheet::s11_db datasheet::s22_db}]
} -match near -result [list 100 20 -20 [expr {20 * log10(0.5)}] 140 20 -20 [expr {20 * log10(0.5)}] \
    180 20 -20 [expr {20 * log10(0.5)}]]

test rows-2 {mu and mu-prime from sparam.tcl over 1 to 300 GHz} -body {
    set rows [datasheet::touchstone_rows [file join $cases sp.s2p] 1e9 300e9 {sparam::mu sparam::mu_prime}]
    list [llength $rows] {*}[lrange [lindex $rows 2] 1 end]
} -match near -result [list 5 [expr {0.99 / 0.506}] [expr {0.75 / 0.09}]]

test rows-3 {a file short of the band fails} -body {
    message_of {datasheet::touchstone_rows [file join $cases sp_narrow.s2p] 100e9 180e9 {sparam::s21_db}}
} -match glob -result {*sp_narrow.s2p: the data runs from 1 to 170 GHz, not over 100 to 180 GHz}

# Whole run
test run-1 {a whole run gives each corner's mean and sigma} -body {
    set data [datasheet::read_run [make_run whole]]
    concat {*}[lmap corner $datasheet::corners {
        list [dict get $data samples $corner mean] [dict get $data samples $corner sigma]
    }]
} -match near -result [concat {*}[lrepeat 5 {20.1 0.3}]]

test run-2 {a run without one corner's S-parameters fails} -body {
    set run [make_run no_corner]
    file delete -force [file join $run spec sp slow_hot_hg_1]
    message_of {datasheet::read_run $run}
} -match glob -result {*spec/sp/slow_hot_hg_1: no such case folder}

test run-3 {a run without one corner's low-power range fails} -body {
    set run [make_run no_range]
    file delete -force [file join $run spec sp fast_hot_hg_0]
    message_of {datasheet::read_run $run}
} -match glob -result {*spec/sp/fast_hot_hg_0: no such case folder}

test run-4 {a run without one corner's noise sweep fails} -body {
    set run [make_run no_noise]
    file delete [file join $run spec noise fast_cold_hg_1 nf_sweep.txt]
    message_of {datasheet::read_run $run}
} -match glob -result {*spec/noise/fast_cold_hg_1/nf_sweep.txt: missing or unreadable}

test run-5 {a gap in the samples fails} -body {
    set run [make_run gap]
    file delete -force [file join $run spec sp tt_hg_1_sample_2]
    message_of {datasheet::read_run $run}
} -match glob -result {*spec/sp/tt_hg_1_sample_2: missing, the samples run to 3}

test run-6 {a corner without samples fails} -body {
    set run [make_run no_samples]
    foreach sample {1 2 3} {
        file delete -force [file join $run spec sp slow_cold_hg_1_sample_$sample]
    }
    message_of {datasheet::read_run $run}
} -match glob -result {*spec/sp/slow_cold_hg_1_sample_*: 0 mismatch samples, at least 2 are needed}

test run-7 {a garbled sample's post log fails} -body {
    set run [make_run garbled]
    spoil $run spec/sp/fast_hot_hg_1_sample_3/post.log sample_stray_line.log
    message_of {datasheet::read_run $run}
} -match glob -result {*spec/sp/fast_hot_hg_1_sample_3/post.log:2: neither a figure nor a note*}

test run-8 {a sample without S21 fails} -body {
    set run [make_run no_s21]
    spoil $run spec/sp/tt_hg_1_sample_1/post.log sample_no_s21.log
    message_of {datasheet::read_run $run}
} -match glob -result {*spec/sp/tt_hg_1_sample_1/post.log: no figure s21_db}

test run-9 {a noise sweep short of 180 GHz fails} -body {
    set run [make_run narrow]
    spoil $run spec/noise/slow_hot_hg_1/nf_sweep.txt nf_sweep_narrow.txt
    message_of {datasheet::read_run $run}
} -match glob -result {*nf_sweep.txt: the data runs from 100 to 170 GHz, not over 100 to 180 GHz}

test run-10 {a run without an Lb sweep fails} -body {
    set run [make_run no_lb]
    file delete -force [file join $run spec lb_sweep]
    message_of {datasheet::read_run $run}
} -match glob -result {*spec/lb_sweep: no Lb sweep cases}

# Command line
test tool-1 {a missing input fails with its name and writes no image} -body {
    set run [make_run tool_missing]
    file delete -force [file join $run spec sp tt_hg_0]
    set out [file join $scratch tool_missing_out]
    lassign [run_tool [list --label "test run" $run $out]] status output
    list $status [string match "*spec/sp/tt_hg_0: no such case folder*" $output] [images $out]
} -result {1 1 {}}

test tool-4 {without a GDS or a picture of the core the tool fails and writes no image} -body {
    set out [file join $scratch tool_no_core_out]
    lassign [run_tool [list --label "test run" [make_run tool_no_core] $out]] status output
    list $status [lindex [split $output \n] end] [images $out]
} -result {1 {plot_datasheet.tcl: no GDS given to render the core, and no picture to copy; run make layout first} {}}

test tool-2 {without gnuplot the tool fails and says so} -body {
    set run [make_run tool_no_gnuplot]
    set out [file join $scratch tool_no_gnuplot_out]
    set empty [file join $scratch empty_path]
    file mkdir $empty
    set picture [file join $cases core_picture.png]
    lassign [run_tool [list --label "test run" --picture $picture $run $out] $empty] status output
    list $status [lindex [split $output \n] end] [images $out]
} -result {1 {plot_datasheet.tcl: gnuplot is not on the PATH} {}}

test tool-3 {a label is needed} -body {
    lassign [run_tool [list [make_run tool_label] [file join $scratch tool_label_out]]] status output
    list $status $output
} -result [list 2 $datasheet::usage]

# Plots
# These need gnuplot, and fail without it.
test plots-1 {a whole run gives six images of 640 pixels across} -body {
    set out [file join $scratch plots_out]
    set picture [file join $cases core_picture.png]
    lassign [run_tool [list --label "test run" --picture $picture [make_run plots] $out]] status output
    if {$status != 0} {
        return "exit $status: $output"
    }
    lmap name [images $out] {list $name [lindex [png_size [file join $out $name]] 0]}
} -result {{core_layout.png 64} {lb_sweep.png 640} {noise_figure.png 640} {s21_mismatch.png 640}\
    {s_params.png 640} {stability.png 640}}

file delete -force $scratch
cleanupTests
