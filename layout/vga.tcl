proc vga1 {} {
    vga::stage vga1 g1 {
        load {l 6.1}
        pair {w 5 l 0.15 nf 5}
        tail {w 10.75 l 1}
        fingers {always 8 switched 16 sink 32}
        tail_switch {w 1 l 0.15}
        bleeder {l 13.1}
        bleeder_switch {w 5 l 0.15 nf 2}
        degeneration {l 1.14}
        segment {w 0.69 l 4.0}
        switch {w 5 l 0.15 nf 4}
        source_cap {w 6 l 6}
        source_switch {w 5 l 0.15 nf 2}
        inverter_n {w 0.42 l 0.15}
        inverter_p {w 0.84 l 0.15}
        cap {w 5 l 5}
        capswitch {w 5 l 0.35 nf 3}
    }
}

proc vga2 {} {
    vga::stage vga2 g0 {
        load {l 6.46}
        pair {w 5 l 0.15 nf 5}
        tail {w 10.75 l 1}
        fingers {always 10 switched 14 sink 28}
        tail_switch {w 1 l 0.15}
        bleeder {l 16.2}
        bleeder_switch {w 5 l 0.15 nf 2}
        degeneration {l 1.07}
        segment {w 1.41 l 1.4}
        switch {w 5 l 0.15 nf 4}
        source_cap {w 6 l 6}
        source_switch {w 5 l 0.15 nf 2}
        inverter_n {w 0.42 l 0.15}
        inverter_p {w 0.84 l 0.15}
    }
}

namespace eval vga {
    variable nlvt sky130_fd_pr__nfet_01v8_lvt
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8
    variable plvt sky130_fd_pr__pfet_01v8_lvt
    variable wide sky130_fd_pr__res_high_po_1p41
    variable mim sky130_fd_pr__cap_mim_m3_1

    # side trunks, vss on metal2 outside vdd on metal3
    variable vss_x 0.8
    variable vdd_x 2.3
    variable margin 3.3
}

