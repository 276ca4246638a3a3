# Runs every tests/*.test file: tclsh tests/all.tcl ?tcltest options?

package require tcltest 2.5
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] {*}$argv

# keep the totals, which cleanupTests clears after printing
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [array get numTests]
}

set totals {}
set failed [runAllTests]

set totals [dict merge {Total 0 Passed 0 Skipped 0 Failed 0} $totals]
puts [format "all.tcl: %d passed, %d failed, %d skipped" \
    [dict get $totals Passed] [dict get $totals Failed] [dict get $totals Skipped]]

if {$failed || [dict get $totals Failed] > 0} {
    exit 1
}
if {[dict get $totals Total] == 0} {
    puts "all.tcl: no test ran"
    exit 1
}
exit 0
