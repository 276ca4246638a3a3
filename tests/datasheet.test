# Tests of scripts/datasheet.tcl and scripts/crossings_table.tcl on small inputs

package require tcltest 2.5
namespace import ::tcltest::*
package require json

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts datasheet.tcl]

proc CaseRun {name config} {
    set report [json::json2dict [ReadText [file join $::cases $name]]]
    return [dict create config $config faults [dict get $report checks faults items]]
}

proc Crossings {path} {
    exec tclsh [file join $::root scripts crossings_table.tcl] $path
}

# planted faults

test faults-order {two orders of the same faults give one text, sorted by name} -body {
    set first [FaultList [list [CaseRun datasheet_faults_a.json signoff/x.toml]]]
    set second [FaultList [list [CaseRun datasheet_faults_b.json signoff/x.toml]]]
    list [expr {$first eq $second}] $first
} -result {1 {- miller_missing (signoff/x.toml): caught by spec:ota_phase_margin
- sink_narrow (signoff/x.toml): NOT CAUGHT: spec:thd_model met
- write_early (signoff/x.toml): caught by spec:logic_bench}}

test faults-runs-kept {each run's faults stay under their own run} -body {
    FaultList [list [CaseRun datasheet_faults_b.json signoff/b.toml] \
        [dict create config signoff/a.toml faults {{name cmem status pass text caught}}]]
} -match glob -result {- miller_missing (signoff/b.toml)*write_early (signoff/b.toml)*
- cmem (signoff/a.toml): caught}

test faults-no-text {a fault without its text fails} -body {
    FaultList [list [CaseRun datasheet_faults_no_text.json signoff/x.toml]]
} -returnCodes error -result {a fault of signoff/x.toml has no text}

test faults-none {runs without a planted fault fail} -body {
    FaultList [list [dict create config signoff/x.toml faults {}]]
} -returnCodes error -result {the runs have no planted faults}

# corners

test corners-table {corners with their passives, read through an include} -body {
    CornerTable [ConfigCorners tests/cases/datasheet_config.toml]
} -result "| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 \u00b0C | typical |
| ss_cold | ss | 1.62 V | -40 \u00b0C | high |
| ff_hot | ff | 1.98 V | 85 \u00b0C | low |
| split | sf | 1.8 V | 27 \u00b0C | resistors high, capacitors typical |"

test corners-garbled {a supply that is not a number fails} -body {
    ConfigCorners tests/cases/datasheet_limits_garbled.toml
} -returnCodes error -match glob -result {*vdd of a corner is not a number*}

test corners-no-temp {a corner without its temperature fails} -body {
    ConfigCorners tests/cases/datasheet_limits_no_temp.toml
} -returnCodes error -match glob -result {*a corner has no temp}

test corners-unknown-key {a corner key the datasheet does not describe fails} -body {
    ConfigCorners tests/cases/datasheet_limits_unknown.toml
} -returnCodes error -match glob -result {*key 'vbb'*}

test corners-none {a configuration without corners gives no table} -body {
    CornerTable [ConfigCorners tests/cases/datasheet_limits_none.toml]
} -returnCodes error -result {no corners to describe}

test corners-missing-file {a missing configuration fails} -body {
    ConfigCorners tests/cases/datasheet_absent.toml
} -returnCodes error -match glob -result {cannot read*}

# status, numbers and margins

test status-schematic {signoff's "on the schematic" is left out of the status} -body {
    list [Status "met on the schematic"] [Status "met on the schematic (stretch)"] [Status met]
} -result {met {met (stretch)} met}

test number-blank {a blank figure fails rather than printing} -body {
    Number ""
} -returnCodes error -result {'' is not a number}

test margin-both-bounds {the margin is to the nearer bound} -body {
    Margin "at least -300, at most 300" -91.957 100.15
} -result 200

test margin-blank {a row without its least value fails} -body {
    Margin "at least 55" "" 80
} -returnCodes error -result {'' is not a number}

# flow bench

test flow-worst {the worst slack, its corner and the borrow left} -body {
    set flow [ReadFlow [file join $cases datasheet_flow]]
    list [dict get $flow worst] [dict get $flow borrow] [dict get $flow fast hold]
} -result {{setup slow 0.000} 99.039 0.237}

test flow-missing {a run without the flow log fails} -body {
    ReadFlow [file join $cases crossings_run]
} -returnCodes error -match glob -result {*holds 0 flow logs, not one}

test flow-liberty {the slow corner's Liberty, as the timing script reads it} -body {
    FlowLiberty slow
} -result {ss 100 1.60}

# values.csv

test csv-quoted-where {a sampled row's quoted where gives its corner} -body {
    RunCorners [ReadCsv [file join $cases crossings_run spec values.csv]]
} -result {ss_hot_low_vdd sf}

test csv-garbled {an unreadable line fails} -body {
    ReadCsv [file join $cases crossings_garbled.csv]
} -returnCodes error -match glob -result {*unreadable line*}

test netlists-blocks {the run's netlists name the extracted and the schematic blocks} -body {
    RunNetlists [file join $cases crossings_run]
} -result {extracted chancopier_core schematic {chancopier_bias chancopier_ota chancopier_sequencer}}

test netlists-missing {a run without netlists fails} -body {
    RunNetlists [file join $cases datasheet_flow]
} -returnCodes error -match glob -result {*has no netlists}

# crossings table

test crossings-table {a sampled row shows its band, and the source comes from the netlists} -body {
    Crossings [file join $cases crossings_run spec values.csv]
} -match glob -result {*sf              0.0411        -79.5 to 100.1*
2 corners and 6 figures. Extracted: chancopier_core drawn and extracted, with chancopier_bias, chancopier_ota and chancopier_sequencer as schematics. A sampled row gives the two ends of its band.}

test crossings-garbled {an unreadable line fails} -body {
    Crossings [file join $cases crossings_garbled.csv]
} -returnCodes error -match glob -result {*unreadable line*}

test crossings-no-netlists {values outside a run folder fail} -setup {
    set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] crossings_test_[pid]]
    file mkdir [file join $scratch spec]
    file copy -force [file join $cases crossings_run spec values.csv] [file join $scratch spec]
} -body {
    Crossings [file join $scratch spec values.csv]
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*holds no extracted netlist}

test crossings-truncated {a line short of its netlist fails} -body {
    Crossings [file join $cases crossings_truncated.csv]
} -returnCodes error -match glob -result {*unreadable line*}

test crossings-missing {a missing values file fails} -body {
    Crossings [file join $cases crossings_absent.csv]
} -returnCodes error -match glob -result {*is missing}

cleanupTests
