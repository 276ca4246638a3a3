#!/usr/bin/env tclsh
# Offset, droop or settling of a held-output bench: tclsh benches/held_post.tcl offset|droop|settle ?FOLDER?
# The deck leaves held.txt ("name = value" lines) and, for settle, settle_trace.txt (time, vout).

proc Fail {message} {
    puts stderr "held_post: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
if {[catch {package require chancopier::measure 1.0} message]} {
    Fail "cannot load the measurement package: $message"
}

lassign $argv kind folder
if {$kind ni {offset droop settle} || [llength $argv] > 2} {
    Fail "usage: tclsh benches/held_post.tcl offset|droop|settle ?FOLDER?"
}
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        Fail "no run folder: set SIGNOFF_DIR or give the folder"
    }
    set folder $env(SIGNOFF_DIR)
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
foreach line [ReadLines [file join $folder held.txt]] {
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
            foreach line [ReadLines [file join $folder settle_trace.txt]] {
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
            foreach step {rise fall} {
                set error [::chancopier::measure::settling_error_pct $times $outputs \
                    [Value ${step}_final] $span [Value ${step}_at]]
                puts [format "%s_pct = %.6g" $step $error]
                lappend errors $error
            }
            puts [format "error_pct = %.6g" [::chancopier::measure::worst_max $errors]]
        }
    }
} message]} {
    Fail $message
}
