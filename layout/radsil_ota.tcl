# ----------------------------------------------------------------------------
# radsil_ota.tcl  Magic drawing of the folded-cascode OTA
# ----------------------------------------------------------------------------
# Coordinates are in um, x = 0 on the axis of symmetry and y = 0 on the lowest
# gate track of the input pair. Metal 2 runs along the rows, metal 3 across.

set cell radsil_ota
load $cell -force

# Magic starts with an empty cell, which writeall would try to save.
catch {cellname delete (UNNAMED)}

# ============================================================================
# Drawing helpers
# ============================================================================

proc grid {v} { return [format %.3f [expr {round($v * 200) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]]um [grid [expr {min($y0, $y1)}]]um \
        [grid [expr {max($x0, $x1)}]]um [grid [expr {max($y0, $y1)}]]um
    paint $layer
}

proc cut {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc via1 {x y {w 0.26} {h 0.5}} {
    cut m1 $x $y [expr {$w + 0.06}] [expr {$h + 0.06}]
    cut m2 $x $y [expr {$w + 0.06}] [expr {$h + 0.06}]
    cut via1 $x $y $w $h
}

proc via2 {x y {w 0.8} {h 0.28}} {
    cut m2 $x $y [expr {$w + 0.1}] $h
    cut m3 $x $y [expr {$w + 0.06}] [expr {$h + 0.06}]
    cut via2 $x $y $w $h
}

# horizontal metal 2 track and vertical metal 3 trunk
proc track {y x0 x1 {h 0.8}} {
    rect m2 $x0 [expr {$y - $h / 2.0}] $x1 [expr {$y + $h / 2.0}]
}

proc trunk {x y0 y1 {w 1.2}} {
    rect m3 [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

# ============================================================================
# Devices
# ============================================================================

# Every device gets its own guard ring, with metal 1 on the ring's left and
# right sides only, so that gate wiring can cross the top and bottom sides.
set devices [dict create]

proc mos {name type w l nf cx cy} {
    global devices
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        topc 1 botc 1 guard 1 full_metal 1 viagl 100 viagr 100
    set def [instance list celldef $name]
    lassign [cellname list property $def FIXED_BBOX] x0 y0 x1 y1
    set gx [expr {($x1 - $x0) / 200.0}]
    set gy [expr {($y1 - $y0) / 200.0}]
    set dx [expr {$cx - $gx / 2.0}]
    set dy [expr {$cy - $gy / 2.0}]
    select cell $name
    if {$dx >= 0} {move e [grid $dx]um} else {move w [grid [expr {-$dx}]]um}
    select cell $name
    if {$dy >= 0} {move n [grid $dy]um} else {move s [grid [expr {-$dy}]]um}
    select clear
    set contact [expr {[string match pfet* $type] ? 0.32 : 0.275}]
    dict set devices $name [dict create cx $cx cy $cy w $w l $l nf $nf \
        pitch [expr {$l + 0.29}] gx $gx gy $gy pad [expr {$w / 2.0 + $contact}]]
}

proc get {name key} { global devices; return [dict get $devices $name $key] }

# source or drain column j (0 to nf) and finger i (1 to nf)
proc strip {name j} {
    expr {[get $name cx] + ($j - [get $name nf] / 2.0) * [get $name pitch]}
}

proc finger {name i} {
    expr {[get $name cx] + ($i - ([get $name nf] + 1) / 2.0) * [get $name pitch]}
}

# centre of the gate contact row, side 1 on top and -1 below
proc pad {name side} {
    expr {[get $name cy] + $side * [get $name pad]}
}

proc ring {name side} {
    expr {[get $name cx] + $side * [get $name gx] / 2.0}
}

# The gate track and its vias grow outwards from the contact row only, so
# that they keep their distance to the source and drain columns.
proc gate_track {name side x0 x1} {
    set y [pad $name $side]
    rect m2 $x0 [expr {$y - $side * 0.115}] $x1 [expr {$y + $side * 0.185}]
    return [expr {$y + $side * 0.035}]
}

proc gate_via {name side x {w 1.5}} {
    set y [pad $name $side]
    set y0 [expr {$y - $side * 0.115}]
    set y1 [expr {$y + $side * 0.145}]
    rect m1 [expr {$x - $w / 2.0 - 0.03}] $y0 [expr {$x + $w / 2.0 + 0.03}] $y1
    rect via1 [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

# vias from the columns of one device to the tracks, nets listed by column
proc columns {name nets tracks} {
    set yc [get $name cy]
    set j 0
    foreach net $nets {
        if {[dict exists $tracks $net]} {
            via1 [strip $name $j] [expr {$yc + [dict get $tracks $net]}]
        }
        incr j
    }
}

# track from column j0 of one device to column j1 of another
proc link {y name0 j0 name1 j1} {
    track $y [expr {[strip $name0 $j0] - 0.32}] [expr {[strip $name1 $j1] + 0.32}]
}

proc ring_ties {name y} {
    foreach side {-1 1} { via1 [ring $name $side] $y }
}

# n-well over the rings of several devices, as far out as the generator's own
proc well {args} {
    set xs {}
    set ys {}
    foreach name $args {
        lappend xs [ring $name -1] [ring $name 1]
        set half [expr {[get $name gy] / 2.0}]
        lappend ys [expr {[get $name cy] - $half}] [expr {[get $name cy] + $half}]
    }
    rect nwell [expr {[::tcl::mathfunc::min {*}$xs] - 0.265}] \
        [expr {[::tcl::mathfunc::min {*}$ys] - 0.265}] \
        [expr {[::tcl::mathfunc::max {*}$xs] + 0.265}] \
        [expr {[::tcl::mathfunc::max {*}$ys] + 0.265}]
}

# ============================================================================
# Input pair
# ============================================================================

# Five rows of 42 fingers: a dummy at each end, then finger pairs around a
# shared drain in the order ABBA (A is inp), and BAAB in the next row. Each
# row's own ring gives a tap strip on both sides of it.
set pairnf    42
set pairrows  5
set pairpitch 22.66
set pairx     59.16
set cstrunk   60.5
set gatetrunk {inp {-63.8 62.2} inn {-62.2 63.8}}
set gatetrack {inp -0.4 inn 0.4}
set foldtrunk {fold_n -1.8 fold_p 1.8}

for {set r 0} {$r < $pairrows} {incr r} {
    set name pair$r
    set yc [expr {($r + 0.5) * $pairpitch}]
    mos $name pfet_01v8_lvt 20 2.5 $pairnf 0 $yc
    set even [expr {$r % 2 == 0}]
    set drains [expr {$even ? {fold_n 2.5 fold_p -2.5} : {fold_n -2.5 fold_p 2.5}}]

    # source and drain tracks
    foreach off {-7 7} {
        track [expr {$yc + $off}] [expr {-$cstrunk - 0.5}] [expr {$cstrunk + 0.5}] 1.2
        via2 [expr {-$cstrunk}] [expr {$yc + $off}] 0.7 0.8
        via2 $cstrunk [expr {$yc + $off}] 0.7 0.8
        ring_ties $name [expr {$yc + $off}]
    }
    foreach {net off} $drains {
        track [expr {$yc + $off}] [expr {[strip $name 2] - 0.5}] \
            [expr {[strip $name [expr {$pairnf - 2}]] + 0.5}] 1.2
        via2 [dict get $foldtrunk $net] [expr {$yc + $off}] 1.0 0.8
    }

    for {set j 0} {$j <= $pairnf} {incr j} {
        set x [strip $name $j]
        if {$j % 2 == 1 || $j == 0 || $j == $pairnf} {
            via1 $x [expr {$yc - 7}] 0.26 0.9
            via1 $x [expr {$yc + 7}] 0.26 0.9
        } else {
            set unit [expr {($j / 2 - 1) % 4}]
            set a [expr {($unit == 0 || $unit == 3) == $even}]
            set net [expr {$a ? "fold_n" : "fold_p"}]
            via1 $x [expr {$yc + [dict get $drains $net]}] 0.26 0.9
        }
    }

    # Gate stubs cross the ring to the tracks in the gaps, from the left end
    # of a top contact and the right end of a bottom one, so that the stubs
    # of two rows facing one gap never meet.
    for {set i 2} {$i < $pairnf} {incr i} {
        set x [finger $name $i]
        set unit [expr {($i / 2 - 1) % 4}]
        set net [expr {(($unit == 0 || $unit == 3) == $even) ? "inp" : "inn"}]
        foreach side {1 -1} gap [list [expr {$r + 1}] $r] {
            set ytrack [expr {$gap * $pairpitch + [dict get $gatetrack $net]}]
            set ypad [expr {[pad $name $side] - $side * 0.115}]
            set yend [expr {$ytrack + $side * 0.16}]
            set x0 [expr {$side > 0 ? $x - 1.23 : $x + 0.91}]
            rect m1 $x0 $ypad [expr {$x0 + 0.32}] $yend
            via1 [expr {$x0 + 0.16}] $ytrack 0.26 0.26
        }
    }

    # dummy gates to the ring
    foreach side {1 -1} {
        set y [pad $name $side]
        rect m1 [expr {-$pairx - 0.1}] [expr {$y - 0.115}] \
            [expr {[finger $name 1] - 1.0}] [expr {$y + 0.115}]
        rect m1 [expr {[finger $name $pairnf] + 1.0}] [expr {$y - 0.115}] \
            [expr {$pairx + 0.1}] [expr {$y + 0.115}]
    }
}

# gate tracks in the gaps, gate and source trunks
set pairtop [expr {$pairrows * $pairpitch}]
for {set gap 0} {$gap <= $pairrows} {incr gap} {
    foreach {net off} $gatetrack {
        set y [expr {$gap * $pairpitch + $off}]
        track $y -64.3 64.3 0.4
        foreach x [dict get $gatetrunk $net] { via2 $x $y 0.8 0.28 }
    }
}
foreach {net xs} $gatetrunk {
    foreach x $xs { trunk $x -4.5 [expr {$pairtop + 0.6}] 1.0 }
}
foreach x [list -$cstrunk $cstrunk] {
    trunk $x [expr {0.5 * $pairpitch - 7.6}] [expr {$pairtop - 0.5 * $pairpitch + 7.6}] 1.0
}

# one n-well on the common source
well pair0 pair[expr {$pairrows - 1}]

# ============================================================================
# Tail and bias pfets
# ============================================================================

# tail rows, three fingers each
set columnx     81.5
set columnpitch 18.6
set columny0    9.5
set vddtrunk    92.5

foreach side {-1 1} {
    set c [expr {$side * $columnx}]
    for {set k 0} {$k < 5} {incr k} {
        set name tail[expr {$side > 0 ? "r" : "l"}]$k
        set yc [expr {$columny0 + $k * $columnpitch}]
        mos $name pfet_01v8_lvt 14 10 3 $c $yc
        set nets [expr {$side < 0 ? {vdd cs vdd cs} : {cs vdd cs vdd}}]
        columns $name $nets {cs -3 vdd 3}
        track [expr {$yc - 3}] [expr {$side > 0 ? $cstrunk - 0.5 : [strip $name 1] - 0.3}] \
            [expr {$side > 0 ? [strip $name 2] + 0.3 : -$cstrunk + 0.5}]
        via2 [expr {$side * $cstrunk}] [expr {$yc - 3}] 0.7 0.5
        track [expr {$yc + 3}] [expr {$c - 16.6}] [expr {$c + 16.6}]
        ring_ties $name [expr {$yc + 3}]
        via2 [expr {$side * $vddtrunk}] [expr {$yc + 3}] 0.8 0.5
        foreach s {-1 1} {
            set y [gate_track $name $s [expr {$c - 15.5}] [expr {$c + 15.5}]]
            for {set i 1} {$i <= 3} {incr i} {
                gate_via $name $s [expr {[finger $name $i] - 2.5}]
                gate_via $name $s [expr {[finger $name $i] + 2.5}]
            }
            via2 $c $y
        }
    }
}

# ib diode and sink feed
set yb [expr {$columny0 + 5 * $columnpitch}]
mos bias_l pfet_01v8_lvt 14 10 2 -$columnx $yb
columns bias_l {ib vdd bias_sink} {ib -3 vdd 3 bias_sink -3}
track [expr {$yb - 3}] [expr {[strip bias_l 0] - 0.3}] [expr {-$columnx + 0.6}]
via2 -$columnx [expr {$yb - 3}] 0.8 0.5
via2 [strip bias_l 2] [expr {$yb - 3}] 0.8 0.5
track [expr {$yb + 3}] [expr {-$columnx - 16.6}] [expr {-$columnx + 16.6}]
ring_ties bias_l [expr {$yb + 3}]
via2 -$vddtrunk [expr {$yb + 3}] 0.8 0.5
foreach s {-1 1} {
    set y [gate_track bias_l $s [expr {[strip bias_l 0]}] [expr {[strip bias_l 2]}]]
    foreach i {1 2} {
        gate_via bias_l $s [expr {[finger bias_l $i] - 2.5}]
        gate_via bias_l $s [expr {[finger bias_l $i] + 2.5}]
    }
    via2 -$columnx $y
}

# cascode-bias diode and the ncasc feed
mos diodepcasc pfet_01v8_lvt 1.2 5 1 70.0 $yb
mos feedncasc pfet_01v8_lvt 14 10 1 79.73 $yb
set pcasctrunk  71.21
set ncasctrunk  76.5
set sinktrunk  -71.21

via1 [strip diodepcasc 0] $yb 0.26 0.26
track $yb [expr {[strip diodepcasc 0] - 0.16}] [expr {$pcasctrunk + 0.6}] 0.4
via2 $pcasctrunk $yb
rect m1 [expr {[strip diodepcasc 0] - 0.115}] [expr {$yb + 0.5}] \
    [expr {[strip diodepcasc 0] + 0.25}] [expr {[pad diodepcasc 1] + 0.115}]
rect m1 [expr {[strip diodepcasc 1] - 0.115}] [expr {$yb - 0.3}] \
    [expr {[ring diodepcasc 1] + 0.115}] [expr {$yb + 0.3}]
rect m1 [expr {[ring diodepcasc 1] - 0.115}] [expr {$yb + 1.0}] \
    [expr {[ring diodepcasc 1] + 0.115}] [expr {$yb + 3.2}]
via1 [ring diodepcasc 1] [expr {$yb + 3}]

columns feedncasc {bias_ncasc vdd} {bias_ncasc -3 vdd 3}
track [expr {$yb - 3}] [expr {[strip feedncasc 0] - 0.3}] [expr {$ncasctrunk + 0.6}]
via2 $ncasctrunk [expr {$yb - 3}] 0.8 0.5
track [expr {$yb + 3}] [expr {$columnx - 16.6}] [expr {$columnx + 16.6}]
ring_ties feedncasc [expr {$yb + 3}]
via2 $vddtrunk [expr {$yb + 3}] 0.8 0.5
foreach s {-1 1} {
    set y [gate_track feedncasc $s [expr {[strip feedncasc 0] + 0.3}] \
        [expr {[strip feedncasc 1] - 0.3}]]
    gate_via feedncasc $s [expr {[finger feedncasc 1] - 2.5}]
    via2 $columnx $y
}

# ib trunks and the column wells
foreach side {-1 1} {
    trunk [expr {$side * $columnx}] -3.0 [expr {$yb + 7.8}]
}
well taill0 bias_l
well tailr0 tailr4 diodepcasc feedncasc

# ib from one column to the other, under the pair
track -2.5 [expr {-$columnx - 0.6}] [expr {$columnx + 0.6}] 0.6
via2 -$columnx -2.5 0.8 0.4
via2 $columnx -2.5 0.8 0.4

# ============================================================================
# Folding sinks
# ============================================================================

# Eight rows hold 16 fingers of each sink in units of four,
# vss|2|mid|1|fold|1|mid|2|vss, half P beside half N and swapped from row to
# row. The 17th fingers sit in the lowest row, mirrored about the axis.
set sinky0     119.7
set sinkpitch  9.57
set sinkx      81.73
set midtrunk   {mid_n -5.4 mid_p 5.4}
set sinktracks {vss 0 fold_p 1.4 fold_n -1.4 mid_p 2.8 mid_n -2.8}

proc sink_track {name net xs} {
    global foldtrunk midtrunk sinktracks
    set yc [get $name cy]
    set y [expr {$yc + [dict get $sinktracks $net]}]
    set trunks [dict merge $foldtrunk $midtrunk]
    set xt [dict get $trunks $net]
    set x0 [expr {min($xt - 0.6, [::tcl::mathfunc::min {*}$xs] - 0.32)}]
    set x1 [expr {max($xt + 0.6, [::tcl::mathfunc::max {*}$xs] + 0.32)}]
    track $y $x0 $x1
    via2 $xt $y 1.0 0.5
}

for {set k 1} {$k <= 8} {incr k} {
    set name sink$k
    set yc [expr {$sinky0 + $k * $sinkpitch}]
    mos $name nfet_01v8 7 20 8 0 $yc
    set a [expr {$k % 2 ? "p" : "n"}]
    set b [expr {$k % 2 ? "n" : "p"}]
    set nets [list vss mid_$a fold_$a mid_$a vss mid_$b fold_$b mid_$b vss]
    columns $name $nets $sinktracks
    track $yc [expr {-$sinkx - 0.6}] [expr {$sinkx + 0.6}]
    ring_ties $name $yc
    via2 -$sinkx $yc 0.8 0.5
    via2 $sinkx $yc 0.8 0.5
    sink_track $name fold_$a [list [strip $name 2]]
    sink_track $name fold_$b [list [strip $name 6]]
    sink_track $name mid_$a [list [strip $name 1] [strip $name 3]]
    sink_track $name mid_$b [list [strip $name 5] [strip $name 7]]
    foreach s {-1 1} {
        set y [gate_track $name $s [expr {-$sinkx + 0.7}] [expr {$sinkx - 0.7}]]
        for {set i 1} {$i <= 8} {incr i} {
            gate_via $name $s [expr {[finger $name $i] - 5.0}] 2.0
            gate_via $name $s [expr {[finger $name $i] + 5.0}] 2.0
        }
        via2 $sinktrunk $y
    }
}

# lowest row: 17th fingers, replica and pull-down stacks
set yc $sinky0
mos extra_p nfet_01v8 7 20 2 -63.01 $yc
mos stacks nfet_01v8 7 20 4 0 $yc
mos extra_n nfet_01v8 7 20 2 63.01 $yc
columns extra_p {vss mid_p fold_p} $sinktracks
columns extra_n {fold_n mid_n vss} $sinktracks
columns stacks {bias_sink - vss - bias_pcasc} {bias_sink -1.4 vss 0 bias_pcasc 1.4}
track $yc [expr {[ring extra_p -1] - 0.6}] [expr {[ring extra_n 1] + 0.6}]
foreach name {extra_p stacks extra_n} { ring_ties $name $yc }
via2 -$sinkx $yc 0.8 0.5
via2 $sinkx $yc 0.8 0.5
sink_track extra_p fold_p [list [strip extra_p 2]]
sink_track extra_p mid_p [list [strip extra_p 1]]
sink_track extra_n fold_n [list [strip extra_n 0]]
sink_track extra_n mid_n [list [strip extra_n 1]]
track [expr {$yc - 1.4}] [expr {$sinktrunk - 0.6}] [expr {[strip stacks 0] + 0.32}]
via2 $sinktrunk [expr {$yc - 1.4}] 0.8 0.5
track [expr {$yc + 1.4}] [expr {[strip stacks 4] - 0.32}] [expr {$pcasctrunk + 0.6}]
via2 $pcasctrunk [expr {$yc + 1.4}] 0.8 0.5
foreach s {-1 1} {
    set y [gate_track stacks $s [strip extra_p 0] [strip extra_n 2]]
    foreach name {extra_p stacks extra_n} {
        for {set i 1} {$i <= [get $name nf]} {incr i} {
            gate_via $name $s [expr {[finger $name $i] - 5.0}] 2.0
            gate_via $name $s [expr {[finger $name $i] + 5.0}] 2.0
        }
    }
    via2 $sinktrunk $y
}

# mid and bias_sink trunks
set sinktop [expr {$sinky0 + 8 * $sinkpitch}]
foreach {net x} $midtrunk {
    trunk $x [expr {$sinky0 - 3.3}] [expr {$sinktop + 3.3}]
}
trunk $sinktrunk [expr {$yb - 3.6}] [expr {$sinktop + 4.3}]

# ============================================================================
# Cascodes and cascode bias
# ============================================================================

# n cascodes around their bias diode
set yn [expr {$sinktop + 4.285 + 1.0 + 3.285}]
mos ncascn nfet_01v8 5 5 5 -20.5 $yn
mos diodencasc nfet_01v8 0.6 10 1 0 $yn
mos ncascp nfet_01v8 5 5 5 20.5 $yn
columns ncascn {outn fold_n outn fold_n outn fold_n} {outn 1.0 fold_n -1.0}
columns ncascp {fold_p outp fold_p outp fold_p outp} {outp 1.0 fold_p -1.0}
track [expr {$yn - 1.0}] [expr {[strip ncascn 1] - 0.32}] -1.2
track [expr {$yn - 1.0}] 1.2 [expr {[strip ncascp 4] + 0.32}]
via2 -1.8 [expr {$yn - 1.0}] 1.0 0.5
via2 1.8 [expr {$yn - 1.0}] 1.0 0.5
link [expr {$yn + 1.0}] ncascn 0 ncascn 4
link [expr {$yn + 1.0}] ncascp 1 ncascp 5

# vss along the row
track $yn [expr {-$sinkx - 0.6}] [expr {$sinkx + 0.6}] 0.6
foreach name {ncascn diodencasc ncascp} { ring_ties $name $yn }
via2 -$sinkx $yn 0.8 0.4
via2 $sinkx $yn 0.8 0.4
rect m1 [expr {[strip diodencasc 1] - 0.115}] [expr {$yn - 0.3}] \
    [expr {[ring diodencasc 1] + 0.115}] [expr {$yn + 0.3}]

# bias_ncasc, with the diode's drain up to the upper gate track
foreach s {-1 1} {
    set y [gate_track ncascn $s [expr {[strip ncascn 0]}] [expr {$ncasctrunk + 0.6}]]
    foreach name {ncascn ncascp} {
        for {set i 1} {$i <= 5} {incr i} { gate_via $name $s [finger $name $i] }
    }
    via2 $ncasctrunk $y
}
set x [strip diodencasc 0]
rect m1 [expr {$x - 0.115}] [expr {$yn + 0.3}] \
    [expr {$x + 0.25}] [expr {[pad diodencasc 1] + 0.115}]
rect m1 [expr {$x - 0.115}] [pad diodencasc 1] \
    [expr {$x + 0.205}] [expr {[pad ncascn 1] + 0.145}]
via1 [expr {$x + 0.045}] [expr {[pad ncascn 1] + 0.015}] 0.26 0.26

# fold, vss and bias_ncasc trunks
foreach {net x} $foldtrunk {
    trunk $x [expr {0.5 * $pairpitch - 3.1}] [expr {$yn - 0.6}]
}
foreach x [list -$sinkx $sinkx] {
    trunk $x [expr {$sinky0 - 0.6}] [expr {$yn + 0.5}]
}
trunk $ncasctrunk [expr {$yb - 3.6}] [expr {[pad ncascn 1] + 0.5}]

# ============================================================================
# Top sources and p cascodes
# ============================================================================

# top_n|topn|vdd|topp|top_p|cmcp|vdd|cmcn|top_n between the p cascodes
set yp [expr {$yn + 3.285 + 2.0 + 5.83}]
mos pcascn pfet_01v8_lvt 10 5 5 -25.95 $yp
mos topsources pfet_01v8_lvt 7 5 4 0 $yp
mos pcascp pfet_01v8_lvt 10 5 5 25.95 $yp
set toptracks {vdd 1.5 outn 3.0 outp 3.0 top_n -1.5 top_p -3.0}
columns pcascn {outn top_n outn top_n outn top_n} $toptracks
columns pcascp {top_p outp top_p outp top_p outp} $toptracks
columns topsources {top_n vdd top_p vdd top_n} $toptracks
link [expr {$yp + 3.0}] pcascn 0 pcascn 4
link [expr {$yp + 3.0}] pcascp 1 pcascp 5
link [expr {$yp - 1.5}] pcascn 1 topsources 4
link [expr {$yp - 3.0}] topsources 2 pcascp 4
track [expr {$yp + 1.5}] [expr {-$vddtrunk - 0.6}] [expr {$vddtrunk + 0.6}]
foreach name {pcascn topsources pcascp} { ring_ties $name [expr {$yp + 1.5}] }
via2 -$vddtrunk [expr {$yp + 1.5}] 0.8 0.5
via2 $vddtrunk [expr {$yp + 1.5}] 0.8 0.5
well pcascn topsources pcascp

# outputs
foreach {net x} {outn -26.0 outp 26.0} {
    trunk $x [expr {$yn + 0.5}] [expr {$yp + 3.5}]
    via2 $x [expr {$yn + 1.0}] 1.0 0.5
    via2 $x [expr {$yp + 3.0}] 1.0 0.5
}

# bias_pcasc and cmc
foreach s {-1 1} {
    set y [gate_track pcascn $s [expr {[strip pcascn 0]}] [expr {$pcasctrunk + 0.6}]]
    foreach name {pcascn pcascp} {
        for {set i 1} {$i <= 5} {incr i} { gate_via $name $s [finger $name $i] }
    }
    via2 $pcasctrunk $y
    set y [gate_track topsources $s [strip topsources 0] [strip topsources 4]]
    for {set i 1} {$i <= 4} {incr i} { gate_via topsources $s [finger topsources $i] }
    if {$s > 0} { via2 0 $y }
}
trunk 0 [expr {[pad topsources 1] - 0.3}] [expr {$yp + 8.0}]
trunk $pcasctrunk [expr {$yb - 0.6}] [expr {[pad pcascn 1] + 0.5}]
# vdd from the top row down to the columns
foreach x [list -$vddtrunk $vddtrunk] {
    trunk $x [expr {$columny0 + 2.4}] [expr {$yp + 2.1}]
}

# ============================================================================
# Ports
# ============================================================================

set index 1
proc pin {net layer x y} {
    global index
    box values [grid [expr {$x - 0.2}]]um [grid [expr {$y - 0.2}]]um \
        [grid [expr {$x + 0.2}]]um [grid [expr {$y + 0.2}]]um
    label $net c $layer
    port make $index
    incr index
}

pin inp  m3 -63.8 -4.0
pin inn  m3 63.8 -4.0
pin outp m3 26.0 [expr {$yp + 3.2}]
pin outn m3 -26.0 [expr {$yp + 3.2}]
pin cmc  m3 0 [expr {$yp + 7.6}]
pin ib   m3 -$columnx -2.5
pin vdd  m3 -$vddtrunk [expr {$yp + 1.5}]
pin vss  m3 -$sinkx $yn

select top cell
writeall force
gds write $cell.gds
quit -noprompt
