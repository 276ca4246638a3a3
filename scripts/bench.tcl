#!/usr/bin/env tclsh
# make bench and make nl, replacing build/run/BENCH_PROCESS_VDD_TEMP_PASSIVES only on success
# usage: tclsh scripts/bench.tcl bench|nl ?CORNER=NAME? ?VDD=V? ?TEMP=C? ?PASSIVES=P? ?OUT_OF_RANGE=1?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require chancopier::conditions 1.0
namespace import ::chancopier::conditions::*

set target [lindex $argv 0]
if {$target ni {bench nl}} {
    puts stderr "usage: tclsh scripts/bench.tcl bench|nl ?CORNER=NAME? ?VDD=V? ?TEMP=C?\
        ?PASSIVES=typical|high|low? ?OUT_OF_RANGE=1?"
    exit 2
}

proc Fail {message} {
    puts stderr "make $::target: $message"
    exit 1
}

# what each figure is, with its unit
set meanings {
    r_ohm {Ohm "transimpedance R_F, from the replica of R_F in the same run"}
    hold_error_pct {% "held output against vref + R_F x iin, worst of the 8 levels,
        of the span 2 x R_F x 10 uA"}
    nl_pct {% "non-linearity of the fitted static cubic over +-10 uA, of its span"}
    endpoint_dev_pct {% "largest deviation of the 21 held levels from their end-point line,
        of the span"}
    cubic_thd_090_db {dBc "THD of the fitted static cubic, 9 uA sine (A = 0.9); not the
        model's record, which make thd runs"}
    cubic_thd_100_db {dBc "THD of the fitted static cubic, 10 uA sine (A = 1)"}
    a0 {V "fitted cubic vout = a0 + a1 m + a2 m^2 + a3 m^3, m = iin / 10 uA"}
    a1 {V ""}
    a2 {V ""}
    a3 {V ""}
}
set wanted [dict create bench {r_ohm hold_error_pct} \
    nl {nl_pct endpoint_dev_pct cubic_thd_090_db cubic_thd_100_db a0 a1 a2 a3}]
set deck [dict get {bench benches/func.sp nl benches/nl.sp} $target]
set bench_name [dict get {bench func nl nl} $target]

if {[catch {
    set variables [parse_assignments [lrange $argv 1 end] {CORNER VDD TEMP PASSIVES OUT_OF_RANGE}]
    set conditions [resolve $target $variables \
        [read_corners [file join $root signoff chancopier.limits.toml]]]
    require_tools $target {tclsh ngspice}
    lassign [kit_env] pdk_root pdk
    set preamble [channel_preamble $conditions $pdk_root $pdk $root]
} message]} {
    Fail $message
}

set run_dir [file join build run ${bench_name}_[tag $conditions]]
set header [list "$bench_name bench: [describe $conditions]" "source: [source_text]" \
    "kit: [file join $pdk_root $pdk]"]
foreach warning [dict get $conditions warnings] {
    lappend header "WARNING: $warning"
}
foreach line $header {
    puts $line
}
flush stdout

# figures of the run, in the fresh folder, checked before it replaces the last good one
proc Figures {staging log} {
    global target root wanted meanings header
    set lines {}
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^held level (\d+): iin_ua (\S+) vout (\S+)$} [string trim $line] -> \
                number current output]} {
            lappend lines [format "held level %s: iin %s uA, vout %.6g V" $number $current $output]
        } elseif {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    if {$target eq "nl"} {
        if {[catch {exec [info nameofexecutable] [file join $root benches post.tcl] nl \
                [file join $staging nl_levels.txt]} output]} {
            return -code error "the cubic fit failed: $output"
        }
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            }
        }
    }
    foreach name [dict get $wanted $target] {
        if {![dict exists $figures $name]
                || ![string is double -strict [dict get $figures $name]]} {
            return -code error "the run printed no number for $name"
        }
        lassign [dict get $meanings $name] unit meaning
        set meaning [regsub -all {\s+} $meaning " "]
        lappend lines [string trimright [format "%-16s = %-16s %s" $name \
            [format "%.6g %s" [dict get $figures $name] $unit] $meaning]]
    }
    set out [open [file join $staging figures.txt] w]
    foreach line $header {
        puts $out "# $line"
    }
    puts $out [join $lines \n]
    close $out
    return $lines
}

if {[catch {run_deck $deck $root [file join $root $run_dir] $preamble Figures} lines]} {
    Fail $lines
}
puts [join $lines \n]
foreach warning [dict get $conditions warnings] {
    puts "WARNING: $warning"
}
puts "run folder: $run_dir (figures in figures.txt)"
