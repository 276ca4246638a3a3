#!/usr/bin/env tclsh
# doc/datasheet.md and the README's results, from the last runs:
#   tclsh scripts/datasheet.tcl ?-crossings RUN_FOLDER? ?-out FOLDER?
# Non-ASCII text is written as \u escapes, so the script reads the same in any locale.

package require json
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require chancopier::conditions 1.0

proc Fail {message} {
    return -code error -errorcode DATASHEET $message
}

proc Relative {path} {
    set prefix $::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc ReadText {path {hint ""}} {
    if {[catch {open $path r} channel]} {
        Fail "cannot read [Relative $path][expr {$hint eq "" ? "" : "; $hint"}]"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc WriteText {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc RunDate {path} {
    return [clock format [file mtime $path] -format %Y-%m-%d -gmt 1]
}

# "name = value" lines, each value a number
proc ReadValues {path {hint ""}} {
    set values [dict create]
    foreach line [split [ReadText $path $hint] \n] {
        if {[regexp {^\s*(#|$)} $line] || [regexp {^noise: } $line]} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            Fail "[Relative $path]: unreadable line '$line'"
        }
        dict set values $name $value
    }
    return $values
}

proc Value {values name path} {
    if {![dict exists $values $name]} {
        Fail "[Relative $path] has no $name"
    }
    return [dict get $values $name]
}

proc Number {value {digits 4}} {
    if {![string is double -strict $value]} {
        Fail "'$value' is not a number"
    }
    if {$value == 0} {
        return 0
    }
    return [format %.${digits}g $value]
}

# Corners of a configuration

# [[corner]] tables of a configuration and of the files it includes, in their order
proc ConfigCorners {config} {
    set path [file join $::root $config]
    set text [ReadText $path]
    set corners {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            break
        }
        if {[regexp {^\s*include\s*=(.*)$} $line -> value]} {
            set included [regexp -all -inline {"[^"]*"} $value]
            if {[llength $included] == 0} {
                Fail "[Relative $path]: unreadable include '$line'"
            }
            foreach name $included {
                lappend corners {*}[ConfigCorners [string trim $name \"]]
            }
        }
    }
    if {[catch {::chancopier::conditions::corner_tables [Relative $path] $text} tables]} {
        Fail $tables
    }
    lappend corners {*}$tables
    return $corners
}

proc Passives {corner} {
    set res typical
    set cap typical
    if {[dict exists $corner res]} {
        set res [dict get $corner res]
    }
    if {[dict exists $corner cap]} {
        set cap [dict get $corner cap]
    }
    if {$res eq $cap} {
        return $res
    }
    return "resistors $res, capacitors $cap"
}

proc CornerTable {corners} {
    if {[llength $corners] == 0} {
        Fail "no corners to describe"
    }
    set lines [list \
        "| Corner | Process | Supply | Temperature | Resistors and capacitors |" \
        "|---|---|---|---|---|"]
    foreach corner $corners {
        lappend lines [format "| %s | %s | %s V | %s \u00b0C | %s |" [dict get $corner name] \
            [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [Passives $corner]]
    }
    return [join $lines \n]
}

proc Corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    Fail "no corner $name in the configuration"
}

# Signoff runs

# Simulated netlists of a run: signoff writes NAME.spice for an extracted cell and
# NAME.schematic.spice for one taken from its schematic.
proc RunNetlists {folder} {
    set extracted {}
    set schematic {}
    foreach path [lsort [glob -nocomplain -types f -directory [file join $folder netlists] *.spice]] {
        set name [file tail $path]
        if {[regexp {^(.+)\.schematic\.spice$} $name -> cell]} {
            lappend schematic $cell
        } else {
            lappend extracted [file rootname $name]
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        Fail "[Relative $folder] has no netlists"
    }
    return [dict create extracted $extracted schematic $schematic]
}

# "row,where,value,unit,netlist" lines, where quoted by signoff when it holds a comma
proc ReadCsv {path} {
    set lines [split [string trim [ReadText $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        Fail "[Relative $path] does not start with signoff's header"
    }
    set records {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -all {"} $line] % 2 || [catch {csv::split $line} fields] || [llength $fields] != 5
                || ![string is double -strict [lindex $fields 2]]} {
            Fail "[Relative $path]: unreadable line '$line'"
        }
        lappend records $fields
    }
    if {[llength $records] == 0} {
        Fail "[Relative $path] holds no figures"
    }
    return $records
}

# corners of a run's figures, in the order signoff wrote them; a sampled row's where is
# "CORNER, statistic", or "CORNER sample N" for a row that every sample must meet
proc RunCorners {records} {
    set corners {}
    foreach record $records {
        set corner [lindex [split [lindex $record 1] ,] 0]
        regsub { sample [0-9]+$} $corner {} corner
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    return $corners
}

# The spec rows of one run: signoff's table, each row named by the report's spec figure in
# the same place. The two must agree on the value.
proc ReadRun {folder config {hint ""}} {
    set report_path [file join $folder report.json]
    set text [ReadText $report_path $hint]
    if {[catch {json::json2dict $text} report]} {
        Fail "[Relative $report_path] is not JSON"
    }
    foreach key {verdict figures checks} {
        if {![dict exists $report $key]} {
            Fail "[Relative $report_path] has no $key"
        }
    }
    set table_path [file join $folder spec table.md]
    set table {}
    foreach line [split [ReadText $table_path $hint] \n] {
        if {![string match |* $line] || [string match {| Row |*} $line] || [string match {|---*} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            Fail "[Relative $table_path]: unreadable line '$line'"
        }
        lappend table $cells
    }
    if {[llength $table] == 0} {
        Fail "[Relative $table_path] has no rows"
    }
    set names {}
    dict for {key value} [dict get $report figures] {
        if {[regexp {^spec\.(.+)$} $key -> name]} {
            lappend names $name $value
        }
    }
    set rows {}
    foreach cells $table {
        lassign $cells about limit worst unit where least greatest status
        if {$worst eq ""} {
            Fail "[Relative $table_path]: '$about' has no value ($status)"
        }
        if {[llength $names] == 0} {
            Fail "[Relative $report_path] has fewer spec figures than [Relative $table_path] has rows"
        }
        set names [lassign $names name reported]
        if {![string is double -strict $worst] || ![string is double -strict $reported]
                || abs($reported - $worst) > 1e-3 * max(abs($reported), abs($worst)) + 1e-12} {
            Fail "row $name: the report reads $reported, the table $worst"
        }
        lappend rows [dict create name $name about $about limit $limit worst $worst unit $unit \
            where $where least $least greatest $greatest status $status]
    }
    if {[llength $names] > 0} {
        Fail "[Relative $report_path] has more spec figures than [Relative $table_path] has rows"
    }
    set faults {}
    if {[dict exists $report checks faults items]} {
        set faults [dict get $report checks faults items]
    }
    set records [ReadCsv [file join $folder spec values.csv]]
    return [dict create folder $folder config $config rows $rows verdict [dict get $report verdict] \
        figures [dict get $report figures] faults $faults date [RunDate $report_path] \
        netlists [RunNetlists $folder] corners [RunCorners $records] count [llength $records]]
}

# margin to the nearest bound, from the least and greatest values
proc Margin {limit least greatest} {
    set margins {}
    foreach bound [split $limit ,] {
        set bound [string trim $bound]
        if {[regexp {^at least (\S+)$} $bound -> value]} {
            lappend margins [expr {[Number $least 12] - $value}]
        } elseif {[regexp {^at most (\S+)$} $bound -> value]} {
            lappend margins [expr {$value - [Number $greatest 12]}]
        } else {
            Fail "unreadable limit '$limit'"
        }
    }
    return [Number [tcl::mathfunc::min {*}$margins] 3]
}

# signoff adds "on the schematic" to every status of a configuration with a schematic block,
# and the datasheet says so once instead
proc Status {status} {
    return [string map {" on the schematic" ""} $status]
}

# the drawn blocks, each with its own configuration; the channel simulates them extracted
set drawn {chancopier_core chancopier_steer chancopier_trim}
set blocks {chancopier_bias chancopier_core chancopier_ota chancopier_sequencer chancopier_steer chancopier_trim}

# Every row's source and bench. Extracted is the drawn blocks extracted with the other blocks as
# schematics.
set sources {
    function_tt {extracted func}
    function {extracted func}
    nl {extracted nl}
    nl_stretch {extracted nl}
    offset {extracted offset}
    droop {extracted droop}
    settling {extracted settle}
    ota_phase_margin {extracted stab_ota}
    cascode_phase_margin {extracted stab_cascode}
    bias_startup {extracted startup}
    trim_startup {extracted startup}
    trim_buffer_phase_margin {extracted stab_trim}
    supply_current {extracted supply}
    thd_model {model model}
    model_nl_match {{model against extracted} model}
    logic_bench {{schematic (RTL and synthesised cells)} logic}
    logic_reset {{schematic (RTL and synthesised cells)} logic}
    flow_violations {{extracted (routed sequencer)} flow}
    flow_slack {{extracted (routed sequencer)} flow}
    ib_compliance {schematic bias}
    over_range_pin_low {extracted over_range}
    over_range_pin_high {extracted over_range}
    over_range_recovery {extracted over_range}
    settle_level {extracted settle}
    nl_points {extracted nl}
    core_nl {extracted core_nl}
    core_held {extracted core_nl}
    core_nl_points {extracted core_nl}
    ota_loop_gain {schematic ota_block}
    bias_headroom {schematic bias}
    ib_b_off {schematic bias}
    vpark_phase_margin {schematic stab_vpark}
    vpark_error {schematic stab_vpark}
    steer_out_resistance {extracted steer}
    steer_out_leakage {extracted steer}
    steer_in_leakage {extracted steer}
    trim_step {extracted trim_dac}
    trim_range {extracted trim_dac}
    trim_dnl {extracted trim_dac}
    function_interleaved {extracted func_interleaved}
    nl_interleaved {extracted nl_interleaved}
    settling_interleaved {extracted settle_interleaved}
    settle_interleaved_level {extracted settle_interleaved}
    offset_b {extracted offset_b}
    supply_interleaved {extracted supply_interleaved}
    offset_trimmed {extracted trim}
    interleave_spur {extracted trim}
    mode_change_pin_low {extracted mode_change}
    mode_change_pin_high {extracted mode_change}
    mode_change_valid {extracted mode_change}
    offset_trim_drift {extracted trim_drift}
    offset_b_nominal {extracted offset_b}
    offset_trimmed_nominal {extracted trim}
}

proc Source {name} {
    if {![dict exists $::sources $name]} {
        Fail "row $name has no source in scripts/datasheet.tcl"
    }
    return [dict get $::sources $name]
}

# benches that simulate one block alone
set alone {trim_dac chancopier_trim steer chancopier_steer}

# A row's source in RUN: a bench of one block alone is extracted only where RUN took that
# block from its layout
proc RunSource {run name} {
    lassign [Source $name] tag bench
    if {$tag eq "extracted" && [dict exists $::alone $bench]
            && [dict get $::alone $bench] ni [dict get $run netlists extracted]} {
        set tag schematic
    }
    return [list $tag $bench]
}

# Rows of the logic and flow benches, which simulate no corner although signoff files them
# under tt. flow_slack's corner is read from the flow bench's output.
set no_corner {
    logic_bench {no corner (Icarus)}
    logic_reset {no corner (Icarus)}
    flow_violations {no corner (routed once)}
}

# "| Row | Limit | Worst | Unit | Corner | Margin | Source | Bench | Status |" rows of runs
proc SpecTable {runs corner_names} {
    set lines [list \
        "| Row | Limit | Worst | Unit | Corner | Margin | Source | Bench | Status |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach run $runs {
        foreach row [dict get $run rows] {
            set name [dict get $row name]
            lassign [RunSource $run $name] tag bench
            set where [dict get $row where]
            if {[dict exists $corner_names $name]} {
                set where [dict get $corner_names $name]
            }
            lappend lines [format "| %s (%s) | %s | %s | %s | %s | %s | %s | %s | %s |" \
                [dict get $row about] $name [dict get $row limit] [Number [dict get $row worst]] \
                [dict get $row unit] $where \
                [Margin [dict get $row limit] [dict get $row least] [dict get $row greatest]] \
                $tag $bench [Status [dict get $row status]]]
        }
    }
    return [join $lines \n]
}

# planted faults of each run, by name, since signoff lists them as they finish
proc FaultList {runs} {
    set lines {}
    foreach run $runs {
        set faults {}
        foreach fault [dict get $run faults] {
            foreach key {name status text} {
                if {![dict exists $fault $key] || [dict get $fault $key] eq ""} {
                    Fail "a fault of [dict get $run config] has no $key"
                }
            }
            lappend faults [list [dict get $fault name] [dict get $fault status] [dict get $fault text]]
        }
        foreach fault [lsort -dictionary -index 0 $faults] {
            lassign $fault name status text
            if {$status ne "pass"} {
                set text "NOT CAUGHT: $text"
            }
            lappend lines [format "- %s (%s): %s" $name [dict get $run config] $text]
        }
    }
    if {[llength $lines] == 0} {
        Fail "the runs have no planted faults"
    }
    return [join $lines \n]
}

proc Verdicts {runs} {
    set lines {}
    foreach run $runs {
        lappend lines "- `signoff run [dict get $run config]` on [dict get $run date]: SIGNOFF [dict get $run verdict]"
    }
    return [join $lines \n]
}

# cell names as a phrase: "a", "a and b", "a, b and c"
proc Phrase {names} {
    if {[llength $names] <= 1} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# A run whose figures the datasheet calls extracted must have simulated the drawn blocks
# extracted and every other block as a schematic.
proc CheckExtracted {run} {
    set netlists [dict get $run netlists]
    if {[lsort [dict get $netlists extracted]] ne [lsort $::drawn]} {
        Fail "[Relative [dict get $run folder]] simulated [Phrase [dict get $netlists extracted]] extracted, and the datasheet says [Phrase $::drawn]"
    }
    set others [lmap block $::blocks {expr {$block in $::drawn ? [continue] : $block}}]
    if {[lsort [dict get $netlists schematic]] ne $others} {
        Fail "[Relative [dict get $run folder]] simulated [Phrase [dict get $netlists schematic]] as schematics, and the datasheet says [Phrase $others]"
    }
}

# The waits of the mode_change bench at CORNER, from its log in the run at FOLDER
proc ModeWaits {folder corner} {
    set path [file join $folder spec mode_change $corner run.log]
    set text [ReadText $path "the mode_change bench of the signoff run writes it"]
    set waits {}
    foreach name {b_first_valid_us cal_first_valid_us normal_first_valid_us single_first_valid_us} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            Fail "[Relative $path] gives no $name"
        }
        dict set waits $name $value
    }
    return $waits
}

# Flow bench

# the sequencer's timing from the flow bench's output
proc ReadFlow {folder} {
    set logs [glob -nocomplain -types f [file join $folder spec flow * command.log]]
    if {[llength $logs] != 1} {
        Fail "[Relative [file join $folder spec flow]] holds [llength $logs] flow logs, not one"
    }
    set log [lindex $logs 0]
    set text [ReadText $log]
    set flow [dict create]
    foreach {corner check} {slow setup slow hold fast setup fast hold} {
        if {![regexp -line "^$corner $check slack\\s+(\\S+) ns$" $text -> slack]
                || ![string is double -strict $slack]} {
            Fail "[Relative $log] has no $corner $check slack"
        }
        dict set flow $corner $check $slack
    }
    if {![regexp -line {^worst: (setup|hold) at (slow|fast)$} $text -> check corner]} {
        Fail "[Relative $log] has no worst slack line"
    }
    if {![regexp -line {^worst_slack_ns = (\S+)$} $text -> worst] || ![string is double -strict $worst]} {
        Fail "[Relative $log] has no worst_slack_ns"
    }
    if {abs($worst - [dict get $flow $corner $check]) > 1e-3} {
        Fail "[Relative $log]: worst_slack_ns $worst is not the $corner $check slack"
    }
    dict set flow worst [list $check $corner $worst]
    if {[regexp -line {^least borrow left\s+(\S+) ns$} $text -> borrow]} {
        if {![string is double -strict $borrow]} {
            Fail "[Relative $log]: unreadable least borrow left '$borrow'"
        }
        dict set flow borrow $borrow
    }
    return $flow
}

# the Liberty of each timing corner, as scripts/flow_timing.tcl reads it
proc FlowLiberty {corner} {
    set path [file join $::root scripts flow_timing.tcl]
    if {![regexp {set corners \{([^\}]*)\}} [ReadText $path] -> corners]} {
        Fail "[Relative $path] has no corners list"
    }
    foreach {name liberty rc} $corners {
        if {$name eq $corner} {
            if {![regexp {__([a-z]+)_(n?)(\d+)C_(\d)v(\d+)\.lib$} $liberty -> process minus temp volts hundredths]} {
                Fail "[Relative $path]: unreadable Liberty name $liberty"
            }
            return [list $process [expr {$minus eq "n" ? -$temp : $temp}] $volts.$hundredths]
        }
    }
    Fail "[Relative $path] has no $corner corner"
}

# Timing diagram, ten characters to the microsecond, from the bench's phases
proc Wave {edges} {
    set wave ""
    set level [lindex $edges 0]
    set changes [lrange $edges 1 end]
    for {set step 0} {$step < 54} {incr step} {
        set time [expr {$step / 10.0}]
        set next $level
        foreach {at value} $changes {
            if {abs($at - $time) < 1e-6} {
                set next $value
            }
        }
        if {$next != $level} {
            append wave [expr {$next ? "/" : "\\"}]
        } else {
            append wave [expr {$level ? "\u203e" : "_"}]
        }
        set level $next
    }
    return $wave
}

proc Timing {} {
    set ruler [string repeat " " 54]
    set ticks [string repeat " " 54]
    for {set microsecond 0} {$microsecond <= 5} {incr microsecond} {
        set ruler [string replace $ruler [expr {$microsecond * 10}] [expr {$microsecond * 10}] $microsecond]
        set ticks [string replace $ticks [expr {$microsecond * 10}] [expr {$microsecond * 10}] |]
    }
    set rows [list \
        "time (us) [string trimright $ruler]" \
        "          [string trimright $ticks]" \
        "phi1      [Wave {0 0.1 1 2.5 0 5.1 1}]" \
        "phi2      [Wave {1 0.0 0 2.6 1 5.0 0}]" \
        "enable    [string repeat \u203e 54]" \
        "sample    [Wave {0 0.1 1 2.5 0 5.1 1}]" \
        "write     [Wave {0 0.1 1 2.6 0 5.1 1}]"]
    set vout ""
    for {set step 0} {$step < 54} {incr step} {
        set time [expr {$step / 10.0}]
        if {$time >= 4.6 - 1e-6 && $time < 5.1 - 1e-6} {
            append vout "="
        } elseif {$time >= 2.6 - 1e-6 && $time < 4.6 - 1e-6} {
            append vout "~"
        } else {
            append vout "."
        }
    }
    lappend rows "vout      $vout"
    return [join $rows \n]
}

# 1, 100 kHz, 10 GHz
proc Hertz {value} {
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz 1 Hz} {
        if {abs($value) >= $scale} {
            return "[Number [expr {$value / $scale}] 3] $unit"
        }
    }
    Fail "a noise band edge of $value Hz"
}

proc Figure {run name} {
    if {![dict exists $run figures $name]} {
        Fail "the report of [dict get $run config] has no figure $name"
    }
    return [dict get $run figures $name]
}

proc RowValues {run name} {
    foreach row [dict get $run rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    Fail "[dict get $run config] has no row $name"
}

proc Put {args} {
    append ::document [join $args \n] \n
}

proc Main {arguments} {
    global root
    set build [file join $root build]
    set crossings_folder [file join $build crossings signoff]
    set out ""
    foreach {option value} $arguments {
        switch -- $option {
            -crossings {set crossings_folder [file normalize $value]}
            -out {set out [file normalize $value]}
            default {Fail "usage: tclsh scripts/datasheet.tcl ?-crossings RUN_FOLDER? ?-out FOLDER?"}
        }
    }
    if {[llength $arguments] % 2} {
        Fail "usage: tclsh scripts/datasheet.tcl ?-crossings RUN_FOLDER? ?-out FOLDER?"
    }

    # inputs
    set hint "run make test (or .ci/run), then make datasheet"
    set channel [ReadRun [file join $build signoff chancopier] signoff/chancopier.toml $hint]
    set core [ReadRun [file join $build signoff chancopier_core] signoff/chancopier_core.toml $hint]
    set steer [ReadRun [file join $build signoff chancopier_steer] signoff/chancopier_steer.toml $hint]
    set trim [ReadRun [file join $build signoff chancopier_trim] signoff/chancopier_trim.toml $hint]
    set runs [list $channel $core]
    set block_runs [list $steer $trim]
    CheckExtracted $channel
    if {[dict get $core netlists extracted] ne "chancopier_core"} {
        Fail "the core run did not simulate the extracted core"
    }

    set corners [ConfigCorners signoff/chancopier.toml]
    if {[ConfigCorners signoff/chancopier_core.toml] ne $corners} {
        Fail "signoff/chancopier.toml and signoff/chancopier_core.toml have different corners"
    }
    set corner_names [lmap corner $corners {dict get $corner name}]
    foreach run $runs {
        if {[lsort [dict get $run corners]] ne [lsort $corner_names]} {
            Fail "[dict get $run config] names the corners [Phrase $corner_names], and its run has [Phrase [dict get $run corners]]"
        }
    }

    set crossings [ReadRun $crossings_folder signoff/crossings/chancopier_crossings.toml \
        "make datasheet runs make crossings when its run is missing"]
    set crossing_count [llength [dict get $crossings corners]]
    if {"chancopier_core" ni [dict get $crossings netlists extracted]} {
        Fail "the crossings run did not simulate the extracted core"
    }

    set flow [ReadFlow [dict get $channel folder]]
    lassign [dict get $flow worst] worst_check worst_corner worst_slack
    lassign [FlowLiberty $worst_corner] process temp volts
    set corner_cells $::no_corner
    dict set corner_cells flow_slack "$worst_corner Liberty ($process, $volts V, $temp \u00b0C), $worst_check"

    set noise {}
    foreach corner $corner_names {
        set path [file join $build noise $corner post.log]
        dict set noise $corner [ReadValues $path "make datasheet runs make noise when its runs are missing"]
        dict set noise_dates $corner [RunDate $path]
    }

    set parameters {}
    foreach corner $corner_names {
        set path [file join $build signoff chancopier spec model $corner parameters.txt]
        dict set parameters $corner [ReadValues $path "the model bench of the signoff run writes it"]
    }

    foreach picture {chancopier_core_layout chancopier_steer_layout chancopier_trim_layout chancopier_nl chancopier_settle chancopier_loop_ota
            chancopier_loop_cascode chancopier_thd_model} {
        set path [file join $root doc $picture.png]
        if {![file exists $path]} {
            Fail "no [Relative $path]; make plots and make png draw the pictures"
        }
        if {[file size $path] >= 200000} {
            Fail "[Relative $path] is [file size $path] bytes, 200 kB or more"
        }
    }

    set channel_run "signoff run of signoff/chancopier.toml on [dict get $channel date]"
    set core_run "signoff run of signoff/chancopier_core.toml on [dict get $core date]"
    set schematic_blocks [dict get $channel netlists schematic]
    set schematics [Phrase $schematic_blocks]
    set status_note [list \
        "The status is signoff's own. Its table adds \"on the schematic\" to every status of run A because" \
        "signoff/chancopier.toml takes $schematics from their schematics. That" \
        "wording is left out here, and the Source column says what each figure was simulated on."]

    set typical [Corner $corners [dict get [RowValues $channel supply_current] where]]

    # document
    set ::document {}

    Put "# chancopier datasheet" ""
    Put "Generated by \`scripts/datasheet.tcl\` (\`make datasheet\`) from the last runs named below. Edit the" \
        "generator, not this file." ""
    Put "chancopier is a current-input sample-and-hold channel on SKY130 for an MCU's sensor pins. A" \
        "sensor current of up to \u00b110 \u00b5A is written into a second-generation current copier during Phi1 and" \
        "held on the copier's gate during Phi2, then read through a regulated cascode into a" \
        "transimpedance OTA, which hands the SAR ADC \`vref + R_F \u00d7 iin\` on its 2 pF input." ""
    set scripts [Phrase [lmap block $::drawn {string cat "\`layout/$block.tcl\`"}]]
    Put "Every figure is tagged with its source. *Extracted* means the blocks drawn by" \
        "$scripts and extracted with their wiring capacitance (the trim DAC's parallel unit devices" \
        "merged by \`scripts/merge_parallel.tcl\`), with [Phrase $schematic_blocks]" \
        "as schematics. *Schematic* means no drawn part, and *model* means the" \
        "real-number model \`model/chancopier.sv\` with its parameters from block runs of the extracted" \
        "core. The runs are:" ""
    Put "- A: $channel_run, SIGNOFF [dict get $channel verdict]" \
        "- B: $core_run, SIGNOFF [dict get $core verdict]" \
        "- C: \`make crossings\`, signoff run of signoff/crossings/chancopier_crossings.toml on [dict get $crossings date], SIGNOFF [dict get $crossings verdict]" \
        "- D: \`make noise\`, \`signoff sim\` of the noise bench at each corner on [dict get $noise_dates [lindex $corner_names 0]]" \
        "- E: signoff run of signoff/chancopier_steer.toml on [dict get $steer date], SIGNOFF [dict get $steer verdict]" \
        "- F: signoff run of signoff/chancopier_trim.toml on [dict get $trim date], SIGNOFF [dict get $trim verdict]" ""

    Put "## Ports" ""
    Put "| Port | Direction | Range | Function |" \
        "|---|---|---|---|" \
        "| vdd, vss | supply | 1.62 to 1.98 V | One supply |" \
        "| iin | analog in | \u00b110 \u00b5A | Sensor current, positive into the pin |" \
        "| iref | analog in | 20 \u00b5A | Reference current sunk by the bias block |" \
        "| vref | analog in | 1.00 V | Output zero and OTA reference |" \
        "| phi1, phi2 | digital in | 200 kS/s | Non-overlapping phases, Phi1 samples and Phi2 reads |" \
        "| enable | digital in | level | Low sends the sensor to the dump node and idles the read path |" \
        "| vout | analog out | 0.64 to 1.36 V at typical R_F | \`vref + R_F \u00d7 iin\`, valid from 2 \u00b5s after phi2 rises until phi1 rises, and in the interleaved mode also from 2 \u00b5s after phi1 rises until phi2 rises |" \
        "| interleave | digital in | level | High: copiers A and B alternate, 400 kS/s. Low: copier A alone |" \
        "| cal | digital in | level | High: the sensor goes to the dump replica, and each read shows that copier's offset with its trim |" \
        "| trim_a0 to trim_a6, trim_b0 to trim_b6 | digital in | levels | Offset-binary trim codes of copiers A and B, code 64 adds no current. A copier's register follows its inputs while enable is low or while that copier writes |" ""
    Put "The subcircuit is \`chancopier vdd vss iin iref vref phi1 phi2 enable vout interleave cal trim_a0 ... trim_a6 trim_b0 ... trim_b6\`." ""

    Put "## Operating conditions" ""
    Put "| Condition | Value |" \
        "|---|---|" \
        "| Supply | 1.62 to 1.98 V |" \
        "| Temperature | -40 to 85 \u00b0C |" \
        "| Input | \u00b110 \u00b5A full scale, from a sensor of 10 pF and 100 M\u03a9 |" \
        "| Sample rate | 200 kS/s, Phi1 2.4 \u00b5s, Phi2 2.4 \u00b5s, gaps 0.1 \u00b5s |" \
        "| Load | SAR ADC input, 2 pF behind 500 \u03a9 |" ""
    Put "Runs A and B are simulated at the corners of their configurations. The resistor and" \
        "capacitor column gives the PDK's corner of its resistor and capacitor models." ""
    Put [CornerTable $corners] ""

    Put "## Timing" ""
    Put "One period of the benches' phases, with enable high throughout. vout settles from the" \
        "write level (dots) during the first 2 \u00b5s of Phi2 (tildes) and is valid (=) until phi1 rises." ""
    Put "```" [Timing] "```" ""
    Put "A read is valid when its sample had enable high from before phi1 rose until phi2 rose, phi1" \
        "rose with phi2 low, and it is not the first read after power-up. Two cases need care. After" \
        "a long time with enable low, the first read shows a gate that has drifted, so it is not valid" \
        "until a whole sample has been taken. When enable drops and returns within one Phi1, the sample" \
        "is cut at the drop and held, and that read is not valid either. The sequencer never restarts a" \
        "sample within one Phi1. The logic bench checks every case on the RTL and on the synthesised" \
        "cells." ""
    set startup [dict get [RowValues $channel bias_startup] worst]
    set trim_startup [dict get [RowValues $channel trim_startup] worst]
    Put "After power-up every bias line stays within 1 mV or 1 % of its operating point from" \
        "[Number $startup 3] \u00b5s after the start of a 1 \u00b5s supply ramp, and each trim DAC's current into y" \
        "within a step of its final value from [Number $trim_startup 3] \u00b5s (worst corner of run A, startup" \
        "bench, extracted). The second read comes 2 \u00b5s into the second Phi2, at least 7 \u00b5s after" \
        "power-up, so it and every later read are trimmed. The row trim_startup holds that margin." ""

    Put "### Mode changes" ""
    Put "interleave and cal can change at any time. A change in mid-phase can cut or skip the sample" \
        "in progress, and the reads after it show that sample until a whole one has been taken. The" \
        "mode_change bench of run A holds +5 \u00b5A at the input and makes each change at a bad instant:" \
        "interleave rises 0.1 \u00b5s before phi2 falls, so copier B writes for 0.1 \u00b5s only, cal rises and" \
        "falls in the middle of copier A's write, and interleave falls in the middle of A's write and" \
        "B's read. The table gives the time from each change to the first read from which every later" \
        "read is valid, that is within 0.1 % of the span of \`vref + R_F \u00d7 iin\`, or in cal of the" \
        "copier's settled offset (extracted)." ""
    set waits {}
    foreach corner $corner_names {
        dict set waits $corner [ModeWaits [dict get $channel folder] $corner]
    }
    Put "| Change | First valid read after | [join [lmap corner $corner_names {string cat "$corner (\u00b5s)"}] { | }] |" \
        "|---|---|[string repeat ---| [llength $corner_names]]"
    foreach {name change read} {
        b_first_valid_us "interleave rises" "copier B's first read"
        cal_first_valid_us "cal rises" "the first offset read"
        normal_first_valid_us "cal falls" "the first read of the input"
        single_first_valid_us "interleave falls" "copier A's first read alone"
    } {
        set cells [lmap corner $corner_names {Number [dict get $waits $corner $name] 3}]
        Put "| $change | $read | [join $cells { | }] |"
    }
    Put ""
    set pin_high [dict get [RowValues $channel mode_change_pin_high] worst]
    Put "Through every change the sensor pin stays at [Number [dict get [RowValues $channel mode_change_pin_low] worst] 3] V or more, and" \
        "[Number [expr {-$pin_high}] 3] V or more below vdd (run A, extracted)." ""

    Put "## Specification" ""
    Put "Rows of runs A and B, with the worst value over the corners and its margin to the limit." \
        {*}$status_note ""
    Put [SpecTable $runs $corner_cells] ""
    Put "The logic and flow benches simulate no corner, and signoff files their rows under tt. The flow" \
        "bench places and routes the sequencer once and times it at the PDK's slow and fast Liberty" \
        "corners with 5 % derates. flow_slack is the least setup or hold slack at either corner."
    set slow_hold [dict get $flow slow hold]
    set fast_hold [dict get $flow fast hold]
    if {$worst_slack == 0 && $worst_check eq "setup"} {
        if {![dict exists $flow borrow]} {
            Fail "the flow log gives a setup slack of 0 ns and no least borrow left"
        }
        Put "" "Its 0 ns is not a path on the edge. The sequencer's latches are transparent while their gate" \
            "is high, and a path that arrives while its latch is open borrows time from that phase, which" \
            "the timer reports as a slack of exactly zero. What counts is the time a latch may still borrow" \
            "before it closes, at least [Number [dict get $flow borrow] 3] ns at either corner, and the hold slack, at least" \
            "[Number [expr {min($slow_hold, $fast_hold)}] 3] ns." ""
    } else {
        Put "Its worst is the $worst_check slack at the $worst_corner corner. The hold slack is at least" \
            "[Number [expr {min($slow_hold, $fast_hold)}] 3] ns." ""
    }
    Put "Planted faults, each a patch applied to a copy:" ""
    Put [FaultList [concat $runs $block_runs]] ""

    Put "## Model parameters" ""
    Put "The model's parameters at each corner, written by the model bench of run A from block runs" \
        "of the extracted core and the OTA (\`doc/model.rst\`)." ""
    Put "| Parameter | Unit | [join $corner_names { | }] |" "|---|---|[string repeat ---| [llength $corner_names]]"
    foreach {name unit scale} [list A0 mV 1e3 A1 mV 1e3 A2 mV 1e3 A3 mV 1e3 WRITE_LEVEL mV 1e3 \
            LAG0 ns 1e9 LAG1 ns 1e9 LAG2 ns 1e9 GATE0 ns 1e9 GATE1 ns 1e9 GATE2 ns 1e9 \
            SETTLE_TAU ns 1e9 DROOP "nA/\u00b5s" 1e3] {
        set cells {}
        foreach corner $corner_names {
            set path [file join $build signoff chancopier spec model $corner parameters.txt]
            lappend cells [Number [expr {[Value [dict get $parameters $corner] $name $path] * $scale}]]
        }
        Put "| $name | $unit | [join $cells { | }] |"
    }
    Put ""

    Put "## Crossings" ""
    Put "Run C holds the channel to the limits of its own configuration at $crossing_count crossings of process," \
        "supply, temperature and passives that the signoff corners leave out (\`doc/crossings.rst\`)," \
        "[dict get $crossings count] figures in all, and ended in SIGNOFF [dict get $crossings verdict]. Like run A, it simulates" \
        "[Phrase [dict get $crossings netlists extracted]] extracted and [Phrase [dict get $crossings netlists schematic]] as schematics, and the Source column" \
        "has the same meaning. The bias and OTA benches run those blocks alone. signoff's" \
        "\"on the schematic\" is left out of the status here too." ""
    set lines [list "| Row | Limit | Worst | Unit | Where | Least | Greatest | Source | Status |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row [dict get $crossings rows] {
        lassign [RunSource $crossings [dict get $row name]] tag bench
        lappend lines [format "| %s (%s) | %s | %s | %s | %s | %s | %s | %s | %s |" [dict get $row about] \
            [dict get $row name] [dict get $row limit] [Number [dict get $row worst] 5] [dict get $row unit] \
            [dict get $row where] [Number [dict get $row least] 5] [Number [dict get $row greatest] 5] \
            $tag [Status [dict get $row status]]]
    }
    Put [join $lines \n] ""

    Put "## Noise" ""
    set first [lindex $corner_names 0]
    set first_log [file join $build noise $first post.log]
    set first_noise [dict get $noise $first]
    Put "Noise is an estimate from \`.noise\` on the read and write configurations held static (run D)," \
        "not a periodic noise analysis, since ngspice has none. The read path's output noise from" \
        "[Hertz [Value $first_noise noise_band_low_hz $first_log]] to [Hertz [Value $first_noise noise_band_hz $first_log]] is referred to the input through the transimpedance. The" \
        "sampled noise is what the write configuration puts on G from [Hertz [Value $first_noise sampled_band_low_hz $first_log]] to [Hertz [Value $first_noise sampled_band_hz $first_log]]," \
        "frozen when S_s opens and read through T_mem's gm. The total is the root sum of squares of the two. The kT/C of" \
        "the gate capacitance (C_mem and T_mem's own) times T_mem's gm is given beside it for" \
        "comparison. The copier writes and reads within about 2 \u00b5s, so much of T_mem's and I_B's" \
        "low-frequency read noise cancels in the real channel, and those two read entries are upper" \
        "bounds. Extracted, in nA rms at the input." ""
    Put "By block at 0 \u00b5A:" ""
    Put "| Block | [join [lmap corner $corner_names {string cat "Read, $corner"}] { | }] | [join [lmap corner $corner_names {string cat "Sampled, $corner"}] { | }] |" \
        "|---|[string repeat ---| [expr {2 * [llength $corner_names]}]]"
    foreach {group label} {tmem "T_mem" mc "Mc and its amplifier" bias "Bias (I_B)" ota "OTA" rf "R_F"
            steer "Steering switches" trim "Trim DACs" other "Other core devices"} {
        set cells {}
        foreach kind {noise sampled} {
            foreach corner $corner_names {
                lappend cells [Number [Value [dict get $noise $corner] ${kind}_${group}_na [file join $build noise $corner post.log]] 3]
            }
        }
        Put "| $label | [join $cells { | }] |"
    }
    Put ""
    Put "By input current:" ""
    Put "| Figure | [join $corner_names { | }] |" "|---|[string repeat ---| [llength $corner_names]]"
    foreach {name label} {noise_read "Read path" sampled "Sampled" noise_total "Total" ktc "kT/C"} {
        foreach suffix {_n10 "" _p10} level {-10 0 +10} {
            set cells {}
            foreach corner $corner_names {
                lappend cells [Number [Value [dict get $noise $corner] ${name}${suffix}_na [file join $build noise $corner post.log]] 3]
            }
            Put "| $label at $level \u00b5A | [join $cells { | }] |"
        }
    }
    Put ""
    Put "At 0 \u00b5A and $first, the gate capacitance is [Number [Value $first_noise cg_pf $first_log] 3] pF, T_mem's gm is" \
        "[Number [Value $first_noise gm_tmem_us $first_log] 3] \u00b5S and the read bandwidth is [Number [Value $first_noise read_bw_mhz $first_log] 3] MHz. One LSB of an 8-bit" \
        "conversion of the 20 \u00b5A span is 78 nA." ""

    Put "## Power" ""
    set supply [RowValues $channel supply_current]
    Put "The supply current, iref included, averaged over two whole periods is" \
        "[Number [dict get $supply worst]] \u00b5A at [dict get $typical name], [dict get $typical vdd] V and [dict get $typical temp] \u00b0C (extracted, run A, supply bench)." \
        "That is [Number [expr {[dict get $supply worst] * [dict get $typical vdd]}] 3] \u00b5W. The specification sets the" \
        "limit at typical only, and the other corners are not run." ""

    Put "## Area" ""
    Put "The drawn core (copier, switches, C_mem and the regulated cascode) covers" \
        "[Number [Figure $core chancopier_core.area_um2]] \u00b5m\u00b2, with" \
        "[Number [Figure $core chancopier_core.wiring_fF] 3] fF of extracted wiring capacitance (run B)." \
        "Each copier's steering block covers [Number [Figure $steer chancopier_steer.area_um2]] \u00b5m\u00b2, with" \
        "[Number [Figure $steer chancopier_steer.wiring_fF] 3] fF of extracted wiring capacitance (run E)," \
        "and its trim DAC [format %.0f [Figure $trim chancopier_trim.area_um2]] \u00b5m\u00b2, with" \
        "[format %.2f [expr {[Figure $trim chancopier_trim.wiring_fF] / 1000.0}]] pF (run F). The DAC's unit array of 207 stacks of four 0.42/20 \u00b5m" \
        "pfets takes most of that (\`doc/core_layout.rst\`)." \
        "[Phrase $schematic_blocks] are not drawn. The pictures are drawn by \`make png\` from" \
        "the GDS that each block's script writes, with the pins named at the sides." ""
    Put "!\[Drawn core\](chancopier_core_layout.png)" ""
    Put "!\[Drawn steering block\](chancopier_steer_layout.png)" ""
    Put "!\[Drawn trim DAC\](chancopier_trim_layout.png)" ""

    Put "## Curves" ""
    Put "Drawn by \`scripts/plots.tcl\` from run A. NL against input at the three corners (extracted):" ""
    Put "!\[NL against input\](chancopier_nl.png)" ""
    Put "Settling of full-scale steps (extracted). The reads (Phi2) are shaded above, and below is" \
        "each read's error against its own end in % of the span, where the settling row is taken" \
        "2 \u00b5s after phi2 rises:" ""
    Put "!\[Settling\](chancopier_settle.png)" ""
    Put "Loop gain of the OTA and of the regulated cascode (extracted). Each loop's crossover is a dot," \
        "and the least phase margin of each configuration is drawn down to -180\u00b0:" ""
    Put "!\[OTA loop gain\](chancopier_loop_ota.png)" ""
    Put "!\[Regulated cascode loop gain\](chancopier_loop_cascode.png)" ""
    Put "Spectrum of the 4096-read record of a 9 \u00b5A sine on the model:" ""
    Put "!\[Model spectrum\](chancopier_thd_model.png)"

    # README results, between its two markers
    set begin "<!-- results: written by scripts/datasheet.tcl (make datasheet) -->"
    set end "<!-- end of results -->"
    set results [join [list $begin \
        "Every figure below comes from the runs of \`doc/datasheet.md\`: the $channel_run and the" \
        "$core_run. The worst corner is given, with the margin to the limit and the source of each figure." \
        {*}[string map {"run A" "the channel"} $status_note] \
        "" \
        [SpecTable $runs $corner_cells] \
        "" \
        [Verdicts [concat $runs $block_runs]] \
        "" \
        "Planted faults:" \
        "" \
        [FaultList [concat $runs $block_runs]] \
        ""] \n]

    if {$out ne ""} {
        file mkdir $out
        WriteText [file join $out datasheet.md] $::document
        WriteText [file join $out results.md] $results$end\n
        puts "datasheet: [Relative [file join $out datasheet.md]], [Relative [file join $out results.md]]"
        return
    }
    set readme_path [file join $root README.md]
    set readme [ReadText $readme_path]
    set first [string first $begin $readme]
    set last [string first $end $readme]
    if {$first < 0 || $last < $first} {
        Fail "README.md lacks the results markers"
    }
    WriteText [file join $root doc datasheet.md] $::document
    puts "datasheet: doc/datasheet.md"
    WriteText $readme_path "[string range $readme 0 [expr {$first - 1}]]$results$end[string range $readme [expr {$last + [string length $end]}] end]"
    puts "datasheet: README.md results"
}

# The procedures above are sourced by the tests, which run no Main.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {Main $argv} message options]} {
        if {[dict get $options -errorcode] eq "DATASHEET"} {
            puts stderr "datasheet: $message"
        } else {
            puts stderr "datasheet: [dict get $options -errorinfo]"
        }
        exit 1
    }
}
