# Model bench, real-number model against the transistors
#
# Run by signoff as a command bench, from the project's root. Usage: tclsh
# tools/model_bench.tcl

source [file join [file dirname [file normalize [info script]]] sparam.tcl]

namespace eval model_bench {
    variable z0 50.0
    variable frequency 140e9
    # Source reflections for section 2's noise parameters
    # Any four that are not on one circle fix the four parameters of a linear
    # noisy two-port; these lie 0.5 from the centre in three directions and
    # at the centre, so that the solve is well conditioned.
    variable sources {{0.0 0.0} {0.5 0.0} {0.0 0.5} {0.0 -0.5}}
    # Operating-point window of each deck
    # Supply current of one stage with its DAC in mA, in the high-gain range
    # (1) and the low-power range (0), and each CE's collector-emitter voltage.
    # A deck outside it stops with an error, as the benches' decks do
    # (doc/notes/bench_bias_window.md gives the figures).
    variable stage_ma {1 {5.5 12} 0 {2.75 6}}
    variable vce_window {0.5 1.3}
}

# Complex arithmetic on {re im} pairs, beyond sparam's
proc model_bench::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc model_bench::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "model_bench: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Source impedance of a reflection referred to z0
proc model_bench::impedance {gamma} {
    variable z0
    set z [divide [add {1.0 0.0} $gamma] [sparam::subtract {1.0 0.0} $gamma]]
    list [expr {$z0 * [lindex $z 0]}] [expr {$z0 * [lindex $z 1]}]
}

# Noise parameters from noise factors at four source admittances
# F = Fmin + Rn / Gs |Ys - Yopt|^2 is, times Gs, linear in four unknowns:
#   F Gs = a Gs + b (Gs^2 + Bs^2) + c Bs + d
# with b = Rn, c = -2 Rn Bopt, d = Rn |Yopt|^2 and a = Fmin - 2 Rn Gopt.
# Each point is {Gs Bs F}; returns {Fmin Rn Gopt Bopt}.
proc model_bench::noise_parameters {points} {
    if {[llength $points] != 4} {
        error "model_bench: four source admittances are needed, not [llength $points]"
    }
    set rows {}
    foreach point $points {
        lassign $point g b f
        if {$g <= 0.0} {
            error "model_bench: a source conductance must be positive, not $g"
        }
        lappend rows [list $g [expr {$g * $g + $b * $b}] $b 1.0 [expr {$f * $g}]]
    }
    lassign [solve $rows] a rn c d
    if {$rn <= 0.0} {
        error "model_bench: the fit gives a noise resistance of $rn ohm"
    }
    set bopt [expr {-$c / (2.0 * $rn)}]
    set gopt_squared [expr {$d / $rn - $bopt * $bopt}]
    if {$gopt_squared <= 0.0} {
        error "model_bench: the fit gives no positive optimum conductance"
    }
    set gopt [expr {sqrt($gopt_squared)}]
    list [expr {$a + 2.0 * $rn * $gopt}] $rn $gopt $bopt
}

# Gaussian elimination with partial pivoting on rows {x1 .. xn y}
proc model_bench::solve {rows} {
    set n [llength $rows]
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-300} {
            error "model_bench: the source admittances give a singular fit"
        }
        set held [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $held
        set top [lindex $rows $column]
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $column} {
                continue
            }
            set ratio [expr {[lindex $rows $row $column] / [lindex $top $column]}]
            set line {}
            foreach x [lindex $rows $row] y $top {
                lappend line [expr {$x - $ratio * $y}]
            }
            lset rows $row $line
        }
    }
    set answer {}
    for {set row 0} {$row < $n} {incr row} {
        lappend answer [expr {[lindex $rows $row end] / [lindex $rows $row $row]}]
    }
    return $answer
}

# Optimum source reflection from the optimum admittance
proc model_bench::gamma_opt {gopt bopt} {
    variable z0
    set y0 [expr {1.0 / $z0}]
    divide [list [expr {$y0 - $gopt}] [expr {0.0 - $bopt}]] [list [expr {$y0 + $gopt}] $bopt]
}

# Figures printed as "name = number" in a log
proc model_bench::read_figures {path names} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot open the file"
    }
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name in $names} {
                if {![sparam::is_number $value]} {
                    error "$path: $name is not a number '$value'"
                }
                dict set figures $name [sparam::to_double $value]
            }
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path: no figure $name"
        }
    }
    return $figures
}

