# Receive front end layout

# Drawing procedures, all in microns on a 5 nm grid
proc f {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box values [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}

# A kit transistor of total width wt in nf fingers, centred at x y, gate contacts on both ends (Metal1 only), fingers joined by the
# generator's gate bars, and any further generator parameters in extra. Records its terminals: T(name,sd) = list of {x ylow yhigh},
# one a strip from the left, drains on even strips; T(name,g) = {x y} of the top gate bar at the first finger.
proc mos {name type wt l nf x y {extra {}}} {
    global T
    set w [expr {$wt / double($nf)}]
    box values 0 0 0 0
    set params [list w $w l $l nf $nf topc 1 botc 1 guard 0 viagate 0 {*}$extra]
    if {$nf > 1} { lappend params conn_gates 1 }
    magic::gencell sg13g2::$type $name {*}$params
    # The generator names a cell by a hash of its parameters, and two different devices can get one name,
    # so each device's cell is renamed to one of its own.
    cellname rename [instance list celldef $name] device[incr ::DEVICES]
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

# Coil termination cell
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

# NRZ set/reset latch cell
# Gate stubs that sit their via1 0.1 off the gate bar, which clears the 0.3u devices' strips by
# the Metal2 space. gate_up uses the top bar and gate_down the bottom one.
proc gate_up {name yt} {
    global T
    lassign $T($name,g) x yg
    set yv [expr {$yg + 0.1}]
    via1 $x $yv
    rect m2 [expr {$x - 0.105}] $yv [expr {$x + 0.105}] [expr {$yt + 0.145}]
    via2 $x $yt
}
proc gate_down {name w yt} {
    global T
    lassign $T($name,g) x yg
    set yv [expr {$yg - $w - 0.44 - 0.1}]
    via1 $x $yv
    rect m2 [expr {$x - 0.105}] [expr {$yt - 0.145}] [expr {$x + 0.105}] $yv
    via2 $x $yt
}

# Grow a single finger's gate bars outwards, and a narrow finger's end contacts, to the Metal1
# minimum area.
proc pad_metal1 {name w x y} {
    foreach side {1 -1} {
        set yg [expr {$y + $side * ($w / 2.0 + 0.22)}]
        rect m1 [expr {$x - 0.13}] [expr {min($yg - $side * 0.08, $yg + $side * 0.28)}] \
            [expr {$x + 0.13}] [expr {max($yg - $side * 0.08, $yg + $side * 0.28)}]
    }
    if {$w < 0.45} {
        set xs [sdx $name 0]
        rect m1 [expr {$xs - 0.3}] [expr {$y - 0.105}] [expr {$xs + 0.15}] [expr {$y + 0.105}]
        set xs [sdx $name 1]
        rect m1 [expr {$xs - 0.15}] [expr {$y - 0.105}] [expr {$xs + 0.3}] [expr {$y + 0.105}]
    }
}

proc nrz_latch_cell {} {
    global T PORT
    load nrz_latch

    # rows and channels
    set ynmos 6.0
    set ypmos 13.75
    set xright 16.2
    set yvss 1.2
    set yvdd 17.1
    set ysd [dict create]
    set y 1.85
    foreach net {setb seta setc nrz resa resc hold} {
        dict set ysd n$net $y
        set y [expr {$y + 0.46}]
    }
    set y 7.8
    foreach net {set_even ck_even set_odd ck_odd reset_even reset_odd} {
        dict set ysd g$net $y
        set y [expr {$y + 0.6}]
    }
    set y [expr {$y - 0.14}]
    foreach net {nrz setb hold} {
        dict set ysd g$net $y
        set y [expr {$y + 0.46}]
    }
    set y 15.05
    foreach net {setm nrz setb hold} {
        dict set ysd p$net $y
        set y [expr {$y + 0.46}]
    }
    dict set ysd nvss $yvss
    dict set ysd pvdd $yvdd

    # devices: name, width, length, fingers, x, gate, nets on the strips from the left
    # The nmos pitch is 1.3 and every pmos gate stands at least 0.6 from every nmos gate, so
    # that no gate stub of one row meets a stub of the other in the shared gate channel.
    set nmos {
        XMSN2 2 0.13 1 1.5 ck_even {seta vss}
        XMSN1 2 0.13 1 2.8 set_even {setb seta}
        XMSN3 2 0.13 1 4.1 set_odd {setb setc}
        XMSN4 2 0.13 1 5.4 ck_odd {setc vss}
        XMDN2 1.5 0.13 1 6.7 ck_even {resa vss}
        XMDN1 1.5 0.13 1 8.0 reset_even {nrz resa}
        XMDN3 1.5 0.13 1 9.3 reset_odd {nrz resc}
        XMDN4 1.5 0.13 1 10.6 ck_odd {resc vss}
        XMKN1 0.3 0.13 1 11.9 nrz {hold vss}
        XMKN2 0.3 2 1 14.2 hold {nrz vss}
    }
    # XMUP is folded once to keep the pmos row no taller than the nmos one, with nrz on the
    # shared drain.
    set pmos {
        XMSP1 0.8 0.13 1 2.15 set_even {setm vdd}
        XMSP2 0.8 0.13 1 3.45 ck_even {setm vdd}
        XMSP3 0.8 0.13 1 4.75 set_odd {setb setm}
        XMSP4 0.8 0.13 1 6.05 ck_odd {setm setb}
        XMUP 3 0.13 2 7.6 setb {vdd nrz vdd}
        XMKP1 0.6 0.13 1 9.95 nrz {hold vdd}
        XMKP2 0.3 2 1 12.6 hold {nrz vdd}
    }

    # place and collect every stub's x on its track
    set stubs [dict create]
    foreach {type row yrow side} [list sg13_lv_nmos $nmos $ynmos n sg13_lv_pmos $pmos $ypmos p] {
        foreach {name w l nf x gate nets} $row {
            mos $name $type $w $l $nf $x $yrow
            set k 0
            foreach net $nets {
                sdstub $name $k [dict get $ysd $side$net]
                dict lappend stubs $side$net [sdx $name $k]
                incr k
            }
            if {$side eq "n"} {
                gate_up $name [dict get $ysd g$gate]
            } else {
                gate_down $name [expr {$w / double($nf)}] [dict get $ysd g$gate]
            }
            if {$nf == 1} {
                pad_metal1 $name $w $x $yrow
            }
            dict lappend stubs g$gate [lindex $T($name,g) 0]
        }
    }

    # risers joining the three nets that appear in every channel
    # Each riser stands within its own net's devices, and nrz's tracks have no long run beside
    # setb's or hold's, because both swing against nrz and their coupling slows its edges.
    foreach {net x} {setb 5.0 nrz 10.9 hold 12.2} {
        set ys [list [dict get $ysd n$net] [dict get $ysd g$net] [dict get $ysd p$net]]
        spine $x [lindex $ys 0] [lindex $ys 2] $ys
        foreach side {n g p} {
            dict lappend stubs $side$net $x
        }
    }

    # tracks, inputs and supplies run on to the left edge
    foreach key [dict keys $stubs] {
        set y [dict get $ysd $key]
        set xs [lsort -real [dict get $stubs $key]]
        set net [string range $key 1 end]
        if {$net in {vss vdd}} {
            rect m3 0 [expr {$y - 0.3}] [expr {[lindex $xs end] + 0.145}] [expr {$y + 0.3}]
        } elseif {$key eq "gnrz"} {
            track $y [lindex $xs 0] [lindex $xs end]
            rect m3 [lindex $xs end] [expr {$y - 0.105}] $xright [expr {$y + 0.105}]
        } elseif {[string match g* $key] && $net ni {setb hold}} {
            rect m3 0 [expr {$y - 0.105}] [expr {[lindex $xs end] + 0.145}] [expr {$y + 0.105}]
        } else {
            track $y [lindex $xs 0] [lindex $xs end]
        }
    }

    # substrate tap under the nmos row
    set ytap 0.4
    ptap 1.0 15.5 $ytap
    foreach x {3.4 8.6 14.0} {
        via1 $x $ytap
        rect m2 [expr {$x - 0.105}] $ytap [expr {$x + 0.105}] $yvss
        via2 $x $yvss
    }

    # n-well and its tap over the pmos row
    set ytap [expr {$yvdd + 0.8}]
    ntap 1.5 13.5 $ytap
    foreach x {5.0 9.2 12.0} {
        via1 $x $ytap
        rect m2 [expr {$x - 0.105}] $yvdd [expr {$x + 0.105}] $ytap
        via2 $x $yvdd
    }
    rect nwell 1.0 [expr {$ypmos - 1.45}] 14.9 [expr {$ytap + 0.5}]

    # ports
    foreach net {set_even set_odd reset_even reset_odd ck_even ck_odd} {
        set y [dict get $ysd g$net]
        pin $net m3 0.2 $y
        set PORT(nrz_latch,$net) [list 0 [f $y]]
    }
    pin vss m3 0.2 $yvss
    pin vdd m3 0.2 $yvdd
    pin nrz m3 [expr {$xright - 0.2}] [dict get $ysd gnrz]
    select top cell
    set PORT(nrz_latch,bbox) [box values]
    select clear
    set PORT(nrz_latch,vss) [list 0 [f $yvss]]
    set PORT(nrz_latch,vss,width) 0.6
    set PORT(nrz_latch,vdd) [list 0 [f $yvdd]]
    set PORT(nrz_latch,vdd,width) 0.6
    set PORT(nrz_latch,nrz) [list [lindex $PORT(nrz_latch,bbox) 2] [f [dict get $ysd gnrz]]]
}

# StrongARM comparator cell
# Place a device with its active edge or centre at y (mode b, t or c) and keep its finger geometry
proc sa_dev {name type wt l nf x y mode {extra {}}} {
    global SA
    set w [expr {$wt / double($nf)}]
    switch $mode {
        b { set yc [expr {$y + $w / 2.0}] }
        t { set yc [expr {$y - $w / 2.0}] }
        default { set yc $y }
    }
    mos $name $type $wt $l $nf $x $yc $extra
    if {$nf == 1 && $l < 0.5} { set SA(bars) [lappend SA(bars) $name] }
    # The generator names its cells by a 30-bit hash of the parameters, and two of this cell's devices
    # collide, so the second would be drawn over the first. Each device keeps a cell of its own.
    cellname rename [instance list celldef $name] strongarm_$name
    set SA($name,yc) $yc
    set SA($name,w) $w
    set SA($name,l) $l
    set SA($name,nf) $nf
}

# Span from end strip to end strip
proc sa_span {l nf} { return [expr {$nf * ($l + 0.38)}] }

# Centres of a row of devices packed from x0 outwards (dir 1 or -1), gap between neighbouring strips
proc sa_pack {specs x0 dir {gap 0.6}} {
    global SA
    set x $x0
    foreach spec $specs {
        lassign $spec name l nf
        set span [sa_span $l $nf]
        set SA($name,x) [expr {$x + $dir * $span / 2.0}]
        set x [expr {$x + $dir * ($span + $gap)}]
    }
    return $x
}

# Strip k of a device to a Metal3 level at y: a via2 on the strip where it reaches, else a stub.
# Short strips get their Metal2 lengthened (away from the gate via, side s) to meet the area rule.
proc sa_sd {name k y {s -1}} {
    global T
    lassign [lindex $T($name,sd) $k] x ylo yhi
    if {$y - 0.15 >= $ylo - 0.1 && $y + 0.15 <= $yhi + 0.1} {
        via2 $x $y
        if {$yhi - $ylo < 0.75} {
            if {$s < 0} {
                rect m2 [expr {$x - 0.105}] [expr {$yhi - 0.75}] [expr {$x + 0.105}] $yhi
            } else {
                rect m2 [expr {$x - 0.105}] $ylo [expr {$x + 0.105}] [expr {$ylo + 0.75}]
            }
        }
    } else {
        sdstub $name $k $y
        if {$y > $yhi && $y + 0.145 < $ylo + 0.75} {
            rect m2 [expr {$x - 0.105}] $y [expr {$x + 0.105}] [expr {$ylo + 0.75}]
        } elseif {$y < $ylo && $y - 0.145 > $yhi - 0.75} {
            rect m2 [expr {$x - 0.105}] [expr {$yhi - 0.75}] [expr {$x + 0.105}] $y
        }
    }
}

# Metal1 of a short strip grown sideways (side -1 or 1) for the area rule
proc sa_strip {name k side grow} {
    global T SA
    set x [lindex $T($name,sd) $k 0]
    set yc $SA($name,yc)
    set half [expr {$SA($name,w) / 2.0 - 0.045}]
    if {$side < 0} {
        rect m1 [expr {$x - 0.15 - $grow}] [expr {$yc - $half}] $x [expr {$yc + $half}]
    } else {
        rect m1 $x [expr {$yc - $half}] [expr {$x + 0.15 + $grow}] [expr {$yc + $half}]
    }
}

# Both gate bars of a single finger widened along the row, to meet the Metal1 area rule
proc sa_bars {name} {
    global T SA
    set x [lindex $T($name,g) 0]
    foreach side {1 -1} {
        set y [expr {$SA($name,yc) + $side * ($SA($name,w) / 2.0 + 0.22)}]
        rect m1 [expr {$x - 0.35}] [expr {$y - 0.08}] [expr {$x + 0.35}] [expr {$y + 0.08}]
    }
}

# Via1 on a gate bar at y, its Metal1 grown away from the device (side -1 or 1), since a
# single finger's bar alone falls short of the Metal1 area rule
proc sa_gvia {x y side} {
    via1 $x $y
    if {$side < 0} {
        rect m1 [expr {$x - 0.11}] [expr {$y - 0.3}] [expr {$x + 0.11}] $y
    } else {
        rect m1 [expr {$x - 0.11}] $y [expr {$x + 0.11}] [expr {$y + 0.3}]
    }
}

# Via1 on the bottom gate bar and Metal2 down to a Metal3 level at yt
proc sa_gdown {name yt} {
    global T SA
    set x [lindex $T($name,g) 0]
    set yv [expr {$SA($name,yc) - $SA($name,w) / 2.0 - 0.29}]
    sa_gvia $x $yv -1
    rect m2 [expr {$x - 0.105}] [expr {min($yt - 0.145, $yv - 0.6)}] [expr {$x + 0.105}] $yv
    via2 $x $yt
}

# Via1 on the top gate bar and Metal2 up to a Metal3 level at yt, lengthened for the area rule
proc sa_gup {name yt} {
    set x [sa_gx $name]
    set yv [sa_gtop $name]
    sa_gvia $x $yv 1
    rect m2 [expr {$x - 0.105}] $yv [expr {$x + 0.105}] [expr {max($yt + 0.145, $yv + 0.6)}]
    via2 $x $yt
}

# y of the via1 on the top gate bar. On a 0.3u finger it sits higher, clear of the short strips.
proc sa_gtop {name} {
    global T SA
    set up [expr {$SA($name,w) < 0.4 ? 0.11 : 0.07}]
    return [expr {[lindex $T($name,g) 1] + $up}]
}

# Metal1 from the bottom gate bar of a dummy down to a tap row at y
proc sa_strap {name y} {
    global T SA
    set x [lindex $T($name,g) 0]
    set half [expr {$SA($name,l) > 0.5 ? 0.15 : 0.13}]
    set yg [expr {$SA($name,yc) - $SA($name,w) / 2.0 - 0.15}]
    rect m1 [expr {$x - $half}] [expr {$y - 0.08}] [expr {$x + $half}] $yg
}

# Via1 and via2 stacked on a tap row at x, Metal2 grown for its area
proc sa_tie {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.105}] [expr {$y - 0.35}] [expr {$x + 0.105}] [expr {$y + 0.35}]
    via2 $x $y
}

