# ==============================================================================
# tia.tcl  TIA layout from the kit's device generators
# ==============================================================================

# A fixed seed gives the generated cells the same names on every run.
random seed 1
drc off

# side of each cancelling capacitor, which may still move by about 10%
set cancel 1.75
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

# A pin also carries the half width of the metal at its end, 0.9 um for a
# capacitor's top plate pad.
proc pin {net x y layer {half 0.2}} {
    lappend ::pins [list $net [snap $x] [snap $y] $layer $half]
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

# whether fifth metal stubs at xs, moved by offset, keep 1 um from the pins of
# the shared channel's nets placed so far (1.65 um from a capacitor's pad)
proc missed {xs offset} {
    foreach p $::pins {
        lassign $p net xp - layer half
        if {$layer ne "metal5" || $net ni $::shared} continue
        foreach x $xs {
            if {abs($x + $offset - $xp) < max(1.0, $half + 0.75)} {return 0}
        }
    }
    return 1
}

# p-tap on first metal
proc ptap {x y} {
    centred psd $x $y 0.4 0.4
    centred psc $x $y 0.15 0.15
    centred metal1 $x $y 0.25 0.25
}

# n-tap on first metal, in n-well that covers the device's own up to xwell
# and top, which leaves no notch
proc ntap {x y xwell top} {
    rect nwell [expr {$x - 0.7}] [expr {$y - 0.7}] $xwell $top
    centred nsd $x $y 0.4 0.4
    centred nsc $x $y 0.15 0.15
    centred metal1 $x $y 0.25 0.25
}

# Fingers are strapped on second metal. Wide fingers take both straps inside
# the device. Narrow ones jog to a strap above the guard ring (drain) or below
# it (source). nets: drain gate source bulk. side 1 puts the drain stub right.
# The device hangs from y, and copies stack downwards. The pins are on third
# metal, or on fifth metal for the row under the shared channel, whose stubs
# rise while those of the device row come down on third metal.
proc mos {name model x y w l nf nets {side 1} {copies 1} {layer metal3}} {
    lassign $nets drain gate source bulk
    set finger [expr {$w / $nf}]
    set tiny [expr {$finger < 0.3}]
    set pmos [string match *pmos $model]
    set ceiling $y
    set upper {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        set cell $name$copy
        place $cell $model [expr {$side < 0}] w $finger l $l nf $nf guard [expr {!$tiny}] \
            conn_gates 1 viasrc 0 viadrn 0 viagate 0 botc [expr {!$tiny}]
        lassign [extent $cell] x1 y1 x2 y2
        shift $cell $x [expr {$ceiling - ($y2 - $y1)}]
        lassign [extent $cell] x1 y1 x2 y2
        set ceiling [expr {$y1 - ($tiny ? 2.6 : 1.6)}]

        # Columns alternate from the drain, or from the source where the
        # finger count is even, so that the drains are inner columns as the
        # kit's model assumes.
        lassign [at $cell [expr {$nf == 1 ? "D" : "D0"}]] first ycentre
        lassign [at $cell [expr {$nf == 1 ? "S" : "S1"}]] second
        set pitch [expr {$second - $first}]
        set last [expr {$first + $nf * $pitch}]
        lassign [at $cell G] xgate ygate
        if {$tiny} {
            set ybulk $ycentre
            set xgate [expr {$first + $pitch}]
        } else {
            lassign [at $cell B] - ybulk
        }
        set ring [expr {$ycentre - $ybulk}]

        set dstub [expr {$last + $side * 1.3}]
        set sstub [expr {$first - $side * 1.3}]
        set bstub [expr {$first - $side * 0.45}]
        if {$tiny && $pmos} {
            set bstub [expr {$sstub - $side * 1.0}]
            set ybulk [expr {$ycentre - 0.9}]
        }

        # A device with its pins on fifth metal is slid right until its stubs
        # miss those of the shared channel's nets that come down from above,
        # and measured again.
        if {$copy == 0 && $layer eq "metal5"} {
            set offset 0.0
            while {![missed [list $dstub $sstub $xgate $bstub] $offset]} {
                set offset [expr {$offset + 0.05}]
            }
            if {$offset > 0} {
                set x [expr {$x + $offset}]
                shift $cell $x $y1
                lassign [extent $cell] x1 y1 x2 y2
                foreach v {first last xgate dstub sstub bstub} {
                    set $v [expr {[set $v] + $offset}]
                }
            }
        }

        # A finger under 0.3 um leaves no room for a via between its contacts
        # and a gate bar on either side, or inside a guard ring. Such a device
        # is drawn bare, with its gate bar at the top only. Each column takes
        # its via below its contact and the gate its own above the first
        # source column, away from the drain straps that rise past it. A
        # substrate tap under the source strap's end ties the body, so such a
        # device must have its source on vss.
        if {$tiny} {
            set ydrain [expr {$ygate + 0.9}]
            set ysource [expr {$ycentre - 0.9}]
            set ycut [expr {$ycentre - 0.14}]
            for {set i 0} {$i <= $nf} {incr i} {
                set xc [expr {$first + $i * $pitch}]
                rect metal1 [expr {$xc - 0.13}] [expr {$ycentre - 0.3}] [expr {$xc + 0.13}] $ycentre
                centred via1 $xc $ycut 0.105 0.145
                if {($i + $nf) % 2} {
                    wire metal2 $xc $ycut $xc $ydrain
                } else {
                    wire metal2 $xc $ycut $xc $ysource
                }
            }
        } elseif {$finger >= 1.2} {
            set ydrain [expr {$ycentre + $finger / 2.0 - 0.4}]
            set ysource [expr {$ycentre - $finger / 2.0 + 0.4}]
            for {set i 0} {$i <= $nf} {incr i} {
                set xc [expr {$first + $i * $pitch}]
                if {($i + $nf) % 2} {via1 $xc $ydrain} else {via1 $xc $ysource}
            }
        } else {
            # At the shortest gate the columns are too close for square
            # vias, so each takes a narrow one on its contact strip. The
            # gate's via then meets the drain column, which only a diode may
            # have.
            if {abs($pitch) < 0.7 && $gate ne $drain} {
                error "$name: a short narrow gate is drawn only as a diode"
            }
            set ydrain [expr {$ycentre + $ring + 0.6}]
            set ysource [expr {$ycentre - $ring - 0.6}]
            for {set i 0} {$i <= $nf} {incr i} {
                set xc [expr {$first + $i * $pitch}]
                if {abs($pitch) < 0.7} {
                    rect metal1 [expr {$xc - 0.13}] [expr {$ycentre - 0.3}] [expr {$xc + 0.13}] [expr {$ycentre + 0.3}]
                    centred via1 $xc $ycentre 0.105 0.145
                } else {
                    centred metal1 $xc $ycentre 0.25 0.1
                    via1 $xc $ycentre
                }
                if {($i + $nf) % 2} {
                    wire metal2 $xc $ycentre $xc $ydrain
                } else {
                    wire metal2 $xc $ycentre $xc $ysource
                }
            }
        }
        # A drain listed in joins has no stub of its own. Its strap runs on
        # second metal to the stub point of the device named there, or just
        # to its own stub point where none is named.
        set joined [dict exists $::joins $cell]
        set dfirst [expr {$nf % 2 ? $first : $first + $pitch}]
        if {$joined && [dict get $::joins $cell] ne ""} {
            lassign [dict get $::stubsof [dict get $::joins $cell]] xj yj
            wire metal2 $xj $ydrain $last $ydrain
            wire metal2 $xj $ydrain $xj $yj
        } else {
            wire metal2 $dfirst $ydrain $dstub $ydrain
            if {!$joined} {via 2 $dstub $ydrain}
        }
        dict set ::stubsof $cell [list $dstub $ydrain]
        wire metal2 $sstub $ysource $last $ysource
        if {$tiny && $pmos} {
            ntap $bstub $ysource [expr {$side > 0 ? $x2 : $x1}] [expr {$ycentre + 0.3}]
            via1 $bstub $ysource
            via 2 $bstub $ysource
        } elseif {$tiny} {
            ptap $sstub $ysource
            via1 $sstub $ysource
        }
        via 2 $sstub $ysource

        # gate contact, on a bare device with its pin raised clear of the
        # source column's via, elsewhere at both ends for the area rule
        if {$tiny} {
            centred metal1 $xgate $ygate 0.15 0.105
            centred via1 $xgate $ygate 0.145 0.105
            rect metal2 [expr {$xgate - 0.145}] [expr {$ygate - 0.105}] \
                [expr {$xgate + 0.145}] [expr {$ygate + 0.4}]
            set ygate [expr {$ygate + 0.2}]
        } else {
            foreach yg [list $ygate [expr {2 * $ycentre - $ygate}]] {
                centred metal1 $xgate $yg 0.3 0.105
            }
            via1 $xgate $ygate
        }
        via 2 $xgate $ygate
        if {!$tiny} {
            via1 $bstub $ybulk
            via 2 $bstub $ybulk
        }

        # The top copy holds the pins, and each copy below joins the one
        # above it on third metal, at the same places.
        set stubs [list $dstub $ydrain $sstub $ysource $xgate $ygate]
        if {!$tiny || $pmos} {lappend stubs $bstub $ybulk}
        if {$copy == 0} {
            foreach {xs ys} $stubs net [list $drain $source $gate $bulk] {
                if {$joined && $net eq $drain} continue
                if {$xs eq ""} continue
                if {$layer eq "metal5"} {
                    via 3 $xs $ys
                    via 4 $xs $ys
                }
                pin $net $xs $ys $layer
            }
        } else {
            foreach {xs ys} $stubs {- ya} $upper {
                wire metal3 $xs $ys $xs $ya
            }
        }
        set upper $stubs
    }
    return [list [expr {min($x1, $sstub, $dstub) - 0.3}] [expr {max($x2, $sstub, $dstub) + 0.3}]]
}

# ------------------------------------------------------------------------------
# via stack
# ------------------------------------------------------------------------------

# via stack at a point from one metal up to another
proc climb {x y upper {lower metal1}} {
    set from [string index $lower end]
    set to [string index $upper end]
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 1} {via1 $x $y} else {via $level $x $y}
    }
}

