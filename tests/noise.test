# Noise bench known-answer tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set bench [file join $root benches noise.sp]
set pads [file join $here cases noise_pads.sp]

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
# removes the lines it matches, and must match at least one.
proc pad_deck {pad {drop {}}} {
    set channel [open $::bench]
    set lines [split [read $channel] \n]
    close $channel
    set include_at [lsearch -all -regexp $lines {^\.include\s+spice/invar_dband\.sp\s*$}]
    set instance_at [lsearch -all -regexp $lines {^xdut\s.*\sinvar_dband\s*$}]
    if {[llength $include_at] != 1 || [llength $instance_at] != 1} {
        return -code error "the bench has no single include and instance of the macro"
    }
    lset lines $include_at ".include $::pads"
    lset lines $instance_at "xdut rfin rfout 0 $pad"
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
    if {[catch {run_deck [pad_deck $pad]} figures]} {
        set figures [dict create error $figures]
    }
    dict set runs $pad figures $figures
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

test noise-1.1 {a matched 3 dB pad at 290 K reads 3.0 dB} -body {
    pad_figure noise_pad_3db nf_db
} -match centi_db -result 3.0

test noise-1.2 {the 3 dB pad reads its nodal noise figure} -body {
    pad_figure noise_pad_3db nf_db
} -match milli_db -result [dict get $runs noise_pad_3db answer nf_db]

test noise-1.3 {the 3 dB pad's shares follow its arms} -body {
    lmap name $shares {pad_figure noise_pad_3db $name}
} -match hundredth_point -result [lmap name $shares {dict get $runs noise_pad_3db answer $name}]

test noise-2.1 {a matched 6 dB pad at 358 K reads 6.70 dB} -body {
    pad_figure noise_pad_6db nf_db
} -match centi_db -result [expr {10 * log10(1 + (10 ** 0.6 - 1) * 358.0 / 290.0)}]

test noise-2.2 {the 6 dB pad reads its nodal noise figure} -body {
    pad_figure noise_pad_6db nf_db
} -match milli_db -result [dict get $runs noise_pad_6db answer nf_db]

test noise-2.3 {the 6 dB pad's shares follow its arms} -body {
    lmap name $shares {pad_figure noise_pad_6db $name}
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

test noise-3.5 {a device left out of the shares fails} -body {
    set deck [pad_deck noise_pad_3db]
    set deck [string map {{let total = total + power} {let total = total + 0.5*power}} $deck]
    figure [run_deck $deck] nf_db
} -returnCodes error -match glob -result {ngspice exited with 1: *do not sum to the output noise*}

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

file delete -force $scratch
cleanupTests
