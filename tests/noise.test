# Noise bench known-answer tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set bench [file join $root benches noise.sp]
set tool [file join $root tools noise_shares.tcl]
set cases [file join $here cases]
set pads [file join $cases noise_pads.sp]

# Work in a fresh folder under the system's temporary directory
# An empty start-up file there keeps a user's .spiceinit out of these runs.
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
set channel [open [file join $scratch .spiceinit] w]
puts $channel "* no start-up commands"
close $channel
set env(SPICE_USERINIT_DIR) $scratch

# Copy the bench around a pad
# The copy keeps every line of the bench but two: the macro's include gives way
# to the pads, and the macro's instance becomes the pad. Each pattern in drop
# removes the lines it matches, and must match at least one. Beside the pad
# stand a noiseless draw of bias milliamperes from VCC and vce volts across
# each CE unit's probe nodes, for the bench's operating-point check.
proc pad_deck {pad {drop {}} {bias {15 0.9}}} {
    set channel [open $::bench]
    set lines [split [read $channel] \n]
    close $channel
    set include_at [lsearch -all -regexp $lines {^\.include\s+spice/invar_dband\.sp\s*$}]
    set instance_at [lsearch -all -regexp $lines {^xdut\s.*\sinvar_dband\s*$}]
    if {[llength $include_at] != 1 || [llength $instance_at] != 1} {
        return -code error "the bench has no single include and instance of the macro"
    }
    lset lines $include_at ".include $::pads"
    lassign $bias milliamps vce
    set stand_in [list "xdut rfin rfout 0 $pad" \
        "rbias vcc 0 [expr {2.0 / ($milliamps * 1e-3) - 0.5}] noisy=0"]
    foreach stage {xdut.xinput.xcore1 xdut.xoutput.xcore2} number {1 2} {
        foreach unit {1 2 3 4} {
            lappend stand_in "vcollector${number}_$unit $stage.m$unit 0 dc $vce" \
                "vemitter${number}_$unit $stage.e$unit 0 dc 0"
        }
    }
    lset lines $instance_at [join $stand_in \n]
    foreach pattern $drop {
        set kept [lsearch -all -inline -not -regexp $lines $pattern]
        if {[llength $kept] == [llength $lines]} {
            return -code error "no bench line matches $pattern"
        }
        set lines $kept
    }
    set model_free [list {.param vdd=2.0 hg=1 lb_scale=1} {.temp 27}]
    join [list [lindex $lines 0] {*}$model_free {*}[lrange $lines 1 end]] \n
}

# Run a deck from the scratch folder and return its figures
# A missing ngspice, a non-zero exit or an error line fails the run.
proc run_deck {text} {
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not on the PATH"
    }
    set path [file join $::scratch noise_case.sp]
    file delete [file join $::scratch noise_parts.txt]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set previous [pwd]
    cd $::scratch
    set status [catch {exec ngspice -b $path 2>@1} output options]
    cd $previous
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        return -code error "ngspice exited with [lindex [dict get $options -errorcode] 2]: $output"
    }
    if {$status} {
        return -code error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*Error} $line]} {
            return -code error "ngspice reported an error: $line"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Look up one figure, failing when it is missing or not a number
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        return -code error "ngspice printed no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value] || [catch {expr {$value + 0.0}}]} {
        return -code error "figure $name is not a number: $value"
    }
    return $value
}

# Run the share script on a file, as the bench's post does
# A non-zero exit fails with the script's words; a line that is neither a
# note nor a figure fails too.
proc run_shares {path} {
    set status [catch {exec [info nameofexecutable] $::tool $path 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\nchild process exited abnormally$} $output {} output
        return -code error "noise_shares.tcl exited with [lindex [dict get $options -errorcode] 2]: $output"
    }
    if {$status} {
        return -code error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^note: } $line]} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return -code error "noise_shares.tcl printed '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Copy a file less the lines that match a pattern, which must match one
proc drop_lines {from to pattern} {
    set channel [open $from]
    set lines [split [read $channel] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines $pattern]
    if {[llength $lines] - [llength $kept] != 1} {
        return -code error "$from: not one line matches $pattern"
    }
    set channel [open $to w]
    puts -nonewline $channel [join $kept \n]
    close $channel
}

