# Mismatch sigma interval tests

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
package require math::statistics

set here [file dirname [file normalize [info script]]]
set tool [file join [file dirname $here] tools sigma_interval.tcl]
set cases [file join $here cases]
source $tool

# Work in a fresh folder under the system's temporary directory
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# Round each number to three significant figures
proc three_figures {values} {
    lmap value $values {format %.3g $value}
}

# Find a chi-square quantile from tcllib's distribution by bisection
# This is the reference the Wilson-Hilferty approximation is held to.
proc exact_quantile {freedom probability} {
    set low 0.0
    set high [expr {10.0 * $freedom + 100.0}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[math::statistics::cdf-chisquare $freedom $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# Find the exact 95 % interval of a sigma of n samples
proc exact_interval {sigma samples} {
    set freedom [expr {$samples - 1}]
    list [expr {$sigma * sqrt($freedom / [exact_quantile $freedom 0.975])}] \
        [expr {$sigma * sqrt($freedom / [exact_quantile $freedom 0.025])}]
}

# Run the tool as a command
# Returns {exit_code stdout_and_stderr output_file_text}; the text is empty
# when no output file was written.
proc run_tool {arguments} {
    set output [file join $::scratch out.txt]
    file delete $output
    set code [catch {exec [info nameofexecutable] $::tool {*}$arguments $output 2>@1} log]
    set text ""
    if {[file exists $output]} {
        set channel [open $output]
        set text [read $channel]
        close $channel
    }
    list $code $log $text
}

# Take one corner's numbers from an output file
proc corner_line {text corner} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $corner} {
            return [lrange $line 1 4]
        }
    }
    return ""
}

# Hold numbers to a reference within a fraction
proc within {fraction expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($have - $want) > $fraction * abs($want)} {
            return 0
        }
    }
    return 1
}

set values [file join $cases sigma_values.csv]
set common {--row s21_sigma --samples 200 --corners fast_cold,slow_hot}

# Known answers
# A chi-square table gives 23.654 and 58.120 at 39 degrees of freedom, so
# the interval of a sigma of 40 samples is 0.819 to 1.28 times the sigma.
test table_40_samples {the interval of 40 samples to three figures of a table} -body {
    three_figures [sigma_interval::interval 1.0 40]
} -result {0.819 1.28}

test table_40_samples_scaled {a sigma of 0.35 within 0.1 % of the table's interval} -body {
    within 0.001 [list [expr {0.35 * sqrt(39 / 58.120)}] [expr {0.35 * sqrt(39 / 23.654)}]] \
        [sigma_interval::interval 0.35 40]
} -result 1

test wilson_hilferty_199 {the quantiles at 199 degrees of freedom hold their probabilities} -body {
    set upper [sigma_interval::chi_square_quantile 199 $sigma_interval::z]
    set lower [sigma_interval::chi_square_quantile 199 [expr {-$sigma_interval::z}]]
    list [expr {abs([math::statistics::cdf-chisquare 199 $upper] - 0.975) < 2e-4}] \
        [expr {abs([math::statistics::cdf-chisquare 199 $lower] - 0.025) < 2e-4}]
} -result {1 1}

test exact_200_samples {the interval of 200 samples within 0.1 % of the exact one} -body {
    within 0.001 [exact_interval 0.3 200] [sigma_interval::interval 0.3 200]
} -result 1

test interval_brackets {the interval lies about the sigma, lower first} -body {
    lassign [sigma_interval::interval 0.2 200] low high
    expr {$low < 0.2 && 0.2 < $high && $high - 0.2 > 0.2 - $low}
} -result 1

test too_few_samples {two samples are refused} -body {
    sigma_interval::interval 0.3 2
} -returnCodes error -match glob -result {at least 3 samples are needed*}

test zero_sigma_refused {a zero sigma is refused} -body {
    sigma_interval::interval 0 200
} -returnCodes error -match glob -result {sigma must be a positive number*}