# One line of the model's figures table
# The order is the model's INVAR_DBAND_FIGURES macro's.
proc model_bench::figures_line {corner range section1 section2 f1 noise2 i1 i2} {
    set words [list "\"$corner\"" $range]
    foreach point [list $section1 $section2] {
        foreach s [lrange $point 1 4] {
            lappend words [format %.9g [lindex $s 0]] [format %.9g [lindex $s 1]]
        }
    }
    lassign $noise2 fmin rn gopt bopt
    set gamma [gamma_opt $gopt $bopt]
    foreach value [list $f1 $fmin $rn [lindex $gamma 0] [lindex $gamma 1] $i1 $i2] {
        lappend words [format %.9g $value]
    }
    return "`INVAR_DBAND_FIGURES([join $words {, }])"
}

proc model_bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model_bench: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Control lines that check an operating point
# Each stage is a cascode_core instance path; the supply window is the
# stage window times the number of stages.
proc model_bench::operating_point_check {stages range} {
    variable stage_ma
    variable vce_window
    if {[llength $stages] == 0} {
        error "model_bench: a deck needs one stage or more to check"
    }
    if {![dict exists $stage_ma $range]} {
        error "model_bench: no supply window for range '$range'"
    }
    lassign [dict get $stage_ma $range] least greatest
    set count [llength $stages]
    lassign $vce_window vce_least vce_greatest
    string map [list @LEAST@ [expr {$count * $least}] @GREATEST@ [expr {$count * $greatest}] \
        @VCE_LEAST@ $vce_least @VCE_GREATEST@ $vce_greatest @STAGES@ [join $stages]] {
let inside = 0
let inside = (idd_ma ge @LEAST@) and (idd_ma le @GREATEST@)
if inside eq 0
  echo "error: the supply draws $&idd_ma mA, outside @LEAST@ to @GREATEST@ mA"
  quit 1
end
foreach stage @STAGES@
  foreach unit 1 2 3 4
    let inside = 0
    let vce = 0
    let vce = v({$stage}.m{$unit}) - v({$stage}.e{$unit})
    let inside = (vce ge @VCE_LEAST@) and (vce le @VCE_GREATEST@)
    if inside eq 0
      echo "error: CE unit $unit of {$stage} sits at $&vce V, outside @VCE_LEAST@ to @VCE_GREATEST@ V"
      quit 1
    end
  end
end}
}

# Deck around one device under test
# The surroundings are the sp and noise benches': supply through 1 nH and
# 0.5 ohm of wiring, a sink of 50 uA with its compliance at each IREF pin, the
# range pin from a CMOS driver, and 500 Newton steps for the operating point,
# which is checked against the window before the analysis.
proc model_bench::deck {name title body control stages} {
    variable dir
    variable root
    variable range
    set path [file join $dir $name.sp]
    set channel [open $path w]
    puts $channel "* model bench: $title"
    puts $channel ""
    puts $channel ".include [environment SIGNOFF_HEADER]"
    puts $channel ".include [environment SIGNOFF_NETLIST]"
    puts $channel ".include [file join $root spice invar_dband.sp]"
    puts $channel {
vsupply supply 0 dc {vdd}
lwire supply wire 1n
rwire wire vcc 0.5
iref1 iref1 0 50u
rcomp1 iref1 0 10meg
iref2 iref2 0 50u
rcomp2 iref2 0 10meg
vrange rangedrv 0 dc {hg*vdd}
rrange rangedrv range 100
.option itl1=500
* a 100 Gohm shunt from every node to ground, noiseless in ngspice's matrix
* With the RF path's leaves and feeds, gmin and source stepping both failed
* in some cases and the transient operating point left the macro unbiased
* (doc/notes/bench_operating_point.md); it moves S21 by about 1e-4 dB.
.option rshunt=1e11
}
    puts $channel $body
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "let idd_ma = -1000 * i(vsupply)"
    puts $channel {echo "idd_ma = $&idd_ma"}
    puts $channel [operating_point_check $stages $range]
    puts $channel $control
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $path
}

# Control lines of an S-parameter run at 140 GHz
# Touchstone needs two points or more, so 140 GHz is the middle of three.
proc model_bench::sp_control {s2p} {
    return "sp lin 3 139g 141g\nlet Rbase = 50\nwrs2p $s2p"
}

# Control lines of a noise run at 140 GHz from a source of rs ohm at 290 K
# The noise factor is inoise^2 / (4 k T0 Rs), with inoise referred to the
# source in series with Rs; the source's own share must read 290 K, as in
# the noise bench, which also holds the resistor there through dtemp.
proc model_bench::noise_control {output rs} {
    return [string map [list @OUT@ $output @RS@ $rs] {
let source_offset = 16.85 - @rsource[temp]
alter rsource dtemp = source_offset
noise v(@OUT@) vsource lin 1 140g 140g 1
strcmp plot_differs $curplot noise1
if $plot_differs ne 0
  echo "error: .noise made no noise plot"
  quit 1
end
let boltzmann_constant = 1.380649e-23
let gain = onoise_spectrum/inoise_spectrum
let source_kelvin = (onoise_rsource/gain)^2/(4*boltzmann_constant*@RS@)
let source_held = abs(source_kelvin - 290) lt 0.01
if source_held eq 0
  echo "error: the source resistor's noise is not at 290 K"
  quit 1
end
let noise_factor = inoise_spectrum^2/(4*boltzmann_constant*290*@RS@)
echo "noise_factor = $&noise_factor"}]
}

