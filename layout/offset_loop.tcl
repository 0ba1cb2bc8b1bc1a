namespace eval offset {}

# mcon ties on a ring side under a metal1 bar
proc offset::ties {y args} {
    foreach x $args {
        via locali metal1 $x $y
    }
}

# stripes down into the bottom ring
proc offset::grounded {mos stripes} {
    set ring [lindex [dict get $mos guard] 1]
    set bottom [lindex [dict get $mos stripe] 0]
    foreach x $stripes {
        rect metal1 [expr {$x - 0.115}] $ring [expr {$x + 0.115}] [expr {$bottom + 0.1}]
    }
}

# drain stripe up into the gate row
proc offset::diode {mos x} {
    set top [lindex [dict get $mos stripe] 1]
    rect metal1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] [dict get $mos gate]
}

# gate contacts joined, the bar optionally carried out sideways
proc offset::gates {mos l {from {}} {to {}}} {
    set fingers [dict get $mos finger]
    set reach [expr {max($l / 2.0 - 0.135, 0)}]
    set x1 [expr {[lindex $fingers 0] - $reach}]
    set x2 [expr {[lindex $fingers end] + $reach}]
    if {$from ne {}} {set x1 $from}
    if {$to ne {}} {set x2 $to}
    hwire metal1 [dict get $mos gate] 0.23 $x1 $x2
}

# metal2 from y straight up to a pin on the top edge
proc offset::riser {name x y height} {
    set top [expr {$height - 1}]
    vwire metal2 $x 0.3 $y $top
    pin $name metal2 [expr {$x - 0.5}] $top [expr {$x + 0.5}] $height
}

# up on metal2 to a turn, across on metal3 to a pin column, then a riser
proc offset::dogleg {name x y turn column height} {
    vwire metal2 $x 0.3 $y $turn
    via metal2 metal3 $x $turn
    hwire metal3 $turn 0.4 $x $column
    via metal2 metal3 $column $turn
    offset::riser $name $column $turn $height
}