proc sa_gx {name} { global T; return [lindex $T($name,g) 0] }

# A short Metal3 pad on one side of x (side -1 or 1), long enough for the area rule
proc sa_pad {x y side} {
    if {$side < 0} { track $y [expr {$x - 0.4}] $x } else { track $y $x [expr {$x + 0.4}] }
}

proc strongarm_cell {} {
    global SA T PORT
    load strongarm
    set SA(bars) {}
    box values 0 0 0 0

    # Vertical plan
    set xl -31.2
    set xr 31.6
    set yvss 0.45
    set yc2 2.6
    lassign {1.66 2.10 2.54 2.98} ltail laux lside ld
    for {set j 0} {$j < 12} {incr j} { set c($j) [expr {4.62 + 0.6 * $j}] }
    set yb3 11.55
    set b1 11.80
    set b2 12.24
    set b3 12.68
    set rail(P) 13.17
    set rail(N) 13.60
    set yvss1 14.25
    foreach j {1 2 3 4 5} v {14.9 15.34 15.78 16.22 16.66} { set d($j) $v }
    set d(6) 17.26
    set yb4 17.6
    set p1 17.85
    set p2 18.29
    set yvdd 20.35

    # Pair row, centre outwards
    set nmos sg13_lv_nmos
    set pmos sg13_lv_pmos
    foreach side {n p} dir {-1 1} {
        set bank [expr {$side eq "n" ? "XMH" : "XMDH"}]
        set switch [expr {$side eq "n" ? "XMSN" : "XMSP"}]
        set dummy [expr {$side eq "n" ? "XMX2" : "XMX3"}]
        set end [expr {$side eq "n" ? "XMX1" : "XMX4"}]
        set specs [list [list XMI[string toupper $side] 0.13 4] [list $dummy 0.13 1] \
            [list ${bank}4 1.0 4] [list ${bank}3 1.0 2] [list ${bank}2 1.0 1] [list ${bank}1 1.0 1] [list ${bank}0 1.0 1] \
            [list $switch 0.13 8]]
        if {$side eq "n"} { lappend specs {XMT 0.13 4} {XMTA 0.13 4} }
        lappend specs [list $end 0.13 1]
        sa_pack $specs [expr {$dir * 0.3}] $dir
        sa_dev XMI[string toupper $side] $nmos 12 0.13 4 $SA(XMI[string toupper $side],x) $yc2 c
        sa_dev $dummy $nmos 3 0.13 1 $SA($dummy,x) $yc2 c
        sa_dev $end $nmos 3 0.13 1 $SA($end,x) $yc2 c
        foreach k {0 1 2 3 4} wt {0.3 0.6 1.2 2.4 4.8} nf {1 1 1 2 4} {
            sa_dev $bank$k $nmos $wt 1.0 $nf $SA($bank$k,x) $yc2 c
        }
        sa_dev $switch $nmos 24 0.13 8 $SA($switch,x) $yc2 c
    }
    sa_dev XMT $nmos 12 0.13 4 $SA(XMT,x) $yc2 c
    sa_dev XMTA $nmos 10 0.13 4 $SA(XMTA,x) [expr {$yc2 + 1.5}] t

    # Trim row, centre outwards
    foreach side {n p} dir {-1 1} {
        set s [string toupper $side]
        set specs [list [list XMLN$s 0.13 2] [list XMO${s}N 0.13 1]]
        foreach k {0 1 2 3} nf {1 2 4 8} {
            lappend specs [list XMA$s$k 0.13 $nf] [list XMW$s$k 0.13 $nf]
        }
        set x [sa_pack $specs [expr {$dir * 0.3}] $dir]
        sa_dev XMLN$s $nmos 3 0.13 2 $SA(XMLN$s,x) $yb3 b
        sa_dev XMO${s}N $nmos 0.7 0.13 1 $SA(XMO${s}N,x) $yb3 b
        # Switch strips keep their contacts on the middle 30% and their via1 on the 40% at the end that
        # meets their track, the segment's at the bottom and the rail's at the top. Full strips put
        # 11.3 fF between the segment nodes and their own rail, which loads dp or dn by the sign code.
        foreach k {0 1 2 3} nf {1 2 4 8} {
            set vias [expr {"$s$k" eq "P0" ? {viasrc -40 viadrn +40} : {viasrc +40 viadrn -40}}]
            sa_dev XMA$s$k $nmos $nf 0.13 $nf $SA(XMA$s$k,x) $yb3 b
            sa_dev XMW$s$k $nmos [expr {2 * $nf}] 0.13 $nf $SA(XMW$s$k,x) $yb3 b [list diffcov 30 {*}$vias]
        }
        set SA(end$side) $x
    }
    # the dn side ends in the sign inverters, the dp side in the decision latch
    sa_pack {{XMSGN 0.13 1} {XMSHN 0.13 1}} $SA(endn) -1
    # the 0.3u latch fingers are spread to give their strips' Metal1 room for the area rule
    sa_pack {{XMQN1 0.13 1} {XMQN2 0.13 1} {XMBN1 0.13 1} {XMBN2 0.13 1} {XMDN 0.13 1}} [expr {$SA(endp) + 0.4}] 1 1.0
    foreach name {XMSGN XMSHN} { sa_dev $name $nmos 1 0.13 1 $SA($name,x) $yb3 b }
    foreach name {XMQN1 XMQN2 XMBN1 XMBN2} { sa_dev $name $nmos 0.3 0.13 1 $SA($name,x) $yb3 b }
    sa_dev XMDN $nmos 0.5 0.13 1 $SA(XMDN,x) $yb3 b

    # Pmos row, centre outwards, the end columns over their nmos
    foreach side {N P} dir {-1 1} {
        sa_pack [list [list XMLP$side 0.13 1] [list XMRX$side 0.13 1] [list XMRD$side 0.13 1] [list XMO${side}P 0.13 1]] \
            [expr {$dir * 0.3}] $dir
        sa_dev XMLP$side $pmos 2 0.13 1 $SA(XMLP$side,x) $yb4 b
        sa_dev XMRX$side $pmos 1.2 0.13 1 $SA(XMRX$side,x) $yb4 b
        sa_dev XMRD$side $pmos 1.2 0.13 1 $SA(XMRD$side,x) $yb4 b
        sa_dev XMO${side}P $pmos 1.4 0.13 1 $SA(XMO${side}P,x) $yb4 b
    }
    sa_dev XMSGP $pmos 2 0.13 1 $SA(XMSGN,x) $yb4 b
    sa_dev XMSHP $pmos 2 0.13 1 $SA(XMSHN,x) $yb4 b
    foreach name {XMQP1 XMQP2 XMBP1 XMBP2} under {XMQN1 XMQN2 XMBN1 XMBN2} {
        sa_dev $name $pmos 0.6 0.13 1 $SA($under,x) $yb4 b
    }
    sa_dev XMDP $pmos 1 0.13 1 $SA(XMDN,x) $yb4 b

    foreach name $SA(bars) { sa_bars $name }
    foreach name {XMQN1 XMQN2 XMBN1 XMBN2} {
        foreach k {0 1} side {-1 1} { sa_strip $name $k $side 0.15 }
    }
    foreach name {XMH0 XMDH0} {
        foreach k {0 1} side {1 -1} { sa_strip $name $k $side 0.15 }
    }

    # Supply rails and taps
    set x1 [expr {$xl + 0.145}]
    set x2 [expr {$xr - 0.145}]
    track $yvss $x1 $x2 0.6
    track $yvss1 $x1 $x2 0.6
    track $yvdd $x1 $x2 0.6
    ptap [expr {$SA(XMX1,x) - 0.6}] [expr {$SA(XMX4,x) + 0.6}] $yvss
    set tapl [expr {[sdx XMSHN 0] - 0.4}]
    set tapr [expr {[sdx XMDN 1] + 0.4}]
    ptap $tapl $tapr $yvss1
    ntap $tapl $tapr $yvdd
    rect nwell [expr {$tapl - 0.6}] [expr {$yb4 - 0.45}] [expr {$tapr + 0.6}] [expr {$yvdd + 0.5}]

    # Dummies and threshold dummies: gates strapped to the substrate tap, strips to vss
    foreach name {XMX1 XMX2 XMX3 XMX4} {
        sa_strap $name $yvss
        foreach k {0 1} { sdstub $name $k $yvss }
    }
    foreach k {0 1 2 3 4} { sa_strap XMDH$k $yvss }

    # Tail and aux tail sources to vss
    foreach name {XMT XMTA} {
        foreach k {0 2 4} { sdstub $name $k $yvss; via1 [sdx $name $k] $yvss }
    }

    # Tail
    foreach k {1 3} { sa_sd XMT $k $ltail }
    foreach name {XMSN XMSP} { foreach k {0 2 4 6 8} { sa_sd $name $k $ltail } }
    foreach name {XMIN XMIP} { foreach k {0 2 4} { sa_sd $name $k $ltail } }
    track $ltail [sdx XMT 1] [sdx XMSP 8]

    # Aux tail
    foreach k {1 3} { sa_sd XMTA $k $laux }
    foreach bank {XMH XMDH} {
        foreach k {0 1 2} { sa_sd ${bank}4 [expr {2 * $k}] $laux }
        foreach k {0 2} { sa_sd ${bank}3 $k $laux }
    }
    foreach k {0 1 2} {
        sa_sd XMH$k 1 $laux
        sa_sd XMDH$k 0 $laux
    }
    track $laux [sdx XMTA 1] [sdx XMDH0 1]

    # Side switches to their segment switches
    foreach name {XMSN XMSP} spine [list [expr {-21.0}] 21.0] {
        foreach k {1 3 5 7} { sa_sd $name $k $lside }
        track $lside [sdx $name 1] [sdx $name 7]
        set SA(spine,$name) $spine
    }

    # Pair drains and threshold units
    foreach k {1 3} { sa_sd XMIN $k $ld; sa_sd XMIP $k $ld }
    foreach k {1 3} { sa_sd XMH4 $k $ld; sa_sd XMDH4 $k $ld }
    sa_sd XMH3 1 $ld
    sa_sd XMDH3 1 $ld
    foreach k {0 1 2} {
        sa_sd XMH$k 0 $ld
        sa_sd XMDH$k 1 $ld
    }
    track $ld [sdx XMH0 0] [sdx XMIN 3]
    track $ld [sdx XMIP 1] [sdx XMDH0 1]

    # Tail beside dn
    # This run adds 3.5 fF from dn to the tail and holds the flip point at trim 0 and threshold code 0
    # near -2 mV at typical, where the threshold training expects it. With the side rails balanced
    # and no run, the flip point sat 5 mV higher and calibration took the threshold at code 0 out.
    set tail_run -18.0
    track [expr {$ld + 0.44}] 0 $tail_run
    spine 0 $ltail [expr {$ld + 0.44}] [list $ltail [expr {$ld + 0.44}]]

    # Pair row gates
    foreach name {XMTA XMT} { sa_gup $name $c(0) }
    sa_gup XMSN $c(0)
    track $c(0) [sa_gx XMSN] [sdx XMSHN 0]
    sa_gup XMSP $c(0)
    foreach k {0 1 2 3 4} { sa_gup XMH$k $c([expr {$k + 1}]) }
    sa_gup XMIN $c(6)
    sa_gup XMIP $c(7)

    # Trim row: segments, switches and latch
    foreach side {N P} {
        foreach k {0 1 2 3} nf {1 2 4 8} {
            set a XMA$side$k
            set sw XMW$side$k
            if {$nf == 1} {
                # the unit segment and switch take their drain on the strip nearer the centre
                set inner [expr {$side eq "N" ? 1 : 0}]
                set outer [expr {1 - $inner}]
                sa_sd $a $inner $b2
                sa_sd $a $outer $b1
                sa_sd $sw $inner $b1
                sa_sd $sw $outer $rail($side)
                track $b1 [sdx $a $outer] [sdx $sw $inner]
            } else {
                for {set j 0} {$j <= $nf} {incr j} {
                    if {$j % 2} {
                        sa_sd $a $j $b2
                        sa_sd $sw $j $b1
                    } else {
                        sa_sd $a $j $b1
                        sa_sd $sw $j $rail($side)
                    }
                }
                track $b1 [sdx $a 0] [sdx $a $nf]
                track $b1 [sdx $sw 1] [sdx $sw [expr {$nf - 1}]]
                if {$side eq "N"} {
                    track $b1 [sdx $sw [expr {$nf - 1}]] [sdx $a 0]
                } else {
                    track $b1 [sdx $a $nf] [sdx $sw 1]
                }
            }
        }
        foreach j {0 2} { sa_sd XMLN$side $j $b2 }
        sa_sd XMLN$side 1 $b3
    }
    track $b2 [sdx XMAN3 0] [sdx XMLNN 2]
    track $b2 [sdx XMLNP 0] [sdx XMAP3 8]

    # Side rails, each crossing to the other half and down beside that half's pair drain track
    # The sign switch ties one rail to the tail and leaves the other floating, so dp and dn must
    # couple about equally to both rails, or codes 0x00 and 0x10 flip at different inputs. The run
    # on B3 from the unit switch to the link sets the balance.
    set link 10.1
    track $rail(P) [sdx XMWP3 8] [expr {-$link}]
    track $rail(N) [sdx XMWN3 0] $link
    track $b3 [sdx XMWN0 0] [expr {-$link}]
    track $b3 [sdx XMWP0 1] $link
    spine [expr {-$link}] $b3 $rail(P) [list $b3 $rail(P)]
    spine $link $b3 $rail(N) [list $b3 $rail(N)]
    sa_pad [sdx XMLNN 1] $b3 -1
    sa_pad [sdx XMLNP 1] $b3 1

    # Segment and switch gates
    foreach side {N P} level [list $c(6) $c(7)] {
        foreach k {0 1 2 3} {
            sa_gdown XMA$side$k $level
            sa_gdown XMW$side$k $c([expr {8 + $k}])
        }
    }
    set inend [sa_gx XMAP3]
    track $c(6) [expr {$xl + 0.645}] $inend
    track $c(7) [expr {$xl + 0.645}] $inend
    for {set k 0} {$k < 4} {incr k} {
        track $c([expr {8 + $k}]) [expr {$xl + 0.645}] [sa_gx XMWP$k]
    }
    for {set k 0} {$k < 5} {incr k} {
        track $c([expr {$k + 1}]) [expr {$xl + 0.645}] [sa_gx XMH$k]
    }
    track $c(0) [expr {$xl + 0.645}] [sa_gx XMT]

    # Side spines
    foreach name {XMSN XMSP} side {N P} { spine $SA(spine,$name) $lside $rail($side) [list $lside $rail($side)] }

    # Output inverter nmos: drain and source on B1, each to its own spine
    set SA(outn) [sdx XMONN 0]
    set SA(outp) [sdx XMOPN 1]
    sa_sd XMONN 0 $b1 -1
    sa_sd XMONN 1 $b1 -1
    sa_sd XMOPN 1 $b1 -1
    sa_sd XMOPN 0 $b1 -1
    foreach x [list [sdx XMONN 1] [sdx XMOPN 0]] side {1 -1} { spine $x $b1 $yvss1 [list $b1 $yvss1]; sa_pad $x $b1 $side }
    sa_pad $SA(outn) $b1 -1
    sa_pad $SA(outp) $b1 1

    # Latch gates, output inverter gates and the pmos above them
    foreach {name level} [list XMLNN $d(2) XMLNP $d(1) XMONN $d(1) XMOPN $d(2)] { sa_gup $name $level }
    foreach {name level} [list XMLPN $d(2) XMLPP $d(1) XMONP $d(1) XMOPP $d(2) \
        XMRXN $d(3) XMRXP $d(3) XMRDN $d(3) XMRDP $d(3)] { sa_gdown $name $level }
    track $d(1) [sa_gx XMONP] [sa_gx XMLNP]
    track $d(2) [sa_gx XMLNN] [sa_gx XMOPP]
    track $d(3) -30.5 [sa_gx XMRDP]
    spine -30.5 $c(0) $d(3) [list $c(0) $d(3)]

    # Pmos drains and sources
    foreach side {N P} in {1 0} out {0 1} {
        foreach name [list XMLP$side XMRX$side XMRD$side XMO${side}P] {
            set drain [expr {$name eq "XMRD$side" ? $out : $in}]
            set source [expr {1 - $drain}]
            sdstub $name $source $yvdd
            via1 [sdx $name $source] $yvdd
            if {$name eq "XMRD$side"} { sa_sd $name $drain $p2 } else { sa_sd $name $drain $p1 }
        }
    }
    # XMLP and XMRX drains of each side lie on the inner strips
    track $p1 [sdx XMRXN 1] [sdx XMLPN 1]
    track $p1 [sdx XMLPP 0] [sdx XMRXP 0]

    # Latch node spines
    set xn [sdx XMLNN 1]
    set xp [sdx XMLNP 1]
    spine $xn $b3 $p1 [list $b3 $d(1) $p1]
    spine $xp $b3 $p1 [list $b3 $d(2) $p1]

    # Comparison node spines, mirrored
    set dnx [expr {[sdx XMAN0 1] - 0.25}]
    foreach x [list $dnx [expr {-$dnx}]] name {XMRDN XMRDP} {
        set edge [expr {$name eq "XMRDN" ? $x - 0.2 : $x + 0.2}]
        track $p2 $edge [sdx $name [expr {$name eq "XMRDN" ? 0 : 1}]]
        spine $x $ld $p2 [list $ld $b2 $p2]
    }

    # Output inverter outputs
    track $p1 [sdx XMONP 1] $SA(outn)
    track $p1 $SA(outp) [sdx XMOPP 0]
    spine $SA(outn) $b1 $p1 [list $b1 $d(5) $p1]
    spine $SA(outp) $b1 $p1 [list $b1 $d(6) $p1]
    track $d(5) $SA(outn) [expr {$xr - 0.145}]
    track $d(6) $SA(outp) [expr {$xr - 0.145}]

    # Sign inverters
    foreach name {XMSGN XMSHN} pname {XMSGP XMSHP} {
        sa_sd $name 1 $b1
        sa_sd $name 0 $b2
        sa_sd $pname 0 $p1
        sdstub $pname 1 $yvdd
        via1 [sdx $pname 1] $yvdd
        set x [sa_gx $name]
        set ytop [sa_gtop $name]
        sa_gvia $x $ytop 1
        set ybot [expr {$yb4 - 0.29}]
        sa_gvia $x $ybot -1
        rect m2 [expr {$x - 0.105}] $ytop [expr {$x + 0.105}] $ybot
    }
    track $b1 [sdx XMSHN 1] [sdx XMSGN 1]
    spine [sdx XMSGN 1] $b1 $yvss1 [list $b1 $yvss1]
    via2 [sa_gx XMSGN] $d(1)
    track $d(1) [expr {$xl + 0.145}] [sa_gx XMSGN]
    via2 [sa_gx XMSHN] $d(4)
    track $d(4) [sa_gx XMSHN] [sa_gx XMSP]
    spine [sdx XMSGN 0] $b2 $p1 [list $b2 $d(4) $p1]
    spine [sa_gx XMSP] $c(0) $d(4) [list $c(0) $d(4)]
    sa_pad [sa_gx XMSP] $c(0) 1
    spine [sdx XMSHN 0] $c(0) $p1 [list $c(0) $b2 $p1]
    foreach x [list [sdx XMSGN 0] [sdx XMSHN 0]] {
        sa_pad $x $b2 -1
        sa_pad $x $p1 -1
    }

    # Decision latch and dec buffer: nmos strips down into the free end of the gate channel
    foreach name {XMQN1 XMQN2 XMBN1 XMBN2 XMDN} pname {XMQP1 XMQP2 XMBP1 XMBP2 XMDP} {
        set x [sa_gx $name]
        set ytop [sa_gtop $name]
        sa_gvia $x $ytop 1
        set ybot [expr {$yb4 - 0.29}]
        sa_gvia $x $ybot -1
        rect m2 [expr {$x - 0.105}] $ytop [expr {$x + 0.105}] $ybot
    }
    # vss sources on C11, decq on C10, decb on C9, dec on C8
    foreach {name k level} [list XMQN1 0 $c(11) XMQN2 1 $c(11) XMBN1 0 $c(11) XMBN2 1 $c(11) XMDN 0 $c(11) \
        XMQN1 1 $c(10) XMQN2 0 $c(10) XMBN1 1 $c(9) XMBN2 0 $c(9) XMDN 1 $c(8)] {
        sdstub $name $k $level
    }
    track $c(11) [sdx XMQN1 0] [expr {$xr - 0.7}]
    track $c(10) [sdx XMQN1 1] [sdx XMQN2 1]
    track $c(9) [sdx XMBN1 1] [sdx XMBN2 1]
    track $c(8) [sdx XMDN 1] [expr {$xr - 0.145}]
    spine [expr {$xr - 0.7}] $yvss $yvss1 [list $yvss $c(11) $yvss1]
    spine -29.8 $yvss $yvss1 [list $yvss $yvss1]
    foreach {name k} {XMQP1 0 XMBP1 0 XMDP 0} {
        sdstub $name $k $yvdd
        via1 [sdx $name $k] $yvdd
    }
    foreach {name k} {XMQP1 1 XMQP2 0 XMBP1 1 XMBP2 0} { sa_sd $name $k $p1 1 }
    track $p1 [sdx XMQP1 1] [sdx XMQP2 0]
    track $p1 [sdx XMBP1 1] [sdx XMBP2 0]
    foreach {name k} {XMQP2 1 XMBP2 1 XMDP 1} { sa_sd $name $k $p2 1; sa_pad [sdx $name $k] $p2 -1 }
    spine [sdx XMQN2 1] $c(10) $p2 [list $c(10) $d(2) $p2]
    spine [sdx XMBN2 1] $c(9) $p2 [list $c(9) $d(1) $p2]
    spine [sdx XMDN 1] $c(8) $p2 [list $c(8) $p2]
    foreach {name level} [list XMQN1 $d(5) XMQN2 $d(1) XMBN1 $d(6) XMBN2 $d(2) XMDN $d(1)] {
        via2 [sa_gx $name] $level
    }
    track $d(1) [sa_gx XMQN2] [sa_gx XMDN]
    track $d(2) [sdx XMQN2 1] [sa_gx XMBN2]

    # Taps to their rails
    foreach x [list [sdx XMWN3 1] [sdx XMWN2 1] [sdx XMAN3 3] [sdx XMWP3 7] [sdx XMWP2 3] [sdx XMAP3 5]] {
        sa_tie $x $yvss1
    }
    foreach x [list [sdx XMWN3 3] [sdx XMWP3 5]] {
        sa_tie $x $yvdd
    }

    # Ports
    set ports {
        clk 0 thr0 1 thr1 2 thr2 3 thr3 4 thr4 5 inn 6 inp 7 trim0 8 trim1 9 trim2 10 trim3 11
    }
    foreach {name j} $ports {
        track $c($j) [expr {$xl + 0.145}] [expr {$xl + 0.645}]
        set PORT(strongarm,$name) [list $xl [f $c($j)]]
        pin $name m3 [expr {$xl + 0.1}] $c($j)
    }
    set PORT(strongarm,trim4) [list $xl $d(1)]
    pin trim4 m3 [expr {$xl + 0.1}] $d(1)
    foreach {name y} [list vss $yvss vss.1 $yvss1 vdd $yvdd] {
        set PORT(strongarm,$name) [list $xl $y]
        set PORT(strongarm,$name,width) 0.6
    }
    pin vss m3 [expr {$xl + 0.1}] $yvss
    pin vdd m3 [expr {$xl + 0.1}] $yvdd
    foreach {name y} [list outn $d(5) outp $d(6) dec $c(8)] {
        set PORT(strongarm,$name) [list $xr $y]
        pin $name m3 [expr {$xr - 0.1}] $y
    }

    select top cell
    set PORT(strongarm,bbox) [box values]
    select clear
}

