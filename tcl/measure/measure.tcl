# Measurement procedures shared by the chancopier benches

package require Tcl 8.6

namespace eval ::chancopier::measure {
    namespace export read_sweep validate_sweep fit_sweep fit_cubic nl_pct thd_db \
        endpoint_deviation_pct settling_error_pct droop_na droop_signed_na offset_na \
        held_error_pct worst_max worst_min worst_abs read_record record_spectrum \
        record_figures

    # Sweep limits, in amperes
    variable full_scale 10e-6
    variable reach 9.9e-6
    variable minimum_points 7
}

# Number checks

proc ::chancopier::measure::IsFinite {value} {
    if {![string is double -strict $value]} {
        return 0
    }

    # Tcl refuses NaN as an operand, so the catch is what rejects it.
    if {[catch {expr {abs($value) <= 1.7976931348623157e308}} finite]} {
        return 0
    }
    return $finite
}

proc ::chancopier::measure::RequireFinite {what args} {
    foreach value $args {
        if {![IsFinite $value]} {
            return -code error "$what must be a finite number, got \"$value\""
        }
    }
}

proc ::chancopier::measure::RequirePositive {what value} {
    RequireFinite $what $value
    if {$value <= 0.0} {
        return -code error "$what must be positive, got $value"
    }
}

proc ::chancopier::measure::Coefficients {coefficients} {
    if {[llength $coefficients] != 4} {
        return -code error "expected four coefficients a0 a1 a2 a3, got \"$coefficients\""
    }
    RequireFinite "coefficient" {*}$coefficients
    set result {}
    foreach value $coefficients {
        lappend result [expr {double($value)}]
    }
    return $result
}

# Sweep file

# line numbers and text of a data file's lines, blank and comment lines left out
proc ::chancopier::measure::DataLines {path what} {
    if {![file isfile $path]} {
        return -code error "$what $path is missing"
    }
    if {[catch {open $path r} channel]} {
        return -code error "$what $path cannot be read: $channel"
    }
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $number $line
        }
    }
    return $lines
}

proc ::chancopier::measure::read_sweep {path} {
    set points {}
    foreach {number line} [DataLines $path "sweep file"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} {
            return -code error "sweep file $path line $number has fewer than two\
                columns (input current, held output): \"$line\""
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                return -code error "sweep file $path line $number is not numeric: \"$line\""
            }
            if {![IsFinite $field]} {
                return -code error "sweep file $path line $number holds a non-finite value: \"$line\""
            }
        }
        lassign $fields current output
        lappend points [list [expr {double($current)}] [expr {double($output)}]]
    }

    validate_sweep $points "sweep file $path"
    return $points
}

# Sweep checks

proc ::chancopier::measure::validate_sweep {points {label "sweep"}} {
    variable full_scale
    variable reach
    variable minimum_points

    foreach point $points {
        if {[llength $point] != 2} {
            return -code error "$label: a point must be {current output}, got \"$point\""
        }
        if {![IsFinite [lindex $point 0]] || ![IsFinite [lindex $point 1]]} {
            return -code error "$label: non-finite value in point \"$point\""
        }
    }

    set count [llength $points]
    if {$count < $minimum_points} {
        return -code error "$label: $count points, at least $minimum_points are needed (truncated sweep?)"
    }

    set currents [lsort -real [lmap point $points {lindex $point 0}]]
    set lowest [lindex $currents 0]
    set highest [lindex $currents end]
    if {$lowest > -$reach || $highest < $reach} {
        return -code error [format "%s: the sweep runs from %.4g A to %.4g A and must\
            reach -%.4g A and +%.4g A (truncated sweep?)" \
            $label $lowest $highest $reach $reach]
    }

    # A unit slip (uA written as A) would otherwise pass the reach check.
    if {max(-$lowest, $highest) > 2.0 * $full_scale} {
        return -code error [format "%s: input %.4g A is beyond twice full scale,\
            the first column must be in amperes" $label [expr {max(-$lowest, $highest)}]]
    }

    set distinct 1
    set previous $lowest
    foreach current [lrange $currents 1 end] {
        if {$current - $previous > 1e-6 * $full_scale} {
            incr distinct
            set previous $current
        }
    }
    if {$distinct < 4} {
        return -code error "$label: only $distinct distinct inputs, the cubic fit is singular"
    }
    return $count
}

