#!/usr/bin/env tclsh
# The model bench: block runs give the channel model its parameters, then the model is held
# to a transistor sweep of its own and runs the THD record.
# usage: tclsh scripts/model_bench.tcl (under signoff), or thd PARAMETERS FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require chancopier::deck 1.0
package require chancopier::measure 1.0
namespace import ::chancopier::measure::*

proc Fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

set full_scale 10e-6
set parameter_names {A0 A1 A2 A3 WRITE_LEVEL LAG0 LAG1 LAG2 GATE0 GATE1 GATE2 SETTLE_TAU DROOP
    VDD VREF IREF}
set record_samples 4096
set record_cycles 21
set record_amplitude 9e-6

# block and channel decks, each in its own folder under the run folder
proc Block {name} {
    global root run_dir preamble
    set folder [file join $run_dir $name]
    ::chancopier::deck::write_run benches/$name.sp $root $folder $preamble
    if {[catch {::chancopier::deck::run $folder} log]} {
        Fail $log
    }
    return $log
}

proc Figure {figures name block} {
    if {![dict exists $figures $name]} {
        Fail "$block printed no $name"
    }
    return [dict get $figures $name]
}

proc Cubic {coefficients m} {
    lassign $coefficients a0 a1 a2 a3
    return [expr {$a0 + $a1 * $m + $a2 * $m * $m + $a3 * $m * $m * $m}]
}

# quadratic through three points at m = -1, 0, +1
proc Quadratic {low middle high} {
    return [list $middle [expr {($high - $low) / 2.0}] [expr {($high + $low) / 2.0 - $middle}]]
}

# Icarus, with the parameters as the bench's top-level parameters
proc RunModel {parameters folder arguments} {
    global root
    file mkdir $folder
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -P model_bench.$name=$value
    }
    set binary [file join $folder model_bench.vvp]
    if {[catch {exec iverilog -g2012 -o $binary {*}$overrides \
            [file join $root benches model_bench.sv] [file join $root model chancopier.sv] \
            [file join $root rtl chancopier_sequencer.sv] 2>@1} message]} {
        Fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} message]} {
        Fail "vvp: $message"
    }
}

proc ReadParameters {path} {
    global parameter_names
    if {[catch {open $path r} channel]} {
        Fail "cannot read the parameters: $channel"
    }
    set parameters {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set parameters $name $value
        }
    }
    close $channel
    foreach name $parameter_names {
        if {![dict exists $parameters $name]
                || ![string is double -strict [dict get $parameters $name]]} {
            Fail "$path has no number for $name"
        }
    }
    return $parameters
}

# the coherent sine record; writes record.txt and spectrum.txt, returns its figures
proc Record {parameters folder} {
    global record_samples record_cycles record_amplitude
    set path [file join $folder record.txt]
    RunModel $parameters $folder [list +record=$path +samples=$record_samples \
        +cycles=$record_cycles +amplitude=$record_amplitude]
    if {[catch {record_figures [read_record $path] $record_cycles} figures]} {
        Fail $figures
    }

    set frequency [expr {$record_cycles * 200e3 / $record_samples}]
    set out [open [file join $folder spectrum.txt] w]
    puts $out "# frequency_hz level_dbc, model record of $record_samples reads at 200 kS/s"
    set bin 0
    foreach level [dict get $figures spectrum_db] {
        puts $out [format "%.3f %.3f" [expr {$bin * 200e3 / $record_samples}] $level]
        incr bin
    }
    close $out
    dict set figures frequency $frequency
    return $figures
}

