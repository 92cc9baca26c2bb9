# Datasheet curves from one sign-off run

source [file join [file dirname [file normalize [info script]]] sparam.tcl]

namespace eval datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable corners {tt slow_cold slow_hot fast_cold fast_hot}
    variable colours {tt #000000 slow_cold #1f4e9c slow_hot #c0392b fast_cold #27ae60 fast_hot #8e44ad}
    variable origin "on the schematic, drawn core leaves extracted"
    variable histogram_width_db 0.1
    variable size_warning 61440
    variable usage "usage: tclsh plot_datasheet.tcl --label TEXT ?--gds FILES? ?--picture PNG? ?--python EXE? RUN_FOLDER OUT_FOLDER"
}

# Input errors
proc datasheet::fail {message} {
    return -level 2 -code error -errorcode {DATASHEET INPUT} $message
}

proc datasheet::is_finite {word} {
    expr {[string is double -strict $word] && ![catch {expr {abs($word) < Inf}} finite] && $finite}
}

# Folder of one case of one bench
proc datasheet::case_folder {run bench name} {
    set folder [file join $run spec $bench $name]
    if {![file isdirectory $folder]} {
        fail "$folder: no such case folder"
    }
    return $folder
}

proc datasheet::case_file {run bench name file} {
    set path [file join [case_folder $run $bench $name] $file]
    if {![file readable $path]} {
        fail "$path: missing or unreadable"
    }
    return $path
}

# Figures that a post script printed
# Every line is a figure (name = number) or a note; anything else means the
# log is not what the bench's post script writes.
proc datasheet::read_figures {path} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open the file"
    }
    set lines [split [read $channel] \n]
    close $channel
    set figures [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match "note: *" $line]} {
            continue
        }
        if {![regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            fail "$path:$number: neither a figure nor a note: '$line'"
        }
        if {![is_finite $value]} {
            fail "$path:$number: $name is not a finite number '$value'"
        }
        if {[dict exists $figures $name]} {
            fail "$path:$number: $name is given twice"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        fail "$path: no figures"
    }
    return $figures
}

proc datasheet::figure {figures name path} {
    if {![dict exists $figures $name]} {
        fail "$path: no figure $name"
    }
    dict get $figures $name
}

# Check that points in Hz reach from one frequency to another
proc datasheet::covers {path points from to} {
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$first > $from * (1.0 + 1e-9) || $last < $to * (1.0 - 1e-9)} {
        fail [format "%s: the data runs from %g to %g GHz, not over %g to %g GHz" \
            $path [expr {$first / 1e9}] [expr {$last / 1e9}] [expr {$from / 1e9}] [expr {$to / 1e9}]]
    }
}

# Noise figure sweep that the noise bench writes
# Returns {frequency_hz nf_db} pairs from the header's two columns.
proc datasheet::read_sweep {path} {
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open the file"
    }
    set text [read $channel]
    close $channel
    if {[string index $text end] ne "\n"} {
        fail "$path: the last line has no line end, the file is cut"
    }
    set lines [split [string trimright $text \n] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {frequency nf_sweep_db}} {
        fail "$path:1: the header is not 'frequency nf_sweep_db'"
    }
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            fail "$path:$number: expected 2 numbers, found [llength $words]"
        }
        foreach word $words {
            if {![is_finite $word]} {
                fail "$path:$number: not a finite number '$word'"
            }
        }
        lassign $words frequency nf
        if {[llength $points] > 0 && $frequency <= [lindex $points end 0]} {
            fail "$path:$number: frequency $frequency does not rise"
        }
        lappend points [list [expr {double($frequency)}] [expr {double($nf)}]]
    }
    if {[llength $points] < 2} {
        fail "$path: fewer than two points"
    }
    return $points
}

