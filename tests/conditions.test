# Run conditions of the make targets. ngspice is a stand-in script, so no test simulates.

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
lappend auto_path [file join $root tcl]
package require chancopier::conditions 1.0
namespace import ::chancopier::conditions::*

set corners [read_corners [file join $root signoff chancopier.limits.toml]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    conditions_test_[pid]]
file delete -force $scratch
file mkdir $scratch

proc Resolve {target args} {
    resolve $target [dict create {*}$args] $::corners
}

# a kit of empty files where the kit's lines for PROCESS and PASSIVES point
proc FakeKit {folder process passives} {
    foreach path [::chancopier::conditions::KitFiles $folder sky130A $process $passives $passives] {
        file mkdir [file dirname $path]
        close [open $path w]
    }
    set cells [file join $folder sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    file mkdir [file dirname $cells]
    close [open $cells w]
    return $folder
}

# a folder whose ngspice is the stand-in CASE (ngspice_fails or ngspice_passes)
proc StandIn {case} {
    set bin [file join $::scratch bin_$case]
    file mkdir $bin
    file copy -force [file join $::cases $case] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    return $bin
}

proc WithPath {bin script} {
    global env
    set saved $env(PATH)
    set env(PATH) $bin:$saved
    array unset ::auto_execs
    set status [catch {uplevel 1 $script} result options]
    set env(PATH) $saved
    array unset ::auto_execs
    return -options $options $result
}

proc Marker {folder} {
    file mkdir $folder
    set out [open [file join $folder marker.txt] w]
    puts $out "the last good run"
    close $out
}

# the specification's ranges

test range-supply {a supply outside 1.62 to 1.98 V is refused by name, with the range} -body {
    Resolve bench VDD 3.3
} -returnCodes error -match glob -result {VDD is 3.3 V, outside*supply range of 1.62 to 1.98 V*OUT_OF_RANGE=1*}

test range-supply-low {just below the range is refused too} -body {
    Resolve nl CORNER ss VDD 1.6
} -returnCodes error -match glob -result {VDD is 1.6 V, outside*}

test range-temp {a temperature outside -40 to 85 C is refused by name, with the range} -body {
    Resolve bench TEMP 500
} -returnCodes error -match glob -result {TEMP is 500 C, outside*temperature range of -40 to 85 C*}

test range-ends {the ends of both ranges are in} -body {
    list [dict get [Resolve bench CORNER ff VDD 1.98 TEMP 85] warnings] \
        [dict get [Resolve bench CORNER ss VDD 1.62 TEMP -40] warnings]
} -result {{} {}}

test range-override {OUT_OF_RANGE=1 runs it, with a warning that names the variable} -body {
    set conditions [Resolve bench VDD 3.3 OUT_OF_RANGE 1]
    list [dict get $conditions vdd] [llength [dict get $conditions warnings]] \
        [string match {VDD is 3.3 V, outside*(OUT_OF_RANGE=1)*} [lindex [dict get $conditions warnings] 0]]
} -result {3.3 1 1}

test range-not-number {a supply that is no number is refused by name} -body {
    Resolve bench VDD 1.8V
} -returnCodes error -match glob -result {VDD is '1.8V', not a number*}

test range-nan {NaN is no number} -body {
    Resolve bench TEMP NaN
} -returnCodes error -match glob -result {TEMP is 'NaN', not a number*}

# empty and unknown variables

test empty-corner {an empty CORNER is named, with the accepted values} -body {
    Resolve bench CORNER ""
} -returnCodes error -result {CORNER is empty: give a process (tt, ss, ff, sf, fs) or a signoff corner (tt, ss_cold, ff_hot)}

test empty-vdd {an empty VDD is named} -body {
    Resolve bench VDD ""
} -returnCodes error -match glob -result {VDD is empty*1.62 to 1.98*}

test empty-temp {an empty TEMP is named} -body {
    Resolve bench TEMP ""
} -returnCodes error -match glob -result {TEMP is empty*-40 to 85*}

test empty-passives {an empty PASSIVES is named} -body {
    Resolve nl PASSIVES ""
} -returnCodes error -match glob -result {PASSIVES is empty*typical, high, low*}

test empty-override {an empty OUT_OF_RANGE is named} -body {
    Resolve bench OUT_OF_RANGE ""
} -returnCodes error -match glob -result {OUT_OF_RANGE is empty*}

test unknown-corner {an unknown CORNER is named, with the accepted values} -body {
    Resolve bench CORNER nokit
} -returnCodes error -match glob -result {CORNER is 'nokit', not a process (tt, ss, ff, sf, fs) or a signoff corner (tt, ss_cold, ff_hot)}

test unknown-passives {an unknown PASSIVES is named} -body {
    Resolve bench PASSIVES nominal
} -returnCodes error -match glob -result {PASSIVES is 'nominal', not one of typical, high, low}

test unknown-variable {a variable that a target does not take is refused} -body {
    parse_assignments {CORNER=tt VOLTS=1.8} {CORNER VDD}
} -returnCodes error -match glob -result {VOLTS does not apply here*}

test assignment-twice {a variable given twice is refused} -body {
    parse_assignments {VDD=1.8 VDD=1.62} {VDD}
} -returnCodes error -result {VDD is given twice}

test assignment-empty {an empty value is kept, so that it can be named} -body {
    parse_assignments {CORNER= VDD=1.8} {CORNER VDD}
} -result {CORNER {} VDD 1.8}

# one vocabulary: processes and signoff corners

test corner-default {no CORNER is the typical process, which is signoff's tt} -body {
    set conditions [Resolve bench]
    list [describe $conditions] [tag $conditions]
} -result {{process tt, supply 1.8 V, temperature 27 C, typical resistors and capacitors (signoff corner tt)} tt_1.8_27_typical}

test corner-tt-same {the typical process at its defaults is signoff's tt corner} -body {
    set conditions [Resolve bench CORNER tt]
    set signoff [dict get $corners tt]
    expr {[dict get $conditions process] eq [dict get $signoff process]
        && [dict get $conditions vdd] == [dict get $signoff vdd]
        && [dict get $conditions temp] == [dict get $signoff temp]
        && [dict get $conditions res] eq [dict get $signoff res]
        && [dict get $conditions cap] eq [dict get $signoff cap]}
} -result 1

test corner-signoff {a signoff corner sets process, supply, temperature and passives} -body {
    set conditions [Resolve bench CORNER ss_cold]
    list [dict get $conditions process] [dict get $conditions vdd] [dict get $conditions temp] \
        [dict get $conditions res] [dict get $conditions cap] [tag $conditions]
} -result {ss 1.62 -40 high high ss_1.62_-40_high}

test corner-ff-hot {ff_hot has low passives} -body {
    describe [Resolve nl CORNER ff_hot]
} -result {process ff, supply 1.98 V, temperature 85 C, low resistors and capacitors (signoff corner ff_hot)}

test corner-process-same {a process at a signoff corner's conditions is named as that corner} -body {
    dict get [Resolve bench CORNER ss VDD 1.62 TEMP -40 PASSIVES high] signoff
} -result ss_cold

test corner-process-typical {a process alone has typical passives} -body {
    set conditions [Resolve bench CORNER ss VDD 1.62 TEMP -40]
    list [dict get $conditions res] [dict get $conditions signoff]
} -result {typical {}}

test corner-disagree {a supply that disagrees with a signoff corner is refused} -body {
    Resolve bench CORNER ss_cold VDD 1.8
} -returnCodes error -match glob -result {VDD=1.8 disagrees with CORNER=ss_cold*1.62 V*}

test corner-agree {a supply that repeats the signoff corner's is taken} -body {
    dict get [Resolve bench CORNER ff_hot VDD 1.98 TEMP 85] signoff
} -result ff_hot

test corner-passives-disagree {passives that disagree with a signoff corner are refused} -body {
    Resolve bench CORNER ff_hot PASSIVES high
} -returnCodes error -match glob -result {PASSIVES=high disagrees with CORNER=ff_hot*}

test signoff-target-process {model takes only signoff's corners, and names them} -body {
    Resolve model CORNER ss
} -returnCodes error -match glob -result {CORNER is 'ss', not one of the signoff corners tt, ss_cold, ff_hot*}

test signoff-target-empty {an empty CORNER for thd is named} -body {
    Resolve thd CORNER ""
} -returnCodes error -match glob -result {CORNER is empty: give one of the signoff corners tt, ss_cold, ff_hot*}

test signoff-target-vdd {model refuses VDD, which its corner sets} -body {
    Resolve model CORNER ss_cold VDD 1.62
} -returnCodes error -match glob -result {VDD does not apply to make model*}

test signoff-target-corner {sim takes a signoff corner} -body {
    describe [Resolve sim CORNER ss_cold]
} -result {process ss, supply 1.62 V, temperature -40 C, high resistors and capacitors (signoff corner ss_cold)}

test signoff-corners {the corners are read from the locked limits} -body {
    dict keys $corners
} -result {tt ss_cold ff_hot}

test signoff-benches {the benches of make sim are read from the configuration} -body {
    set benches [read_benches [file join $root signoff chancopier.toml]]
    list [expr {"func" in $benches}] [expr {"model" in $benches}] [expr {"nokit" in $benches}]
} -result {1 1 0}

# the kit, as signoff loads a corner

test kit-lines {ss_cold loads the kit's files in signoff's order} -setup {
    set kit [FakeKit [file join $scratch kit_ss] ss high]
} -body {
    set channel [open [file join $cases signoff_kit_ss_cold.txt]]
    set expected {}
    foreach line [split [string trim [read $channel]] \n] {
        if {[string index $line 0] ne "*"} {
            lappend expected [string map [list KIT [file normalize [file join $kit sky130A]]] $line]
        }
    }
    close $channel
    expr {[kit_lines $kit sky130A ss high high] eq $expected}
} -result 1

test kit-lines-typical {typical passives are the kit's nominal parameters} -setup {
    set kit [FakeKit [file join $scratch kit_tt] tt typical]
} -body {
    set lines [kit_lines $kit sky130A tt typical typical]
    list [llength [lsearch -all $lines *parameters_res_nom.spice]] \
        [llength [lsearch -all $lines *res_typical__cap_typical.spice]]
} -result {1 1}

test kit-empty {an empty kit folder is named} -setup {
    file mkdir [file join $scratch empty_kit]
} -body {
    kit_lines [file join $scratch empty_kit] sky130A tt typical typical
} -returnCodes error -match glob -result "no kit at [file join $scratch empty_kit sky130A] (PDK_ROOT=*"

test kit-partial {a kit without a corner's file names the file} -setup {
    set kit [FakeKit [file join $scratch kit_partial] tt typical]
} -body {
    kit_lines $kit sky130A ff low low
} -returnCodes error -match glob -result {the kit at * has no */parameters_fet_ff.spice}

# tools

test tools-missing {a missing tool is named} -body {
    require_tools thd {tclsh notool}
} -returnCodes error -result {not installed: notool (make thd needs tclsh, notool)}

test tools-python {a Python without the klayout module is named} -body {
    missing_tools {python-klayout} notool
} -result {{notool with the klayout module}}

test tools-targets {the plots' and model's tools are checked before their runs} -body {
    list [expr {"gnuplot" in [tools_for thd]}] [expr {"gnuplot" in [tools_for datasheet]}] \
        [expr {"python-klayout" in [tools_for datasheet]}] [expr {"iverilog" in [tools_for model]}] \
        [expr {"ngspice" in [tools_for bench]}] [expr {"netgen" in [tools_for core]}] \
        [expr {"openroad" in [tools_for sim flow]}]
} -result {1 1 1 1 1 1 1}

test datasheet-runs {make datasheet without signoff runs names make test and make core} -setup {
    file mkdir [file join $scratch build_signoff chancopier_core]
    close [open [file join $scratch build_signoff chancopier_core report.json] w]
} -body {
    require_signoff_runs [file join $scratch build_signoff] {chancopier chancopier_core}
} -returnCodes error -match glob -result {no signoff runs in * (no report.json of chancopier or chancopier_core): run make test, or make core, first}

# run folders

test commit-replaces {a fresh folder replaces the last one} -setup {
    set final [file join $scratch commit_run]
    Marker $final
} -body {
    set staging [stage $final]
    close [open [file join $staging run.sp] w]
    commit $staging $final
    list [file exists [file join $final marker.txt]] [file exists [file join $final run.sp]] \
        [file exists $staging] [file exists $final.old]
} -result {0 1 0 0}

test run-kit-missing {run_deck.tcl with an empty kit keeps the last good run and names the kit} -setup {
    set kit [file join $scratch run_empty_kit]
    file mkdir $kit
    set run [file join $scratch run_kept]
    Marker $run
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) $kit
    set here [pwd]
    cd $root
} -body {
    set status [catch {exec [info nameofexecutable] scripts/run_deck.tcl benches/func.sp tt 1.8 27 \
        $run} message]
    list $status [string match "*no kit at [file join $kit sky130A]*" $message] \
        [file exists [file join $run marker.txt]] [file exists $run.new]
} -cleanup {
    cd $here
    unset env(PDK_ROOT)
    array set env $saved
} -result {1 1 1 0}

