# ----------------------------------------------------------------------------
# radsil_cmfb.tcl  Magic drawing of the DDA common-mode feedback
# ----------------------------------------------------------------------------

load radsil_cmfb -force
units internal
snap internal
drc off

# ============================================================================
# Helpers
# ============================================================================

# um to internal units of 5 nm
proc internal {um} {
    return [expr {int(round($um * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

# kit device with gate contacts on top only, diffusion centred on (x, y)
#
# With botc 0 the generator's bounding box ends 0.31 um below the diffusion
# at the n-well edge (pfet) or 0.13 um below at the poly end (nfet), so the
# instance is moved by those amounts.
proc device {name model x y w l nf} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf \
        guard 0 topc 1 botc 0 full_metal 1
    select cell $name
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    if {[string match pfet* $model]} {
        set below 0.31
        set pad 0.32
    } else {
        set below 0.13
        set pad 0.275
    }
    move to [expr {[internal $x] - $width / 2}] [internal [expr {$y - $w / 2.0 - $below}]]
    select clear
    return [dict create x $x y $y w $w l $l nf $nf pitch [expr {$l + 0.29}] \
        top [expr {$y + $w / 2.0}] bottom [expr {$y - $w / 2.0}] \
        pad [expr {$y + $w / 2.0 + $pad}]]
}

proc stripe {dev k} {
    dict with dev {return [expr {$x + ($k - $nf / 2.0) * $pitch}]}
}

proc gate {dev k} {
    dict with dev {return [expr {$x + ($k - 0.5 - $nf / 2.0) * $pitch}]}
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via1 on a gate pad, which is only 0.23 um tall, then via2 above it
proc stack {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.13}] [expr {$x + 0.2}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# stripe k carried down to a tap strip at y
proc to_tap {dev k y} {
    set x [stripe $dev $k]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[dict get $dev bottom] + 0.01}]
}

# stripe k carried down to a track at y
proc to_track {dev k y} {
    to_tap $dev $k $y
    via1 [stripe $dev $k] $y
}

# gate pads k1 to k2 joined on metal1
proc gang {dev k1 k2} {
    set y [dict get $dev pad]
    rect metal1 [gate $dev $k1] [expr {$y - 0.115}] [gate $dev $k2] [expr {$y + 0.115}]
}

# end dummy's gate tied to its outer stripe (side 0 or nf)
proc dummy {dev side} {
    set x [stripe $dev $side]
    set inward [expr {$side == 0 ? 0.5 : -0.5}]
    rect metal1 [expr {$x - 0.115 * ($inward > 0 ? 1 : -1)}] [expr {[dict get $dev top] - 0.2}] \
        [expr {$x + $inward}] [expr {[dict get $dev pad] + 0.115}]
}

# metal1 riser from the pads to a bridge at y, with its via1
proc riser {dev x y} {
    rect metal1 [expr {$x - 0.13}] [dict get $dev pad] [expr {$x + 0.13}] $y
    via1 $x $y
}

proc track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.15}]
}

proc column {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# n or p tap strip with li, mcon and metal1
proc tap {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect ${kind}sc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.2}] [expr {$y - 0.145}] [expr {$x2 - 0.2}] [expr {$y + 0.145}]
}

proc pin {name layer x y index} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name center $layer
    port make $index
}

# ============================================================================
# Floorplan
# ============================================================================

# rows from the bottom: nfet loads, DDA pairs, tail sources, diodes
set ptap      0.0
set nload     3.425
set ntap      6.6
set npair     9.95
set vocm      13.6
set vtap      15.0
set ntail     18.85
set vtap2     22.0
set ndiode    25.85

set pair_x    29.1
set cmc_x     42.74

# ============================================================================
# Devices
# ============================================================================

# Each row is one device of the kit with an end dummy on either side, its
# fingers in source-drain-source pairs so that both ends are sources.
set loads [device loads nfet_01v8 0 $nload 1.25 5 14]
set paira [device paira pfet_01v8_lvt -$pair_x $npair 2.5 5 10]
set pairb [device pairb pfet_01v8_lvt $pair_x $npair 2.5 5 10]
set tails [device tails pfet_01v8_lvt 0 $ntail 3.5 10 10]
set diode [device diode pfet_01v8_lvt 0 $ndiode 3.5 10 6]
set diodecmc [device diodecmc pfet_01v8_lvt $cmc_x $ndiode 3.125 5 4]

# ============================================================================
# Wells and taps
# ============================================================================

rect nwell -52.8 [expr {$vtap - 0.5}] 54.3 [expr {$ndiode + 2.75}]
foreach x [list -$pair_x $pair_x] {
    rect nwell [expr {$x - 27.6}] [expr {$ntap - 0.5}] [expr {$x + 27.6}] [expr {$npair + 2.85}]
    tap n [expr {$x - 26.8}] [expr {$x + 26.8}] $ntap
}
tap n -52.0 52.0 $vtap
tap n -52.0 53.7 $vtap2
tap p -38.0 38.0 $ptap

# ============================================================================
# nfet loads in R S M M S R units of two fingers
# ============================================================================

set y_ref   2.2
set y_sense 1.5
set y_cmc   0.8
foreach k {0 1 3 5 7 9 11 13 14} {to_tap $loads $k $ptap}
foreach k {2 12} {to_track $loads $k $y_ref}
foreach k {4 10} {to_track $loads $k $y_sense}
foreach k {6 8} {to_track $loads $k $y_cmc}
track $y_ref   [stripe $loads 2] [stripe $loads 12]
track $y_sense [stripe $loads 4] [stripe $loads 10]
track $y_cmc   [stripe $loads 6] [stripe $loads 8]

