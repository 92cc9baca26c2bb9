# Per-point stability figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tools sparam.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh sparam_points.tcl FILE"
    exit 2
}
if {[catch {sparam::read_touchstone [lindex $argv 0]} points]} {
    puts stderr "sparam_points.tcl: $points"
    exit 1
}

# Frequency, S in real and imaginary parts, mu, mu-prime, K, |delta|, gain in dB
foreach point $points {
    set fields [list [lindex $point 0]]
    foreach parameter [lrange $point 1 end] {
        lappend fields {*}$parameter
    }
    lappend fields [sparam::mu $point] [sparam::mu_prime $point] [sparam::stability_k $point] \
        [sparam::magnitude [sparam::delta $point]] [sparam::max_gain_db $point]
    puts [join [lmap field $fields {format %.17g $field}] " "]
}