# Least squares cubic

proc ::chancopier::measure::SolveLinear {matrix} {
    set size [llength $matrix]

    set largest 0.0
    foreach row $matrix {
        foreach value [lrange $row 0 end-1] {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    set tolerance [expr {1e-12 * $largest}]

    # forward elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= $tolerance} {
            return -code error "the fit is singular (repeated inputs?)"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
        }

        set head [lindex $matrix $column]
        set diagonal [lindex $head $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $diagonal}]
            if {$factor == 0.0} {
                continue
            }
            set updated {}
            foreach value [lindex $matrix $row] reference $head {
                lappend updated [expr {$value - $factor * $reference}]
            }
            lset matrix $row $updated
        }
    }

    # back substitution
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

proc ::chancopier::measure::fit_cubic {inputs outputs} {
    if {[llength $inputs] != [llength $outputs]} {
        return -code error "fit: [llength $inputs] inputs against [llength $outputs] outputs"
    }
    if {[llength $inputs] < 4} {
        return -code error "fit: a cubic needs at least four points, got [llength $inputs]"
    }
    RequireFinite "fit input" {*}$inputs
    RequireFinite "fit output" {*}$outputs

    # scale inputs to [-1, 1]
    set scale 0.0
    foreach input $inputs {
        set scale [expr {max($scale, abs($input))}]
    }
    if {$scale == 0.0} {
        return -code error "the fit is singular (every input is zero)"
    }

    # normal equations
    set power_sums [lrepeat 7 0.0]
    set moments [lrepeat 4 0.0]
    foreach input $inputs output $outputs {
        set u [expr {double($input) / $scale}]
        set term 1.0
        for {set k 0} {$k < 7} {incr k} {
            lset power_sums $k [expr {[lindex $power_sums $k] + $term}]
            if {$k < 4} {
                lset moments $k [expr {[lindex $moments $k] + $term * $output}]
            }
            set term [expr {$term * $u}]
        }
    }
    set matrix {}
    for {set row 0} {$row < 4} {incr row} {
        lappend matrix [concat [lrange $power_sums $row [expr {$row + 3}]] [lindex $moments $row]]
    }

    set scaled [SolveLinear $matrix]
    set coefficients {}
    set power 1.0
    foreach value $scaled {
        lappend coefficients [expr {$value / $power}]
        set power [expr {$power * $scale}]
    }
    RequireFinite "fitted coefficient" {*}$coefficients
    return $coefficients
}

proc ::chancopier::measure::fit_sweep {points} {
    variable full_scale

    validate_sweep $points
    set inputs {}
    set outputs {}
    foreach point $points {
        lassign $point current output
        lappend inputs [expr {$current / $full_scale}]
        lappend outputs $output
    }
    return [fit_cubic $inputs $outputs]
}

# Linearity figures

proc ::chancopier::measure::StationaryPoints {a2 a3} {
    # roots of 3 a3 m^2 + 2 a2 m - a3 inside [-1, 1]
    if {$a3 == 0.0} {
        return [expr {$a2 == 0.0 ? {} : {0.0}}]
    }
    set a [expr {3.0 * $a3}]
    set b [expr {2.0 * $a2}]
    set c [expr {-$a3}]
    set root [expr {sqrt($b * $b - 4.0 * $a * $c)}]
    set q [expr {$b >= 0.0 ? -0.5 * ($b + $root) : -0.5 * ($b - $root)}]
    set points {}
    foreach m [list [expr {$q / $a}] [expr {$c / $q}]] {
        if {$m >= -1.0 && $m <= 1.0} {
            lappend points $m
        }
    }
    return $points
}

proc ::chancopier::measure::nl_pct {coefficients} {
    lassign [Coefficients $coefficients] a0 a1 a2 a3
    if {$a1 == 0.0} {
        return -code error "NL: a1 is zero, the sweep has no span"
    }

    # a0 and a1 drop out of the deviation from the end-point line
    set worst 0.0
    foreach m [StationaryPoints $a2 $a3] {
        set deviation [expr {$a2 * ($m * $m - 1.0) + $a3 * ($m * $m * $m - $m)}]
        set worst [expr {max($worst, abs($deviation))}]
    }
    return [expr {100.0 * $worst / (2.0 * abs($a1))}]
}

