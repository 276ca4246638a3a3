#!/usr/bin/env tclsh
# Datasheet plots from the last signoff run: tclsh scripts/plots.tcl ?SPEC_FOLDER?
# The spectrum of one make thd record: tclsh scripts/plots.tcl thd SPECTRUM PNG

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require chancopier::measure 1.0

set work [file join $root build plots]
set doc [file join $root doc]
set corners {tt ss_cold ff_hot}
set colours {tt "#1f5fa8" ss_cold "#2e8b3e" ff_hot "#c0392b"}
set largest_png 200000
set spec_folder [file join $root build signoff chancopier spec]

proc Inputs {bench corner name} {
    return [file join $::spec_folder $bench $corner $name]
}

# numeric columns of a text file; a missing or garbled file is an error
proc ReadColumns {path count} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != $count} {
            error "$path: expected $count columns, got '[string trim $line]'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path: not a number in '[string trim $line]'"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two points"
    }
    return $rows
}

proc ReadHeld {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set values [dict create]
    foreach line [split [string trim [read $handle]] \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            close $handle
            error "$path: unreadable line '$line'"
        }
        dict set values $name $value
    }
    close $handle
    return $values
}

proc WriteData {name rows} {
    set path [file join $::work $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc Relative {path} {
    set prefix $::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc RunDate {path} {
    return [clock format [file mtime $path] -format %Y-%m-%d -gmt 1]
}

# one gnuplot script a plot, with the run named under the plot
proc Draw {name source lines {height 460} {png ""}} {
    if {$png eq ""} {
        set png [file join $::doc chancopier_$name.png]
    }
    set script [file join $::work $name.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 720,$height font 'DejaVu Sans,9'"
    puts $handle "set output '$png'"
    puts $handle "set grid lc rgb '#d0d0d0'"
    puts $handle "set label 100 \"$source\" at screen 0.01,0.015 font ',7' tc rgb '#555555' noenhanced"
    puts $handle [join $lines \n]
    close $handle
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} message]} {
        file delete $png
        error "gnuplot failed on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        file delete $png
        error "gnuplot wrote no $png"
    }
    if {[file size $png] >= $::largest_png} {
        error "$png is [file size $png] bytes, over $::largest_png"
    }
    puts "plots: $name: [Relative $png], [file size $png] bytes"
}

# NL: each measured level and the fitted cubic against the cubic's end-point line, in % of
# the span 2 a1, so the curve's peak is the nl figure
proc PlotNl {} {
    set commands {}
    foreach corner $::corners {
        set path [Inputs nl $corner nl_levels.txt]
        if {![file readable $path]} {
            error "$path is missing"
        }
        set points [::chancopier::measure::read_sweep $path]
        lassign [::chancopier::measure::fit_sweep $points] a0 a1 a2 a3
        set measured {}
        foreach point $points {
            lassign $point current output
            set m [expr {$current / 10e-6}]
            set line [expr {$a0 + $a2 + ($a1 + $a3) * $m}]
            lappend measured [list [expr {$current * 1e6}] [expr {100.0 * ($output - $line) / (2.0 * abs($a1))}]]
        }
        set fitted {}
        for {set step -100} {$step <= 100} {incr step} {
            set m [expr {$step / 100.0}]
            set deviation [expr {$a2 * ($m * $m - 1.0) + $a3 * ($m * $m * $m - $m)}]
            lappend fitted [list [expr {$m * 10.0}] [expr {100.0 * $deviation / (2.0 * abs($a1))}]]
        }
        set colour [dict get $::colours $corner]
        lappend commands "'[WriteData nl_$corner.dat $measured]' with points pt 7 ps 0.6 lc rgb '$colour' title '$corner' noenhanced"
        lappend commands "'[WriteData nl_fit_$corner.dat $fitted]' with lines lw 1.5 lc rgb '$colour' notitle"
    }
    Draw nl "Extracted core, signoff run of signoff/chancopier.toml, [RunDate [Inputs nl tt nl_levels.txt]]" [list \
        "set xlabel 'Input current (uA)'" \
        "set ylabel 'Deviation from the end-point line (% of span)'" \
        "set title 'Held output against input: points measured, lines the fitted cubic'" \
        "set key top left" \
        "set xrange \[-10.5:10.5\]" \
        "plot [join $commands {, }]"]
}

# Phase windows of a deck's pwl source: the spans where it sits at {vdd}
proc HighWindows {deck source} {
    if {![file readable $deck]} {
        error "$deck is missing"
    }
    set handle [open $deck]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    if {![regexp -line "^$source \\S+ 0 pwl\\((\[^)\]*)\\)" $text -> points]} {
        error "$deck has no pwl source $source"
    }
    set windows {}
    set level 0
    set before 0
    foreach {time value} [regsub -all {(\d)u\M} [string map {\{ "" \} ""} $points] {\1e-6}] {
        if {![string is double -strict $time]} {
            error "$deck: $source has a time '$time'"
        }
        if {$value ni {0 vdd}} {
            error "$deck: $source has a level '$value'"
        }

        # each edge is taken where its ramp starts
        set high [expr {$value eq "vdd"}]
        if {$high && !$level} {
            set rise $before
        } elseif {!$high && $level} {
            lappend windows [list $rise $before]
        }
        set level $high
        set before $time
    }
    if {[llength $windows] == 0} {
        error "$deck: $source never rises"
    }
    return $windows
}

# settling: vout through the bench with the reads shaded, and below it the error against the
# end of each read in % of span, on a log scale around the instant 2 us into the read
proc PlotSettle {} {
    set reads [HighWindows [Inputs settle tt run.sp] vphi2]
    set traces {}
    set errors {}
    set figures {}
    set instants {}
    foreach corner $::corners {
        set trace [Inputs settle $corner settle_trace.txt]
        set rows [ReadColumns $trace 2]
        set held [ReadHeld [Inputs settle $corner held.txt]]
        foreach name {r_ohm rise_at fall_at rise_final fall_final} {
            if {![dict exists $held $name]} {
                error "[Inputs settle $corner held.txt] has no $name"
            }
        }
        set span [expr {2.0 * [dict get $held r_ohm] * 10e-6}]
        set colour [dict get $::colours $corner]
        lappend traces "'$trace' using (\$1*1e6):2 with lines lw 1.2 lc rgb '$colour' title '$corner' noenhanced"

        foreach step {rise fall} dash {1 2} {
            set at [dict get $held ${step}_at]
            set final [dict get $held ${step}_final]
            set start [expr {$at - 2e-6}]
            if {![llength [lmap read $reads {expr {abs([lindex $read 0] - $start) < 5e-9 ? 1 : [continue]}}]]} {
                error "[Inputs settle $corner held.txt]: ${step}_at is not 2 us after a rise of phi2"
            }
            lappend instants [expr {$at * 1e6}]
            set curve {}
            foreach row $rows {
                lassign $row time value
                set since [expr {($time - $start) * 1e6}]
                if {$since >= 0.5 && $since <= 4.0} {
                    lappend curve [list $since [expr {max(100.0 * abs($value - $final) / $span, 1e-4)}]]
                }
            }
            if {[llength $curve] < 2} {
                error "$trace has no samples around 2 us into the $step read"
            }
            set times [lmap row $rows {lindex $row 0}]
            set values [lmap row $rows {lindex $row 1}]
            lappend figures [list 2.0 [::chancopier::measure::settling_error_pct $times $values $final $span $at]]
            lappend errors "'[WriteData settle_${step}_$corner.dat $curve]' with lines lw 1.2 lc rgb '$colour' dt $dash notitle"
        }
    }
    lappend errors "'[WriteData settle_figures.dat $figures]' with points pt 7 ps 0.7 lc rgb '#000000' title 'figure at 2 us'"
    lappend errors "NaN with lines lc rgb '#444444' dt 1 title 'rising step'" "NaN with lines lc rgb '#444444' dt 2 title 'falling step'"

    set lines [list \
        "set multiplot" \
        "set size 1,0.53" "set origin 0,0.45" \
        "set lmargin 10" "set rmargin 3" \
        "set xlabel 'Time (us)' offset 0,0.3" \
        "set ylabel 'vout (V)'" \
        "set title 'Full-scale steps both ways, 8 us reads (Phi2 shaded)'" \
        "set key bottom right opaque box lc rgb '#ffffff'" \
        "set xrange \[0:26.5\]" \
        "set yrange \[0.2:1.6\]"]
    set index 1
    foreach read $reads {
        lassign $read rise fall
        lappend lines "set object $index rect from [expr {$rise * 1e6}], graph 0 to [expr {$fall * 1e6}], graph 1 behind fc rgb '#ececec' fs solid noborder"
        lappend lines "set label $index 'read' at [expr {($rise + $fall) / 2 * 1e6}], graph 0.95 center font ',8' tc rgb '#666666'"
        incr index
    }
    foreach at [lsort -real -unique $instants] {
        lappend lines "set arrow $index from $at, graph 0 to $at, graph 1 nohead dt 2 lc rgb '#444444'"
        lappend lines "set label $index '2 us' at $at, graph 0.55 left offset 0.4,0 font ',8'"
        incr index
    }
    lappend lines "plot [join $traces {, }]" "unset object" "unset arrow"
    for {set used 1} {$used < $index} {incr used} {
        lappend lines "unset label $used"
    }
    lappend lines \
        "set size 1,0.4" "set origin 0,0.04" \
        "set title 'Error against the end of the read' offset 0,-0.4" \
        "set xlabel 'Time after phi2 rises (us)'" \
        "set ylabel 'Error (% of span)'" \
        "set logscale y" "set format y '%g'" \
        "set xrange \[0.5:4\]" "set yrange \[1e-3:10\]" \
        "set key top right opaque box lc rgb '#ffffff' spacing 0.9" \
        "set arrow 1 from 2, graph 0 to 2, graph 1 nohead dt 2 lc rgb '#444444'" \
        "set arrow 2 from graph 0, first 0.1 to graph 1, first 0.1 nohead lc rgb '#c0392b'" \
        "set label 1 'limit 0.1 %' at graph 0.01, first 0.1 offset 0,0.6 font ',8' tc rgb '#c0392b'" \
        "plot [join $errors {, }]" \
        "unset multiplot"
    Draw settle "Extracted core, signoff run of signoff/chancopier.toml, [RunDate [Inputs settle tt settle_trace.txt]]" $lines 640
}

proc LoopFile {configuration current} {
    if {$configuration eq ""} {
        return loop_gain_$current.txt
    }
    return loop_gain_${configuration}_$current.txt
}

# crossover and phase margin of one loop as the bench measures them: the last 0 dB crossing
# of the gain, and 180 degrees plus the phase there
proc Crossover {path rows} {
    set found ""
    set previous ""
    foreach row $rows {
        if {$previous ne "" && ([lindex $previous 1] > 0) != ([lindex $row 1] > 0)} {
            set found [list $previous $row]
        }
        set previous $row
    }
    if {$found eq ""} {
        error "$path never crosses 0 dB"
    }
    lassign $found low high
    lassign $low f1 g1 p1
    lassign $high f2 g2 p2
    set fraction [expr {$g1 / ($g1 - $g2)}]
    set frequency [expr {$f1 + $fraction * ($f2 - $f1)}]
    set phase [expr {$p1 + $fraction * ($p2 - $p1)}]
    return [list $frequency [expr {180.0 + $phase}]]
}

# the bench's own margin at a corner, which the plotted margins must reproduce
proc BenchMargin {bench corner} {
    set log [Inputs $bench $corner run.log]
    if {![file readable $log]} {
        error "$log is missing"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set values [regexp -all -inline -line {^phase_margin_deg = (\S+)$} $text]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        error "$log has no single phase_margin_deg"
    }
    return [lindex $values 1]
}

proc Megahertz {frequency} {
    return [format %.3g [expr {$frequency / 1e6}]]
}

# loop gain and phase, one column of panels for each configuration: colour for the corner,
# dashes for the current. Every crossover is a dot, and the least margin is drawn to -180 deg.
proc PlotLoop {name bench configurations} {
    set dashes {-10e-6 1 0 2 10e-6 3}
    set panels [llength $configurations]
    set titles {ota "OTA loop gain, broken between out and fb" cascode "Regulated cascode loop gain, broken at the source of Mc"}

    # crossovers, checked against the bench's margin at each corner
    set crossings {}
    foreach corner $::corners {
        set least ""
        foreach configuration $configurations {
            foreach current [dict keys $dashes] {
                set path [Inputs $bench $corner [LoopFile $configuration $current]]
                lassign [Crossover $path [ReadColumns $path 3]] frequency margin
                dict set crossings $configuration $corner $current [list $frequency $margin]
                if {$least eq "" || $margin < $least} {
                    set least $margin
                }
            }
        }
        set bench_margin [BenchMargin $bench $corner]
        if {abs($least - $bench_margin) > 0.5} {
            error "$bench at $corner: the plotted loops give a margin of [format %.2f $least] deg, the bench $bench_margin deg"
        }
    }

    set lines [list \
        "set multiplot layout 2,$panels title '[dict get $titles $name]' margins 0.09,0.97,0.24,0.9 spacing 0.09,0.05" \
        "set logscale x" \
        "set xrange \[1:1e9\]"]
    foreach quantity {gain phase} column {2 3} label {"Gain (dB)" "Phase (deg)"} {
        foreach configuration $configurations {
            set commands {}
            set marks {}
            set worst ""
            foreach corner $::corners {
                foreach current [dict keys $dashes] {
                    set path [Inputs $bench $corner [LoopFile $configuration $current]]
                    lappend commands "'$path' using 1:$column with lines lc rgb '[dict get $::colours $corner]' dt [dict get $dashes $current] notitle"
                    lassign [dict get $crossings $configuration $corner $current] frequency margin
                    lappend marks [list $frequency [expr {$quantity eq "gain" ? 0 : $margin - 180.0}]]
                    if {$worst eq "" || $margin < [lindex $worst 1]} {
                        set worst [list $frequency $margin $corner $current]
                    }
                }
            }
            lassign $worst frequency margin corner current
            set where "$corner, [format %g [expr {$current * 1e6}]] uA"
            lappend lines "unset arrow" "unset label 1" "unset label 2" "set ylabel '$label'"
            if {$quantity eq "gain"} {
                lappend lines "set title '[expr {$configuration eq "" ? "Read" : [string totitle $configuration]}]'" \
                    "set format x ''" "unset xlabel" \
                    "set arrow 1 from 1, first 0 to 1e9, first 0 nohead lc rgb '#444444'" \
                    "set arrow 2 from $frequency, graph 0 to $frequency, first 0 nohead dt 2 lc rgb '#444444'" \
                    "set label 1 'crossover [Megahertz $frequency] MHz' at $frequency, graph 0.06 right offset -0.6,0 font ',8' noenhanced"
            } else {
                lappend lines "unset title" "set format x '10^{%T}'" "set xlabel 'Frequency (Hz)'" \
                    "set yrange \[-300:30\]" \
                    "set arrow 1 from 1, first -180 to 1e9, first -180 nohead dt 3 lc rgb '#444444'" \
                    "set arrow 2 from $frequency, first -180 to $frequency, first [expr {$margin - 180.0}] heads size screen 0.008,25 lw 1.5 lc rgb '#000000'" \
                    "set label 1 'margin [format %.1f $margin] deg' at $frequency, first -180 right offset -0.6,-0.8 font ',8' noenhanced" \
                    "set label 2 '($where)' at $frequency, first -180 right offset -0.6,-1.8 font ',8' noenhanced"
            }
            lappend commands "'[WriteData loop_${name}_${configuration}_$quantity.dat $marks]' with points pt 7 ps 0.5 lc rgb '#000000' notitle"

            # one key for the whole picture, under the panels, with the last panel
            if {$quantity eq "phase" && $configuration eq [lindex $configurations end]} {
                foreach corner $::corners {
                    lappend commands "NaN with lines lw 2 lc rgb '[dict get $::colours $corner]' title '$corner' noenhanced"
                }
                dict for {level dash} $dashes {
                    lappend commands "NaN with lines lc rgb '#444444' dt $dash title '[format %g [expr {$level * 1e6}]] uA'"
                }
                lappend commands "NaN with points pt 7 ps 0.5 lc rgb '#000000' title 'crossover'"
                lappend lines "set key at screen 0.5,0.095 center center horizontal maxcols 4 font ',8' samplen 3 width 1"
            } else {
                lappend lines "set key off"
            }
            lappend lines "plot [join $commands {, }]"
            if {$quantity eq "gain"} {
                lappend lines "set autoscale y"
            }
        }
    }

    lappend lines "unset multiplot"
    set first [Inputs $bench tt [LoopFile [lindex $configurations 0] 0]]
    Draw loop_$name "Extracted core, signoff run of signoff/chancopier.toml, [RunDate $first]" $lines 640
}

# THD spectrum of the real-number model. The model has no noise, so its floor is numerical,
# and bins below -160 dBc are drawn at the axis. The tenth harmonic is at 10.3 kHz, and the
# record has nothing above the noise floor beyond it.
proc SpectrumPanel {title path colour} {
    return [list \
        "set label 1 '$title' at graph 0.98, graph 0.9 right noenhanced" \
        "set xrange \[0:12\]" \
        "set yrange \[-160:10\]" \
        "set ylabel 'Level (dBc)'" \
        "plot '$path' using (\$1/1e3):(-160):(0):(\$2 < -160 ? 0 : \$2 + 160) with vectors nohead lw 1.2 lc rgb '$colour' notitle"]
}

proc PlotThd {} {
    set lines [list \
        "set multiplot layout 3,1 title 'Model: 4096 reads of a 9 uA sine at 200 kS/s' margins 0.1,0.97,0.1,0.92 spacing 0,0.04" \
        "unset xlabel" "set format x ''"]
    foreach corner $::corners {
        set path [Inputs model $corner [file join model spectrum.txt]]
        ReadColumns $path 2
        if {$corner eq [lindex $::corners end]} {
            lappend lines "set xlabel 'Frequency (kHz)'" "set format x '%g'"
        }
        lappend lines {*}[SpectrumPanel $corner $path [dict get $::colours $corner]]
    }
    lappend lines "unset multiplot"
    set first [Inputs model tt [file join model spectrum.txt]]
    Draw thd_model "Model with parameters from extracted-core block runs, signoff run of signoff/chancopier.toml, [RunDate $first]" $lines 700
}

# make thd: one record's spectrum, outside doc/
proc PlotThdRecord {spectrum png} {
    ReadColumns $spectrum 2
    set lines [list "set xlabel 'Frequency (kHz)'" \
        {*}[SpectrumPanel "Model: 4096 reads of a 9 uA sine at 200 kS/s" $spectrum "#1f5fa8"]]
    Draw thd_record "Model, [Relative $spectrum], [RunDate $spectrum]" $lines 460 $png
}

# The procedures above are sourced by the tests, which draw nothing.
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is not installed (apt-get install gnuplot-nox)"
    exit 1
}
file mkdir $work

if {[lindex $argv 0] eq "thd"} {
    lassign $argv -> thd_spectrum thd_png
    if {$thd_png eq ""} {
        puts stderr "usage: tclsh scripts/plots.tcl thd SPECTRUM PNG"
        exit 1
    }
    if {[catch {PlotThdRecord [file normalize $thd_spectrum] [file normalize $thd_png]} message]} {
        puts stderr "plots: thd: $message"
        exit 1
    }
    exit 0
}
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/plots.tcl ?SPEC_FOLDER?"
    exit 1
}
if {[llength $argv] == 1} {
    set spec_folder [file normalize [lindex $argv 0]]
}

set failed {}
foreach {name command} {
    nl PlotNl
    settle PlotSettle
    loop_ota {PlotLoop ota stab_ota {""}}
    loop_cascode {PlotLoop cascode stab_cascode {read write}}
    thd_model PlotThd
} {
    if {[catch {{*}$command} message]} {
        puts stderr "plots: $name: $message"
        lappend failed $name
    }
}
if {[llength $failed] > 0} {
    puts stderr "plots: not drawn: [join $failed {, }]"
    exit 1
}
