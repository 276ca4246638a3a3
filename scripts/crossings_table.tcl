#!/usr/bin/env tclsh
# RST table of a crossings run, one line a corner: tclsh scripts/crossings_table.tcl VALUES_CSV
# signoff run judges the figures; this only lays out what it wrote in spec/values.csv.

package require csv

proc Fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

lassign $argv values_path
if {[llength $argv] != 1} {
    Fail "usage: tclsh scripts/crossings_table.tcl VALUES_CSV"
}
if {![file readable $values_path]} {
    Fail "$values_path is missing"
}
set handle [open $values_path]
set lines [split [string trim [read $handle]] \n]
close $handle
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    Fail "$values_path does not start with signoff's header"
}

# figures by row and corner, in the order signoff wrote them. A sampled row's where is quoted,
# "CORNER, 3sigma of 30 samples", and holds the two ends of its band.
set rows {}
set corners {}
set values [dict create]
foreach line [lrange $lines 1 end] {
    if {[regexp -all {"} $line] % 2 || [catch {csv::split $line} fields] || [llength $fields] != 5} {
        Fail "unreadable line in $values_path: '$line'"
    }
    lassign $fields row where value unit netlist
    if {![string is double -strict $value]} {
        Fail "$row at $where has no value"
    }
    set corner [lindex [split $where ,] 0]
    if {$row ni $rows} {
        lappend rows $row
        dict set units $row $unit
    }
    if {$corner ni $corners} {
        lappend corners $corner
    }
    set band {}
    if {[dict exists $values $row $corner]} {
        set band [dict get $values $row $corner]
    }
    dict set values $row $corner [lappend band $value]
}
if {[llength $rows] == 0} {
    Fail "$values_path holds no figures"
}

# The netlist column reads "schematic" for every figure of a configuration with any block
# from its schematic, so the blocks are read from the run's netlists instead.
set run [file dirname [file dirname [file normalize $values_path]]]
set extracted {}
set schematic {}
foreach path [lsort [glob -nocomplain -types f -directory [file join $run netlists] *.spice]] {
    if {[regexp {^(.+)\.schematic\.spice$} [file tail $path] -> cell]} {
        lappend schematic $cell
    } else {
        lappend extracted [file rootname [file tail $path]]
    }
}
if {[llength $extracted] == 0} {
    Fail "[file join $run netlists] holds no extracted netlist"
}

proc Phrase {names} {
    if {[llength $names] <= 1} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

set header [list Corner]
foreach row $rows {
    lappend header "$row ([dict get $units $row])"
}
set table [list $header]
foreach corner $corners {
    set cells [list $corner]
    foreach row $rows {
        if {![dict exists $values $row $corner]} {
            Fail "$row has no value at $corner"
        }
        set band [lsort -real [dict get $values $row $corner]]
        set cell [format %.4g [lindex $band 0]]
        if {[llength $band] > 1} {
            append cell " to " [format %.4g [lindex $band end]]
        }
        lappend cells $cell
    }
    lappend table $cells
}

# RST simple table
set widths [lmap column $header {string length $column}]
foreach cells $table {
    set index 0
    foreach cell $cells {
        lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
        incr index
    }
}
set rule [join [lmap width $widths {string repeat = $width}] "  "]
proc Line {cells widths} {
    return [string trimright [join [lmap cell $cells width $widths {format %-*s $width $cell}] "  "]]
}

puts $rule
puts [Line $header $widths]
puts $rule
foreach cells [lrange $table 1 end] {
    puts [Line $cells $widths]
}
puts $rule
puts ""
set note "[llength $corners] corners and [expr {[llength $lines] - 1}] figures. Extracted: [Phrase $extracted]\
    drawn and extracted, with [expr {[llength $schematic] ? [Phrase $schematic] : "no other block"}] as schematics."
if {[lsearch -exact [lmap row $rows {expr {[llength [dict get $values $row [lindex $corners 0]]] > 1}}] 1] >= 0} {
    append note " A sampled row gives the two ends of its band."
}
puts $note
