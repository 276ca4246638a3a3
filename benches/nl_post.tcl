#!/usr/bin/env tclsh
# Cubic fit, NL and THD of the nl bench's held levels: tclsh benches/nl_post.tcl ?FILE?

proc Fail {message} {
    puts stderr "nl_post: $message"
    exit 1
}

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
if {[catch {package require chancopier::measure 1.0} message]} {
    Fail "cannot load the measurement package: $message"
}

# sweep file
switch -- [llength $argv] {
    0 {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            Fail "no sweep file: set SIGNOFF_DIR to the run folder or give the file as the argument"
        }
        set path [file join $env(SIGNOFF_DIR) nl_levels.txt]
    }
    1 {
        set path [lindex $argv 0]
    }
    default {
        Fail "usage: tclsh benches/nl_post.tcl ?FILE?"
    }
}

# fit and figures
if {[catch {
    set points [::chancopier::measure::read_sweep $path]
    set coefficients [::chancopier::measure::fit_sweep $points]
    set nl [::chancopier::measure::nl_pct $coefficients]
    set thd_090 [::chancopier::measure::thd_db $coefficients 0.9]
    set thd_100 [::chancopier::measure::thd_db $coefficients 1.0]
} message]} {
    Fail $message
}

puts [format "nl_pct = %.6g" $nl]
puts [format "thd_090_db = %.6g" $thd_090]
puts [format "thd_100_db = %.6g" $thd_100]
foreach name {a0 a1 a2 a3} value $coefficients {
    puts [format "%s = %.9g" $name $value]
}