# Noise figure and shares of a pi pad, by nodal analysis
# Each arm's noise current 4kT/R reaches the output through the transfer
# impedance from its nodes. Boltzmann's constant cancels in every ratio.
proc pad_answer {shunt series kelvin} {
    set source [expr {1 / 50.0}]
    set load [expr {1 / 50.0}]
    set g_shunt [expr {1.0 / $shunt}]
    set g_series [expr {1.0 / $series}]
    set y_in [expr {$source + $g_shunt + $g_series}]
    set y_out [expr {$g_series + $g_shunt + $load}]
    set determinant [expr {$y_in * $y_out - $g_series ** 2}]
    set z_across [expr {$g_series / $determinant}]
    set z_out [expr {$y_in / $determinant}]
    set parts [dict create \
        source [expr {290.0 * $source * $z_across ** 2}] \
        input [expr {$kelvin * $g_shunt * $z_across ** 2}] \
        stage1 [expr {$kelvin * $g_series * ($z_across - $z_out) ** 2}] \
        stage2 [expr {$kelvin * $g_shunt * $z_out ** 2}]]
    set total [tcl::mathop::+ {*}[dict values $parts]]
    set answer [dict create nf_db [expr {10 * log10($total / [dict get $parts source])}]]
    foreach name {stage1 stage2 input source} {
        dict set answer nf_share_${name}_pct [expr {100 * [dict get $parts $name] / $total}]
    }
    dict set answer nf_share_other_pct 0.0
    return $answer
}

# Compare figures with expected values within a tolerance
proc near {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || [catch {expr {abs($have - $want) <= $tolerance}} close]
                || !$close} {
            return 0
        }
    }
    return 1
}
customMatch centi_db {near 0.02}
customMatch milli_db {near 0.001}
customMatch hundredth_point {near 0.01}

set shares {nf_share_stage1_pct nf_share_stage2_pct nf_share_input_pct nf_share_source_pct
    nf_share_other_pct}

# Run the bench on both pads
set runs [dict create]
foreach {pad shunt series kelvin} {noise_pad_3db 292.4 17.61 290.0 noise_pad_6db 150.5 37.35 358.0} {
    puts "running the noise bench on $pad"
    flush stdout
    set parts [file join $scratch ${pad}_parts.txt]
    if {[catch {run_deck [pad_deck $pad]} figures]} {
        set figures [dict create error $figures]
        set shares_found [dict create error "the bench failed: [dict get $figures error]"]
    } else {
        # Keep the run's vectors for the share script
        file copy -force [file join $scratch noise_parts.txt] $parts
        if {[catch {run_shares $parts} shares_found]} {
            set shares_found [dict create error $shares_found]
        }
    }
    dict set runs $pad figures $figures
    dict set runs $pad shares $shares_found
    dict set runs $pad parts $parts
    dict set runs $pad answer [pad_answer $shunt $series $kelvin]
}

# Read a figure of a pad's run, or the run's own error
proc pad_figure {pad name} {
    set figures [dict get $::runs $pad figures]
    if {[dict exists $figures error]} {
        return -code error [dict get $figures error]
    }
    figure $figures $name
}

# Read a share of a pad's run, or the share script's error
proc pad_share {pad name} {
    set figures [dict get $::runs $pad shares]
    if {[dict exists $figures error]} {
        return -code error [dict get $figures error]
    }
    if {![dict exists $figures $name]} {
        return -code error "noise_shares.tcl printed no figure $name"
    }
    figure $figures $name
}

test noise-1.1 {a matched 3 dB pad at 290 K reads 3.0 dB} -body {
    pad_figure noise_pad_3db nf_db
} -match centi_db -result 3.0

test noise-1.2 {the 3 dB pad reads its nodal noise figure} -body {
    pad_figure noise_pad_3db nf_db
} -match milli_db -result [dict get $runs noise_pad_3db answer nf_db]

test noise-1.3 {the 3 dB pad's shares follow its arms} -body {
    lmap name $shares {pad_share noise_pad_3db $name}
} -match hundredth_point -result [lmap name $shares {dict get $runs noise_pad_3db answer $name}]

test noise-2.1 {a matched 6 dB pad at 358 K reads 6.70 dB} -body {
    pad_figure noise_pad_6db nf_db
} -match centi_db -result [expr {10 * log10(1 + (10 ** 0.6 - 1) * 358.0 / 290.0)}]

test noise-2.2 {the 6 dB pad reads its nodal noise figure} -body {
    pad_figure noise_pad_6db nf_db
} -match milli_db -result [dict get $runs noise_pad_6db answer nf_db]

test noise-2.3 {the 6 dB pad's shares follow its arms} -body {
    lmap name $shares {pad_share noise_pad_6db $name}
} -match hundredth_point -result [lmap name $shares {dict get $runs noise_pad_6db answer $name}]

# Garbled benches
# Each must end in an error, never in a figure read as zero.
puts "running the noise bench garbled"
flush stdout