# Top level
# vertical Metal4 buses, with Metal3 stubs from the cells' edge ports and Metal3 rails along the bottom.

# Place a cell with its origin at x y under an instance name
proc place {cell name x y} {
    global ORIGIN
    box values 0 0 0 0
    getcell $cell child 0 0 parent [f $x] [f $y]
    identify $name
    select clear
    set ORIGIN($name) [list $cell $x $y]
}

# Port position of an instance, in the top cell
proc port_at {name port} {
    global ORIGIN PORT
    lassign $ORIGIN($name) cell x y
    lassign $PORT($cell,$port) px py
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

# Ports of an instance for one subcircuit port: the port itself and any extra points (vdd.1, vdd.2 ...)
proc port_points {name port} {
    global ORIGIN PORT
    set cell [lindex $ORIGIN($name) 0]
    set points [list [port_at $name $port]]
    foreach key [lsort [array names PORT "$cell,$port.*"]] {
        if {[regexp {\.\d+$} $key] && ![string match *,width $key]} {
            lappend points [port_at $name [lindex [split $key ,] 1]]
        }
    }
    return $points
}

# Supply via between a 0.6 wide Metal3 stub and a 1 um Metal4 bus
proc supply_via {x y} {
    via3 [expr {$x - 0.225}] $y
    via3 [expr {$x + 0.225}] $y
}

# Join an instance's port to a bus at x with a Metal3 stub and via3
proc to_bus {name port xbus {supply 0}} {
    global BUSREACH
    foreach point [port_points $name $port] {
        lassign $point x y
        if {$supply} {
            track $y $x $xbus 0.6
            supply_via $xbus $y
        } else {
            track $y $x $xbus
            via3 $xbus $y
        }
        lappend BUSREACH($xbus) $y
    }
}

# Short labelled stub for a port that leaves the block where it is
proc stub_pin {name port net length} {
    lassign [port_at $name $port] x y
    set end [expr {$x + $length}]
    track $y $x $end
    pin $net m3 $end $y
}

# Draw every bus from the bottom rail level up to the highest stub that reaches it
proc draw_buses {bottom widths} {
    global BUSREACH
    foreach xbus [array names BUSREACH] {
        set top [tcl::mathfunc::max {*}$BUSREACH($xbus)]
        set half [expr {[dict get $widths $xbus] / 2.0}]
        rect m4 [expr {$xbus - $half}] [expr {$bottom - 0.3}] [expr {$xbus + $half}] [expr {$top + 0.3}]
    }
}

proc rx_frontend_top {} {
    global PORT BUSREACH
    termination_cell
    strongarm_cell
    nrz_latch_cell
    load rx_frontend

    # cell extents
    lassign $PORT(termination,bbox) tx1 ty1 tx2 ty2
    lassign $PORT(strongarm,bbox) sx1 sy1 sx2 sy2
    lassign $PORT(nrz_latch,bbox) lx1 ly1 lx2 ly2
    set gap 2.0
    set space 0.4
    set column_height [expr {4 * ($sy2 - $sy1) + 3 * $gap}]

    # termination
    set xterm [expr {-$tx1}]
    set yterm [expr {($column_height - ($ty2 - $ty1)) / 2.0 - $ty1}]
    place termination xterm $xterm $yterm

    # channel A buses
    set x [expr {$xterm + $tx2 + 1.5}]
    # The coil taps run between the two supply buses, one each side, so both see the same neighbours.
    foreach net {vss rxp rxn vdd_comparator ck_even ck_odd thr0 thr1 thr2 thr3 thr4} {
        set width [expr {$net in {vss vdd_comparator} ? 1.0 : 0.21}]
        set BUS($net) [expr {$x + $width / 2.0}]
        dict set widths $BUS($net) $width
        set x [expr {$x + $width + $space}]
    }

    # comparator column, Xcmp0 at the bottom
    set xcmp [expr {$x + 2.0 - $sx1}]
    set nets {
        {rxp rxn ck_even set_even miss0}
        {rxn rxp ck_even reset_even miss1}
        {rxp rxn ck_odd set_odd miss2}
        {rxn rxp ck_odd reset_odd miss3}
    }
    for {set k 0} {$k < 4} {incr k} {
        lassign [lindex $nets $k] inp inn clock outp outn
        set name xcmp$k
        place strongarm $name $xcmp [expr {$k * ($sy2 - $sy1 + $gap) - $sy1}]
        to_bus $name inp $BUS($inp)
        to_bus $name inn $BUS($inn)
        to_bus $name clk $BUS($clock)
        foreach bit {0 1 2 3 4} {
            to_bus $name thr$bit $BUS(thr$bit)
            stub_pin $name trim$bit trim${k}_$bit -1.0
        }
        to_bus $name vdd $BUS(vdd_comparator) 1
        to_bus $name vss $BUS(vss) 1
        set OUT($k) [list $outp $outn]
    }

    # termination to channel A
    to_bus xterm rxp.right $BUS(rxp)
    to_bus xterm rxn.right $BUS(rxn)

    # channel B buses
    # Leave room on the left of channel B for the short dec and outn stubs.
    set x [expr {$xcmp + $sx2 + 2.0}]
    foreach net {set_even reset_even set_odd reset_odd ck_even_b ck_odd_b vss_b vdd_latch} {
        set width [expr {$net in {vss_b vdd_latch} ? 1.0 : 0.21}]
        set BUS($net) [expr {$x + $width / 2.0}]
        dict set widths $BUS($net) $width
        set x [expr {$x + $width + $space}]
    }
    for {set k 0} {$k < 4} {incr k} {
        lassign $OUT($k) outp outn
        to_bus xcmp$k outp $BUS($outp)
        stub_pin xcmp$k outn $outn 0.8
        stub_pin xcmp$k dec dec$k 0.8
    }

    # latch
    set xlatch [expr {$x + 2.0 - $lx1}]
    set ylatch [expr {($column_height - ($ly2 - $ly1)) / 2.0 - $ly1}]
    place nrz_latch xlatch $xlatch $ylatch
    foreach net {set_even reset_even set_odd reset_odd} { to_bus xlatch $net $BUS($net) }
    to_bus xlatch ck_even $BUS(ck_even_b)
    to_bus xlatch ck_odd $BUS(ck_odd_b)
    to_bus xlatch vss $BUS(vss_b) 1
    to_bus xlatch vdd $BUS(vdd_latch) 1
    stub_pin xlatch nrz nrz 1.0

    # termination ports on its left edge, its ground to a bus of its own
    set bus_term [expr {$xterm + $tx1 - 2.0}]
    dict set widths $bus_term 1.0
    to_bus xterm vss $bus_term 1
    foreach port {rxp rxn vdd} net {rxp rxn vdd_termination} {
        foreach point [port_points xterm $port] {
            lassign $point x y
            track $y $x [expr {$x - 1.0}] [expr {$port eq "vdd" ? 0.6 : 0.21}]
            pin $net m3 [expr {$x - 1.0}] $y
        }
    }

    # bottom rails joining the ground and the clocks across the column
    set bottom [expr {min(0, $yterm + $ty1, $ylatch + $ly1) - 1.5}]
    set rail_vss $bottom
    set rail_even [expr {$bottom - 1.0}]
    set rail_odd [expr {$bottom - 1.6}]
    track $rail_vss $bus_term $BUS(vss_b) 0.6
    foreach x [list $bus_term $BUS(vss) $BUS(vss_b)] {
        supply_via $x $rail_vss
        lappend BUSREACH($x) $rail_vss
    }
    foreach net {ck_even ck_odd} rail [list $rail_even $rail_odd] {
        track $rail $BUS($net) $BUS(${net}_b)
        foreach x [list $BUS($net) $BUS(${net}_b)] {
            via3 $x $rail
            lappend BUSREACH($x) $rail
        }
    }

    # every bus from below the rails to its top stub
    set bus_bottom [expr {$rail_odd - 1.0}]
    draw_buses $bus_bottom $widths

    # ports that leave through the bottom edge
    foreach net {ck_even ck_odd thr0 thr1 thr2 thr3 thr4 vdd_comparator vss} {
        pin $net m4 $BUS($net) [expr {$bus_bottom - 0.1}]
    }
    pin vdd_latch m4 $BUS(vdd_latch) [expr {$bus_bottom - 0.1}]
}

# Draw the block and write its GDS
rx_frontend_top
select top cell
gds write rx_frontend.gds
quit -noprompt
