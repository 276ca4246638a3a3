# chancopier_trim layout, run by Magic from the project root (make build/layout/chancopier_trim.gds)

source layout/paint.tcl

set out [file normalize build/layout]
file mkdir $out
cd $out

drc off
cellname create chancopier_trim
load chancopier_trim
units microns
snap internal

# kit devices without a guard ring
# One cell is generated for each size and then placed again by getcell, so the hundreds of
# unit stacks share one definition. A placed device is given by the x of its first diffusion
# strip and the y of its channel centre; the offsets below are those of the generated cells.
set kinds {
    unit    {pfet_01v8_lvt {w 0.42 l 20 nf 4 topc 1 botc 0} 0.325 0.52}
    finger  {pfet_01v8_lvt {w 0.42 l 20 nf 1 topc 1 botc 0} 0.325 0.52}
    sink    {nfet_01v8 {w 1 l 5 nf 4 topc 1 botc 0} 0.145 0.63}
    switch  {pfet_01v8_lvt {w 0.42 l 0.35 nf 2 topc 1 botc 0} 0.325 0.52}
    invertp {pfet_01v8 {w 0.42 l 0.5 nf 1 topc 1 botc 0} 0.325 0.52}
    invertn {nfet_01v8 {w 0.42 l 0.5 nf 1 topc 0 botc 1} 0.145 0.65}
}
proc place {kind x y} {
    lassign [dict get $::kinds $kind] type params dx dy
    box values [expr {$x - $dx}]um [expr {$y - $dy}]um [expr {$x - $dx}]um [expr {$y - $dy}]um
    if {[info exists ::celldef($kind)]} {
        getcell $::celldef($kind)
        return
    }
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] {guard 0} $params]
    magic::gencell sky130::sky130_fd_pr__$type $kind {*}$params
    set ::celldef($kind) [instance list celldef $kind]
    select clear
}

