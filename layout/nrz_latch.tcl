# NRZ set/reset latch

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
