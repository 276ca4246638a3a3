# chancopier_steer layout, run by Magic from the project root

source layout/paint.tcl

set out [file normalize build/layout]
file mkdir $out
cd $out

# Kit device with no guard ring, its diffusion centred on x and its top edge at top. The
# generator leaves out the gate contacts on one side (topc 0 or botc 0), so the bounding box
# is not centred on the channel and is read back from the placed cell.
proc place {name type x top args} {
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] {guard 0} $args]
    set pfet [string match pfet* $type]
    set w [dict get $params w]
    set alternate [expr {[dict get $params nf] > 1 && [dict get $params l] < 0.26}]
    if {[dict get $params botc] || $alternate} {
        set below [expr {$pfet ? 0.5 : 0.44}]
    } else {
        set below [expr {$pfet ? 0.31 : 0.13}]
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {$x - ($x2 - $x1) / 2.0}]um
    move n [expr {$top - $w - $below}]um
    select clear
    set ::dev($name) [dict create x $x y [expr {$top - $w / 2.0}] hx [expr {($x2 - $x1) / 2.0}] \
        w $w l [dict get $params l] nf [dict get $params nf] type $type]
}

# devices in a row, each a gap of diffusion after the last
proc placeRow {top list} {
    set x $::x
    foreach line [split [string trim $list] \n] {
        set args [lassign $line name type gap w l nf]
        set width [expr {$nf > 1 && $l < 0.26 ? $nf * 0.48 + 0.29 : $nf * ($l + 0.29) + 0.29}]
        set x [expr {$x + $gap}]
        place $name $type [expr {$x + $width / 2.0}] $top w $w l $l nf $nf {*}$args
        set ::diffLeft($name) $x
        set x [expr {$x + $width}]
        set ::diffRight($name) $x
    }
    set ::x $x
}

proc diffBottom {name} {
    return [expr {[param $name y] - [param $name w] / 2.0}]
}

# n-well tap strip on vdd from x1 to x2
proc ntap {x1 x2 y} {
    rect nsubdiff $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect nsubdiffcont [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 - 0.03}] [expr {$y - 0.115}] [expr {$x2 + 0.03}] [expr {$y + 0.115}]
}

# metal2 from a via1 at (x, y) to a via2 on the metal3 line at to
proc riser {net x y to {w 0.18}} {
    lappend ::ends($net) $x
    via1 $x $y
    vwire m2 $x $y $to $w
    via2 $x $to
}

# gate contact on metal1 moved aside by dx, clear of the strip beside it
proc gatePad {name side dx} {
    set gx [gate $name 0]
    set py [padY $name $side]
    hwire m1 $py $gx [expr {$gx + $dx}] 0.23
    via1 [expr {$gx + $dx}] $py h
    return [expr {$gx + $dx}]
}

drc off
cellname create chancopier_steer
load chancopier_steer
units microns
snap internal

# floorplan: signal tracks over the switch row, control buses under it, inverters at the bottom
set top 12.2
set rowLogic 2.3
set tapLogic 0.75
set tapMain [expr {$top + 0.6}]
set track [dict create]
foreach {net level} {iin 0 dump 0 y 0 pin 1 out 1 vpark 1 vdd 2} {
    dict set track $net [expr {$top + 0.75 + 0.75 * $level}]
}
# in and write run nearest the row: they reach iin and y through their own gates already, and
# this keeps cal, cal_n and clamp further off
set bus [dict create]
foreach {net level} {in 0 write 0 in_n 1 write_n 1 cal_n 2 cal 3 clamp 4} {
    dict set bus $net [expr {6.1 - 0.75 * $level}]
}
proc trackY {net} {return [dict get $::track $net]}
proc busY {net} {return [dict get $::bus $net]}
set spine 0.75
set right 17.9
set ceiling [trackY vdd]

# switch row, each transmission gate's nfet and pfet side by side
set x 1.3
placeRow $top {
    XMclamp nfet_01v8 0 2 1 1 topc 0
    XSpd nfet_01v8_lvt 0.9 5 0.15 1 topc 0
    XSpdp pfet_01v8_lvt 0.8 5 0.35 1 topc 0
    XSinp pfet_01v8_lvt 0.6 5 0.35 2 topc 0
    XSin nfet_01v8_lvt 0.8 5 0.15 2
    XSoutn nfet_01v8_lvt 0.8 4 0.15 1 topc 0
    XSoutp pfet_01v8_lvt 0.8 5 0.35 2 topc 0
    XSparkp pfet_01v8_lvt 0.6 4 0.35 1 topc 0
    XSparkn nfet_01v8_lvt 0.8 2 0.15 1 topc 0
}

# strips up to their tracks
set riseY [expr {$top - 0.25}]
foreach {name nets} {
    XMclamp {vdd pin} XSpd {dump pin} XSpdp {pin dump} XSinp {pin iin pin} XSin {pin iin pin}
    XSoutn {out y} XSoutp {out y out} XSparkp {y vpark} XSparkn {vpark y}
} {
    set i 0
    foreach net $nets {
        riser $net [strip $name $i] $riseY [trackY $net]
        incr i
    }
}

