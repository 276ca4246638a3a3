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

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc inline {path} {
    set lines {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]
                && [file pathtype $included] eq "relative"} {
            lappend lines "* from $included" [inline $included]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

file mkdir $run_dir
set init [open $run_dir/.spiceinit w]
puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
close $init
set body [split [inline $deck] \n]
set out [open $run_dir/run.sp w]
puts $out [lindex $body 0]
puts $out ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process"
puts $out ".temp $temp"
puts $out ".options method=gear reltol=1e-4"
puts $out ".param vdd=$vdd vref=1.0 iref=20e-6"
puts $out ".include $cells"
foreach netlist $netlists {
    if {![file exists $netlist]} {
        puts stderr "run_deck: $netlist is missing; run make build extract"
        exit 1
    }
    puts $out ".include [file normalize $netlist]"
}
puts $out [join [lrange $body 1 end] \n]
close $out

set here [pwd]
cd $run_dir
set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
cd $here
set log [read_file $run_dir/run.log]
if {$status || [regexp -line {^(Error|.*[Ee]rror:)} $log]} {
    puts stderr "run_deck: ngspice failed on $deck, see $run_dir/run.log"
    exit 1
}
foreach line [split $log \n] {
    if {[regexp {^\w+ = \S+$} $line] || [string match "held level *" $line]} {
        puts [string trim $line]
    }
}