# Rows of a Touchstone file, from one frequency to another
# Each row is {GHz figure...}, one figure for each command prefix in
# figures, called with the point as sparam.tcl reads it.
proc datasheet::touchstone_rows {path from to figures} {
    if {[catch {sparam::read_touchstone $path} points]} {
        fail $points
    }
    covers $path $points $from $to
    set rows {}
    foreach point $points {
        set frequency [lindex $point 0]
        if {[sparam::outside $frequency $from $to]} {
            continue
        }
        set row [list [expr {$frequency / 1e9}]]
        foreach command $figures {
            lappend row [{*}$command $point]
        }
        lappend rows $row
    }
    return $rows
}

proc datasheet::s11_db {point} {
    sparam::magnitude_db [lindex $point 1]
}

proc datasheet::s22_db {point} {
    sparam::magnitude_db [lindex $point 4]
}

# S21 of every mismatch sample of one corner
# The samples must be numbered 1 to N without a gap, so that a lost case
# cannot go unseen.
proc datasheet::sample_values {run corner} {
    set pattern ${corner}_hg_1_sample_*
    set folders [glob -nocomplain -type d -directory [file join $run spec sp] $pattern]
    set numbers {}
    foreach folder $folders {
        if {![regexp {_sample_([0-9]+)$} $folder -> number]} {
            fail "$folder: the folder name gives no sample number"
        }
        lappend numbers [scan $number %d]
    }
    set numbers [lsort -integer $numbers]
    if {[llength $numbers] < 2} {
        fail "[file join $run spec sp $pattern]: [llength $numbers] mismatch samples, at least 2 are needed"
    }
    set values {}
    set expected 1
    foreach number $numbers {
        if {$number != $expected} {
            fail "[file join $run spec sp ${corner}_hg_1_sample_$expected]: missing, the samples run to $number"
        }
        set path [case_file $run sp ${corner}_hg_1_sample_$number post.log]
        lappend values [figure [read_figures $path] s21_db $path]
        incr expected
    }
    return $values
}

# Mean and standard deviation of a set, the latter over n - 1
proc datasheet::mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a standard deviation needs at least 2 values, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

# Counts in bins of a width, as {centre count} rows
# Bins lie on multiples of the width, and one empty bin each side closes the
# outline.
proc datasheet::histogram {values width} {
    if {[llength $values] == 0} {
        fail "a histogram needs at least one value"
    }
    set bins [lmap value $values {expr {int(floor($value / $width))}}]
    set first [expr {[tcl::mathfunc::min {*}$bins] - 1}]
    set last [expr {[tcl::mathfunc::max {*}$bins] + 1}]
    set rows {}
    for {set bin $first} {$bin <= $last} {incr bin} {
        lappend rows [list [expr {($bin + 0.5) * $width}] [llength [lsearch -all -exact -integer $bins $bin]]]
    }
    return $rows
}

# Read every input of the plots
# Nothing is drawn until every file has been read, so a missing or garbled
# file stops the tool before it writes any image.
proc datasheet::read_run {run} {
    variable corners
    variable histogram_width_db
    if {![file isdirectory [file join $run spec]]} {
        fail "[file join $run spec]: no such folder, RUN must be a sign-off run's folder"
    }
    set data [dict create]
    foreach corner $corners {
        puts "reading $corner"
        foreach hg {1 0} {
            set path [case_file $run sp ${corner}_hg_$hg sp.s2p]
            dict set data sparam $corner $hg [touchstone_rows $path 100e9 180e9 \
                {sparam::s21_db datasheet::s11_db datasheet::s22_db}]
        }
        set path [case_file $run sp ${corner}_hg_1 sp.s2p]
        dict set data stability $corner [touchstone_rows $path 1e9 300e9 {sparam::mu sparam::mu_prime}]

        set path [case_file $run noise ${corner}_hg_1 nf_sweep.txt]
        set sweep [read_sweep $path]
        covers $path $sweep 100e9 180e9
        dict set data noise $corner [lmap point $sweep {
            list [expr {[lindex $point 0] / 1e9}] [lindex $point 1]
        }]

        set values [sample_values $run $corner]
        lassign [mean_sigma $values] mean sigma
        dict set data samples $corner [dict create count [llength $values] mean $mean sigma $sigma \
            bins [histogram [lmap value $values {expr {$value - $mean}}] $histogram_width_db]]
    }

    # Find the Lb sweep's logs
    # Its post log holds progress lines too; plot_lb_sweep.tcl reads the figures.
    set folder [file join $run spec lb_sweep]
    set cases [glob -nocomplain -type d -directory $folder *]
    if {[llength $cases] == 0} {
        fail "$folder: no Lb sweep cases"
    }
    foreach case $cases {
        case_file $run lb_sweep [file tail $case] post.log
    }
    dict set data lb_sweep [lsort $cases]
    return $data
}

