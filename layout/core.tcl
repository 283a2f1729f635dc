# Drawing procedures, all in microns on a 5 nm grid.

proc f {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

# A kit transistor of total width wt in nf fingers, centred at x y, gate contacts on both ends (Metal1 only), fingers joined by the
# generator's gate bars. Records its terminals: T(name,sd) = list of {x ylow yhigh}, one a strip from
# the left, drains on even strips; T(name,g) = {x y} of the top gate bar at the first finger.
proc mos {name type wt l nf x y} {
    global T
    set w [expr {$wt / double($nf)}]
    box values 0 0 0 0
    set params [list w $w l $l nf $nf topc 1 botc 1 guard 0 viagate 0]
    if {$nf > 1} { lappend params conn_gates 1 }
    magic::gencell sg13g2::$type $name {*}$params
    lassign [box values] x1 y1 x2 y2
    select cell $name
    move to [f [expr {$x - ($x2 - $x1) / 2.0}]] [f [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set p [expr {$l + 0.38}]
    set hs [expr {max($w / 2.0 - 0.03, 0.145)}]
    set T($name,sd) {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend T($name,sd) [list [expr {$x + ($k - $nf / 2.0) * $p}] [expr {$y - $hs}] [expr {$y + $hs}]]
    }
    set T($name,g) [list [expr {$x + (0.5 - $nf / 2.0) * $p}] [expr {$y + $w / 2.0 + 0.22}]]
}

# x of strip k of a device
proc sdx {name k} { global T; return [lindex $T($name,sd) $k 0] }

# Metal2 from strip k of a device down (or up) to a Metal3 track at yt, with its via2.
proc sdstub {name k yt} {
    global T
    lassign [lindex $T($name,sd) $k] x ylo yhi
    if {$yt < $ylo} {
        rect m2 [expr {$x - 0.105}] [expr {$yt - 0.145}] [expr {$x + 0.105}] [expr {$ylo + 0.2}]
    } else {
        rect m2 [expr {$x - 0.105}] [expr {$yhi - 0.2}] [expr {$x + 0.105}] [expr {$yt + 0.145}]
    }
    via2 $x $yt
}

# Via1 on a device's top gate bar and Metal2 up to a Metal3 track at yt, with its via2.
proc gstub {name yt} {
    global T
    lassign $T($name,g) x yg
    set yv [expr {$yg + 0.07}]
    via1 $x $yv
    rect m2 [expr {$x - 0.105}] $yv [expr {$x + 0.105}] [expr {$yt + 0.145}]
    via2 $x $yt
}

# Vias as the kit's via procedures draw them: a 0.21 square of the via, the lower metal grown 0.045
# on two sides and the upper on the other two (Via1: Metal1 and Metal2 both vertical)
proc via1 {x y} {
    rect via1 [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect m1 [expr {$x - 0.11}] [expr {$y - 0.155}] [expr {$x + 0.11}] [expr {$y + 0.155}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    rect m4 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
}

# Metal3 track from x1 to x2 at y, 0.21 wide unless told
proc track {y x1 x2 {w 0.21}} {
    rect m3 [expr {min($x1, $x2) - 0.145}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2) + 0.145}] [expr {$y + $w / 2.0}]
}

# Metal4 spine at x from y1 to y2, with a via3 on each track in ys
proc spine {x y1 y2 ys} {
    rect m4 [expr {$x - 0.105}] [expr {min($y1, $y2) - 0.145}] [expr {$x + 0.105}] [expr {max($y1, $y2) + 0.145}]
    foreach y $ys { via3 $x $y }
}

# Substrate and n-well tap strips, 0.16 high contact rows on Metal1
proc ptap {x1 x2 y} {
    box values [f $x1] [f [expr {$y - 0.08}]] [f $x2] [f [expr {$y + 0.08}]]
    sg13g2::subconn_draw
}
proc ntap {x1 x2 y} {
    rect nsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.08}] [expr {$x2 + 0.05}] [expr {$y + 0.08}]
}

# A port label on a layer at a point
proc pin {name layer x y} {
    box values [f $x] [f $y] [f $x] [f $y]
    label $name c $layer
    port make
}