test noise-3.1 {a bench without its nf_db line gives no figure} -body {
    figure [run_deck [pad_deck noise_pad_3db [list {^echo "nf_db = }]]] nf_db
} -returnCodes error -result {ngspice printed no figure nf_db}

test noise-3.2 {a bench without its input source fails} -body {
    figure [run_deck [pad_deck noise_pad_3db [list {^vsource }]]] nf_db
} -returnCodes error -match glob -result {ngspice exited with 1: *.noise made no noise plot*}

test noise-3.3 {a deck with an unknown subcircuit fails} -body {
    figure [run_deck [pad_deck noise_pad_missing]] nf_db
} -returnCodes error -match glob -result {ngspice exited with 1: *unknown subckt*}

test noise-3.4 {a source resistor away from 290 K fails} -body {
    figure [run_deck [pad_deck noise_pad_3db [list {^alter rsource }]]] nf_db
} -returnCodes error -match glob -result {ngspice exited with 1: *not at 290 K*}

test noise-3.5 {a device left out of the 3 dB pad's vectors fails the shares} -body {
    set path [file join $scratch noise_pad_3db_less_one.txt]
    drop_lines [dict get $runs noise_pad_3db parts] $path {^onoise_r\.xdut\.xoutput\.xcore2\.rarm = }
    run_shares $path
} -returnCodes error -match glob -result {noise_shares.tcl exited with 1: *the 9 device totals do not sum to the output noise*}

test noise-3.6 {a supply current under the window stops the bench before its figures} -body {
    figure [run_deck [pad_deck noise_pad_3db {} {5 0.9}]] nf_db
} -returnCodes error -match glob -result {ngspice exited with 1: *error: the supply draws 5 mA, outside 14 to 24 mA*}

test noise-3.7 {a CE over the window stops the bench and is named} -body {
    figure [run_deck [pad_deck noise_pad_3db {} {15 1.35}]] nf_db
} -returnCodes error -match glob -result {ngspice exited with 1: *error: CE unit 1 of xdut.xinput.xcore1 sits at 1.35 V, outside 0.5 to 1.3 V*}

test noise-4.1 {a missing ngspice fails the run} -setup {
    set saved_path $env(PATH)
    set env(PATH) $scratch
    unset -nocomplain ::auto_execs(ngspice)
} -body {
    run_deck [pad_deck noise_pad_3db]
} -cleanup {
    set env(PATH) $saved_path
    unset -nocomplain ::auto_execs(ngspice)
} -returnCodes error -result {ngspice is not on the PATH}

# Write a synthetic noise_parts.txt of 3203 devices
# Each group's power is split evenly over its devices: stage 1 holds 45 %,
# stage 2 25 %, the input 10 %, the source 15 % and the rest 5 % of 1e-16
# V^2/Hz, and onoise_spectrum is its root times scale. Names and parts follow
# ngspice's: HBTs (q, _ib and _ic), OSDI resistors (n, parts with spaces),
# PSP devices (n, two parts both named _flicker) and plain resistors (r,
# _thermal and _1overf). Lines come sorted, as print all writes them. The
# device named in skip loses its total and keeps its parts.
proc write_synthetic {path {scale 1.0} {skip {}}} {
    set power 1e-16
    set groups {
        stage1 0.45 {{hbt q.xdut.xinput.xcore1.xarray.xce%d.qnpn13g2 1000} {psp n.xdut.xinput.xdac1.xfixed_%d.nsg13_hv_pmos 200}}
        stage2 0.25 {{osdi n.xdut.xoutput.xcore2.xr%d.nr1 800} {psp n.xdut.xoutput.xdac2.xswitched_%d.nsg13_hv_pmos 200}}
        input 0.10 {{plain r.xdut.xinput.xin.xstub.x%d.r1 400}}
        source 0.15 {{plain rsource 1}}
        other 0.05 {{plain r.xdut.xinput.xload1.x%d.r0 600} {plain rwire 1}}
    }
    set lines [list {frequency = 1.400000000000000e+11} {nf_db = 8.239087409443189e+00}]
    lappend lines [format "onoise_spectrum = %.15e" [expr {$scale * sqrt($power)}]]
    lappend lines {onoise_rcomp1 = 0.000000000000000e+00} {onoise_rcomp1_thermal = 0.000000000000000e+00}
    foreach {group share kinds} $groups {
        set count 0
        foreach kind $kinds {
            incr count [lindex $kind 2]
        }
        set value [expr {sqrt($share * $power / $count)}]
        foreach kind $kinds {
            lassign $kind style pattern number
            for {set index 1} {$index <= $number} {incr index} {
                set device onoise_[format $pattern $index]
                if {$device ne $skip} {
                    lappend lines [format "%s = %.15e" $device $value]
                }
                switch -- $style {
                    hbt {
                        set parts [list _ib [expr {0.6 * $value}] _ic [expr {0.8 * $value}]]
                    }
                    osdi {
                        set parts [list "_body 1/f noise" 0.0 "_body thermal noise" $value \
                            "_end 1 resistance thermal noise" 0.0]
                    }
                    psp {
                        set parts [list _flicker 0.0 _flicker $value]
                    }
                    plain {
                        set parts [list _1overf 0.0 _thermal $value]
                    }
                }
                foreach {part part_value} $parts {
                    lappend lines [format "%s%s = %.15e" $device $part $part_value]
                }
            }
        }
    }
    set channel [open $path w]
    puts $channel [join [lsort $lines] \n]
    close $channel
}

customMatch micro_point {near 1e-6}
source $tool
puts "running the share script on synthetic and written cases"
flush stdout

test noise-5.1 {a synthetic file of thousands of devices gives its shares} -body {
    set path [file join $scratch noise_synthetic.txt]
    write_synthetic $path
    set figures [run_shares $path]
    lmap name $shares {figure $figures $name}
} -match micro_point -result {45 25 10 15 5}

test noise-5.2 {every device total of the synthetic file is found} -body {
    set path [file join $scratch noise_synthetic.txt]
    write_synthetic $path
    dict get [noise_shares::shares $path] count
} -result 3203

test noise-5.3 {a synthetic file less one device total fails} -body {
    set path [file join $scratch noise_synthetic_less_one.txt]
    write_synthetic $path 1.0 onoise_n.xdut.xoutput.xcore2.xr17.nr1
    run_shares $path
} -returnCodes error -match glob -result {noise_shares.tcl exited with 1: *the 3202 device totals do not sum to the output noise (0.99975 of it)}

test noise-5.4 {an output noise 2e-6 high fails the sum check} -body {
    set path [file join $scratch noise_synthetic_high.txt]
    write_synthetic $path [expr {1 + 2e-6}]
    run_shares $path
} -returnCodes error -match glob -result {noise_shares.tcl exited with 1: *do not sum to the output noise*}

test noise-5.5 {an output noise 2e-6 low fails the sum check} -body {
    set path [file join $scratch noise_synthetic_low.txt]
    write_synthetic $path [expr {1 - 2e-6}]
    run_shares $path
} -returnCodes error -match glob -result {noise_shares.tcl exited with 1: *do not sum to the output noise*}

test noise-5.6 {an output noise 2e-7 high passes the sum check} -body {
    set path [file join $scratch noise_synthetic_close.txt]
    write_synthetic $path [expr {1 + 2e-7}]
    set figures [run_shares $path]
    lmap name $shares {figure $figures $name}
} -match micro_point -result {45 25 10 15 5}

test noise-6.1 {a small file gives its shares} -body {
    set figures [run_shares [file join $cases noise_parts_small.txt]]
    lmap name $shares {figure $figures $name}
} -match micro_point -result {50 28.125 3.125 12.5 6.25}

test noise-6.2 {a line without its equals sign fails} -body {
    run_shares [file join $cases noise_parts_no_equals.txt]
} -returnCodes error -match glob -result {noise_shares.tcl exited with 1: *line 11: not NAME = NUMBER}

test noise-6.3 {a value cut in its exponent fails} -body {
    run_shares [file join $cases noise_parts_cut_exponent.txt]
} -returnCodes error -match glob -result {noise_shares.tcl exited with 1: *line 14: '1.0000000000e-' is not a finite number}

test noise-6.4 {a nan value fails} -body {
    run_shares [file join $cases noise_parts_nan.txt]
} -returnCodes error -match glob -result {noise_shares.tcl exited with 1: *line 23: 'nan' is not a finite number}

test noise-6.5 {a file without onoise_spectrum fails} -body {
    run_shares [file join $cases noise_parts_no_spectrum.txt]
} -returnCodes error -match glob -result {noise_shares.tcl exited with 1: *has no onoise_spectrum}

test noise-6.6 {an empty file fails} -body {
    run_shares [file join $cases noise_parts_empty.txt]
} -returnCodes error -match glob -result {noise_shares.tcl exited with 1: *holds no vectors}

test noise-6.7 {a device total given twice fails} -body {
    run_shares [file join $cases noise_parts_total_twice.txt]
} -returnCodes error -match glob -result {noise_shares.tcl exited with 1: *gives onoise_rwire 2 times}

test noise-6.8 {a missing file fails} -body {
    run_shares [file join $scratch no_such_noise_parts.txt]
} -returnCodes error -match glob -result {noise_shares.tcl exited with 1: *cannot read*}

test noise-6.9 {no file named fails} -body {
    exec [info nameofexecutable] $tool
} -returnCodes error -match glob -result {usage: *}

test noise-6.10 {stage 1's devices under names the groups do not know fail} -body {
    set channel [open [file join $cases noise_parts_small.txt]]
    set text [string map {xdut.xinput.xcore1. xdut.xcore1. xdut.xinput.xdac1. xdut.xdac1.} [read $channel]]
    close $channel
    set path [file join $scratch noise_parts_old_names.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    run_shares $path
} -returnCodes error -match glob -result {noise_shares.tcl exited with 1: *no device falls in group stage1}

file delete -force $scratch
cleanupTests
