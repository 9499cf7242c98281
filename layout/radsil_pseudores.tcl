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
    rect metal1 [ringx $name $side] [expr {$cy - $h}] [strip $name $k] [expr {$cy + $h}]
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

# via1 and via2 stacked on one point, with via3 on top for metal4
proc viastack {x y {dir v} {top 2}} {
    via1 $x $y $dir
    via2 $x $y
    if {$top > 2} { via3 $x $y }
}

# array dummy: both strips, and the gate on the outer ring bar
proc dummy {name c side} {
    tie $name 0
    tie $name 1
    set bar [ringx $name [expr {$c ? 1 : -1}]]
    set y [gatey $name $side]
    via1 [geom $name cx] $y h
    via1 $bar $y
    m2 [geom $name cx] $y $bar $y
}

# rows of a stage below the stage's top edge, and its metal3 tracks
proc stagey {j row} {
    global pitchS
    set top [expr {-$j * $pitchS}]
    dict get [dict create b [expr {$top - 1.04}] a [expr {$top - 3.62}] \
        r [expr {$top - 7.83}] gk [expr {$top - 5.22}] rst [expr {$top - 9.33}] \
        vss [expr {$top - 10.13}]] $row
}

# drain of a bias sink out on metal3, then down on metal4 to a track
proc drop {name k xdrop ytrack} {
    set x [strip $name $k]
    set y [geom $name cy]
    viastack $x $y
    m3 $x $y $xdrop $y
    via3 $xdrop $y
    m4 $xdrop $y $xdrop $ytrack
    via3 $xdrop $ytrack
}

# Each net between the pfet row and the nfet row has one metal3 track. A
# riser is refused where it would run into another net's riser, because
# overlapping metal2 is no DRC error and would only show in LVS.
set channel [dict create]
set risers {}
proc track {net y} {
    global channel
    dict set channel $net [list $y {}]
}
proc landing {net x} {
    global channel
    lassign [dict get $channel $net] y xs
    dict set channel $net [list $y [concat $xs $x]]
    return $y
}
proc to {net x y {dir v}} {
    global channel risers
    set ty [lindex [dict get $channel $net] 0]
    set lo [expr {min($y, $ty)}]
    set hi [expr {max($y, $ty)}]
    foreach other $risers {
        lassign $other onet ox olo ohi
        if {$onet ne $net && abs($ox - $x) < 0.5 && $lo < $ohi + 0.3 && $hi > $olo - 0.3} {
            error "riser of $net at $x runs into the riser of $onet"
        }
    }
    lappend risers [list $net $x $lo $hi]
    if {$dir eq "jog"} {
        m2 $x $y $x $ty
        via2 $x $ty
    } else {
        riser $x $y $ty $dir
    }
    landing $net $x
}

# A strip of a short device lies too close to its gate's riser, so its riser
# steps 0.6 um outwards first.
proc tostrip {net name k} {
    set x [strip $name $k]
    set y [geom $name cy]
    if {[geom $name l] > 1.5} {
        to $net $x $y
        return
    }
    via1 $x $y
    set step [expr {$x + ($k ? 0.6 : -0.6)}]
    m2 $x $y $step $y
    to $net $step $y jog
}

# metal4 drop from a via on metal3 at (x, y) to a channel track
proc down {net x y} {
    set ty [landing $net $x]
    via3 $x $y
    m4 $x $y $x $ty
    via3 $x $ty
}

proc tracks {} {
    global channel
    dict for {net t} $channel {
        lassign $t y xs
        if {[llength $xs] < 2} { error "track $net has [llength $xs] landing" }
        m3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    }
}

