# Plain ngspice decks of the project, written out whole and run in their own folder

package require Tcl 8.6

namespace eval ::chancopier::deck {
    namespace export inline write_run run figures

    # lines that signoff gives every run, so plain runs behave alike
    variable spiceinit {
        set num_threads=1
        set ng_nomodcheck
        set norefvalue
        set numdgt=10
        set ngbehavior=hsa
    }
}

proc ::chancopier::deck::ReadFile {path} {
    if {[catch {open $path r} channel]} {
        return -code error "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Project-relative .include lines are inlined from ROOT, as signoff does, so a deck reads
# the same from any run folder.
proc ::chancopier::deck::inline {path {root .}} {
    set lines {}
    foreach line [split [ReadFile [file join $root $path]] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]
                && [file pathtype $included] eq "relative"} {
            lappend lines "* from $included" [inline $included $root]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# The deck's title line stays first, the PREAMBLE lines (models, corner, cells) follow it,
# then the rest of the deck.
proc ::chancopier::deck::write_run {deck root run_dir preamble} {
    variable spiceinit

    file mkdir $run_dir
    set init [open [file join $run_dir .spiceinit] w]
    puts $init [join [lmap line [split [string trim $spiceinit] \n] {string trim $line}] \n]
    close $init

    set body [split [inline $deck $root] \n]
    set out [open [file join $run_dir run.sp] w]
    puts $out [lindex $body 0]
    puts $out [join $preamble \n]
    puts $out [join [lrange $body 1 end] \n]
    close $out
    return [file join $run_dir run.sp]
}

# ngspice in batch mode in RUN_DIR; its log is run.log. Any error line fails the run.
proc ::chancopier::deck::run {run_dir} {
    set here [pwd]
    cd $run_dir
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set log [ReadFile [file join $run_dir run.log]]
    if {$status || [regexp -line {^(Error|.*[Ee]rror:)} $log]} {
        return -code error "ngspice failed in $run_dir, see its run.log"
    }
    return $log
}

# "name = number" lines of a log, as a dict
proc ::chancopier::deck::figures {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}
package provide chancopier::deck 1.0
