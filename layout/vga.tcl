proc vga1 {} {
    vga::stage vga1 g1 {
        load {l 6.1}
        pair {w 5 l 0.15 nf 5}
        tail {w 10.75 l 1 nf 12}
        degeneration {l 1.14}
        segment {l 14.6}
        switch {w 5 l 0.15 nf 4}
        cap {w 7 l 7}
        capswitch {w 5 l 0.35 nf 6}
    }
}

proc vga2 {} {
    vga::stage vga2 g0 {
        load {l 6.46}
        pair {w 5 l 0.15 nf 5}
        tail {w 10.75 l 1 nf 12}
        degeneration {l 1.07}
        segment {l 3.26}
        switch {w 5 l 0.15 nf 4}
    }
}

namespace eval vga {
    variable nlvt sky130_fd_pr__nfet_01v8_lvt
    variable nfet sky130_fd_pr__nfet_01v8
    variable plvt sky130_fd_pr__pfet_01v8_lvt
    variable wide sky130_fd_pr__res_high_po_1p41
    variable narrow sky130_fd_pr__res_high_po_0p69
    variable mim sky130_fd_pr__cap_mim_m3_1

    # side trunks, vss on metal2 outside vdd on metal3
    variable vss_x 0.8
    variable vdd_x 2.3
    variable margin 3.3
}

# width and height of a device, from a copy drawn out of the way
proc vga::measure {model params} {
    lassign [dict get [device probe $model -1000 -1000 $params] bbox] x1 y1 x2 y2
    select cell probe
    delete
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# metal2 track at y with a via on every stripe in xs, stretched to reach
proc vga::strap {xs y {reach {}}} {
    set ends [concat $xs $reach]
    rect metal2 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] [expr {$y + 0.2}]
    foreach x $xs {
        via metal1 metal2 $x $y
    }
}

# vss bar on metal1 over the bottom side of guard rings, tied to the side trunks it reaches
proc vga::ring_tie {y x1 x2} {
    variable trunks
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    foreach x $trunks {
        if {$x > $x1 && $x < $x2} {
            via metal1 metal2 $x $y
        }
    }
}

# Metal1 bars along both gate contact rows. Below l = 0.26 the generator
# contacts alternate fingers at the bottom and the top, so the bars are
# also joined by a post between the ring and the first stripe, clear of
# the via pads on that stripe.
proc vga::gates {mos l} {
    set fingers [dict get $mos finger]
    set x1 [expr {[lindex $fingers 0] - 0.1}]
    set x2 [expr {[lindex $fingers end] + 0.1}]
    lassign [dict get $mos gate] bottom top
    if {$l < 0.26 && [llength $fingers] > 1} {
        set post [expr {[lindex [dict get $mos source] 0] - 0.3}]
        set x1 [expr {$post - 0.14}]
        rect metal1 $x1 [expr {$bottom - 0.115}] $post [expr {$top + 0.115}]
    }
    rect metal1 $x1 [expr {$bottom - 0.115}] $x2 [expr {$bottom + 0.115}]
    rect metal1 $x1 [expr {$top - 0.115}] $x2 [expr {$top + 0.115}]
}

