proc vga1 {} {
    vga::stage vga1 g1 {
        load {l 6.1}
        pair {w 5 l 0.15 nf 5}
        tail {w 10.75 l 1}
        fingers {always 8 switched 16}
        steer {w 6 l 0.15 nf 4}
        divert {w 6 l 0.15 nf 2}
        bleeder {l 13.1}
        bleeder_switch {w 5 l 0.15 nf 2}
        degeneration {l 1.14}
        segment {w 0.69 l 4.0}
        switch {w 5 l 0.15 nf 4}
        source_cap {w 4.25 l 4.25}
        source_switch {w 5 l 0.15 nf 2}
    }
}

proc vga2 {} {
    vga::stage vga2 g0 {
        load {l 6.46}
        pair {w 5 l 0.15 nf 5}
        tail {w 10.75 l 1}
        fingers {always 10 switched 14}
        steer {w 4 l 0.15 nf 4}
        divert {w 6 l 0.15 nf 2}
        bleeder {l 16.2}
        bleeder_switch {w 5 l 0.15 nf 2}
        degeneration {l 1.07}
        segment {w 1.41 l 1.4}
        switch {w 5 l 0.15 nf 4}
        source_cap {w 4.25 l 4.25}
        source_switch {w 5 l 0.15 nf 2}
    }
}

namespace eval vga {
    variable nlvt sky130_fd_pr__nfet_01v8_lvt
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
    variable wide sky130_fd_pr__res_high_po_1p41
    variable mim sky130_fd_pr__cap_mim_m3_1

    # side trunks, vss on metal2 outside vdd on metal3
    variable vss_x 0.8
    variable vdd_x 2.3
    variable margin 3.3

    # steering drive, the same minimum gates in both stages
    variable inverter {n {w 0.42 l 0.15} p {w 0.84 l 0.15}}
    variable delay {n {w 0.42 l 0.5} p {w 0.84 l 0.5}}
    variable nand {n {w 2 l 0.15} p {w 2 l 0.15}}
}

# width and height of a device
proc vga::measure {model params} {
    lassign [dict get [sample $model $params] bbox] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# poly resistor generator of a width
proc vga::poly {w} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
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
# the via pads on that stripe. A mirrored device has its post after the
# last stripe, so that both halves of the stage stay mirror images. A
# caller that joins the bars some other way passes linked 0.
proc vga::gates {mos l {linked 1}} {
    set fingers [dict get $mos finger]
    set x1 [expr {[lindex $fingers 0] - 0.1}]
    set x2 [expr {[lindex $fingers end] + 0.1}]
    lassign [dict get $mos gate] bottom top
    if {$linked && $l < 0.26 && [llength $fingers] > 1} {
        set post [post $mos]
        if {[dict get $mos flip]} {
            set x2 [expr {$post + 0.07}]
        } else {
            set x1 [expr {$post - 0.07}]
        }
        vwire metal1 $post 0.14 [expr {$bottom - 0.045}] [expr {$top + 0.045}]
    }
    rect metal1 $x1 [expr {$bottom - 0.115}] $x2 [expr {$bottom + 0.115}]
    rect metal1 $x1 [expr {$top - 0.115}] $x2 [expr {$top + 0.115}]
}

# First gate bar carried out past the ring, where a via is clear of the
# stripes; returns the x of that via.
proc vga::carry {mos side} {
    lassign [dict get $mos bbox] x1 y1 x2 y2
    set y [lindex [dict get $mos gate] 0]
    set fingers [dict get $mos finger]
    if {$side eq "left"} {
        set x [expr {$x1 - 0.45}]
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.115}] [lindex $fingers 0] [expr {$y + 0.115}]
    } else {
        set x [expr {$x2 + 0.45}]
        rect metal1 [lindex $fingers end] [expr {$y - 0.115}] [expr {$x + 0.16}] [expr {$y + 0.115}]
    }
    return $x
}

# x of the gate post, after the last stripe on a mirrored device
proc vga::post {mos} {
    set source [dict get $mos source]
    if {[dict get $mos flip]} {
        return [expr {[lindex $source end] + 0.37}]
    }
    return [expr {[lindex $source 0] - 0.37}]
}

# The gate post of a device with alternating contacts, carried up through
# the top of the ring; returns the x and y of a via above the device.
proc vga::lift {mos} {
    set x [post $mos]
    set y [expr {[lindex [dict get $mos bbox] 3] + 0.35}]
    vwire metal1 $x 0.14 [lindex [dict get $mos gate] end] $y
    return [list $x $y]
}