# a device's shapes relative to its corner, from a copy drawn and removed again
proc vga::sample {model params} {
    set shapes [device probe $model 0 0 $params]
    select cell probe
    delete
    return $shapes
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

# stripes down into the bottom ring
proc vga::grounded {mos stripes} {
    set ring [lindex [dict get $mos guard] 1]
    set bottom [lindex [dict get $mos stripe] 0]
    foreach x $stripes {
        rect metal1 [expr {$x - 0.115}] $ring [expr {$x + 0.115}] [expr {$bottom + 0.1}]
    }
}

proc vga::stage {name gain sizes} {
    variable nlvt
    variable nfet
    variable pfet
    variable plvt
    variable wide
    variable mim
    variable vss_x
    variable vdd_x
    variable margin
    variable trunks
    load $name

    # every nmos and resistor ring gets vias on its bottom side
    foreach part {load pair tail tail_switch bleeder bleeder_switch degeneration segment switch
                  source_switch inverter_n inverter_p} {
        set $part [dict merge [dict get $sizes $part] {viagb 100}]
    }
    set segment_model [poly [dict get $segment w]]

    # Tail rows, left half from the outside in: sink, always-on tail,
    # switched tail, and sn mirrors sp. Every run is an even number of
    # fingers, so that neighbouring runs meet on a source stripe.
    set always [dict get $sizes fingers always]
    set switched [dict get $sizes fingers switched]
    set sink [dict get $sizes fingers sink]
    set side_row [expr {($always + $switched) / 2}]
    set sink_first [expr {2 * int(ceil($sink / 8.0))}]
    set first [expr {min($switched, $side_row)}]
    set plan [list \
        [list $sink_first [expr {$side_row - $first}] $first] \
        [list [expr {$sink / 2 - $sink_first}] [expr {$always - $side_row + $first}] [expr {$switched - $first}]]]
    set tail_width 0
    foreach counts $plan {
        foreach n $counts {
            if {$n < 0 || $n % 2} {
                error "$name: tail fingers $always $switched $sink do not split into even runs"
            }
        }
        set nf [expr {2 * [tcl::mathop::+ {*}$counts]}]
        lassign [measure $nfet [dict merge $tail [list nf $nf]]] row_width tail_height
        lappend row_widths $row_width
        set tail_width [expr {max($tail_width, $row_width)}]
    }
    lassign [measure $nlvt $pair] pair_width pair_height
    lassign [measure $wide $load] load_width load_height
    lassign [measure $wide $bleeder] bleeder_width bleeder_height
    lassign [measure $nfet $bleeder_switch] bleeder_switch_width
    lassign [measure $segment_model $segment] segment_width segment_height
    lassign [measure $nlvt $switch] switch_width switch_height
    lassign [measure $wide $degeneration] degeneration_width degeneration_height
    lassign [measure $nlvt $source_switch] source_switch_width source_switch_height
    lassign [measure $mim [dict get $sizes source_cap]] source_cap_width source_cap_height
    lassign [measure $nfet $tail_switch] tail_switch_width
    lassign [measure $nfet $inverter_n] inverter_width
    set bleeder_end [lindex [midpoint [lindex [dict get [sample $wide $bleeder] ends] 0]] 1]
    set pair_stripe [lindex [dict get [sample $nlvt $pair] stripe] 0]
    set tail_drain [lindex [dict get [sample $nfet $tail_switch] drain] 0]

    # floor plan, columns
    set width [expr {2 * $margin + $tail_width}]
    set middle [expr {$width / 2.0}]
    set trunks [list $vss_x [expr {$width - $vss_x}]]
    set pair_gap 0.6
    set pair_row [expr {8 * $pair_width + 7 * $pair_gap}]
    set pair_x [expr {$middle - $pair_row / 2}]
    set output_x [expr {$pair_x - $pair_gap - $bleeder_width / 2}]
    set input_x [expr {$output_x + $load_width / 2 + 2.1}]
    set bleed_x [expr {$margin + $bleeder_switch_width / 2}]
    set cap_x [expr {$middle - $source_cap_width / 2}]
    set plate_gap 3.2
    set plate_x [expr {$cap_x - $plate_gap / 2}]
    set source_switch_x [expr {$cap_x - $plate_gap - $source_switch_width}]
    set degeneration_x [expr {$source_switch_x - 0.5 - $degeneration_width}]
    set source_x [expr {$degeneration_x + $degeneration_width / 2}]
    set gain_x [expr {$source_switch_x + $source_switch_width + 0.45}]
    set bias_x [expr {$width - ($source_x + $input_x) / 2}]
    set inverter_x [expr {$output_x + $load_width / 2 + 1.5}]
    if {$output_x - $bleeder_width / 2 - $bleed_x - $bleeder_switch_width / 2 < 0.8} {
        error "$name: no room for the bleeder column"
    }

    # floor plan, rows
    set tail_y 6
    set tail_top [expr {$tail_y + 2 * $tail_height + 1}]
    set gain_track [expr {$tail_top + 0.6}]
    set inverted_track [expr {$tail_top + 1.4}]
    set switch_y [expr {$tail_top + 2}]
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

    # tail gate switches, right of the middle
    set tail_gate_x [expr {$bias_x - $tail_drain}]
    set mtg [device xmtg $nfet $tail_gate_x $switch_y [dict merge $tail_switch {topc 0}]]
    set mto [device xmto $nfet [expr {$tail_gate_x + $tail_switch_width + 1}] $switch_y [dict merge $tail_switch {botc 0}]]
    set tailg_x [expr {$tail_gate_x + $tail_switch_width + 0.5}]
    lassign [dict get $mtg stripe] bottom top
    lassign [dict get $mto stripe] lower upper
    set tailg_y [expr {(max($bottom, $lower) + min($top, $upper)) / 2}]
    strap [list [dict get $mtg source] [dict get $mto source]] $tailg_y $tailg_x
    grounded $mto [dict get $mto drain]

    # nbias taken off above the stripe, clear of the tailg strap
    set nbias_y [expr {$top + 0.26}]
    rect metal1 [expr {$bias_x - 0.115}] $top [expr {$bias_x + 0.115}] [expr {$nbias_y + 0.16}]
    via metal1 metal3 $bias_x $nbias_y

    # their gates down to the gain tracks
    set mtg_gate [carry $mtg left]
    set y [dict get $mtg gate]
    via metal1 metal3 $mtg_gate $y
    vwire metal3 $mtg_gate 0.5 $gain_track $y
    set mto_gate [carry $mto right]
    set y [dict get $mto gate]
    via metal1 metal2 $mto_gate $y
    vwire metal2 $mto_gate 0.4 $inverted_track $y

    # tail rows, one device each
    foreach counts $plan row {0 1} {
        set nets {}
        set gates {}
        foreach count $counts net {bleed sp sp} gate {nbias nbias tailg} {
            lappend nets {*}[lrepeat $count $net]
            lappend gates {*}[lrepeat $count $gate]
        }
        set nets [concat $nets [lreverse [string map {sp sn} $nets]]]
        set gates [concat $gates [lreverse $gates]]

        set y [expr {$tail_y + $row * ($tail_height + 1)}]
        set x [expr {$middle - [lindex $row_widths $row] / 2}]
        set mos [device xmt_$row $nfet $x $y [dict merge $tail [list nf [llength $nets]]]]
        lassign [dict get $mos stripe] stripe_bottom stripe_top
        lassign [dict get $mos gate] gate_bottom gate_top
        set fingers [dict get $mos finger]
        set drain_y [expr {$stripe_top - 0.6}]
        strap [dict get $mos source] [expr {$stripe_bottom + 0.6}] $trunks

        # gate bars, one per run of a gate net
        set start 0
        for {set i 1} {$i <= [llength $fingers]} {incr i} {
            if {$i == [llength $fingers] || [lindex $gates $i] ne [lindex $gates $start]} {
                set x1 [expr {[lindex $fingers $start] - 0.1}]
                set x2 [expr {[lindex $fingers [expr {$i - 1}]] + 0.1}]
                foreach y [list $gate_bottom $gate_top] {
                    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
                }
                set start $i
            }
        }
        array unset on
        foreach x $fingers gate $gates {
            lappend on($gate) $x
        }
        strap $on(nbias) $gate_top $bias_x
        strap $on(tailg) $gate_bottom $tailg_x

        # drains, one strap per run of a net
        set runs {}
        set i 0
        foreach x [dict get $mos drain] {
            set net [lindex $nets [expr {2 * $i}]]
            if {[llength $runs] && [lindex $runs end-1] eq $net} {
                lset runs end [concat [lindex $runs end] $x]
            } else {
                lappend runs $net $x
            }
            incr i
        }
        set sink_drains {}
        foreach {net xs} $runs {
            switch $net {
                sp {set reach $source_x}
                sn {set reach [expr {$width - $source_x}]}
                bleed {
                    set reach [expr {[lindex $xs 0] < $middle ? $bleed_x : $width - $bleed_x}]
                    lappend sink_drains {*}$xs
                }
            }
            strap $xs $drain_y $reach
        }

        # the two sink halves joined inside the lower row
        if {$row == 0} {
            strap $sink_drains [expr {($stripe_bottom + $stripe_top) / 2}]
        }
        ring_tie [lindex [dict get $mos guard] 1] 0.3 [expr {$width - 0.3}]
        lappend drains $drain_y
        lappend bias_rows $gate_top
        lappend tailg_rows $gate_bottom
    }

    # tailg riser
    vwire metal3 $tailg_x 0.5 [lindex $tailg_rows 0] $tailg_y
    foreach y [concat $tailg_rows $tailg_y] {
        via metal2 metal3 $tailg_x $y
    }

    # degeneration switch and segment
    set switch_x [expr {$middle - $switch_width / 2}]
    set msw [device xmsw $nlvt $switch_x $switch_y $switch]
    set rsw [device xrsw $segment_model [expr {$switch_x - 1 - $segment_width}] $switch_y $segment]
    ring_tie [lindex [dict get $msw guard] 1] 0.3 [expr {$width - 0.3}]
    gates $msw [dict get $switch l]
    set x [carry $msw left]
    set y [lindex [dict get $msw gate] 0]
    via metal1 metal3 $x $y
    vwire metal3 $x 0.5 $gain_track $y
    via metal2 metal3 $x $gain_track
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
    set cap_y [expr {$degeneration_y + ($degeneration_top - $degeneration_y - $source_cap_height) / 2}]
    set xcs [device xcs $mim $cap_x $cap_y [dict get $sizes source_cap]]
    set plate_y [lindex [midpoint [lindex [dict get $xcs top] 0]] 1]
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

    # top plate on metal4 from the left, bottom plate on metal3 from the
    # right, so that no other wire crosses the capacitor
    via metal2 metal4 $plate_x $plate_y
    lassign [lindex [dict get $xcs top] 0] x1
    rect metal4 [expr {$plate_x - 0.3}] [expr {$plate_y - 0.3}] [expr {$x1 + 0.5}] [expr {$plate_y + 0.3}]
    set x [expr {$width - $plate_x}]
    via metal2 metal3 $x $plate_y
    lassign [dict get $xcs bbox] x1 y1 x2
    rect metal3 [expr {$x2 - 0.5}] [expr {$plate_y - 0.3}] [expr {$x + 0.25}] [expr {$plate_y + 0.3}]

    # source switch gates, the left one on the gain trunk
    set y [lindex [dict get $mcsp gate] 0]
    via metal1 metal3 [carry $mcsp right] $y
    set x [carry $mcsn left]
    via metal1 metal3 $x $y
    vwire metal3 $x 0.5 $gain_track $y
    via metal2 metal3 $x $gain_track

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
    strap $sp $sp_y
    strap $sn $sn_y
    strap $outp $outp_y $output_x
    strap $outn $outn_y [expr {$width - $output_x}]

    # sp and sn from the tail drains up past the degeneration to the pair
    foreach x [list $source_x [expr {$width - $source_x}]] y [list $sp_y $sn_y] {
        rect metal3 [expr {$x - 0.25}] [expr {[lindex $drains 0] - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        foreach drain [concat $drains $y] {
            via metal2 metal3 $x $drain
        }
    }

    # bleeders, bp kept short on the bottom end, bleed down to the sink drains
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
        rect metal3 [expr {$x - 0.25}] [expr {[lindex $drains 0] - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        foreach drain [concat $drains $y] {
            via metal2 metal3 $x $drain
        }
        gates $mb [dict get $bleeder_switch l]
        set x [carry $mb [expr {$side > 0 ? "left" : "right"}]]
        set y [lindex [dict get $mb gate] 0]
        via metal1 metal2 $x $y
        vwire metal2 $x 0.4 $inverted_track $y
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
    ring_tie $ring 0.3 [expr {$inverter_x + $inverter_width}]
    ring_tie $ring [expr {$width - $output_x - $load_width / 2}] [expr {$width - 0.3}]

    # gain inverter beside the left load
    set mn [device xmin $nfet $inverter_x $load_y [dict merge $inverter_n {botc 0}]]
    set mp [device xmip $pfet [expr {$inverter_x + $inverter_width + 0.99}] $load_y [dict merge $inverter_p {botc 0}]]
    grounded $mn [dict get $mn source]
    grounded $mp [dict get $mp drain]
    set y [expr {$load_y + 0.95}]
    hwire metal1 $y 0.23 [dict get $mn drain] [dict get $mp source]
    set x [expr {$inverter_x + $inverter_width + 0.5}]
    via metal1 metal3 $x $y
    vwire metal3 $x 0.5 $inverted_track $y
    via metal2 metal3 $x $inverted_track
    set jumper [expr {$inverter_x + $inverter_width + 0.19}]
    set input_y [expr {[lindex [dict get $mp bbox] 3] + 0.6}]
    hwire metal1 [dict get $mn gate] 0.23 [dict get $mn finger] $jumper
    vwire metal1 $jumper 0.23 [dict get $mn gate] $input_y
    hwire metal1 [dict get $mp gate] 0.23 $jumper [dict get $mp finger]
    via metal1 metal2 $jumper $input_y
    hwire metal2 $input_y 0.4 $jumper $gain_x
    via metal2 metal3 $gain_x $input_y

    # its well to vdd, on the bar of the cap switch wells where there is one
    if {[dict exists $sizes cap]} {
        set well_y [expr {$load_y + [lindex [measure $plvt [dict get $sizes capswitch]] 1] - 0.265}]
    } else {
        set well_y [expr {$input_y + 1}]
    }
    set ring [lindex [dict get $mp guard] 1]
    lassign [dict get $mp bbox] x1 y1 x2
    set x [expr {$x2 + 0.45}]
    hwire metal1 $ring 0.23 $x1 $x
    vwire metal1 $x 0.29 $ring $well_y
    hwire metal1 $well_y 0.23 $vdd_x $x
    via metal1 metal3 $vdd_x $well_y

    if {[dict exists $sizes cap]} {
        set end_y [lindex [midpoint [lindex [dict get $rlp ends] 0]] 1]
        switched_load $middle $load_y $end_y $output_x $gain_x [dict get $sizes cap] [dict get $sizes capswitch]
    }

    # gate tracks under the switch row
    hwire metal2 $gain_track 0.4 $gain_x $mtg_gate
    hwire metal2 $inverted_track 0.4 [expr {$margin - 0.45}] [expr {$width - $margin + 0.45}]
    via metal2 metal3 $mtg_gate $gain_track

    # pins and their trunks
    foreach net [list outp inp $gain nbias inn outn] \
        x [list $output_x $input_x $gain_x $bias_x [expr {$width - $input_x}] [expr {$width - $output_x}]] {
        pin $net metal2 [expr {$x - 0.5}] [expr {$height - 1}] [expr {$x + 0.5}] $height
        via metal2 metal3 $x $trunk_top
    }
    foreach x [list $input_x [expr {$width - $input_x}]] y [list $inp_y $inn_y] {
        rect metal3 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $trunk_top
        via metal2 metal3 $x $y
    }
    rect metal3 [expr {$bias_x - 0.25}] [expr {[lindex $bias_rows 0] - 0.25}] [expr {$bias_x + 0.25}] $trunk_top
    foreach y $bias_rows {
        via metal2 metal3 $bias_x $y
    }
    rect metal3 [expr {$gain_x - 0.25}] [expr {$gain_track - 0.25}] [expr {$gain_x + 0.25}] $trunk_top
    via metal2 metal3 $gain_x $gain_track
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
