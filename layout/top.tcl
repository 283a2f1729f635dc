# Top level: the termination, a column of four comparators and the latch, joined through two channels of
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
    foreach net {rxp rxn vss vdd_comparator ck_even ck_odd thr0 thr1 thr2 thr3 thr4} {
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