proc vga::stage {name gain sizes} {
    variable nlvt
    variable nfet
    variable wide
    variable narrow
    variable vss_x
    variable vdd_x
    variable margin
    variable trunks
    load $name

    # every nmos and resistor ring gets vias on its bottom side
    foreach part {load pair tail degeneration segment switch} {
        set $part [dict merge [dict get $sizes $part] {viagb 100}]
    }
    lassign [measure $nfet $tail] tail_width tail_height
    lassign [measure $narrow $segment] segment_width segment_height
    lassign [measure $nlvt $pair] pair_width pair_height
    lassign [measure $wide $degeneration] degeneration_width degeneration_height
    lassign [measure $nlvt $switch] switch_width switch_height
    lassign [measure $wide $load] load_width load_height

    # floor plan
    set pair_gap 0.6
    set pair_row [expr {8 * $pair_width + 7 * $pair_gap}]
    set middle [expr {max($margin + $tail_width + 1 + $segment_width / 2, $margin + $pair_row / 2)}]
    set width [expr {2 * $middle}]
    set trunks [list $vss_x [expr {$width - $vss_x}]]
    set tail_y 6
    set tail_span [expr {max(2 * $tail_height + 1, $segment_height)}]
    set degeneration_y [expr {$tail_y + $tail_span + 1.5}]
    set degeneration_top [expr {$degeneration_y + max($degeneration_height, $switch_height)}]
    set gain_y [expr {$degeneration_top + 0.5}]
    set pair_y [expr {$degeneration_top + 1.2}]
    set pair_top [expr {$pair_y + $pair_height}]
    set inp_y [expr {$pair_top + 0.5}]
    set inn_y [expr {$pair_top + 1.3}]
    set load_y [expr {$pair_top + 2.4}]
    set height [expr {$load_y + $load_height + 2.5}]
    set trunk_top [expr {$height - 0.5}]
    set source_x [expr {$middle - 5}]
    set output_x [expr {$margin + $load_width / 2}]
    set input_x [expr {$margin + $load_width + 2.1}]
    set bias_x [expr {$middle - 7}]
    set gain_x [expr {$middle + 7}]

    # rails and side trunks
    pin vss metal1 0 0 $width 2
    pin vdd metal1 0 3 $width 5
    set side_top [expr {$load_y + $load_height - 1}]
    foreach x $trunks {
        rect metal2 [expr {$x - 0.5}] 0.3 [expr {$x + 0.5}] $side_top
        via metal1 metal2 $x 1
    }
    foreach x [list $vdd_x [expr {$width - $vdd_x}]] {
        rect metal3 [expr {$x - 0.5}] 3.5 [expr {$x + 0.5}] $side_top
        via metal1 metal3 $x 4
    }

    # split tails, two rows mirrored about the middle
    foreach row {0 1} {
        set y [expr {$tail_y + $row * ($tail_height + 1)}]
        set left [device xmtp_$row $nfet $margin $y $tail]
        set right [device xmtn_$row $nfet [expr {$width - $margin - $tail_width}] $y $tail]
        lassign [dict get $left stripe] stripe_bottom stripe_top
        set drain_y [expr {$stripe_top - 0.6}]
        foreach mos [list $left $right] side [list 1 -1] {
            set mirror [expr {$side > 0 ? 0 : $width}]
            strap [dict get $mos source] [expr {$stripe_bottom + 0.6}] [expr {$mirror + $side * $vss_x}]
            strap [dict get $mos drain] $drain_y [expr {$mirror + $side * $source_x}]
            gates $mos [dict get $tail l]
        }
        set ring [lindex [dict get $left guard] 1]
        if {$row == 0} {
            ring_tie $ring 0.3 [expr {$width - 0.3}]
        } else {
            ring_tie $ring 0.3 [expr {$margin + $tail_width}]
            ring_tie $ring [expr {$width - $margin - $tail_width}] [expr {$width - 0.3}]
        }
        set bias [lindex [dict get $left gate] end]
        strap [concat [dict get $left finger] [dict get $right finger]] $bias
        lappend drains $drain_y
        lappend biases $bias
    }

    # switched segment on the middle line, its ring on the tail row bar
    set rsw [device xrsw $narrow [expr {$middle - $segment_width / 2}] $tail_y $segment]
    lassign [dict get $rsw ends] segment_low segment_high

    # degeneration and its switch
    set rdp [device xrdp $wide [expr {$source_x - $degeneration_width / 2}] $degeneration_y $degeneration]
    set rdn [device xrdn $wide [expr {$width - $source_x - $degeneration_width / 2}] $degeneration_y $degeneration]
    set msw [device xmsw $nlvt [expr {$middle - $switch_width / 2}] $degeneration_y $switch]
    set ring [lindex [dict get $msw guard] 1]
    ring_tie $ring 0.3 [expr {$width - 0.3}]
    gates $msw [dict get $switch l]
    lassign [dict get $msw stripe] stripe_bottom stripe_top
    lassign [midpoint [lindex [dict get $rdp ends] 0]] dp_x dp_y
    lassign [midpoint [lindex [dict get $rdn ends] 0]] dn_x dn_y
    set dn_high [expr {$stripe_top - 0.6}]
    strap [dict get $msw source] $dp_y $dp_x
    via metal1 metal2 $dp_x $dp_y
    strap [dict get $msw drain] $dn_high
    set jog [expr {$middle + $switch_width / 2 + 0.6}]
    rect metal2 $middle [expr {$dn_high - 0.2}] [expr {$jog + 0.2}] [expr {$dn_high + 0.2}]
    rect metal2 [expr {$jog - 0.2}] [expr {$dn_y - 0.2}] [expr {$jog + 0.2}] [expr {$dn_high + 0.2}]
    rect metal2 [expr {$jog - 0.2}] [expr {$dn_y - 0.2}] $dn_x [expr {$dn_y + 0.2}]
    via metal1 metal2 $dn_x $dn_y

    # segment ends climb side by side on metal3
    lassign [midpoint $segment_high] x y
    via metal1 metal3 $x $y
    rect metal3 [expr {$middle - 1.1}] [expr {$y - 0.25}] $x [expr {$y + 0.25}]
    rect metal3 [expr {$middle - 1.1}] [expr {$y - 0.25}] [expr {$middle - 0.6}] $dp_y
    via metal2 metal3 [expr {$middle - 0.85}] $dp_y
    lassign [midpoint $segment_low] x y
    via metal1 metal3 $x $y
    rect metal3 $x [expr {$y - 0.25}] [expr {$middle + 1.1}] [expr {$y + 0.25}]
    rect metal3 [expr {$middle + 0.6}] [expr {$y - 0.25}] [expr {$middle + 1.1}] $dn_high
    via metal2 metal3 [expr {$middle + 0.85}] $dn_high

    # switch gate
    set top_gate [lindex [dict get $msw gate] end]
    set finger [lindex [dict get $msw finger] 1]
    rect metal1 [expr {$finger - 0.115}] $top_gate [expr {$finger + 0.115}] $gain_y
    strap $finger $gain_y $gain_x

    # input pair, A B A B B A B A with A on the inp side
    set pair_x [expr {$middle - $pair_row / 2}]
    foreach net {sp sn outp outn gate_a gate_b} {
        set $net {}
    }
    set i 0
    foreach side {a b a b b a b a} {
        set x [expr {$pair_x + $i * ($pair_width + $pair_gap)}]
        set mos [device xm${side}_$i $nlvt $x $pair_y $pair]
        if {$side eq "a"} {
            lappend sp {*}[dict get $mos source]
            lappend outn {*}[dict get $mos drain]
            set track $inp_y
        } else {
            lappend sn {*}[dict get $mos source]
            lappend outp {*}[dict get $mos drain]
            set track $inn_y
        }
        gates $mos [dict get $pair l]
        set top_gate [lindex [dict get $mos gate] end]
        set finger [lindex [dict get $mos finger] 1]
        rect metal1 [expr {$finger - 0.115}] $top_gate [expr {$finger + 0.115}] $track
        lappend gate_$side $finger
        incr i
    }
    strap $gate_a $inp_y $input_x
    strap $gate_b $inn_y [expr {$width - $input_x}]
    lassign [dict get $mos stripe] stripe_bottom stripe_top
    set ring [lindex [dict get $mos guard] 1]
    ring_tie $ring 0.3 [expr {$width - 0.3}]
    set sp_y [expr {$stripe_bottom + 0.5}]
    set sn_y [expr {$stripe_bottom + 1.7}]
    set outp_y [expr {$stripe_bottom + 2.9}]
    set outn_y [expr {$stripe_bottom + 4.1}]
    strap $sp $sp_y
    strap $sn $sn_y
    strap $outp $outp_y $output_x
    strap $outn $outn_y [expr {$width - $output_x}]

    # sp and sn from the tail drains up through the degeneration
    foreach x [list $source_x [expr {$width - $source_x}]] y [list $sp_y $sn_y] end [list $rdp $rdn] {
        rect metal3 [expr {$x - 0.25}] [expr {[lindex $drains 0] - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        foreach drain [concat $drains $y] {
            via metal2 metal3 $x $drain
        }
        lassign [midpoint [lindex [dict get $end ends] 1]] end_x end_y
        via metal1 metal3 $end_x $end_y
    }

    # loads, outputs at the bottom ends
    set rlp [device xrlp $wide $margin $load_y $load]
    set rln [device xrln $wide [expr {$width - $margin - $load_width}] $load_y $load]
    foreach r [list $rlp $rln] side {1 -1} y [list $outp_y $outn_y] {
        set mirror [expr {$side > 0 ? 0 : $width}]
        set x [expr {$mirror + $side * $output_x}]
        set vdd [expr {$mirror + $side * $vdd_x}]
        lassign [midpoint [lindex [dict get $r ends] 0]] end_x end_y
        via metal1 metal3 $end_x $end_y
        rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] $trunk_top
        via metal2 metal3 $x $y
        lassign [midpoint [lindex [dict get $r ends] 1]] end_x end_y
        via metal1 metal2 $end_x $end_y
        rect metal2 [expr {min($end_x, $vdd) - 0.2}] [expr {$end_y - 0.2}] [expr {max($end_x, $vdd) + 0.2}] [expr {$end_y + 0.2}]
        via metal2 metal3 $vdd $end_y
    }
    set ring [lindex [dict get $rlp guard] 1]
    ring_tie $ring 0.3 [expr {$margin + $load_width}]
    ring_tie $ring [expr {$width - $margin - $load_width}] [expr {$width - 0.3}]

    if {[dict exists $sizes cap]} {
        set end_y [lindex [midpoint [lindex [dict get $rlp ends] 0]] 1]
        switched_load $middle $load_y $end_y $output_x $gain_x [dict get $sizes cap] [dict get $sizes capswitch]
    }

    # pins and their trunks
    foreach net [list outp inp nbias $gain inn outn] \
        x [list $output_x $input_x $bias_x $gain_x [expr {$width - $input_x}] [expr {$width - $output_x}]] {
        pin $net metal2 [expr {$x - 0.5}] [expr {$height - 1}] [expr {$x + 0.5}] $height
        via metal2 metal3 $x $trunk_top
    }
    foreach x [list $input_x [expr {$width - $input_x}]] y [list $inp_y $inn_y] {
        rect metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $trunk_top
        via metal2 metal3 $x $y
    }
    rect metal3 [expr {$bias_x - 0.25}] [lindex $biases 0] [expr {$bias_x + 0.25}] $trunk_top
    foreach y $biases {
        via metal2 metal3 $bias_x $y
    }
    rect metal3 [expr {$gain_x - 0.25}] $gain_y [expr {$gain_x + 0.25}] $trunk_top
    via metal2 metal3 $gain_x $gain_y
}

# Load capacitor between its pmos switches. The top plate leaves on metal4
# to the left and the bottom plate on metal3 to the right, so that no other
# wire crosses the capacitor. The gap keeps the top plate's via stack 1.2 um
# off the bottom plate (capm.2b).
proc vga::switched_load {middle load_y end_y output_x gain_x cap capswitch} {
    variable plvt
    variable mim
    variable vdd_x
    set width [expr {2 * $middle}]
    set capswitch [dict merge $capswitch {viagt 100}]
    lassign [measure $mim $cap] cap_width
    lassign [measure $plvt $capswitch] switch_width
    set gap 3.2
    set left [expr {$middle - $cap_width / 2}]
    set xcl [device xcl $mim $left [expr {$load_y + 2.5}] $cap]
    set mcp [device xmcp $plvt [expr {$left - $gap - $switch_width}] $load_y $capswitch]
    set mcn [device xmcn $plvt [expr {$width - $left + $gap}] $load_y $capswitch]

    # plates
    lassign [dict get $mcp stripe] stripe_bottom stripe_top
    set plate_y [expr {$stripe_top - 0.6}]
    set cp_x [expr {$left - $gap / 2}]
    set cn_x [expr {$width - $cp_x}]
    strap [dict get $mcp source] $plate_y $cp_x
    strap [dict get $mcn source] $plate_y $cn_x
    via metal2 metal4 $cp_x $plate_y
    lassign [lindex [dict get $xcl top] 0] x1
    rect metal4 [expr {$cp_x - 0.3}] [expr {$plate_y - 0.3}] [expr {$x1 + 0.5}] [expr {$plate_y + 0.3}]
    via metal2 metal3 $cn_x $plate_y
    lassign [dict get $xcl bbox] x1 y1 x2
    rect metal3 [expr {$x2 - 0.5}] [expr {$plate_y - 0.3}] [expr {$cn_x + 0.25}] [expr {$plate_y + 0.3}]

    # drains to the load ends
    strap [dict get $mcp drain] $end_y $output_x
    strap [dict get $mcn drain] $end_y [expr {$width - $output_x}]

    # gates on the bottom row
    gates $mcp [dict get $capswitch l]
    gates $mcn [dict get $capswitch l]
    set gate_y [lindex [dict get $mcp gate] 0]
    strap [concat [dict get $mcp finger] [dict get $mcn finger]] $gate_y $gain_x
    via metal2 metal3 $gain_x $gate_y

    # wells to vdd
    set ring [lindex [dict get $mcp guard] 3]
    set reach [lindex [dict get $mcp bbox] 2]
    rect metal1 $vdd_x [expr {$ring - 0.115}] $reach [expr {$ring + 0.115}]
    rect metal1 [expr {$width - $reach}] [expr {$ring - 0.115}] [expr {$width - $vdd_x}] [expr {$ring + 0.115}]
    via metal1 metal3 $vdd_x $ring
    via metal1 metal3 [expr {$width - $vdd_x}] $ring
}