gang $loads 2 3
gang $loads 4 11
gang $loads 12 13
dummy $loads 0
dummy $loads 14
set bridge [expr {[dict get $loads pad] + 0.7}]
riser $loads [stripe $loads 2] $bridge
riser $loads [stripe $loads 12] $bridge
track $bridge [stripe $loads 2] [stripe $loads 12]
stack [gate $loads 7] [dict get $loads pad]

# ============================================================================
# DDA pairs in A B B A units, each in the well of its own tail
# ============================================================================

set y_pref   8.1
set y_psense 7.4
foreach pair [list $paira $pairb] {
    foreach k {0 1 3 5 7 9 10} {to_tap $pair $k $ntap}
    foreach k {2 8} {to_track $pair $k $y_psense}
    foreach k {4 6} {to_track $pair $k $y_pref}
    gang $pair 2 3
    gang $pair 4 7
    gang $pair 8 9
    dummy $pair 0
    dummy $pair 10
    set bridge [expr {[dict get $pair pad] + 0.7}]
    riser $pair [stripe $pair 2] $bridge
    riser $pair [stripe $pair 8] $bridge
    track $bridge [stripe $pair 2] [stripe $pair 8]
}
track $y_psense [stripe $paira 2] [stripe $pairb 8]
track $y_pref   [stripe $paira 4] [stripe $pairb 6]

# vocm to the reference gates of both pairs
foreach pair [list $paira $pairb] x [list [gate $paira 6] [gate $pairb 5]] {
    stack $x [dict get $pair pad]
    column $x [dict get $pair pad] $vocm
    via2 $x $vocm
}
track $vocm [gate $paira 6] [gate $pairb 5]

# ============================================================================
# Tail sources in A B B A units on one ib gate line
# ============================================================================

set y_taila 16.5
set y_tailb 15.8
foreach k {0 1 3 5 7 9 10} {to_tap $tails $k $vtap}
foreach k {2 8} {to_track $tails $k $y_taila}
foreach k {4 6} {to_track $tails $k $y_tailb}
track $y_taila [stripe $tails 2] [stripe $tails 8]
track $y_tailb [stripe $tails 4] [stripe $tails 6]
gang $tails 2 9
dummy $tails 0
dummy $tails 10

# Both vdd taps are in the one well; they are joined in metal as well, beside
# the end dummies, or the diodes' sources would reach vdd only through the well.
set x [stripe $tails 0]
rect metal1 [expr {$x - 0.6}] $vtap [expr {$x + 0.115}] $vtap2
set x [stripe $tails 10]
rect metal1 [expr {$x - 0.115}] $vtap [expr {$x + 0.6}] $vtap2

# ============================================================================
# Diodes of ib and cmc
# ============================================================================

set y_ib   22.8
set y_dcmc 23.5
foreach k {0 1 3 5 6} {to_tap $diode $k $vtap2}
foreach k {2 4} {to_track $diode $k $y_ib}
track $y_ib [stripe $diode 2] [stripe $diode 4]
gang $diode 2 5
dummy $diode 0
dummy $diode 6

foreach k {0 1 3 4} {to_tap $diodecmc $k $vtap2}
to_track $diodecmc 2 $y_dcmc
gang $diodecmc 2 3
dummy $diodecmc 0
dummy $diodecmc 4

# ib gate line from the diode down to the tail gates
set ib_x [gate $diode 3]
via1 $ib_x [dict get $diode pad]
via1 $ib_x [dict get $tails pad]
rect metal2 [expr {$ib_x - 0.15}] [dict get $tails pad] [expr {$ib_x + 0.15}] [dict get $diode pad]

# cmc diode gate down to its drain
set cmc_gate [gate $diodecmc 2]
via1 $cmc_gate [dict get $diodecmc pad]
rect metal2 [expr {$cmc_gate - 0.15}] $y_dcmc [expr {$cmc_gate + 0.15}] [dict get $diodecmc pad]

# ============================================================================
# Columns between rows
# ============================================================================

# sense: pair drains, load gates and drains
set x [gate $loads 7]
column $x $y_sense $y_psense
via2 $x $y_sense
via2 $x $y_psense

# cmc: mirror drains up to the cmc diode
set x [gate $loads 8]
track $y_dcmc $x [stripe $diodecmc 2]
column $x $y_cmc $y_dcmc
via2 $x $y_cmc
via2 $x $y_dcmc

# reference: pair drains, load bridge and drains, on both sides
set bridge [expr {[dict get $loads pad] + 0.7}]
foreach x {-12.0 12.0} {
    column $x $y_ref $y_pref
    via2 $x $y_ref
    via2 $x $bridge
    via2 $x $y_pref
}

# tails to the pair wells
foreach {x y} [list -6.0 $y_taila 6.0 $y_tailb] {
    column $x $ntap $y
    via2 $x $y
    stack $x $ntap
}

# ============================================================================
# Ports, in the schematic's order
# ============================================================================

pin outp  metal2 -$pair_x [expr {[dict get $paira pad] + 0.7}] 1
pin outn  metal2 $pair_x [expr {[dict get $pairb pad] + 0.7}] 2
pin vocm  metal2 0 $vocm 3
pin cmc   metal2 20.0 $y_dcmc 4
pin ib    metal2 5.0 $y_ib 5
pin vdd   metal1 -40.0 [expr {$vtap + 0.12}] 6
pin vss   metal1 -30.0 [expr {$ptap + 0.12}] 7

cellname delete (UNNAMED)

writeall force
gds write radsil_cmfb.gds
quit -noprompt
