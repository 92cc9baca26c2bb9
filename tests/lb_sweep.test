# Base inductance sweep tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools lb_sweep.tcl]
set cases [file join $here cases]
set four {--factors {0.8 1.0 1.2 1.6}}

# Work in a fresh folder under the system's temporary directory
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -tmpdir $scratch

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

# Known answers for S21 = 2, S12 = 0.1 and one port matched
# With the other reflection s, K = (1 - s^2 + 0.04) / 0.4 and
# MAG = 20 (K - sqrt(K^2 - 1)).
proc mag_db {s} {
    set k [expr {(1.0 - $s * $s + 0.04) / 0.4}]
    expr {10.0 * log10(20.0 * ($k - sqrt($k * $k - 1.0)))}
}

# Run the script on a folder and collect its output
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
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $error_path]
    set errors [string trimright [read $channel] \n]
    close $channel
    file delete $error_path
    list $status $output $errors
}

# Named figures of a folder, in the order asked
proc figures {folder options names} {
    lassign [run_tool [list {*}$options $folder]] status output errors
    if {$status != 0} {
        return -code error "exit $status: $errors"
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> figure value]} {
            dict set values $figure $value
        }
    }
    lmap figure $names {dict get $values $figure}
}

# Exit status, printed figures and the last error line of a failing run
proc failure {folder args} {
    lassign [run_tool [list {*}$args $folder]] status output errors
    set printed [llength [regexp -all -inline -line {^\S+ = } $output]]
    list $status $printed [lindex [split $errors \n] end]
}

# Copy of a case folder that a test may spoil
proc spare {name} {
    set copy [file join [tcltest::temporaryDirectory] $name]
    file delete -force $copy
    file copy [file join $::cases $name] $copy
    return $copy
}

set first [file join $cases lb_sweep_least_first]
set last [file join $cases lb_sweep_least_last]
set stable [file join $cases lb_sweep_stable]
set macro [file join $cases lb_sweep_macro.sp]
puts "running tools/lb_sweep.tcl on the cases in $cases"

# Figures of each Lb
test figures-1 {mu and mu-prime of each file, least mu at the first Lb} -body {
    figures $first $four {mu_min_0 mu_prime_min_0 mu_min_1 mu_prime_min_1
        mu_min_2 mu_prime_min_2 mu_min_3 mu_prime_min_3}
} -match near -result [list [expr {1 / 1.1}] 0.5 [expr {1 / 0.7}] 2.5 \
    2.5 [expr {1 / 0.7}] [expr {1 / 0.9}] 1.5]

test figures-2 {mu and mu-prime of each file, least mu at the last Lb} -body {
    figures $last $four {mu_min_0 mu_prime_min_0 mu_min_1 mu_prime_min_1
        mu_min_2 mu_prime_min_2 mu_min_3 mu_prime_min_3}
} -match near -result [list [expr {1 / 0.7}] 2.5 [expr {1 / 1.02}] 0.9 \
    [expr {1 / 0.6}] 3.0 [expr {1 / 1.15}] 0.25]

test figures-3 {MAG at 140 GHz belongs to its own file} -body {
    figures $first $four {mag_db_0 mag_db_1 mag_db_2 mag_db_3}
} -match near -result [list [mag_db 0.5] [mag_db 0.4] [mag_db 0.5] [mag_db 0.2]]

test figures-4 {Lb of each file and the nominal Lb in pH} -body {
    figures $first $four {lb_0_ph lb_1_ph lb_2_ph lb_3_ph lb_chosen_ph}
} -match near -result {1.84 2.3 2.76 3.68 2.3}

test figures-5 {every line is a figure or a note, in the order of the sweep} -body {
    lassign [run_tool [list {*}$four $first]] status output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z_0-9]+) = \S+$} $line -> name]} {
            lappend names $name
        } elseif {!([string match "note: *" $line] && ![string match "* = *" $line])} {
            lappend names odd:$line
        }
    }
    list $status $names
} -result {0 {mag_db_0 mu_min_0 mu_prime_min_0 lb_0_ph mag_db_1 mu_min_1 mu_prime_min_1 lb_1_ph mag_db_2 mu_min_2 mu_prime_min_2 lb_2_ph mag_db_3 mu_min_3 mu_prime_min_3 lb_3_ph lb_chosen_ph mu_at_1p2_min lb_limit_ph}}

