#!/usr/bin/env tclsh
# Noise of benches/noise.sp by block, in nA rms at the input: tclsh benches/noise_groups.tcl ?FOLDER?

proc Fail {message} {
    puts stderr "noise_groups: $message"
    exit 1
}

set folder [lindex $argv 0]
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        Fail "no run folder: set SIGNOFF_DIR or give the path"
    }
    set folder $env(SIGNOFF_DIR)
}

proc ReadLines {path} {
    if {![file readable $path]} {
        Fail "$path is missing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# "name = value" lines that ngspice printed
proc ReadValues {path} {
    set values [dict create]
    foreach line [ReadLines $path] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            Fail "unreadable line in $path: '$line'"
        }
        dict set values $name $value
    }
    return $values
}

proc Value {values name path} {
    if {![dict exists $values $name]} {
        Fail "$path has no $name"
    }
    return [dict get $values $name]
}

# Noisy elements of the flattened deck, from ngspice's own listing. Their names are those of
# the noise vectors, so devices that signoff renumbers are sorted by what they connect to.
set devices [dict create]
foreach line [ReadLines [file join $folder netlist.txt]] {
    if {![regexp {^\s*\d+\s*:\s*(\S+)\s+(.*)$} $line -> name rest]} {
        continue
    }
    set fields [regexp -all -inline {\S+} $rest]
    switch -- [string index $name 0] {
        m { dict set devices $name [dict create kind mos nodes [lrange $fields 0 3]] }
        r { dict set devices $name [dict create kind res nodes [lrange $fields 0 1]] }
    }
}
if {[dict size $devices] == 0} {
    Fail "no devices in [file join $folder netlist.txt]"
}

proc Block {name} {
    set path [regsub {^[mr]\.} $name ""]
    set top [lindex [split $path .] 0]
    if {$top in {xbias xcore xcore_b xsteer_a xsteer_b xtrim_a xtrim_b xota} && $path ne $name} {
        return $top
    }
    return fixture
}

proc Channel {device} {
    lassign [dict get $device nodes] drain gate source
    return [list $drain $source]
}

# R_F: the OTA's resistors that chain from y
set rf_nets {y}
set changed 1
set rf {}
while {$changed} {
    set changed 0
    dict for {name device} $devices {
        if {[Block $name] ne "xota" || [dict get $device kind] ne "res" || $name in $rf} {
            continue
        }
        set nodes [dict get $device nodes]
        if {[lindex $nodes 0] in $rf_nets || [lindex $nodes 1] in $rf_nets} {
            lappend rf $name
            foreach node $nodes {
                if {$node ni $rf_nets} {
                    lappend rf_nets $node
                }
            }
            set changed 1
        }
    }
}

# T_mem: gate on G, channel on D
set tmem {}
dict for {name device} $devices {
    if {[Block $name] eq "xcore" && [dict get $device kind] eq "mos"
            && [lindex [dict get $device nodes] 1] eq "xcore.g" && "xcore.d" in [Channel $device]} {
        lappend tmem $name
    }
}

# Mc joins y and r; its amplifier is every device on the nets that Mc's gate reaches through
# channels, short of the supplies
set amplifier_nets {}
dict for {name device} $devices {
    if {[Block $name] eq "xcore" && [dict get $device kind] eq "mos"
            && [lsort [Channel $device]] eq {r y_a}} {
        lappend amplifier_nets [lindex [dict get $device nodes] 1]
    }
}
set amplifier_nets [lsort -unique $amplifier_nets]
set changed 1
while {$changed} {
    set changed 0
    dict for {name device} $devices {
        if {[Block $name] ne "xcore" || [dict get $device kind] ne "mos"} {
            continue
        }
        lassign [Channel $device] one other
        foreach {from to} [list $one $other $other $one] {
            if {$from in $amplifier_nets && $to ni $amplifier_nets && $to ni {vdd 0}} {
                lappend amplifier_nets $to
                set changed 1
            }
        }
    }
}
set mc {}
dict for {name device} $devices {
    if {[Block $name] ne "xcore" || $name in $tmem} {
        continue
    }
    foreach node [lrange [dict get $device nodes] 0 2] {
        if {$node in $amplifier_nets} {
            lappend mc $name
            break
        }
    }
}

# every device in one group
proc Group {name} {
    foreach group {tmem mc rf} {
        if {$name in [set ::$group]} {
            return $group
        }
    }
    switch -- [Block $name] {
        xbias { return bias }
        xota { return ota }
        xsteer_a - xsteer_b { return steer }
        xtrim_a - xtrim_b { return trim }
        xcore - xcore_b { return other }
    }
    if {$name eq "rgset"} {
        return fixture_gate
    }
    return fixture_other
}
if {[llength $tmem] == 0 || [llength $rf] == 0 || [llength $mc] < 2} {
    Fail "T_mem, R_F, Mc or the amplifier not found in the netlist (tmem {$tmem}, rf {$rf}, mc {$mc})"
}

