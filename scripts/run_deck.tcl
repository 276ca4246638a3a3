#!/usr/bin/env tclsh
# One bench deck of the whole channel in plain ngspice, the kit loaded as signoff loads a corner
# usage: tclsh scripts/run_deck.tcl DECK PROCESS VDD TEMP RUNDIR ?PASSIVES=P? ?OUT_OF_RANGE=1?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require chancopier::conditions 1.0
namespace import ::chancopier::conditions::*

proc Fail {message {status 1}} {
    puts stderr "run_deck: $message"
    exit $status
}

lassign $argv deck process vdd temp run_dir
if {[llength $argv] < 5} {
    Fail "usage: run_deck.tcl DECK PROCESS VDD TEMP RUNDIR ?PASSIVES=P? ?OUT_OF_RANGE=1?" 2
}

if {[catch {
    set variables [parse_assignments [lrange $argv 5 end] {PASSIVES OUT_OF_RANGE}]
    dict set variables CORNER $process
    dict set variables VDD $vdd
    dict set variables TEMP $temp
    set conditions [resolve bench $variables \
        [read_corners [file join $root signoff chancopier.limits.toml]]]
    if {![file isfile $deck]} {
        error "no deck $deck"
    }
    if {$run_dir eq ""} {
        error "RUNDIR is empty"
    }
    lassign [kit_env] pdk_root pdk
    set preamble [channel_preamble $conditions $pdk_root $pdk [pwd]]
} message]} {
    Fail $message
}

puts "$deck: [describe $conditions]"
puts "source: [source_text]"
foreach warning [dict get $conditions warnings] {
    puts "WARNING: $warning"
}
flush stdout

if {[catch {run_deck $deck . $run_dir $preamble} log]} {
    Fail $log
}
foreach line [split $log \n] {
    if {[regexp {^\w+ = \S+$} $line] || [string match "held level *" $line]} {
        puts [string trim $line]
    }
}
foreach warning [dict get $conditions warnings] {
    puts "WARNING: $warning"
}