# ------------------------------------------------------------------------------
# resistors
# ------------------------------------------------------------------------------

# A long resistor is drawn as a row of straight segments joined at alternate
# ends on first metal. LVS adds the segments back into one resistor. In the
# device row a top head takes its stub in place and a bottom head jogs aside.
# Elsewhere (above 1) both heads climb to fifth metal, whose stubs run over
# the segments to the channel.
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

        # Below the device rows the resistor moves outwards until both its
        # ends are clear of the stubs already placed, since its pins rise.
        if {$i == 0 && $above && $::rising} {
            set first [lindex $top(0) 0]
            set far [expr {$first + $side * ($count - 1) * $pitch}]
            set offset 0.0
            set yhead [lindex $top(0) 1]
            while {![free [expr {$first + $offset}] 0.2 $yhead]
                    || ![free [expr {$far + $offset}] 0.2 $yhead]} {
                set offset [expr {$offset + $side * 0.05}]
            }
            if {$offset != 0} {
                set x [expr {$x + $offset}]
                lassign [extent $name$i] x1 y1 x2 y2
                shift $name$i [expr {$x1 + $offset}] $y1
                set top($i) [at $name$i R1]
                set bottom($i) [at $name$i R2]
            }
        }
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

# Whether a stub rising on fifth metal from y at x to the shared channel,
# ending in a pad of half width half, misses the pins of that channel's nets
# and of the crossing nets placed so far. The stub passes every pin above its foot, and the pad meets
# those whose stubs rise from below it. Without y every pin counts.
proc free {x {half 0.2} {y -1e9}} {
    foreach p $::pins {
        lassign $p net xp yp layer width
        if {$layer ne "metal5" || ($net ni $::shared && $net ni $::crossing)} continue
        set d [expr {abs($xp - $x)}]
        if {$yp > $y - 1.2 && $d < max(0.8, $width + 0.75)} {return 0}
        if {$yp <= $y + 1.2 && $d < $half + $width + 0.6} {return 0}
    }
    return 1
}

