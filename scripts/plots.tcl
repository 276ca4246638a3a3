#!/usr/bin/env tclsh
# Datasheet plots from the last signoff run: tclsh scripts/plots.tcl ?SPEC_FOLDER?
# The spectrum of one make thd record: tclsh scripts/plots.tcl thd SPECTRUM PNG

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require chancopier::measure 1.0

set mode datasheet
if {[lindex $argv 0] eq "thd"} {
    set mode thd
    lassign $argv -> thd_spectrum thd_png
    if {$thd_png eq ""} {
        puts stderr "usage: tclsh scripts/plots.tcl thd SPECTRUM PNG"
        exit 1
    }
    set spec_folder ""
} else {
    lassign $argv spec_folder
    if {$spec_folder eq ""} {
        set spec_folder [file join $root build signoff chancopier spec]
    }
}
set work [file join $root build plots]
set doc [file join $root doc]
set corners {tt ss_cold ff_hot}
set colours {tt "#1f5fa8" ss_cold "#2e8b3e" ff_hot "#c0392b"}
set largest_png 200000
file mkdir $work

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
    return [clock format [file mtime $path] -format %Y-%m-%d]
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

# settling: vout through the bench, with the instants 2 us into each read
proc PlotSettle {} {
    set commands {}
    set instants {}
    foreach corner $::corners {
        set trace [Inputs settle $corner settle_trace.txt]
        set rows [ReadColumns $trace 2]
        set held [ReadHeld [Inputs settle $corner held.txt]]
        foreach name {rise_at fall_at} {
            if {![dict exists $held $name]} {
                error "[Inputs settle $corner held.txt] has no $name"
            }
            lappend instants [dict get $held $name]
        }
        set colour [dict get $::colours $corner]
        lappend commands "'$trace' using (\$1*1e6):2 with lines lw 1.2 lc rgb '$colour' title '$corner' noenhanced"
    }
    set lines [list \
        "set xlabel 'Time (us)'" \
        "set ylabel 'vout (V)'" \
        "set title 'Full-scale steps both ways, 8 us reads'" \
        "set key top right" \
        "set xrange \[0:26\]"]
    set index 1
    foreach instant [lsort -real -unique $instants] {
        set at [expr {$instant * 1e6}]
        lappend lines "set arrow $index from $at, graph 0 to $at, graph 1 nohead dt 2 lc rgb '#444444'"
        lappend lines "set label $index '2 us into the read' at $at, graph 0.5 rotate by 90 offset -0.8,0 font ',8'"
        incr index
    }
    lappend lines "plot [join $commands {, }]"
    Draw settle "Extracted core, signoff run of signoff/chancopier.toml, [RunDate [Inputs settle tt settle_trace.txt]]" $lines
}

proc LoopFile {configuration current} {
    if {$configuration eq ""} {
        return loop_gain_$current.txt
    }
    return loop_gain_${configuration}_$current.txt
}

# loop gain and phase, one pair of panels for each configuration: colour for the corner,
# dashes for the current
proc PlotLoop {name bench configurations} {
    set dashes {-10e-6 1 0 2 10e-6 3}
    set panels [llength $configurations]
    set titles {ota "OTA loop gain, broken between out and fb" cascode "Regulated cascode loop gain, broken at the source of Mc"}
    set lines [list \
        "set multiplot layout 2,$panels title '[dict get $titles $name]' margins 0.09,0.97,0.12,0.9 spacing 0.09,0.12" \
        "set logscale x" \
        "set format x '10^{%T}'" \
        "set xrange \[1:1e9\]" \
        "set xlabel 'Frequency (Hz)'"]
    foreach quantity {gain phase} column {2 3} label {"Gain (dB)" "Phase (deg)"} {
        foreach configuration $configurations {
            set commands {}
            foreach corner $::corners {
                foreach current [dict keys $dashes] {
                    set path [Inputs $bench $corner [LoopFile $configuration $current]]
                    ReadColumns $path 3
                    lappend commands "'$path' using 1:$column with lines lc rgb '[dict get $::colours $corner]' dt [dict get $dashes $current] notitle"
                }
            }
            lappend lines "set ylabel '$label'"
            lappend lines "set title '[expr {$configuration eq "" ? "Read" : [string totitle $configuration]}]'"
            if {$quantity eq "gain"} {
                lappend lines "set arrow 1 from 1, first 0 to 1e9, first 0 nohead lc rgb '#444444'"
                lappend lines "set key off"
            } else {
                lappend lines "unset arrow"
                lappend lines "set key bottom left font ',8' spacing 0.9"
                foreach corner $::corners {
                    lappend commands "NaN with lines lw 2 lc rgb '[dict get $::colours $corner]' title '$corner' noenhanced"
                }
                dict for {current dash} $dashes {
                    lappend commands "NaN with lines lc rgb '#444444' dt $dash title '[format %g [expr {$current * 1e6}]] uA'"
                }
            }
            lappend lines "plot [join $commands {, }]"
        }
    }
    lappend lines "unset multiplot"
    set first [Inputs $bench tt [LoopFile [lindex $configurations 0] 0]]
    Draw loop_$name "Extracted core, signoff run of signoff/chancopier.toml, [RunDate $first]" $lines 600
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

if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is not installed (apt-get install gnuplot-nox)"
    exit 1
}

if {$mode eq "thd"} {
    if {[catch {PlotThdRecord [file normalize $thd_spectrum] [file normalize $thd_png]} message]} {
        puts stderr "plots: thd: $message"
        exit 1
    }
    exit 0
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
