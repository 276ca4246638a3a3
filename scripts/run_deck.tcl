#!/usr/bin/env tclsh
# Runs one bench deck in plain ngspice at any process, supply and temperature.
# usage: tclsh scripts/run_deck.tcl DECK PROCESS VDD TEMP RUNDIR
# The kit's combined library is loaded at PROCESS with typical resistors and capacitors, and
# the core is its extraction.
# Project-relative .include lines are inlined, as signoff does, so decks run unchanged.

lassign $argv deck process vdd temp run_dir
if {$run_dir eq ""} {
    puts stderr "usage: run_deck.tcl DECK PROCESS VDD TEMP RUNDIR"
    exit 2
}
if {$process ni {tt ss ff sf fs}} {
    puts stderr "run_deck: unknown process '$process' (tt ss ff sf fs)"
    exit 2
}
foreach value [list $vdd $temp] {
    if {![string is double -strict $value]} {
        puts stderr "run_deck: '$value' is not a number"
        exit 2
    }
}

set netlists {
    build/netlist/chancopier_bias.spice
    build/extracted/chancopier_core.spice
    build/netlist/chancopier_ota.spice
    build/netlist/chancopier_sequencer.spice
}
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require chancopier::deck 1.0

set preamble [list \
    ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process" \
    ".temp $temp" \
    ".options method=gear reltol=1e-4" \
    ".param vdd=$vdd vref=1.0 iref=20e-6" \
    ".include $cells"]
foreach netlist $netlists {
    if {![file exists $netlist]} {
        puts stderr "run_deck: $netlist is missing; run make build extract"
        exit 1
    }
    lappend preamble ".include [file normalize $netlist]"
}
::chancopier::deck::write_run $deck . $run_dir $preamble
if {[catch {::chancopier::deck::run $run_dir} log]} {
    puts stderr "run_deck: $log"
    exit 1
}
foreach line [split $log \n] {
    if {[regexp {^\w+ = \S+$} $line] || [string match "held level *" $line]} {
        puts [string trim $line]
    }
}
