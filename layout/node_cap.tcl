# Capacitance on chosen nodes of an extracted netlist
#
#     tclsh layout/node_cap.tcl NETLIST SUBCKT PREFIX NODE...
#
# Sums, for each NODE of subcircuit SUBCKT, the capacitors of the extraction
# that touch it (to ground or to any other net), and prints each sum and the
# greatest as "PREFIX_NODE_ff = value" and "PREFIX_max_ff = value". Devices
# are not counted: this is the wiring's share only. A node that no capacitor
# touches, a value that is no number, or a missing subcircuit is an error.

namespace eval node_cap {
    variable usage "usage: tclsh node_cap.tcl NETLIST SUBCKT PREFIX NODE..."
    variable scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
}

# Read a SPICE number with an optional scale suffix
proc node_cap::number {text} {
    variable scale
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])[a-z]*$} $text -> mantissa suffix]} {
        return -code error "'$text' is not a number"
    }
    expr {$mantissa * [dict get $scale $suffix]}
}

# Lines of one subcircuit, continuation lines joined
proc node_cap::subckt_lines {path name} {
    if {[catch {open $path} channel]} {
        return -code error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set body {}
    set name [string tolower $name]
    foreach line $joined {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] in {* ""}} {
            continue
        }
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
            }
        } elseif {[lindex $words 0] eq ".ends"} {
            return $body
        } else {
            lappend body $words
        }
    }
    if {$inside} {
        return -code error "$path: subcircuit $name has no .ends"
    }
    return -code error "$path: no subcircuit $name"
}

# Sum each node's capacitors, in farads
proc node_cap::sums {path name nodes} {
    set sums [dict create]
    foreach node $nodes {
        dict set sums [string tolower $node] 0.0
    }
    set touched [dict create]
    foreach words [subckt_lines $path $name] {
        if {[string index [lindex $words 0] 0] ne "c"} {
            continue
        }
        if {[llength $words] < 4} {
            return -code error "$path: capacitor '$words' lacks its nodes or value"
        }
        lassign $words element a b value
        if {[catch {number $value} farads]} {
            return -code error "$path: capacitor $element: $farads"
        }
        if {$farads < 0} {
            return -code error "$path: capacitor $element is negative"
        }
        # A capacitor from a node to itself adds nothing
        if {$a eq $b} {
            continue
        }
        foreach node [list $a $b] {
            if {[dict exists $sums $node]} {
                dict set sums $node [expr {[dict get $sums $node] + $farads}]
                dict set touched $node 1
            }
        }
    }
    foreach node [dict keys $sums] {
        if {![dict exists $touched $node]} {
            return -code error "$path: no capacitor touches node $node of $name"
        }
    }
    return $sums
}

# Print each node's sum and the greatest, in femtofarads
proc node_cap::report {path name prefix nodes} {
    set sums [sums $path $name $nodes]
    set lines {}
    set worst {}
    dict for {node farads} $sums {
        set femto [expr {$farads * 1e15}]
        lappend lines [format "%s_%s_ff = %.4g" $prefix $node $femto]
        if {$worst eq "" || $femto > $worst} {
            set worst $femto
        }
    }
    lappend lines [format "%s_max_ff = %.4g" $prefix $worst]
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr $node_cap::usage
        exit 2
    }
    if {[catch {node_cap::report {*}[lrange $argv 0 2] [lrange $argv 3 end]} text]} {
        puts stderr "node_cap: $text"
        exit 1
    }
    puts $text
}
