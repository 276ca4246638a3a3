# Tests of the chancopier::measure package and the nl figures of benches/post.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set post [list [file join $root benches post.tcl] nl]
lappend auto_path [file join $root tcl]
package require chancopier::measure 1.0
namespace import ::chancopier::measure::*

# Numbers match within 1e-6 relative, element by element.
proc ApproxMatch {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach wanted $expected got $actual {
        if {![string is double -strict $got]} {
            return 0
        }
        if {abs($got - $wanted) > 1e-6 * abs($wanted) + 1e-12} {
            return 0
        }
    }
    return 1
}
customMatch approx ApproxMatch

# 21 levels from -10 uA to +10 uA, as {current output} points
proc Sweep {a0 a1 a2 a3} {
    set points {}
    for {set k -10} {$k <= 10} {incr k} {
        set current [expr {$k * 1e-6}]
        set m [expr {$k / 10.0}]
        lappend points [list $current [expr {$a0 + $a1 * $m + $a2 * $m * $m + $a3 * $m * $m * $m}]]
    }
    return $points
}

# NL by brute force on a grid of 20001 points, independent of nl_pct
proc GridNl {a0 a1 a2 a3} {
    set low [expr {$a0 - $a1 + $a2 - $a3}]
    set high [expr {$a0 + $a1 + $a2 + $a3}]
    set worst 0.0
    for {set k -10000} {$k <= 10000} {incr k} {
        set m [expr {$k / 10000.0}]
        set cubic [expr {$a0 + $a1 * $m + $a2 * $m * $m + $a3 * $m * $m * $m}]
        set line [expr {$low + ($high - $low) * ($m + 1.0) / 2.0}]
        set worst [expr {max($worst, abs($cubic - $line))}]
    }
    return [expr {100.0 * $worst / (2.0 * abs($a1))}]
}

# exit status and message of a failing post script run
proc PostFailure {args} {
    if {![catch {exec [info nameofexecutable] {*}$::post {*}$args} message options]} {
        return [list 0 $message]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return [list none $message]
    }
    return [list [lindex $code 2] $message]
}