# Data file of blocks, one a curve
proc datasheet::write_blocks {path blocks} {
    set channel [open $path w]
    foreach rows $blocks {
        foreach row $rows {
            puts $channel [join $row " "]
        }
        puts $channel "\n"
    }
    close $channel
}

# Run gnuplot on a script that writes one image
proc datasheet::gnuplot {image script} {
    variable size_warning
    file delete $image

    # Pass warnings on, stop on an error
    # gnuplot exits with 1 on an error in a script read from its input, and
    # warns on stderr for things such as a flat axis.
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        fail "gnuplot for $image: $message"
    }
    foreach line [split $message \n] {
        if {[string trim $line] ne ""} {
            puts "gnuplot for [file tail $image]: $line"
        }
    }
    if {![file exists $image] || [file size $image] == 0} {
        fail "gnuplot wrote no $image"
    }

    # Reduce to a palette when ImageMagick is there
    # Antialiased curves make pngcairo's files two or three times larger, and
    # 64 colours look the same on these plots.
    set palette ""
    if {[auto_execok convert] ne ""} {
        if {[catch {exec convert $image -colors 64 PNG8:$image 2>@1} message]} {
            fail "convert for $image: $message"
        }
        set palette ", 64 colours"
    }
    set size [file size $image]
    puts "wrote $image ($size bytes$palette)"
    if {$size > $size_warning} {
        puts "warning: $image is over [expr {$size_warning / 1024}] kB"
    }
}

# Terminal and line styles shared by every plot
proc datasheet::preamble {terminal image height} {
    variable corners
    variable colours
    set text "set terminal $terminal size 640,$height font 'sans,9' noenhanced\n"
    append text "set output '$image'\n"
    set index 0
    foreach corner $corners {
        incr index
        append text "set style line $index linecolor rgb '[dict get $colours $corner]' linewidth 1.5\n"
        append text "set style line [expr {$index + 10}] linecolor rgb '[dict get $colours $corner]'\
            linewidth 1.2 dashtype 2\n"
    }
    append text "set grid\nset lmargin 10\n"
}

# Title of three lines: the plot, where the figures come from, the run
proc datasheet::title {what label} {
    variable origin
    return "$what\\n$origin\\n$label"
}

# S21 on the left, S11 and S22 on the right
proc datasheet::plot_sparam {data folder terminal label image} {
    variable corners
    set path [file join $folder sparam.dat]
    set blocks {}
    foreach corner $corners {
        lappend blocks [dict get $data sparam $corner 1] [dict get $data sparam $corner 0]
    }
    write_blocks $path $blocks
    set gains {}
    set returns {}
    set index 0
    set style 0
    foreach corner $corners {
        incr style
        set high $index
        set low [expr {$index + 1}]
        lappend gains "'$path' index $high using 1:2 with lines linestyle $style notitle"
        lappend gains "'$path' index $low using 1:2 with lines linestyle [expr {$style + 10}] notitle"
        lappend returns "'$path' index $high using 1:3 with lines linestyle $style title '$corner'"
        lappend returns "'$path' index $high using 1:4 with lines linestyle [expr {$style + 10}] notitle"
        incr index 2
    }
    set title [title "S-parameters, 50 ohm ports" $label]
    gnuplot $image [preamble $terminal $image 420][subst {
set multiplot layout 1,2 title "$title"
set xrange \[100:180\]
set xtics 20
set xlabel 'frequency (GHz)'
set arrow 1 from 140, graph 0 to 140, graph 1 nohead linecolor rgb '#777777'
unset key
set ylabel '|S21| (dB); solid high gain, dashed low power'
plot [join $gains ", "]
set key bottom right box opaque
set ylabel '|S11| solid, |S22| dashed (dB), high gain'
set lmargin 9
plot [join $returns ", "]
unset multiplot
}]
}