# Run one deck in the run folder
proc model_bench::ngspice {deck} {
    variable dir
    puts stderr "model_bench.tcl: running [file tail $deck]"
    set log [file rootname $deck].log
    # Run in the run folder, where wrs2p writes
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck >& $log} message]
    cd $here
    if {$failed} {
        error "$deck: ngspice failed ($message); see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line]} {
            error "$deck: ngspice reported '[string trim $line]'; see $log"
        }
    }
    return $log
}

# The 140 GHz point of a Touchstone file
proc model_bench::point {s2p} {
    variable frequency
    foreach point [sparam::read_touchstone $s2p] {
        if {abs([lindex $point 0] - $frequency) <= 1.0} {
            return $point
        }
    }
    error "$s2p: no point at 140 GHz"
}

# Model figures from Icarus
# The model is compiled with the figures file given, and run at this corner
# and range; benches/model_top.sv prints the figures.
proc model_bench::run_model {name figures_file corner range} {
    variable dir
    variable root
    puts stderr "model_bench.tcl: running the model on $figures_file"
    set image [file join $dir $name.vvp]
    set log [file join $dir $name.log]
    set sources [list [file join $root model complex_math.sv] \
        [file join $root model invar_dband.sv] [file join $root benches model_top.sv]]
    if {[catch {exec iverilog -g2012 -o $image \
            "-DINVAR_DBAND_FIGURES_FILE=\"$figures_file\"" \
            "-DINVAR_DBAND_CORNER=\"$corner\"" {*}$sources >& $log} message]} {
        error "iverilog failed on $figures_file ($message); see $log"
    }
    if {[catch {exec vvp -n $image +RANGE=$range >>& $log} message]} {
        error "the model failed to run on $figures_file ($message); see $log"
    }
    read_figures $log {model_s21_db model_nf_db model_s11_db model_s22_db model_idd_ma}
}

# S-parameters, supply current and noise factor of a two-port from 50 ohm
# Returns {point idd_ma noise_factor}, the point at 140 GHz.
proc model_bench::two_port {name title input output instance stages} {
    variable dir
    set ports [string map [list @IN@ $input @OUT@ $output @X@ $instance] {
vport1 @IN@ 0 dc 0 ac 1 portnum 1 z0 50
vport2 @OUT@ 0 dc 0 ac 1 portnum 2 z0 50
@X@
}]
    set log [ngspice [deck ${name}_sp "$title, S-parameters at 140 GHz" $ports [sp_control $name.s2p] $stages]]
    set idd [dict get [read_figures $log idd_ma] idd_ma]
    set point [point [file join $dir $name.s2p]]
    set source [string map [list @IN@ $input @OUT@ $output @X@ $instance] {
vsource source 0 dc 0 ac 1
rsource source @IN@ 50
rload @OUT@ 0 50 noisy=0
@X@
}]
    set log [ngspice [deck ${name}_noise "$title, noise factor from 50 ohm at 140 GHz" $source \
        [noise_control $output 50] $stages]]
    list $point $idd [dict get [read_figures $log noise_factor] noise_factor]
}