# The cubic smooths a single clipped end point into its curvature, so the points
# are also held to the line through the two measured ends.
proc ::chancopier::measure::endpoint_deviation_pct {points} {
    validate_sweep $points
    set sorted [lsort -real -index 0 $points]
    lassign [lindex $sorted 0] first_current first_output
    lassign [lindex $sorted end] last_current last_output
    set span [expr {$last_output - $first_output}]
    if {$span == 0.0} {
        return -code error "end-point line: both ends give the same output, the sweep has no span"
    }

    set slope [expr {$span / ($last_current - $first_current)}]
    set worst 0.0
    foreach point $sorted {
        lassign $point current output
        set line [expr {$first_output + $slope * ($current - $first_current)}]
        set worst [expr {max($worst, abs($output - $line))}]
    }
    return [expr {100.0 * $worst / abs($span)}]
}

proc ::chancopier::measure::thd_db {coefficients {amplitude 1.0}} {
    lassign [Coefficients $coefficients] a0 a1 a2 a3
    RequirePositive "THD amplitude" $amplitude
    if {$a1 == 0.0} {
        return -code error "THD: a1 is zero, there is no fundamental"
    }

    set second [expr {$a2 * $amplitude / 2.0}]
    set third [expr {$a3 * $amplitude * $amplitude / 4.0}]
    set ratio [expr {hypot($second, $third) / abs($a1)}]
    if {$ratio == 0.0} {
        return -code error "THD: a2 and a3 are both zero, THD in dB is undefined"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Settling

proc ::chancopier::measure::settling_error_pct {times values final span time} {
    set count [llength $times]
    if {$count != [llength $values]} {
        return -code error "settling: $count times against [llength $values] values"
    }
    if {$count < 2} {
        return -code error "settling: the waveform needs at least two samples"
    }
    RequireFinite "settling time" {*}$times
    RequireFinite "settling value" {*}$values
    RequireFinite "final value" $final
    RequireFinite "time" $time
    RequirePositive "span" $span

    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $times $index] < [lindex $times $index-1]} {
            return -code error "settling: times must not decrease (sample $index)"
        }
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        return -code error "settling: time $time is outside the waveform\
            ([lindex $times 0] to [lindex $times end])"
    }

    # bisect for times[low] <= time <= times[high]
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }

    set start [lindex $times $low]
    set end [lindex $times $high]
    if {$end == $start} {
        set value [lindex $values $high]
    } else {
        set fraction [expr {($time - $start) / ($end - $start)}]
        set value [expr {[lindex $values $low]
            + $fraction * ([lindex $values $high] - [lindex $values $low])}]
    }
    return [expr {100.0 * abs($value - $final) / $span}]
}

# Droop and offset, referred to the input in nA

proc ::chancopier::measure::droop_signed_na {start end resistance} {
    RequireFinite "held output" $start $end
    RequirePositive "transimpedance" $resistance
    return [expr {($end - $start) / $resistance * 1e9}]
}

proc ::chancopier::measure::droop_na {start end resistance} {
    return [expr {abs([droop_signed_na $start $end $resistance])}]
}

proc ::chancopier::measure::offset_na {output reference resistance} {
    RequireFinite "output" $output $reference
    RequirePositive "transimpedance" $resistance
    return [expr {($output - $reference) / $resistance * 1e9}]
}

# Held output against vref + R x input, over the full-scale span

proc ::chancopier::measure::held_error_pct {output reference resistance current} {
    variable full_scale
    RequireFinite "held output" $output $reference $current
    RequirePositive "transimpedance" $resistance
    set ideal [expr {$reference + $resistance * $current}]
    return [expr {100.0 * abs($output - $ideal) / (2.0 * $resistance * $full_scale)}]
}

# Coherent record

proc ::chancopier::measure::read_record {path} {
    set samples {}
    foreach {number line} [DataLines $path record] {
        set fields [regexp -all -inline {\S+} $line]
        set value [lindex $fields end]
        if {![IsFinite $value]} {
            return -code error "record $path line $number is not a finite number: \"$line\""
        }
        lappend samples [expr {double($value)}]
    }
    if {[llength $samples] == 0} {
        return -code error "record $path holds no samples"
    }
    return $samples
}