# stripes down into the bottom ring
proc vga::grounded {mos stripes} {
    set ring [lindex [dict get $mos guard] 1]
    set bottom [lindex [dict get $mos stripe] 0]
    foreach x $stripes {
        rect metal1 [expr {$x - 0.115}] $ring [expr {$x + 0.115}] [expr {$bottom + 0.1}]
    }
}

# stripes up into the top ring
proc vga::raised {mos stripes} {
    set ring [lindex [dict get $mos guard] 3]
    set top [lindex [dict get $mos stripe] 1]
    foreach x $stripes {
        rect metal1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $ring
    }
}

# middle of a device's stripes
proc vga::waist {mos} {
    return [expr {[tcl::mathop::+ {*}[dict get $mos stripe]] / 2.0}]
}

# One gate of the steering drive, an nmos with its gate contact on top and
# a pmos above it with its gate contact underneath, the two contacts joined
# across the channel. The gate is also taken left along the nmos contact
# row to x, the shared ring side with the column before, and up to y,
# where a via stack lifts it to the given metal.
proc vga::column {name x n_y p_y sizes input y layer} {
    variable nfet
    variable pfet
    set n [device xmn$name $nfet $x $n_y [dict merge [dict get $sizes n] {botc 0 viagb 100}]]
    set p [device xmp$name $pfet $x $p_y [dict merge [dict get $sizes p] {topc 0 viagt 100}]]
    set finger [dict get $n finger]
    vwire metal1 $finger 0.23 [dict get $n gate] [dict get $p gate]
    hwire metal1 [dict get $n gate] 0.23 $input $finger
    vwire metal1 $input 0.23 [dict get $n gate] $y
    via metal1 $layer $input $y
    return [dict create n $n p $p]
}

# drain stripe to a metal2 riser that ends at y
proc vga::tap {mos y} {
    set x [dict get $mos drain]
    set stripe [waist $mos]
    via metal1 metal2 $x $stripe
    vwire metal2 $x 0.3 $stripe $y
    return $x
}

