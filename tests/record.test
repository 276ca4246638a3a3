# Tests of the coherent-record figures of the chancopier::measure package

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
lappend auto_path [file join $root tcl]
package require chancopier::measure 1.0
namespace import ::chancopier::measure::*

proc Near {expected actual {tolerance 1e-6}} {
    expr {abs($actual - $expected) <= $tolerance}
}

# A sine of CYCLES periods in COUNT samples with harmonics given as {order amplitude phase}
proc Sine {count cycles {harmonics {}} {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {$offset + sin(2.0 * $pi * $cycles * $index / $count)}]
        foreach harmonic $harmonics {
            lassign $harmonic order amplitude phase
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $order * $cycles * $index / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# known answers
test record-1.1 {second harmonic at 1e-3 reads -60 dBc, with an offset} -body {
    set figures [record_figures [Sine 4096 21 {{2 1e-3 0.3}} 0.4] 21]
    list [Near -60.0 [dict get $figures thd_db]] [Near 60.0 [dict get $figures sfdr_db]] \
        [Near 1.0 [dict get $figures fundamental]]
} -result {1 1 1}

test record-1.2 {a doubled harmonic reads 6.02 dB higher} -body {
    set figures [record_figures [Sine 4096 21 {{2 2e-3 0.3}}] 21]
    Near -53.9794 [dict get $figures thd_db] 1e-4
} -result 1

test record-1.3 {second and third harmonics add in power} -body {
    set figures [record_figures [Sine 4096 21 {{2 1e-3 0} {3 5e-4 1.0}}] 21]
    list [Near -59.0309 [dict get $figures thd_db] 1e-4] \
        [Near -60.0 [lindex [dict get $figures harmonics_db] 0]] \
        [Near -66.0206 [lindex [dict get $figures harmonics_db] 1] 1e-4]
} -result {1 1 1}

test record-1.4 {a flipped harmonic sign reads the same THD} -body {
    set plus [record_figures [Sine 1024 21 {{3 1e-3 0}}] 21]
    set minus [record_figures [Sine 1024 21 {{3 -1e-3 0}}] 21]
    Near [dict get $plus thd_db] [dict get $minus thd_db]
} -result 1

test record-1.5 {a harmonic past Nyquist folds back into its bin} -body {
    # order 10 of 21 cycles in 256 samples lands on bin 256 - 210 = 46
    set figures [record_figures [Sine 256 21 {{10 1e-2 0}}] 21]
    list [Near -40.0 [dict get $figures thd_db]] [Near -40.0 [lindex [dict get $figures spectrum_db] 46]]
} -result {1 1}

test record-1.6 {a spur outside the harmonics sets SFDR but not THD} -setup {
    set samples [Sine 1024 21 {{2 1e-4 0}}]
    set pi [expr {acos(-1.0)}]
    set index 0
    set spurred [lmap value $samples {
        set value [expr {$value + 1e-3 * sin(2.0 * $pi * 100 * $index / 1024)}]
        incr index
        set value
    }]
} -body {
    set figures [record_figures $spurred 21]
    list [Near -80.0 [dict get $figures thd_db] 1e-3] [Near 60.0 [dict get $figures sfdr_db] 1e-3]
} -result {1 1}

# refused records
test record-2.1 {a truncated record is refused} -body {
    record_figures [lrange [Sine 4096 21] 0 end-1] 21
} -returnCodes error -match glob -result {*power of two*}

test record-2.2 {an incoherent record is refused} -body {
    record_figures [Sine 4096 21] 22
} -returnCodes error -match glob -result {*not coherent*}

test record-2.3 {the wrong fundamental bin is refused} -body {
    record_figures [Sine 4096 21] 23
} -returnCodes error -match glob -result {*no fundamental*}

test record-2.5 {a garbled record file is refused} -body {
    read_record [file join $cases record_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not a finite number*}

test record-2.6 {a missing record file is refused} -body {
    read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {*is missing*}

test record-2.7 {an empty record file is refused} -body {
    read_record [file join $cases record_empty.txt]
} -returnCodes error -match glob -result {*no samples*}

test record-2.8 {a record file reads back its samples} -body {
    read_record [file join $cases record_short.txt]
} -result {0.25 -0.5 1e-12}

cleanupTests