test run-deck-supply {run_deck.tcl refuses a supply outside the range before it runs} -setup {
    set here [pwd]
    cd $root
} -body {
    set status [catch {exec [info nameofexecutable] scripts/run_deck.tcl benches/func.sp tt 3.3 27 \
        [file join $scratch run_supply]} message]
    list $status [string match {*VDD is 3.3 V, outside*1.62 to 1.98 V*} $message] \
        [file exists [file join $scratch run_supply.new]]
} -cleanup {
    cd $here
} -result {1 1 0}

test run-fails {a failed ngspice run leaves the last good run in place} -setup {
    set run [file join $scratch run_failed]
    Marker $run
} -body {
    WithPath [StandIn ngspice_fails] {
        set status [catch {run_deck deck_title_only.sp $cases $run {"* preamble"}} message]
    }
    list $status [string match "*last good run in $run is kept*" $message] \
        [file exists [file join $run marker.txt]] [file exists [file join $run.new run.log]]
} -result {1 1 1 1}

test run-check-fails {a run whose figures cannot be read leaves the last good run in place} -setup {
    set run [file join $scratch run_unread]
    Marker $run
} -body {
    WithPath [StandIn ngspice_passes] {
        set status [catch {run_deck deck_title_only.sp $cases $run {"* preamble"} \
            {apply {{folder log} {error "no hold_error_pct"}}}} message]
    }
    list $status [string match "no hold_error_pct*kept*" $message] \
        [file exists [file join $run marker.txt]]
} -result {1 1 1}

