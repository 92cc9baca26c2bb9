# Noise shares by block

namespace eval noise_shares {
    variable tolerance 1e-6
    variable usage "usage: tclsh noise_shares.tcl FILE\nFILE is the noise bench's noise_parts.txt, from ngspice's print all"
    # Match each group's device names
    # The first group that matches wins. The source is the bench's own
    # resistor; devices that match no group are other (the macro's loads,
    # Lb and Cc, and the bench's wiring and reference compliance).
    variable groups {
        stage1 {*.xdut.xinput.xcore1.* *.xdut.xinput.xdac1.*}
        stage2 {*.xdut.xoutput.xcore2.* *.xdut.xoutput.xdac2.*}
        input {*.xdut.xinput.xin.*}
        source {onoise_rsource}
    }
}

# Read the vectors that print all wrote
# Each line is NAME = NUMBER, where NAME may hold spaces (an OSDI device's
# part, onoise_DEVICE_body thermal noise). Returns a dict of each name and
# the list of its values: a device may print two parts under one name.
proc noise_shares::read_vectors {path} {
    if {[catch {open $path} channel]} {
        return -code error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set vectors [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S.*?) = (\S+)$} $line -> name value]} {
            return -code error "$path line $number: not NAME = NUMBER"
        }
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            return -code error "$path line $number: '$value' is not a finite number"
        }
        dict lappend vectors $name $value
    }
    if {[dict size $vectors] == 0} {
        return -code error "$path holds no vectors"
    }
    return $vectors
}

# Look up a vector that must have one value
proc noise_shares::single {path vectors name} {
    if {![dict exists $vectors $name]} {
        return -code error "$path has no $name"
    }
    set values [dict get $vectors $name]
    if {[llength $values] != 1} {
        return -code error "$path gives $name [llength $values] times"
    }
    lindex $values 0
}

# Find the device totals
# A noisy device prints onoise_DEVICE and onoise_DEVICE_PART for each of its
# generators, so a name whose first word, less its last _PART, is itself a
# vector name gives a device total.
proc noise_shares::device_totals {vectors} {
    set totals [dict create]
    foreach name [dict keys $vectors] {
        set head [lindex [split $name " "] 0]
        set cut [string last _ $head]
        if {$cut <= 0} {
            continue
        }
        set stem [string range $head 0 [expr {$cut - 1}]]
        if {[string match onoise_* $stem] && $stem ne "onoise_spectrum" && [dict exists $vectors $stem]} {
            dict set totals $stem 1
        }
    }
    dict keys $totals
}

# Name the group of one device total
proc noise_shares::group_of {name} {
    variable groups
    dict for {group patterns} $groups {
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                return $group
            }
        }
    }
    return other
}

# Sum each group's output noise power and check the whole
# Returns a dict of each share in percent, with the count of devices and the
# sum's relative error.
proc noise_shares::shares {path} {
    variable tolerance
    set vectors [read_vectors $path]
    set output [single $path $vectors onoise_spectrum]
    if {!($output > 0)} {
        return -code error "$path: onoise_spectrum is $output, not positive"
    }
    set names [device_totals $vectors]
    if {[llength $names] == 0} {
        return -code error "$path holds no device totals"
    }
    set powers [dict create stage1 0.0 stage2 0.0 input 0.0 source 0.0 other 0.0]
    set total 0.0
    foreach name $names {
        set power [expr {[single $path $vectors $name] ** 2}]
        set group [group_of $name]
        dict set powers $group [expr {[dict get $powers $group] + $power}]
        set total [expr {$total + $power}]
    }

    # Check every named group holds devices
    # An empty one means the macro's instance names have moved from the
    # patterns, and its noise would be counted as other.
    foreach group {stage1 stage2 input source} {
        if {[dict get $powers $group] == 0.0} {
            return -code error "$path: no device falls in group $group"
        }
    }

    # Check the devices account for the output noise
    set error [expr {$total / $output ** 2 - 1}]
    if {!(abs($error) < $tolerance)} {
        return -code error [format "%s: the %d device totals do not sum to the output noise (%.7g of it)" \
            $path [llength $names] [expr {$total / $output ** 2}]]
    }
    set result [dict create count [llength $names] error $error]
    dict for {group power} $powers {
        dict set result $group [expr {100.0 * $power / $total}]
    }
    return $result
}

# Run the command
proc noise_shares::main {arguments} {
    variable usage
    if {[llength $arguments] != 1} {
        puts stderr $usage
        return 2
    }
    if {[catch {shares [lindex $arguments 0]} result]} {
        puts stderr "noise_shares.tcl: $result"
        return 1
    }
    puts [format "note: %d device totals sum to the output noise within %.2g" \
        [dict get $result count] [expr {abs([dict get $result error])}]]
    foreach group {stage1 stage2 input source other} {
        puts [format "nf_share_%s_pct = %.6g" $group [dict get $result $group]]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [noise_shares::main $::argv]
}
