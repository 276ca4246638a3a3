# chancopier_core layout, run by Magic from the project root (make build)

source layout/paint.tcl

set out [file normalize build/layout]
file mkdir $out
cd $out

# metal3 from a via2 at (x, y) down or up to the channel track of a net
proc drop {x y net} {
    lappend ::ends($net) $x
    set top [dict get $::track $net]
    via2 $x $y
    vwire m3 $x $y $top
    via2 $x $top
}

drc off
cellname create chancopier_core
load chancopier_core
units microns
snap internal

# floorplan
set row2 6.2
set row1 [expr {$row2 + 13.0}]
set channel [expr {$row2 + 4.3}]
set track {}
foreach net {iin dump d ib vbn vdd sample_n sample} {
    dict set track $net $channel
    set channel [expr {$channel + 0.6}]
}
# nets far apart along x share a track
foreach {net same} {rs iin r iin k dump y dump} {
    dict set track $net [dict get $track $same]
}
proc trackY {net} {return [dict get $::track $net]}

set vssLine [expr {$row1 - 3.9}]
set write 1.3
set write_n 2.1

# row 1: dump replica beside the memory transistor
device XTdump nfet_01v8 4.06 $row1 w 5 l 2 nf 2
device XTmem nfet_01v8 9.78 $row1 w 5 l 2 nf 2

foreach name {XTdump XTmem} {
    tie $name 0 $row1
    tie $name 2 $row1
    gatebar $name 1 0 1
}
# dump replica is a diode
vwire m1 [strip XTdump 1] [expr {$row1 + 2.4}] [padY XTdump 1] 0.23
stack [strip XTdump 1] [expr {$row1 - 1.5}]
stack [strip XTmem 1] [expr {$row1 - 1.5}]
via1 [strip XTmem 1] $row1

# sample switch and its half-size dummy share the diffusion on G
set sx [expr {[ringX XTmem 1] + 0.5 + 0.6}]
rect ndiff $sx [expr {$row1 - 0.5}] [expr {$sx + 0.71}] [expr {$row1 + 0.5}]
rect ndiff [expr {$sx + 0.71}] [expr {$row1 - 0.25}] [expr {$sx + 1.275}] [expr {$row1 + 0.25}]
rect poly [expr {$sx + 0.29}] [expr {$row1 - 0.95}] [expr {$sx + 0.44}] [expr {$row1 + 0.63}]
rect poly [expr {$sx + 0.835}] [expr {$row1 - 0.95}] [expr {$sx + 0.985}] [expr {$row1 + 0.38}]
rect nfetlvt [expr {$sx + 0.29}] [expr {$row1 - 0.5}] [expr {$sx + 0.44}] [expr {$row1 + 0.5}]
rect nfetlvt [expr {$sx + 0.835}] [expr {$row1 - 0.25}] [expr {$sx + 0.985}] [expr {$row1 + 0.25}]
foreach {x h} {0.145 0.44 0.585 0.44 1.13 0.19} {
    set cx [expr {$sx + $x}]
    rect ndiffc [expr {$cx - 0.085}] [expr {$row1 - $h}] [expr {$cx + 0.085}] [expr {$row1 + $h}]
    rect li [expr {$cx - 0.085}] [expr {$row1 - $h - 0.08}] [expr {$cx + 0.085}] [expr {$row1 + $h + 0.08}]
    rect mcon [expr {$cx - 0.085}] [expr {$row1 - $h}] [expr {$cx + 0.085}] [expr {$row1 + $h}]
    rect m1 [expr {$cx - 0.115}] [expr {$row1 - $h - 0.06}] [expr {$cx + 0.115}] [expr {$row1 + $h + 0.06}]
}
foreach x {0.365 0.91} {
    set cx [expr {$sx + $x}]
    set cy [expr {$row1 - 1.1}]
    rect poly [expr {$cx - 0.165}] [expr {$cy - 0.165}] [expr {$cx + 0.165}] [expr {$cy + 0.165}]
    square polycont $cx $cy 0.17
    rect li [expr {$cx - 0.165}] [expr {$cy - 0.085}] [expr {$cx + 0.165}] [expr {$cy + 0.085}]
    square mcon $cx $cy 0.17
    rect m1 [expr {$cx - 0.145}] [expr {$cy - 0.115}] [expr {$cx + 0.145}] [expr {$cy + 0.115}]
}
# both G strips up to one via stack
set gSampleX [expr {$sx + 1.13}]
set gSampleY [expr {$row1 + 0.85}]
rect m1 [expr {$sx + 0.47}] [expr {$row1 + 0.5}] [expr {$sx + 1.245}] [expr {$row1 + 0.73}]
rect m1 [expr {$sx + 1.015}] [expr {$row1 + 0.2}] [expr {$sx + 1.245}] [expr {$gSampleY + 0.1}]
ring [expr {$sx - 0.6}] [expr {$row1 - 1.8}] [expr {$sx + 1.85}] [expr {$row1 + 1.4}]
set sampleX [expr {$sx + 0.365}]
set sample_nX [expr {$sx + 0.91}]
via1 $sampleX [expr {$row1 - 1.1}] h
via1 $sample_nX [expr {$row1 - 1.1}] h
vwire m2 $sampleX [expr {$row1 - 1.1}] [trackY sample]
vwire m2 $sample_nX [expr {$row1 - 1.1}] [trackY sample_n]