proc datasheet::plot_noise {data folder terminal label image} {
    variable corners
    set path [file join $folder noise.dat]
    write_blocks $path [lmap corner $corners {dict get $data noise $corner}]
    set curves {}
    set index 0
    foreach corner $corners {
        lappend curves "'$path' index $index using 1:2 with lines linestyle [expr {$index + 1}] title '$corner'"
        incr index
    }
    set title [title "Noise figure from .noise, source at 290 K, high-gain range" $label]
    gnuplot $image [preamble $terminal $image 420][subst {
set title "$title"
set xrange \[100:180\]
set xlabel 'frequency (GHz)'
set ylabel 'noise figure (dB)'
set arrow 1 from 140, graph 0 to 140, graph 1 nohead linecolor rgb '#777777'
set key top center box opaque
plot [join $curves ", "]
}]
}

# mu above, mu-prime below
# Both axes stop at 4, because the margin near 1 is what matters.
proc datasheet::plot_stability {data folder terminal label image} {
    variable corners
    set path [file join $folder stability.dat]
    write_blocks $path [lmap corner $corners {dict get $data stability $corner}]
    set mu {}
    set mu_prime {}
    set index 0
    foreach corner $corners {
        set style [expr {$index + 1}]
        lappend mu "'$path' index $index using 1:2 with lines linestyle $style title '$corner'"
        lappend mu_prime "'$path' index $index using 1:3 with lines linestyle $style notitle"
        incr index
    }
    set title [title "Stability, high-gain range, nominal Lb" $label]
    gnuplot $image [preamble $terminal $image 480][subst {
set multiplot layout 2,1 title "$title"
set xrange \[0:300\]
set yrange \[0.9:4\]
set ytics 0.5
set arrow 1 from graph 0, first 1 to graph 1, first 1 nohead linecolor rgb '#000000' linewidth 1.5
set key top right vertical maxrows 3 box opaque
set format x ''
set ylabel 'mu'
plot [join $mu ", "]
unset key
set format x '%g'
set xlabel 'frequency (GHz); both axes end at 4'
set ylabel 'mu-prime'
plot [join $mu_prime ", "]
unset multiplot
}]
}

# Spread of S21 about each corner's mean
proc datasheet::plot_mismatch {data folder terminal label image} {
    variable corners
    variable histogram_width_db
    set path [file join $folder mismatch.dat]
    write_blocks $path [lmap corner $corners {dict get $data samples $corner bins}]
    set curves {}
    set counts {}
    set index 0
    foreach corner $corners {
        set samples [dict get $data samples $corner]
        lappend counts [dict get $samples count]
        set key [format "%s: mean %.2f dB, sigma %.3f dB" $corner [dict get $samples mean] [dict get $samples sigma]]
        lappend curves "'$path' index $index using 1:2 with histeps linestyle [expr {$index + 1}] title '$key'"
        incr index
    }
    set counts [lsort -unique $counts]
    set highest 0
    foreach corner $corners {
        foreach row [dict get $data samples $corner bins] {
            set highest [expr {max($highest, [lindex $row 1])}]
        }
    }
    set top [expr {int(ceil(1.8 * $highest))}]
    set what "S21 at 140 GHz, [join $counts { or }] fixed-seed mismatch samples at each corner, high-gain range"
    set title [title $what $label]
    gnuplot $image [preamble $terminal $image 420][subst {
set title "$title"
set xlabel 'S21 minus the corner mean (dB), bins of [format %g $histogram_width_db] dB'
set ylabel 'samples'
set yrange \[0:$top\]
set key top left box opaque
plot [join $curves ", "]
}]
}