proc steering {} {
    load steering
    set width 51
    set height 32
    set nmos sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set poly sky130_fd_pr__res_high_po_0p35

    # rails
    pin vss metal1 0 0 $width 2
    pin vdd metal1 0 3 $width 5

    # ring bar into vss
    set ring 6.265
    hwire metal1 $ring 0.29 1.5 45.225
    foreach x {13.38 43.075} {
        vwire metal2 $x 0.3 1 $ring
        via metal1 metal2 $x 1
        via metal1 metal2 $x $ring
    }

    # input filter resistors
    set filter {w 0.35 l 20.79 nx 4 snake 1}
    set rfp [device xrfp $poly 1 6 $filter]
    set rfn [device xrfn $poly 7.76 6 $filter]
    offset::ties $ring 3.25 10.01
    lassign [dict get $rfp ends] sensep_end fp_end
    lassign [dict get $rfn ends] fn_end sensen_end
    foreach end [list $sensep_end $fp_end $fn_end $sensen_end] {
        via locali metal2 {*}[midpoint $end]
    }
    offset::riser sensep {*}[midpoint $sensep_end] $height
    offset::riser sensen {*}[midpoint $sensen_end] $height

    # fp and fn over to the right, clear of the fast pins
    offset::dogleg fp {*}[midpoint $fp_end] 22.6 47.75 $height
    offset::dogleg fn {*}[midpoint $fn_end] 24.6 49.75 $height

    # steering row, mirrored about xmsw
    set steer 28.625
    set rda [device xrda sky130_fd_pr__res_high_po_1p41 14.5 6 {w 1.41 l 2.6}]
    set ms1 [device xms1 $nlvt 18.57 6 {w 5 l 0.5 nf 2 botc 0}]
    set mt1 [device xmt1 $nmos 22.82 6 {w 9.5 l 0.5 nf 2 botc 0}]
    set msw [device xmsw $nmos 27.57 6 {w 4 l 0.15 botc 0}]
    set mt2 [device xmt2 $nmos 31.18 6 {w 9.5 l 0.5 nf 2 botc 0}]
    set ms2 [device xms2 $nlvt 35.43 6 {w 5 l 0.5 nf 2 botc 0}]
    set rdb [device xrdb sky130_fd_pr__res_high_po_1p41 39.68 6 {w 1.41 l 2.6}]
    offset::grounded $mt1 [dict get $mt1 source]
    offset::grounded $mt2 [dict get $mt2 source]
    offset::ties $ring 16.035 20.195 {*}[dict get $mt1 source] $steer {*}[dict get $mt2 source] 37.055 41.215

    # ss1 and ss2, low on the stripes
    # straight resistors come with metal1 on their end contacts, snakes do not
    foreach {rd ms mt} [list $rda $ms1 $mt1 $rdb $ms2 $mt2] {
        lassign [midpoint [lindex [dict get $rd ends] 0]] x y
        via metal1 metal2 $x $y
        foreach s [concat [dict get $ms source] [dict get $mt drain]] {
            via metal1 metal2 $s $y
        }
        hwire metal2 $y 0.3 $x [dict get $mt drain]
    }

    # injp and injn
    foreach {ms name} [list $ms1 injp $ms2 injn] {
        set x [dict get $ms drain]
        via metal1 metal2 $x 11.2
        offset::riser $name $x 11.2 $height
    }

    # gate bars carried out past the rings, since a via over l = 0.5 fingers
    # would crowd the stripes below
    set tail_gate [dict get $mt1 gate]
    offset::gates $mt1 0.5 {} 26.725
    offset::gates $mt2 0.5 30.525
    foreach x {26.725 30.525} {
        via metal1 metal3 $x $tail_gate
    }
    hwire metal3 $tail_gate 0.4 26.725 43.75
    via metal2 metal3 43.75 $tail_gate
    offset::riser nbias 43.75 $tail_gate $height

    # steering gates
    set steer_gate [dict get $ms1 gate]
    offset::gates $ms1 0.5 18.225
    via metal1 metal2 18.225 $steer_gate
    offset::dogleg gate 18.225 $steer_gate 18.6 40 $height
    offset::gates $ms2 0.5 {} 39.225
    via metal1 metal2 39.225 $steer_gate
    offset::dogleg refg 39.225 $steer_gate 17.6 42 $height

    # gain switch resistor above xmsw
    set rdt [device xrdt sky130_fd_pr__res_high_po_0p69 27.23 12.5 {w 0.69 l 4.3}]
    lassign [dict get $rdt ends] da_end db_end
    vwire metal1 27.975 0.23 11.525 12.765
    offset::ties 11.525 27.975
    offset::ties 12.765 27.975

    # da on metal3
    set da_x [dict get $msw source]
    lassign [midpoint [lindex [dict get $rda ends] 1]] x y
    via metal1 metal3 $x $y
    vwire metal3 $x 0.4 7.5 $y
    via metal1 metal3 $da_x 7.5
    hwire metal3 7.5 0.4 $x $da_x
    lassign [midpoint $da_end] x y
    vwire metal3 $da_x 0.4 7.5 $y
    via metal1 metal3 $x $y

    # db on metal2
    set db_x [dict get $msw drain]
    via metal1 metal2 $db_x 9.5
    lassign [midpoint [lindex [dict get $rdb ends] 1]] x y
    hwire metal2 9.5 0.3 $db_x $x
    vwire metal2 $x 0.3 9.5 $y
    via metal1 metal2 $x $y
    lassign [midpoint $db_end] x y
    via metal1 metal2 $x $y
    hwire metal2 $y 0.3 $x 29.425
    vwire metal2 29.425 0.3 9.5 $y

    # g1 inverter
    set mn [device xmin1 $nmos 43.425 6 {w 0.42 l 0.15 botc 0}]
    set mp [device xmip1 sky130_fd_pr__pfet_01v8 46.525 6 {w 0.84 l 0.15 botc 0}]
    offset::grounded $mn [dict get $mn source]
    offset::ties $ring 44.48
    offset::grounded $mp [dict get $mp drain]
    hwire metal1 $ring 0.29 46.825 48.325
    offset::ties $ring 47.58
    via metal1 metal2 47.125 $ring
    vwire metal2 47.125 0.3 4 $ring
    via metal1 metal2 47.125 4
    hwire metal1 6.95 0.23 [dict get $mn drain] [dict get $mp source]
    hwire metal1 [dict get $mn gate] 0.23 [dict get $mn finger] 45.725
    vwire metal1 45.725 0.23 [dict get $mn gate] 8.6
    hwire metal1 [dict get $mp gate] 0.23 45.725 [dict get $mp finger]
    via metal1 metal2 45.725 8.6
    offset::riser g1 45.725 8.6 $height

    # g1b to the switch gate
    set switch_gate [dict get $msw gate]
    offset::gates $msw 0.15 {} 30.325
    via metal1 metal3 30.325 $switch_gate
    hwire metal3 $switch_gate 0.4 30.325 46.025
    vwire metal3 46.025 0.4 6.95 $switch_gate
    via metal1 metal3 46.025 6.95
}

