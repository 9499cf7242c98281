# ----------------------------------------------------------------------------
# radsil_pseudores.tcl  Magic drawing of the pseudo-resistor block
# ----------------------------------------------------------------------------

# ============================================================================
# Drawing helpers
# ============================================================================

# Coordinates are in um, snapped to the 5 nm grid.
proc ongrid {v} { format %.3f [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

# straight line between two points, its ends covered by half its width
proc line {layer width x1 y1 x2 y2} {
    if {$x1 != $x2 && $y1 != $y2} { error "line on $layer ($x1 $y1) ($x2 $y2) is not straight" }
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}
proc m1 {x1 y1 x2 y2} { line metal1 0.23 $x1 $y1 $x2 $y2 }
proc m2 {x1 y1 x2 y2} { line metal2 0.32 $x1 $y1 $x2 $y2 }
proc m3 {x1 y1 x2 y2} { line metal3 0.4 $x1 $y1 $x2 $y2 }
proc m4 {x1 y1 x2 y2} { line metal4 0.4 $x1 $y1 $x2 $y2 }

# via1 on a vertical (v) or horizontal (h) piece of metal1
proc via1 {x y {dir v}} {
    if {$dir eq "v"} { set a 0.13; set b 0.16 } else { set a 0.16; set b 0.13 }
    rect metal1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal2 riser from a via1 down or up to a metal3 track
proc riser {x y track {dir v}} {
    via1 $x $y $dir
    m2 $x $y $x $track
    via2 $x $track
}

proc pin {name layer x y} {
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
}

# Every device carries its own tap ring with metal1 on its left and right
# sides only, because metal1 on all four sides breaks the spacing rules at the
# corners of small rings.
set ring {guard 1 viagb 0 viagt 0 viagl 100 viagr 100}

proc placed {name x y} {
    select cell $name
    set bb [box values]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 400.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 400.0}]
    if {abs($cx - $x) > 0.01 || abs($cy - $y) > 0.01} {
        error "$name landed at ($cx $cy), not ($x $y)"
    }
}

# MOS centred at (cx, cy), its geometry kept for the wiring
proc mos {name model w l nf cx cy} {
    global device ring
    set p [string match *pfet* $model]
    set hw [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
    set hh [expr {$w / 2.0 + ($p ? 0.83 : 0.785)}]
    set gp [expr {$w / 2.0 + ($p ? 0.32 : 0.275)}]
    box [ongrid [expr {$cx - $hw}]]um [ongrid [expr {$cy - $hh}]]um [ongrid [expr {$cx - $hw}]]um [ongrid [expr {$cy - $hh}]]um
    eval magic::gencell sky130::$model $name w $w l $l nf $nf topc 1 botc 1 full_metal 1 $ring
    placed $name $cx $cy
    set device($name) [dict create cx $cx cy $cy w $w l $l nf $nf halfwidth $hw halfheight $hh gatepad $gp]
}
proc geom {name key} { global device; dict get $device($name) $key }

# x of diffusion strip k, y of the top (1) or bottom (-1) gate pad
proc strip {name k} {
    expr {[geom $name cx] + ($k - [geom $name nf] / 2.0) * ([geom $name l] + 0.29)}
}
proc gatey {name side} { expr {[geom $name cy] + $side * [geom $name gatepad]} }

# x of the left (-1) or right (1) ring bar, y of the bottom or top one
proc ringx {name side} { expr {[geom $name cx] + $side * [geom $name halfwidth]} }
proc ringy {name side} { expr {[geom $name cy] + $side * [geom $name halfheight]} }

# strip k tied to the ring bar on its own side
proc tie {name k} {
    set side [expr {$k == 0 ? -1 : 1}]
    set h [expr {min(0.4, [geom $name w] / 2.0 - 0.03)}]
    set cy [geom $name cy]
    rect metal1 [expr {[ringx $name $side] - $side * 0.115}] [expr {$cy - $h}] \
        [expr {[strip $name $k] + $side * 0.115}] [expr {$cy + $h}]
}

# metal1 between facing ring bars of two neighbours in a row, over y1..y2
proc bridge {left right y1 y2} {
    rect metal1 [expr {[ringx $left 1] - 0.115}] $y1 [expr {[ringx $right -1] + 0.115}] $y2
}

# metal1 between the side bars of the rings of a stack
proc stackties {names} {
    foreach lower [lrange $names 0 end-1] upper [lrange $names 1 end] {
        foreach side {-1 1} {
            m1 [ringx $lower $side] [expr {[ringy $lower 1] - 0.2}] [ringx $lower $side] [expr {[ringy $upper -1] + 0.2}]
        }
    }
}

# metal1 joining the gate pads of all fingers on one side
proc gatebar {name side} {
    set y [gatey $name $side]
    rect metal1 [expr {[strip $name 0] + 0.165}] [expr {$y - 0.115}] \
        [expr {[strip $name [geom $name nf]] - 0.165}] [expr {$y + 0.115}]
}

# res_high_po of nx segments in series, both ends at the top
proc resistor {name l nx cx cy} {
    global device ring
    set hw [expr {($nx - 1) / 2.0 * 0.83 + 0.74}]
    set hh [expr {$l / 2.0 + 2.645}]
    box [ongrid [expr {$cx - $hw}]]um [ongrid [expr {$cy - $hh}]]um [ongrid [expr {$cx - $hw}]]um [ongrid [expr {$cy - $hh}]]um
    eval magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx $nx $ring
    placed $name $cx $cy
    set device($name) [dict create cx $cx cy $cy halfwidth $hw halfheight $hh l $l nx $nx]
    for {set i 0} {$i < $nx - 1} {incr i} {
        set side [expr {$i % 2 ? 1 : -1}]
        set y [expr {$cy + $side * ($l / 2.0 + 1.0)}]
        rect metal1 [expr {[segment $name $i] - 0.125}] [expr {$y - 0.5}] \
            [expr {[segment $name [expr {$i + 1}]] + 0.125}] [expr {$y + 0.5}]
    }
}
proc segment {name i} { expr {[geom $name cx] + ($i - ([geom $name nx] - 1) / 2.0) * 0.83} }
proc segmenttop {name} { expr {[geom $name cy] + [geom $name l] / 2.0 + 1.0} }

# A load would read what an earlier run left here, and a failed run must not
# leave an old GDS behind, so start from no files.
foreach file [glob -nocomplain *.mag radsil_pseudores.gds] { file delete $file }
load radsil_pseudores -force
catch {cellname delete (UNNAMED)}

set lvt sky130_fd_pr__pfet_01v8_lvt
set pch sky130_fd_pr__pfet_01v8
set nch sky130_fd_pr__nfet_01v8

# ============================================================================
# Floorplan
# ============================================================================

# element stacks, left half P and right half N about x = 0
set xHalf   12.215
set yElem   -8.78
set pitchE  2.58
set yGate   -11.0

# bias core
set yCore   -18.4
set ySwitch -14.0
set yGref   -12.0

# tracks between the core and the pfet mirror
set coreGel    -25.3
set coreRstb   -26.2
set coreRst    -27.1
set coreVramp  -28.0
set coreNbias  -28.9
set coreCasc   -29.8

# mirror rows and the tracks between them
set yPmir   -33.5
set yNmir   -42.0
set mirrorGel    -37.4
set mirrorNbias  -38.3
set mirrorCasc   -39.2
set xMir    {-35.86 -17.93 0 17.93 35.86}

# timer and logic rows, pfets bottom-aligned on yT, nfets top-aligned on yN
set yT      -55.64
set yN      -63.9
set track1 -56.6; set track2 -57.5; set track3 -58.4; set track4 -59.3
set track5 -60.2; set track6 -61.1; set track7 -62.0; set track8 -62.9

# resistors, capacitors and the vertical links
set yRes    -103.895
set yLand   -68.6
set yCt     -171.6
set yCr     -220.4
set xVdd    -46.0
set xVss    46.0
set xGref   -42.885
set xNbias  -33.885
set xVt     -30.0
set xGel    -27.115
set xCasc   5.0
set xVramp  7.0
set xRst    19.5
set xRstb   21.0
set xVrampC 47.5

# ============================================================================
# Pseudo-resistor elements
# ============================================================================

# Each half is a stack of four 0.42/20 lvt pfets in one well on its output.
# The summing node is the outer end of the top element, the output the outer
# end of the bottom one, so the summing-node line leaves at the top edge.
foreach {half side out sum} {p -1 outn sp n 1 outp sn} {
    set xc [expr {$side * $xHalf}]
    set names {}
    for {set k 0} {$k < 4} {incr k} {
        set name xme$half[expr {$k + 1}]
        mos $name $lvt 0.42 20 1 $xc [expr {$yElem + $k * $pitchE}]
        lappend names $name
    }
    set outer [expr {$side < 0 ? 0 : 1}]
    set inner [expr {1 - $outer}]
    lassign $names e1 e2 e3 e4

    tie $e1 $outer
    foreach {a b k} [list $e1 $e2 $inner $e2 $e3 $outer $e3 $e4 $inner] {
        via1 [strip $a $k] [geom $a cy]
        via1 [strip $b $k] [geom $b cy]
        m2 [strip $a $k] [geom $a cy] [strip $b $k] [geom $b cy]
    }
    via1 [strip $e4 $outer] [geom $e4 cy]
    m2 [strip $e4 $outer] [geom $e4 cy] [strip $e4 $outer] 1.5
    pin $sum metal2 [strip $e4 $outer] 1.3

    foreach name $names {
        via1 $xc [gatey $name 1] h
        via1 $xc [gatey $name -1] h
    }
    m2 $xc [gatey $e4 1] $xc $yGate

    stackties $names
    pin $out metal1 [ringx $e1 $side] [expr {([ringy $e1 1] + [ringy $e2 -1]) / 2.0}]
    rect nwell [expr {$xc - 10.98}] [expr {[ringy $e1 -1] - 0.265}] \
        [expr {$xc + 10.98}] [expr {[ringy $e4 1] + 0.265}]
}
m2 [expr {-$xHalf}] $yGate $xHalf $yGate

# ============================================================================
# Gate bias core
# ============================================================================

mos xmr  $lvt 10 2 12 -18.69 $yCore
mos xmnu $nch 1 0.5 1 -1.6 $ySwitch
mos xmnr $nch 1 0.5 1 1.6 $ySwitch
mos xmnc $nch 10 1 10 11.02 $yCore

# replica diode on gref, sources and well on vocm
gatebar xmr 1
gatebar xmr -1
for {set k 0} {$k <= 12} {incr k} {
    set x [strip xmr $k]
    if {$k % 2} {
        rect metal1 [expr {$x - 0.115}] [expr {$yCore + 4.9}] [expr {$x + 0.115}] [gatey xmr 1]
    } else {
        via1 $x [expr {$yCore - 2.5}]
    }
}
via1 [ringx xmr -1] [expr {$yCore - 2.5}]
via1 [ringx xmr 1] [expr {$yCore - 2.5}]
m2 [ringx xmr -1] [expr {$yCore - 2.5}] [ringx xmr 1] [expr {$yCore - 2.5}]
pin vocm metal2 [expr {[geom xmr cx] + 1.145}] [expr {$yCore - 2.5}]
set xReplica [expr {[strip xmr 2] + 1.145}]
via1 $xReplica [gatey xmr 1] h
m2 $xReplica [gatey xmr 1] $xReplica $yGref
via2 $xReplica $yGref

# cascode from casc to gref
gatebar xmnc 1
gatebar xmnc -1
for {set k 0} {$k <= 10} {incr k} {
    via1 [strip xmnc $k] [expr {$yCore + ($k % 2 ? 2.5 : -2.5)}]
}
m2 [strip xmnc 1] [expr {$yCore + 2.5}] [strip xmnc 9] [expr {$yCore + 2.5}]
m2 [strip xmnc 0] [expr {$yCore - 2.5}] [strip xmnc 10] [expr {$yCore - 2.5}]
m2 [strip xmnc 5] [expr {$yCore + 2.5}] [strip xmnc 5] $yGref
via2 [strip xmnc 5] $yGref
m2 [strip xmnc 4] [expr {$yCore - 2.5}] [strip xmnc 4] $coreCasc
via2 [strip xmnc 4] $coreCasc
riser [expr {[strip xmnc 5] + 0.645}] [gatey xmnc -1] $coreNbias h
m3 $xGref $yGref [strip xmnc 5] $yGref

# switches, their drains on the gate line down the axis
m2 0 $yGate 0 $ySwitch
via1 [strip xmnu 1] $ySwitch
via1 [strip xmnr 0] $ySwitch
m2 [strip xmnu 1] $ySwitch [strip xmnr 0] $ySwitch
foreach {name k x track} {xmnu 0 -3.2 coreGel xmnr 1 3.2 coreVramp} {
    via1 [strip $name $k] $ySwitch
    m2 [strip $name $k] $ySwitch $x $ySwitch
    m2 $x $ySwitch $x [set $track]
    via2 $x [set $track]
}
riser -1.6 [gatey xmnu -1] $coreRstb h
riser 1.6 [gatey xmnr -1] $coreRst h

# switch and cascode rings to vss at the right edge
bridge xmnu xmnr [expr {$ySwitch - 0.5}] [expr {$ySwitch + 0.5}]
bridge xmnr xmnc [expr {$ySwitch - 0.5}] [expr {$ySwitch + 0.5}]
rect metal1 [expr {[ringx xmnc 1] - 0.115}] [expr {$yCore - 0.5}] [expr {$xVss + 0.16}] [expr {$yCore + 0.5}]
via1 $xVss $yCore

m3 $xGel $coreGel -3.2 $coreGel
m3 -1.6 $coreRstb $xRstb $coreRstb
m3 1.6 $coreRst $xRst $coreRst
m3 3.2 $coreVramp $xVramp $coreVramp
m3 $xNbias $coreNbias [expr {[strip xmnc 5] + 0.645}] $coreNbias
m3 $xCasc $coreCasc [strip xmnc 4] $coreCasc

# ============================================================================
# Mirrors
# ============================================================================

# pfet mirror T B T K T from ib, common centroid on the axis
set pmirror {}
foreach name {xmpt_1 xmpb xmpt_2 xmpk xmpt_3} x $xMir {
    mos $name $pch 4 16 1 $x $yPmir
    tie $name 0
    via1 $x [gatey $name 1] h
    lappend pmirror $name
}
foreach left [lrange $pmirror 0 end-1] right [lrange $pmirror 1 end] {
    bridge $left $right [expr {$yPmir - 0.5}] [expr {$yPmir + 0.5}]
}
m2 [lindex $xMir 0] [gatey xmpb 1] [lindex $xMir end] [gatey xmpb 1]
pin ib metal2 -9.0 [gatey xmpb 1]
via1 [strip xmpb 1] [expr {$yPmir + 1.0}]
m2 [strip xmpb 1] [expr {$yPmir + 1.0}] [strip xmpb 1] [gatey xmpb 1]
foreach {name track} {xmpt_1 mirrorGel xmpt_2 mirrorGel xmpk mirrorNbias xmpt_3 mirrorGel} {
    riser [strip $name 1] [expr {$yPmir - 1.0}] [set $track]
}
rect nwell -44.84 [expr {$yPmir - 3.095}] 44.84 [expr {$yPmir + 3.095}]
rect metal1 [expr {$xVdd - 0.16}] [expr {$yPmir - 0.5}] [expr {[ringx xmpt_1 -1] + 0.115}] [expr {$yPmir + 0.5}]
via1 $xVdd $yPmir

# nfet mirror S K S X S into casc and nbias
set nmirror {}
foreach {name w track} {xmns_1 2 mirrorCasc xmnk 2 mirrorNbias xmns_2 2 mirrorCasc xmnx 1 mirrorCasc xmns_3 2 mirrorCasc} x $xMir {
    mos $name $nch $w 16 1 $x $yNmir
    tie $name 0
    via1 $x [gatey $name -1] h
    m2 $x [gatey $name -1] $x [expr {$yNmir - 1.275}]
    riser [strip $name 1] $yNmir [set $track]
    lappend nmirror $name
}
foreach left [lrange $nmirror 0 end-1] right [lrange $nmirror 1 end] {
    bridge $left $right [expr {$yNmir - 0.4}] [expr {$yNmir + 0.4}]
}
m2 [lindex $xMir 0] [expr {$yNmir - 1.275}] [lindex $xMir end] [expr {$yNmir - 1.275}]
m2 [strip xmnk 1] $yNmir [strip xmnk 1] [expr {$yNmir - 1.275}]
rect metal1 [expr {[ringx xmns_3 1] - 0.115}] [expr {$yNmir - 0.4}] [expr {$xVss + 0.16}] [expr {$yNmir + 0.4}]
via1 $xVss $yNmir

m3 -27.57 $mirrorGel 44.15 $mirrorGel
m3 $xNbias $mirrorNbias [strip xmpk 1] $mirrorNbias
m3 -27.57 $mirrorCasc 44.15 $mirrorCasc

# ============================================================================
# Timers and logic
# ============================================================================

# pfet row on vdd
proc pfetrow {name model w l nf cx} {
    global yT
    mos $name $model $w $l $nf $cx [expr {$yT + $w / 2.0 + 0.83}]
}
pfetrow xmpt1 $pch 8 2 1 -42.885
pfetrow xmip2 $pch 0.42 4 1 -16.735
pfetrow xmip7 $pch 0.42 4 1 8.125
foreach {name x} {xmip3 12.805 xmip4 15.735 xmip5 18.665 xmip6 21.595 xmip1 24.525 xmip1l 27.455} {
    pfetrow $name $pch 1 0.5 1 $x
}
pfetrow xmph sky130_fd_pr__pfet_01v8_hvt 1 8 1 34.135

# the two timer chains, four 0.5/16 pfets each, the first element on top
foreach {chain x} {{xmpt5 xmpt4 xmpt3 xmpt2} -29.165 {xmpr4 xmpr3 xmpr2 xmpr1} -4.305} {
    set k 0
    foreach name $chain {
        mos $name $pch 0.5 16 1 $x [expr {$yT + 1.08 + $k * 2.66}]
        via1 $x [gatey $name 1] h
        via1 $x [gatey $name -1] h
        incr k
    }
    lassign $chain last third second first
    foreach {a b k} [list $last $third 1 $third $second 0 $second $first 1] {
        via1 [strip $a $k] [geom $a cy]
        via1 [strip $b $k] [geom $b cy]
        m2 [strip $a $k] [geom $a cy] [strip $b $k] [geom $b cy]
    }
    tie $first 0
    stackties $chain
    m2 $x [gatey $first 1] $x $track1
    via2 $x $track1
    riser [strip $last 0] [geom $last cy] $track2
}

# The tbias diode keeps the schematic's single 8 um finger, because the timer
# current follows the model's width bin.
set x [strip xmpt1 1]
rect metal1 [expr {$x - 0.4}] [expr {[gatey xmpt1 -1] - 0.115}] [expr {$x + 0.115}] [expr {[geom xmpt1 cy] - 3.9}]
tie xmpt1 0
riser [geom xmpt1 cx] [gatey xmpt1 -1] $track1 h

foreach name {xmip2 xmip7 xmip3 xmip4 xmip6 xmip1 xmph} { tie $name 0 }
foreach name {xmip5 xmip1l} { tie $name 1 }

riser [strip xmip2 1] [geom xmip2 cy] $track4
riser [strip xmip7 1] [geom xmip7 cy] $track4
foreach {name x track} {xmip3 14.27 track5 xmip6 23.06 track8} {
    via1 [strip $name 1] [geom $name cy]
    m2 [strip $name 1] [geom $name cy] $x [geom $name cy]
    m2 $x [geom $name cy] $x [set $track]
    via2 $x [set $track]
}
foreach {a b x track} {xmip4 xmip5 17.2 track6 xmip1 xmip1l 25.99 track3} {
    set y [geom $a cy]
    via1 [strip $a 1] $y
    via1 [strip $b 0] $y
    m2 [strip $a 1] $y [strip $b 0] $y
    m2 $x $y $x [set $track]
    via2 $x [set $track]
}
riser [strip xmph 1] [geom xmph cy] $track1

foreach {name track} {xmip2 track2 xmip7 track2 xmip3 track4 xmip4 track7 xmip5 track5 xmip6 track6 xmip1 track7 xmip1l track1} {
    riser [geom $name cx] [gatey $name -1] [set $track] h
}

# supply detector gate to the vss rings of the nfet row
via1 34.135 [gatey xmph -1] h
m2 34.135 [gatey xmph -1] 34.135 [expr {$yN - 1.05}]
via1 34.135 [expr {$yN - 1.05}]

set row {xmpt1 xmpt5 xmip2 xmpr4 xmip7 xmip3 xmip4 xmip5 xmip6 xmip1 xmip1l xmph}
foreach left [lrange $row 0 end-1] right [lrange $row 1 end] {
    bridge $left $right [expr {$yT + 0.8}] [expr {$yT + 1.3}]
}
rect metal1 [expr {$xVdd - 0.16}] [expr {$yT + 0.8}] [expr {[ringx xmpt1 -1] + 0.115}] [expr {$yT + 1.3}]
via1 $xVdd [expr {$yT + 1.05}]
m2 $xVdd $yPmir $xVdd [expr {$yT + 1.05}]
pin vdd metal2 $xVdd -44.0
rect nwell -44.865 [expr {$yT - 0.265}] 39.115 [expr {$yT + 10.405}]

# nfet row on vss
proc nfetrow {name w l cx} {
    global yN nch
    mos $name $nch $w $l 1 $cx [expr {$yN - $w / 2.0 - 0.785}]
}
nfetrow xmnt1 0.5 20 -33.885
nfetrow xmndis 2 0.5 -21.205
nfetrow xmin2 0.42 4 -16.525
nfetrow xmndr 2 0.5 -11.845
nfetrow xmin7 0.42 4 -7.165
foreach {name x} {xmin3 -2.485 xmin5 0.445 xmin4 3.375 xmin6 6.305 xmin1l 9.235 xmin1 12.165} {
    nfetrow $name 0.5 0.5 $x
}
foreach name {xmnt1 xmndis xmin2 xmndr xmin7 xmin3 xmin5 xmin6 xmin1l} { tie $name 0 }

riser [strip xmnt1 1] [geom xmnt1 cy] $track1
riser [strip xmin2 1] [geom xmin2 cy] $track4
riser [strip xmin7 1] [geom xmin7 cy] $track4
foreach {name x track} {xmndis -19.74 track2 xmndr -10.38 track2 xmin3 -1.02 track5 xmin4 4.84 track6 xmin6 7.77 track8 xmin1 13.63 track3} {
    via1 [strip $name 1] [geom $name cy]
    m2 [strip $name 1] [geom $name cy] $x [geom $name cy]
    m2 $x [geom $name cy] $x [set $track]
    via2 $x [set $track]
}
foreach {a b} {xmin5 xmin4 xmin1l xmin1} {
    set y [geom $a cy]
    via1 [strip $a 1] $y
    via1 [strip $b 0] $y
    m2 [strip $a 1] $y [strip $b 0] $y
}
foreach {name track} {xmnt1 track3 xmndis track3 xmin2 track2 xmndr track4 xmin7 track2 xmin3 track4 xmin5 track5 xmin4 track7 xmin6 track6 xmin1l track1 xmin1 track7} {
    riser [geom $name cx] [gatey $name 1] [set $track] h
}

set row {xmnt1 xmndis xmin2 xmndr xmin7 xmin3 xmin5 xmin4 xmin6 xmin1l xmin1}
foreach left [lrange $row 0 end-1] right [lrange $row 1 end] {
    bridge $left $right [expr {$yN - 1.3}] [expr {$yN - 0.8}]
}
rect metal1 [expr {[ringx xmin1 1] - 0.115}] [expr {$yN - 1.3}] [expr {$xVss + 0.16}] [expr {$yN - 0.8}]
via1 $xVss [expr {$yN - 1.05}]

# tracks between the two rows
m3 [geom xmpt1 cx] $track1 -4.305 $track1
m3 [geom xmin1l cx] $track1 [strip xmph 1] $track1
m3 [strip xmpt5 0] $track2 [geom xmin2 cx] $track2
m3 [strip xmpr4 0] $track2 $xVrampC $track2
m3 -21.205 $track3 25.99 $track3
m3 [strip xmip2 1] $track4 [geom xmndr cx] $track4
m3 [strip xmin7 1] $track4 [geom xmip3 cx] $track4
m3 -1.02 $track5 [geom xmip5 cx] $track5
m3 4.84 $track6 [geom xmip6 cx] $track6
m3 [geom xmin4 cx] $track7 [geom xmip1 cx] $track7
m3 7.77 $track8 23.06 $track8
pin vt metal3 -25.0 $track2
pin rst metal3 10.0 $track6
pin en metal3 10.0 $track7

# nbias reaches the timer sink on a pad of its own
via2 $xNbias $track3
via3 $xNbias $track3

# ============================================================================
# Resistors
# ============================================================================

resistor xrl 62.5 20 -35.0 $yRes
resistor xrd 62.5 16 11.175 $yRes

foreach {name i} {xrl 0 xrl 19 xrd 15} {
    set x [segment $name $i]
    via1 $x [segmenttop $name]
    m2 $x [segmenttop $name] $x $yLand
    via2 $x $yLand
    via3 $x $yLand
}
set y [expr {$yRes + 31.55}]
rect metal1 [expr {[ringx xrd -1] - 0.115}] $y [expr {[segment xrd 0] + 0.125}] [expr {$y + 0.5}]
bridge xrl xrd [expr {$yRes - 0.5}] [expr {$yRes + 0.5}]
rect metal1 [expr {[ringx xrd 1] - 0.115}] [expr {$yRes - 0.5}] [expr {$xVss + 0.16}] [expr {$yRes + 0.5}]
via1 $xVss $yRes

# ============================================================================
# Timer capacitors
# ============================================================================

# The generator puts the array's lower-left unit, less 0.6 um, at the box.
proc mim {name nx ny cy} {
    set x [expr {($nx - 2) / 2.0 * 17.06 + 0.6}]
    set y [expr {$cy + ($ny - 2) / 2.0 * 15.6 + 0.6}]
    box [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 14 l 14 nx $nx ny $ny
    placed $name 0 $cy
}
mim xct 5 4 $yCt
mim xcr 5 2 $yCr

# one metal3 sheet under both arrays as the vss bottom plate
rect metal3 -42.05 [expr {$yCr - 15.0}] 42.05 [expr {$yCt + 30.6}]
rect metal3 41.9 [expr {$yCt - 0.5}] [expr {$xVss + 0.25}] [expr {$yCt + 0.5}]
via2 $xVss $yCt
m2 $xVss $yCore $xVss $yCt
pin vss metal2 $xVss -100.0

# metal4 bars joining the top plates, above XCT and below XCR
set yBarT [expr {$yCt + 31.2 + 0.8}]
set yBarR [expr {$yCr - 15.6 - 0.8}]
for {set c 0} {$c < 5} {incr c} {
    set x [expr {($c - 2) * 17.06 - 0.73}]
    rect metal4 [expr {$x - 0.26}] [expr {$yCt + 31.1}] [expr {$x + 0.26}] [expr {$yBarT + 0.3}]
    rect metal4 [expr {$x - 0.26}] [expr {$yBarR - 0.3}] [expr {$x + 0.26}] [expr {$yCr - 15.5}]
}
rect metal4 -35.11 [expr {$yBarT - 0.3}] 33.65 [expr {$yBarT + 0.3}]
rect metal4 -35.11 [expr {$yBarR - 0.3}] [expr {$xVrampC + 0.2}] [expr {$yBarR + 0.3}]

# ============================================================================
# Vertical links
# ============================================================================

via3 $xGref $yGref
m4 $xGref $yGref $xGref $yLand
via3 $xNbias $coreNbias
via3 $xNbias $mirrorNbias
m4 $xNbias $coreNbias $xNbias $track3
via3 $xGel $coreGel
via3 $xGel $mirrorGel
m4 $xGel $coreGel $xGel $yLand
via3 $xCasc $coreCasc
via3 $xCasc $mirrorCasc
m4 $xCasc $coreCasc $xCasc $mirrorCasc
via3 $xVramp $coreVramp
via3 $xVramp $track2
m4 $xVramp $coreVramp $xVramp $track2
via3 $xRst $coreRst
via3 $xRst $track6
m4 $xRst $coreRst $xRst $track6
via3 $xRstb $coreRstb
via3 $xRstb $track8
m4 $xRstb $coreRstb $xRstb $track8
via3 $xVt $track2
m4 $xVt $track2 $xVt $yBarT
set xLive [segment xrd 15]
via3 $xLive $track1
m4 $xLive $track1 $xLive $yLand
via3 $xVrampC $track2
m4 $xVrampC $track2 $xVrampC $yBarR

# ============================================================================
# Output
# ============================================================================

select top cell
writeall force
gds write radsil_pseudores.gds
quit -noprompt
