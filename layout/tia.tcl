# ==============================================================================
# tia.tcl  TIA layout from the kit's device generators
# ==============================================================================

# A fixed seed gives the generated cells the same names on every run.
random seed 1
drc off
set out build/layout
file mkdir $out
cellname rename (UNNAMED) tia
load tia

# ------------------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------------------

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# rectangle of half sizes hx and hy about a point
proc centred {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# wire of a given width between two points on one axis
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

# Via1 cut area is 0.29 by 0.21, so it lands on a 0.16 um gate bar or a short
# contact strip without pushing first metal into the next shape.
proc via1 {x y} {
    centred metal2 $x $y 0.2 0.2
    centred via1 $x $y 0.145 0.105
}

proc via {level x y} {
    set lower metal$level
    set upper metal[expr {$level + 1}]
    centred $lower $x $y 0.2 0.2
    centred $upper $x $y 0.2 0.2
    centred via$level $x $y 0.19 0.19
}

# ------------------------------------------------------------------------------
# pins, stubs and tracks
# ------------------------------------------------------------------------------

# Every terminal ends in a pin, a point on third metal in the device row or on
# fifth metal above and below it, from which a stub runs to the channel.
set pins {}

proc pin {net x y layer} {
    lappend ::pins [list $net [snap $x] [snap $y] $layer]
}

# device instance: bounding box, child box and labels in the parent's frame
proc place {name generator flip args} {
    global geometry
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    if {$flip} {sideways}
    lassign [box values] bx1 by1 bx2 by2
    set child [instance list celldef]
    load $child
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    set labels {}
    for {set p [port first]} {$p != -1} {set p [port $p next]} {
        set label [port $p name]
        findlabel $label
        lassign [box values] lx ly
        lappend labels $label [list $lx $ly]
    }
    load tia
    dict set geometry $name [list $bx1 $by1 $bx2 $by2 $cx1 $cy1 $flip $labels]
    select clear
}

proc shift {name x y} {
    global geometry
    select cell $name
    move to [snap $x]um [snap $y]um
    lassign [box values] bx1 by1 bx2 by2
    set g [dict get $geometry $name]
    dict set geometry $name [lreplace $g 0 3 $bx1 $by1 $bx2 $by2]
    select clear
}

# label position in the parent frame
proc at {name label} {
    global geometry
    lassign [dict get $geometry $name] bx1 by1 bx2 by2 cx1 cy1 flip labels
    lassign [dict get $labels $label] lx ly
    if {$flip} {
        set x [expr {$bx2 - ($lx - $cx1)}]
    } else {
        set x [expr {$bx1 + ($lx - $cx1)}]
    }
    return [list $x [expr {$by1 + ($ly - $cy1)}]]
}

proc extent {name} {
    global geometry
    return [lrange [dict get $geometry $name] 0 3]
}

# ------------------------------------------------------------------------------
# transistor
# ------------------------------------------------------------------------------

# Fingers are strapped on second metal. Wide fingers take both straps inside
# the device. Narrow ones jog to a strap above the guard ring (drain) or below
# it (source). nets: drain gate source bulk. side 1 puts the drain stub right.
proc mos {name model x y w l nf nets {side 1} {copies 1}} {
    lassign $nets drain gate source bulk
    set finger [expr {$w / $nf}]
    set top $y
    for {set copy 0} {$copy < $copies} {incr copy} {
        set cell $name$copy
        place $cell $model [expr {$side < 0}] w $finger l $l nf $nf guard 1 conn_gates 1 \
            viasrc 0 viadrn 0 viagate 0
        shift $cell $x $top
        lassign [extent $cell] x1 y1 x2 y2
        set top [expr {$y2 + 1.6}]

        # Columns alternate from the drain, or from the source where the
        # finger count is even, so that the drains are inner columns as the
        # kit's model assumes.
        lassign [at $cell [expr {$nf == 1 ? "D" : "D0"}]] first ycentre
        lassign [at $cell [expr {$nf == 1 ? "S" : "S1"}]] second
        set pitch [expr {$second - $first}]
        set last [expr {$first + $nf * $pitch}]
        lassign [at $cell B] - ybulk
        set ring [expr {$ycentre - $ybulk}]
        lassign [at $cell G] xgate ygate

        set dstub [expr {$last + $side * 1.3}]
        set sstub [expr {$first - $side * 1.3}]
        set bstub [expr {$first - $side * 0.45}]

        if {$finger >= 1.2} {
            set ydrain [expr {$ycentre + $finger / 2.0 - 0.4}]
            set ysource [expr {$ycentre - $finger / 2.0 + 0.4}]
            for {set i 0} {$i <= $nf} {incr i} {
                set xc [expr {$first + $i * $pitch}]
                if {($i + $nf) % 2} {via1 $xc $ydrain} else {via1 $xc $ysource}
            }
        } else {
            set ydrain [expr {$ycentre + $ring + 0.6}]
            set ysource [expr {$ycentre - $ring - 0.6}]
            for {set i 0} {$i <= $nf} {incr i} {
                set xc [expr {$first + $i * $pitch}]
                centred metal1 $xc $ycentre 0.25 0.1
                via1 $xc $ycentre
                if {($i + $nf) % 2} {
                    wire metal2 $xc $ycentre $xc $ydrain
                } else {
                    wire metal2 $xc $ycentre $xc $ysource
                }
            }
        }
        wire metal2 $first $ydrain $dstub $ydrain
        wire metal2 $sstub $ysource $last $ysource
        via 2 $dstub $ydrain
        via 2 $sstub $ysource
        # gate contacts at both ends, small on a single finger, for the area rule
        foreach yg [list $ygate [expr {2 * $ycentre - $ygate}]] {
            centred metal1 $xgate $yg 0.3 0.105
        }
        via1 $xgate $ygate
        via 2 $xgate $ygate
        via1 $bstub $ybulk
        via 2 $bstub $ybulk

        # Copies stack upwards, and their stubs run through the copy above,
        # which has the same nets in the same places.
        if {$copy == $copies - 1} {
            pin $drain $dstub $ydrain metal3
            pin $source $sstub $ysource metal3
            pin $gate $xgate $ygate metal3
            pin $bulk $bstub $ybulk metal3
        } else {
            set next [expr {$top + 0.1}]
            foreach xs [list $dstub $sstub $xgate $bstub] ys [list $ydrain $ysource $ygate $ybulk] {
                wire metal3 $xs $ys $xs [expr {$next + 4.0}]
            }
        }
    }
    return [list [expr {min($x1, $sstub, $dstub) - 0.3}] [expr {max($x2, $sstub, $dstub) + 0.3}]]
}

# ------------------------------------------------------------------------------
# resistors
# ------------------------------------------------------------------------------

# A long resistor is drawn as a row of straight segments joined at alternate
# ends on first metal. LVS adds the segments back into one resistor. Below the
# channel a top head takes its stub in place and a bottom head jogs aside.
# Above it (above 1) both heads drop to fifth metal, which runs down over the
# segments.
proc res {name model x y w l nets {side 1} {above 0} {segment 30.0}} {
    lassign $nets a b
    set count [expr {int(ceil(double($l) / $segment - 1e-6))}]
    set each [snap [expr {double($l) / $count}]]
    set rest [snap [expr {$l - $each * ($count - 1)}]]
    set pitch [expr {$w + 0.9}]
    for {set i 0} {$i < $count} {incr i} {
        set length [expr {$i == $count - 1 ? $rest : $each}]
        place $name$i $model 0 w $w l $length guard 0 bar 0 vias 0
        lassign [extent $name$i] x1 y1 x2 y2
        shift $name$i [expr {$x + $side * $i * $pitch - ($side < 0 ? $x2 - $x1 : 0)}] $y
        set top($i) [at $name$i R1]
        set bottom($i) [at $name$i R2]
    }
    set last [expr {$count - 1}]
    for {set i 1} {$i < $count} {incr i} {
        set j [expr {$i - 1}]
        if {$i % 2} {lassign $bottom($j) xa ya; lassign $bottom($i) xb yb} \
        else        {lassign $top($j) xa ya; lassign $top($i) xb yb}
        rect metal1 $xa [expr {min($ya, $yb) - 0.145}] $xb [expr {max($ya, $yb) + 0.145}]
    }

    # ends
    set ends [list $top(0) [expr {$last % 2 ? $top($last) : $bottom($last)}]]
    set xb [lindex $ends 1 0]
    foreach end $ends net [list $a $b] {
        lassign $end xe ye
        centred metal1 $xe $ye 0.25 0.13
        via1 $xe $ye
        if {$above && $count == 1 && $net eq $b} {
            set xb [expr {$xe + $side * ($w / 2.0 + 0.9)}]
            wire metal2 $xe $ye $xb $ye
            foreach level {2 3 4} {via $level $xb $ye}
            pin $net $xb $ye metal5
        } elseif {$above} {
            foreach level {2 3 4} {via $level $xe $ye}
            pin $net $xe $ye metal5
        } elseif {$ye > $y + 1.0} {
            via 2 $xe $ye
            pin $net $xe $ye metal3
        } else {
            set xb [expr {$xe + $side * ($w / 2.0 + 0.9)}]
            wire metal2 $xe $ye $xb $ye
            via 2 $xb $ye
            pin $net $xb $ye metal3
        }
    }
    return [list [expr {min($x, $xb, $x + $side * $count * $pitch) - 0.3}] \
                 [expr {max($x, $xb, $x + $side * $count * $pitch) + 0.3}]]
}

# ------------------------------------------------------------------------------
# capacitors
# ------------------------------------------------------------------------------

# x moved left in 0.9 um steps until no fifth metal pin placed so far is near,
# so that stubs rising from below meet none coming down from above
proc clear {x} {
    while {1} {
        set free 1
        foreach p $::pins {
            if {[lindex $p 3] eq "metal5" && abs([lindex $p 1] - $x) < 1.5} {set free 0}
        }
        if {$free} {return $x}
        set x [expr {$x - 0.9}]
    }
}

# MIM between fifth and top metal, one or more side by side. The top plate
# comes out through a top metal strap and a top via beside the bottom plate.
# Both plates of each cap end in pins on fifth metal. Their stubs run down to
# the channel from caps above it (toward -1) and up from caps below the device
# row (toward 1). The bottom plate's pin is on the side given.
proc cap {name x y w l nets toward {side 1} {columns 1}} {
    lassign $nets plate bottom
    set xs $x
    for {set i 0} {$i < $columns} {incr i} {
        place $name$i cap_cmim 0 w $w l $l
        shift $name$i $xs $y
        lassign [extent $name$i] x1 y1 x2 y2
        lassign [at $name$i C1] xc yc
        if {$toward > 0} {
            set xc [clear $xc]
        }
        set edge [expr {$toward < 0 ? $y1 : $y2}]
        set near [expr {$edge + $toward * 1.2}]
        set far [expr {$edge + $toward * 3.2}]
        set middle [expr {($near + $far) / 2.0}]
        rect metal6 [expr {$xc - 1.5}] $far [expr {$xc + 1.5}] $yc
        rect metal5 [expr {$xc - 1.5}] $near [expr {$xc + 1.5}] $far
        centred via5 $xc $middle 0.5 0.5
        pin $plate $xc $middle metal5
        set xb [expr {$side > 0 ? $x2 - 1.0 : $x1 + 1.0}]
        if {$toward > 0} {set xb [clear $xb]}
        pin $bottom $xb $edge metal5
        if {$i == 0} {set left $x1}
        set xs [expr {$x2 + 3.0}]
    }
    return [list $left [expr {$xs - 3.0}]]
}

# ------------------------------------------------------------------------------
# channel
# ------------------------------------------------------------------------------

# Each net gets one track on fourth metal between its outermost pins. Nets that
# do not overlap share a row, taken in the order given, so the drains and the
# inputs sit next to the device row. Beside the track of a quiet net only other
# quiet nets may run, which keeps the drains and follower gates clear of their
# neighbours. Vias onto a track stay within its width, so that two of them side
# by side leave no notch.
proc channel {ybase order {quiet {}}} {
    global pins tracks
    set nets {}
    foreach p $pins {dict lappend nets [lindex $p 0] $p}
    foreach net [dict keys $nets] {if {$net ni $order} {lappend order $net}}
    set rows {}
    set stubs {}
    foreach net $order {
        set xs {}
        foreach p [dict get $nets $net] {lappend xs [lindex $p 1]}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        set row 0
        while {1} {
            set free 1
            foreach span [lindex $rows $row] {
                lassign $span a b
                if {$x1 < $b + 1.0 && $x2 > $a - 1.0} {set free 0}
            }
            foreach next [list [expr {$row - 1}] [expr {$row + 1}]] {
                if {$next < 0} continue
                foreach span [lindex $rows $next] {
                    lassign $span a b other
                    if {(($other in $quiet) != ($net in $quiet)) && $x1 < $b + 1.0 && $x2 > $a - 1.0} {
                        set free 0
                    }
                }
            }
            if {$free} break
            incr row
        }
        while {[llength $rows] <= $row} {lappend rows {}}
        lset rows $row [concat [lindex $rows $row] [list [list $x1 $x2 $net]]]
        set y [expr {$ybase + 0.6 + $row * 0.8}]
        wire metal4 $x1 $y $x2 $y 0.3
        dict set tracks $net [list $x1 $x2 $y]
        foreach p [dict get $nets $net] {
            lassign $p - x yp layer
            lappend stubs [list $net $layer $x [expr {min($yp, $y)}] [expr {max($yp, $y)}]]
            if {$layer eq "metal3"} {
                wire metal3 $x $yp $x $y 0.2
                centred metal3 $x $y 0.2 0.2
                centred via3 $x $y 0.145 0.105
            } else {
                wire metal5 $x $yp $x $y 0.3
                centred metal5 $x $y 0.2 0.2
                centred via4 $x $y 0.145 0.105
            }
        }
    }

    # stubs of two nets on one layer must not meet
    set clashes {}
    foreach a $stubs {
        foreach b $stubs {
            lassign $a neta layera xa a1 a2
            lassign $b netb layerb xb b1 b2
            if {$neta < $netb && $layera eq $layerb && abs($xa - $xb) < 0.65
                    && $a1 < $b2 + 0.5 && $b1 < $a2 + 0.5} {
                lappend clashes "$layera $neta at $xa, $netb at $xb"
            }
        }
    }
    if {[llength $clashes]} {error "stubs meet: [join $clashes {; }]"}
    return [expr {$ybase + 0.6 + [llength $rows] * 0.8 + 0.6}]
}

proc terminal {net side index} {
    global tracks
    lassign [dict get $tracks $net] x1 x2 y
    set x [expr {$side < 0 ? $x1 + 0.2 : $x2 - 0.2}]
    centred metal4 $x $y 0.2 0.2
    label $net c metal4
    port make $index
}

# ------------------------------------------------------------------------------
# floorplan
# ------------------------------------------------------------------------------

# The device row holds the transistors, the degeneration resistor and the OTA
# gate resistor, with the channel above it, so that their stubs stay short. The
# coupling capacitors and the other resistors sit above the channel, near the
# nodes they load, and the large capacitors below the device row. The main half
# runs from its input at the left inwards; the dummy is its mirror image about
# the axis, slot for slot, and - leaves a slot empty. In the nets, @ names the
# half, and IN and OUT its input and output. A resistor's finger column holds
# its number of segments.
proc half {side devices} {
    global axis slots
    if {$side > 0} {
        set names {IN in OUT outp @ main}
    } else {
        set names {IN in_dummy OUT outdummy @ dummy}
    }
    set cursor 0.0
    set slot 0
    foreach {kind name model w l nf nets} $devices {
        incr slot
        if {$kind eq "-"} continue
        set nets [string map $names $nets]
        set cell [string map $names $name]
        if {$side > 0} {
            set x [expr {$cursor + 2.0}]
        } else {
            set x [expr {2 * $axis - [dict get $slots $slot]}]
        }
        if {$kind eq "mos"} {
            set span [mos $cell $model $x 0 $w $l $nf $nets $side]
            set edge [lindex [extent ${cell}0] 2]
        } else {
            set span [res $cell $model $x 0 $w $l $nets $side 0 [expr {double($l) / $nf}]]
            set edge $x
        }
        if {$side > 0} {dict set slots $slot $edge}
        set cursor [expr {[lindex $span 1] + 1.5}]
    }
    return $cursor
}

set devices {
    mos xmsink@     sg13_lv_nmos 40 0.5  8  {IN sinkgate sinkmain vss}
    res xrdegen@    rppd         4  7.6  1  {sinkmain vss}
    mos xmboost@    sg13_lv_nmos 64 0.2  8  {boost@ IN vss vss}
    mos xmcasc@     sg13_lv_nmos 24 0.13 4  {reg@ casc boost@ vss}
    mos xmcg@       sg13_lv_nmos 16 0.2  4  {drain@ reg@ IN vss}
    mos xmclamp@    sg13_lv_nmos 4  0.13 1  {vdd reg@ drain@ vss}
    res xrota@      rhigh        0.5 31  4  {drain@ otagate@}
    mos xmota@      sg13_lv_nmos 2  1    1  {ota@ otagate@ otatail vss}
    mos xmfollow@   sg13_lv_pmos 20 0.13 4  {OUT follow@ vss OUT}
    mos xmsource@   sg13_lv_pmos 60 0.3  12 {vdd psource OUT vdd}
}
set axis 0.0
set slots {}
set mainend [half 1 $devices]

# Bias and the rest of the sink loop, between the halves. Each 20-unit device
# is drawn as two stacks of two five-finger copies.
set cursor [expr {$mainend + 1.0}]
foreach {kind name model w l nf nets copies} {
    mos xmbias          sg13_lv_nmos 20  1   4 {ibias ibias vss vss}          1
    mos xmbiascopy      sg13_lv_nmos 20  1   4 {pbias ibias vss vss}          1
    mos xmpdiode        sg13_lv_pmos 10  0.3 2 {pbias pbias vdd vdd}          1
    mos xmotatail       sg13_lv_nmos 0.4 1   1 {otatail ibias vss vss}        1
    mos xmotaup         sg13_lv_pmos 1   2   1 {sinkgate otamain vdd vdd}     1
    mos xmotaloadmaina  sg13_lv_pmos 5   2   5 {otamain otamain vdd vdd}      2
    mos xmotaloadmainb  sg13_lv_pmos 5   2   5 {otamain otamain vdd vdd}      2
    mos xmotaloaddummya sg13_lv_pmos 5   2   5 {otadummy otadummy vdd vdd}    2
    mos xmotaloaddummyb sg13_lv_pmos 5   2   5 {otadummy otadummy vdd vdd}    2
    mos xmotacopya      sg13_lv_pmos 5   2   5 {otacopy otadummy vdd vdd}     2
    mos xmotacopyb      sg13_lv_pmos 5   2   5 {otacopy otadummy vdd vdd}     2
    mos xmotadiodea     sg13_lv_nmos 1.5 2   5 {otacopy otacopy vss vss}      2
    mos xmotadiodeb     sg13_lv_nmos 1.5 2   5 {otacopy otacopy vss vss}      2
    mos xmotadown       sg13_lv_nmos 0.3 2   1 {sinkgate otacopy vss vss}     1
} {
    set x [expr {$cursor + 2.0}]
    set span [mos $name $model $x 0 $w $l $nf $nets 1 $copies]
    set cursor [expr {[lindex $span 1] + 1.5}]
}
set axis [expr {($cursor + $mainend) / 2.0}]

set devices [string map {
    "xmsink@     sg13_lv_nmos 40 0.5  8  {IN sinkgate sinkmain vss}"
    "xmsink@     sg13_lv_nmos 2  1    1  {IN ibias vss vss}"
    "res xrdegen@" "- xrdegen@"
} $devices]
half -1 $devices

# ------------------------------------------------------------------------------
# above the channel
# ------------------------------------------------------------------------------

set top 0.0
set bottom 0.0
dict for {name g} $geometry {
    set top [expr {max($top, [lindex $g 3])}]
    set bottom [expr {min($bottom, [lindex $g 1])}]
}
set ybase [expr {$top + 1.5}]
set yupper [expr {$ybase + 13.0}]

# x of the main half's element, mirrored for the dummy (width for a cap)
proc spot {name side x {width 0}} {
    global axis places
    if {$side > 0} {
        dict set places $name $x
        return $x
    }
    return [expr {2 * $axis - [dict get $places $name] - $width}]
}

# Per half, from the input inwards: input resistor over the sink device,
# booster and load resistors, the coupling capacitor over its drain and
# follower, the gate resistors. The dummy's output filter sits inward of its
# input resistor.
proc upper {side} {
    global axis yupper places
    if {$side > 0} {set h main; set input in} else {set h dummy; set input in_dummy}

    lassign [extent xmsink${h}0] x1 - x2
    set x [spot sink $side [expr {$side > 0 ? $x1 : $x2}]]
    set span [res xrsink$h rppd $x $yupper 2 17.2 [list $input vss] $side 1]
    if {$side < 0} {
        set x [expr {[lindex $span 0] - 1.5}]
        res xrfilter rppd $x $yupper 1 15.3 {outdummy outn} -1 1
    }

    lassign [extent xmcasc${h}0] x1 - x2
    set x [spot boost $side [expr {$side > 0 ? $x1 : $x2}]]
    set span [res xrboost$h rppd $x $yupper 2 12.3 [list vdd reg$h] $side 1]
    # load with its drain end over the common-gate drain
    set x [expr {$side > 0 ? [lindex $span 1] + 1.5 : [lindex $span 0] - 1.5}]
    lassign [extent xmcg${h}0] - - x2
    set x [spot load $side [expr {$side > 0 ? max($x, $x2 - 2.3) : $x}]]
    set span [res xrload$h rppd $x $yupper 2 23.3 [list vdd drain$h] $side 1]

    set x [spot couple $side [expr {[lindex $span 1] + 2.0}] 19.4]
    lassign [cap xccouple$h $x $yupper 18.2 18.2 [list drain$h follow$h] -1 $side] left right
    set x [expr {$side > 0 ? $right + 3.0 : $left - 3.0}]
    set span [res xrgatenear$h rhigh $x $yupper 0.5 77 [list tap$h follow$h] $side 1]
    set x [expr {$side > 0 ? [lindex $span 1] + 1.5 : [lindex $span 0] - 1.5}]
    set span [res xrgate$h rhigh $x $yupper 0.5 725 [list level tap$h] $side 1]
    return [expr {$side > 0 ? [lindex $span 1] : [lindex $span 0]}]
}
set places {}
set inner(main) [upper 1]
set inner(dummy) [upper -1]

# bias dividers and filter between them
set x [expr {$inner(main) + 2.0}]
foreach {name l nets} {
    xrpfilter  150 {pbias psource}
    xrcasctop  25  {vdd casc}
    xrcascbot  50  {casc vss}
    xrleveltop 58  {vdd level}
    xrlevelbot 13  {level vss}
} {
    set span [res $name rhigh $x $yupper 0.5 $l $nets 1 1]
    set x [expr {[lindex $span 1] + 1.5}]
}
if {$x > $inner(dummy) - 0.5} {
    error "bias resistors overrun the dummy's gate resistors by [snap [expr {$x - $inner(dummy)}]] um"
}

# junction replica over the dummy's input
lassign [extent xmboostdummy0] x1 - x2
cap xcjunction [expr {$x1 - 2.0}] $yupper 9.95 9.95 {in_dummy vss} -1 -1

# ------------------------------------------------------------------------------
# below the device row
# ------------------------------------------------------------------------------

set ylow [expr {$bottom - 8.0 - 30.2}]
lassign [extent xmsinkmain0] x1
set span [cap xcloop $x1 $ylow 29 29 {sinkgate vss} 1 1 4]
foreach {name w nets columns} {
    xcpfilter 20   {vdd psource} 1
    xccasc    20   {casc vss}    1
    xclevel   20   {level vss}   1
    xcfilter  25.8 {outn vss}    4
} {
    set span [cap $name [expr {[lindex $span 1] + 3.0}] $ylow $w $w $nets 1 1 $columns]
}

# ------------------------------------------------------------------------------
# channel and ports
# ------------------------------------------------------------------------------

set quiet {drainmain draindummy followmain followdummy}
set ceiling [channel $ybase [concat $quiet {in in_dummy}] $quiet]
puts "channel from [snap $ybase] to [snap $ceiling], upper row at [snap $yupper]"
if {$ceiling > $yupper - 0.5} {
    error "channel reaches [snap $ceiling], the upper row starts at $yupper"
}

terminal in       -1 1
terminal in_dummy  1 2
terminal outp     -1 3
terminal outn      1 4
terminal vdd      -1 5
terminal vss      -1 6
terminal ibias     1 7

select top cell
puts "tia: [box values]"
gds write $out/tia.gds
quit -noprompt