proc offset_loop {} {
    load offset_loop
    set width 202
    set height 104.5
    set nmos sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set poly sky130_fd_pr__res_high_po_0p35
    set mim sky130_fd_pr__cap_mim_m3_1

    # rails
    pin vss metal1 0 0 $width 2
    pin vdd metal1 0 3 $width 5

    # supply spines left of the ota
    set vss_x 30
    set vdd_x 30.8
    vwire metal2 $vss_x 0.4 1 58.135
    vwire metal2 $vdd_x 0.4 4 63
    via metal1 metal2 $vss_x 1
    via metal1 metal2 $vdd_x 4

    # bottom row ring bar
    set ring 6.265
    hwire metal1 $ring 0.29 $vss_x 76
    via metal1 metal2 $vss_x $ring
    vwire metal2 70 0.3 1 $ring
    via metal1 metal2 70 1
    via metal1 metal2 70 $ring

    # ota tail and reference sink
    set center 51
    set mt [device xmt $nmos [expr {$center - 1.98}] 6 {w 6 l 2 botc 0}]
    set mr [device xmr $nmos 30.965 6 {w 3 l 2 botc 0}]
    offset::grounded $mt [dict get $mt source]
    offset::grounded $mr [dict get $mr drain]
    offset::ties $ring $center 32.945
    set tail_x [dict get $mt drain]
    via metal1 metal2 $tail_x 12.2
    set ref_x [dict get $mr source]
    via metal1 metal2 $ref_x 7.5
    vwire metal2 $ref_x 0.3 7.5 43.56

    # nbias bus
    set nbias_y 15.5
    hwire metal3 $nbias_y 0.4 29 [expr {$center - 0.5}]
    via metal2 metal3 29 $nbias_y
    offset::riser nbias 29 $nbias_y $height
    foreach {mos x} [list $mt [expr {$center - 0.5}] $mr 33.445] {
        set y [dict get $mos gate]
        via metal1 metal3 $x $y
        vwire metal3 $x 0.4 $y $nbias_y
    }

    # source resistors, the fixed one outside and the switched one inside with its shorting switch between
    # sp and sn leave from the far ends, clear of the pair straps, and the tail runs under the end contacts
    set resistor {w 0.35 l 10.74 nx 4 snake 1}
    set fixed [list w 0.35 l [snake 22 4] nx 4 snake 1]
    set extra [list w 0.35 l [snake 50 6] nx 6 snake 1]
    set short {w 1 l 0.15 topc 0}
    set rsp [device xrsp $poly 32.7 16 $fixed]
    set mxp [device xmxp $nmos 38.2 16 $short]
    set rxp [device xrxp $poly 40.81 16 $extra]
    set rxn [device xrxn $poly 55.03 16 $extra]
    set mxn [device xmxn $nmos 61.69 16 $short]
    set rsn [device xrsn $poly 64.8 16 $fixed]
    lassign [dict get $rsp ends] sp_end ap_outer
    lassign [dict get $rxp ends] ap_inner tail_p
    lassign [dict get $rxn ends] tail_n an_inner
    lassign [dict get $rsn ends] an_outer sn_end
    foreach end [list $sp_end $ap_outer $ap_inner $tail_p $tail_n $an_inner $an_outer $sn_end] {
        via locali metal2 {*}[midpoint $end]
    }
    lassign [midpoint $sp_end] sp_x end_y
    lassign [midpoint $sn_end] sn_x
    set tail_y [expr {$end_y - 0.64}]
    foreach {from to} [list $ap_outer $ap_inner $an_inner $an_outer] {
        hwire metal2 $end_y 0.3 [lindex [midpoint $from] 0] [lindex [midpoint $to] 0]
    }
    hwire metal2 $tail_y 0.3 [dict get $mxp source] [dict get $mxn source]
    foreach end [list $tail_p $tail_n] {
        vwire metal2 [lindex [midpoint $end] 0] 0.3 $tail_y $end_y
    }
    foreach mos [list $mxp $mxn] {
        via metal1 metal2 [dict get $mos source] $tail_y
        via metal1 metal2 [dict get $mos drain] $end_y
    }
    vwire metal2 $tail_x 0.3 12.2 $tail_y
    hwire metal1 16.265 0.29 $vss_x 69.8
    via metal1 metal2 $vss_x 16.265
    offset::ties 16.265 34.95 39.255 43.89 58.11 62.745 67.05

    # g0 inverter right of the tail
    set x 70
    set mn [device xmin0 $nmos $x 9 {w 0.42 l 0.15 botc 0}]
    set mp [device xmip0 sky130_fd_pr__pfet_01v8 [expr {$x + 3.1}] 9 {w 0.84 l 0.15 botc 0}]
    offset::grounded $mn [dict get $mn source]
    offset::grounded $mp [dict get $mp drain]
    set ring 9.265
    hwire metal1 $ring 0.29 [expr {$x + 0.3}] [expr {$x + 1.8}]
    hwire metal1 $ring 0.29 [expr {$x + 3.4}] [expr {$x + 4.9}]
    offset::ties $ring [expr {$x + 1.055}] [expr {$x + 4.155}]
    vwire metal1 [expr {$x + 0.6}] 0.29 6.265 $ring
    via metal1 metal2 [expr {$x + 3.7}] $ring
    vwire metal2 [expr {$x + 3.7}] 0.3 4 $ring
    via metal1 metal2 [expr {$x + 3.7}] 4
    hwire metal1 9.95 0.23 [dict get $mn drain] [dict get $mp source]
    set jumper [expr {$x + 2.3}]
    hwire metal1 [dict get $mn gate] 0.23 [dict get $mn finger] $jumper
    vwire metal1 $jumper 0.23 [dict get $mn gate] 11.6
    hwire metal1 [dict get $mp gate] 0.23 $jumper [dict get $mp finger]
    via metal1 metal2 $jumper 11.6
    offset::riser g0 $jumper 11.6 $height

    # g0b along the gate contact rows of the switches, taken out past their rings
    set g0b_y [dict get $mxp gate]
    set out [expr {$x + 2.6}]
    set left [expr {[lindex [dict get $mxp bbox] 0] - 0.45}]
    set right [expr {[lindex [dict get $mxn bbox] 2] + 0.45}]
    foreach mos [list $mxp $mxn] end [list $left $right] {
        hwire metal1 $g0b_y 0.23 [dict get $mos finger] $end
        via metal1 metal3 $end $g0b_y
    }
    via metal1 metal3 $out 9.95
    vwire metal3 $out 0.4 9.95 $g0b_y
    hwire metal3 $g0b_y 0.4 $left $out

    # input pair, a b b a
    set pair {w 4 l 2 botc 0}
    set m1a [device xm1a $nlvt 43.08 30 $pair]
    set m2a [device xm2a $nlvt 47.04 30 $pair]
    set m2b [device xm2b $nlvt 51.0 30 $pair]
    set m1b [device xm1b $nlvt 54.96 30 $pair]
    set quad [list $m1a $m2a $m2b $m1b]
    lassign [lmap m $quad {dict get $m source}] m1a_left m2a_left m2b_left m1b_left
    lassign [lmap m $quad {dict get $m drain}] m1a_right m2a_right m2b_right m1b_right
    hwire metal1 30.265 0.29 $vss_x 58.5
    via metal1 metal2 $vss_x 30.265
    offset::ties 30.265 {*}[lmap m $quad {dict get $m finger}]

    # pair straps, sources low and drains high
    foreach {y x1 x2 from to} [list \
            31.2 $m1a_left $m1b_right $sp_x $m1b_right \
            31.9 $m2a_right $m2b_left $m2a_right $sn_x \
            33.5 $m1a_right $m1b_left $m1a_right $m1b_left \
            34.2 $m2a_left $m2b_right $m2a_left $m2b_right] {
        via metal1 metal2 $x1 $y
        via metal1 metal2 $x2 $y
        hwire metal2 $y 0.3 $from $to
    }
    vwire metal2 $sp_x 0.3 $end_y 31.2
    vwire metal2 $sn_x 0.3 $end_y 31.9

    # pair gates, fn on the inner bar and fp over it
    set fn_y [dict get $m2a gate]
    set fp_y 36.2
    offset::gates $m2a 2 {} [expr {[dict get $m2b finger] + 0.865}]
    via metal1 metal3 49.4 $fn_y
    foreach m [list $m1a $m1b] {
        set x [dict get $m finger]
        vwire metal1 $x 0.23 $fn_y $fp_y
        via metal1 metal3 $x $fp_y
    }
    hwire metal3 $fn_y 0.4 4 49.4
    hwire metal3 $fp_y 0.4 6 [dict get $m1b finger]

    # mirror and reference row, 5 3 4 4 3 5
    set mirror {w 5 l 2 nf 2 botc 0}
    set x 32.25
    foreach name {xm5a xm3a xm4a xm4b xm3b xm5b} {
        set p($name) [device $name $plvt $x 37.5 $mirror]
        set x [expr {$x + 6.25}]
    }
    offset::gates $p(xm5a) 2
    offset::gates $p(xm3a) 2 {} [expr {[lindex [dict get $p(xm3b) finger] end] + 0.865}]
    offset::gates $p(xm5b) 2
    foreach name {xm5a xm3a xm3b xm5b} {
        offset::diode $p($name) [dict get $p($name) drain]
    }

    # mirror output and d1
    set out_x $center
    foreach name {xm4a xm4b} {
        via metal1 metal2 [dict get $p($name) drain] 38.8
    }
    hwire metal2 38.8 0.3 [dict get $p(xm4a) drain] [dict get $p(xm4b) drain]
    vwire metal2 $out_x 0.3 34.2 38.8
    set d1_x [dict get $p(xm3a) drain]
    vwire metal2 $m1a_right 0.3 33.5 36.9
    hwire metal2 36.9 0.3 $d1_x $m1a_right
    vwire metal2 $d1_x 0.3 36.9 38.8
    via metal1 metal2 $d1_x 38.8

    # mirror sources
    foreach {names y} {{xm4a xm4b} 42.6 xm3a 42.6 xm3b 42.6 xm5a 41.7 xm5b 41.7} {
        set xs {}
        foreach name $names {
            foreach s [dict get $p($name) source] {
                via metal1 metal2 $s $y
                lappend xs $s
            }
        }
        hwire metal2 $y 0.3 {*}$xs
    }
    foreach {a b y} {xm3a xm3b 42.6 xm5a xm5b 41.7} {
        set xa [dict get $p($a) drain]
        set xb [dict get $p($b) drain]
        via metal2 metal3 $xa $y
        via metal2 metal3 $xb $y
        hwire metal3 $y 0.4 $xa $xb
    }

    # ref line
    set ref_y [dict get $p(xm5a) gate]
    set rr_x 52.0
    foreach name {xm5a xm5b} {
        via metal1 metal3 [dict get $p($name) drain] $ref_y
    }
    via metal2 metal3 $ref_x $ref_y
    via metal2 metal3 [expr {$rr_x + 1.005}] $ref_y
    hwire metal3 $ref_y 0.4 $ref_x [dict get $p(xm5b) drain]

    # mirror rings into vdd
    foreach y {37.765 44.075} {
        hwire metal1 $y 0.29 $vdd_x 69.5
        via metal1 metal2 $vdd_x $y
        offset::ties $y {*}[lmap name [array names p] {dict get $p($name) drain}]
    }

    # mirror resistors and reference filter resistor
    set r5 [device xr5 $poly 32.08 46 $resistor]
    set r3 [device xr3 $poly 38.33 46 $resistor]
    set r4 [device xr4 $poly 44.58 46 $resistor]
    set rr [device xrr $poly $rr_x 46 {w 0.35 l 12.73 nx 12 snake 1}]
    foreach {r strap_y} [list $r5 41.7 $r3 42.6 $r4 42.6] {
        lassign [dict get $r ends] source_end supply_end
        lassign [midpoint $source_end] x y
        via locali metal2 $x $y
        vwire metal2 $x 0.3 $strap_y $y
        lassign [midpoint $supply_end] x y
        via locali metal1 $x $y
        vwire metal1 $x 0.23 44.075 $y
    }
    lassign [dict get $rr ends] ref_end refg_end
    lassign [midpoint $ref_end] x y
    via locali metal2 $x $y
    vwire metal2 $x 0.3 $ref_y $y
    lassign [midpoint $refg_end] refg_x refg_y
    via locali metal3 $refg_x $refg_y

    # upper resistor rings
    hwire metal1 58.135 0.29 $vss_x 51.0
    vwire metal1 51.0 0.29 58.135 60.125
    hwire metal1 60.125 0.29 51.0 57.0
    via metal1 metal2 $vss_x 58.135
    offset::ties 58.135 34.33 40.58 46.83
    offset::ties 60.125 57.57

    # reference filter capacitor
    set cr [device xcr $mim 35.17 62 {w 29.8 l 29.8}]
    via metal2 metal3 $vdd_x 63
    hwire metal3 63 0.5 $vdd_x 36.0
    # the refg via stays 1.8 um below the capacitor, clear of the 1.34 um
    # that capm.11 asks between a mim and unrelated metal3
    set plate [lindex [dict get $cr top] 0]
    vwire metal2 $refg_x 0.3 $refg_y 60.2
    via metal2 metal4 $refg_x 60.2
    vwire metal4 $refg_x 1.0 60.2 [expr {[lindex $plate 1] + 1}]
    hwire metal3 $refg_y 0.4 $refg_x 77
    via metal2 metal3 77 $refg_y
    offset::riser refg 77 $refg_y $height

    # input filter capacitor below the fn and fp lines
    set cf [device xcf $mim 3 8 {w 22.4 l 22.4}]
    vwire metal3 10 1.0 30.5 $fn_y
    set plate [lindex [dict get $cf top] 0]
    vwire metal4 20 1.0 [expr {[lindex $plate 3] - 1}] $fp_y
    via metal3 metal4 20 $fp_y

    # filter pins
    via metal2 metal3 4 $fn_y
    via metal2 metal3 6 $fp_y
    offset::riser fn 4 $fn_y $height
    offset::riser fp 6 $fp_y $height

    # gate resistor
    set rg [device xrg $poly 75.095 19 {w 0.35 l 9.08}]
    lassign [dict get $rg ends] gate_end out_end
    lassign [midpoint $gate_end] gate_x gate_y
    via metal1 metal2 $gate_x $gate_y
    hwire metal2 $gate_y 0.3 74 $gate_x
    offset::riser gate 74 $gate_y $height
    vwire metal1 75.55 0.23 $ring 19.265
    offset::ties 19.265 75.55

    # out line
    set out_y 37.0
    lassign [midpoint $out_end] x y
    via metal1 metal3 $x $y
    vwire metal3 $x 0.4 $y $out_y
    via metal2 metal3 $out_x $out_y
    hwire metal3 $out_y 0.4 $out_x 80.5
    via metal2 metal3 80.5 $out_y
    offset::riser out 80.5 $out_y $height

    # gate capacitor right of the gate resistor, its top plate on the gate end
    set cg [device xcg $mim 78.5 6 {w 21 l 21}]
    lassign [dict get $cg bbox] x1 y1 cg_right
    set plate [lindex [dict get $cg top] 0]
    via metal2 metal4 $gate_x $gate_y
    hwire metal4 $gate_y 1.0 $gate_x [expr {[lindex $plate 0] + 1}]
    vwire metal3 [expr {$x1 + 2}] 1.0 4 $y1
    via metal1 metal3 [expr {$x1 + 2}] 4

    # c2, bottom plates merged into vdd
    set c2_x [expr {ceil($cg_right) + 1}]
    set c2 [device xc2 $mim $c2_x 6 {w 29.8 l 29.8 nx 3 ny 3}]
    lassign [dict get $c2 bbox] x1 y1 x2 y2
    rect metal3 $x1 $y1 $x2 $y2
    vwire metal3 [expr {$x1 + 2}] 1.0 4 $y1
    via metal1 metal3 [expr {$x1 + 2}] 4

    # c2 top plates bussed above the array
    set bar_y [expr {$y2 + 0.9}]
    foreach plate [lrange [dict get $c2 top] end-2 end] {
        lassign [midpoint $plate] x
        vwire metal4 $x 2.0 [lindex $plate 3] [expr {$bar_y - 0.6}]
    }
    hwire metal4 $bar_y 0.8 80.5 $x
    via metal2 metal4 80.5 $bar_y
}