# Steering drive, in two blocks beside the lower tail row. The left block
# holds the pin inverter, the second inverter and the two slow inverters,
# the right block the two nand gates. The four nets between them cross the
# tail rows on metal4, one track each. The nand outputs rise at the given
# x, where the switch gates on the right come down. Returns the x and y of
# the gain riser on the left, and the y where the outputs rise.
proc vga::drive {left right n_y p_y tracks lifts width} {
    variable inverter
    variable delay
    variable nand
    variable vdd_x
    # a track for each inverter output, in the order drawn
    lassign $tracks t_b t_c t_d t_bd
    lassign [measure sky130_fd_pr__nfet_01v8 [dict merge [dict get $inverter n] {botc 0}]] fast_width
    lassign [measure sky130_fd_pr__nfet_01v8 [dict merge [dict get $delay n] {botc 0}]] slow_width
    lassign [measure sky130_fd_pr__nfet_01v8 [dict merge [dict get $nand n] {botc 0}]] nand_width

    # inverters, from the outside in
    set riser [expr {$left - 0.2}]
    set a [column ia $left $n_y $p_y $inverter $riser $t_bd metal3]
    set x [expr {$left + $fast_width - 0.53}]
    set b [column ib $x $n_y $p_y $inverter [expr {$x + 0.265}] $t_b metal4]
    set x [expr {$x + $fast_width - 0.53}]
    set slow [expr {$x + 0.265}]
    set d1 [column id1 $x $n_y $p_y $delay $slow $t_b metal4]
    set x [expr {$x + $slow_width - 0.53}]
    set last [expr {$x + 0.265}]
    set d2 [column id2 $x $n_y $p_y $delay $last $t_d metal4]
    set left_end [expr {$x + $slow_width}]
    foreach column [list $a $b $d1 $d2] out [list $t_b $t_c $t_d $t_bd] {
        set n [dict get $column n]
        set p [dict get $column p]
        grounded $n [dict get $n source]
        raised $p [dict get $p source]
        set x [tap $n $out]
        tap $p $out
        via metal2 metal4 $x $out
        lappend outputs $x
    }
    hwire metal3 $t_b 0.5 [lindex $outputs 0] $slow
    hwire metal3 $t_d 0.5 [lindex $outputs 2] $last

    # nand gates, the one for high next to the tail row
    set inputs [list [expr {$right - 0.2}]]
    set h1 [column nh1 $right $n_y $p_y $nand [lindex $inputs 0] $t_b metal4]
    set x [expr {$right + $nand_width - 0.53}]
    lappend inputs [expr {$x + 0.265}]
    set h2 [column nh2 $x $n_y $p_y $nand [lindex $inputs 1] $t_bd metal4]
    set x [expr {$x + $nand_width - 0.53}]
    lappend inputs [expr {$x + 0.265}]
    set l1 [column nl1 $x $n_y $p_y $nand [lindex $inputs 2] $t_c metal4]
    set x [expr {$x + $nand_width - 0.53}]
    lappend inputs [expr {$x + 0.265}]
    set l2 [column nl2 $x $n_y $p_y $nand [lindex $inputs 3] $t_d metal4]
    set inputs [list [lindex $inputs 0] [lindex $inputs 2] [lindex $inputs 3] [lindex $inputs 1]]
    set join [expr {$p_y - 0.3}]
    foreach first [list $h1 $l1] second [list $h2 $l2] lift $lifts {
        set n1 [dict get $first n]
        set n2 [dict get $second n]
        set p1 [dict get $first p]
        set p2 [dict get $second p]

        # series pair, its middle node across the shared ring side
        hwire metal1 [waist $n1] 0.23 [dict get $n1 drain] [dict get $n2 source]
        grounded $n2 [dict get $n2 drain]

        # parallel pair, outputs joined the same way
        hwire metal1 [waist $p1] 0.23 [dict get $p1 drain] [dict get $p2 source]
        raised $p1 [dict get $p1 source]
        raised $p2 [dict get $p2 drain]

        # output joined under the pmos row and lifted where the switch gate rises
        set x [dict get $n1 source]
        via metal1 metal2 $x [waist $n1]
        vwire metal2 $x 0.3 [waist $n1] $join
        set drain [tap $p1 $join]
        hwire metal2 $join 0.4 $lift $drain
        via metal2 metal3 $lift $join
    }

    # metal4 tracks across the tail rows
    foreach track [list $t_b $t_c $t_d $t_bd] from $outputs to $inputs {
        hwire metal4 $track 0.4 $from $to
    }

    # supplies, vss bars on the nmos rings and vdd bars on the pmos rings
    set n_ring [lindex [dict get $a n guard] 1]
    ring_tie $n_ring 0.3 $left_end
    ring_tie $n_ring $right [expr {$width - 0.3}]
    foreach column [list $a $h1] from [list $vdd_x $right] to [list $left_end [expr {$width - $vdd_x}]] {
        set ring [lindex [dict get $column p guard] 3]
        hwire metal1 $ring 0.23 $from $to
    }
    via metal1 metal3 $vdd_x [lindex [dict get $a p guard] 3]
    via metal1 metal3 [expr {$width - $vdd_x}] [lindex [dict get $h1 p guard] 3]
    return [list $riser $t_bd $join]
}