# x moved left in 0.9 um steps until its stub is free
proc clear {x {y -1e9}} {
    while {![free $x 0.2 $y]} {set x [expr {$x - 0.9}]}
    return $x
}

# nearest x to x0 within lo to hi, in 0.1 um steps either way, that is free
proc within {x0 lo hi {half 0.2} {y -1e9}} {
    for {set step 0} {$step < 1000} {incr step} {
        foreach x [list [expr {$x0 - $step * 0.1}] [expr {$x0 + $step * 0.1}]] {
            if {$x >= $lo && $x <= $hi && [free $x $half $y]} {return $x}
        }
    }
    error "no free place for a stub between $lo and $hi"
}

# MIM between fifth and top metal, one or a column of two whose plates the
# generator joins. The top plate comes out through a top metal strap and a
# top via beside the bottom plate. Both plates end in pins on fifth metal,
# whose stubs run down to the channel from caps above it (toward -1) and up
# from caps below the device rows (toward 1). The bottom plate's pin is on the
# side given, and the top plate's pad in the middle, or near the other edge
# (outer 1).
proc cap {name x y w l nets toward {side 1} {rows 1} {outer 0}} {
    lassign $nets plate bottom
    # The generator stops at 2 um, so the kit's own minimum (MIM.a) is passed
    # down for the cancelling capacitors.
    place $name cap_cmim 0 w $w l $l nx 1 ny $rows wmin 1.14 lmin 1.14
    shift $name $x $y
    lassign [extent $name] x1 y1 x2 y2
    lassign [at $name C1] xc
    set xcentre $xc
    # pad near the edge away from the bottom plate's pin, where outer asks
    if {$outer} {
        set xc [expr {$side > 0 ? $x1 + 2.0 : $x2 - 2.0}]
        set xcentre $xc
    }
    # the strap starts inside the nearest plate
    set yc [expr {$toward > 0 ? $y2 - 4.0 : $y1 + 4.0}]
    set edge [expr {$toward < 0 ? $y1 : $y2}]
    set near [expr {$edge + $toward * 0.6}]
    set far [expr {$edge + $toward * 2.2}]
    set middle [expr {($near + $far) / 2.0}]
    if {$toward > 0} {
        set xc [within $xc [expr {$x1 + 2.0}] [expr {$x2 - 2.0}] 0.9 $middle]
    }
    # the strap also covers the generator's own top plate bar at the centre
    rect metal6 [expr {min($xc, $xcentre) - 0.9}] $far [expr {max($xc, $xcentre) + 0.9}] $yc
    rect metal5 [expr {$xc - 0.9}] $near [expr {$xc + 0.9}] $far
    centred via5 $xc $middle 0.45 0.45
    pin $plate $xc $middle metal5 0.9
    set xb [expr {$side > 0 ? $x2 - 1.0 : $x1 + 1.0}]
    if {$w < 8.0} {
        # a small plate leaves no room beside the top plate's pad, so the
        # bottom plate reaches out sideways on a fifth metal tab
        set xb [expr {$side > 0 ? $x2 + 0.8 : $x1 - 0.8}]
        rect metal5 [expr {$side > 0 ? $x2 - 0.5 : $x1 + 0.5}] $y1 [expr {$xb + $side * 0.2}] $y2
    }
    if {$toward > 0} {
        set xb [within $xb [expr {min($xb, $x1 + 0.6)}] [expr {max($xb, $x2 - 0.6)}] 0.2 $edge]
    }
    # the stub reaches into the plate, whose edge may lie inside the cell's
    wire metal5 $xb $edge $xb [expr {$edge - $toward * 3.0}]
    pin $bottom $xb $edge metal5
    return [list $x1 $x2]
}