# n-well tap ring on the centre lines x1 x2 y1 y2, with metal1 all round
proc wellring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect nsubdiff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect nsubdiffcont [expr {$a + 0.48}] [expr {$b - 0.085}] [expr {$c - 0.48}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect nsubdiff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect nsubdiffcont [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

# metal1 stub from a diffusion strip at (x, y) to the bus at bx, with its via
proc stub {x y bx} {
    hwire m1 $y $x $bx 0.26
    via1 $bx $y h
}

# floorplan, bottom up: sink mirror and code inverters' nfets in a p-tap ring, y and vpark,
# switches and inverters' pfets, the code channel, then the unit array in one n-well
set finger 20.29
set gap 0.8
set pitch 1.3
set sinkFinger 5.29
set sinkPitch 1.9
set arrayLeft 2.0
set rows 69
set columns 3

set pBottom 1.0
set sinkRow0 [expr {$pBottom + 1.4}]
set pTop [expr {$sinkRow0 + 5 * $sinkPitch + 1.4}]
set inverterN [expr {$pTop - 1.2}]
set vparkLine [expr {$pTop + 0.9}]
set yLine [expr {$pTop + 1.7}]
set wellBottom [expr {$pTop + 3.0}]
set switchRow [expr {$wellBottom + 1.2}]
set jog [expr {$switchRow + 1.2}]
proc codeY {j} {return [expr {$::jog + 1.0 + 0.7 * $j}]}
set row0 [expr {$jog + 12.0}]
# Well taps cross the array below row 0 and above the rows listed, so every diffusion lies within
# the 15 um latch-up distance of an n-tap. Each costs a row pitch, and they sit symmetrically
# about the centre row.
set tapsAbove {12 24 45 57}
proc rowY {r} {
    set taps [llength [lmap t $::tapsAbove {if {$t < $r} {set t} else continue}]]
    return [expr {$::row0 + ($r + $taps) * $::pitch}]
}
set wellTop [expr {[rowY [expr {$rows + 1}]] + 1.3}]

proc stackX {c} {
    return [expr {$::arrayLeft + $::finger + $::gap + $c * (4 * $::finger + $::gap)}]
}
set arrayRight [expr {[stackX $columns] + $finger}]
set wellLeft [expr {$arrayLeft - 0.8}]
set wellRight [expr {$arrayRight + 0.8}]

# bus slots inside each finger of a stack: n1, n2 and n3 of group g in fingers 0 to 2, the
# group's output in finger 3. The steering outputs are spaced at the switch pitch, because
# those of the middle column run on down to their switches.
set groups {unit0 unit1 unit2 unit3 unit4 unit5 unit6 reference copy}
set switchPitch 2.3
proc innerX {c f g} {
    return [expr {[stackX $c] + $f * $::finger + 2.5 + $g}]
}
proc outX {c g} {
    set s3 [expr {[stackX $c] + 3 * $::finger}]
    switch -- [lindex $::groups $g] {
        reference {return [expr {$s3 + 1.0}]}
        copy {return [expr {$s3 + 1.8}]}
        default {return [expr {$s3 + 3.3 + $g * $::switchPitch}]}
    }
}
proc vddX {c} {return [expr {[stackX $c] + 1.5}]}
proc gateX {c} {return [expr {[stackX $c] + $::finger + 1.5}]}

# common-centroid plan: the centre stack is bit 0, and every other group takes pairs of
# stacks mirrored through the centre. The pairs are dealt out by weight in raster order
# over the lower half, so each group is spread evenly over the rows and the columns.
set weights {unit6 32 reference 32 unit5 16 unit4 8 copy 8 unit3 4 unit2 2 unit1 1}
set total 0
foreach {name weight} $weights {
    set credit($name) 0
    incr total $weight
}
set centre [expr {$rows / 2}]
set half {}
for {set a 0} {$a < $centre} {incr a} {
    for {set c 0} {$c < $columns} {incr c} {lappend half [list $a $c]}
}
for {set c 0} {$c < $columns / 2} {incr c} {lappend half [list $centre $c]}
set plan([list $centre [expr {$columns / 2}]]) unit0
foreach cell $half {
    set best {}
    foreach {name weight} $weights {
        incr credit($name) $weight
        if {$best eq {} || $credit($name) > $credit($best)} {set best $name}
    }
    incr credit($best) -$total
    lassign $cell a c
    set plan($cell) $best
    set plan([list [expr {$rows - 1 - $a}] [expr {$columns - 1 - $c}]]) $best
}

# unit array: dummy rows below and above, a dummy finger at each end of every row
for {set r 0} {$r <= $rows + 1} {incr r} {
    set y [rowY $r]
    place finger $arrayLeft $y
    for {set c 0} {$c < $columns} {incr c} {place unit [stackX $c] $y}
    place finger [stackX $columns] $y
}
set gateOffset 0.53

# dummies: every strip and gate on vdd, through metal1 to the well ring
proc dummyFinger {x y} {
    vwire m1 [expr {$x + $::finger / 2}] $y [expr {$y + $::gateOffset}] 0.3
}
foreach r [list 0 [expr {$rows + 1}]] {
    set y [rowY $r]
    hwire m1 $y $wellLeft $wellRight 0.26
    hwire m1 [expr {$y + $gateOffset}] [expr {$arrayLeft + 0.165}] [expr {$arrayRight - 0.165}] 0.23
    for {set c 0} {$c < $columns} {incr c} {dummyFinger [stackX $c] $y}
}
for {set r 0} {$r <= $rows + 1} {incr r} {
    set y [rowY $r]
    hwire m1 $y $wellLeft [expr {$arrayLeft + $finger}] 0.26
    hwire m1 $y [stackX $columns] $wellRight 0.26
    dummyFinger $arrayLeft $y
    dummyFinger [stackX $columns] $y
}

# unit stacks: each strip to its group's bus, gates on one line per row
for {set a 0} {$a < $rows} {incr a} {
    set y [rowY [expr {$a + 1}]]
    for {set c 0} {$c < $columns} {incr c} {
        set g [lsearch $groups $plan([list $a $c])]
        set x [stackX $c]
        stub $x $y [vddX $c]
        for {set f 0} {$f < 3} {incr f} {
            stub [expr {$x + ($f + 1) * $finger}] $y [innerX $c $f $g]
        }
        stub [expr {$x + 4 * $finger}] $y [outX $c $g]
        lappend stacks($c,$g) $y
        via1 [gateX $c] [expr {$y + $gateOffset}] h
    }
    hwire m1 [expr {$y + $gateOffset}] [expr {[stackX 0] + 0.165}] [expr {[stackX [expr {$columns - 1}]] + 4 * $finger - 0.165}] 0.23
}

# vdd and gate buses over every row, vdd on to the top of the well ring
set first [rowY 1]
set last [rowY $rows]
for {set c 0} {$c < $columns} {incr c} {
    vwire m2 [vddX $c] $first $wellTop
    via1 [vddX $c] $wellTop
    vwire m2 [gateX $c] $first [expr {$last + $gateOffset}]
}

# group buses: each spans only the rows of its own stacks in that column, and the columns are
# joined on metal3, one row each. The steering outputs and the reference group's also run down
# from the middle column to their switches and to the sink, so that column always takes part.
# The spare copy group has its outputs joined to the vdd buses.
set middle [expr {$columns / 2}]
set joins {}
for {set g 0} {$g < [llength $groups]} {incr g} {
    set name [lindex $groups $g]
    foreach f {0 1 2 3} {
        set net {}
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$f < 3 ? [innerX $c $f $g] : [outX $c $g]}]
            set ys [expr {[info exists stacks($c,$g)] ? $stacks($c,$g) : {}}]
            if {$f == 3 && $c == $middle && $name ne "copy"} {lappend ys $first}
            if {$ys ne {}} {lappend net $x $ys}
        }
        if {$f == 3 && $name eq "copy"} {
            for {set c 0} {$c < $columns} {incr c} {lappend net [vddX $c] $first}
        }
        lappend joins $net
    }
}