proc model_bench::main {} {
    variable dir
    variable root
    variable range
    variable sources
    variable frequency
    set dir [environment SIGNOFF_DIR]
    set root [pwd]
    set corner [environment SIGNOFF_CORNER]
    set range [environment SIGNOFF_HG]
    if {$range ni {0 1 0.0 1.0}} {
        error "model_bench: SIGNOFF_HG is $range, neither 0 nor 1"
    }
    set range [expr {int($range)}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    # Series block in section 2's port, 1 nF: -j1.1 mohm at 140 GHz
    set block 1e-9

    # Section 1 between 50 ohm ports
    lassign [two_port section1 input_stage rfin b2 "xsection rfin b2 vcc iref1 range 0 input_stage" \
        xsection.xcore1] section1 i1 f1

    # Section 2: S-parameters through the port's DC block
    # Stage 2 biases its own base, so each source reaches it through an ideal
    # 1 nF block, whose reactance is counted in the source's admittance.
    set deck [deck section2_sp "output_stage, S-parameters at 140 GHz" [string map [list @C@ $block] {
vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock p1 b2 @C@
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xsection b2 rfout vcc iref2 range 0 output_stage
}] [sp_control section2.s2p] xsection.xcore2]
    set log [ngspice $deck]
    set i2 [dict get [read_figures $log idd_ma] idd_ma]
    set section2 [point [file join $dir section2.s2p]]

    # Section 2: noise factor from four sources
    set index 0
    set fits {}
    foreach gamma $sources {
        incr index
        lassign [impedance $gamma] rs xs
        # A capacitive source blocks DC itself
        # Behind the 1 nF block it would leave a node between two capacitors.
        set blocked [expr {$xs > -1e-9}]
        if {$xs > 1e-9} {
            set reactance "lsource sx p1 [format %.9g [expr {$xs / $omega}]]"
        } elseif {$xs < -1e-9} {
            set reactance "csource sx b2 [format %.9g [expr {-1.0 / ($omega * $xs)}]]"
        } else {
            set xs 0.0
            set reactance "vlink sx p1 dc 0"
        }
        if {$blocked} {
            set reactance "$reactance\ncblock p1 b2 $block"
        }
        set body [string map [list @RS@ [format %.9g $rs] @X@ $reactance] {
vsource source 0 dc 0 ac 1
rsource source sx @RS@
@X@
rload rfout 0 50 noisy=0
xsection b2 rfout vcc iref2 range 0 output_stage
}]
        set deck [deck section2_noise$index "output_stage, noise factor from $rs + j$xs ohm at 140 GHz" \
            $body [noise_control rfout [format %.9g $rs]] xsection.xcore2]
        set factor [dict get [read_figures [ngspice $deck] noise_factor] noise_factor]
        if {$blocked} {
            set xs [expr {$xs - 1.0 / ($omega * $block)}]
        }
        lappend fits [list {*}[divide {1.0 0.0} [list $rs $xs]] $factor]
    }
    set noise2 [noise_parameters $fits]

    # The model's figures for this corner and range
    set figures_file [file join $dir invar_dband_figures.svh]
    set channel [open $figures_file w]
    puts $channel "// Figures of invar_dband's sections at 140 GHz, written by tools/model_bench.tcl"
    puts $channel "// at corner $corner, RANGE $range, from simulations of the sections alone"
    puts $channel [figures_line $corner $range $section1 $section2 $f1 $noise2 $i1 $i2]
    close $channel
    set model [run_model model_fresh $figures_file $corner $range]

    # The model on its committed table
    # A table without this corner leaves the table's figures unprinted, so
    # that their rows fail as not measured while the others are judged.
    set table_file [file join $root model invar_dband_figures.svh]
    if {[catch {run_model model_table $table_file $corner $range} table]} {
        set table_note $table
        set table ""
    }

    # The whole macro on transistors
    lassign [two_port macro invar_dband rfin rfout "xdut rfin rfout vcc iref1 iref2 range 0 invar_dband" \
        {xdut.xinput.xcore1 xdut.xoutput.xcore2}] macro idd factor
    set transistors [dict create \
        s21_db [sparam::magnitude_db [lindex $macro 2]] \
        nf_db [expr {10.0 * log10($factor)}] \
        s11_db [sparam::magnitude_db [lindex $macro 1]] \
        s22_db [sparam::magnitude_db [lindex $macro 4]] \
        idd_ma $idd]

    # Report each figure, then the model's errors
    lassign $noise2 fmin rn gopt bopt
    puts [format "section1_s21_db = %.6f" [sparam::magnitude_db [lindex $section1 2]]]
    puts [format "section2_s21_db = %.6f" [sparam::magnitude_db [lindex $section2 2]]]
    puts [format "section1_nf_db = %.6f" [expr {10.0 * log10($f1)}]]
    puts [format "section2_nfmin_db = %.6f" [expr {10.0 * log10($fmin)}]]
    puts [format "section2_rn_ohm = %.6f" $rn]
    foreach name {s21_db nf_db s11_db s22_db idd_ma} {
        puts [format "macro_%s = %.6f" $name [dict get $transistors $name]]
        puts [format "model_%s = %.6f" $name [dict get $model model_$name]]
    }
    foreach name {s21_db nf_db s11_db s22_db} {
        set error [expr {abs([dict get $model model_$name] - [dict get $transistors $name])}]
        puts [format "%s_err_db = %.6f" [string range $name 0 end-3] $error]
    }
    set error [expr {100.0 * abs([dict get $model model_idd_ma] / $idd - 1.0)}]
    puts [format "idd_err_pct = %.6f" $error]
    if {$table eq ""} {
        puts "note: no table figures: [string map {\n { }} $table_note]"
        return
    }
    foreach name {s21_db nf_db} {
        set error [expr {abs([dict get $table model_$name] - [dict get $transistors $name])}]
        puts [format "table_%s_err_db = %.6f" [string range $name 0 end-3] $error]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::main} message]} {
        puts stderr "model_bench.tcl: $message"
        exit 1
    }
}
