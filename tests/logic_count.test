# Tests of how scripts/logic_bench.tcl reads a count from an Icarus log: a missing, repeated,
# garbled or negative count is an error, never a zero

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]

proc Count {name case} {
    global root cases
    exec tclsh [file join $root scripts logic_bench.tcl] count $name [file join $cases $case]
}

test count-pass {a log with one count of zero} -body {
    Count failures logic_pass.txt
} -result {failures = 0}

test count-one {a failed check is counted} -body {
    Count failures logic_one.txt
} -result {failures = 1}

test count-missing {a log without the count line fails} -body {
    Count failures logic_missing.txt
} -returnCodes error -match glob -result {*no failures line*}

test count-repeated {two count lines fail} -body {
    Count failures logic_repeated.txt
} -returnCodes error -match glob -result {*2 failures lines*}

test count-garbled {a count that is not a number fails} -body {
    Count failures logic_garbled.txt
} -returnCodes error -match glob -result {*reads "none"*}

test count-negative {a negative count fails} -body {
    Count failures logic_negative.txt
} -returnCodes error -match glob -result {*reads "-1"*}

test count-no-file {a missing log fails} -body {
    Count failures logic_absent.txt
} -returnCodes error -match glob -result {*cannot read*}

test count-other-name {the count of another name is not taken} -body {
    Count unknown_outputs logic_pass.txt
} -returnCodes error -match glob -result {*no unknown_outputs line*}

cleanupTests
