# Coil termination

# Place a kit rppd of width w and length l centred at x y, and record its end pads
# T(name,R1) (top) and T(name,R2) (bottom) as {x y}.
proc rppd_at {name w l x y} {
    global T
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    lassign [box values] x1 y1 x2 y2
    select cell $name
    move to [f [expr {$x - ($x2 - $x1) / 2.0}]] [f [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set T($name,R1) [list $x [expr {$y + $l / 2.0 + 0.28}]]
    set T($name,R2) [list $x [expr {$y - $l / 2.0 - 0.28}]]
}

# Via4 drawn like the other vias: Metal4 grown vertically, Metal5 horizontally
proc via4_at {x y} {
    rect via4 [expr {$x - 0.105}] [expr {$y - 0.105}] [expr {$x + 0.105}] [expr {$y + 0.105}]
    rect m4 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
    rect m5 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
}

proc termination_cell {} {
    global T PORT
    load termination

    # floor plan
    # Everything but the cm island sits under the capacitor, which the kit's rules allow. The cm
    # line ym runs through the middle of the plate, because Magic sees the plate's edge several
    # microns away and rxp and rxn must be as far from it as each other.
    set plate 27.2
    set xp $plate
    set ym [expr {$plate / 2.0}]
    set xleg [expr {$xp - 2.7}]
    set xbot [expr {$xleg - 3.65}]
    set xtop [expr {$xbot - 1.3}]
    set yrxp [expr {$ym + 2.49}]
    set yrxn [expr {$ym - 2.49}]

    # cm decoupling capacitor
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim XC1 w 26 l 26
    lassign [box values] x1 y1 x2 y2
    select cell XC1
    move to [f [expr {$xp / 2.0 - ($x2 - $x1) / 2.0}]] [f [expr {$ym - ($y2 - $y1) / 2.0}]]
    select clear
    set ptop [expr {$ym + $plate / 2.0}]

    # damping legs, mirrored about the cm line
    rppd_at XR1 4 1.6 $xleg [expr {$ym + 1.41}]
    rppd_at XR2 4 1.6 $xleg [expr {$ym - 1.41}]

    # divider, centred on the cm line
    # XRT has cm at its top and XRB at its bottom, so each coil tap is crossed by one cm riser.
    rppd_at XRT 0.5 13.5 $xtop $ym
    rppd_at XRB 0.5 25 $xbot $ym
    set yvss [lindex $T(XRB,R1) 1]
    set yvdd [expr {2 * $ym - $yvss}]

    # grow the narrow pads to the Metal2 minimum area
    foreach end {XRT,R1 XRT,R2 XRB,R1 XRB,R2} {
        lassign $T($end) x y
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.25}] [expr {$x + 0.18}] [expr {$y + 0.25}]
    }

    # cm line
    rect m2 [expr {$xleg - 1.93}] [expr {$ym - 0.515}] [expr {$xleg + 1.93}] [expr {$ym + 0.515}]
    foreach dx {-1.5 -0.5 0.5 1.5} {
        via2 [expr {$xleg + $dx}] $ym
    }
    foreach end {XRT,R1 XRB,R2} {
        lassign $T($end) x y
        rect m2 [expr {$x - 0.105}] [expr {min($y, $ym)}] [expr {$x + 0.105}] [expr {max($y, $ym)}]
        via2 $x $ym
    }
    set xisland [expr {$xp + 1.11}]
    set xdown [expr {$xp + 1.75}]
    track $ym $xtop $xdown

    # cm island beside the bottom plate
    # TopMetal1 leaves the top plate as a 2.4 um tab that covers both via5 landings, because
    # its minimum width and notch are 1.64 um.
    rect m6 [expr {$xp - 1.5}] [expr {$ym - 1.2}] [expr {$xisland + 0.63}] [expr {$ym + 1.2}]
    rect m5 [expr {$xp + 0.8}] [expr {$ym - 1.0}] [expr {$xp + 2.4}] [expr {$ym + 1.0}]
    foreach dy {-0.52 0.52} {
        set y [expr {$ym + $dy}]
        rect via5 [expr {$xisland - 0.31}] [expr {$y - 0.31}] [expr {$xisland + 0.31}] [expr {$y + 0.31}]
        rect m6 [expr {$xisland - 0.63}] [expr {$y - 0.63}] [expr {$xisland + 0.63}] [expr {$y + 0.63}]
    }
    via4_at $xdown [expr {$ym + 0.5}]
    via4_at $xdown [expr {$ym - 0.5}]
    spine $xdown [expr {$ym - 0.5}] [expr {$ym + 0.5}] [list $ym]

    # coil taps through the cell
    set xright [expr {$xp + 2.4}]
    foreach {y end} [list $yrxp XR1,R1 $yrxn XR2,R2] {
        foreach dx {-1.5 -0.5 0.5 1.5} {
            via2 [expr {$xleg + $dx}] $y
        }
        rect m3 0 [expr {$y - 0.105}] $xright [expr {$y + 0.105}]
    }

    # vdd to the divider
    # The vdd track mirrors the vss track about the cm line, to keep rxp and rxn alike.
    lassign $T(XRT,R2) x y
    rect m2 [expr {$x - 0.105}] $yvdd [expr {$x + 0.105}] $y
    via2 $xtop $yvdd
    rect m3 0 [expr {$yvdd - 0.3}] [expr {$xtop + 0.3}] [expr {$yvdd + 0.3}]

    # vss to the divider, the bottom plate and the substrate
    via2 $xbot $yvss
    rect m3 0 [expr {$yvss - 0.3}] [expr {$xbot + 0.3}] [expr {$yvss + 0.3}]
    # The bottom plate is reached through via4 in its 0.6 um rim outside the MIM area.
    for {set x 1.0} {$x < $xtop - 1.0} {set x [expr {$x + 3.0}]} {
        spine $x $yvss [expr {$ptop - 0.3}] [list $yvss]
        via4_at $x [expr {$ptop - 0.3}]
    }
    set ytap [expr {$yvss - 1.2}]
    ptap 1.5 [expr {$xtop - 1.0}] $ytap
    for {set x 2.5} {$x < $xtop - 1.0} {set x [expr {$x + 6.0}]} {
        via1 $x $ytap
        rect m2 [expr {$x - 0.105}] $ytap [expr {$x + 0.105}] $yvss
        via2 $x $yvss
    }

    # ports
    pin rxp m3 0.2 $yrxp
    pin rxn m3 0.2 $yrxn
    pin vdd m3 0.2 $yvdd
    pin vss m3 0.2 $yvss
    select top cell
    set PORT(termination,bbox) [box values]
    select clear
    set x2 [lindex $PORT(termination,bbox) 2]
    set PORT(termination,rxp) [list 0 [f $yrxp]]
    set PORT(termination,rxn) [list 0 [f $yrxn]]
    set PORT(termination,rxp.right) [list $x2 [f $yrxp]]
    set PORT(termination,rxn.right) [list $x2 [f $yrxn]]
    set PORT(termination,vdd) [list 0 [f $yvdd]]
    set PORT(termination,vdd,width) 0.6
    set PORT(termination,vss) [list 0 [f $yvss]]
    set PORT(termination,vss,width) 0.6
}