# ------------------------------------------------------------------------------
# channel
# ------------------------------------------------------------------------------

# Each net of a channel gets one track on fourth metal between its outermost
# pins. Nets that do not overlap share a row, taken in the order given. Beside
# the track of a quiet net only other quiet nets may run, which keeps the
# drains and follower gates clear of their neighbours. Vias onto a track stay
# within its width, so that two of them side by side leave no notch. Stubs of
# every channel so far are checked against each other.
set stubs {}
proc channel {ybase order quiet only} {
    global pins tracks stubs
    set nets {}
    foreach p $pins {
        if {[lindex $p 0] in $only} {dict lappend nets [lindex $p 0] $p}
    }
    foreach net [dict keys $nets] {if {$net ni $order} {lappend order $net}}
    set rows {}
    foreach net $order {
        if {![dict exists $nets $net]} continue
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
            lassign $p - x yp layer half
            lappend stubs [list $net $layer $x [expr {min($yp, $y)}] [expr {max($yp, $y)}] 0.2]
            if {$half > 0.2} {
                lappend stubs [list $net $layer $x [expr {$yp - 1.0}] [expr {$yp + 1.0}] $half]
            }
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
            lassign $a neta layera xa a1 a2 halfa
            lassign $b netb layerb xb b1 b2 halfb
            if {$neta < $netb && $layera eq $layerb && abs($xa - $xb) < max(0.65, $halfa + $halfb + 0.3)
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

# bounds of every cell whose name starts with a prefix
proc bounds {prefix} {
    global geometry
    set found {}
    dict for {name g} $geometry {
        if {[string match $prefix* $name]} {
            lassign $g x1 y1 x2 y2
            if {![llength $found]} {
                set found [list $x1 $y1 $x2 $y2]
            } else {
                lassign $found a b c d
                set found [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                               [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
            }
        }
    }
    return $found
}

# The device row holds the two halves, the main half on the left and the dummy
# its mirror image on the right, each from its input at the outer edge to its
# output stage at the axis. Right above it a local channel carries the nets of
# the halves, and above that stand each half's resistors and coupling
# capacitor, over the devices they serve. The bias and loop nets run in a
# channel under the device row, with the bias and loop devices below it and
# the large capacitors and gate resistors at the bottom.

# nets of the channel under the device row, the rest being local
set shared {
    otamain otadummy otacopy otatail otagatemain otagatedummy sinkgate ibias pbias
    psource casc level vdd vss tapmain tapdummy outn
    footmain footdummy footgate foottap foottail footdiode levelrep
}
set quiet {drainmain draindummy followmain followdummy}

# local nets whose stubs rise from the loop row past the shared channel
set crossing {in_dummy}

# ------------------------------------------------------------------------------
# device row
# ------------------------------------------------------------------------------

# channel heights and loop row start from the first build, and the gap after
# each device of the drain
set localheight  6.2
set sharedheight 11.5
set loopstart    -29.0
set closegap     -1.0

# layer of the shield under each coupling capacitor
set shield metal2

# In the nets, @ names the half, IN and OUT its input and output. - leaves the
# slot empty. A resistor's finger column holds its number of segments. The
# clamp's source is drawn as its drain, on the strap next to the channel.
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
            set segment [expr {double($l) / $nf}]
            set span [res $cell $model $x [expr {-$segment - 0.9}] $w $l $nets $side 0 $segment]
            set edge $x
        }
        if {$side > 0} {dict set slots $slot $edge}
        set cursor [expr {[lindex $span 1] + ($name in $::close ? $::closegap : 1.5)}]
    }
    return $cursor
}

# The common-gate device, the clamp, the load, the OTA feed and the near gate
# resistor stand closer to the next device, which shortens the drain.
set close {xmcg@ xmclamp@ xrload@ xrota@ xrgatenear@}

set devices {
    res xrdegen@    rppd         4   7.6  1  {sinkmain vss}
    mos xmsink@     sg13_lv_nmos 20  0.5  4  {IN sinkgate sinkmain vss}
    mos xmboost@    sg13_lv_nmos 96  0.2  12 {boost@ IN vss vss}
    mos xmcasc@     sg13_lv_nmos 36  0.13 6  {reg@ casc boost@ vss}
    mos xmcg@       sg13_lv_nmos 16  0.2  4  {drain@ reg@ IN vss}
    mos xmclamp@    sg13_lv_nmos 2   0.13 1  {drain@ reg@ vdd vss}
    res xrload@     rppd         1   11.2  1 {drain@ vdd}
    res xrota@      rhigh        0.5 31   4  {drain@ otagate@}
    res xrgatenear@ rhigh        0.5 35   4  {tap@ follow@}
    mos xmfollow@   sg13_lv_pmos 20  0.13 4  {OUT follow@ vss OUT}
    mos xmsource@   sg13_lv_pmos 60  0.3  12 {vdd psource OUT vdd}
}
# The common-gate device's drain has no stub, and the clamp's joins it on
# second metal.
set joins {xmcgmain0 {} xmcgdummy0 {} xmclampmain0 xmcgmain0 xmclampdummy0 xmcgdummy0}
set stubsof {}
set axis 0.0
set slots {}
set rising 0
set mainend [half 1 $devices]
set axis [expr {$mainend + 1.5}]

set devices [string map {
    "xmsink@     sg13_lv_nmos 20  0.5  4  {IN sinkgate sinkmain vss}"
    "xmsink@     sg13_lv_nmos 2   1    1  {IN ibias vss vss}"
    "res xrdegen@" "- xrdegen@"
} $devices]
half -1 $devices

# The drains of the common-gate device and the clamp reach the channel
# through the load's upper end, to which their second metal strap runs on.
foreach h {main dummy} {
    lassign [dict get $stubsof xmcg${h}0] xcg
    lassign [dict get $stubsof xmclamp${h}0] - yclamp
    lassign [bounds xrload$h] lx1 - lx2
    foreach p $pins {
        lassign $p net x y
        if {$net eq "drain$h" && $x > $lx1 && $x < $lx2} {
            wire metal2 $xcg $yclamp $x $yclamp
            wire metal2 $x $yclamp $x $y
            break
        }
    }
}

lassign [bounds xm] left bottom right top
dict for {name g} $geometry {
    set top [expr {max($top, [lindex $g 3])}]
    set bottom [expr {min($bottom, [lindex $g 1])}]
}

# ------------------------------------------------------------------------------
# above the local channel
# ------------------------------------------------------------------------------

# The local channel's first track runs just over the devices' tops, which
# keeps the stubs of the drains short. The resistors of the upper row stand
# lower than its capacitors, whose pads hang 2.2 um below them.
set ybase [expr {$top - 0.8}]
set yupper [expr {$ybase + $localheight}]
set yresistors [expr {$ybase + 5.4}]

# x of the main half's element, mirrored for the dummy (width for a cap)
proc spot {name side x {width 0}} {
    global axis places
    if {$side > 0} {
        dict set places $name $x
        return $x
    }
    return [expr {2 * $axis - [dict get $places $name] - $width}]
}

# Per half, from the input inwards: sink resistor over the sink device, the
# cancelling capacitors (main) or the junction replica and output filter
# resistor (dummy) over the booster, the booster resistor over the cascode and
# the coupling capacitor over the drain's devices.
proc upper {side} {
    global axis yupper yresistors places cancel shield
    if {$side > 0} {
        set h main; set input in; set output outp
    } else {
        set h dummy; set input in_dummy; set output outdummy
    }

    # The sink resistor's top end is its foot, a slow net of the shared
    # channel, and its lower end the input.
    lassign [extent xmsink${h}0] x1 - x2
    set x [spot sink $side [expr {$side > 0 ? $x1 : $x2}]]
    set span [res xrsink$h rppd $x $yresistors 1 8.56 [list foot$h $input] $side 1]

    lassign [extent xmboost${h}0] x1 - x2
    set x [spot boost $side [expr {$side > 0 ? $x1 + 1.0 : $x2 - 1.0}]]
    if {$side > 0} {
        set span [cap xccancela $x $yupper $cancel $cancel {boostmain cancel_a} -1 -1]
        set span [cap xccancelb [expr {[lindex $span 1] + 3.0}] $yupper $cancel $cancel {boostmain cancel_b} -1 -1]
        set clearance [expr {[lindex $span 1] + 1.5}]
    } else {
        # junction replica and output filter resistor inwards of the sink
        set x [expr {[lindex $span 0] - 1.5 - 11.2}]
        lassign [cap xcjunction $x $yupper 9.95 9.95 {in_dummy vss} -1 -1] left
        res xrfilter rppd [expr {$left - 1.5}] $yresistors 1 15.3 {outdummy outn} -1 1
    }

    lassign [extent xmcasc${h}0] x1 - x2
    set x [spot cascode $side [expr {$side > 0 ? max($x1, $clearance) : $x2}]]
    set span [res xrboost$h rppd $x $yresistors 3 12.3 [list vdd reg$h] $side 1]

    # The coupling capacitor ends over the follower's gate, with its top
    # plate's pad on the outer side over the common-gate drain. A second metal
    # shield tied to the output under it takes the bottom plate's field off
    # the substrate. A well under the plate would do the same, but load the
    # output with its junction, several times the shield's own capacitance.
    # The shield reaches 3 um past the plate and takes part of the plates'
    # fringe too. A wider one loads the output by as much as it saves.
    lassign [at xmfollow${h}0 G] xgate
    set x [spot couple $side [expr {$side > 0 ? $xgate + 1.2 - 19.4 : 0}] 19.4]
    cap xccouple$h $x $yupper 18.2 18.2 [list drain$h follow$h] -1 $side 1 1
    lassign [bounds xccouple$h] cx1 cy1 cx2 cy2
    rect $shield [expr {$cx1 - 3.0}] [expr {$cy1 - 2.5}] [expr {$cx2 + 3.0}] [expr {$cy2 + 3.0}]
    set xshield [expr {$side > 0 ? $cx2 + 0.7 : $cx1 - 0.7}]
    set yshield [expr {$cy1 - 0.2}]
    climb $xshield $yshield metal5 $shield
    pin $output $xshield $yshield metal5
}
upper 1
upper -1

# ------------------------------------------------------------------------------
# bias and loop row
# ------------------------------------------------------------------------------

# Each 20-unit device is drawn as a stack of four five-finger copies. The row
# hangs under the shared channel, and its pins rise on fifth metal. The foot switches stand at its left end, over the foot
# capacitor, and the servo and the level replica at its right end, under the
# dummy's input, whose track the servo's input gate reaches on fifth metal.
set ychannel [expr {$bottom - 1.5 - $sharedheight}]
set loop {
    mos xsfootmain      sg13_lv_nmos 192 0.13 32 {footmain footgate vss vss}        1
    mos xsfootdummy     sg13_lv_nmos 192 0.13 32 {footdummy footgate vss vss}       1
    mos xmbias          sg13_lv_nmos 20  1   4 {ibias ibias vss vss}                1
    mos xmbiascopy      sg13_lv_nmos 20  1   4 {pbias ibias vss vss}                1
    mos xmpdiode        sg13_lv_pmos 10  0.3 2 {pbias pbias vdd vdd}                1
    mos xmotatail       sg13_lv_nmos 0.4 1   1 {otatail ibias vss vss}              1
    mos xmotamain       sg13_lv_nmos 2   1   1 {otamain otagatemain otatail vss}    1
    mos xmotadummy      sg13_lv_nmos 2   1   1 {otadummy otagatedummy otatail vss}  1
    mos xmotaup         sg13_lv_pmos 1   2   1 {sinkgate otamain vdd vdd}           1
    mos xmotadown       sg13_lv_nmos 0.15 0.13 1 {sinkgate otacopy vss vss}         1
    mos xmotaloadmain   sg13_lv_pmos 5   2   5 {otamain otamain vdd vdd}            4
    mos xmotaloaddummy  sg13_lv_pmos 5   2   5 {otadummy otadummy vdd vdd}          4
    mos xmotacopy       sg13_lv_pmos 5   2   5 {otacopy otadummy vdd vdd}           4
    mos xmotadiode      sg13_lv_nmos 0.75 0.13 5 {otacopy otacopy vss vss}         4
    mos xmfootin        sg13_lv_pmos 10  4   1 {footgate in_dummy foottail vdd}     1
    mos xmfoottapin     sg13_lv_pmos 10  4   1 {footdiode foottap foottail vdd}     1
    mos xmfootdiode     sg13_lv_nmos 1   1   1 {footdiode footdiode vss vss}        1
    mos xmfootmirror    sg13_lv_nmos 1   1   1 {footgate footdiode vss vss}         1
    mos xmfootclamp     sg13_lv_pmos 0.15 0.13 1 {vss vss footgate vdd}             1
    mos xmlevelrep      sg13_lv_pmos 1   0.13 1 {levelrep levelrep vdd vdd}         1
}
set cursor $loopstart
foreach {kind name model w l nf nets copies} $loop {
    set x [expr {$cursor + 2.0}]
    set span [mos $name $model $x [expr {$ychannel - 1.5}] $w $l $nf $nets 1 $copies metal5]
    set cursor [expr {[lindex $span 1] + 1.5}]
}
puts "loop row from [snap $loopstart] to [snap $cursor]"
set loopbottom [lindex [bounds xmota] 1]

# ------------------------------------------------------------------------------
# bottom row
# ------------------------------------------------------------------------------

# Foot and loop capacitors under the main half, output filter under the dummy,
# the gate resistors between them. Their pins rise on fifth metal past the loop row.
# The gate resistors take an even number of segments, so that both ends are
# at the top.
set rising 1
set ylow [expr {$loopbottom - 3.0}]
set gatesegments 16
set gatelength [expr {767.0 / $gatesegments}]
set yres [expr {$ylow - $gatelength - 1.0}]
set span [res xrgatemain rhigh [expr {$axis - 0.75}] $yres 0.5 767 {level tapmain} -1 1 $gatelength]
set gateleft [lindex $span 0]
set span [res xrgatedummy rhigh [expr {$axis + 0.75}] $yres 0.5 767 {level tapdummy} 1 1 $gatelength]
set x [expr {[lindex $span 1] + 1.5}]

# bias dividers beside the dummy's gate resistor, with even segment counts
# so that both ends are at the top, clear of the capacitors
foreach {name model l count nets} {
    xrpfilter  rhigh 150  4 {pbias psource}
    xrcasctop  rhigh 25   2 {vdd casc}
    xrcascbot  rhigh 50   2 {casc vss}
    xrfoottop  rhigh 109  4 {vdd foottap}
    xrfootbot  rhigh 56   2 {foottap footdummy}
    xrfoottail rhigh 12   2 {vdd foottail}
    xrleveltop rppd  30.0 2 {levelrep level}
    xrlevelbot rppd  22.0 2 {level vss}
} {
    set span [res $name $model $x [expr {$ylow - $l / $count - 1.0}] 0.5 $l $nets 1 1 [expr {double($l) / $count}]]
    set x [expr {[lindex $span 1] + 1.5}]
}
set dividers $x

# The bias filter capacitors lie over the lower ends of the gate resistors
# and dividers, which need no metal there, and their pins rise past the
# upper ends.
set x [expr {$gateleft + 0.5}]
foreach {name nets} {
    xcpfilter {vdd psource}
    xccasc    {casc vss}
    xclevel   {level vss}
    xcfootgate {footgate vss}
} {
    set span [cap $name $x $yres 20 20 $nets 1 1]
    set x [expr {[lindex $span 1] + 2.5}]
}

# Loop and output filter capacitors are drawn as two columns of two, and the
# foot capacitor as one column of two left of the loop capacitor. The
# generator stops at 30 um a side.
set side 29.0
set x [expr {$gateleft - 2.0 - 2 * ($side + 1.2) - 3.0}]
set foot 28.285
cap xcfootmain [expr {$x - 3.0 - $foot}] [expr {$ylow - 2 * $foot - 3.0}] $foot $foot {footmain vss} 1 1 2
foreach column {a b} {
    lassign [cap xcloop$column $x [expr {$ylow - 2 * $side - 3.0}] $side $side {sinkgate vss} 1 1 2] - right
    set x [expr {$right + 3.0}]
}
set side 25.8
set x [expr {max($x, $dividers) + 1.5}]
foreach column {a b} {
    lassign [cap xcfilter$column $x [expr {$ylow - 2 * $side - 3.0}] $side $side {outn vss} 1 -1 2] - right
    set x [expr {$right + 3.0}]
}

# ------------------------------------------------------------------------------
# channels and ports
# ------------------------------------------------------------------------------

set local {}
foreach p $pins {
    set net [lindex $p 0]
    if {$net ni $shared && $net ni $local} {lappend local $net}
}
set ceiling [channel $ybase [concat $quiet {in in_dummy}] $quiet $local]
puts "local channel from [snap $ybase] to [snap $ceiling], upper row at [snap $yupper]"
if {$ceiling > min($yresistors - 0.9, $yupper - 2.5)} {
    error "local channel reaches [snap $ceiling], the upper row starts at $yresistors"
}
set ceiling [channel $ychannel {} {} $shared]
puts "shared channel from [snap $ychannel] to [snap $ceiling], device row from [snap $bottom]"
if {$ceiling > $bottom - 0.5} {
    error "shared channel reaches [snap $ceiling], the device row starts at $bottom"
}

terminal in       -1 1
terminal in_dummy  1 2
terminal cancel_a -1 3
terminal cancel_b  1 4
terminal outp     -1 5
terminal outn      1 6
terminal vdd      -1 7
terminal vss      -1 8
terminal ibias     1 9

select top cell
puts "tia: [box values]"
gds write $out/tia.gds
quit -noprompt