# D from the memory transistor to the sample switch
via1 [expr {$sx + 0.145}] $row1
hwire m2 $row1 [strip XTmem 1] [expr {$sx + 0.145}]

# amplifier pair, common centroid: Mn Mp Mp Mn
set x [expr {$sx + 1.85 + 0.5}]
foreach name {XMn0 XMp0 XMp1 XMn1} {
    device $name nfet_01v8_lvt [expr {$x + 1.715}] $row1 w 4 l 2 nf 1
    set x [expr {$x + 3.43}]
}
set aTrack [expr {$row1 + 0.7}]
set mTrack $row1
set tailTrack [expr {$row1 - 0.7}]

# loads, in the same order
set x [expr {$x + 1.2}]
foreach name {XMl20 XMl10 XMl11 XMl21} {
    device $name pfet_01v8_lvt [expr {$x + 1.715}] $row1 w 2 l 2 nf 1
    set x [expr {$x + 3.43}]
}
device XMt nfet_01v8 [expr {$x + 1.2 + 1.715}] $row1 w 2 l 2 nf 1
# Mc is thick-oxide and native, kept 1.6 um clear of the thin-oxide rings
device XMc nfet_03v3_nvt [expr {[ringX XMt 1] + 1.6 + 1.46}] $row1 w 5 l 0.5 nf 2

# amplifier nets: A, M and the tail on metal2 through the pair and the loads
foreach {name strips} {XMn0 {0} XMn1 {1} XMl20 {0} XMl21 {1}} {
    foreach i $strips {via1 [strip $name $i] $aTrack}
}
foreach {name i} {XMp0 1 XMp1 0 XMl10 1 XMl11 0} {
    via1 [strip $name $i] $mTrack
}
foreach {name i} {XMn0 1 XMp0 0 XMp1 1 XMn1 0 XMt 0} {
    via1 [strip $name $i] $tailTrack
}
hwire m2 $aTrack [strip XMn0 0] [gate XMc 0]
hwire m2 $mTrack [strip XMp0 1] [strip XMl11 0]
hwire m2 $tailTrack [strip XMn0 1] [strip XMt 0]

# loads: sources to the n-well ring, gates on M, Ml1 as a diode
foreach {name i} {XMl20 1 XMl10 0 XMl11 1 XMl21 0} {
    tie $name $i $row1
}
foreach name {XMl20 XMl10 XMl11 XMl21} {
    via1 [param $name x] [padY $name 1] h
}
hwire m2 [padY XMl20 1] [param XMl20 x] [param XMl21 x]
foreach {name i side} {XMl10 1 1 XMl11 0 -1} {
    set edge [expr {[strip $name $i] + $side * 0.115}]
    set pad [expr {[param $name x] + $side * 0.97}]
    rect m1 [expr {min($edge, $pad)}] [expr {$row1 + 0.9}] [expr {max($edge, $pad)}] [expr {[padY $name 1] + 0.115}]
}

# tail source to ground
tie XMt 1 $row1

# cascode: gate on A, source R on the outer strips, drain Y in the middle
gatebar XMc 1 0 1
via1 [gate XMc 0] [padY XMc 1] h
vwire m2 [gate XMc 0] $aTrack [padY XMc 1]
set rBar [expr {$row1 - 1.2}]
bar XMc $rBar {0 2} [expr {[strip XMc 0] - 0.45}]