# Margin at 1.2 times nominal
test margin-1 {the margin takes mu-prime where it lies below mu} -body {
    figures $first $four mu_at_1p2_min
} -match near -result [expr {1 / 0.7}]

test margin-2 {the margin takes mu where it lies below mu-prime} -body {
    figures $last $four mu_at_1p2_min
} -match near -result [expr {1 / 0.6}]

# Stability limit
test limit-1 {the limit is the first Lb when the least mu lies there} -body {
    figures $first $four lb_limit_ph
} -match near -result 1.84

test limit-2 {the limit is the smallest unstable Lb, not the one of least mu at the last} -body {
    figures $last $four lb_limit_ph
} -match near -result 2.3

test limit-3 {with no unstable Lb the limit is the largest, with a note} -body {
    lassign [run_tool [list --factors {1.0 1.2} $stable]] status output
    list $status [regexp -line {^lb_limit_ph = 2\.76$} $output] \
        [regexp -line {^note: .*largest swept Lb, 2\.76 pH$} $output]
} -result {0 1 1}

test limit-4 {an unstable sweep prints no such note} -body {
    lassign [run_tool [list {*}$four $first]] status output
    list $status [regexp {largest swept} $output]
} -result {0 0}

# Nominal Lb against the macro
test macro-1 {a nominal Lb equal to the macro's passes} -body {
    figures $first [list {*}$four --macro $macro] lb_chosen_ph
} -match near -result 2.3

test macro-2 {a plain value in the macro is read too} -body {
    figures $first [list {*}$four --macro $macro --inductor xlb3] lb_chosen_ph
} -match near -result 2.3

test macro-3 {a nominal Lb other than the macro's fails} -body {
    failure $first {*}$four --macro $macro --inductor xlb1
} -match glob -result {1 0 {*sweeps about 2.3 pH but * sets xlb1 to 2.1 pH}}

test macro-4 {an instance missing from the macro fails} -body {
    failure $first {*}$four --macro $macro --inductor xlb9
} -match glob -result {1 0 {*no instance xlb9}}

test macro-5 {an instance without l= fails} -body {
    failure $first {*}$four --macro $macro --inductor xlb4
} -match glob -result {1 0 {*xlb4 has no l=VALUE}}

test macro-6 {a stub length other than the macro's fails} -body {
    failure $first {*}$four --macro $macro --load xload1
} -match glob -result {1 0 {*stub is 212 um but * sets xload1 to 123 um}}

test macro-6a {a stub drawn in stretches is read as their sum} -body {
    figures $first [list {*}$four --macro $macro --load xload3a,xload3b] lb_chosen_ph
} -match near -result 2.3

test macro-6b {stretches that sum to another length fail} -body {
    failure $first {*}$four --macro $macro --load xload3a,xload1
} -match glob -result {1 0 {*stub is 212 um but * sets xload3a + xload1 to 323 um}}

test macro-7 {a missing macro fails} -body {
    failure $first {*}$four --macro [file join $cases no_such_macro.sp]
} -match glob -result {1 0 {*cannot open the file}}

test macro-8 {a drawn line's length converts to henry} -body {
    figures $first [list {*}$four --macro $macro --inductor xcore5 --parameter lb_len \
        --henry-per-unit 2.3e-13] lb_chosen_ph
} -match near -result 2.3

test macro-9 {a length that converts to another Lb fails} -body {
    failure $first {*}$four --macro $macro --inductor xcore5 --parameter lb_len \
        --henry-per-unit 2.1e-13
} -match glob -result {1 0 {*sweeps about 2.3 pH but * sets xcore5 to 2.1 pH}}

test macro-10 {a conversion that is not a positive number is refused} -body {
    lassign [run_tool [list {*}$four --henry-per-unit -1 $first]] status output errors
    list $status [string match "*--henry-per-unit needs a positive number*" $errors]
} -result {2 1}

