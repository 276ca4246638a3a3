#!/usr/bin/env tclsh
# A make target's variables, tools, kit and inputs, checked before its first simulation
# usage: tclsh scripts/precheck.tcl TARGET ?NAME=VALUE ...?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require chancopier::conditions 1.0
namespace import ::chancopier::conditions::*
cd $root

set target [lindex $argv 0]
set targets {bench nl model thd sim core noise crossings png datasheet}
if {$target ni $targets} {
    puts stderr "usage: tclsh scripts/precheck.tcl [join $targets |] ?NAME=VALUE ...?"
    exit 2
}

proc Fail {message} {
    puts stderr "make $::target: $message"
    exit 1
}

proc Env {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {
        return $env($name)
    }
    return $default
}

set allowed [dict get $::chancopier::conditions::target_variables $target]
if {[catch {
    set variables [parse_assignments [lrange $argv 1 end] $allowed]
    set corners [read_corners [file join $root signoff chancopier.limits.toml]]
} message]} {
    Fail $message
}

set pdk_root [Env PDK_ROOT /opt/pdk]
set pdk [Env PDK sky130A]
set python [Env PYTHON_EXE python3]
set flow_home [Env FLOW_HOME /opt/orfs/flow]
set bench ""
set report ""

if {[catch {
    switch -- $target {
        bench - nl - model - thd {
            set conditions [resolve $target $variables $corners]
            set kit_corners [list $conditions]
        }
        sim {
            set conditions [resolve $target [dict remove $variables BENCH] $corners]
            set kit_corners [list $conditions]
            set benches [read_benches [file join $root signoff chancopier.toml]]
            if {![dict exists $variables BENCH]} {
                dict set variables BENCH func
            }
            set bench [dict get $variables BENCH]
            if {$bench eq ""} {
                error "BENCH is empty: give one of [join $benches {, }]"
            }
            if {$bench ni $benches} {
                error "BENCH is '$bench', not one of [join $benches {, }]"
            }
            # the blocks the bench runs, where it is not the whole channel
            set sources [dict create \
                bias "the bias block alone, from its schematic" \
                logic "the sequencer's RTL and synthesised cells in Icarus, at no corner" \
                flow "the sequencer through the OpenROAD flow, at the kit's timing corners"]
            set source [expr {[dict exists $sources $bench] ? [dict get $sources $bench]
                : [source_text]}]
            set report "$bench bench at corner [dict get $conditions corner]:\
                [describe $conditions]; $source"
        }
        core - crossings {
            if {[dict exists $variables JOBS]} {
                set jobs [dict get $variables JOBS]
                if {$jobs eq ""} {
                    error "JOBS is empty: give the number of cores for signoff's -j"
                }
                if {![string is integer -strict $jobs] || $jobs < 1} {
                    error "JOBS is '$jobs', not a whole number of cores of at least 1"
                }
            }
            set kit_corners [dict values $corners]
        }
        datasheet {
            require_signoff_runs build/signoff {chancopier chancopier_core}
            set kit_corners [dict values $corners]
        }
        default {
            set kit_corners [dict values $corners]
        }
    }

    require_tools $target [tools_for $target $bench] $python
    if {$target eq "core" || $bench eq "flow"} {
        if {![file isfile [file join $flow_home Makefile]]} {
            error "no OpenROAD flow at $flow_home (FLOW_HOME), which the flow bench runs"
        }
    }
    if {$target ne "thd"} {
        check_kit $pdk_root $pdk $kit_corners
    }
    if {$target eq "thd"} {
        set parameters [file join build model [dict get $conditions corner] parameters.txt]
        if {![file isfile $parameters] || [file size $parameters] == 0} {
            error "no $parameters, run make model CORNER=[dict get $conditions corner]"
        }
    }
} message]} {
    Fail $message
}

if {$report ne ""} {
    puts $report
}
