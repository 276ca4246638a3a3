# Tests of the marks that scripts/plots.tcl reads from its inputs: loop crossover and margin,
# and the read windows of a settling deck

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join [file dirname $here] scripts plots.tcl]

proc Loop {name} {
    set path [file join $::cases $name]
    lmap value [Crossover $path [ReadColumns $path 3]] {format %.4g $value}
}

test crossover-last {the last 0 dB crossing is taken, as the bench's meas does} -body {
    Loop loop_gain_twice.txt
} -result {2.5e+07 2.5}

test crossover-none {a loop that never crosses 0 dB fails} -body {
    Loop loop_gain_above.txt
} -returnCodes error -match glob -result {*never crosses 0 dB}

test crossover-garbled {a loop file with a short line fails} -body {
    Loop sweep_short_line.txt
} -returnCodes error -match glob -result {*expected 3 columns*}

test reads-windows {phi2's high spans, from a deck with a continued pwl} -body {
    HighWindows [file join $cases phases_deck.sp] vphi2
} -result {{2.6e-6 5.0e-6} {7.6e-6 15.6e-6}}

test reads-garbled {a level that is neither 0 nor vdd fails} -body {
    HighWindows [file join $cases phases_deck_garbled.sp] vphi2
} -returnCodes error -match glob -result {*has a level '0.9'}

test reads-missing-source {a deck without the source fails} -body {
    HighWindows [file join $cases phases_deck.sp] vphi3
} -returnCodes error -match glob -result {*has no pwl source vphi3}

test reads-missing-deck {a missing deck fails} -body {
    HighWindows [file join $cases phases_absent.sp] vphi2
} -returnCodes error -match glob -result {*is missing}

cleanupTests