# pfet row bottom-aligned on yT, nfet row top-aligned on yN, from x on;
# each returns the next free x
proc prow {name model w l nf x} {
    global yT
    set hw [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
    mos $name $model $w $l $nf [expr {$x + $hw}] [expr {$yT + $w / 2.0 + 0.83}]
    expr {$x + 2 * $hw + 0.8}
}
proc nrow {name w l x} {
    global yN nch
    set hw [expr {($l + 0.29) / 2.0 + 0.57}]
    mos $name $nch $w $l 1 [expr {$x + $hw}] [expr {$yN - $w / 2.0 - 0.785}]
    expr {$x + 2 * $hw + 0.8}
}

# MIM array of nx by ny 14 x 14 units, from its left and top edges. The
# generator puts the lower left corner of the top right unit at the box and
# joins the plates of each column only, so metal4 bars join the top plates
# and a metal3 sheet joins the bottom plates.
proc mim {name nx ny left top} {
    set bx [expr {$left + ($nx - 1) * 17.06}]
    set by [expr {$top - 15.0}]
    box [ongrid $bx]um [ongrid $by]um [ongrid $bx]um [ongrid $by]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 14 l 14 nx $nx ny $ny
    set bottom [expr {$by - ($ny - 1) * 15.6}]
    rect metal3 [expr {$left - 0.3}] $bottom [expr {$bx + 15.86}] [expr {$by + 14.4}]
    set bar [expr {$top + 0.8}]
    for {set c 0} {$c < $nx} {incr c} {
        set x [expr {$left + $c * 17.06 + 7.2}]
        rect metal4 [expr {$x - 0.5}] [expr {$top - 0.2}] [expr {$x + 0.5}] $bar
    }
    rect metal4 [expr {$left + 0.395}] [expr {$bar - 0.3}] [expr {$bx + 14.005}] [expr {$bar + 0.3}]
    list $left $bottom [expr {$bx + 15.86}] [expr {$by + 14.4}] $bar
}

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

# element halves, P left and N right of x = 0, stage 6 on top
set xStage   35.0
set pitchS   11.0

# vertical links of a half, as distances from the axis
set xJog     19.3
set xGate0   18.5
set xRst     50.2
set xVss     51.0
set xVdd    -51.8

# mirror arrays on the axis
set xColP     9.215
set yRowP    -3.33
set pitchP    6.16
set xColN     5.215
set yRowN   -70.4
set pitchN    3.07

# reference follower, bias sinks and replica
set yD0     -98.9
set xStack  -35.0
set xRep     36.3
set yRep    -74.6

# tracks under the sinks, and the drops that reach them on metal4
set yNbias  -96.75
set yCasc   -97.45
set yGst   -103.3
set xCasc   -22.5
set xGst    -23.3
set xRbias  -21.7
set xTbias  -20.9

# logic rows, then the resistor and capacitor bands
set yT     -117.0
set yB     -136.0
set yB2    -192.0

# ============================================================================
# Pseudo-resistor halves
# ============================================================================

# Each stage holds its element pair (XMEkA, XMEkB) in an n-well on the
# midpoint mk, and the follower with its diode in an n-well on fk. The
# elements' drains run on the inner side, the gate line gk on the centre
# line, and each stage sends fk, gk, rst and vss out on metal3.
foreach {half s out sum} {p -1 outn sp n 1 outp sn} {
    set xe [expr {$s * $xStage}]
    set in [expr {$s < 0 ? 1 : 0}]
    set outer [expr {1 - $in}]
    for {set k 6} {$k >= 1} {incr k -1} {
        set j [expr {6 - $k}]
        set eb xme$k${half}b
        set ea xme$k${half}a
        set dio xmd$k$half
        set fol xmf$k$half
        set sw xmnr$k$half
        set yr [stagey $j r]
        mos $eb $lvt 0.42 10 1 $xe [stagey $j b]
        mos $ea $lvt 0.42 10 1 $xe [stagey $j a]
        mos $dio $lvt 0.42 20 1 $xe $yr
        mos $fol $lvt 1 2 1 [expr {$xe - $s * 12.93}] $yr
        mos $sw $nch 0.42 0.5 1 [expr {$xe + $s * 12.68}] $yr

        # element pair, sources and well on mk
        tie $eb $outer
        tie $ea $outer
        stackties [list $eb $ea]
        rect nwell [expr {$xe - 10.98}] [expr {[geom $ea cy] - 1.305}] \
            [expr {$xe + 10.98}] [expr {[geom $eb cy] + 1.305}]

        # follower and diode, sources and well on fk
        tie $dio $in
        tie $fol $outer
        tie $sw $outer
        if {$s < 0} { bridge $dio $fol [expr {$yr - 0.4}] [expr {$yr + 0.4}] } \
        else        { bridge $fol $dio [expr {$yr - 0.4}] [expr {$yr + 0.4}] }
        rect nwell [expr {$xe + $s * 10.98}] [expr {$yr - 1.595}] \
            [expr {$xe - $s * 14.91}] [expr {$yr + 1.595}]

        # gate line gk, with the diode's drain and the restore switch
        via1 $xe [gatey $eb -1] h
        via1 $xe [gatey $ea 1] h
        via1 $xe [gatey $dio 1] h
        m2 $xe [gatey $eb -1] $xe $yr
        via1 [strip $dio $outer] $yr
        via1 [strip $sw $in] $yr
        m2 $xe $yr [strip $sw $in] $yr
        via2 $xe [stagey $j gk]
        m3 $xe [stagey $j gk] [expr {$s * ($xGate0 - 0.8 * $j)}] [stagey $j gk]

        # midpoint to the follower's gate
        set xf [geom $fol cx]
        via1 [ringx $ea [expr {-$s}]] [geom $ea cy]
        m2 [ringx $ea [expr {-$s}]] [geom $ea cy] $xf [geom $ea cy]
        m2 $xf [geom $ea cy] $xf [gatey $fol 1]
        via1 $xf [gatey $fol 1] h

        # follower source fk lands on its inner ring bar
        viastack [ringx $fol [expr {-$s}]] $yr
        m3 [ringx $fol [expr {-$s}]] $yr [expr {$s * $xJog}] $yr

        # the two wells named, for their diodes to the substrate
        pin m$k$half metal2 [ringx $ea [expr {-$s}]] [geom $ea cy]
        pin f$k$half metal3 [ringx $fol [expr {-$s}]] $yr

        # follower drain and switch source to vss, switch gate to rst
        riser [strip $fol $in] $yr [stagey $j vss]
        riser [ringx $sw $s] $yr [stagey $j vss]
        riser [geom $sw cx] [gatey $sw -1] [stagey $j rst] h
        m3 [strip $fol $in] [stagey $j vss] [expr {$s * $xVss}] [stagey $j vss]
        m3 [geom $sw cx] [stagey $j rst] [expr {$s * $xRst}] [stagey $j rst]
        via3 [expr {$s * $xVss}] [stagey $j vss]
        via3 [expr {$s * $xRst}] [stagey $j rst]

        # element drains: x(k) from XMEkB up to XME(k+1)A
        via1 [strip $eb $in] [geom $eb cy]
        via1 [strip $ea $in] [geom $ea cy]
        if {$k < 6} {
            set up xme[expr {$k + 1}]${half}a
            m2 [strip $eb $in] [geom $eb cy] [strip $up $in] [geom $up cy]
        }
    }

    # summing node at the top edge, output below the last stage
    set x [strip xme6${half}b $in]
    m2 $x [geom xme6${half}b cy] $x 1.5
    pin $sum metal2 $x 1.3
    set x [strip xme1${half}a $in]
    set yend [expr {[stagey 5 vss] - 1.2}]
    m2 $x [geom xme1${half}a cy] $x $yend
    pin $out metal2 $x [expr {$yend + 0.2}]

    m4 [expr {$s * $xVss}] [stagey 0 vss] [expr {$s * $xVss}] [stagey 5 vss]
    m4 [expr {$s * $xRst}] [stagey 0 rst] [expr {$s * $xRst}] [stagey 5 rst]
}

# ============================================================================
# Follower sources
# ============================================================================

# The ib mirror holds XMPB, XMPK, XMPT (three units), XMPA0 and the twelve
# follower sources in two columns, rows from the top:
#   D D | P6 N6 | N5 P5 | P4 N4 | K T | B A0 | T T | N3 P3 | P2 N2 | N1 P1 | D D
# The P and N followers are mirrored about the axis, and each half alternates
# columns, so the P group, the N group and the B-A0 pair share one centroid on
# the centre. K and T are not common centroid. Dummies are on vdd.
set prows {
    {xmpd_1 xmpd_2} {xmpa6p xmpa6n} {xmpa5n xmpa5p} {xmpa4p xmpa4n}
    {xmpk xmpt_1} {xmpb xmpa0} {xmpt_2 xmpt_3}
    {xmpa3n xmpa3p} {xmpa2p xmpa2n} {xmpa1n xmpa1p} {xmpd_3 xmpd_4}
}
# drain track offsets, apart where a row's two tracks cross
set poffset {
    xmpa6p -1 xmpa6n -1  xmpa5p 1 xmpa5n -1.5  xmpa4p 1 xmpa4n 1
    xmpa3p 1 xmpa3n -1   xmpa2p -1 xmpa2n -1   xmpa1p 1 xmpa1n -0.5
}
set r 0
set columns {{} {}}
foreach row $prows {
    set cy [expr {$yRowP - $r * $pitchP}]
    foreach name $row c {0 1} {
        set cx [expr {($c ? 1 : -1) * $xColP}]
        mos $name $pch 4 16 1 $cx $cy
        set outer [expr {$c ? 1 : 0}]
        set in [expr {1 - $outer}]
        lset columns $c [concat [lindex $columns $c] $name]
        if {[string match xmpd_* $name]} {
            dummy $name $c [expr {$r == 0 ? 1 : -1}]
            continue
        }
        tie $name $outer
        via1 $cx [gatey $name 1] h
        set x [strip $name $in]
        if {[regexp {xmpa(\d)([pn])} $name -> k h]} {
            set s [expr {$h eq "p" ? -1 : 1}]
            set y [expr {$cy + [dict get $poffset $name]}]
            set yr [stagey [expr {6 - $k}] r]
            viastack $x $y
            m3 $x $y [expr {$s * $xJog}] $y
            via3 [expr {$s * $xJog}] $y
            m4 [expr {$s * $xJog}] $y [expr {$s * $xJog}] $yr
            via3 [expr {$s * $xJog}] $yr
        }
    }
    bridge [lindex $row 0] [lindex $row 1] [expr {$cy - 0.4}] [expr {$cy + 0.4}]
    incr r
}
foreach column $columns { stackties $column }

# gate line ib on both columns, the diode's drain into it
set yTop [gatey xmpa6p 1]
foreach x [list [expr {-$xColP}] $xColP] {
    m2 $x $yTop $x [gatey xmpa1p 1]
}
m2 [expr {-$xColP}] $yTop $xColP $yTop
pin ib metal2 -5.0 $yTop
via1 [strip xmpb 1] [geom xmpb cy]
m2 [strip xmpb 1] [geom xmpb cy] [expr {-$xColP}] [geom xmpb cy]

# nbias, gel and fref leave down the centre on metal4
set yK [geom xmpk cy]
viastack [strip xmpk 1] $yK
m3 [strip xmpk 1] $yK -3.0 $yK
via3 -3.0 $yK
viastack [strip xmpt_1 0] $yK
m3 [strip xmpt_1 0] $yK 0 $yK
via3 0 $yK
set y [geom xmpt_2 cy]
viastack [strip xmpt_2 1] $y
viastack [strip xmpt_3 0] $y
m3 [strip xmpt_2 1] $y [strip xmpt_3 0] $y
via3 0 $y
set y [geom xmpa0 cy]
viastack [strip xmpa0 0] $y
m3 [strip xmpa0 0] $y 3.0 $y
via3 3.0 $y

set yArrayP [expr {$yRowP - 10 * $pitchP}]
rect nwell -18.195 [expr {$yArrayP - 3.095}] 18.195 [expr {$yRowP + 3.095}]

# ============================================================================
# Gate line sinks
# ============================================================================

# The sref mirror holds XMNS0 alone in the centre row and the twelve sinks in
# two columns, rows from the top:
#   D D | P6 N6 | N5 P5 | P4 N4 | S0 | N3 P3 | P2 N2 | N1 P1 | D D
# S0 sits on the centre and the P and N groups share it as their centroid,
# so the row order is common centroid. Dummies are on vss.
set nrows {
    {xmnd_1 xmnd_2} {xmns6p xmns6n} {xmns5n xmns5p} {xmns4p xmns4n}
    {xmns0}
    {xmns3n xmns3p} {xmns2p xmns2n} {xmns1n xmns1p} {xmnd_3 xmnd_4}
}
set r 0
set columns {{} {}}
foreach row $nrows {
    set cy [expr {$yRowN - $r * $pitchN}]
    if {[llength $row] == 1} {
        mos xmns0 $nch 1 8 1 0 $cy
        tie xmns0 0
        via1 0 [gatey xmns0 1] h
        m2 [expr {-$xColN}] [gatey xmns0 1] $xColN [gatey xmns0 1]
        via1 [strip xmns0 1] $cy
        m2 [strip xmns0 1] $cy $xColN $cy
        lset columns 0 [concat [lindex $columns 0] |]
        lset columns 1 [concat [lindex $columns 1] |]
        incr r
        continue
    }
    foreach name $row c {0 1} {
        set cx [expr {($c ? 1 : -1) * $xColN}]
        mos $name $nch 1 8 1 $cx $cy
        set outer [expr {$c ? 1 : 0}]
        set in [expr {1 - $outer}]
        lset columns $c [concat [lindex $columns $c] $name]
        if {[string match xmnd_* $name]} {
            dummy $name $c [expr {$r == 0 ? 1 : -1}]
            continue
        }
        tie $name $outer
        via1 $cx [gatey $name 1] h
        regexp {xmns(\d)([pn])} $name -> k h
        set s [expr {$h eq "p" ? -1 : 1}]
        set j [expr {6 - $k}]
        set xg [expr {$s * ($xGate0 - 0.8 * $j)}]
        set x [strip $name $in]
        # a P sink in the right column climbs clear of the N track
        if {$s < 0 && $c == 1} {
            set y [expr {$cy + 1.1}]
            via1 $x $cy
            m2 $x $cy $x $y
            via2 $x $y
        } else {
            set y $cy
            viastack $x $y
        }
        m3 $x $y $xg $y
        via3 $xg $y
        m4 $xg $y $xg [stagey $j gk]
        via3 $xg [stagey $j gk]
    }
    bridge [lindex $row 0] [lindex $row 1] [expr {$cy - 0.4}] [expr {$cy + 0.4}]
    incr r
}
foreach column $columns {
    foreach part [split [join $column " "] |] { if {[llength $part] > 1} { stackties $part } }
}
foreach x [list [expr {-$xColN}] $xColN] {
    m2 $x [gatey xmns6p 1] $x [gatey xmns1p 1]
}

# ============================================================================
# Reference follower
# ============================================================================

# the sinks' reference current, from a follower of vocm as the stages have
mos xmd0  $lvt 0.42 20 1 0 $yD0
mos xmd0r $lvt 0.42 20 1 0 [expr {$yD0 - 2.58}]
mos xmf0  $lvt 1 2 1 12.93 [expr {$yD0 - 1.29}]
foreach name {xmd0 xmd0r xmf0} { tie $name 0 }
stackties {xmd0 xmd0r}
bridge xmd0 xmf0 [expr {$yD0 - 0.7}] [expr {$yD0 - 0.3}]
rect nwell -10.98 [expr {$yD0 - 3.885}] 14.91 [expr {$yD0 + 1.305}]

# drains on sref, up to the S0 row
set x [strip xmd0 1]
set yS0 [geom xmns0 cy]
via1 $x [geom xmd0r cy]
m2 $x $yD0 $x [geom xmd0r cy]
viastack $x $yD0
via3 $x $yD0
m4 $x $yD0 $x $yS0
via3 $x $yS0
m3 $xColN $yS0 $x $yS0
via2 $xColN $yS0

# gates: gel from the T units, vr from the ramp, vocm from the replica
set y [gatey xmd0 1]
viastack 0 $y h
via3 0 $y
m4 0 [geom xmpt_1 cy] 0 $y
via1 0 [gatey xmd0r -1] h
via1 [geom xmf0 cx] [gatey xmf0 1] h

# fref from XMPA0 lands on the ring
set y [geom xmd0r cy]
viastack [ringx xmd0r -1] $y
pin fref metal3 [ringx xmd0r -1] $y
m3 [ringx xmd0r -1] $y 3.0 $y
via3 3.0 $y
m4 3.0 [geom xmpa0 cy] 3.0 $y

# ============================================================================
# Bias sinks
# ============================================================================

# nbias mirror in a stack below the P half, sources on the left
set y -67.8
set stack {}
foreach {name w l} {xmns_1 2 16 xmns_2 2 16 xmns_3 2 16 xmnx 1 16 xmnk 2 16 \
                    xmnst 1 16 xmnrb 0.5 20 xmnt1 0.5 20} {
    set cy [expr {$y - $w / 2.0 - 0.785}]
    mos $name $nch $w $l 1 $xStack $cy
    tie $name 0
    via1 $xStack [gatey $name 1] h
    set y [expr {$cy - $w / 2.0 - 1.285}]
    lappend stack $name
}
stackties [lrange $stack 0 5]
stackties [lrange $stack 6 7]

# gate line, the diode's drain and the nbias track
m2 $xStack [gatey xmns_1 1] $xStack $yNbias
via2 $xStack $yNbias
set x [strip xmnk 1]
via1 $x [geom xmnk cy]
m2 $x [geom xmnk cy] $xStack [geom xmnk cy]
m4 -3.0 [geom xmpk cy] -3.0 $yNbias
via3 -3.0 $yNbias

# casc drains
set x [strip xmns_1 1]
foreach name {xmns_1 xmns_2 xmns_3 xmnx} { via1 $x [geom $name cy] }
m2 $x [geom xmns_1 cy] $x [geom xmnx cy]

# drains that leave on metal4: casc, gst, rbias and tbias
drop xmnx 1 $xCasc $yCasc
drop xmnst 1 $xGst $yGst

# ============================================================================
# Replica
# ============================================================================

# replica diode on gref, sources and well on vocm, with the gst diode
mos xmr  $lvt 10 2 12 $xRep $yRep
mos xmrs $lvt 4 2 1 40.5 -84.7
mos xmnc $nch 10 1 10 28.5 -87.7
rect nwell 38.52 -81.8 42.48 -80.5

gatebar xmr 1
gatebar xmr -1
for {set k 0} {$k <= 12} {incr k} {
    set x [strip xmr $k]
    if {$k % 2} {
        rect metal1 [expr {$x - 0.115}] [expr {$yRep + 4.9}] [expr {$x + 0.115}] [gatey xmr 1]
    } else {
        via1 $x [expr {$yRep - 2.5}]
    }
}
set yVocm [expr {$yRep - 2.5}]
via1 [ringx xmr -1] $yVocm
via1 [ringx xmr 1] $yVocm
m2 [ringx xmr -1] $yVocm [ringx xmr 1] $yVocm
pin vocm metal2 [expr {$xRep + 1.145}] $yVocm
set x [geom xmf0 cx]
m2 $x [gatey xmf0 1] $x $yVocm
m2 $x $yVocm [ringx xmr -1] $yVocm

# gst diode, drain and gate down to the gst track
tie xmrs 1
set y [gatey xmrs -1]
via1 [strip xmrs 0] [geom xmrs cy]
via1 [geom xmrs cx] $y h
m2 [strip xmrs 0] [geom xmrs cy] [strip xmrs 0] $y
m2 [strip xmrs 0] $y [geom xmrs cx] $y
m2 [geom xmrs cx] $y [geom xmrs cx] $yGst
via2 [geom xmrs cx] $yGst

# cascode from casc to gref
set yC [geom xmnc cy]
gatebar xmnc 1
gatebar xmnc -1
for {set k 0} {$k <= 10} {incr k} {
    via1 [strip xmnc $k] [expr {$yC + ($k % 2 ? 2.5 : -2.5)}]
}
m2 [strip xmnc 1] [expr {$yC + 2.5}] [strip xmnc 9] [expr {$yC + 2.5}]
m2 [strip xmnc 0] [expr {$yC - 2.5}] [strip xmnc 10] [expr {$yC - 2.5}]
set x [strip xmnc 5]
m2 $x [expr {$yC + 2.5}] $x [gatey xmr -1]
via1 $x [gatey xmr -1] h
m2 [strip xmnc 4] [expr {$yC - 2.5}] [strip xmnc 4] $yCasc
via2 [strip xmnc 4] $yCasc
riser [expr {$x + 0.645}] [gatey xmnc -1] $yNbias h

m3 $xStack $yNbias [expr {$x + 0.645}] $yNbias
m3 $xCasc $yCasc [strip xmnc 4] $yCasc
m3 $xGst $yGst [geom xmrs cx] $yGst

# ============================================================================
# Ramp, timer, detector and logic
# ============================================================================

# pfet row bottom-aligned on yT, nfet row top-aligned on yN
set y [expr {$yT - 1.0}]
foreach net {tbias rbias vr vt vtb done rst en enb live senseb sense rd1 rd2 gst vss} {
    track $net $y
    set y [expr {$y - 0.8}]
}
set yN [expr {$y - 0.3}]

# pfet row, every ring on vdd
set x -48.23
set x [prow xmpvt $pch 1 2 1 $x]
set x [prow xmpt1 $pch 8 2 1 $x]
set xChain [expr {$x + 8.715}]
set x [expr {$x + 17.93}]
set x [prow xmip2 $pch 0.42 4 1 $x]
foreach name {xmip3 xmip4 xmip5 xmip1 xmip1l xmpi2} { set x [prow $name $pch 1 0.5 1 $x] }
set x [prow xmpi1 $pch 1 2 1 $x]
set x [prow xmph sky130_fd_pr__pfet_01v8_hvt 0.5 10 1 $x]
set x [prow xmprd $pch 10 1 8 $x]
set xMirror [expr {$x + 8.715}]
set xRowEnd [expr {$x + 17.43}]

# timer chain, four 0.5/16 pfets with XMPT2 on top
set chain {xmpt5 xmpt4 xmpt3 xmpt2}
set k 0
foreach name $chain {
    mos $name $pch 0.5 16 1 $xChain [expr {$yT + 1.08 + $k * 2.66}]
    via1 $xChain [gatey $name 1] h
    via1 $xChain [gatey $name -1] h
    incr k
}
foreach {a b k} {xmpt5 xmpt4 1 xmpt4 xmpt3 0 xmpt3 xmpt2 1} {
    via1 [strip $a $k] [geom $a cy]
    via1 [strip $b $k] [geom $b cy]
    m2 [strip $a $k] [geom $a cy] [strip $b $k] [geom $b cy]
}
tie xmpt2 0
stackties $chain
m2 $xChain [gatey xmpt2 1] $xChain [gatey xmpt5 -1]
to tbias $xChain [gatey xmpt5 -1] h
tostrip vt xmpt5 0

# ramp mirror, XMIR2 below XMIR1, irm between them
foreach name {xmir2 xmir1} k {0 1} {
    mos $name $pch 0.5 16 1 $xMirror [expr {$yT + 1.08 + $k * 2.66}]
    via1 $xMirror [gatey $name 1] h
    via1 $xMirror [gatey $name -1] h
}
via1 [strip xmir2 1] [geom xmir2 cy]
via1 [strip xmir1 1] [geom xmir1 cy]
m2 [strip xmir2 1] [geom xmir2 cy] [strip xmir1 1] [geom xmir1 cy]
tie xmir1 0
stackties {xmir2 xmir1}
m2 $xMirror [gatey xmir1 1] $xMirror [gatey xmir2 -1]
to rbias $xMirror [gatey xmir2 -1] h
tostrip vr xmir2 0

# The tbias diode keeps the schematic's single 8 um finger, because the timer
# current follows the model's width bin.
set x [strip xmpt1 1]
rect metal1 [expr {$x - 0.4}] [expr {[gatey xmpt1 -1] - 0.115}] [expr {$x + 0.115}] [expr {[geom xmpt1 cy] - 3.9}]
tie xmpt1 0
to tbias [geom xmpt1 cx] [gatey xmpt1 -1] h

# rbias diode, eight fingers with the odd strips on the gate
set yP [geom xmprd cy]
gatebar xmprd 1
gatebar xmprd -1
for {set k 0} {$k <= 8} {incr k} {
    set x [strip xmprd $k]
    if {$k % 2} {
        rect metal1 [expr {$x - 0.115}] [expr {$yP + 4.9}] [expr {$x + 0.115}] [gatey xmprd 1]
    } else {
        via1 $x [expr {$yP + 2.5}]
    }
}
via1 [ringx xmprd -1] [expr {$yP + 2.5}]
via1 [ringx xmprd 1] [expr {$yP + 2.5}]
m2 [ringx xmprd -1] [expr {$yP + 2.5}] [ringx xmprd 1] [expr {$yP + 2.5}]
to rbias [expr {[geom xmprd cx] + 0.645}] [gatey xmprd -1] h

# logic pfets
foreach name {xmpvt xmip2 xmip3 xmip4 xmip1 xmpi2 xmpi1 xmph} { tie $name 0 }
foreach name {xmip5 xmip1l} { tie $name 1 }
tostrip vtb xmip2 1
to vt [geom xmip2 cx] [gatey xmip2 -1] h
tostrip vt xmpvt 1
to vtb [geom xmpvt cx] [gatey xmpvt -1] h
tostrip done xmip3 1
to vtb [geom xmip3 cx] [gatey xmip3 -1] h
foreach {a b net} {xmip4 xmip5 rst xmip1 xmip1l enb} {
    set y [geom $a cy]
    via1 [strip $a 1] $y
    via1 [strip $b 0] $y
    m2 [strip $a 1] $y [strip $b 0] $y
    to $net [expr {([strip $a 1] + [strip $b 0]) / 2.0}] $y jog
}
to en [geom xmip4 cx] [gatey xmip4 -1] h
to done [geom xmip5 cx] [gatey xmip5 -1] h
to en [geom xmip1 cx] [gatey xmip1 -1] h
to live [geom xmip1l cx] [gatey xmip1l -1] h
tostrip live xmpi2 1
to senseb [geom xmpi2 cx] [gatey xmpi2 -1] h
tostrip senseb xmpi1 1
to sense [geom xmpi1 cx] [gatey xmpi1 -1] h
tostrip sense xmph 1
to vss [geom xmph cx] [gatey xmph -1] h

set prow {xmpvt xmpt1 xmpt5 xmip2 xmip3 xmip4 xmip5 xmip1 xmip1l xmpi2 xmpi1 xmph xmprd xmir2}
foreach left [lrange $prow 0 end-1] right [lrange $prow 1 end] {
    bridge $left $right [expr {$yT + 0.8}] [expr {$yT + 1.3}]
}
rect nwell -48.495 [expr {$yT - 0.265}] [expr {$xRowEnd + 0.265}] [expr {$yT + 11.925}]

# nfet row
set x -39.0
set x [nrow xmndis 2 0.5 $x]
set x [nrow xmin2 0.42 4 $x]
foreach name {xmin3 xmin5 xmin4 xmin1l xmin1 xmni2} { set x [nrow $name 0.5 0.5 $x] }
set x [nrow xmni1 0.42 2 $x]
foreach name {xmnen xmnhy xmnvr} { set x [nrow $name 1 0.5 $x] }

foreach name {xmndis xmin2 xmin3 xmin5 xmin1l xmni2 xmni1 xmnen} { tie $name 0 }
tostrip vt xmndis 1
to enb [geom xmndis cx] [gatey xmndis 1] h
tostrip vtb xmin2 1
to vt [geom xmin2 cx] [gatey xmin2 1] h
tostrip done xmin3 1
to vtb [geom xmin3 cx] [gatey xmin3 1] h
foreach {a b} {xmin5 xmin4 xmin1l xmin1 xmnen xmnhy} {
    set y [geom $a cy]
    via1 [strip $a 1] $y
    via1 [strip $b 0] $y
    m2 [strip $a 1] $y [strip $b 0] $y
}
to done [geom xmin5 cx] [gatey xmin5 1] h
tostrip rst xmin4 1
to en [geom xmin4 cx] [gatey xmin4 1] h
to live [geom xmin1l cx] [gatey xmin1l 1] h
tostrip enb xmin1 1
to en [geom xmin1 cx] [gatey xmin1 1] h
tostrip live xmni2 1
to senseb [geom xmni2 cx] [gatey xmni2 1] h
tostrip senseb xmni1 1
to sense [geom xmni1 cx] [gatey xmni1 1] h
to rd2 [expr {([strip xmnen 1] + [strip xmnhy 0]) / 2.0}] [geom xmnen cy] jog
to en [geom xmnen cx] [gatey xmnen 1] h
tostrip rd1 xmnhy 1
to senseb [geom xmnhy cx] [gatey xmnhy 1] h
tostrip vr xmnvr 1
to rst [geom xmnvr cx] [gatey xmnvr 1] h
tostrip gst xmnvr 0

set nrow {xmndis xmin2 xmin3 xmin5 xmin4 xmin1l xmin1 xmni2 xmni1 xmnen xmnhy xmnvr}
foreach left [lrange $nrow 0 end-1] right [lrange $nrow 1 end] {
    bridge $left $right [expr {$yN - 1.3}] [expr {$yN - 0.8}]
}

# links from above: bias drains, gst, vr and the stage trunks
drop xmnt1 1 $xTbias [landing tbias $xTbias]
drop xmnrb 1 $xRbias [landing rbias $xRbias]
down gst [geom xmrs cx] $yGst
m2 0 [gatey xmd0r -1] 0 -102.5
via2 0 -102.5
down vr 0 -102.5
foreach s {-1 1} {
    down rst [expr {$s * $xRst}] [stagey 5 rst]
    down vss [expr {$s * $xVss}] [stagey 5 vss]
}
set x [strip xmf0 1]
viastack $x [geom xmf0 cy]
down vss $x [geom xmf0 cy]

# ============================================================================
# Resistors and capacitors
# ============================================================================

resistor xrd1 50 40 -34.575 [expr {$yB - 27.645}]
resistor xrd2 50 20 -8.525 [expr {$yB - 27.645}]
resistor xrl 50 20 9.225 [expr {$yB - 27.645}]
mos xmcf $nch 20 20 1 29.065 [expr {$yB - 10.785}]
tie xmcf 0
tie xmcf 1

# resistor ends, all at the top edge
set yEnd [segmenttop xrd1]
set a [segment xrd1 39]
set b [segment xrd2 0]
via1 $a $yEnd
via1 $b $yEnd
m2 $a $yEnd $b $yEnd
set x [expr {($a + $b) / 2.0}]
via2 $x $yEnd
down rd1 $x $yEnd
set x [segment xrd1 0]
via1 $x $yEnd
m2 $x $yEnd -47.5 $yEnd
via2 -47.5 $yEnd
down sense -47.5 $yEnd
set x [segment xrd2 19]
viastack $x $yEnd v 3
set ty [landing rd2 $x]
m4 $x $yEnd $x $ty
via3 $x $ty
set y [gatey xmcf 1]
viastack [geom xmcf cx] $y h
down sense [geom xmcf cx] $y

# gel from the XMD0 gate, gref from the cascode's drains
set xGel [segment xrl 0]
set y [gatey xmd0 1]
m3 0 $y $xGel $y
via3 $xGel $y
viastack $xGel $yEnd v 3
m4 $xGel $y $xGel $yEnd
set x [segment xrl 19]
set xGref [strip xmnc 9]
set y -135.0
viastack $x $yEnd v 3
m4 $x $yEnd $x $y
via3 $x $y
m3 $x $y $xGref $y
via3 $xGref $y
set yC [expr {[geom xmnc cy] + 2.5}]
via2 $xGref $yC
via3 $xGref $yC
m4 $xGref $yC $xGref $y

# ramp capacitor, two 3-finger halves on vdd with their gates on vr
set names {xmcr_1 xmcr_2}
foreach name $names k {0 1} {
    set cy [expr {$yB2 - 10.83 - $k * 22.16}]
    mos $name $lvt 20 20 3 -20.5 $cy
    gatebar $name 1
    gatebar $name -1
    for {set i 0} {$i <= 3} {incr i} { via1 [strip $name $i] $cy }
    via1 [ringx $name -1] $cy
    via1 [ringx $name 1] $cy
    m2 [ringx $name -1] $cy [ringx $name 1] $cy
    via2 -48.0 $cy
    m3 $xVdd $cy -48.0 $cy
    via3 $xVdd $cy
}
via1 -20.5 [gatey xmcr_1 -1] h
via1 -20.5 [gatey xmcr_2 1] h
m2 -20.5 [gatey xmcr_1 -1] -20.5 [gatey xmcr_2 1]
set x [expr {([strip xmcr_1 0] + [strip xmcr_1 1]) / 2.0}]
set y [gatey xmcr_1 1]
viastack $x $y h
down vr $x $y
rect nwell -51.77 [expr {[ringy xmcr_2 -1] - 0.265}] 10.77 [expr {[ringy xmcr_1 1] + 0.265}]

lassign [mim xct_2 2 3 12.5 [expr {$yB2 - 0.5}]] left bottom right top bar
rect metal3 $right [expr {$top - 1.0}] [expr {$xVss + 0.3}] $top
set yVssRight [expr {$top - 0.5}]
via3 $xVss $yVssRight
set ty [landing vt 43.0]
via3 43.0 $ty
m4 43.0 $ty 43.0 $bar
set yLink [expr {$bottom - 0.6}]
lassign [mim xct_1 4 2 -49.5 [expr {$yLink - 2.1}]] left bottom right top bar
rect metal4 13.5 $bar 14.5 [expr {$yLink + 1.5}]
rect metal3 [expr {-$xVss - 0.3}] [expr {$top - 1.0}] $left $top
set yVssLeft [expr {$top - 0.5}]
via3 [expr {-$xVss}] $yVssLeft

# ============================================================================
# Supplies
# ============================================================================

# vdd on metal4 down the left edge, to the ib mirror, the pfet row and XMCR
set y -2.3
viastack [ringx xmpd_1 -1] $y
m3 [ringx xmpd_1 -1] $y $xVdd $y
via3 $xVdd $y
set y [expr {$yT + 5.0}]
viastack [ringx xmpt1 -1] $y
m3 [ringx xmpt1 -1] $y $xVdd $y
via3 $xVdd $y
m4 $xVdd -2.3 $xVdd [geom xmcr_2 cy]
pin vdd metal4 $xVdd -150.0

# vss trunks from the stages to the capacitor sheets
m4 [expr {-$xVss}] [stagey 5 vss] [expr {-$xVss}] $yVssLeft
m4 $xVss [stagey 5 vss] $xVss $yVssRight
pin vss metal4 $xVss -150.0

# Taps alone would leave these sources on the substrate or well only, so
# their rings are joined to vss (or vocm) with metal.
set y [geom xmnd_3 cy]
viastack [ringx xmnd_3 -1] $y
down vss [ringx xmnd_3 -1] $y
foreach name {xmnk xmnt1} {
    set y [geom $name cy]
    viastack [ringx $name -1] $y
    m3 [ringx $name -1] $y [expr {-$xVss}] $y
    via3 [expr {-$xVss}] $y
}
foreach name {xmnc xmcf} {
    set y [geom $name cy]
    viastack [ringx $name 1] $y
    m3 [ringx $name 1] $y $xVss $y
    via3 $xVss $y
}
to vss [ringx xmndis -1] [geom xmndis cy]
set x [ringx xmns4p -1]
via1 $x [geom xmns4p cy]
via1 $x [geom xmns3n cy]
m2 $x [geom xmns4p cy] $x [geom xmns3n cy]
set y [expr {$yS0 - 0.5}]
viastack [ringx xmns0 -1] $y
m3 [ringx xmns0 -1] $y $x $y
via2 $x $y
set x [ringx xmrs 1]
via1 $x [geom xmrs cy]
m2 $x [geom xmrs cy] $x $yVocm

tracks
set y [lindex [dict get $channel en] 0]
pin en metal3 [geom xmip4 cx] $y

# ============================================================================
# Output
# ============================================================================

select top cell
writeall force
gds write radsil_pseudores.gds
quit -noprompt
