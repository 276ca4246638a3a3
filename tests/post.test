# Tests of the offset, droop and settle figures of benches/post.tcl, on run folders with known answers

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set post [file join $root benches post.tcl]

# figure lines of one run, as a dict
proc Post {kind folder} {
    set output [exec [info nameofexecutable] $::post $kind [file join $::cases $folder]]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc Near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance}
}

# 3.6 mV over 36 kOhm is +100 nA; a sign or factor-of-2 slip lands far off
test held-offset-1 {offset is signed and referred to the input} -body {
    Near [dict get [Post offset held_offset] offset_na] 100.0 0.01
} -result 1

# 0.72 mV of fall over 36 kOhm is 20 nA, reported as a size
test held-droop-1 {droop is the size of the change} -body {
    Near [dict get [Post droop held_droop] droop_na] 20.0 0.01
} -result 1

# rise misses by 0.72 mV at 2 us (0.1 % of 0.72 V), fall by 0.36 mV at 5 us (0.05 %)
test held-settle-1 {both steps, and the worst of them} -body {
    set figures [Post settle held_settle]
    list [Near [dict get $figures rise_pct] 0.1 1e-6] [Near [dict get $figures fall_pct] 0.05 1e-6] \
        [Near [dict get $figures error_pct] 0.1 1e-6]
} -result {1 1 1}

test held-settle-2 {settled onto the right levels} -body {
    set figures [Post settle held_settle]
    list [Near [dict get $figures rise_final_error_pct] 0.0 1e-9] \
        [Near [dict get $figures final_error_pct] 0.0 1e-9]
} -result {1 1}

# stuck at 0.66 V: no settling error, but 0.70 V and 0.02 V off the two ideal levels
test held-settle-3 {a stuck output fails on its level, both ways} -body {
    set low [Post settle held_stuck_low]
    set high [Post settle held_stuck_high]
    list [Near [dict get $low error_pct] 0.0 1e-9] \
        [Near [dict get $low final_error_pct] 97.2222 1e-3] \
        [Near [dict get $low fall_final_error_pct] 2.7778 1e-3] \
        [Near [dict get $high final_error_pct] 97.2222 1e-3] \
        [Near [dict get $high rise_final_error_pct] 2.7778 1e-3]
} -result {1 1 1 1 1}

test held-garbled-1 {a garbled value fails} -body {
    list [catch {Post offset held_garbled} message] [string match {*unreadable line*} $message]
} -result {1 1}

test held-missing-1 {a missing value fails} -body {
    list [catch {Post offset held_missing_name} message] [string match {*has no vref_level*} $message]
} -result {1 1}

test held-missing-2 {a missing file fails} -body {
    list [catch {Post droop no_such_folder} message] [string match {*is missing*} $message]
} -result {1 1}

test held-usage-1 {an unknown bench fails} -body {
    catch {Post noise held_offset}
} -result 1

cleanupTests
