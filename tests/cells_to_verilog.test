# Tests of scripts/cells_to_verilog.tcl, the structural Verilog of a kit-cell netlist

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set output [makeDirectory cells_to_verilog]

proc Convert {top args} {
    global root cases output
    set verilog [file join $output $top.v]
    exec tclsh [file join $root scripts cells_to_verilog.tcl] $top $verilog \
        {*}[lmap case $args {file join $cases $case}]
    set channel [open $verilog]
    set text [read $channel]
    close $channel
    return $text
}

test top-ports {the top module drops vdd and vss, and its directions follow the cells} -body {
    set text [Convert top cells_sequencer.spice]
    list [regexp {module top \(a, b, q, q_n\);} $text] [regexp {input a;} $text] \
        [regexp {output q;} $text] [regexp {output q_n;} $text] [regexp {supply1 vdd;} $text]
} -result {1 1 1 1 1}

test named-pins {cell pins are connected by name, in the kit's order} -body {
    set text [Convert top cells_sequencer.spice]
    regexp {sky130_fd_sc_hd__dlrtp_1 Xlatch \(\.D\(reset_n\), \.GATE\(set\), \.RESET_B\(reset_n\), \.VGND\(vss\), \.VNB\(vss\), \.VPB\(vdd\), \.VPWR\(vdd\), \.Q\(q\)\);} $text
} -result 1

test continuation {a continued instance line is joined} -body {
    set text [Convert top cells_sequencer.spice]
    regexp {sky130_fd_sc_hd__clkinv_1 X_1_ \(\.A\(q\), .*\.Y\(q_n\)\);} $text
} -result 1

test submodule {a project subcircuit becomes a module ahead of its parent} -body {
    set text [Convert top cells_sequencer.spice]
    expr {[string first "module holder" $text] >= 0
        && [string first "module holder" $text] < [string first "module top" $text]}
} -result 1

test other-top {any subcircuit can be the top, and loses its supplies} -body {
    set text [Convert holder cells_sequencer.spice]
    list [regexp {module holder \(set, reset, q\);} $text] [string first "module top" $text]
} -result {1 -1}

test split-files {cells and design may come in separate files} -body {
    set text [Convert top cells_kit.spice cells_design.spice]
    regexp {module top \(a, b, q, q_n\);} $text
} -result 1

test short-instance {an instance with too few nets fails} -body {
    Convert top cells_short_instance.spice
} -returnCodes error -match glob -result {*has 5 nets for the 6 pins*}

test unknown-subckt {an instance of an undefined subcircuit fails} -body {
    Convert top cells_unknown_subckt.spice
} -returnCodes error -match glob -result {*keeper, which has no .subckt*}

test missing-top {a missing top fails} -body {
    Convert sequencer cells_sequencer.spice
} -returnCodes error -match glob -result {*no .subckt sequencer*}

test missing-file {a missing netlist fails} -body {
    Convert top cells_absent.spice
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