# The signoff corner named by the parameters' first line ("# channel model at CORNER, ..."),
# described with its process, supply, temperature and passives
proc ParametersCorner {path} {
    global root
    package require chancopier::conditions 1.0
    if {[catch {open $path r} channel]} {
        Fail "cannot read the parameters: $channel"
    }
    set first [gets $channel]
    close $channel
    if {![regexp {^# channel model at (\w+), (.*)$} $first -> corner origin]} {
        Fail "$path does not name its corner on its first line (# channel model at CORNER, ...)"
    }
    set corners [::chancopier::conditions::read_corners \
        [file join $root signoff chancopier.limits.toml]]
    if {![dict exists $corners $corner]} {
        Fail "$path names the corner $corner, which signoff/chancopier.limits.toml does not define"
    }
    set conditions [dict merge [dict get $corners $corner] \
        [dict create corner $corner signoff $corner warnings {}]]
    return [list [::chancopier::conditions::describe $conditions] $origin]
}

# make thd: the record on parameters that the model bench wrote
if {[lindex $argv 0] eq "thd"} {
    lassign $argv -> parameters_path folder
    if {$folder eq ""} {
        Fail "usage: tclsh scripts/model_bench.tcl thd PARAMETERS FOLDER"
    }
    lassign [ParametersCorner $parameters_path] described origin
    set parameters [ReadParameters $parameters_path]
    set figures [Record $parameters $folder]
    puts "model record: real-number model (model/chancopier.sv) in Icarus, with the RTL sequencer"
    puts "parameters: $parameters_path, $origin"
    puts "conditions: $described"
    puts [format "sine: %.1f uA at %.4f Hz, %d reads at 200 kS/s, vref %s V, iref %s A" \
        [expr {$record_amplitude * 1e6}] [dict get $figures frequency] $record_samples \
        [dict get $parameters VREF] [dict get $parameters IREF]]
    puts [format "thd_dbc = %.2f dBc  (THD of the model's record, harmonics 2 to 10 folded)" \
        [dict get $figures thd_db]]
    puts [format "sfdr_db = %.2f dB  (fundamental against the largest other bin)" \
        [dict get $figures sfdr_db]]
    set order 2
    foreach level [dict get $figures harmonics_db] {
        puts [format "harmonic %d: %.2f dBc" $order $level]
        incr order
    }
    exit 0
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD
        SIGNOFF_VREF SIGNOFF_IREF} {
    if {![info exists env($name)] || $env($name) eq ""} {
        Fail "$name is not set; run through signoff"
    }
}
set run_dir $env(SIGNOFF_DIR)
set preamble [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]

# core: held current over the 21 levels, read into its own neighbours
Block core_nl
set core_points [read_sweep [file join $run_dir core_nl nl_levels.txt]]

# core: idle current in write, droop across a lengthened read
set hold [::chancopier::deck::figures [Block model_hold]]
set idle_current [Figure $hold idle_current model_hold]
set droop [Figure $hold droop_a_per_s model_hold]

# OTA: its own transfer and step
set ota_log [Block model_ota]
set ota [fit_sweep [read_sweep [file join $run_dir model_ota ota_transfer.txt]]]
set settle_tau [Figure [::chancopier::deck::figures $ota_log] settle_tau_s model_ota]

# sensor pin lag and G's settling at -10, 0 and +10 uA
set input_log [Block model_input]
set lags {}
set gates {}
foreach line [split $input_log \n] {
    if {[regexp {^input_level (\S+) lag_s (\S+) gate_tau_s (\S+)$} $line -> level lag gate]} {
        lappend lags $lag
        lappend gates $gate
    }
}
if {[llength $lags] != 3} {
    Fail "model_input gave [llength $lags] of 3 levels"
}
foreach value [concat $lags $gates] {
    if {![string is double -strict $value] || $value <= 0.0} {
        Fail "model_input gave a time constant of \"$value\""
    }
}

# read transfer: the core's held current, pushed into y, through the OTA's own cubic
set composed {}
foreach point $core_points {
    lassign $point current held
    lappend composed [list $current [Cubic $ota [expr {$held / $full_scale}]]]
}
lassign [fit_sweep $composed] a0 a1 a2 a3

set parameters [dict create A0 $a0 A1 $a1 A2 $a2 A3 $a3 \
    WRITE_LEVEL [Cubic $ota [expr {$idle_current / $full_scale}]] \
    SETTLE_TAU $settle_tau DROOP $droop \
    VDD $env(SIGNOFF_VDD) VREF $env(SIGNOFF_VREF) IREF $env(SIGNOFF_IREF)]
foreach name {LAG0 LAG1 LAG2} value [Quadratic {*}$lags] {
    dict set parameters $name $value
}
foreach name {GATE0 GATE1 GATE2} value [Quadratic {*}$gates] {
    dict set parameters $name $value
}
set out [open [file join $run_dir parameters.txt] w]
puts $out "# channel model at $env(SIGNOFF_CORNER), from block runs of the extracted core and the OTA"
dict for {name value} $parameters {
    puts $out "$name = $value"
}
close $out

# transistors: the whole channel's own 21-level sweep, vout of the core_nl run above
set transistor_nl [nl_pct [fit_sweep [read_sweep [file join $run_dir core_nl vout_levels.txt]]]]

# model: the same levels, then the record
set model_dir [file join $run_dir model]
RunModel $parameters $model_dir [list +levels=[file join $model_dir levels.txt]]
set model_nl [nl_pct [fit_sweep [read_sweep [file join $model_dir levels.txt]]]]
set record [Record $parameters $model_dir]

dict for {name value} $parameters {
    puts "parameter $name $value"
}
puts [format "nl_model_pct = %.6g" $model_nl]
puts [format "nl_transistor_pct = %.6g" $transistor_nl]
puts [format "nl_match_pp = %.6g" [expr {abs($model_nl - $transistor_nl)}]]
puts [format "thd_dbc = %.4f" [dict get $record thd_db]]
puts [format "sfdr_db = %.4f" [dict get $record sfdr_db]]
