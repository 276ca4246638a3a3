#!/usr/bin/env tclsh
# make model and make thd at one signoff corner, replacing build/model/CORNER only on success
# usage: tclsh scripts/model_run.tcl model|thd ?CORNER=NAME?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require chancopier::conditions 1.0
namespace import ::chancopier::conditions::*

set target [lindex $argv 0]
if {$target ni {model thd}} {
    puts stderr "usage: tclsh scripts/model_run.tcl model|thd ?CORNER=NAME?"
    exit 2
}

proc Fail {message} {
    puts stderr "make $::target: $message"
    exit 1
}

# a command's output, printed as it comes, and its exit status
proc Run {log args} {
    set channel [open |[list {*}$args 2>@1] r]
    set out [open $log w]
    while {[gets $channel line] >= 0} {
        puts $line
        puts $out $line
        flush stdout
    }
    close $out
    set status [catch {close $channel} message]
    return $status
}

cd $root
if {[catch {
    set variables [parse_assignments [lrange $argv 1 end] \
        {CORNER VDD TEMP PASSIVES OUT_OF_RANGE}]
    set conditions [resolve $target $variables [read_corners signoff/chancopier.limits.toml]]
    require_tools $target [tools_for $target]
} message]} {
    Fail $message
}
set corner [dict get $conditions corner]
set folder [file join build model $corner]

set model_figures {
    nl_model_pct {% "NL of the model over the 21 levels"}
    nl_transistor_pct {% "NL of the whole channel's own 21-level transistor sweep"}
    nl_match_pp {pp "their difference, percentage points"}
    thd_dbc {dBc "THD of the model's 4096-read record, 9 uA sine, harmonics 2 to 10 folded"}
    sfdr_db {dB "SFDR of that record"}
}

if {$target eq "model"} {
    if {[catch {
        lassign [kit_env] pdk_root pdk
        check_kit $pdk_root $pdk [list $conditions]
    } message]} {
        Fail $message
    }
    set header [list "model bench at corner $corner: [describe $conditions]" \
        "source: [source_text]; the model is model/chancopier.sv on the parameters of these runs" \
        "kit: [file join $pdk_root $pdk]"]
    puts [join $header \n]
    flush stdout

    set staging [stage $folder]
    set kept [expr {[file exists $folder] ? "; the last good result in $folder is kept" : ""}]
    if {[Run [file join $staging signoff.log] signoff sim signoff/chancopier.toml model \
            --corner $corner --out [file join $staging signoff]]} {
        Fail "signoff sim failed, see [file join $staging signoff.log]$kept"
    }
    set run [file join $staging signoff spec model $corner]
    if {[catch {file copy [file join $run parameters.txt] [file join $staging parameters.txt]} \
            message]} {
        Fail "signoff sim left no parameters: $message$kept"
    }

    # the bench's figures, from its own log
    set log ""
    foreach name {command.log} {
        if {[file isfile [file join $run $name]]} {
            set channel [open [file join $run $name]]
            append log [read $channel]
            close $channel
        }
    }
    set lines {}
    dict for {name meaning} $model_figures {
        lassign $meaning unit text
        if {![regexp -line "^$name = (\\S+)\$" $log -> value]
                || ![string is double -strict $value]} {
            Fail "the model bench's log in $run has no $name$kept"
        }
        lappend lines [format "%-17s = %-16s %s" $name [format "%.6g %s" $value $unit] $text]
    }
    set out [open [file join $staging figures.txt] w]
    puts $out [join [lmap line $header {string cat "# " $line}] \n]
    puts $out [join $lines \n]
    close $out
    if {[catch {commit $staging $folder} message]} {
        Fail $message
    }
    puts [join $header \n]
    puts [join $lines \n]
    puts "parameters: $folder/parameters.txt; figures in $folder/figures.txt; signoff's runs in\
        $folder/signoff/spec"
    exit 0
}

# thd
set parameters [file join $folder parameters.txt]
if {![file isfile $parameters] || [file size $parameters] == 0} {
    Fail "no $parameters, run make model CORNER=$corner"
}
set staging [stage [file join $folder thd]]
set thd_log [file join $staging thd.txt]
if {[Run $thd_log [info nameofexecutable] scripts/model_bench.tcl thd $parameters $staging]} {
    Fail "the record failed, see $thd_log; the last record in $folder is kept"
}

# the last record's files go aside, the new ones in, and the plot is drawn in place
set results {record.txt spectrum.txt thd.txt}
set previous [file join $folder thd.old]
file delete -force $previous
file mkdir $previous
foreach name [concat $results spectrum.png] {
    if {[file exists [file join $folder $name]]} {
        file rename [file join $folder $name] [file join $previous $name]
    }
}
foreach name $results {
    file rename [file join $staging $name] [file join $folder $name]
}
if {[catch {exec [info nameofexecutable] scripts/plots.tcl thd [file join $folder spectrum.txt] \
        [file join $folder spectrum.png] 2>@1} message]} {
    foreach name [concat $results spectrum.png] {
        file delete -force [file join $folder $name]
        if {[file exists [file join $previous $name]]} {
            file rename [file join $previous $name] [file join $folder $name]
        }
    }
    file delete -force $previous $staging
    Fail "the spectrum plot failed: $message; the last record in $folder is kept"
}
file delete -force $previous $staging
puts "spectrum: $folder/spectrum.png; figures in $folder/thd.txt"
