# Run conditions of the make targets, their tools and kit, and run folders kept until a run succeeds

package require Tcl 8.6

namespace eval ::chancopier::conditions {
    namespace export parse_assignments corner_tables read_corners read_benches resolve describe tag \
        source_text kit_env kit_lines channel_preamble cells_path check_kit tools_for \
        missing_tools require_tools stage commit run_deck require_signoff_runs

    # the specification's ranges
    variable supply_range {1.62 1.98}
    variable temp_range {-40 85}

    # the kit's processes, and the passives' corners (resistors and capacitors together)
    variable processes {tt ss ff sf fs}
    variable passives {typical high low}

    # a process alone runs at the typical supply, temperature and passives, as signoff's tt
    variable typical {vdd 1.8 temp 27 res typical cap typical}

    # which targets take a process as CORNER with VDD, TEMP and PASSIVES; the others run
    # through signoff's configuration and take only its corners
    variable free_targets {bench nl}

    # the variables each target takes; model, thd and sim refuse VDD, TEMP, PASSIVES and
    # OUT_OF_RANGE by name, as their signoff corner sets them
    variable target_variables {
        bench {CORNER VDD TEMP PASSIVES OUT_OF_RANGE}
        nl {CORNER VDD TEMP PASSIVES OUT_OF_RANGE}
        model {CORNER VDD TEMP PASSIVES OUT_OF_RANGE}
        thd {CORNER VDD TEMP PASSIVES OUT_OF_RANGE}
        sim {CORNER VDD TEMP PASSIVES OUT_OF_RANGE BENCH}
        core {JOBS}
        datasheet {}
        noise {}
        crossings {JOBS}
        png {}
    }

    # the build (xschem, Yosys, Magic) and extraction (signoff) come before most runs
    variable build_tools {xschem yosys magic signoff}
    variable target_tools {
        bench {tclsh ngspice}
        nl {tclsh ngspice}
        model {tclsh ngspice iverilog vvp}
        thd {tclsh iverilog vvp gnuplot}
        sim {tclsh ngspice}
        noise {tclsh ngspice}
        crossings {tclsh ngspice}
        png {python-klayout}
        core {tclsh ngspice netgen klayout iverilog vvp openroad patch}
        datasheet {tclsh tcllib ngspice gnuplot python-klayout}
    }
    variable unbuilt_targets {thd}

    # the blocks of a plain whole-channel run: the drawn blocks' extractions, the others'
    # schematics and the synthesised sequencer
    variable channel_netlists {
        build/netlist/chancopier_bias.spice
        build/extracted/chancopier_core.spice
        build/netlist/chancopier_ota.spice
        build/netlist/chancopier_sequencer.spice
        build/extracted/chancopier_steer.spice
        build/extracted/chancopier_trim.merged.spice
    }
}

# NAME=VALUE words as a dict. A name outside ALLOWED, a word without "=" or a name given
# twice is refused.
proc ::chancopier::conditions::parse_assignments {words allowed} {
    set result [dict create]
    foreach word $words {
        if {![regexp {^([A-Z_]+)=(.*)$} $word -> name value]} {
            return -code error "'$word' is not NAME=VALUE"
        }
        if {$name ni $allowed} {
            if {$allowed eq ""} {
                return -code error "$name does not apply here"
            }
            return -code error "$name does not apply here; the variables are [join $allowed {, }]"
        }
        if {[dict exists $result $name]} {
            return -code error "$name is given twice"
        }
        dict set result $name $value
    }
    return $result
}