# row 1 to the channel
drop [strip XTdump 1] [expr {$row1 - 1.5}] dump
drop [strip XTmem 1] [expr {$row1 - 1.5}] d
foreach name {XMn0 XMn1} {
    via1 [param $name x] [padY $name -1] h
    drop [param $name x] [padY $name -1] k
}
set vbnX [expr {[param XMt x] - 0.7}]
via1 $vbnX [padY XMt -1] h
drop $vbnX [padY XMt -1] vbn
drop [expr {[strip XMc 0] - 0.3}] $rBar r
stack [strip XMc 1] [expr {$row1 - 2.0}]
drop [strip XMc 1] [expr {$row1 - 2.0}] y
set vddStackY [expr {[ringY XMl21 -1] + 0.3}]
stack [ringX XMl21 1] $vddStackY
drop [ringX XMl21 1] $vddStackY vdd

# row 1 rings to the ground line below them
hwire m1 $vssLine 0 [expr {[ringX XMc 1] + 1.0}] 0.3
foreach {name side} {XTdump -1 XTdump 1 XTmem 1 XMn0 -1 XMp0 1 XMn1 1 XMt -1 XMc -1} {
    vwire m1 [ringX $name $side] [expr {[ringY $name -1] + 0.3}] $vssLine 0.23
}
vwire m1 [expr {$sx + 0.6}] [expr {$row1 - 1.5}] $vssLine 0.3

# row 2: switches, gates down to the control pair
set x 1.2
proc placeRow2 {name type hx gap args} {
    set x [expr {$::x + $gap + $hx}]
    device $name $type $x $::row2 {*}$args
    set ::x [expr {$x + $hx}]
}
placeRow2 XMclamp nfet_01v8 1.215 0 w 4 l 1 nf 1
placeRow2 XSdump nfet_01v8_lvt 1.05 0.8 w 5 l 0.15 nf 2
placeRow2 XSdumpp pfet_01v8_lvt 1.21 0.8 w 5 l 0.35 nf 2
placeRow2 XSwrp pfet_01v8_lvt 1.21 0 w 5 l 0.35 nf 2
placeRow2 XSwr nfet_01v8_lvt 1.05 0.8 w 5 l 0.15 nf 2
placeRow2 XSbd nfet_01v8_lvt 1.05 0.8 w 5 l 0.15 nf 2
placeRow2 XSrd nfet_01v8_lvt 1.53 0.8 w 4 l 0.15 nf 4
placeRow2 XSkD nfet_01v8_lvt 0.79 0.8 w 2 l 0.15 nf 1
placeRow2 XSkR nfet_01v8_lvt 0.79 0.8 w 2 l 0.15 nf 1
set x 43.4
placeRow2 XSidle nfet_01v8_lvt 0.79 0.8 w 1 l 0.15 nf 1
placeRow2 XSby pfet_01v8_lvt 1.85 1.6 w 5 l 0.35 nf 4

set lowBar [expr {$row2 - 1.0}]
set highBar [expr {$row2 + 1.0}]

# clamp: drain vdd, source iin, gate vbn
via1 [strip XMclamp 0] $highBar
hwire m2 $highBar [strip XMclamp 0] [expr {[strip XMclamp 0] - 0.45}] 0.37
drop [expr {[strip XMclamp 0] - 0.45}] $highBar vdd
via1 [strip XMclamp 1] $lowBar
hwire m2 $lowBar [strip XMclamp 1] [expr {[strip XMclamp 1] + 0.3}] 0.37
drop [expr {[strip XMclamp 1] + 0.3}] $lowBar iin
via1 [param XMclamp x] [padY XMclamp 1] h
drop [param XMclamp x] [padY XMclamp 1] vbn