# Lb sweep through its own plot script
# The script writes its data file into the folder it reads, so it reads a
# copy of the run's post logs.
proc datasheet::plot_lb_sweep {data folder label image} {
    variable here
    set copy [file join $folder lb_sweep]
    file mkdir $copy
    foreach case [dict get $data lb_sweep] {
        set into [file join $copy [file tail $case]]
        file mkdir $into
        file copy [file join $case post.log] $into
    }
    set script [file join $here plot_lb_sweep.tcl]
    if {[catch {exec [info nameofexecutable] $script --run "$label\\non the schematic" $copy $image 2>@1} message]} {
        fail "plot_lb_sweep.tcl: $message"
    }
    puts "wrote $image ([file size $image] bytes) with plot_lb_sweep.tcl"
}

# Drawn core, rendered again or copied
# A picture is copied only when no GDS is given; main has checked that one or
# the other is given and readable before anything was drawn.
proc datasheet::layout_image {gds picture python label image} {
    variable here
    if {[llength $gds] == 0} {
        file copy -force $picture $image
        puts "copied $picture to $image ([file size $image] bytes), no GDS given to render"
        return
    }
    set render [file join [file dirname $here] layout render.py]
    if {[catch {exec $python $render $image $label {*}$gds 2>@1} message]} {
        fail "layout/render.py: $message"
    }
    puts "rendered [lindex $gds 0] to $image ([file size $image] bytes) with layout/render.py"
}

proc datasheet::terminal {} {
    if {[catch {exec gnuplot -e "set terminal pngcairo" 2>@1} message] || $message ne ""} {
        puts "note: pngcairo does not work ($message), using png"
        return png
    }
    return pngcairo
}

proc datasheet::main {arguments} {
    variable usage
    set settings [dict create --label "" --gds "" --picture "" --python python3]
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {![dict exists $settings $option] || [llength $arguments] == 0} {
            puts stderr $usage
            return 2
        }
        dict set settings $option $value
    }
    if {[llength $arguments] != 2 || [string trim [dict get $settings --label]] eq ""} {
        puts stderr $usage
        return 2
    }
    lassign $arguments run out

    # Keep the label inside gnuplot's quotes
    set label [string map {\" ' \\ /} [dict get $settings --label]]

    # Read, then draw
    if {[catch {
        set data [read_run $run]
        set core_sources [concat [dict get $settings --gds] [dict get $settings --picture]]
        if {[llength $core_sources] == 0} {
            fail "no GDS given to render the core, and no picture to copy; run make layout first"
        }
        foreach path $core_sources {
            if {![file readable $path]} {
                fail "$path: missing or unreadable"
            }
        }
        if {[auto_execok gnuplot] eq ""} {
            fail "gnuplot is not on the PATH"
        }
        set terminal [terminal]
        file mkdir $out
        close [file tempfile stem]
        file delete $stem
        file mkdir $stem
        try {
            plot_sparam $data $stem $terminal $label [file join $out s_params.png]
            plot_noise $data $stem $terminal $label [file join $out noise_figure.png]
            plot_stability $data $stem $terminal $label [file join $out stability.png]
            plot_mismatch $data $stem $terminal $label [file join $out s21_mismatch.png]
            plot_lb_sweep $data $stem $label [file join $out lb_sweep.png]
            layout_image [dict get $settings --gds] [dict get $settings --picture] \
                [dict get $settings --python] $label \
                [file join $out core_layout.png]
        } finally {
            file delete -force $stem
        }
    } message]} {
        puts stderr "plot_datasheet.tcl: $message"
        return 1
    }

    # Report the figures at 140 GHz
    foreach corner $::datasheet::corners {
        set samples [dict get $data samples $corner]
        puts [format "%-10s S21 mean %.3f dB, sigma %.4f dB over %d samples" $corner \
            [dict get $samples mean] [dict get $samples sigma] [dict get $samples count]]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [datasheet::main $::argv]
}
