# Base inductance sweep plot tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools plot_lb_sweep.tcl]
set cases [file join $here cases lb_sweep_plot]

# Work in a fresh folder under the system's temporary directory
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# Stand in for gnuplot
# It keeps the script that it reads and touches the image that the script
# names, so the tests read the title without drawing.
set bin [file join $scratch bin]
file mkdir $bin
set capture [file join $scratch plot.gp]
set channel [open [file join $bin gnuplot] w]
puts $channel "#!/bin/sh\ncat > '$capture'\nsed -n \"s/^set output '\\(.*\\)'\$/\\1/p\" '$capture' | xargs touch"
close $channel
file attributes [file join $bin gnuplot] -permissions 0755

# Copy of the case runs that a test may spoil
proc spare {} {
    set copy [file join $::scratch runs]
    file delete -force $copy
    file copy $::cases $copy
    return $copy
}

# Run the tool with the stand-in first on the PATH
proc run_tool {arguments} {
    set saved $::env(PATH)
    set ::env(PATH) "$::bin:$saved"
    file delete $::capture
    set status 0
    if {[catch {exec [info nameofexecutable] $::tool {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set ::env(PATH) $saved
    list $status $output
}

# Exit status and last line of a run
proc last_line {arguments} {
    lassign [run_tool $arguments] status output
    list $status [lindex [split $output \n] end]
}

# Title that the tool sent to the plotter
proc title {} {
    set channel [open $::capture]
    set text [read $channel]
    close $channel
    regexp -line {^set multiplot layout 2,1 title "([^\\]*)} $text -> words
    return $words
}

set image [file join $scratch lb.png]
puts "running tools/plot_lb_sweep.tcl on the cases in $cases"

# Stage in the title
test stage-1 {the stage named on the command line is in the title} -body {
    lassign [run_tool [list --run test --stage "stage 1" [spare] $image]] status
    list $status [title]
} -result {0 {MAG and least mu against Lb, stage 1 alone, drawn leaves extracted}}

test stage-2 {without --stage the title names stage 2} -body {
    lassign [run_tool [list [spare] $image]] status
    list $status [title]
} -result {0 {MAG and least mu against Lb, stage 2 alone, drawn leaves extracted}}

test stage-3 {the options may come in either order} -body {
    lassign [run_tool [list --stage "stage 1" --run test [spare] $image]] status
    list $status [title]
} -result {0 {MAG and least mu against Lb, stage 1 alone, drawn leaves extracted}}

# Figures of each case
test table-1 {each case prints its MAG at the nominal Lb, its margin and its limit} -body {
    lassign [run_tool [list --stage "stage 1" [spare] $image]] status output
    list $status [lmap line [split $output \n] {
        if {![regexp {^(fast_cold|slow_hot)\s} $line]} continue
        regexp -all -inline {\S+} $line
    }]
} -result {0 {{fast_cold 1 16.75 0.2000 4.1} {slow_hot 0 6.00 1.0500 6.2}}}

test table-2 {the data file holds the lesser of mu and mu-prime for each Lb} -body {
    set runs [spare]
    run_tool [list $runs $image]
    set channel [open [file join $runs lb_sweep.dat]]
    set rows [lmap line [split [read $channel] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set line
    }]
    close $channel
    set rows
} -result {{4.1 15.5 0.6} {5.1 16.75 0.8} {6.2 17.25 0.2} {4.1 5.5 1.03} {5.1 6.0 1.04} {6.2 6.5 1.05}}

# Missing and garbled input
test bad-1 {--stage without a folder and image is a usage error} -body {
    lassign [run_tool [list --stage "stage 1" [spare]]] status output
    list $status [string match usage:* $output]
} -result {2 1}

test bad-2 {an empty stage name is refused} -body {
    lassign [run_tool [list --stage "" [spare] $image]] status output
    list $status [string match usage:* $output]
} -result {2 1}

test bad-3 {a run without a figure fails} -setup {
    set runs [spare]
    set path [file join $runs slow_hot_hg_0.0 post.log]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^mu_at_1p2_min = .*\n} $text {}]
    close $channel
} -body {
    last_line [list $runs $image]
} -match glob -result {1 {*no figure mu_at_1p2_min}}

test bad-4 {runs that sweep different nominal Lb values fail} -setup {
    set runs [spare]
    set path [file join $runs slow_hot_hg_0.0 post.log]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map {"lb_chosen_ph = 5.1" "lb_chosen_ph = 6.2"} $text]
    close $channel
} -body {
    last_line [list $runs $image]
} -match glob -result {1 {*different nominal Lb values}}

test bad-5 {a figure of nan fails} -setup {
    set runs [spare]
    set channel [open [file join $runs fast_cold_hg_1.0 post.log] a]
    puts $channel "mag_db_3 = nan"
    close $channel
} -body {
    last_line [list $runs $image]
} -match glob -result {1 {*mag_db_3 is not a number 'nan'}}

test bad-6 {a figure that is not a number fails} -setup {
    set runs [spare]
    set channel [open [file join $runs slow_hot_hg_0.0 post.log] a]
    puts $channel "mu_min_1 = 1.0.4"
    close $channel
} -body {
    last_line [list $runs $image]
} -match glob -result {1 {*mu_min_1 is not a number '1.0.4'}}

test bad-7 {an empty runs folder fails} -setup {
    set runs [file join $scratch empty]
    file mkdir $runs
} -body {
    last_line [list $runs $image]
} -match glob -result {1 {*no runs in*}}

cleanupTests
file delete -force $scratch
