#!/usr/bin/env tclsh
# Magic's netlist of a drawn block with its parallel transistors merged, for whole-channel runs
# usage: tclsh scripts/merge_parallel.tcl EXTRACTED.spice OUT.spice
#
# Transistors with the same model, W, L, gate and bulk between the same two nodes become one
# line with m set to their count, and their junction areas and perimeters averaged. The
# currents and every capacitance stay as extracted. Each finger of a device extracts as its own
# transistor, so a DAC's unit array would otherwise cost a model evaluation per finger.

proc Fail {message} {
    puts stderr "merge_parallel: $message"
    exit 1
}

if {[llength $argv] != 2} {
    Fail "usage: merge_parallel.tcl EXTRACTED.spice OUT.spice"
}
lassign $argv source target
if {[catch {open $source} channel]} {
    Fail "no netlist $source"
}
set lines [split [read $channel] \n]
close $channel

set groups [dict create]
set order {}
set others {}
set count 0
foreach line $lines {
    if {[string match +* $line]} {
        Fail "$source: continuation lines are not read ('$line')"
    }
    if {![string match -nocase x* $line]} {
        lappend others $line
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    lassign $words name drain gate source_node bulk model
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
            Fail "$source: unread parameter '$word' of $name"
        }
        dict set params $key $value
    }
    foreach key {ad pd as ps w l} {
        if {![dict exists $params $key] || ![string is double -strict [dict get $params $key]]} {
            Fail "$source: $name has no number for $key"
        }
    }
    if {[dict size $params] != 6} {
        Fail "$source: $name has parameters other than ad pd as ps w l"
    }
    set ends [lsort [list $drain $source_node]]
    set key [list $model {*}$ends $gate $bulk [dict get $params w] [dict get $params l]]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key {}
    }
    dict lappend groups $key $params
    incr count
}

set merged {}
set index 0
foreach key $order {
    lassign $key model first second gate bulk w l
    set members [dict get $groups $key]
    set n [llength $members]
    set area 0.0
    set perimeter 0.0
    foreach params $members {
        set area [expr {$area + ([dict get $params ad] + [dict get $params as]) / 2.0}]
        set perimeter [expr {$perimeter + ([dict get $params pd] + [dict get $params ps]) / 2.0}]
    }
    set area [format %.6g [expr {$area / $n}]]
    set perimeter [format %.6g [expr {$perimeter / $n}]]
    lappend merged "X$index $first $gate $second $bulk $model ad=$area pd=$perimeter as=$area ps=$perimeter w=$w l=$l m=$n"
    incr index
}

# devices go where Magic put its first one, after the subcircuit's header
set out {}
set placed 0
foreach line $others {
    lappend out $line
    if {!$placed && [string match -nocase .subckt* $line]} {
        lappend out {*}$merged
        set placed 1
    }
}
if {!$placed} {
    Fail "$source has no .subckt line"
}
set header "* merged by scripts/merge_parallel.tcl from $source: $count transistors in [llength $merged] lines"
set channel [open $target w]
puts $channel [join [list $header {*}$out] \n]
close $channel
puts "merge_parallel: $target, $count transistors in [llength $merged] lines"