set groups {tmem mc bias ota rf steer trim other}
set band_path [file join $folder band.txt]
set band [ReadValues $band_path]

# each group's sum of squares in one noise file, since the sources are uncorrelated
proc GroupSquares {path} {
    global devices groups
    set noise [ReadValues $path]
    set squares [dict create]
    foreach group [concat $groups fixture_gate fixture_other] {
        dict set squares $group 0.0
    }
    set summed 0.0
    dict for {name device} $devices {
        if {[dict exists $noise onoise_total.$name]} {
            set volts [dict get $noise onoise_total.$name]
        } elseif {[dict exists $noise onoise_total_$name]} {
            set volts [dict get $noise onoise_total_$name]
        } else {
            Fail "$path has no output noise for $name"
        }
        dict set squares [Group $name] [expr {[dict get $squares [Group $name]] + $volts ** 2}]
        set summed [expr {$summed + $volts ** 2}]
    }
    set total [Value $noise onoise_total $path]
    if {abs($summed - $total ** 2) > 1e-3 * $total ** 2} {
        Fail [format "devices add up to %.4g V rms against onoise_total %.4g V rms in %s" \
            [expr {sqrt($summed)}] $total $path]
    }
    return $squares
}

proc InputRms {squares scale} {
    set sum 0.0
    foreach group $::groups {
        set sum [expr {$sum + [dict get $squares $group]}]
    }
    return [expr {sqrt($sum) * $scale * 1e9}]
}

puts "noise: an estimate from .noise on the read and write configurations held static, not a periodic noise analysis"

foreach level {0 1 2} suffix {_n10 "" _p10} {
    set level_path [file join $folder level_$level.txt]
    set figures [ReadValues $level_path]
    set transimpedance [Value $figures transimpedance_ohm $level_path]
    set gm [expr {[Value $figures gm_us $level_path] * 1e-6}]
    set ktc [Value $figures ktc_na $level_path]

    # read path at vout, over the transimpedance
    set squares [GroupSquares [file join $folder devices_$level.txt]]
    if {[dict get $squares rf] <= 0.0} {
        Fail "the res_high_po segments of R_F make no noise"
    }
    set read_na [InputRms $squares [expr {1.0 / $transimpedance}]]

    # noise frozen on G, times T_mem's gm
    set sampled [GroupSquares [file join $folder sampled_$level.txt]]
    if {[dict get $sampled tmem] <= 0.0 || [dict get $sampled bias] <= 0.0} {
        Fail "T_mem or the bias puts no noise on G in the write configuration"
    }
    set sampled_na [InputRms $sampled $gm]
    set total_na [expr {hypot($read_na, $sampled_na)}]

    if {$suffix eq ""} {
        foreach group $groups {
            puts [format "noise_%s_na = %.4g" $group \
                [expr {sqrt([dict get $squares $group]) / $transimpedance * 1e9}]]
        }
        foreach group {fixture_gate fixture_other} {
            puts [format "%s_na = %.4g" $group \
                [expr {sqrt([dict get $squares $group]) / $transimpedance * 1e9}]]
        }
        foreach group $groups {
            puts [format "sampled_%s_na = %.4g" $group [expr {sqrt([dict get $sampled $group]) * $gm * 1e9}]]
        }
        puts [format "sampled_fixture_na = %.4g" [expr {sqrt([dict get $sampled fixture_gate]
            + [dict get $sampled fixture_other]) * $gm * 1e9}]]
        foreach name {noise_band_low_hz noise_band_hz sampled_band_low_hz sampled_band_hz} {
            puts [format "%s = %.4g" $name [Value $band $name $band_path]]
        }
        puts [format "transimpedance_kohm = %.5g" [expr {$transimpedance / 1e3}]]
        puts [format "read_bw_mhz = %.4g" [expr {[Value $figures bandwidth_hz $level_path] / 1e6}]]
        puts [format "cg_pf = %.4g" [Value $figures cg_pf $level_path]]
        puts [format "gm_tmem_us = %.4g" [Value $figures gm_us $level_path]]
    }
    puts [format "noise_read%s_na = %.4g" $suffix $read_na]
    puts [format "ktc%s_na = %.4g" $suffix $ktc]
    puts [format "sampled%s_na = %.4g" $suffix $sampled_na]
    puts [format "noise_total%s_na = %.4g" $suffix $total_na]
}
