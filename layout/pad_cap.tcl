# RF pad capacitance from Magic's extraction
#
# Reads build/layout/rf_pad.gds (drawn by layout/ports.tcl), extracts it
# flat, capacitance only, with the settings of signoff's own extraction on
# IHP, and writes the capacitance from sig to vss to build/layout/pad_cap.txt
# as one line "rf_pad sig_ff VALUE". The schematic level above tops the pad up
# to the specification's 12 fF with a kit cparasitic (xtopup in
# spice/match_in.sp and spice/match_out.sp), so a pad above 12 fF, one whose
# capacitance can't be read, or a top-up that with it misses 12 fF by more
# than 0.05 fF stops the run with status 1. Run from
# the project's root by `make layout`, after layout/ports.tcl:
#
#     magic -dnull -noconsole -rcfile $MAGICRC layout/pad_cap.tcl </dev/null
#
# Substrate taps tie the substrate to vss, so Magic names the substrate vss
# and the pad's capacitance to the substrate is part of the figure.

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] node_cap.tcl]

# Set the specification's pad capacitance and the top-up's tolerance, in fF
set pad_max 12.0
set topup_tolerance 0.05
set networks {spice/match_in.sp spice/match_out.sp}

# Read the one top-up capacitance of a network, in fF
proc topup {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [regexp -all -line -inline {^xtopup\s+\S+\s+\S+\s+cparasitic\s+c=(\S+)f\s*$} $text]
    if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
        error "$path: expected one line \"xtopup NODE vss cparasitic c=VALUEf\""
    }
    return [lindex $found 1]
}

# Sum the capacitors between two nets of an extracted subcircuit, in farads
proc between {path name one other} {
    set farads 0.0
    set found 0
    foreach words [node_cap::subckt_lines $path $name] {
        if {[string index [lindex $words 0] 0] ne "c"} {
            continue
        }
        lassign $words element a b value
        if {[lsort [list $a $b]] eq [lsort [list $one $other]]} {
            set farads [expr {$farads + [node_cap::number $value]}]
            incr found
        }
    }
    if {!$found} {
        error "$path: no capacitor between $one and $other"
    }
    return $farads
}

# Extract, failing on any error
# Magic itself exits with status 0 after a script error.
set failed [catch {

set root [pwd]
set gds [file normalize $out_dir/rf_pad.gds]
set text [file normalize $out_dir/pad_cap.txt]
set work [file normalize $out_dir/pad_cap]
file delete -force $text $work
if {![file exists $gds]} {
    error "no $gds: run layout/ports.tcl first"
}
file mkdir $work

drc off
gds read $gds
if {[cellname list exists rf_pad] eq 0} {
    error "$gds holds no cell rf_pad"
}
load rf_pad -silent
select top cell
expand
# Extract one flat cell, as signoff does
flatten rf_pad_flat
load rf_pad_flat -silent
select top cell
expand

# Extract capacitance alone, no threshold, into the work folder
cd $work
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o rf_pad_flat.spice

set ff [expr {[between $work/rf_pad_flat.spice rf_pad_flat sig vss] * 1e15}]
set channel [open $text w]
puts $channel [format "rf_pad sig_ff %.4g" $ff]
close $channel
puts [format "pad_cap: rf_pad sig_ff %.4g" $ff]
if {$ff > $pad_max} {
    error [format "rf_pad reads %.4g fF from sig to vss, over the %.4g fF that the schematic allows" $ff $pad_max]
}
cd $root
foreach path $networks {
    set added [topup $path]
    if {abs($ff + $added - $pad_max) > $topup_tolerance} {
        error [format "%s tops the pad up by %s fF, but the pad reads %.4g fF: %.4g fF in all, not %.4g" \
            $path $added $ff [expr {$ff + $added}] $pad_max]
    }
    puts [format "pad_cap: %s: %.4g fF and %s fF of top-up" $path $ff $added]
}

} err]
if {$failed} {
    puts stderr "pad_cap.tcl: $::errorInfo"
    exit 1
}
exit 0
