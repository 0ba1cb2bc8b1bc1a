proc bias {} {
    load bias
    set width 67
    set height 32.5
    set top [expr {$height - 1}]

    # rails
    pin vss metal1 0 0 $width 2
    pin vdd metal1 0 3 $width 5

    # diode, gate contacts on top so the sources drop straight to the ring
    set mb [device xmb sky130_fd_pr__nfet_01v8 2 6 {w 4 l 0.5 nf 4 botc 0}]
    lassign [dict get $mb stripe] bottom stripe_top
    set gate_y [dict get $mb gate]
    set ring [lindex [dict get $mb guard] 1]
    hwire metal1 $gate_y 0.23 [expr {[lindex [dict get $mb finger] 0] - 0.115}] 10.005
    foreach x [dict get $mb drain] {
        vwire metal1 $x 0.23 [expr {$stripe_top - 0.05}] $gate_y
    }
    foreach x [dict get $mb source] {
        vwire metal1 $x 0.23 $ring [expr {$bottom + 0.05}]
        via locali metal1 $x $ring
    }
    hwire metal1 $ring 0.29 2.75 6.15
    via metal1 metal2 3.6 $ring
    vwire metal2 3.6 0.3 1 $ring
    via metal1 metal2 3.6 1

    # filter resistor
    set rb [device xrb sky130_fd_pr__res_high_po_0p35 9 6 {w 0.35 l 13.27 nx 4 snake 1}]
    lassign [dict get $rb ends] ibias_end nbias_end
    hwire metal1 $ring 0.29 9.75 12.75
    via locali metal1 10 $ring
    via locali metal1 12.5 $ring
    via metal1 metal2 11.25 $ring
    vwire metal2 11.25 0.3 1 $ring
    via metal1 metal2 11.25 1

    # ibias
    lassign $ibias_end x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    via locali metal1 $x $y
    vwire metal1 $x 0.23 $y $gate_y
    via metal1 metal2 8 $gate_y
    vwire metal2 8 0.3 $gate_y $top
    pin ibias metal2 7.5 $top 8.5 $height

    # nbias
    lassign $nbias_end x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    via locali metal2 $x $y
    hwire metal2 $y 0.3 $x 14.5
    vwire metal2 14.5 0.3 $y $top
    pin nbias metal2 14 $top 15 $height

    # filter capacitor, bottom plates merged into vss
    set cb [device xcb sky130_fd_pr__cap_mim_m3_1 16 6 {w 22.35 l 22.35 nx 2}]
    lassign [dict get $cb bbox] x1 y1 x2 y2
    rect metal3 $x1 $y1 $x2 $y2
    vwire metal3 20.5 1.0 1 $y1
    via metal1 metal3 20.5 1

    # top plates joined above the units
    set bar_y [expr {$y2 + 1.05}]
    foreach plate [dict get $cb top] {
        lassign $plate x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        vwire metal4 $x 2.0 $y2 [expr {$bar_y - 0.6}]
    }
    hwire metal4 $bar_y 0.8 14.5 $x
    via metal2 metal4 14.5 $bar_y
}