# single-sided amplitude of bins 0 to N/2, by a radix-2 FFT
proc ::chancopier::measure::record_spectrum {samples} {
    set count [llength $samples]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        return -code error "a record needs a power of two of at least 64 samples, got $count"
    }
    RequireFinite "record sample" {*}$samples

    # bit-reversed order
    set bits [expr {int(round(log($count) / log(2)))}]
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($index >> $bit) & 1)}]
        }
        lset real $reversed [lindex $samples $index]
    }

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set wr [expr {cos($angle * $offset)}]
            set wi [expr {sin($angle * $offset)}]
            for {set start $offset} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $real $other]
                set xi [lindex $imaginary $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $start]
                set ui [lindex $imaginary $start]
                lset real $start [expr {$ur + $tr}]
                lset imaginary $start [expr {$ui + $ti}]
                lset real $other [expr {$ur - $tr}]
                lset imaginary $other [expr {$ui - $ti}]
            }
        }
    }

    set amplitudes {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set magnitude [expr {hypot([lindex $real $bin], [lindex $imaginary $bin]) / $count}]
        lappend amplitudes [expr {($bin == 0 || $bin == $count / 2) ? $magnitude : 2.0 * $magnitude}]
    }
    return $amplitudes
}

# THD over harmonics 2 to HIGHEST, folded into the first Nyquist zone, and SFDR, both
# against the fundamental in bin CYCLES
proc ::chancopier::measure::record_figures {samples cycles {highest 10}} {
    set count [llength $samples]
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        return -code error "the fundamental's bin must be an integer between 1 and N/2, got $cycles"
    }
    if {$cycles % 2 == 0} {
        return -code error "$cycles cycles in a record of $count: the record is not coherent"
    }
    set amplitudes [record_spectrum $samples]
    set fundamental [lindex $amplitudes $cycles]
    set largest_other 0.0
    set bins [llength $amplitudes]
    for {set bin 1} {$bin < $bins} {incr bin} {
        if {$bin != $cycles} {
            set largest_other [expr {max($largest_other, [lindex $amplitudes $bin])}]
        }
    }
    if {$fundamental <= $largest_other} {
        return -code error "bin $cycles is not the record's largest, so it holds no fundamental"
    }

    set power 0.0
    set harmonics {}
    for {set order 2} {$order <= $highest} {incr order} {
        set bin [expr {($order * $cycles) % $count}]
        if {$bin > $count / 2} {
            set bin [expr {$count - $bin}]
        }
        set amplitude [lindex $amplitudes $bin]
        set power [expr {$power + $amplitude * $amplitude}]
        lappend harmonics [expr {$amplitude > 0.0 ? 20.0 * log10($amplitude / $fundamental) : -400.0}]
    }
    if {$power == 0.0} {
        return -code error "no harmonic power at all, THD in dB is undefined"
    }

    set levels {}
    foreach amplitude $amplitudes {
        lappend levels [expr {$amplitude > 0.0 ? 20.0 * log10($amplitude / $fundamental) : -400.0}]
    }
    return [dict create \
        fundamental $fundamental \
        thd_db [expr {10.0 * log10($power) - 20.0 * log10($fundamental)}] \
        sfdr_db [expr {20.0 * log10($fundamental / max($largest_other, 1e-300))}] \
        harmonics_db $harmonics \
        spectrum_db $levels]
}

# Worst of several figures

proc ::chancopier::measure::WorstValues {what values} {
    if {[llength $values] == 0} {
        return -code error "$what: no values"
    }
    RequireFinite "$what value" {*}$values
}

proc ::chancopier::measure::worst_max {values} {
    WorstValues "worst_max" $values
    return [tcl::mathfunc::max {*}$values]
}

proc ::chancopier::measure::worst_min {values} {
    WorstValues "worst_min" $values
    return [tcl::mathfunc::min {*}$values]
}

proc ::chancopier::measure::worst_abs {values} {
    WorstValues "worst_abs" $values
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

package provide chancopier::measure 1.0