proc vga::stage {name gain sizes} {
    variable nlvt
    variable nfet
    variable wide
    variable mim
    variable vss_x
    variable vdd_x
    variable margin
    variable trunks
    variable inverter
    variable delay
    variable nand
    load $name

    # every nmos and resistor ring gets vias on its bottom side
    foreach part {load pair tail steer divert bleeder bleeder_switch degeneration segment switch source_switch} {
        set $part [dict merge [dict get $sizes $part] {viagb 100}]
    }
    set segment_model [poly [dict get $segment w]]

    # Tail rows, half a row each side of the middle, the steered tail
    # outside and the source tail inside. Every run is an even number of
    # fingers, so that neighbouring runs meet on a source stripe.
    set always [dict get $sizes fingers always]
    set switched [dict get $sizes fingers switched]
    set half [expr {($always + $switched) / 2}]
    set inside [expr {2 * int(ceil($always / 4.0))}]
    set plan [list [list [expr {$half - $inside}] $inside] \
        [list [expr {$half - $always + $inside}] [expr {$always - $inside}]]]
    foreach counts $plan {
        foreach n $counts {
            if {$n < 0 || $n % 2} {
                error "$name: tail fingers $always $switched do not split into even runs"
            }
        }
    }
    lassign [measure $nfet [dict merge $tail [list nf [expr {2 * $half}]]]] row_width tail_height
    lassign [measure $nlvt $pair] pair_width pair_height
    lassign [measure $wide $load] load_width load_height
    lassign [measure $wide $bleeder] bleeder_width bleeder_height
    lassign [measure $nfet $bleeder_switch] bleeder_switch_width
    lassign [measure $segment_model $segment] segment_width segment_height
    lassign [measure $nlvt $switch] switch_width switch_height
    lassign [measure $wide $degeneration] degeneration_width degeneration_height
    lassign [measure $nlvt $source_switch] source_switch_width source_switch_height
    lassign [measure $mim [dict get $sizes source_cap]] unit_width unit_height
    lassign [measure $nlvt $steer] steer_width steer_height
    lassign [measure $nlvt $divert] divert_width divert_height
    lassign [measure $nfet [dict merge [dict get $inverter n] {botc 0}]] fast_width
    lassign [measure $nfet [dict merge [dict get $delay n] {botc 0}]] slow_width
    lassign [measure $nfet [dict merge [dict get $nand n] {botc 0}]] nand_width nand_height
    set bleeder_end [lindex [midpoint [lindex [dict get [sample $wide $bleeder] ends] 0]] 1]
    set pair_stripe [lindex [dict get [sample $nlvt $pair] stripe] 0]

    # Side lanes outside the tail rows, from the edge in: the gain riser,
    # the bleed column, then the steering switches above the inverter block.
    # Switches of one height share a ring side.
    set riser_x [expr {$margin + 0.25}]
    set bleed_x [expr {$margin + 1.05}]
    set divert_x [expr {$margin + 1.6}]
    set shared [expr {$divert_height == $steer_height ? 0.53 : -0.4}]
    set steer_x [expr {$divert_x + $divert_width - $shared}]
    set block_left [expr {$riser_x + 0.2}]
    set block_end [expr {$block_left + 2 * $fast_width + 2 * $slow_width - 1.59}]
    set side [expr {max($steer_x + $steer_width, $block_end) + 1.2}]

    # floor plan, columns
    set pair_gap 0.6
    set pair_row [expr {8 * $pair_width + 7 * $pair_gap}]
    set pair_x [expr {max($side + $row_width / 2 - $pair_row / 2, \
        $margin + $bleeder_switch_width + 0.8 + $bleeder_width + $pair_gap)}]
    set width [expr {2 * $pair_x + $pair_row}]
    set middle [expr {$width / 2.0}]
    set trunks [list $vss_x [expr {$width - $vss_x}]]
    set tail_x [expr {$middle - $row_width / 2}]
    set tp_x [expr {$tail_x - 0.6}]
    set output_x [expr {$pair_x - $pair_gap - $bleeder_width / 2}]
    set input_x [expr {$output_x + $load_width / 2 + 2.1}]

    # source capacitor units side by side, a metal4 track above and below
    set unit_gap 1.2
    set source_cap_width [expr {2 * $unit_width + $unit_gap}]
    set source_cap_height [expr {$unit_height + 1.5}]
    set cap_x [expr {$middle - $source_cap_width / 2}]
    set plate_gap 3.2
    set plate_x [expr {$cap_x - $plate_gap / 2}]
    set source_switch_x [expr {$cap_x - $plate_gap - $source_switch_width}]
    set degeneration_x [expr {$source_switch_x - 0.5 - $degeneration_width}]
    set source_x [expr {$degeneration_x + $degeneration_width / 2}]

    # The sp and sn risers climb over the outer pair devices, both A
    # devices with outn drains, so nbias climbs over a B device to load
    # outp alike.
    set bias_x [expr {$width - $pair_x - 1.5 * $pair_width - $pair_gap}]


    # floor plan, rows
    set tail_y 6
    set upper_y [expr {$tail_y + $tail_height + 1}]
    set tail_top [expr {$upper_y + $tail_height}]
    set gain_track [expr {$tail_top + 0.6}]
    set high_track [expr {$tail_top + 1.4}]
    set low_track [expr {$tail_top + 2.2}]
    set switch_y [expr {$tail_top + 2.8}]
    set switch_top [expr {$switch_y + max($switch_height, $segment_height)}]
    set degeneration_y [expr {$switch_top + 1}]
    set degeneration_top [expr {$degeneration_y + max($degeneration_height, $source_switch_height, $source_cap_height)}]
    set pair_y [expr {$degeneration_top + 1.2}]
    set pair_top [expr {$pair_y + $pair_height}]
    set inp_y [expr {$pair_top + 0.5}]
    set inn_y [expr {$pair_top + 1.3}]
    set load_y [expr {$pair_top + 2.4}]
    set height [expr {$load_y + $load_height + 2.5}]
    set trunk_top [expr {$height - 0.5}]
    set sp_y [expr {$pair_y + $pair_stripe + 0.5}]
    set sn_y [expr {$pair_y + $pair_stripe + 1.7}]
    set outp_y [expr {$pair_y + $pair_stripe + 2.9}]
    set outn_y [expr {$pair_y + $pair_stripe + 4.1}]

    # Bleeder columns, top end level with the output strap. A column that
    # would start just above the switch row bar sits on it instead, since
    # two bars that close break the metal1 spacing.
    set side_y [expr {$outp_y - ($bleeder_height - $bleeder_end)}]
    if {$side_y < $switch_y + 0.6} {
        set side_y $switch_y
    }
    if {$side_y + $bleeder_height - $bleeder_end > $pair_top} {
        error "$name: bleeder too long for its column"
    }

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

    # Tail rows, one device each, all gates on nbias. Straps low on the
    # stripes, from the bottom: sources, steered drains, source drains,
    # and beside the upper row the bleed side of the steering switches.
    set strap_rise {0.6 1.4 2.2 3.0}
    foreach counts $plan row {0 1} {
        set nets [concat [lrepeat [lindex $counts 0] tp] [lrepeat [lindex $counts 1] sp]]
        set nets [concat $nets [lreverse [string map {tp tn sp sn} $nets]]]
        set y [expr {$tail_y + $row * ($tail_height + 1)}]
        set mos [device xmt_$row $nfet $tail_x $y [dict merge $tail [list nf [llength $nets]]]]
        set stripe_bottom [lindex [dict get $mos stripe] 0]
        lassign [dict get $mos gate] gate_bottom gate_top
        set fingers [dict get $mos finger]
        foreach key {source steered sourced spill} rise $strap_rise {
            set level($key) [expr {$stripe_bottom + $rise}]
        }
        strap [dict get $mos source] $level(source) $trunks
        foreach y [list $gate_bottom $gate_top] {
            hwire metal1 $y 0.23 [expr {[lindex $fingers 0] - 0.015}] [expr {[lindex $fingers end] + 0.015}]
        }
        strap $fingers $gate_top $bias_x

        array unset drains
        set i 0
        foreach x [dict get $mos drain] {
            lappend drains([lindex $nets [expr {2 * $i}]]) $x
            incr i
        }
        set rows($row) [dict create mos $mos level [array get level] gate $gate_top \
            tp $drains(tp) sp $drains(sp) sn $drains(sn) tn $drains(tn)]
        ring_tie [lindex [dict get $mos guard] 1] 0.3 [expr {$width - 0.3}]
    }
    array set lower [dict get $rows(0) level]
    array set upper [dict get $rows(1) level]

    # Steering switches beside the upper row, into the sources at the gain
    # pin high and into the bleed node at low. The left ones are mirrored,
    # so that their gate posts and lifts mirror those on the right.
    foreach side {1 -1} suffix {p n} tail {tp tn} source {sp sn} {
        set mirror [expr {$side > 0 ? 0 : $width}]
        set flip [expr {$side < 0}]
        set x [expr {$mirror + $side * $divert_x - $flip * $divert_width}]
        set ml [device xml$suffix $nlvt $x $upper_y [dict merge $divert [list flip [expr {!$flip}]]]]
        set x [expr {$mirror + $side * $steer_x - $flip * $steer_width}]
        set ms [device xms$suffix $nlvt $x $upper_y [dict merge $steer [list flip [expr {!$flip}]]]]
        gates $ml [dict get $divert l]
        gates $ms [dict get $steer l]
        set column [expr {$mirror + $side * $tp_x}]

        # steered drains, both rows joined by a metal3 column
        strap [concat [dict get $ml drain] [dict get $ms drain] [dict get $rows(1) $tail]] $upper(steered)
        strap [dict get $rows(0) $tail] $lower(steered) $column
        vwire metal3 $column 0.5 $lower(steered) $upper(steered)
        via metal2 metal3 $column $lower(steered)
        via metal2 metal3 $column $upper(steered)

        # source side of the switch with the source tail drains
        strap [concat [dict get $ms source] [dict get $rows(1) $source]] $upper(sourced) \
            [expr {$mirror + $side * $source_x}]
        strap [dict get $rows(0) $source] $lower(sourced) [expr {$mirror + $side * $source_x}]

        # bleed side, out to the bleed column and across on metal4
        set x [expr {$mirror + $side * $bleed_x}]
        strap [dict get $ml source] $upper(spill) $x
        via metal2 metal4 $x $upper(spill)
        set spill($suffix) $x

        # gates lifted above the switches
        set lifted($suffix) [list [lift $ms] [lift $ml]]
    }
    hwire metal4 $upper(spill) 0.5 $spill(p) $spill(n)

    # steering drive beside the lower row, between its source strap and the upper row's ring bar
    set n_y [expr {$lower(source) - 0.4}]
    set p_top [expr {$upper_y - 0.4}]
    lassign [measure $nfet [dict merge [dict get $nand p] {topc 0}]] - p_height
    set p_y [expr {$p_top - $p_height}]
    set channel [expr {$n_y + $nand_height + 0.55}]
    set tracks [list $channel [expr {$channel + 0.8}] [expr {$channel + 1.6}] [expr {$channel + 2.4}]]
    if {[lindex $tracks end] + 0.55 > $p_y} {
        error "$name: no room for the drive channel"
    }
    set right [expr {$width - $tp_x + 1.2}]
    set lifts [list [lindex $lifted(n) 0 0] [lindex $lifted(n) 1 0]]
    lassign [drive $block_left $right $n_y $p_y $tracks $lifts $width] riser_x riser_y join

    # The gain riser on the left has an open twin on the right, the same
    # length beside the same switches, so that the gain line loads both
    # halves alike.
    foreach x [list $riser_x [expr {$width - $riser_x}]] {
        vwire metal3 $x 0.4 $riser_y $gain_track
        via metal2 metal3 $x $gain_track
    }

    # Switch gates up to the high and low tracks. On the right the drive
    # outputs come up over the switches to meet them, and the lifts on the
    # left reach down as far, open at the bottom, to load tp and sp alike.
    foreach suffix {p n} {
        lassign $lifted($suffix) steer_gate divert_gate
        foreach point [list $steer_gate $divert_gate] track [list $high_track $low_track] {
            lassign $point x y
            via metal1 metal3 $x $y
            vwire metal3 $x 0.4 $y $track
            via metal2 metal3 $x $track
        }
    }
    foreach point [concat $lifted(p) $lifted(n)] {
        lassign $point x y
        vwire metal3 $x 0.4 $join $y
    }
    set high_ends [list [lindex $lifted(p) 0 0] [lindex $lifted(n) 0 0]]

    # degeneration switch and segment
    set switch_x [expr {$middle - $switch_width / 2}]
    set msw [device xmsw $nlvt $switch_x $switch_y $switch]
    set rsw [device xrsw $segment_model [expr {$switch_x - 1 - $segment_width}] $switch_y $segment]
    ring_tie [lindex [dict get $msw guard] 1] 0.3 [expr {$width - 0.3}]

    # The switch gate bars are joined by a metal3 drop over the second
    # finger down to the gain track, which crosses dp and dn once each. A
    # post beside the first stripe would couple g1 to dp alone.
    gates $msw [dict get $switch l] 0
    set drop [lindex [dict get $msw finger] 1]
    lassign [dict get $msw gate] bottom top
    set bar_low [expr {$bottom - 0.045}]
    set bar_high [expr {$top + 0.045}]
    via metal1 metal3 $drop $bar_low
    via metal1 metal3 $drop $bar_high
    vwire metal3 $drop 0.3 $gain_track $bar_high
    via metal2 metal3 $drop $gain_track

    # Vss shield on metal2 over the switch row's ring bar, between the gate
    # tracks and the dp strap, which runs much lower in the switch than dn.
    set shield [expr {$switch_y + 0.2}]
    rect metal2 $margin [expr {$shield - 0.2}] [expr {$width - $margin}] [expr {$shield + 0.2}]
    foreach x [list [expr {$margin + 0.5}] $middle [expr {$width - $margin - 0.5}]] {
        via metal1 metal2 $x $shield
    }
    lassign [dict get $rsw ends] low high
    lassign [midpoint $low] segment_mid dp_y
    set dn_end [lindex [midpoint $high] 1]
    set dn_y [expr {[lindex [dict get $msw stripe] 1] - 0.6}]
    strap [dict get $msw source] $dp_y [list $source_x $segment_mid]
    via metal1 metal2 $segment_mid $dp_y
    strap [dict get $msw drain] $dn_y [list $segment_mid [expr {$width - $source_x}]]
    via metal1 metal2 $segment_mid $dn_end
    vwire metal2 $segment_mid 0.4 $dn_y $dn_end

    # degeneration resistors and the switched source capacitor
    set rdp [device xrdp $wide $degeneration_x $degeneration_y $degeneration]
    set rdn [device xrdn $wide [expr {$width - $degeneration_x - $degeneration_width}] $degeneration_y $degeneration]
    set mcsp [device xmcsp $nlvt $source_switch_x $degeneration_y $source_switch]
    set mcsn [device xmcsn $nlvt [expr {$width - $source_switch_x - $source_switch_width}] $degeneration_y \
        [dict merge $source_switch {flip 1}]]
    set cap_y [expr {$degeneration_y + ($degeneration_top - $degeneration_y - $unit_height) / 2}]
    set xcsa [device xcsa $mim $cap_x $cap_y [dict get $sizes source_cap]]
    set xcsb [device xcsb $mim [expr {$cap_x + $unit_width + $unit_gap}] $cap_y \
        [dict merge [dict get $sizes source_cap] {flip 1}]]
    set plate_y [lindex [midpoint [lindex [dict get $xcsa top] 0]] 1]
    foreach r [list $rdp $rdn] mos [list $mcsp $mcsn] x [list $source_x [expr {$width - $source_x}]] \
        d [list $dp_y $dn_y] plate [list $plate_x [expr {$width - $plate_x}]] {
        lassign [midpoint [lindex [dict get $r ends] 1]] end_x end_y
        via metal1 metal3 $end_x $end_y
        strap [dict get $mos drain] $end_y $end_x
        strap [dict get $mos source] $plate_y $plate
        gates $mos [dict get $source_switch l]
        lassign [midpoint [lindex [dict get $r ends] 0]] end_x end_y
        via metal1 metal2 $end_x $end_y
        vwire metal2 $x 0.4 $d $end_y
    }

    # Each switch meets the top plate of the unit on its side. The bottom
    # plates face each other in the middle, and each goes on metal4 to the
    # other unit's top plate, csn over the units and csp under them. Each
    # net is then the other one turned through 180 degrees, which keeps
    # their loads equal.
    lassign [lindex [dict get $xcsa top] 0] a_x1 - a_x2
    lassign [lindex [dict get $xcsb top] 0] b_x1 - b_x2
    foreach x [list $plate_x [expr {$width - $plate_x}]] end [list [expr {$a_x1 + 0.3}] [expr {$b_x2 - 0.3}]] {
        via metal2 metal4 $x $plate_y
        hwire metal4 $plate_y 0.6 $x $end
    }
    foreach unit [list $xcsa $xcsb] y [list [expr {$cap_y + $unit_height + 0.5}] [expr {$cap_y - 0.5}]] \
        end [list [expr {$b_x1 + 0.3}] [expr {$a_x2 - 0.3}]] {
        lassign [midpoint [lindex [dict get $unit bottom] 0]] x
        vwire metal4 $x 0.48 $plate_y $y
        hwire metal4 $y 0.5 $x $end
        vwire metal4 $end 0.5 $y $plate_y
    }

    # source switch gates, both down to the gain track
    set y [lindex [dict get $mcsp gate] 0]
    foreach mos [list $mcsp $mcsn] side {right left} {
        set x [carry $mos $side]
        via metal1 metal3 $x $y
        vwire metal3 $x 0.5 $gain_track $y
        via metal2 metal3 $x $gain_track
    }

    # the row bar, tied down to the switch row bar left of the degeneration
    set ring [lindex [dict get $rdp guard] 1]
    set tie_x [expr {$degeneration_x - 0.6}]
    ring_tie $ring [expr {$tie_x - 0.145}] [expr {$width - $degeneration_x}]
    vwire metal1 $tie_x 0.29 [lindex [dict get $msw guard] 1] $ring

    # input pair, A B A B B A B A with A on the inp side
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
    set ring [lindex [dict get $mos guard] 1]
    ring_tie $ring 0.3 [expr {$width - 0.3}]
    strap $sp $sp_y $source_x
    strap $sn $sn_y [expr {$width - $source_x}]
    strap $outp $outp_y $output_x
    strap $outn $outn_y [expr {$width - $output_x}]

    # sp and sn from the tail drains up past the degeneration to the pair
    foreach x [list $source_x [expr {$width - $source_x}]] y [list $sp_y $sn_y] {
        vwire metal3 $x 0.5 $lower(sourced) $y
        foreach y [list $lower(sourced) $upper(sourced) $y] {
            via metal2 metal3 $x $y
        }
    }

    # bleeders, bp kept short on the bottom end, bleed down to the steering switches
    foreach side {1 -1} suffix {p n} output [list $outp_y $outn_y] {
        set mirror [expr {$side > 0 ? 0 : $width}]
        set flip [expr {$side < 0}]
        set x [expr {$mirror + $side * ($output_x - $bleeder_width / 2) - $flip * $bleeder_width}]
        set rb [device xrb$suffix $wide $x $side_y $bleeder]
        set x [expr {$mirror + $side * $margin - $flip * $bleeder_switch_width}]
        set mb [device xmb$suffix $nfet $x $side_y [dict merge $bleeder_switch [list flip $flip]]]
        lassign [midpoint [lindex [dict get $rb ends] 0]] end_x end_y
        via metal1 metal2 $end_x $end_y
        strap [dict get $mb drain] $end_y $end_x
        set y [expr {[lindex [dict get $mb stripe] 1] - 0.6}]
        set x [expr {$mirror + $side * $bleed_x}]
        strap [dict get $mb source] $y $x
        vwire metal3 $x 0.5 $upper(spill) $y
        via metal2 metal3 $x $y
        gates $mb [dict get $bleeder_switch l]
        set x [carry $mb [expr {$side > 0 ? "left" : "right"}]]
        set y [lindex [dict get $mb gate] 0]
        via metal1 metal2 $x $y
        vwire metal2 $x 0.4 $low_track $y
        lassign [midpoint [lindex [dict get $rb ends] 1]] end_x end_y
        via metal1 metal2 $end_x $end_y
        vwire metal2 $end_x 0.4 $end_y $output
    }
    if {$side_y > $switch_y} {
        ring_tie [expr {$side_y + 0.265}] 0.3 [expr {$output_x + $bleeder_width / 2}]
        ring_tie [expr {$side_y + 0.265}] [expr {$width - $output_x - $bleeder_width / 2}] [expr {$width - 0.3}]
    }

    # loads, outputs at the bottom ends
    set rlp [device xrlp $wide [expr {$output_x - $load_width / 2}] $load_y $load]
    set rln [device xrln $wide [expr {$width - $output_x - $load_width / 2}] $load_y $load]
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
    ring_tie $ring 0.3 [expr {$output_x + $load_width / 2}]
    ring_tie $ring [expr {$width - $output_x - $load_width / 2}] [expr {$width - 0.3}]

    # gate tracks under the switch row
    hwire metal2 $gain_track 0.4 $riser_x [expr {$width - $riser_x}]
    hwire metal2 $high_track 0.4 {*}$high_ends
    hwire metal2 $low_track 0.4 [expr {$margin - 0.45}] [expr {$width - $margin + 0.45}]

    # pins and their trunks
    foreach net [list outp inp $gain nbias inn outn] \
        x [list $output_x $input_x $middle $bias_x [expr {$width - $input_x}] [expr {$width - $output_x}]] {
        pin $net metal2 [expr {$x - 0.5}] [expr {$height - 1}] [expr {$x + 0.5}] $height
        via metal2 metal3 $x $trunk_top
    }
    foreach x [list $input_x [expr {$width - $input_x}]] y [list $inp_y $inn_y] {
        rect metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $trunk_top
        via metal2 metal3 $x $y
    }
    set bias_rows [list [dict get $rows(0) gate] [dict get $rows(1) gate]]
    rect metal3 [expr {$bias_x - 0.25}] [expr {[lindex $bias_rows 0] - 0.25}] [expr {$bias_x + 0.25}] $trunk_top
    foreach y $bias_rows {
        via metal2 metal3 $bias_x $y
    }

    # The nbias trunk stands between the sn riser and the right source
    # switch drop. A vss twin up to the pair row does the same on the left.
    set twin [expr {$width - $bias_x}]
    rect metal3 [expr {$twin - 0.25}] [expr {[lindex $bias_rows 0] - 0.25}] [expr {$twin + 0.25}] $degeneration_top
    via metal2 metal3 $twin $shield

    # The gain pin comes down the middle, on metal2 between the two source
    # capacitor units to the switch drop.
    set entry [expr {($degeneration_top + $pair_y) / 2}]
    vwire metal4 $middle 0.5 $entry $trunk_top
    via metal2 metal4 $middle $entry
    via metal2 metal4 $middle $trunk_top
    vwire metal2 $middle 0.4 $bar_high $entry
    hwire metal2 $bar_high 0.4 $drop $middle
}
