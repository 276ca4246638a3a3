#!/usr/bin/env tclsh
# RST table of a crossings run: tclsh scripts/crossings_table.tcl LIMITS VALUES_CSV (exit 1 on any miss)

proc Fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc ReadLines {path} {
    if {![file readable $path]} {
        Fail "$path is missing"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

lassign $argv limits_path values_path
if {[llength $argv] != 2} {
    Fail "usage: tclsh scripts/crossings_table.tcl LIMITS VALUES_CSV"
}

# corners and rows of the limits file
set corners {}
set specs {}
set section ""
foreach line [ReadLines $limits_path] {
    set line [string trim $line]
    if {[regexp {^\[+(\w+)\]+$} $line -> section]} {
        if {$section in {corner spec}} {
            lappend ${section}s [dict create]
        }
        continue
    }
    if {$section ni {corner spec} || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
        continue
    }
    set value [string trim $value \"]
    set list_name ${section}s
    set last [lindex [set $list_name] end]
    lset $list_name end [dict set last $key $value]
}
if {[llength $corners] == 0 || [llength $specs] == 0} {
    Fail "$limits_path has no corners or no rows"
}

# figures of the run, by row and corner
set values [dict create]
set netlists {}
foreach line [lrange [ReadLines $values_path] 1 end] {
    lassign [split $line ,] row where value unit netlist
    dict set values $row $where $value
    if {$netlist ni $netlists} {
        lappend netlists $netlist
    }
}

# one column a row, one line a corner
set header [list Corner]
set limit_line [list Limit]
foreach spec $specs {
    set bench [lindex [split [dict get $spec figure] .] 0]
    lappend header "$bench ([dict get $spec unit])"
    set bounds {}
    if {[dict exists $spec min]} {
        lappend bounds ">= [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend bounds "<= [dict get $spec max]"
    }
    lappend limit_line [join $bounds ", "]
}
set table [list $header $limit_line]
set misses {}
set count 0
foreach corner $corners {
    set name [dict get $corner name]
    set cells [list $name]
    foreach spec $specs {
        incr count
        set row [dict get $spec name]
        if {![dict exists $values $row $name]
                || ![string is double -strict [dict get $values $row $name]]} {
            lappend cells "no value"
            lappend misses "$row at $name (no value)"
            continue
        }
        set value [dict get $values $row $name]
        set met 1
        if {[dict exists $spec min] && $value < [dict get $spec min]} {
            set met 0
        }
        if {[dict exists $spec max] && $value > [dict get $spec max]} {
            set met 0
        }
        set text [format %.4g $value]
        if {!$met} {
            append text " missed"
            lappend misses "$row at $name ([format %.4g $value])"
        }
        lappend cells $text
    }
    lappend table $cells
}

# RST simple table
set widths {}
foreach column [lindex $table 0] {
    lappend widths 0
}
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
puts [Line [lindex $table 0] $widths]
puts $rule
foreach cells [lrange $table 1 end] {
    puts [Line $cells $widths]
}
puts $rule
puts ""
puts "netlists: [join $netlists {, }]"
puts "[expr {$count - [llength $misses]}] of $count figures met"
foreach miss $misses {
    puts "missed: $miss"
}
exit [expr {[llength $misses] > 0}]
