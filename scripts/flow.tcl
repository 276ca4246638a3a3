# tclsh scripts/flow.tcl [FOLDER]: the sequencer through the stock ORFS flow, then its violations and worst slack
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "no $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# the last number that a pattern captures in a log, or a failure
proc last_match {pattern path} {
    set matches [regexp -all -inline -line $pattern [read_text $path]]
    if {[llength $matches] == 0} {
        fail "no line like '$pattern' in $path"
    }
    return [lindex $matches end]
}

# run folder
if {[llength $argv] > 0} {
    set folder [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder [file normalize $env(SIGNOFF_DIR)/flow]
} else {
    set folder $root/build/flow
}
cd $root
file delete -force $folder
file mkdir $folder

# environment
foreach {name value} {FLOW_HOME /opt/orfs/flow PDK_ROOT /opt/pdk} {
    if {![info exists env($name)] || $env($name) eq ""} {
        set env($name) $value
    }
}
# Yosys's abc hangs under a long TMPDIR or a dumb terminal
set env(TMPDIR) /tmp
if {![info exists env(TERM)] || $env(TERM) in {"" dumb}} {
    set env(TERM) xterm
}
# A calling make passes its own flags and variables on, and ORFS would take them as its own.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# hierarchy and ports of the sequencer that the transistor benches simulate
if {[info exists env(SIGNOFF_NETLIST)]} {
    set spice $env(SIGNOFF_NETLIST)
} else {
    set spice $root/build/netlist/chancopier_sequencer.spice
}
set simulated {}
foreach {line name pins} [regexp -all -inline -line {^\.subckt (\S+) (.*)$} [read_text $spice]] {
    if {![string match sky130_* $name]} {
        dict set simulated $name [lsort [lsearch -all -inline -not -regexp $pins {^(vdd|vss)$}]]
    }
}
if {![dict exists $simulated chancopier_sequencer]} {
    fail "no .subckt chancopier_sequencer in $spice"
}

# place and route
set start [clock seconds]
set log $folder/flow.log
if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$folder \
        NUM_CORES=2 finish drc >& $log
}]} {
    puts [exec tail -n 30 $log]
    fail "ORFS failed, see $log"
}
set flow_seconds [expr {[clock seconds] - $start}]

set stage sky130hd/chancopier_sequencer/base
set results $folder/results/$stage
set reports $folder/reports/$stage
set logs $folder/logs/$stage

# The kept modules hold sample's fall ahead of write's, so the flow's netlist must still have them.
set netlist [read_text $results/1_2_yosys.v]
dict for {module pins} $simulated {
    if {![regexp "\nmodule $module\\((\[^)\]*)\\);" $netlist -> ports]} {
        fail "the flow's netlist has lost $module"
    }
    set ports [lsort [regsub -all {[\s,]+} [string trim $ports] " "]]
    if {$ports ne $pins} {
        fail "$module has ports $ports in the flow's netlist and $pins in $spice"
    }
}
puts "kept modules: [lsort [dict keys [dict remove $simulated chancopier_sequencer]]]"

# routing DRC
set drc_report [read_text $reports/5_route_drc.rpt]
set route_drc [regexp -all -line {^\s*violation type:} $drc_report]
set route_logged [last_match {Number of violations = (\d+)} $logs/5_2_route.log]
if {$route_drc != $route_logged} {
    fail "5_route_drc.rpt lists $route_drc violations and the route log $route_logged"
}

# antennas, from the check after the last detailed route
read_text $reports/drt_antennas.log
set antenna [last_match {ANT-0002\] Found (\d+) net violations} $logs/5_2_route.log]

# KLayout DRC of the final GDS
set lyrdb [read_text $reports/6_drc.lyrdb]
if {![string match *</report-database>* $lyrdb]} {
    fail "6_drc.lyrdb is not a whole report database"
}
set klayout_drc [regexp -all {<item>} $lyrdb]

# the flow's own timing and electrical counts on the routed design
set metrics [read_text $logs/6_report.json]
set counts {}
foreach metric {max_slew max_cap max_fanout setup_violation_count hold_violation_count} {
    if {![regexp "\"finish__timing__drv__$metric\": (\\d+)\[,\n\]" $metrics -> count]} {
        fail "no integer finish__timing__drv__$metric in 6_report.json"
    }
    dict set counts $metric $count
}

# sign-off timing
set timing $folder/timing
file mkdir $timing
set env(FLOW_ODB) $results/6_final.odb
set env(FLOW_SDC) $root/flow/constraint.sdc
set env(FLOW_TIMING_DIR) $timing
if {[catch {
    exec openroad -no_init -exit $root/scripts/flow_timing.tcl >& $timing/timing.log
}]} {
    puts [exec tail -n 20 $timing/timing.log]
    fail "timing failed, see $timing/timing.log"
}
set slacks [regexp -all -inline -line {^slack (\w+) (\w+) (\S+)$} [read_text $timing/timing.log]]
if {[llength $slacks] != 16} {
    fail "expected setup and hold slack at slow and fast in $timing/timing.log"
}
# A latch that borrows reports a slack of zero, so the time left before it closes is kept too.
set borrow_margin {}
foreach corner {slow fast} {
    set most_borrow {}
    foreach line [split [read_text $timing/${corner}_setup.rpt] \n] {
        if {[regexp {max time borrow\s+(\S+)} $line -> most_borrow]} {
            continue
        }
        if {[regexp {actual time borrow\s+(\S+)} $line -> actual]} {
            set margin [expr {$most_borrow - $actual}]
            if {$borrow_margin eq "" || $margin < $borrow_margin} {
                set borrow_margin $margin
            }
        }
    }
}

set worst {}
foreach {line corner check slack} $slacks {
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        fail "no finite $check slack at $corner (read $slack)"
    }
    if {$worst eq "" || $slack < [lindex $worst 0]} {
        set worst [list $slack $corner $check]
    }
}

# results
set violations [expr {$route_drc + $antenna + $klayout_drc + [tcl::mathop::+ {*}[dict values $counts]]}]
puts "ORFS run: $flow_seconds s, in $folder"
puts [format "%-28s %s" "routing DRC" $route_drc]
puts [format "%-28s %s" "antenna nets" $antenna]
puts [format "%-28s %s" "KLayout DRC" $klayout_drc]
dict for {metric count} $counts {
    puts [format "%-28s %s" $metric $count]
}
foreach {line corner check slack} $slacks {
    puts [format "%-28s %.3f ns" "$corner $check slack" $slack]
}
puts "worst: [lindex $worst 2] at [lindex $worst 1]"
if {$borrow_margin ne ""} {
    puts [format "%-28s %.3f ns" "least borrow left" $borrow_margin]
}
puts "violations = $violations"
puts [format "worst_slack_ns = %.3f" [lindex $worst 0]]
