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

# compile and run one bench in the run folder; its output is BENCH.txt
proc Run {bench} {
    global root run_dir
    set binary [file join $run_dir $bench.vvp]
    set sources [list [file join $root benches $bench.sv] [file join $root model chancopier.sv] \
        [file join $root rtl chancopier_sequencer.sv]]
    if {[catch {exec iverilog -g2012 -s $bench -o $binary {*}$sources 2>@1} message]} {
        Fail "iverilog $bench: $message"
    }
    set status [catch {exec vvp -n $binary 2>@1} log]
    set out [open [file join $run_dir $bench.txt] w]
    puts $out $log
    close $out
    if {$status} {
        Fail "vvp $bench failed, see [file join $run_dir $bench.txt]"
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

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run_dir $env(SIGNOFF_DIR)
} elseif {[llength $argv] == 1} {
    set run_dir [lindex $argv 0]
} else {
    Fail "usage: tclsh scripts/logic_bench.tcl FOLDER, or run through signoff"
}
file mkdir $run_dir

set counts {}
foreach {bench name} {logic_bench failures logic_reset unknown_outputs} {
    set log [Run $bench]
    foreach line [split $log \n] {
        if {[regexp {^(FAIL|UNKNOWN) } $line]} {
            puts $line
        }
    }
    if {[catch {Count $log $name} value]} {
        Fail "$bench: $value"
    }
    lappend counts $name $value
}

foreach {name value} $counts {
    puts "$name = $value"
}
