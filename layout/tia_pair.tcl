proc tia_pair {} {
    cellname create tia_pair
    load tia_pair

    # device outlines, neighbouring pmos share a ring side
    set pmos {w 8.75 l 0.35 nf 4 botc 0 viagb 100}
    set nmos {w 3.3 l 0.18 nf 1 topc 0 viagt 100}
    set pwide 4.23
    set nwide 2.14
    set pitch [expr {$pwide - 0.53}]
    set rwide 3.07
    set cwide 4.26
    set dwide 14.06

    # resistor end contacts are centred 1.91 um above the lower edge
    set rise 1.91

    set left 9.26
    set width [expr {2 * $left + 3 * $pitch + $pwide}]
    set center [expr {$width / 2.0}]
    set order {a b b a}

    # columns beside the array, mirrored about the centre line
    set column(out,a) [expr {$left - 1.2}]
    set column(in,a) [expr {$left - 2.8}]
    set column(out,b) [expr {$width - $column(out,a)}]
    set column(in,b) [expr {$width - $column(in,a)}]

    # pmos row, common centroid a b b a, sources down to the ring; it stands
    # off the rails to leave room for the supply resistor below it
    set base 12.5
    for {set i 0} {$i < 4} {incr i} {
        set p [device mp$i sky130_fd_pr__pfet_01v8_lvt [expr {$left + $i * $pitch}] $base $pmos]
        set pring [lindex [dict get $p guard] 1]
        lassign [dict get $p stripe] bottom top
        foreach x [dict get $p source] {
            vwire metal1 $x 0.23 $pring $bottom
        }
        set fingers [dict get $p finger]
        set gate [dict get $p gate]
        hwire metal1 $gate 0.23 [expr {[lindex $fingers 0] - 0.04}] [expr {[lindex $fingers end] + 0.04}]
        lappend row(p) $p
    }
    set outp(a) [expr {$bottom + 2.2}]
    set outp(b) [expr {$outp(a) + 2.5}]
    set in(a) [expr {$gate + 0.79}]
    set in(b) [expr {$in(a) + 0.7}]

    # supply resistor from the vdd rail up to the vtia bar of the pmos rings
    # Its end contacts are full-width rows 1 um long and 0.1 um from the body,
    # which add about 11 ohm to the 24 of the body in magic's rc extraction.
    # The generator's single rows 2 um out would add about 30.
    set ptop [lindex [dict get $p bbox] 3]
    set r [device rsupply sky130_fd_pr__res_generic_po [expr {$center - 5.0}] 3.0 \
        {w 10 l 5 guard 0 res_to_endcont 0.6 end_contact_size 1.0}]
    set x1 [expr {$left + 0.265}]
    set x2 [expr {$left + 4 * $pitch + 0.265}]
    set bar [expr {[lindex [dict get $r ends] 1 1] - 0.1}]
    set bar_top [expr {$pring + 0.115}]
    rect metal1 $x1 $bar $x2 $bar_top

    # vtia up to metal5 through arrays of cuts, since single stacks would add
    # ohms to the 24 of the filter; metal3 only between the vss drops of the
    # nmos row on the shared ring sides
    set floor 6.0
    rect metal2 $x1 $floor $x2 $bar_top
    rect metal4 $x1 $floor $x2 $bar_top
    rect via1 [expr {$x1 + 0.05}] [expr {$bar + 0.05}] [expr {$x2 - 0.05}] [expr {$bar_top - 0.05}]
    set edges [list $x1]
    foreach i {1 2 3} {
        set x [expr {$left + $i * $pitch + 0.265}]
        lappend edges [expr {$x - 0.8}] [expr {$x + 0.8}]
    }
    lappend edges $x2
    foreach {a b} $edges {
        rect metal3 $a $floor $b $bar_top
        foreach cut {via2 via3} {
            rect $cut [expr {$a + 0.05}] [expr {$floor + 0.05}] [expr {$b - 0.05}] [expr {$bar_top - 0.05}]
        }
    }
    rect via4 [expr {$x1 + 0.2}] [expr {$floor + 0.2}] [expr {$x2 - 0.2}] [expr {$bar_top - 0.2}]

    # out to the left edge along the rails, below the feedback network
    rect metal5 0 0.5 $x2 6.5
    rect metal5 $x1 6.5 $x2 $bar_top
    box values 0 0.5 2 6.5
    label vtia c metal5
    port make

    # nmos row above, each gate joined to the pmos gate below it
    for {set i 0} {$i < 4} {incr i} {
        set xg [expr {$left + $i * $pitch + $pwide / 2.0}]
        set n [device mn$i sky130_fd_pr__nfet_01v8_lvt [expr {$xg - $nwide / 2.0}] [expr {$ptop + 0.76}] $nmos]
        set nring [lindex [dict get $n guard] 3]
        lassign [dict get $n stripe] bottom top
        vwire metal1 [dict get $n source] 0.23 $top $nring
        rect metal1 [expr {$xg - 0.15}] $gate [expr {$xg + 0.15}] [dict get $n gate]
        lappend row(n) $n
    }
    set outn(a) [expr {$bottom + 0.69}]
    set outn(b) [expr {$outn(a) + 1.5}]

    # drains and gates onto their own tracks
    foreach side $order p $row(p) n $row(n) {
        foreach x [dict get $p drain] {
            via metal1 metal2 $x $outp($side)
            lappend drains($side) $x
        }
        via metal1 metal2 [dict get $n drain] $outn($side)
        set xg [dict get $n finger]
        via metal1 metal2 $xg $in($side)
        lappend gates($side) $xg
    }
    foreach side {a b} {
        foreach y [list $outp($side) $outn($side)] {
            hwire metal2 $y 0.32 $column(out,$side) {*}$drains($side)
            via metal1 metal2 $column(out,$side) $y
        }
        hwire metal2 $in($side) 0.32 $column(in,$side) {*}$gates($side)
        via metal1 metal2 $column(in,$side) $in($side)
    }

    # nmos rings onto the vss bus, which drops to the rail on metal3
    set bus [expr {$nring + 0.35}]
    rect metal1 [expr {$left + 0.33}] [expr {$nring - 0.1}] [expr {$width - $left - 0.33}] [expr {$nring + 0.8}]
    foreach i {1 2 3} {
        set x [expr {$left + $i * $pitch + 0.265}]
        vwire metal3 $x 1.0 1.0 [expr {$bus + 0.1}]
        via metal1 metal3 $x 1.0
        via metal1 metal3 $x $bus
    }

    # feedback resistors, mirrored, lower ends at the output track height
    set resy [expr {$outp(a) - $rise}]
    set res(a) [device rfa sky130_fd_pr__res_high_po_1p41 [expr {$column(in,a) - 0.7 - $rwide}] $resy \
        {w 1.41 l 18.6 viagb 100}]
    set res(b) [device rfb sky130_fd_pr__res_high_po_1p41 [expr {$column(in,b) + 0.7}] $resy \
        {w 1.41 l 18.6 viagb 100 flip 1}]
    foreach side {a b} {
        lassign [dict get $res($side) ends] low high
        set x [expr {([lindex $low 0] + [lindex $low 2]) / 2.0}]
        hwire metal1 $outp(a) 0.4 $x $column(out,$side)
        hwire metal1 [expr {([lindex $high 1] + [lindex $high 3]) / 2.0}] 0.4 $x $column(in,$side)

        # ring to the vss rail, under the vdd rail
        lassign [dict get $res($side) guard] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        via metal1 metal2 $x $y1
        via metal1 metal2 $x 1.0
        vwire metal2 $x 0.32 1.0 $y1
    }

    # feedback capacitors above the resistors, mirrored; every via stays
    # 1.4 um from the mim caps (capm.11)
    set capy [expr {[lindex [dict get $res(a) bbox] 3] + 0.5}]
    set cap(a) [device cfa sky130_fd_pr__cap_mim_m3_1 [expr {$column(in,a) - 1.7 - $cwide}] $capy \
        {w 2.4 l 2.4 flip 1}]
    set cap(b) [device cfb sky130_fd_pr__cap_mim_m3_1 [expr {$column(in,b) + 1.7}] $capy {w 2.4 l 2.4}]
    foreach side {a b} {
        lassign [lindex [dict get $cap($side) top] 0] x1 y1 x2 y2
        set y [expr {($y1 + $y2) / 2.0}]
        hwire metal4 $y 0.5 [expr {$x1 + 0.25}] [expr {$x2 - 0.25}] $column(in,$side)
        via metal1 metal4 $column(in,$side) $y

        # the bottom plate contact leaves below the cap, under its own plate
        lassign [lindex [dict get $cap($side) bottom] 0] x1 y1 x2 y2
        set y [expr {$capy - 0.5}]
        rect metal4 [expr {$x1 - 0.08}] [expr {$y - 0.25}] [expr {$x2 + 0.08}] $y2
        hwire metal4 $y 0.5 [expr {$x1 + 0.17}] [expr {$x2 - 0.17}] $column(out,$side)
        via metal1 metal4 $column(out,$side) $y
    }

    # dummy input capacitor, flipped so that its bottom plate contact lies on
    # the left, clear of the top plate's tap across to din
    set cd [device cd sky130_fd_pr__cap_mim_m3_1 [expr {$center - $dwide / 2.0}] [expr {$bus + 2.0}] \
        {w 12.2 l 12.2 flip 1}]
    lassign [lindex [dict get $cd top] 0] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {[lindex [dict get $cd bbox] 3] + 0.6}]
    rect metal4 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] [expr {$y + 0.25}]
    hwire metal4 $y 0.5 [expr {$x - 0.25}] $column(in,b)
    via metal1 metal4 $column(in,b) $y
    set height [expr {ceil(($y + 2.4) * 10) / 10.0}]

    # bottom plate straight up to the vpd pin
    lassign [lindex [dict get $cd bottom] 0] x1 y1 x2 y2
    rect metal4 [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $height
    pin vpd metal4 [expr {$x1 - 0.08}] [expr {$height - 1}] [expr {$x2 + 0.08}] $height

    # columns up to the pins, with a 2 um band below the top edge, both inputs alike
    foreach {name key bottom} [list iin in,a $in(a) vt out,a $outp(a) vd out,b $outp(a) din in,b $in(b)] {
        set x $column($key)
        vwire metal1 $x 0.4 $bottom [expr {$height - 0.5}]
        via metal1 metal2 $x [expr {$height - 0.5}]
        pin $name metal2 [expr {$x - 0.5}] [expr {$height - 1}] [expr {$x + 0.5}] $height
    }

    pin vdd metal1 0 3 $width 5
    pin vss metal1 0 0 $width 2
}