# n-wells of the switch pairs, tapped along the top under the tracks
foreach {first last} {XSpdp XSinp XSoutp XSparkp} {
    set x1 [expr {$diffLeft($first) - 0.4}]
    set x2 [expr {$diffRight($last) + 0.4}]
    rect nwell $x1 [expr {[diffBottom $first] - 0.55}] $x2 [expr {$tapMain + 0.27}]
    ntap [expr {$diffLeft($first) - 0.1}] [expr {$diffRight($last) + 0.1}] $tapMain
    set tapX [expr {$diffRight($last) + 0.31}]
    hwire m1 $tapMain [expr {$diffRight($last) + 0.1}] [expr {$tapX + 0.13}] 0.23
    riser vdd $tapX $tapMain $ceiling
}

# S_in's second gate is contacted on top only: poly under the channel joins it to the first
set sinBottom [diffBottom XSin]
rect poly [expr {[gate XSin 0] - 0.075}] [expr {$sinBottom - 0.28}] [expr {[gate XSin 1] + 0.075}] [expr {$sinBottom - 0.12}]
hwire m1 [padY XSin 1] [expr {[gate XSin 1] - 0.145}] [expr {[gate XSin 1] + 0.3}] 0.23

# switch gates down to the control buses
foreach name {XSinp XSoutp} {
    gatebar $name -1 0 1
}
foreach {name net} {XMclamp clamp XSpd cal XSpdp cal_n XSinp in_n XSin in XSoutn write_n XSoutp write XSparkp write_n XSparkn write} {
    set gx [expr {[param $name nf] > 1 && [string match pfet* [param $name type]] ? [param $name x] : [gate $name 0]}]
    set py [padY $name -1]
    lappend ends($net) $gx
    via1 $gx $py h
    vwire m2 $gx $py [busY $net] 0.3
    via2 $gx [busY $net]
}

# inverters for in_n and cal_n, the clamp's gate switch and its pull-down, each gate and
# drain in a gap between the switch gates above
foreach {name type gx} {
    XMinvinp pfet_01v8 3.1 XMinvp pfet_01v8 6.6 XMinvn nfet_01v8 8.7
    XMinvinn nfet_01v8 10.6 XMclampoff nfet_01v8 12.65 XSclamp nfet_01v8_lvt 14.4
} {
    set w [dict get {XMinvinp 1 XMinvp 1 XMinvn 0.42 XMinvinn 0.42 XMclampoff 0.42 XSclamp 1} $name]
    place $name $type $gx $rowLogic w $w l 0.15 nf 1 botc 0
}
foreach {name dx gateNet drainStrip drainNet} {
    XMinvinp -0.4 in 1 in_n XMinvp 0.4 cal 0 cal_n XMinvn -0.4 cal 1 cal_n
    XMinvinn -0.4 in 1 in_n XMclampoff -0.4 cal_n 1 clamp XSclamp 0.4 cal 0 clamp
} {
    set px [gatePad $name 1 $dx]
    lappend ends($gateNet) $px
    vwire m2 $px [padY $name 1] [busY $gateNet] 0.3
    via2 $px [busY $gateNet]
    riser $drainNet [strip $name $drainStrip] [param $name y] [busY $drainNet]
}

# sources: the pfets to the tap strip below them, the nfets to the ring
foreach {name i} {XMinvinp 0 XMinvp 1} {
    vwire m1 [strip $name $i] $tapLogic [param $name y] 0.23
}
foreach name {XMinvn XMinvinn XMclampoff} {
    vwire m1 [strip $name 0] 0 [param $name y] 0.23
}
set logicWell [expr {[param XMinvp x] + 0.365 + 0.45}]
rect nwell 0.42 [expr {$tapLogic - 0.27}] $logicWell [expr {$rowLogic + 0.7}]
ntap 0.6 [expr {$logicWell - 0.2}] $tapLogic

# vbn comes in on a stub beside S_clamp
set vbnY [param XSclamp y]
set vbnX [expr {[strip XSclamp 1] + 0.9}]
via1 [strip XSclamp 1] $vbnY
hwire m2 $vbnY [strip XSclamp 1] $vbnX 0.3

# vdd spine down the left edge to the inverters' tap
via1 $spine $tapLogic
vwire m2 $spine $tapLogic $ceiling 0.3
via2 $spine $ceiling
lappend ends(vdd) $spine

# tracks and buses, each just past its last via
foreach net [array names ends] {
    set x1 [expr {[tcl::mathfunc::min {*}$ends($net)] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$ends($net)] + 0.25}]
    set span($net) [list $x1 $x2]
    if {[dict exists $track $net]} {
        hwire m3 [trackY $net] $x1 $x2 0.4
    } else {
        hwire m3 [busY $net] $x1 $x2 0.4
    }
}

ring 0 0 $right $ceiling

# ports, in the schematic's order
proc labelAt {net} {
    set y [expr {[dict exists $::track $net] ? [trackY $net] : [busY $net]}]
    return [list [expr {[lindex $::span($net) 0] + 0.1}] $y]
}
set ports [list vdd m3 {*}[labelAt vdd] vss m1 0 0 pin m3 {*}[labelAt pin] iin m3 {*}[labelAt iin] \
    y m3 {*}[labelAt y] out m3 {*}[labelAt out] vpark m3 {*}[labelAt vpark] dump m3 {*}[labelAt dump] \
    vbn m2 [expr {$vbnX - 0.1}] $vbnY in m3 {*}[labelAt in] write m3 {*}[labelAt write] \
    write_n m3 {*}[labelAt write_n] cal m3 {*}[labelAt cal]]
label_ports $ports

gds write chancopier_steer.gds
quit -noprompt