proc Figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Table 1 and section II of the comparative accuracy study ("Current-mode
# versus voltage-mode analog memory accuracy"): 8 bits is NL 0.19 % and
# THD -54 dB. With a1 = 1 and A = 1, a2 = 0.004 gives 0.20 % and -54.0 dB,
# and a3 = 0.01 gives 0.192 % and -52.0 dB.

# NL from coefficients

test nl-1.1 {a2 = 0.004 gives 0.20 %} -body {
    format %.2f [nl_pct {0 1 0.004 0}]
} -result 0.20

test nl-1.2 {a3 = 0.01 gives 0.192 %} -body {
    format %.3f [nl_pct {0 1 0 0.01}]
} -result 0.192

test nl-1.3 {a3 = 0.01 to five digits} -body {
    format %.5f [nl_pct {0 1 0 0.01}]
} -result 0.19245

test nl-1.4 {a2 alone is exact} -match approx -body {
    nl_pct {0 1 0.004 0}
} -result 0.2

test nl-1.5 {doubled a2 gives 0.40 %, not 0.20 %} -body {
    set nl [format %.2f [nl_pct {0 1 0.008 0}]]
    list $nl [expr {$nl eq "0.20"}]
} -result {0.40 0}

test nl-1.6 {doubled a3 gives 0.385 %, not 0.192 %} -body {
    set nl [format %.3f [nl_pct {0 1 0 0.02}]]
    list $nl [expr {$nl eq "0.192"}]
} -result {0.385 0}

test nl-1.7 {NL is blind to the sign of a2 and a3} -body {
    list [format %.2f [nl_pct {0 1 -0.004 0}]] [format %.3f [nl_pct {0 1 0 -0.01}]]
} -result {0.20 0.192}

test nl-1.8 {a0 and the gain drop out} -match approx -body {
    nl_pct {1.0 0.36 0.00144 0}
} -result 0.2

test nl-1.9 {mixed terms agree with a fine grid} -body {
    lmap coefficients {
        {0 1 0.004 0.01}
        {0 1 -0.003 0.008}
        {0.5 0.36 0.01 0.001}
        {0 1 0.002 -0.03}
        {0 -1 0.004 0.01}
    } {
        expr {abs([nl_pct $coefficients] - [GridNl {*}$coefficients]) < 1e-7}
    }
} -result {1 1 1 1 1}

test nl-1.10 {a straight line has no NL} -body {
    nl_pct {1.0 0.36 0 0}
} -result 0.0

test nl-1.11 {zero gain is refused} -body {
    nl_pct {1.0 0 0.004 0}
} -returnCodes error -match glob -result {*a1 is zero*}

test nl-1.12 {three coefficients are refused} -body {
    nl_pct {0 1 0.004}
} -returnCodes error -match glob -result {expected four coefficients*}

# THD from coefficients

test thd-1.1 {a2 = 0.004 gives -54.0 dB} -body {
    format %.1f [thd_db {0 1 0.004 0} 1.0]
} -result -54.0

test thd-1.2 {a3 = 0.01 gives -52.0 dB} -body {
    format %.1f [thd_db {0 1 0 0.01} 1.0]
} -result -52.0

test thd-1.3 {both figures to four decimals} -body {
    list [format %.4f [thd_db {0 1 0.004 0}]] [format %.4f [thd_db {0 1 0 0.01}]]
} -result {-53.9794 -52.0412}

test thd-1.4 {doubled coefficients give 6 dB more} -body {
    set second [format %.1f [thd_db {0 1 0.008 0}]]
    set third [format %.1f [thd_db {0 1 0 0.02}]]
    list $second $third [expr {$second eq "-54.0"}] [expr {$third eq "-52.0"}]
} -result {-48.0 -46.0 0 0}

test thd-1.5 {a2 scales with A and a3 with A squared} -body {
    list [format %.4f [thd_db {0 1 0.004 0} 0.9]] [format %.4f [thd_db {0 1 0 0.01} 0.9]]
} -result {-54.8945 -53.8715}

test thd-1.6 {harmonics add in power} -match approx -body {
    thd_db {0 1 0.004 0.01}
} -result [expr {20.0 * log10(sqrt(0.002 ** 2 + 0.0025 ** 2))}]

test thd-1.7 {the gain divides out} -body {
    format %.4f [thd_db {1.0 0.36 0.00144 0}]
} -result -53.9794

test thd-1.8 {no distortion is refused} -body {
    thd_db {1.0 0.36 0 0}
} -returnCodes error -match glob -result {*both zero*}

test thd-1.9 {a non-positive amplitude is refused} -body {
    thd_db {0 1 0.004 0} 0
} -returnCodes error -match glob -result {*must be positive*}

test thd-1.10 {zero gain is refused} -body {
    thd_db {0 0 0.004 0}
} -returnCodes error -match glob -result {*no fundamental*}

# Fit of a sweep

test fit-1.1 {the a2 sweep file fits back exactly} -match approx -body {
    fit_sweep [read_sweep [file join $cases sweep_a2.txt]]
} -result {1.0 0.36 0.00144 0.0}

test fit-1.2 {the a2 sweep file gives 0.20 % and -54.0 dB} -body {
    set coefficients [fit_sweep [read_sweep [file join $cases sweep_a2.txt]]]
    list [format %.2f [nl_pct $coefficients]] [format %.1f [thd_db $coefficients]]
} -result {0.20 -54.0}

test fit-1.3 {the a3 sweep file gives 0.192 % and -52.0 dB} -body {
    set coefficients [fit_sweep [read_sweep [file join $cases sweep_a3.txt]]]
    list [format %.3f [nl_pct $coefficients]] [format %.1f [thd_db $coefficients]]
} -result {0.192 -52.0}

test fit-1.4 {the fitted a2 keeps its sign} -body {
    set positive [lindex [fit_sweep [Sweep 1.0 0.36 0.00144 0]] 2]
    set negative [lindex [fit_sweep [Sweep 1.0 0.36 -0.00144 0]] 2]
    list [expr {$positive > 0}] [expr {$negative < 0}]
} -result {1 1}

test fit-1.5 {the fitted a3 keeps its sign} -body {
    set positive [lindex [fit_sweep [Sweep 1.0 0.36 0 0.0036]] 3]
    set negative [lindex [fit_sweep [Sweep 1.0 0.36 0 -0.0036]] 3]
    list [expr {$positive > 0}] [expr {$negative < 0}]
} -result {1 1}

test fit-1.6 {negative a2 and a3 fit back exactly} -match approx -body {
    fit_sweep [Sweep 1.0 0.36 -0.00144 -0.0036]
} -result {1.0 0.36 -0.00144 -0.0036}

test fit-1.7 {point order does not matter} -match approx -body {
    fit_sweep [lreverse [Sweep 0.9 0.35 0.002 -0.001]]
} -result {0.9 0.35 0.002 -0.001}

test fit-1.8 {least squares on a quartic} -body {
    # m^4 has no odd part, so a1 = a3 = 0 and a0, a2 follow from the even sums
    set inputs {}
    set outputs {}
    foreach power {0 2 4 6} {
        set sum($power) 0.0
    }
    for {set k -10} {$k <= 10} {incr k} {
        set m [expr {$k / 10.0}]
        lappend inputs $m
        lappend outputs [expr {$m ** 4}]
        foreach power {0 2 4 6} {
            set sum($power) [expr {$sum($power) + $m ** $power}]
        }
    }
    set determinant [expr {$sum(0) * $sum(4) - $sum(2) * $sum(2)}]
    set a0 [expr {($sum(4) * $sum(4) - $sum(2) * $sum(6)) / $determinant}]
    set a2 [expr {($sum(0) * $sum(6) - $sum(2) * $sum(4)) / $determinant}]
    lassign [fit_cubic $inputs $outputs] b0 b1 b2 b3
    list [expr {abs($b0 - $a0) < 1e-12}] [expr {abs($b1) < 1e-12}] \
        [expr {abs($b2 - $a2) < 1e-12}] [expr {abs($b3) < 1e-12}] [expr {$a2 > 0.5}]
} -result {1 1 1 1 1}

test fit-1.9 {small alternating noise barely moves NL} -body {
    set points {}
    set sign 1.0
    foreach point [Sweep 1.0 0.36 0.00144 0] {
        lassign $point current output
        lappend points [list $current [expr {$output + $sign * 20e-6}]]
        set sign [expr {-$sign}]
    }
    format %.2f [nl_pct [fit_sweep $points]]
} -result 0.20

test fit-1.10 {unequal list lengths are refused} -body {
    fit_cubic {-1 -0.5 0 0.5 1} {0 1 2 3}
} -returnCodes error -match glob -result {*5 inputs against 4 outputs*}

test fit-1.11 {three points are refused} -body {
    fit_cubic {-1 0 1} {0 1 2}
} -returnCodes error -match glob -result {*at least four points*}

test fit-1.12 {repeated inputs make the solve singular} -body {
    fit_cubic {-1 -1 0 0 1 1} {0 0 1 1 2 2}
} -returnCodes error -match glob -result {*singular*}

# Sweep files and checks

test sweep-1.1 {comments and blank lines are skipped} -match approx -body {
    set points [read_sweep [file join $cases sweep_a2.txt]]
    list [llength $points] {*}[lindex $points 0] {*}[lindex $points end]
} -result {21 -1e-5 0.64144 1e-5 1.36144}

test sweep-1.2 {a missing file is refused} -body {
    read_sweep [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {*no_such_sweep.txt is missing}

test sweep-1.3 {a garbled line is refused} -body {
    read_sweep [file join $cases sweep_garbled.txt]
} -returnCodes error -match glob -result {*line 10 is not numeric*}

test sweep-1.4 {a line with one column is refused} -body {
    read_sweep [file join $cases sweep_short_line.txt]
} -returnCodes error -match glob -result {*line 12 has fewer than two columns*}

test sweep-1.5 {a sweep cut off at +3 uA is refused} -body {
    read_sweep [file join $cases sweep_truncated.txt]
} -returnCodes error -match glob -result {*must reach*}

test sweep-1.6 {five points are refused} -body {
    read_sweep [file join $cases sweep_few.txt]
} -returnCodes error -match glob -result {*5 points, at least 7*}

test sweep-1.7 {a file with no data is refused} -body {
    read_sweep [file join $cases sweep_header_only.txt]
} -returnCodes error -match glob -result {*0 points*}

test sweep-1.8 {nan is refused} -body {
    read_sweep [file join $cases sweep_nan.txt]
} -returnCodes error -match glob -result {*line 7 holds a non-finite value*}

test sweep-1.9 {three repeated levels are refused} -body {
    read_sweep [file join $cases sweep_repeated.txt]
} -returnCodes error -match glob -result {*3 distinct inputs*singular*}

test sweep-1.10 {currents in uA are refused} -body {
    read_sweep [file join $cases sweep_microamps.txt]
} -returnCodes error -match glob -result {*must be in amperes*}

test sweep-1.11 {a sweep that starts at -9 uA is refused} -body {
    validate_sweep [lrange [Sweep 1.0 0.36 0 0] 1 end]
} -returnCodes error -match glob -result {*must reach*}

test sweep-1.12 {a sweep that stops at +9 uA is refused} -body {
    validate_sweep [lrange [Sweep 1.0 0.36 0 0] 0 end-1]
} -returnCodes error -match glob -result {*must reach*}

test sweep-1.13 {exactly +-9.9 uA is enough} -body {
    validate_sweep {{-9.9e-6 0.64} {-6e-6 0.78} {-3e-6 0.89} {0 1.0} {3e-6 1.11} {6e-6 1.22} {9.9e-6 1.36}}
} -result 7

test sweep-1.14 {-9.85 uA is not enough} -body {
    validate_sweep {{-9.85e-6 0.64} {-6e-6 0.78} {-3e-6 0.89} {0 1.0} {3e-6 1.11} {6e-6 1.22} {9.9e-6 1.36}}
} -returnCodes error -match glob -result {*must reach*}

test sweep-1.15 {an infinite output is refused} -body {
    validate_sweep [lreplace [Sweep 1.0 0.36 0 0] 5 5 {-5e-6 Inf}]
} -returnCodes error -match glob -result {*non-finite*}

test sweep-1.16 {fit_sweep checks the sweep too} -body {
    fit_sweep [lrange [Sweep 1.0 0.36 0 0] 0 13]
} -returnCodes error -match glob -result {*must reach*}

# Settling error

set rising_times {0 1e-6 2e-6 3e-6}
set rising_values {0.64 1.30 1.3604 1.36}

test settle-1.1 {interpolation between samples} -match approx -body {
    # 1.30 + 0.25 * 0.0604 = 1.3151, so 0.0449 V of 0.72 V
    settling_error_pct $rising_times $rising_values 1.36 0.72 1.25e-6
} -result 6.2361111111

test settle-1.2 {error at a sample time} -match approx -body {
    settling_error_pct $rising_times $rising_values 1.36 0.72 2e-6
} -result 0.0555555556

test settle-1.3 {a falling step gives a positive error} -match approx -body {
    settling_error_pct $rising_times {1.36 0.70 0.6396 0.64} 0.64 0.72 2e-6
} -result 0.0555555556

test settle-1.4 {first and last samples} -match approx -body {
    list [settling_error_pct $rising_times $rising_values 1.36 0.72 0] \
        [settling_error_pct $rising_times $rising_values 1.3 0.72 3e-6]
} -result {100.0 8.3333333333}

test settle-1.5 {exponential settling at ten time constants} -match approx -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 1500} {incr k} {
        set time [expr {$k * 2e-9}]
        lappend times $time
        lappend values [expr {1.36 - 0.72 * exp(-$time / 200e-9)}]
    }
    settling_error_pct $times $values 1.36 0.72 2e-6
} -result [expr {100.0 * exp(-10.0)}]

test settle-1.6 {a time outside the waveform is refused} -body {
    settling_error_pct $rising_times $rising_values 1.36 0.72 4e-6
} -returnCodes error -match glob -result {*outside the waveform*}

test settle-1.7 {unequal lists are refused} -body {
    settling_error_pct $rising_times {0.64 1.30} 1.36 0.72 1e-6
} -returnCodes error -match glob -result {*4 times against 2 values*}

test settle-1.8 {a zero span is refused} -body {
    settling_error_pct $rising_times $rising_values 1.36 0 1e-6
} -returnCodes error -match glob -result {*span must be positive*}

test settle-1.9 {decreasing times are refused} -body {
    settling_error_pct {0 2e-6 1e-6 3e-6} $rising_values 1.36 0.72 1e-6
} -returnCodes error -match glob -result {*must not decrease*}

test settle-1.10 {worst of a rising and a falling step, both orders} -match approx -body {
    set rising [settling_error_pct $rising_times $rising_values 1.36 0.72 1.25e-6]
    set falling [settling_error_pct $rising_times {1.36 0.70 0.6396 0.64} 0.64 0.72 2e-6]
    list [worst_max [list $rising $falling]] [worst_max [list $falling $rising]]
} -result {6.2361111111 6.2361111111}

# Droop and offset

test droop-1.1 {100 uV over 36 kOhm is 2.78 nA either way} -match approx -body {
    list [droop_na 1.2 1.1999 36e3] [droop_na 1.1999 1.2 36e3]
} -result {2.7777777778 2.7777777778}

test droop-1.2 {signed droop follows the end minus the start} -match approx -body {
    list [droop_signed_na 1.2 1.1999 36e3] [droop_signed_na 1.1999 1.2 36e3]
} -result {-2.7777777778 2.7777777778}

test droop-1.3 {a doubled resistance halves the droop} -match approx -body {
    droop_na 1.2 1.1999 72e3
} -result 1.3888888889

test droop-1.4 {a zero resistance is refused} -body {
    droop_na 1.2 1.1999 0
} -returnCodes error -match glob -result {*must be positive*}

test offset-1.1 {3.6 mV above vref over 36 kOhm is +100 nA} -match approx -body {
    offset_na 1.0036 1.0 36e3
} -result 100.0

test offset-1.2 {below vref is negative} -match approx -body {
    offset_na 0.9964 1.0 36e3
} -result -100.0

test offset-1.3 {swapped terminals and a doubled R both miss +100 nA} -match approx -body {
    list [offset_na 1.0 1.0036 36e3] [offset_na 1.0036 1.0 72e3]
} -result {-100.0 50.0}

test offset-1.4 {a negative resistance is refused} -body {
    offset_na 1.0036 1.0 -36e3
} -returnCodes error -match glob -result {*must be positive*}

# Worst of several values

test worst-1.1 {largest, both orders} -body {
    list [worst_max {0.05 0.08}] [worst_max {0.08 0.05}] [worst_max {-3 -1}] [worst_max {-1 -3}]
} -result {0.08 0.08 -1 -1}

test worst-1.2 {smallest, both orders} -body {
    list [worst_min {3 5}] [worst_min {5 3}] [worst_min {-2 1}] [worst_min {1 -2}]
} -result {3 3 -2 -2}

test worst-1.3 {largest magnitude, both orders} -body {
    list [worst_abs {-3 2}] [worst_abs {2 -3}] [worst_abs {3 -2}] [worst_abs {-2 3}]
} -result {3 3 3 3}

test worst-1.4 {a single value} -body {
    list [worst_max {7}] [worst_min {7}] [worst_abs {-7}]
} -result {7 7 7}

test worst-1.5 {an empty list is refused} -body {
    worst_max {}
} -returnCodes error -match glob -result {*no values*}

test worst-1.6 {NaN is refused} -body {
    worst_abs {1 nan 2}
} -returnCodes error -match glob -result {*must be a finite number*}

# Post script

# the +10 uA point 2.16 mV low: 19/20 of it at +9 uA over the 0.718 V left of the span
test endpoint-1.1 {a clipped end point shows in full} -match approx -body {
    set points [read_sweep [file join $cases sweep_clipped.txt]]
    list [endpoint_deviation_pct $points] [expr {[nl_pct [fit_sweep $points]] < 0.19}]
} -result {0.2858576 1}

test endpoint-1.2 {a straight sweep has none} -match approx -body {
    endpoint_deviation_pct [Sweep 1.0 0.36 0.0 0.0]
} -result 0.0

# a2 alone: the middle point sits a2 off the end-point line, over a span of 2 a1
test endpoint-1.3 {bow of a2 is a2 / 2 a1, either sign} -match approx -body {
    list [endpoint_deviation_pct [Sweep 1.0 0.36 0.00144 0.0]] \
        [endpoint_deviation_pct [Sweep 1.0 0.36 -0.00144 0.0]] \
        [endpoint_deviation_pct [Sweep 1.0 -0.36 0.00144 0.0]]
} -result {0.2 0.2 0.2}

test endpoint-1.4 {a doubled bow reads double} -match approx -body {
    endpoint_deviation_pct [Sweep 1.0 0.36 0.00288 0.0]
} -result 0.4

test endpoint-1.5 {worst point at either end of the list} -match approx -body {
    set points [read_sweep [file join $cases sweep_clipped.txt]]
    list [endpoint_deviation_pct $points] [endpoint_deviation_pct [lreverse $points]]
} -result {0.2858576 0.2858576}

test endpoint-1.6 {a truncated sweep is refused} -body {
    catch {endpoint_deviation_pct [lrange [Sweep 1.0 0.36 0.0 0.0] 0 15]}
} -result 1

test endpoint-1.7 {a flat sweep is refused} -body {
    list [catch {endpoint_deviation_pct [Sweep 1.0 0.0 0.0 0.0]} message] \
        [string match {*no span*} $message]
} -result {1 1}

# held error: 3.6 mV over 0.72 V of span
test held-1.1 {held output against vref + R x input} -match approx -body {
    list [held_error_pct 1.3636 1.0 36e3 10e-6] [held_error_pct 0.6364 1.0 36e3 -10e-6] \
        [held_error_pct 1.0 1.0 36e3 0.0]
} -result {0.5 0.5 0.0}

test held-1.2 {a flipped input sign or a halved R is far off} -match approx -body {
    list [held_error_pct 1.36 1.0 36e3 -10e-6] [held_error_pct 1.36 1.0 18e3 10e-6]
} -result {100.0 50.0}

test held-1.3 {a garbled output is refused} -body {
    catch {held_error_pct 1.3x 1.0 36e3 10e-6}
} -result 1

test post-1.1 {figures from a file argument} -body {
    set figures [Figures [exec [info nameofexecutable] {*}$post [file join $cases sweep_a2.txt]]]
    list [dict keys $figures] [format %.2f [dict get $figures nl_pct]] \
        [format %.1f [dict get $figures cubic_thd_100_db]] \
        [format %.2f [dict get $figures cubic_thd_090_db]] \
        [dict get $figures a1] [dict get $figures a2]
} -result {{nl_pct endpoint_dev_pct cubic_thd_090_db cubic_thd_100_db a0 a1 a2 a3} 0.20 -54.0 -54.89 0.36 0.00144}

test post-1.2 {figures from SIGNOFF_DIR} -setup {
    set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set run [file join $scratch measure_post_[pid]]
    file mkdir $run
    file copy -force [file join $cases sweep_a3.txt] [file join $run nl_levels.txt]
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $run
} -body {
    set figures [Figures [exec [info nameofexecutable] {*}$post]]
    list [format %.3f [dict get $figures nl_pct]] \
        [format %.1f [dict get $figures cubic_thd_100_db]] \
        [dict get $figures a3]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
    file delete -force $run
} -result {0.192 -52.0 0.0036}

test post-1.3 {a missing file fails with a message} -body {
    lassign [PostFailure [file join $cases no_such_sweep.txt]] status message
    list $status [string match {post: *is missing*} $message]
} -result {1 1}

test post-1.4 {a garbled file fails} -body {
    lassign [PostFailure [file join $cases sweep_garbled.txt]] status message
    list $status [string match {*not numeric*} $message]
} -result {1 1}

test post-1.5 {a truncated file fails} -body {
    lassign [PostFailure [file join $cases sweep_truncated.txt]] status message
    list $status [string match {*must reach*} $message]
} -result {1 1}

test post-1.6 {a run folder without the file fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) [file join $cases no_such_run]
} -body {
    lassign [PostFailure] status message
    list $status [string match {*nl_levels.txt is missing*} $message]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -result {1 1}

test post-1.7 {no file and no SIGNOFF_DIR fails} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    lassign [PostFailure] status message
    list $status [string match {*set SIGNOFF_DIR*} $message]
} -cleanup {
    array set env $saved
} -result {1 1}

cleanupTests
