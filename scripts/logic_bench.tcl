#!/usr/bin/env tclsh
# Sequencer benches in Icarus: the self-checking logic bench and the reset test
# usage: tclsh scripts/logic_bench.tcl (under signoff), FOLDER, or count NAME LOG

set root [file dirname [file dirname [file normalize [info script]]]]

proc Fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

proc ReadFile {path} {
    if {[catch {open $path r} channel]} {
        Fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# The one "NAME = N" line of a log, N a whole number. A missing, repeated or garbled line
# is an error, never a zero.
proc Count {log name} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*$name\\s*=(.*)\$" $line -> value]} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        error "no $name line"
    }
    if {[llength $values] > 1} {
        error "[llength $values] $name lines"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        error "$name line reads \"$value\""
    }
    return [scan $value %d]
}

# compile and run one bench on one view of the sequencer; its output is BENCH_VIEW.txt
proc Run {bench view} {
    global root run_dir sequencer
    set binary [file join $run_dir ${bench}_$view.vvp]
    set sources [list [file join $root benches $bench.sv] [file join $root model chancopier.sv] \
        {*}[dict get $sequencer $view sources]]
    if {[catch {exec iverilog -g2012 {*}[dict get $sequencer $view defines] -s $bench \
            -o $binary {*}$sources 2>@1} message]} {
        Fail "iverilog $bench on the $view: $message"
    }
    set status [catch {exec vvp -n $binary 2>@1} log]
    set out [open [file join $run_dir ${bench}_$view.txt] w]
    puts $out $log
    close $out
    if {$status} {
        Fail "vvp $bench on the $view failed, see [file join $run_dir ${bench}_$view.txt]"
    }
    return $log
}

# a saved log, for the tests
if {[lindex $argv 0] eq "count"} {
    lassign $argv -> name path
    if {$path eq ""} {
        Fail "usage: tclsh scripts/logic_bench.tcl count NAME LOG"
    }
    if {[catch {Count [ReadFile $path] $name} value]} {
        Fail "$path: $value"
    }
    puts "$name = $value"
    exit 0
}

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    Fail "PDK_ROOT is not set"
}

# The synthesised netlist that signoff simulates is run as well, through the kit's own
# functional cell models with zero delay, so the benches judge the cells that the channel
# holds and not only the RTL.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run_dir $env(SIGNOFF_DIR)
    if {![info exists env(SIGNOFF_NETLIST)] || $env(SIGNOFF_NETLIST) eq ""} {
        Fail "SIGNOFF_NETLIST is not set"
    }
    set netlists [list $env(SIGNOFF_NETLIST)]
} elseif {[llength $argv] == 1} {
    set run_dir [lindex $argv 0]
    set netlists [list [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] \
        [file join $root build netlist chancopier_sequencer.spice]]
} else {
    Fail "usage: tclsh scripts/logic_bench.tcl FOLDER, or run through signoff"
}
file mkdir $run_dir

set gates [file join $run_dir chancopier_sequencer_cells.v]
if {[catch {exec tclsh [file join $root scripts cells_to_verilog.tcl] chancopier_sequencer $gates \
        {*}$netlists 2>@1} message]} {
    Fail $message
}
set cell_models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sequencer [dict create \
    rtl [dict create sources [list [file join $root rtl chancopier_sequencer.sv]] defines {}] \
    cells [dict create \
        sources [list $gates [file join $cell_models primitives.v] [file join $cell_models sky130_fd_sc_hd.v]] \
        defines {-DUSE_POWER_PINS -DFUNCTIONAL}]]

set totals {failures 0 unknown_outputs 0}
foreach {bench name} {logic_bench failures logic_reset unknown_outputs} {
    foreach view {rtl cells} {
        set log [Run $bench $view]
        foreach line [split $log \n] {
            if {[regexp {^(FAIL|UNKNOWN) } $line]} {
                puts "$view: $line"
            }
        }
        if {[catch {Count $log $name} value]} {
            Fail "$bench on the $view: $value"
        }
        puts "$bench on the $view: $name $value"
        dict incr totals $name $value
    }
}

dict for {name value} $totals {
    puts "$name = $value"
}