# Missing and garbled input
test bad-1 {a missing Touchstone file fails and prints no figure} -setup {
    set folder [spare lb_sweep_least_first]
    file delete [file join $folder lb_2.s2p]
} -body {
    failure $folder {*}$four
} -cleanup {
    file delete -force $folder
} -match glob -result {1 0 {*lb_2.s2p: cannot open the file}}

test bad-2 {a missing last Touchstone file fails} -setup {
    set folder [spare lb_sweep_least_last]
    file delete [file join $folder lb_3.s2p]
} -body {
    failure $folder {*}$four
} -cleanup {
    file delete -force $folder
} -match glob -result {1 0 {*lb_3.s2p: cannot open the file}}

test bad-3 {a missing list of values fails} -setup {
    set folder [spare lb_sweep_least_first]
    file delete [file join $folder lb_values.txt]
} -body {
    failure $folder {*}$four
} -cleanup {
    file delete -force $folder
} -match glob -result {1 0 {*lb_values.txt: cannot open the file}}

test bad-4 {a missing folder fails} -body {
    failure [file join $cases no_such_folder] {*}$four
} -result {1 0 {*cannot open the file}} -match glob

test bad-5 {a sweep shorter than the factors fails} -body {
    failure $first
} -match glob -result {1 0 {*4 rows for the 11 factors*}}

test bad-6 {other factors than those asked fail} -body {
    failure $first --factors {0.8 1.0 1.2 2.0}
} -match glob -result {1 0 {*factors 0.8 1.0 1.2 1.6 differ from 0.8 1.0 1.2 2.0}}

test bad-7 {a skipped index fails} -setup {
    set folder [spare lb_sweep_least_first]
    set channel [open [file join $folder lb_values.txt] w]
    puts $channel "0 0.8 1.84E-12 2.3E-12 212\n2 1.0 2.3E-12 2.3E-12 212"
    close $channel
} -body {
    failure $folder {*}$four
} -cleanup {
    file delete -force $folder
} -match glob -result {1 0 {*lb_values.txt:2: index 2 where 1 was due}}

test bad-8 {a stub length that changes within the sweep fails} -setup {
    set folder [spare lb_sweep_least_first]
    set channel [open [file join $folder lb_values.txt] w]
    puts $channel "0 0.8 1.84E-12 2.3E-12 212\n1 1.0 2.3E-12 2.3E-12 212"
    puts $channel "2 1.2 2.76E-12 2.3E-12 212\n3 1.6 3.68E-12 2.3E-12 189"
    close $channel
} -body {
    failure $folder {*}$four
} -cleanup {
    file delete -force $folder
} -match glob -result {1 0 {*the nominal Lb or the stub length changes within the sweep}}

test bad-9 {a log line inside the list of values fails} -setup {
    set folder [spare lb_sweep_least_first]
    set channel [open [file join $folder lb_values.txt] a]
    puts $channel "Error: no such vector lb_swept"
    close $channel
} -body {
    failure $folder {*}$four
} -cleanup {
    file delete -force $folder
} -match glob -result {1 0 {*lb_values.txt:6: not a number 'Error:'}}

test bad-10 {a line without the stub length fails} -setup {
    set folder [spare lb_sweep_least_first]
    set channel [open [file join $folder lb_values.txt] a]
    puts $channel "4 2.0 4.6E-12 2.3E-12"
    close $channel
} -body {
    failure $folder {*}$four
} -cleanup {
    file delete -force $folder
} -match glob -result {1 0 {*lb_values.txt:6: expected index, factor, Lb, nominal Lb and stub length*}}

test bad-11 {a garbled Touchstone file fails} -setup {
    set folder [spare lb_sweep_least_last]
    set channel [open [file join $folder lb_1.s2p] a]
    puts $channel "Warning: singular matrix"
    close $channel
} -body {
    failure $folder {*}$four
} -cleanup {
    file delete -force $folder
} -match glob -result {1 0 {*lb_1.s2p:6: *}}

test bad-12 {factors without 1.2 are refused} -body {
    failure $first --factors {0.8 1.0 1.6}
} -match glob -result {2 0 {*leave out 1.2}}

test bad-13 {no folder is a usage error} -body {
    lassign [run_tool {}] status output errors
    list $status $output [string match usage:* $errors]
} -result {2 {} 1}

cleanupTests
file delete -force $scratch