proc ::chancopier::conditions::ReadText {path what} {
    if {![file isfile $path]} {
        return -code error "$what $path is missing"
    }
    if {[catch {open $path r} channel]} {
        return -code error "$what $path cannot be read: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# The tables [[KIND]] of a TOML file, each as a dict of its plain "key = value" lines
# (strings and numbers); other values (inline tables, lists) are left out.
proc ::chancopier::conditions::Tables {path kind} {
    set tables {}
    set current ""
    set inside 0
    set number 0
    foreach line [split [ReadText $path "configuration"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            return -code error "$path line $number cannot be read: \"$line\""
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            dict set current $key $text
        } elseif {[string is double -strict $value]} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

# The [[corner]] tables of a TOML file's TEXT, each a dict of name, process, vdd, temp and the
# res and cap it gives. A key that no corner of signoff takes, a missing key or a value of the
# wrong kind fails, so that nothing reads a corner partly.
proc ::chancopier::conditions::corner_tables {path text} {
    set corners {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                lappend corners [CheckCorner $path $corner]
            }
            set inside [regexp {^\s*\[\[corner\]\]\s*(#.*)?$} $line]
            set corner {}
            continue
        }
        if {!$inside || [regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            return -code error "$path: unreadable corner line '$line'"
        }
        switch -- $key {
            name - process - res - cap {
                if {![regexp {^"([^"]*)"$} $value -> value]} {
                    return -code error "$path: $key of a corner is not a string in '$line'"
                }
            }
            vdd - temp {
                if {![IsNumber $value]} {
                    return -code error "$path: $key of a corner is not a number in '$line'"
                }
            }
            params {
                continue
            }
            default {
                return -code error "$path: a corner has a key '$key' that is not described here"
            }
        }
        dict set corner $key $value
    }
    if {$inside} {
        lappend corners [CheckCorner $path $corner]
    }
    return $corners
}

proc ::chancopier::conditions::CheckCorner {path corner} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            return -code error "$path: a corner has no $key"
        }
    }
    foreach key {res cap} {
        if {[dict exists $corner $key] && [dict get $corner $key] ni {low high}} {
            return -code error "$path: corner [dict get $corner name] has $key\
                '[dict get $corner $key]'"
        }
    }
    return $corner
}

# signoff's corners, as NAME -> {process vdd temp res cap}. Passives that a corner leaves
# out are typical.
proc ::chancopier::conditions::read_corners {limits_path} {
    set corners [dict create]
    foreach table [corner_tables $limits_path [ReadText $limits_path "configuration"]] {
        set corner [dict create process [dict get $table process] \
            vdd [dict get $table vdd] temp [dict get $table temp] res typical cap typical]
        foreach key {res cap} {
            if {[dict exists $table $key]} {
                dict set corner $key [dict get $table $key]
            }
        }
        dict set corners [dict get $table name] $corner
    }
    if {[dict size $corners] == 0} {
        return -code error "$limits_path defines no corner"
    }
    return $corners
}

# the bench names of a signoff configuration
proc ::chancopier::conditions::read_benches {config_path} {
    set names {}
    foreach table [Tables $config_path bench] {
        if {![dict exists $table name]} {
            return -code error "a bench of $config_path has no name"
        }
        lappend names [dict get $table name]
    }
    if {$names eq ""} {
        return -code error "$config_path defines no bench"
    }
    return $names
}

# a plain decimal number; Inf, NaN and hexadecimal are refused
proc ::chancopier::conditions::IsNumber {value} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc ::chancopier::conditions::Number {value} {
    return [format %g [expr {double($value)}]]
}

proc ::chancopier::conditions::CornerWords {target corners} {
    variable processes
    variable free_targets
    set names [join [dict keys $corners] ", "]
    if {$target in $free_targets} {
        return "a process ([join $processes {, }]) or a signoff corner ($names)"
    }
    return "one of the signoff corners $names, as make $target runs through signoff's configuration"
}

# A number in range, or out of range with OUT_OF_RANGE=1 (a warning is returned).
proc ::chancopier::conditions::Ranged {name value what unit range override} {
    if {$value eq ""} {
        return -code error "$name is empty: give the $what in $unit,\
            [lindex $range 0] to [lindex $range 1]"
    }
    if {![IsNumber $value]} {
        return -code error "$name is '$value', not a number ($what in $unit,\
            [lindex $range 0] to [lindex $range 1])"
    }
    lassign $range low high
    if {$value >= $low && $value <= $high} {
        return ""
    }
    set text "$name is $value $unit, outside the specification's $what range of $low to $high $unit"
    if {!$override} {
        return -code error "$text; OUT_OF_RANGE=1 runs it anyway, with a warning"
    }
    return "$text (OUT_OF_RANGE=1): these figures are outside the specification"
}

# The conditions of TARGET from its variables (a dict of NAME -> VALUE as given, absent when
# not given) and signoff's CORNERS. Returns a dict: corner process vdd temp res cap signoff
# (the signoff corner these conditions are, or "") warnings.
proc ::chancopier::conditions::resolve {target variables corners} {
    variable processes
    variable passives
    variable typical
    variable free_targets
    variable supply_range
    variable temp_range

    set free [expr {$target in $free_targets}]
    if {![dict exists $variables CORNER]} {
        dict set variables CORNER tt
    }
    set corner [dict get $variables CORNER]
    set choices [CornerWords $target $corners]
    if {$corner eq ""} {
        return -code error "CORNER is empty: give $choices"
    }

    if {!$free} {
        foreach name {VDD TEMP PASSIVES OUT_OF_RANGE} {
            if {[dict exists $variables $name]} {
                return -code error "$name does not apply to make $target, which runs at a\
                    signoff corner (CORNER is [join [dict keys $corners] {, }]); make bench and\
                    make nl take it"
            }
        }
        if {![dict exists $corners $corner]} {
            return -code error "CORNER is '$corner', not $choices"
        }
        set result [dict merge [dict get $corners $corner] \
            [dict create corner $corner signoff $corner warnings {}]]
        return $result
    }

    # bench and nl: a process with any supply, temperature and passives, or a signoff corner
    set override 0
    if {[dict exists $variables OUT_OF_RANGE]} {
        set value [dict get $variables OUT_OF_RANGE]
        switch -- $value {
            "" {
                return -code error "OUT_OF_RANGE is empty: give 1 to run outside the\
                    specification's ranges, or leave it out"
            }
            0 { set override 0 }
            1 { set override 1 }
            default { return -code error "OUT_OF_RANGE is '$value', not 0 or 1" }
        }
    }

    if {$corner in $processes} {
        set result [dict merge $typical [dict create corner $corner process $corner]]
        set fixed {}
    } elseif {[dict exists $corners $corner]} {
        set result [dict merge [dict get $corners $corner] [dict create corner $corner]]
        set fixed {VDD vdd TEMP temp PASSIVES res}
    } else {
        return -code error "CORNER is '$corner', not $choices"
    }

    if {[dict exists $variables PASSIVES]} {
        set value [dict get $variables PASSIVES]
        if {$value eq ""} {
            return -code error "PASSIVES is empty: give one of [join $passives {, }]\
                (resistors and capacitors)"
        }
        if {$value ni $passives} {
            return -code error "PASSIVES is '$value', not one of [join $passives {, }]"
        }
    }

    # a signoff corner sets all three; a value given with it must agree
    set given {}
    foreach {name key} {VDD vdd TEMP temp PASSIVES res} {
        if {![dict exists $variables $name]} {
            continue
        }
        set value [dict get $variables $name]
        if {$name ne "PASSIVES" && ($value eq "" || ![IsNumber $value])} {
            # refused below with its range
        } elseif {[dict exists $fixed $name]} {
            set own [dict get $result $key]
            set same [expr {$name eq "PASSIVES"
                ? ($value eq $own && [dict get $result cap] eq $own)
                : $value == $own}]
            if {!$same} {
                switch -- $name {
                    VDD { set own "the supply to $own V" }
                    TEMP { set own "the temperature to $own C" }
                    PASSIVES { set own [PassivesText $result] }
                }
                return -code error "$name=$value disagrees with CORNER=$corner, which sets\
                    $own; give a process ([dict get $result process]) as CORNER to choose\
                    VDD, TEMP and PASSIVES"
            }
        }
        dict set given $name $value
    }

    if {[dict exists $given VDD]} {
        dict set result vdd [dict get $given VDD]
    }
    if {[dict exists $given TEMP]} {
        dict set result temp [dict get $given TEMP]
    }
    if {[dict exists $given PASSIVES]} {
        dict set result res [dict get $given PASSIVES]
        dict set result cap [dict get $given PASSIVES]
    }

    set warnings {}
    foreach {name key what unit range} [list VDD vdd supply V $supply_range \
            TEMP temp temperature C $temp_range] {
        set warning [Ranged $name [dict get $result $key] $what $unit $range $override]
        if {$warning ne ""} {
            lappend warnings $warning
        }
    }
    dict set result vdd [Number [dict get $result vdd]]
    dict set result temp [Number [dict get $result temp]]

    # the signoff corner that these conditions are, if any
    set same ""
    dict for {name own} $corners {
        if {[dict get $own process] eq [dict get $result process]
                && [dict get $own vdd] == [dict get $result vdd]
                && [dict get $own temp] == [dict get $result temp]
                && [dict get $own res] eq [dict get $result res]
                && [dict get $own cap] eq [dict get $result cap]} {
            set same $name
        }
    }
    dict set result signoff $same
    dict set result warnings $warnings
    return $result
}

proc ::chancopier::conditions::PassivesText {conditions} {
    set res [dict get $conditions res]
    set cap [dict get $conditions cap]
    if {$res eq $cap} {
        return "$res resistors and capacitors"
    }
    return "$res resistors, $cap capacitors"
}

# one line: process, supply, temperature and passives, and the signoff corner they are
proc ::chancopier::conditions::describe {conditions} {
    set text [format "process %s, supply %s V, temperature %s C, %s" \
        [dict get $conditions process] [Number [dict get $conditions vdd]] \
        [Number [dict get $conditions temp]] [PassivesText $conditions]]
    if {[dict get $conditions signoff] ne ""} {
        append text " (signoff corner [dict get $conditions signoff])"
    }
    return $text
}

# the run folder's name: PROCESS_VDD_TEMP_PASSIVES
proc ::chancopier::conditions::tag {conditions} {
    set res [dict get $conditions res]
    set cap [dict get $conditions cap]
    set passives [expr {$res eq $cap ? $res : "res_${res}_cap_$cap"}]
    return [join [list [dict get $conditions process] [Number [dict get $conditions vdd]] \
        [Number [dict get $conditions temp]] $passives] _]
}

# which blocks are extracted and which are schematics, in the whole channel's runs
proc ::chancopier::conditions::source_text {} {
    return "both copiers' core chancopier_core, steering chancopier_steer and trim DAC chancopier_trim\
        extracted from their layouts (the DAC's parallel devices merged); bias, OTA and sequencer\
        from their schematics (the sequencer as synthesised sky130_fd_sc_hd cells)"
}

# PDK_ROOT and PDK from the environment, or the machine's defaults
proc ::chancopier::conditions::kit_env {} {
    global env
    set result {}
    foreach {name default} {PDK_ROOT /opt/pdk PDK sky130A} {
        lappend result [expr {[info exists env($name)] && $env($name) ne ""
            ? $env($name) : $default}]
    }
    return $result
}

# The kit's model files for a process and passives, in the order signoff includes them.
proc ::chancopier::conditions::KitFiles {pdk_root pdk process res cap} {
    variable processes
    variable passives
    if {$process ni $processes} {
        return -code error "unknown process '$process' ([join $processes { }])"
    }
    foreach value [list $res $cap] {
        if {$value ni $passives} {
            return -code error "unknown passives corner '$value' ([join $passives { }])"
        }
    }
    set parameter_name [dict create typical nom high high low low]
    set combined [file join $pdk_root $pdk libs.tech combined]
    set files [list \
        [file join $combined continuous parameters_fet_$process.spice] \
        [file join $combined continuous parameters_res_[dict get $parameter_name $res].spice] \
        [file join $combined continuous parameters_cap_[dict get $parameter_name $cap].spice]]
    foreach name {global fet bjt diodes resistors capacitors} {
        lappend files [file join $combined continuous models_$name.spice]
    }
    lappend files [file join $combined corners $process.spice] \
        [file join $combined corners $process specialized_cells.spice] \
        [file join $combined rescap res_${res}__cap_$cap.spice] \
        [file join $combined rescap res_${res}__cap_${cap}__lin.spice]
    return $files
}

proc ::chancopier::conditions::KitError {pdk_root pdk missing} {
    set kit [file join $pdk_root $pdk]
    if {![file isdirectory $kit]} {
        return "no kit at $kit (PDK_ROOT=$pdk_root, PDK=$pdk)"
    }
    return "the kit at $kit (PDK_ROOT=$pdk_root, PDK=$pdk) has no $missing"
}

# The kit's SPICE lines for a process and passives, as signoff loads a corner: its switches,
# the continuous parameters, the models, the process corner and the passives' corner.
proc ::chancopier::conditions::kit_lines {pdk_root pdk process res cap} {
    set files [KitFiles $pdk_root $pdk $process $res $cap]
    foreach path $files {
        if {![file isfile $path]} {
            return -code error [KitError $pdk_root $pdk $path]
        }
    }
    set lines {
        ".param MC_MM_SWITCH=0"
        ".param MC_PR_SWITCH=0"
        ".param corner_factor=1"
        ".param process_mc_factor=1"
        ".param mismatch_factor=1"
    }
    foreach path $files {
        lappend lines ".include [file normalize $path]"
    }
    return $lines
}

# The lines that follow a whole-channel deck's title in a plain ngspice run: the kit at the
# conditions' process and passives, temperature, options, parameters, the kit's cells and the
# blocks' netlists under ROOT (the drawn blocks extracted, the others schematics).
proc ::chancopier::conditions::channel_preamble {conditions pdk_root pdk root} {
    variable channel_netlists
    set lines [kit_lines $pdk_root $pdk [dict get $conditions process] \
        [dict get $conditions res] [dict get $conditions cap]]
    lappend lines ".temp [dict get $conditions temp]" \
        ".options method=gear reltol=1e-4" \
        ".param vdd=[dict get $conditions vdd] vref=1.0 iref=20e-6" \
        ".include [cells_path $pdk_root $pdk]"
    foreach netlist $channel_netlists {
        set path [file join $root $netlist]
        if {![file isfile $path]} {
            return -code error "$netlist is missing; run make build extract"
        }
        lappend lines ".include [file normalize $path]"
    }
    return $lines
}

# the kit's standard cells as SPICE, for the sequencer
proc ::chancopier::conditions::cells_path {pdk_root pdk} {
    set path [file join $pdk_root $pdk libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file isfile $path]} {
        return -code error [KitError $pdk_root $pdk $path]
    }
    return [file normalize $path]
}

# The kit's files for every corner in CORNERS (dicts of process res cap), its cells and its
# Magic set-up.
proc ::chancopier::conditions::check_kit {pdk_root pdk corners} {
    foreach corner $corners {
        kit_lines $pdk_root $pdk [dict get $corner process] [dict get $corner res] \
            [dict get $corner cap]
    }
    cells_path $pdk_root $pdk
    set magicrc [file join $pdk_root $pdk libs.tech magic $pdk.magicrc]
    if {![file isfile $magicrc]} {
        return -code error [KitError $pdk_root $pdk $magicrc]
    }
    return ""
}

# Tools of a make target; BENCH adds what one signoff bench needs.
proc ::chancopier::conditions::tools_for {target {bench ""}} {
    variable target_tools
    variable build_tools
    variable unbuilt_targets
    if {![dict exists $target_tools $target]} {
        return -code error "no tool list for make $target"
    }
    set tools [dict get $target_tools $target]
    if {$target ni $unbuilt_targets} {
        lappend tools {*}$build_tools
    }
    switch -- $bench {
        model - logic { lappend tools iverilog vvp }
        flow { lappend tools openroad }
    }
    return [lsort -unique $tools]
}

# The tools of NAMES that cannot be found. python-klayout is the Python of PYTHON (default
# python3) with the klayout module; tcllib is the json package of tcllib.
proc ::chancopier::conditions::missing_tools {names {python python3}} {
    set missing {}
    foreach name $names {
        switch -- $name {
            python-klayout {
                if {[auto_execok $python] eq ""
                        || [catch {exec $python -c "import klayout.db, klayout.lay" 2>@1}]} {
                    lappend missing "$python with the klayout module"
                }
            }
            tcllib {
                if {[catch {package require json}]} {
                    lappend missing "tcllib (the Tcl json package)"
                }
            }
            default {
                if {[auto_execok $name] eq ""} {
                    lappend missing $name
                }
            }
        }
    }
    return $missing
}

proc ::chancopier::conditions::require_tools {target names {python python3}} {
    set missing [missing_tools $names $python]
    if {$missing ne ""} {
        return -code error "not installed: [join $missing {, }] (make $target needs\
            [join $names {, }])"
    }
    return ""
}

# The signoff runs of the configurations NAMES that make datasheet reads from BUILD_SIGNOFF:
# an error names those without a report
proc ::chancopier::conditions::require_signoff_runs {build_signoff names} {
    set missing {}
    foreach name $names {
        set report [file join $build_signoff $name report.json]
        if {![file isfile $report] || [file size $report] == 0} {
            lappend missing $name
        }
    }
    if {$missing ne ""} {
        return -code error "no signoff runs in $build_signoff (no report.json of\
            [join $missing { or }]): run make test, or make core, first"
    }
    return ""
}

# A fresh, empty folder beside FINAL for a run that replaces FINAL only when it succeeds
proc ::chancopier::conditions::stage {final} {
    set staging $final.new
    file delete -force $staging
    file mkdir $staging
    return $staging
}

# STAGING takes FINAL's place; the previous FINAL is kept aside until the move is done
proc ::chancopier::conditions::commit {staging final} {
    set previous $final.old
    file delete -force $previous
    if {[file exists $final]} {
        file rename $final $previous
    }
    if {[catch {file rename $staging $final} message]} {
        if {[file exists $previous]} {
            file rename $previous $final
        }
        return -code error "cannot move $staging to $final: $message"
    }
    file delete -force $previous
    return $final
}

# DECK in plain ngspice with the PREAMBLE lines, in a fresh folder that replaces RUN_DIR only
# when the run succeeds. AFTER, if given, is a command prefix called with the fresh folder and
# the log before the move; its error fails the run too. Returns AFTER's result, or the log.
# A failed run stays in RUN_DIR.new.
proc ::chancopier::conditions::run_deck {deck root run_dir preamble {after ""}} {
    package require chancopier::deck 1.0
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not installed"
    }
    set staging [stage $run_dir]
    set kept [expr {[file exists $run_dir] ? "; the last good run in $run_dir is kept" : ""}]
    ::chancopier::deck::write_run $deck $root $staging $preamble
    if {[catch {::chancopier::deck::run $staging} log]} {
        # the first error line of ngspice's log, where there is one
        set first ""
        if {![catch {open [file join $staging run.log]} channel]} {
            regexp -line {^.*[Ee]rror:?\s.*$} [read $channel] first
            close $channel
        }
        if {$first ne ""} {
            append log " (first: [string trim $first])"
        }
        return -code error "$log$kept"
    }
    set result $log
    if {$after ne "" && [catch {{*}$after $staging $log} result]} {
        return -code error "$result (run in $staging)$kept"
    }
    commit $staging $run_dir
    return $result
}

package provide chancopier::conditions 1.0