# two-finger switches: sources on a bar, drain in the middle
foreach {name src drn side} {XSdump dump iin 1 XSdumpp dump iin -1 XSwrp d iin -1 XSwr d iin 1 XSbd d ib -1} {
    set end [expr {$side > 0 ? 2 : 0}]
    bar $name $lowBar {0 2} [expr {[strip $name 0] - ($side < 0 ? 0.45 : 0)}] [expr {[strip $name 2] + ($side > 0 ? 0.45 : 0)}]
    drop [expr {[strip $name $end] + $side * 0.3}] $lowBar $src
    stack [strip $name 1] $highBar
    drop [strip $name 1] $highBar $drn
}
foreach name {XSdump XSwr XSbd} {
    polybar $name
}
foreach name {XSdumpp XSwrp} {
    gatebar $name -1 0 1
}

# read switch: rs on the even strips, D on the odd ones
bar XSrd $lowBar {0 2 4} [expr {[strip XSrd 0] - 0.45}]
drop [expr {[strip XSrd 0] - 0.3}] $lowBar rs
bar XSrd $highBar {1 3}
drop [strip XSrd 1] $highBar d
polybar XSrd

# I_B steering to Y: ib on the even strips, Y on the odd strips and the n-well
bar XSby $lowBar {0 2 4} [expr {[strip XSby 0] - 0.45}]
drop [expr {[strip XSby 0] - 0.3}] $lowBar ib
bar XSby $highBar {1 3} {} [ringX XSby 1]
via1 [ringX XSby 1] $highBar
drop [strip XSby 1] $highBar y
gatebar XSby -1 0 3

# single-finger switches
foreach {name leftNet rightNet} {XSkD d k XSkR rs k XSidle r iidle} {
    set xl [strip $name 0]
    set xr [strip $name 1]
    via1 $xl $row2
    via1 $xr $row2
    hwire m2 $row2 $xl [expr {$xl - 0.5}] 0.37
    hwire m2 $row2 $xr [expr {$xr + 0.5}] 0.37
    if {$rightNet ne "iidle"} {
        drop [expr {$xr + 0.5}] $row2 $rightNet
    }
    drop [expr {$xl - 0.5}] $row2 $leftNet
}
set iidleX [expr {[strip XSidle 1] + 0.5}]

# n-well of the vdd switches
set vddStackY [expr {[ringY XSwrp 1] - 0.3}]
stack [ringX XSwrp 1] $vddStackY
drop [ringX XSwrp 1] $vddStackY vdd

# gate contacts left floating on metal1, widened to the minimum area
foreach {name side gates} {XSdump 1 {1} XSwr 1 {1} XSbd 1 {1} XSrd 1 {1 3} XSrd -1 {2} XSkD 1 {0} XSkR 1 {0} XSidle 1 {0}} {
    foreach j $gates {hwire m1 [padY $name $side] [expr {[gate $name $j] - 0.215}] [expr {[gate $name $j] + 0.215}] 0.23}
}
foreach name {XSdumpp XSwrp} {gatebar $name 1 0 1}
gatebar XSby 1 0 3

# gates to the control pair
foreach {name net} {XSdump write_n XSdumpp write XSwrp write_n XSwr write XSbd write XSrd write_n XSkD write_n XSkR write XSidle write XSby write} {
    set gx [gate $name 0]
    via1 $gx [padY $name -1] h
    vwire m2 $gx [padY $name -1] [set $net]
    via2 $gx [set $net]
}
set busEnd [expr {[param XSby x] + 0.5}]
hwire m3 $write 0.6 $busEnd 0.4
hwire m3 $write_n 0.6 [expr {[param XSkD x] + 0.5}] 0.4

# row 2 rings to the outer ring
foreach name {XMclamp XSdump XSwr XSbd XSrd XSkD XSkR XSidle} {
    vwire m1 [ringX $name -1] [expr {[ringY $name -1] + 0.3}] 0 0.23
}

# channel tracks, each just past its first and last drop, with room for a label
foreach net [array names ends] {
    set trackX($net) [list [expr {[tcl::mathfunc::min {*}$ends($net)] - 0.6}] [expr {[tcl::mathfunc::max {*}$ends($net)] + 0.6}]]
    hwire m2 [trackY $net] {*}$trackX($net)
}
hwire m2 [trackY sample] 0.6 $sampleX
hwire m2 [trackY sample_n] 0.6 $sample_nX

