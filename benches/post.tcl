#!/usr/bin/env tclsh
# Figures of the held-output benches: tclsh benches/post.tcl nl ?FILE?, or nl_interleaved|offset|droop|settle ?FOLDER?
# nl fits nl_levels.txt, nl_interleaved each copier's nl_levels_a.txt and nl_levels_b.txt. The others read held.txt ("name = value" lines) and, for settle,
# settle_trace.txt (time, vout). Without a path, the run folder is SIGNOFF_DIR.

proc Fail {message} {
    puts stderr "post: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
if {[catch {package require chancopier::measure 1.0} message]} {
    Fail "cannot load the measurement package: $message"
}

lassign $argv kind path
if {$kind ni {nl nl_interleaved offset droop settle} || [llength $argv] > 2} {
    Fail "usage: tclsh benches/post.tcl nl ?FILE?, or nl_interleaved|offset|droop|settle ?FOLDER?"
}
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        Fail "no run folder: set SIGNOFF_DIR or give the path"
    }
    set path $env(SIGNOFF_DIR)
    if {$kind eq "nl"} {
        set path [file join $path nl_levels.txt]
    }
}

# cubic fit, NL and the static cubic's THD
if {$kind eq "nl"} {
    if {[catch {
        set points [::chancopier::measure::read_sweep $path]
        set coefficients [::chancopier::measure::fit_sweep $points]
        set nl [::chancopier::measure::nl_pct $coefficients]
        set endpoint [::chancopier::measure::endpoint_deviation_pct $points]
        set thd_090 [::chancopier::measure::thd_db $coefficients 0.9]
        set thd_100 [::chancopier::measure::thd_db $coefficients 1.0]
    } message]} {
        Fail $message
    }

    puts [format "nl_pct = %.6g" $nl]
    puts [format "endpoint_dev_pct = %.6g" $endpoint]
    # THD of the fitted static cubic, not of a sampled record
    puts [format "cubic_thd_090_db = %.6g" $thd_090]
    puts [format "cubic_thd_100_db = %.6g" $thd_100]
    foreach name {a0 a1 a2 a3} value $coefficients {
        puts [format "%s = %.9g" $name $value]
    }
    exit 0
}

# both copiers' sweeps, the worse copier's figures
if {$kind eq "nl_interleaved"} {
    set worst_nl 0.0
    set worst_endpoint 0.0
    foreach copier {a b} {
        if {[catch {
            set points [::chancopier::measure::read_sweep [file join $path nl_levels_$copier.txt]]
            set coefficients [::chancopier::measure::fit_sweep $points]
            set nl [::chancopier::measure::nl_pct $coefficients]
            set endpoint [::chancopier::measure::endpoint_deviation_pct $points]
        } message]} {
            Fail "copier [string toupper $copier]: $message"
        }
        puts [format "%s_nl_pct = %.6g" $copier $nl]
        puts [format "%s_endpoint_dev_pct = %.6g" $copier $endpoint]
        set worst_nl [expr {max($worst_nl, $nl)}]
        set worst_endpoint [expr {max($worst_endpoint, $endpoint)}]
    }
    puts [format "nl_pct = %.6g" $worst_nl]
    puts [format "endpoint_dev_pct = %.6g" $worst_endpoint]
    exit 0
}

proc ReadLines {path} {
    if {![file readable $path]} {
        Fail "$path is missing"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

# named values, every line must parse
set values [dict create]
foreach line [ReadLines [file join $path held.txt]] {
    if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
            || ![string is double -strict $value]} {
        Fail "unreadable line in held.txt: '$line'"
    }
    dict set values $name $value
}
proc Value {name} {
    if {![dict exists $::values $name]} {
        Fail "held.txt has no $name"
    }
    return [dict get $::values $name]
}

if {[catch {
    switch -- $kind {
        offset {
            set figure [::chancopier::measure::offset_na [Value held] [Value vref_level] [Value r_ohm]]
            puts [format "offset_na = %.6g" $figure]
        }
        droop {
            set figure [::chancopier::measure::droop_na [Value settled] [Value later] [Value r_ohm]]
            puts [format "droop_na = %.6g" $figure]
        }
        settle {
            set times {}
            set outputs {}
            foreach line [ReadLines [file join $path settle_trace.txt]] {
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
                        || ![string is double -strict [lindex $fields 1]]} {
                    Fail "unreadable line in settle_trace.txt: '$line'"
                }
                lappend times [lindex $fields 0]
                lappend outputs [lindex $fields 1]
            }
            set span [expr {2.0 * [Value r_ohm] * 10e-6}]
            set errors {}
            set final_errors {}
            foreach step {rise fall} level {10e-6 -10e-6} {
                set error [::chancopier::measure::settling_error_pct $times $outputs \
                    [Value ${step}_final] $span [Value ${step}_at]]
                puts [format "%s_pct = %.6g" $step $error]
                lappend errors $error

                # a channel that never moved settles perfectly onto the wrong level
                set final_error [::chancopier::measure::held_error_pct [Value ${step}_final] \
                    [Value vref_level] [Value r_ohm] $level]
                puts [format "%s_final_error_pct = %.6g" $step $final_error]
                lappend final_errors $final_error
            }
            puts [format "error_pct = %.6g" [::chancopier::measure::worst_max $errors]]
            puts [format "final_error_pct = %.6g" [::chancopier::measure::worst_max $final_errors]]
        }
    }
} message]} {
    Fail $message
}
