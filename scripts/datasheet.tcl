#!/usr/bin/env tclsh
# doc/datasheet.md and the README's results, from the last runs: tclsh scripts/datasheet.tcl
# Non-ASCII text is written as \u escapes, so the script reads the same in any locale.

package require json

set root [file dirname [file dirname [file normalize [info script]]]]
set build [file join $root build]
set corners {tt ss_cold ff_hot}

proc Fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc Relative {path} {
    set prefix $::root/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc ReadText {path} {
    if {[catch {open $path r} channel]} {
        Fail "cannot read [Relative $path]; $::hint"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc WriteText {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

proc RunDate {path} {
    return [clock format [file mtime $path] -format %Y-%m-%d -gmt 1]
}

# "name = value" lines, each value a number
proc ReadValues {path} {
    set values [dict create]
    foreach line [split [ReadText $path] \n] {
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
        return $value
    }
    if {$value == 0} {
        return 0
    }
    return [format %.${digits}g $value]
}

# Signoff runs

# The spec rows of one run: the report's items in order, with signoff's own table beside them.
# The two must agree row for row.
proc ReadRun {run_name} {
    set folder [file join $::build signoff $run_name]
    set report_path [file join $folder report.json]
    set report [json::json2dict [ReadText $report_path]]
    set table_path [file join $folder spec table.md]
    set table {}
    foreach line [split [ReadText $table_path] \n] {
        if {![string match |* $line] || [string match {| Row |*} $line] || [string match {|---*} $line]} {
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            Fail "[Relative $table_path]: unreadable line '$line'"
        }
        lappend table $cells
    }
    # The report's spec figures name the measured rows in the table's order.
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
        if {![string is double -strict $worst]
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
    return [dict create name $run_name rows $rows verdict [dict get $report verdict] \
        figures [dict get $report figures] faults $faults date [RunDate $report_path] \
        config signoff/$run_name.toml]
}

# margin to the nearest bound, from the least and greatest values
proc Margin {limit least greatest} {
    if {$least eq "" || $greatest eq ""} {
        return ""
    }
    set margins {}
    foreach bound [split $limit ,] {
        set bound [string trim $bound]
        if {[regexp {^at least (\S+)$} $bound -> value]} {
            lappend margins [expr {$least - $value}]
        } elseif {[regexp {^at most (\S+)$} $bound -> value]} {
            lappend margins [expr {$value - $greatest}]
        } else {
            Fail "unreadable limit '$limit'"
        }
    }
    return [Number [tcl::mathfunc::min {*}$margins] 3]
}

# Every row's source: extracted (the drawn core extracted, the other blocks as schematics),
# schematic or model, and the bench behind it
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
}

proc Source {name} {
    if {![dict exists $::sources $name]} {
        Fail "row $name has no source in scripts/datasheet.tcl"
    }
    return [dict get $::sources $name]
}

proc SpecTable {runs} {
    set lines [list \
        "| Row | Limit | Worst | Unit | Corner | Margin | Source | Bench | Status |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach run $runs {
        foreach row [dict get $run rows] {
            lassign [Source [dict get $row name]] tag bench
            set worst [dict get $row worst]
            lappend lines [format "| %s (%s) | %s | %s | %s | %s | %s | %s | %s | %s |" \
                [dict get $row about] [dict get $row name] [dict get $row limit] \
                [expr {$worst eq "" ? "none" : [Number $worst]}] [dict get $row unit] \
                [dict get $row where] \
                [Margin [dict get $row limit] [dict get $row least] [dict get $row greatest]] \
                $tag $bench [dict get $row status]]
        }
    }
    return [join $lines \n]
}

proc FaultList {runs} {
    set lines {}
    foreach run $runs {
        foreach fault [dict get $run faults] {
            set text [dict get $fault text]
            if {[dict get $fault status] ne "pass"} {
                set text "NOT CAUGHT: $text"
            }
            lappend lines [format "- %s (%s): %s" [dict get $fault name] [dict get $run config] $text]
        }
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

# Inputs

set hint "run make test (or .ci/run), then make datasheet"
set channel [ReadRun chancopier]
set core [ReadRun chancopier_core]
set runs [list $channel $core]

set hint "make datasheet runs make crossings when its run is missing"
set crossings_report_path [file join $build crossings signoff report.json]
set crossings_report [json::json2dict [ReadText $crossings_report_path]]
set crossings_table [ReadText [file join $build crossings signoff spec table.md]]
set crossings_date [RunDate $crossings_report_path]

set hint "make datasheet runs make noise when its runs are missing"
set noise {}
foreach corner $corners {
    set path [file join $build noise $corner post.log]
    dict set noise $corner [ReadValues $path]
    dict set noise_dates $corner [RunDate $path]
}

set hint "the model bench of the signoff run writes it"
set parameters {}
foreach corner $corners {
    set path [file join $build signoff chancopier spec model $corner parameters.txt]
    dict set parameters $corner [ReadValues $path]
}

set hint "make png draws it"
foreach picture {chancopier_core_layout chancopier_nl chancopier_settle chancopier_loop_ota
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

# Document

set out {}
proc Put {args} {
    global out
    append out [join $args \n] \n
}

Put "# chancopier datasheet" ""
Put "Generated by \`scripts/datasheet.tcl\` (\`make datasheet\`) from the last runs named below. Edit the" \
    "generator, not this file." ""
Put "chancopier is a current-input sample-and-hold channel on SKY130 for an MCU's sensor pins. A" \
    "sensor current of up to \u00b110 \u00b5A is written into a second-generation current copier during Phi1 and" \
    "held on the copier's gate during Phi2, then read through a regulated cascode into a" \
    "transimpedance OTA, which hands the SAR ADC \`vref + R_F \u00d7 iin\` on its 2 pF input." ""
Put "Every figure is tagged with its source. *Extracted* means the copier core drawn by" \
    "\`layout/chancopier_core.tcl\` and extracted with its wiring capacitance, with the bias, the OTA" \
    "and the sequencer as schematics. *Schematic* means no drawn part, and *model* means the" \
    "real-number model \`model/chancopier.sv\` with its parameters from block runs of the extracted" \
    "core. The runs are:" ""
Put "- A: $channel_run, SIGNOFF [dict get $channel verdict]" \
    "- B: $core_run, SIGNOFF [dict get $core verdict]" \
    "- C: \`make crossings\`, signoff run of signoff/crossings/chancopier_crossings.toml on $crossings_date, SIGNOFF [dict get $crossings_report verdict]" \
    "- D: \`make noise\`, \`signoff sim\` of the noise bench at each corner on [dict get $noise_dates tt]" ""

Put "## Ports" ""
Put "| Port | Direction | Range | Function |" \
    "|---|---|---|---|" \
    "| vdd, vss | supply | 1.62 to 1.98 V | One supply |" \
    "| iin | analog in | \u00b110 \u00b5A | Sensor current, positive into the pin |" \
    "| iref | analog in | 20 \u00b5A | Reference current sunk by the bias block |" \
    "| vref | analog in | 1.00 V | Output zero and OTA reference |" \
    "| phi1, phi2 | digital in | 200 kS/s | Non-overlapping phases, Phi1 samples and Phi2 reads |" \
    "| enable | digital in | level | Low sends the sensor to the dump node and idles the read path |" \
    "| vout | analog out | 0.64 to 1.36 V at typical R_F | \`vref + R_F \u00d7 iin\`, valid from 2 \u00b5s after phi2 rises until phi1 rises |" ""
Put "The subcircuit is \`chancopier vdd vss iin iref vref phi1 phi2 enable vout\`." ""

Put "## Operating conditions" ""
Put "| Condition | Value |" \
    "|---|---|" \
    "| Supply | 1.62 to 1.98 V |" \
    "| Temperature | -40 to 85 \u00b0C |" \
    "| Input | \u00b110 \u00b5A full scale, from a sensor of 10 pF and 100 M\u03a9 |" \
    "| Sample rate | 200 kS/s, Phi1 2.4 \u00b5s, Phi2 2.4 \u00b5s, gaps 0.1 \u00b5s |" \
    "| Load | SAR ADC input, 2 pF behind 500 \u03a9 |" \
    "| Corners of the signoff runs | tt at 1.8 V and 27 \u00b0C, ss_cold at 1.62 V and -40 \u00b0C, ff_hot at 1.98 V and 85 \u00b0C |" ""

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

Put "## Specification" ""
Put "Rows of runs A and B, with the worst value over the corners and its margin to the limit." \
    "signoff's own table says \"on the schematic\" for run A because three of its four blocks are" \
    "schematics." ""
Put [SpecTable $runs] ""
Put "Planted faults, each a patch applied to a copy:" ""
Put [FaultList $runs] ""

Put "## Model parameters" ""
Put "The model's parameters at each corner, written by the model bench of run A from block runs" \
    "of the extracted core and the OTA (\`doc/model.rst\`)." ""
Put "| Parameter | Unit | tt | ss_cold | ff_hot |" "|---|---|---|---|---|"
foreach {name unit scale} [subst -nocommands -novariables {A0 mV 1e3 A1 mV 1e3 A2 mV 1e3 A3 mV 1e3 WRITE_LEVEL mV 1e3
        LAG0 ns 1e9 LAG1 ns 1e9 LAG2 ns 1e9 GATE0 ns 1e9 GATE1 ns 1e9 GATE2 ns 1e9
        SETTLE_TAU ns 1e9 DROOP {nA/\u00b5s} 1e3}] {
    set cells {}
    foreach corner $corners {
        set path [file join $build signoff chancopier spec model $corner parameters.txt]
        lappend cells [Number [expr {[Value [dict get $parameters $corner] $name $path] * $scale}]]
    }
    Put "| $name | $unit | [join $cells { | }] |"
}
Put ""

Put "## Crossings" ""
Put "Run C holds the channel to the same limits at seven crossings of process, supply," \
    "temperature and passives that the signoff corners leave out (\`doc/crossings.rst\`). Extracted," \
    "SIGNOFF [dict get $crossings_report verdict]." ""
Put [string trim $crossings_table] ""

Put "## Noise" ""
Put "Noise is an estimate from \`.noise\` on the read configuration held static (run D), not a" \
    "periodic noise analysis, since ngspice has none. The read path's output noise from 1 Hz to" \
    "100 MHz is referred to the input through the transimpedance. The copier writes and reads" \
    "within about 2 \u00b5s, so much of T_mem's and I_B's low-frequency noise cancels in the real" \
    "channel, and those two entries are upper bounds. The sampled noise is the kT/C of the gate" \
    "capacitance of T_mem (C_mem and T_mem's own) times T_mem's gm. Extracted, in nA rms at the" \
    "input." ""
Put "| Source | tt | ss_cold | ff_hot |" "|---|---|---|---|"
foreach {name label} [subst -nocommands -novariables {noise_tmem_na "T_mem" noise_mc_na "Mc and its amplifier" noise_bias_na "Bias (I_B)"
        noise_ota_na "OTA" noise_rf_na "R_F" noise_other_na "Other core devices"
        noise_read_n10_na "Read path at -10 \u00b5A" noise_read_na "Read path at 0 \u00b5A"
        noise_read_p10_na "Read path at +10 \u00b5A" ktc_n10_na "Sampled kT/C at -10 \u00b5A"
        ktc_na "Sampled kT/C at 0 \u00b5A" ktc_p10_na "Sampled kT/C at +10 \u00b5A"
        noise_total_n10_na "Total at -10 \u00b5A" noise_total_na "Total at 0 \u00b5A"
        noise_total_p10_na "Total at +10 \u00b5A"}] {
    set cells {}
    foreach corner $corners {
        lappend cells [Number [Value [dict get $noise $corner] $name [file join $build noise $corner post.log]] 3]
    }
    Put "| $label | [join $cells { | }] |"
}
Put ""
Put "The sources by block are at 0 \u00b5A. At 0 \u00b5A the gate capacitance is" \
    "[Number [dict get $noise tt cg_pf] 3] pF and T_mem's gm [Number [dict get $noise tt gm_tmem_us] 3] \u00b5S at tt," \
    "and the read bandwidth is [Number [dict get $noise tt read_bw_mhz] 3] MHz. One LSB of an 8-bit" \
    "conversion of the 20 \u00b5A span is 78 nA." ""

Put "## Power" ""
set supply [RowValues $channel supply_current]
Put "The supply current, iref included, averaged over two whole periods is" \
    "[Number [dict get $supply worst]] \u00b5A at tt, 1.8 V and 27 \u00b0C (extracted, run A, supply bench)." \
    "That is [Number [expr {[dict get $supply worst] * 1.8}] 3] \u00b5W. The specification sets the" \
    "limit at typical only, and the other corners are not run." ""

Put "## Area" ""
Put "The drawn core (copier, switches, C_mem and the regulated cascode) covers" \
    "[Number [Figure $core chancopier_core.area_um2]] \u00b5m\u00b2, with" \
    "[Number [Figure $core chancopier_core.wiring_fF] 3] fF of extracted wiring capacitance (run B)." \
    "The bias, the OTA and the sequencer are not drawn." ""
Put "!\[Drawn core\](chancopier_core_layout.png)" ""

Put "## Curves" ""
Put "Drawn by \`scripts/plots.tcl\` from run A. NL against input at the three corners (extracted):" ""
Put "!\[NL against input\](chancopier_nl.png)" ""
Put "Settling of full-scale steps (extracted):" ""
Put "!\[Settling\](chancopier_settle.png)" ""
Put "Loop gain of the OTA and of the regulated cascode (extracted):" ""
Put "!\[OTA loop gain\](chancopier_loop_ota.png)" ""
Put "!\[Regulated cascode loop gain\](chancopier_loop_cascode.png)" ""
Put "Spectrum of the 4096-read record of a 9 \u00b5A sine on the model:" ""
Put "!\[Model spectrum\](chancopier_thd_model.png)"

WriteText [file join $root doc datasheet.md] $out
puts "datasheet: doc/datasheet.md"

# README results, between its two markers

set begin "<!-- results: written by scripts/datasheet.tcl (make datasheet) -->"
set end "<!-- end of results -->"
set readme_path [file join $root README.md]
set readme [ReadText $readme_path]
set first [string first $begin $readme]
set last [string first $end $readme]
if {$first < 0 || $last < $first} {
    Fail "README.md lacks the results markers"
}
set results [join [list $begin \
    "Every figure below comes from the runs of \`doc/datasheet.md\`: the $channel_run and the" \
    "$core_run. The worst corner is given, with the margin to the limit and the source of each figure." \
    "signoff's status says \"on the schematic\" for the channel because three of its four blocks are" \
    "schematics." \
    "" \
    [SpecTable $runs] \
    "" \
    [Verdicts $runs] \
    "" \
    "Planted faults:" \
    "" \
    [FaultList $runs] \
    ""] \n]
WriteText $readme_path "[string range $readme 0 [expr {$first - 1}]]$results$end[string range $readme [expr {$last + [string length $end]}] end]"
puts "datasheet: README.md results"