test run-passes {a run that succeeds replaces the last one} -setup {
    set run [file join $scratch run_passed]
    Marker $run
} -body {
    WithPath [StandIn ngspice_passes] {
        set log [run_deck deck_title_only.sp $cases $run {"* preamble"}]
    }
    list [string trim $log] [file exists [file join $run marker.txt]] \
        [file exists [file join $run run.sp]] [file exists $run.new]
} -result {{r_ohm = 3.6e+04} 0 1 0}

# the scripts refuse before they build or simulate

proc Script {name args} {
    set status [catch {exec [info nameofexecutable] [file join $::root scripts $name] {*}$args} \
        message]
    list $status $message
}

test precheck-supply {make bench VDD=3.3 is refused by name and range} -body {
    Script precheck.tcl bench VDD=3.3
} -match glob -result {1 {make bench: VDD is 3.3 V, outside*1.62 to 1.98 V*}}

test precheck-empty {make bench CORNER= names CORNER} -body {
    Script precheck.tcl bench CORNER=
} -match glob -result {1 {make bench: CORNER is empty*}}

test precheck-jobs {make core JOBS=0 is refused} -body {
    Script precheck.tcl core JOBS=0
} -match glob -result {1 {make core: JOBS is '0'*}}

test precheck-bench-name {make sim BENCH= names BENCH} -body {
    Script precheck.tcl sim BENCH=
} -match glob -result {1 {make sim: BENCH is empty*func*}}

test bench-empty {bench.tcl names an empty TEMP before it runs} -body {
    Script bench.tcl nl TEMP=
} -match glob -result {1 {make nl: TEMP is empty*}}

test model-corner {model_run.tcl refuses a process as CORNER} -body {
    Script model_run.tcl thd CORNER=ss
} -match glob -result {1 {make thd: CORNER is 'ss', not one of the signoff corners*}}

file delete -force $scratch
cleanupTests