# gate buses, the reference port
set gates {}
for {set c 0} {$c < $columns} {incr c} {lappend gates [gateX $c] $first}
lappend joins $gates

# metal3 join rows about the centre row
set joined [lmap net $joins {expr {[llength $net] > 2 ? $net : [continue]}}]
set r [expr {($rows + 2 - [llength $joined]) / 2}]
foreach net $joins {
    set join {}
    if {[llength $net] > 2} {
        set join [rowY $r]
        set xs [dict keys $net]
        hwire m3 $join [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        if {[dict exists $net [gateX 0]]} {set referenceY $join}
        incr r
    }
    foreach {x ys} $net {
        if {$join ne {}} {
            lappend ys $join
            via2 $x $join
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        if {$y2 > $y1} {vwire m2 $x $y1 $y2}
    }
}

# switches below the middle column, each bit's pair sharing its steering node:
# y, steer, vpark on the strips, code_n and code on the gates
for {set k 0} {$k < 7} {incr k} {
    set xs [outX $middle $k]
    place switch [expr {$xs - 0.64}] $switchRow
    vwire m2 $xs $first $switchRow
    via1 $xs $switchRow
    foreach side {-1 1} {
        set gx [expr {$xs + $side * 0.32}]
        set sx [expr {$xs + $side * 0.85}]
        vwire m1 $gx [expr {$switchRow + $gateOffset}] $jog 0.23
        hwire m1 $jog $gx $sx 0.23
        via1 $sx $jog h
        set j [expr {$side < 0 ? 7 + $k : $k}]
        vwire m2 $sx $jog [codeY $j]
        via2 $sx [codeY $j]
        lappend codeEnd($j) $sx
    }
    via1 [expr {$xs - 0.64}] $switchRow
    vwire m2 [expr {$xs - 0.64}] $switchRow $yLine
    via2 [expr {$xs - 0.64}] $yLine
    via1 [expr {$xs + 0.64}] $switchRow
    vwire m2 [expr {$xs + 0.64}] $switchRow $vparkLine
    via2 [expr {$xs + 0.64}] $vparkLine
}
set yLeft [expr {[outX $middle 0] - 0.64}]
set yRight [expr {[outX $middle 6] - 0.64}]
hwire m3 $yLine $yLeft $yRight
set vparkRight [expr {[outX $middle 6] + 2.0}]
hwire m3 $vparkLine [expr {[outX $middle 0] + 0.64}] $vparkRight

# code inverters under the first column, far from y
set codeLeft 0.3
for {set k 0} {$k < 7} {incr k} {
    set xi [expr {[stackX 0] + 10.0 + 4.0 * $k}]
    place invertp [expr {$xi - 0.395}] $switchRow
    place invertn [expr {$xi - 0.395}] $inverterN
    # sources to the rings
    vwire m1 [expr {$xi - 0.395}] $switchRow $wellBottom 0.23
    vwire m1 [expr {$xi - 0.395}] $inverterN $pTop 0.23
    # gates to code
    set cx [expr {$xi - 1.0}]
    hwire m1 [expr {$switchRow + $gateOffset}] $cx $xi 0.23
    via1 $cx [expr {$switchRow + $gateOffset}] h
    set nGate [expr {$inverterN - 0.485}]
    hwire m1 $nGate $cx $xi 0.23
    via1 $cx $nGate h
    vwire m2 $cx $nGate [codeY $k]
    via2 $cx [codeY $k]
    # drains to code_n
    set dx [expr {$xi + 0.395}]
    via1 $dx $switchRow
    via1 $dx $inverterN
    vwire m2 $dx $inverterN [codeY [expr {7 + $k}]]
    via2 $dx [codeY [expr {7 + $k}]]
    lappend codeEnd([expr {7 + $k}]) $dx
    lappend codeEnd($k) $codeLeft
}
for {set j 0} {$j < 14} {incr j} {
    hwire m3 [codeY $j] [tcl::mathfunc::min {*}$codeEnd($j)] [tcl::mathfunc::max {*}$codeEnd($j)]
}

# n-taps across the array, joined to the well ring at both ends
proc tapline {y} {
    rect nsubdiff [expr {$::wellLeft - 0.085}] [expr {$y - 0.085}] [expr {$::wellRight + 0.085}] [expr {$y + 0.085}]
    rect nsubdiffcont [expr {$::wellLeft + 0.48}] [expr {$y - 0.085}] [expr {$::wellRight - 0.48}] [expr {$y + 0.085}]
    rect li [expr {$::wellLeft - 0.085}] [expr {$y - 0.085}] [expr {$::wellRight + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$::wellLeft + 0.3}] [expr {$y - 0.085}] [expr {$::wellRight - 0.3}] [expr {$y + 0.085}]
    hwire m1 $y $::wellLeft $::wellRight 0.23
}
tapline [expr {[rowY 0] - $pitch}]
foreach r $tapsAbove {tapline [expr {[rowY $r] + $pitch}]}

# well ring and n-well round the array, the channel, the switches and the inverters' pfets
wellring $wellLeft $wellBottom $wellRight $wellTop
rect nwell [expr {$wellLeft - 0.4}] [expr {$wellBottom - 0.4}] [expr {$wellRight + 0.4}] [expr {$wellTop + 0.4}]

# sink mirror: dummy, sink, two diodes, sink, dummy. The cells' last fingers lie under the
# reference group's bus, which is sink_gate, and under y, so both outputs are short stubs.
set sinkGateBus [outX $middle [lsearch $groups reference]]
set sinkX [expr {$sinkGateBus - 1.0 - 3 * $sinkFinger}]
set sinkRows {dummy sink reference reference sink dummy}
set pRight [expr {$sinkX + 4 * $sinkFinger + 0.8}]
proc sinkY {i} {return [expr {$::sinkRow0 + $i * $::sinkPitch}]}
set sinkGate 0.775
set vssX [expr {$sinkX + 1.5}]
set sinkGateX [expr {$sinkX + $sinkFinger + 1.5}]
foreach {net f slot} {sink 0 2.5 sink_reference 0 3.5 sink 1 2.5 sink_reference 1 3.5 sink 2 2.5 sink_reference 2 3.5} {
    set sinkBus($net,$f) [expr {$sinkX + $f * $sinkFinger + $slot}]
}
set sinkOut(sink) $yLeft
set sinkOut(sink_reference) $sinkGateBus
set sinkRight [expr {$sinkX + 4 * $sinkFinger}]
set i 0
foreach kind $sinkRows {
    set y [sinkY $i]
    place sink $sinkX $y
    if {$kind eq "dummy"} {
        hwire m1 $y $sinkX $pRight 0.26
        hwire m1 [expr {$y + $sinkGate}] [expr {$sinkX + 0.165}] [expr {$sinkRight - 0.165}] 0.23
        for {set f 0} {$f < 4} {incr f} {
            vwire m1 [expr {$sinkX + ($f + 0.5) * $sinkFinger}] $y [expr {$y + $sinkGate}] 0.3
        }
    } else {
        set net [expr {$kind eq "sink" ? "sink" : "sink_reference"}]
        stub $sinkX $y $vssX
        for {set f 0} {$f < 3} {incr f} {
            stub [expr {$sinkX + ($f + 1) * $sinkFinger}] $y $sinkBus($net,$f)
        }
        stub $sinkRight $y $sinkOut($net)
        hwire m1 [expr {$y + $sinkGate}] [expr {$sinkX + 0.165}] [expr {$sinkRight - 0.165}] 0.23
        via1 $sinkGateX [expr {$y + $sinkGate}] h
    }
    incr i
}
set sinkFirst [sinkY 1]
set sinkLast [sinkY 4]
foreach key [array names sinkBus] {vwire m2 $sinkBus($key) $sinkFirst $sinkLast}
vwire m2 $vssX $pBottom $pTop
via1 $vssX $pBottom
via1 $vssX $pTop
vwire m2 $sinkGateX $sinkFirst [expr {$sinkLast + $sinkGate}]

# sink_gate down from the array to the diodes and across to the gates, y down to the sinks
vwire m2 $sinkGateBus [sinkY 2] $first
vwire m2 $yLeft $sinkFirst $yLine
set sinkJoin [expr {[sinkY 3] - 0.5}]
hwire m3 $sinkJoin $sinkGateX $sinkGateBus
via2 $sinkGateX $sinkJoin
via2 $sinkGateBus $sinkJoin

ring $wellLeft $pBottom $pRight $pTop

# ports, in the schematic's order
set ports [list \
    vdd m1 [expr {$wellLeft + 1.0}] $wellTop \
    vss m1 [expr {$wellLeft + 1.0}] $pBottom \
    reference m3 [expr {[gateX 0] + 0.5}] $referenceY \
    y m3 [expr {$yLeft + 0.5}] $yLine \
    vpark m3 [expr {$vparkRight - 0.3}] $vparkLine]
for {set k 0} {$k < 7} {incr k} {
    lappend ports code$k m3 [expr {$codeLeft + 0.3}] [codeY $k]
}
label_ports $ports

gds write chancopier_trim.gds
quit -noprompt
