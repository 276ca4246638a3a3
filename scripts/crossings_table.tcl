#!/usr/bin/env tclsh
# RST table of a crossings run, one line a corner: tclsh scripts/crossings_table.tcl VALUES_CSV
# signoff run judges the figures; this only lays out what it wrote in spec/values.csv.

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

# figures by row and corner, in the order signoff wrote them
set rows {}
set corners {}
set netlists {}
set values [dict create]
foreach line [lrange $lines 1 end] {
    if {[llength [split $line ,]] != 5} {
        Fail "unreadable line in $values_path: '$line'"
    }
    lassign [split $line ,] row corner value unit netlist
    if {![string is double -strict $value]} {
        Fail "$row at $corner has no value"
    }
    if {$row ni $rows} {
        lappend rows $row
        dict set units $row $unit
    }
    if {$corner ni $corners} {
        lappend corners $corner
    }
    if {$netlist ni $netlists} {
        lappend netlists $netlist
    }
    dict set values $row $corner $value
}
if {[llength $rows] == 0} {
    Fail "$values_path holds no figures"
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
        lappend cells [format %.4g [dict get $values $row $corner]]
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
puts "netlists as signoff names them: [join $netlists {, }]"
