# make sim gives every bench and corner a run folder of its own

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# the run folder of make sim's signoff command, read from make's dry run
proc SimFolder {bench corner} {
    set commands [exec make -C $::root -n --no-print-directory sim BENCH=$bench CORNER=$corner 2>@1]
    set found [regexp -all -inline -line "^signoff sim \\S+ $bench --corner $corner --out (\\S+)\$" \
        $commands]
    if {[llength $found] != 2} {
        error "no single signoff sim line for $bench at $corner in:\n$commands"
    }
    return [lindex $found 1]
}

test make-sim-1 {one bench at two corners runs in two folders} -body {
    list [SimFolder func tt] [SimFolder func ff_hot]
} -result {build/sim/func_tt build/sim/func_ff_hot}

test make-sim-2 {two benches at one corner run in two folders} -body {
    list [SimFolder offset ss_cold] [SimFolder droop ss_cold]
} -result {build/sim/offset_ss_cold build/sim/droop_ss_cold}

cleanupTests
