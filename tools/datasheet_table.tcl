# Datasheet results table from a sign-off run
#
# Usage: tclsh tools/datasheet_table.tcl SPEC_FOLDER

set usage "usage: tclsh datasheet_table.tcl SPEC_FOLDER"
set corners {tt slow_cold slow_hot fast_cold fast_hot}

proc fail {message} {
    puts stderr "datasheet_table.tcl: $message"
    exit 1
}

# One figure printed as "name = number" in a run's log
proc figure {path name} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open the file"
    }
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        fail "$path: expected one $name, found [llength $found]"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        fail "$path: $name is not a number '$value'"
    }
    return $value
}

if {[llength $argv] != 1} {
    puts stderr $usage
    exit 2
}
set spec [lindex $argv 0]

# Print one row for each corner and range
puts "| Corner | RANGE | S21 (dB) | NF (dB) | S11 (dB) | S22 (dB) | in-band mu | in-band mu-prime | Power (mW) | Model S21 error (dB) |"
puts "|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    foreach range {1 0} {
        set sp [file join $spec sp ${corner}_hg_$range post.log]
        set model [file join $spec model ${corner}_hg_$range command.log]
        set power [file join $spec power ${corner}_hg_$range run.log]
        # Take the noise figure from the noise bench where it ran
        # The noise bench runs in the high-gain range alone; in the low-power
        # range the model bench's .noise of the whole macro stands in.
        if {$range == 1} {
            set nf [figure [file join $spec noise ${corner}_hg_1 run.log] nf_db]
        } else {
            set nf [figure $model macro_nf_db]
        }
        set cells [list $corner [expr {$range ? "1 (high gain)" : "0 (low power)"}]]
        foreach value [list [figure $sp s21_db] $nf [figure $sp s11_db] [figure $sp s22_db]] {
            lappend cells [format %.2f $value]
        }
        lappend cells [format %.3f [figure $sp mu_inband_min]] [format %.3f [figure $sp mu_prime_inband_min]]
        lappend cells [format %.1f [figure $power pdc_mw]] [format %.3f [figure $model s21_err_db]]
        puts "| [join $cells { | }] |"
    }
}
