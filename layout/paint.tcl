# painting and kit-device helpers shared by the layout scripts, in um

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {h 0.3}} {
    set d [expr {$h / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $d}] [expr {max($x1, $x2)}] [expr {$y + $d}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set d [expr {$w / 2.0}]
    rect $layer [expr {$x - $d}] [expr {min($y1, $y2)}] [expr {$x + $d}] [expr {max($y1, $y2)}]
}

proc square {layer x y size} {
    set d [expr {$size / 2.0}]
    rect $layer [expr {$x - $d}] [expr {$y - $d}] [expr {$x + $d}] [expr {$y + $d}]
}

# the metal pads reach further along dir (v or h), for the rule on two opposite sides
proc via1 {x y {dir v}} {
    if {$dir eq "v"} {
        set dx 0.13
        set dy 0.16
    } else {
        set dx 0.16
        set dy 0.13
    }
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square m2 $x $y 0.37
    square m3 $x $y 0.37
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.38
    square m4 $x $y 0.38
    square via3 $x $y 0.32
}

# metal1 up to metal3
proc stack {x y {dir v}} {
    via1 $x $y $dir
    via2 $x $y
}

# substrate tap ring on the centre lines x1 x2 y1 y2, with metal1 all round
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect psubdiff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect psubdiffcont [expr {$a + 0.48}] [expr {$b - 0.085}] [expr {$c - 0.48}] [expr {$d + 0.085}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psubdiff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect psubdiffcont [expr {$a - 0.085}] [expr {$b + 0.4}] [expr {$c + 0.085}] [expr {$d - 0.4}]
        rect li [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
    }
}

# kit generator device centred on (x, y), inside its own guard ring
proc device {name type x y args} {
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        {viagl 100 viagr 100} $args]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    select cell $name
    move e [expr {$x - ($x2 - $x1) / 2.0}]um
    move n [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
    set ::dev($name) [dict create x $x y $y hx [expr {($x2 - $x1) / 2.0}] hy [expr {($y2 - $y1) / 2.0}] \
        w [dict get $params w] l [dict get $params l] nf [dict get $params nf] type $type]
}

proc param {name key} {
    return [dict get $::dev($name) $key]
}

# x of diffusion strip i, counted from the left
proc strip {name i} {
    set l [param $name l]
    set nf [param $name nf]
    # the generator alternates gate contacts below 0.26 um, which widens the pitch
    set pitch [expr {$nf > 1 && $l < 0.26 ? 0.48 : $l + 0.29}]
    return [expr {[param $name x] + ($i - $nf / 2.0) * $pitch}]
}

proc gate {name j} {
    return [expr {([strip $name $j] + [strip $name [expr {$j + 1}]]) / 2.0}]
}

# y of the gate contacts above (1) or below (-1) the channel
proc padY {name side} {
    set off [expr {[string match pfet* [param $name type]] ? 0.32 : 0.275}]
    return [expr {[param $name y] + $side * ([param $name w] / 2.0 + $off)}]
}

proc ringX {name side} {
    return [expr {[param $name x] + $side * [param $name hx]}]
}

proc ringY {name side} {
    return [expr {[param $name y] + $side * [param $name hy]}]
}

# metal1 bar over the gate contacts on one side, from gate j1 to gate j2
proc gatebar {name side j1 j2} {
    set half [expr {[string match pfet* [param $name type]] ? 0.155 : max(0.145, [param $name l] / 2.0 - 0.02)}]
    hwire m1 [padY $name $side] [expr {[gate $name $j1] - $half}] [expr {[gate $name $j2] + $half}] 0.23
}

# poly bar joining the tops of all gates of a device whose contacts alternate
proc polybar {name} {
    set top [expr {[param $name y] + [param $name w] / 2.0}]
    set last [expr {[param $name nf] - 1}]
    rect poly [expr {[gate $name 0] - 0.075}] [expr {$top + 0.08}] [expr {[gate $name $last] + 0.075}] [expr {$top + 0.23}]
}

# metal1 from strip i to the guard ring on that side
proc tie {name i y} {
    set x [strip $name $i]
    set side [expr {$x < [param $name x] ? -1 : 1}]
    hwire m1 $y $x [ringX $name $side] 0.3
}

# metal2 bar at y over strips, with a via on each
proc bar {name y strips {x1 {}} {x2 {}}} {
    set xs {}
    foreach i $strips {
        lappend xs [strip $name $i]
        via1 [strip $name $i] $y
    }
    if {$x1 eq {}} {set x1 [tcl::mathfunc::min {*}$xs]}
    if {$x2 eq {}} {set x2 [tcl::mathfunc::max {*}$xs]}
    hwire m2 $y $x1 $x2
}

# ports as {name layer x y ...}, labelled and numbered in that order
proc label_ports {ports} {
    set index 1
    foreach {name layer x y} $ports {
        box values ${x}um ${y}um ${x}um ${y}um
        label $name c $layer
        port make $index
        incr index
    }
}
