proc mos_capacitor {name gate_net rows w l nf} {
    cellname create $name
    load $name

    # stacked rows share a ring side, gate contacts on top only so that
    # every stripe drops straight to the ring below
    set params [list w $w l $l nf $nf botc 0 viagb 100]
    set y 5.5
    for {set i 0} {$i < $rows} {incr i} {
        set c [device c$i sky130_fd_pr__nfet_01v8 0 $y $params]
        set ring [lindex [dict get $c guard] 1]
        set bottom [lindex [dict get $c stripe] 0]
        foreach x [concat [dict get $c source] [dict get $c drain]] {
            vwire metal1 $x 0.23 $ring $bottom
        }
        set fingers [dict get $c finger]
        set gate [dict get $c gate]
        hwire metal1 $gate 0.23 [expr {[lindex $fingers 0] - 0.04}] [expr {[lindex $fingers end] + 0.04}]
        foreach x $fingers {
            via metal1 metal5 $x $gate
        }
        lassign [dict get $c bbox] - - width y
        set y [expr {$y - 0.53}]
        if {$i == 0} {
            set stripes [lsort -real [concat [dict get $c source] [dict get $c drain]]]
            set first_ring $ring
        }
    }
    set height [expr {ceil(($y + 0.53) * 10) / 10.0}]

    # ring down to the vss rail under the vdd rail, one drop a stripe
    foreach x $stripes {
        vwire metal2 $x 0.6 1.0 $first_ring
        via metal1 metal2 $x 1.0
        via metal1 metal2 $x $first_ring
    }

    # gates on a plate of metal5 over the whole array
    rect metal5 0 0.5 $width $height
    if {$gate_net eq "vdd"} {
        foreach x $fingers {
            via metal1 metal5 $x 4.0
        }
    } else {
        box values 0 0.5 $width $height
        label $gate_net c metal5
        port make
    }

    pin vss metal1 0 0 $width 2
    pin vdd metal1 0 3 $width 5
}