# A run's values
test run_values {each corner's sigma and interval from a run's values} -body {
    lassign [run_tool [list {*}$common $values]] code log text
    list $code \
        [within 1e-4 [list 200 0.3551 {*}[exact_interval 0.3551 200]] [corner_line $text fast_cold]] \
        [within 1e-3 [list 200 0.1313 {*}[exact_interval 0.1313 200]] [corner_line $text slow_hot]]
} -result {0 1 1}

test run_values_reversed {the corners in the other order in the file} -body {
    lassign [run_tool [list {*}$common [file join $cases sigma_values_reversed.csv]]] code log text
    list $code [corner_line $text fast_cold] [corner_line $text slow_hot]
} -result [list 0 [list 200 0.3551 [format %.4f [lindex [sigma_interval::interval 0.35509734417005 200] 0]] \
    [format %.4f [lindex [sigma_interval::interval 0.35509734417005 200] 1]]] \
    [list 200 0.1313 [format %.4f [lindex [sigma_interval::interval 0.13133054515706694 200] 0]] \
    [format %.4f [lindex [sigma_interval::interval 0.13133054515706694 200] 1]]]]

test corners_in_asked_order {the output lists the corners in the order asked} -body {
    lassign [run_tool [list --row s21_sigma --samples 200 --corners slow_hot,fast_cold $values]] code log text
    set corners {}
    foreach line [split $text \n] {
        if {[lindex $line 0] in {fast_cold slow_hot}} {
            lappend corners [lindex $line 0] [lindex $line 2]
        }
    }
    list $code $corners
} -result {0 {slow_hot 0.1313 fast_cold 0.3551}}

test label_and_method {the output names its run and its approximation} -body {
    lassign [run_tool [list {*}$common --label "seed 7, commit abc1234" $values]] code log text
    list $code [string match "*# seed 7, commit abc1234*Wilson-Hilferty*" $text]
} -result {0 1}

# Inputs that must fail
# Each failure leaves no output, not even an older one.
proc refused {arguments} {
    set output [file join $::scratch out.txt]
    set channel [open $output w]
    puts $channel "older output"
    close $channel
    set code [catch {exec [info nameofexecutable] $::tool {*}$arguments $output 2>@1} log]
    list $code [file exists $output] [string match "*sigma_interval.tcl: *" $log]
}

test samples_not_asked {a run of 200 samples when 40 are asked} -body {
    refused [list --row s21_sigma --samples 40 --corners fast_cold,slow_hot $values]
} -result {1 0 1}

test missing_file {no values file} -body {
    refused [list {*}$common [file join $scratch none.csv]]
} -result {1 0 1}

test empty_file {an empty values file} -body {
    close [open [file join $scratch empty.csv] w]
    refused [list {*}$common [file join $scratch empty.csv]]
} -result {1 0 1}

foreach {name about} {
    sigma_no_header {no header line}
    sigma_truncated {the last line cut short}
    sigma_not_a_number {a sigma that is not a number}
    sigma_no_count {a where field without its sample count}
    sigma_zero {a zero sigma}
    sigma_second_case {a corner with two cases}
} {
    test $name $about -body {
        refused [list {*}$common [file join $cases $name.csv]]
    } -result {1 0 1}
}

test missing_corner {a corner that the run did not simulate} -body {
    refused [list --row s21_sigma --samples 200 --corners fast_cold,tt $values]
} -result {1 0 1}

test missing_row {a row that the run does not hold} -body {
    refused [list --row s11_sigma --samples 200 --corners fast_cold,slow_hot $values]
} -result {1 0 1}

test samples_not_a_count {a sample count that is not a number} -body {
    refused [list --row s21_sigma --samples many --corners fast_cold,slow_hot $values]
} -result {1 0 1}

test corner_twice {a corner asked twice} -body {
    refused [list --row s21_sigma --samples 200 --corners fast_cold,fast_cold $values]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