# C_mem: top plate G on metal4, bottom plate vss on metal3, which also shields G
set capBottom [expr {$row1 + 5.4}]
set cmemLeft 1.5
set cmemRight 29.5
set top [expr {$capBottom + 29.2}]
set right [expr {[ringX XMc 1] + 1.3}]
rect mimcap $cmemLeft $capBottom $cmemRight [expr {$capBottom + 28}]
rect m4 [expr {$cmemLeft + 0.195}] [expr {$capBottom + 0.195}] [expr {$cmemRight - 0.195}] [expr {$capBottom + 27.805}]
rect mimcc [expr {$cmemLeft + 0.2}] [expr {$capBottom + 0.2}] [expr {$cmemRight - 0.2}] [expr {$capBottom + 27.8}]
rect m3 [expr {$cmemLeft - 0.2}] [expr {$row1 + 3.45}] [expr {$cmemRight + 0.2}] [expr {$top + 0.15}]

# C_A on A
set caLeft 33.5
rect mimcap $caLeft $capBottom [expr {$caLeft + 20}] [expr {$capBottom + 20}]
rect mimcc [expr {$caLeft + 0.2}] [expr {$capBottom + 0.2}] [expr {$caLeft + 19.8}] [expr {$capBottom + 19.8}]
rect m4 [expr {$caLeft + 0.195}] [expr {$capBottom + 0.195}] [expr {$caLeft + 19.805}] [expr {$capBottom + 19.805}]
rect m3 [expr {$caLeft - 0.2}] [expr {$capBottom - 0.2}] [expr {$caLeft + 20.2}] [expr {$top + 0.15}]
set aStackX [gate XMc 1]
stack $aStackX [padY XMc 1] h
via3 $aStackX [padY XMc 1]
square m3 $aStackX [padY XMc 1] 0.5
rect m4 [expr {$aStackX - 0.3}] [padY XMc 1] [expr {$aStackX + 0.3}] [expr {$capBottom + 1.0}]

# G: the plate's metal4 comes down over the shield to T_mem, the sample switch and Mp
set gdrops [list [list [gate XTmem 0] [padY XTmem 1]] [list $gSampleX $gSampleY] \
    [list [param XMp0 x] [padY XMp0 1]] [list [param XMp1 x] [padY XMp1 1]]]
foreach {name} {XMp0 XMp1} {via1 [param $name x] [padY $name 1] h}
via1 [gate XTmem 0] [padY XTmem 1] h
via1 $gSampleX $gSampleY
set gBand [expr {$row1 + 3.8}]
foreach drop $gdrops {
    lassign $drop gx gy
    via2 $gx $gy
    square m3 $gx $gy 0.5
    via3 $gx $gy
    rect m4 [expr {$gx - 0.25}] $gy [expr {$gx + 0.25}] [expr {$gBand + 0.5}]
}
rect m4 [expr {[gate XTmem 0] - 0.25}] $gBand [expr {[param XMp1 x] + 0.25}] [expr {$capBottom + 1.0}]

# outer guard ring on vss, with the capacitor plates tied to its top side
ring 0 0 $right $top
for {set x 2.0} {$x < $cmemRight} {set x [expr {$x + 3.0}]} {stack $x $top h}
for {set x [expr {$caLeft + 0.5}]} {$x < $caLeft + 20} {set x [expr {$x + 3.0}]} {stack $x $top h}

# ports, in the schematic's order
set ports [list \
    vdd m2 [expr {[lindex $trackX(vdd) 0] + 0.15}] [trackY vdd] \
    vss m1 0 0 \
    iin m2 [expr {[lindex $trackX(iin) 0] + 0.15}] [trackY iin] \
    ib m2 [expr {[lindex $trackX(ib) 1] - 0.15}] [trackY ib] \
    dump m2 [expr {[lindex $trackX(dump) 0] + 0.15}] [trackY dump] \
    y m2 [expr {[lindex $trackX(y) 1] - 0.15}] [trackY y] \
    iidle m2 $iidleX $row2 \
    vbn m2 [expr {[lindex $trackX(vbn) 0] + 0.15}] [trackY vbn] \
    sample m2 0.9 [trackY sample] \
    sample_n m2 0.9 [trackY sample_n] \
    write m3 0.9 $write \
    write_n m3 0.9 $write_n \
    r m2 [expr {[lindex $trackX(r) 1] - 0.15}] [trackY r] \
    rs m2 [expr {[lindex $trackX(rs) 0] + 0.15}] [trackY rs]]
label_ports $ports

gds write chancopier_core.gds
quit -noprompt
