# Base inductance sweep plot

set usage "usage: tclsh plot_lb_sweep.tcl ?--run TEXT? ?--stage TEXT? RUNS_FOLDER PNG"

# Command line
set run "not stated"
set stage "stage 2"
while {[llength $argv] > 2} {
    switch -- [lindex $argv 0] {
        --run {set run [lindex $argv 1]}
        --stage {set stage [lindex $argv 1]}
        default {break}
    }
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 2 || $stage eq ""} {
    puts stderr $usage
    exit 2
}
lassign $argv folder image
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_lb_sweep.tcl: gnuplot is not on the PATH"
    exit 1
}

# Figures printed by the post script of one run
proc read_figures {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot open the file"
    }
    set figures [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            # Tcl reads nan and inf as doubles, so refuse them by name
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                close $channel
                error "$path: $name is not a number '$value'"
            }
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path: no figure $name"
    }
    dict get $figures $name
}

# Collect every corner and range
set runs [lsort [glob -nocomplain -type d -directory $folder *]]
if {[llength $runs] == 0} {
    puts stderr "plot_lb_sweep.tcl: no runs in $folder"
    exit 1
}
set cases {}
set corners {}
set ranges {}
if {[catch {
    foreach run_folder $runs {
        set name [file tail $run_folder]
        if {![regexp {^(.+)_hg_([0-9.]+)$} $name -> corner hg]} {
            error "$run_folder: the folder name gives no corner and hg"
        }
        set hg [format %g $hg]
        set path [file join $run_folder post.log]
        puts "reading $path"
        set figures [read_figures $path]
        set rows {}
        for {set index 0} {[dict exists $figures lb_${index}_ph]} {incr index} {
            lappend rows [list [figure $figures lb_${index}_ph $path] \
                [figure $figures mag_db_$index $path] \
                [expr {min([figure $figures mu_min_$index $path], [figure $figures mu_prime_min_$index $path])}]]
        }
        if {[llength $rows] < 2} {
            error "$path: fewer than two swept values"
        }
        lappend cases [dict create corner $corner hg $hg rows $rows \
            chosen [figure $figures lb_chosen_ph $path] \
            margin [figure $figures mu_at_1p2_min $path] \
            limit [figure $figures lb_limit_ph $path]]
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {$hg ni $ranges} {
            lappend ranges $hg
        }
    }
} message]} {
    puts stderr "plot_lb_sweep.tcl: $message"
    exit 1
}

# Check that every case swept the same nominal Lb
set chosen [dict get [lindex $cases 0] chosen]
foreach case $cases {
    if {[dict get $case chosen] != $chosen} {
        puts stderr "plot_lb_sweep.tcl: the runs sweep different nominal Lb values"
        exit 1
    }
}

# Report the figures of each case
set mag_at_nominal {}
puts [format "%-10s %3s %12s %14s %12s" corner hg mag_db_nominal mu_at_1p2_min lb_limit_ph]
foreach case $cases {
    set mag ""
    foreach row [dict get $case rows] {
        if {abs([lindex $row 0] - $chosen) < 1e-6 * $chosen} {
            set mag [lindex $row 1]
        }
    }
    puts [format "%-10s %3s %12s %14.4f %12.4g" [dict get $case corner] [dict get $case hg] \
        [if {$mag eq ""} {string cat -} {format %.2f $mag}] [dict get $case margin] [dict get $case limit]]
}

# Write the data, one block a case
set data [file join $folder lb_sweep.dat]
set channel [open $data w]
foreach case $cases {
    puts $channel "# [dict get $case corner] hg=[dict get $case hg]: Lb pH, MAG dB, least of mu and mu-prime"
    foreach row [dict get $case rows] {
        puts $channel [join $row " "]
    }
    puts $channel "\n"
}
close $channel

# Draw MAG above and the least mu below
# Put the corners and the run on lines of their own
# Five corners and a run's name overrun one line of a 640 pixel plot.
set corner_words [join $corners ", "]
set range_words [join $ranges " and "]
set title "MAG and least mu against Lb, $stage alone, drawn leaves extracted\\n$corner_words, hg $range_words\\nrun $run"
set curves_mag {}
set curves_mu {}
set index 0
foreach case $cases {
    set label "[dict get $case corner] hg=[dict get $case hg]"
    set style [expr {1 + 2 * [lsearch -exact $corners [dict get $case corner]] + ([dict get $case hg] == 0)}]
    lappend curves_mag "'$data' index $index using 1:2 with linespoints linestyle $style title '$label'"
    lappend curves_mu "'$data' index $index using 1:3 with linespoints linestyle $style notitle"
    incr index
}
set margin_lb [expr {1.2 * $chosen}]
set script [string map [list @IMAGE@ $image @TITLE@ $title @CHOSEN@ $chosen @MARGIN@ $margin_lb \
    @MAG@ [join $curves_mag ", "] @MU@ [join $curves_mu ", "]] {
set terminal pngcairo size 640,560 font "sans,9" noenhanced
set output '@IMAGE@'
set style line 1 linecolor rgb '#1f4e9c' pointtype 7 pointsize 0.6
set style line 2 linecolor rgb '#1f4e9c' dashtype 2 pointtype 6 pointsize 0.6
set style line 3 linecolor rgb '#c0392b' pointtype 7 pointsize 0.6
set style line 4 linecolor rgb '#c0392b' dashtype 2 pointtype 6 pointsize 0.6
set style line 5 linecolor rgb '#27ae60' pointtype 5 pointsize 0.6
set style line 6 linecolor rgb '#27ae60' dashtype 2 pointtype 4 pointsize 0.6
set grid
set key inside right center vertical box opaque
set lmargin 10
set arrow 1 from @CHOSEN@, graph 0 to @CHOSEN@, graph 1 nohead linecolor rgb '#555555'
set arrow 2 from @MARGIN@, graph 0 to @MARGIN@, graph 1 nohead dashtype 3 linecolor rgb '#555555'
set multiplot layout 2,1 title "@TITLE@"
set ylabel 'MAG at 140 GHz (dB)'
set format x ''
plot @MAG@
set xlabel 'Lb (pH); solid line nominal, dotted 1.2 times nominal'
set format x '%g'
unset key
set ylabel 'least mu and mu-prime, 1 to 300 GHz'
set arrow 3 from graph 0, first 1 to graph 1, first 1 nohead linecolor rgb '#000000' linewidth 1.5
set arrow 4 from graph 0, first 1.1 to graph 1, first 1.1 nohead dashtype 2 linecolor rgb '#000000'
plot @MU@
unset multiplot
}]
if {[catch {exec gnuplot << $script} message]} {
    puts stderr "plot_lb_sweep.tcl: gnuplot: $message"
    exit 1
}
puts "wrote $image ([file size $image] bytes)"
