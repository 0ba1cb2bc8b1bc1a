proc return_loop {} {
    cellname create return_loop
    load return_loop

    set finger {w 1 l 1 topc 0 viagb 100}
    set mirror {w 8 l 6 topc 0 viagb 100}
    set pair {w 10 l 1 nf 8 botc 0}
    set filter [list w 0.35 l [snake 48.6 4] nx 4 snake 1 viagb 100]
    set bias {w 5 l 2 nf 4 botc 0 viagb 100}

    # resistor end contacts are centred 1.91 um above the lower edge
    set rise 1.91

    # c1, a 2 x 2 array on the left
    set c1 [device c1 sky130_fd_pr__cap_mim_m3_1 0.5 7.0 {w 29.6 l 29.6 nx 2 ny 2}]
    lassign [dict get $c1 bbox] cx1 cy1 cx2 cy2
    set height [expr {$cy2 + 3.8}]
    set column(out) [expr {$cx2 + 1.75}]
    set column(gate) [expr {$column(out) + 1.6}]
    set column(iin) [expr {$column(gate) + 1.6}]

    # top plates joined above the array, bottom plates below it and into vss
    set plates {}
    foreach unit [lrange [dict get $c1 top] 2 3] {
        lassign $unit x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        vwire metal4 $x 0.52 $y2 [expr {$cy2 + 1.5}]
        lappend plates $x
    }
    hwire metal4 [expr {$cy2 + 1.5}] 0.5 {*}$plates $column(out)
    via metal1 metal4 $column(out) [expr {$cy2 + 1.5}]
    set plates {}
    foreach unit [lrange [dict get $c1 bottom] 0 1] {
        lassign $unit x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        vwire metal4 $x 0.52 [expr {$cy1 - 1.5}] $y1
        lappend plates $x
    }
    hwire metal4 [expr {$cy1 - 1.5}] 0.5 {*}$plates
    vwire metal4 [lindex $plates 0] 0.5 1.0 [expr {$cy1 - 1.5}]
    via metal1 metal4 [lindex $plates 0] 1.0

    # mirror and sink row, symmetric about the centre line
    set base 6.5
    set rg [device rg sky130_fd_pr__res_high_po_0p35 [expr {$column(iin) + 1.0}] $base {l 9.08 viagb 100}]
    set x [expr {[lindex [dict get $rg bbox] 2] + 0.8}]

    # The sink sources end on a track just above the sink, and its drains rise
    # past it to the iin track above the taller mirror. The short rs risers keep
    # rs off iin, and iin keeps about the wiring that the din stub is drawn to match.
    lassign [dict get [sample sky130_fd_pr__nfet_01v8_lvt $finger] bbox] - - - sink_top
    lassign [dict get [sample sky130_fd_pr__nfet_01v8 $mirror] bbox] - - - mirror_top
    set track(rs) [expr {$base + $sink_top + 0.35}]
    set track(iin) [expr {$base + $mirror_top + 0.35}]
    set track(r3) [expr {$track(iin) + 0.7}]
    set track(r4) $track(r3)
    set track(d1) [expr {$track(iin) + 1.4}]
    set track(out) [expr {$track(iin) + 2.1}]
    set r3 [device r3 sky130_fd_pr__res_high_po_0p35 $x [expr {$track(r3) - $rise}] \
        [list l [snake 200 10] nx 10 snake 1 viagt 100]]
    set x [expr {[lindex [dict get $r3 bbox] 2] + 0.8}]
    set sinkl [device msl sky130_fd_pr__nfet_01v8_lvt $x $base [dict merge $finger {nf 10}]]
    set x [expr {[lindex [dict get $sinkl bbox] 2] + 0.5}]
    set m3 [device m3 sky130_fd_pr__nfet_01v8 $x $base $mirror]
    set center [expr {[lindex [dict get $m3 bbox] 2] + 0.6}]
    set m4 [device m4 sky130_fd_pr__nfet_01v8 [expr {$center + 0.6}] $base [dict merge $mirror {flip 1}]]
    set x [expr {[lindex [dict get $m4 bbox] 2] + 0.5}]
    set sinkr [device msr sky130_fd_pr__nfet_01v8_lvt $x $base [dict merge $finger {nf 10 flip 1}]]
    set x [expr {[lindex [dict get $sinkr bbox] 2] + 0.8}]
    set r4 [device r4 sky130_fd_pr__res_high_po_0p35 $x [expr {$track(r3) - $rise}] \
        [list l [snake 200 10] nx 10 snake 1 viagt 100 flip 1]]
    set x [expr {[lindex [dict get $r4 bbox] 2] + 0.8}]
    set rs [device rs sky130_fd_pr__res_high_po_0p35 $x [expr {$track(rs) - $rise}] \
        {l 5.07 viagb 100 flip 1}]
    set width [expr {[lindex [dict get $rs bbox] 2] + 0.5}]

    # stripes up to their tracks; the sink drains are the inner stripes
    foreach {part net stripes} [list $sinkl rs source $sinkl iin drain $sinkr rs source \
            $sinkr iin drain $m3 r3 source $m3 d1 drain $m4 out source $m4 r4 drain] {
        set top [expr {[lindex [dict get $part stripe] 1] + 0.06}]
        foreach x [dict get $part $stripes] {
            vwire metal1 $x 0.23 $top $track($net)
            via metal1 metal2 $x $track($net)
            lappend reach($net) $x
        }
    }

    # gates, the sink halves on a track inside the rings and the mirror
    # gates across the centre line, where d1 rises
    set ygate [dict get $m3 gate]
    foreach part [list $sinkl $sinkr $m3 $m4] {
        set fingers [dict get $part finger]
        hwire metal1 $ygate 0.23 [expr {[lindex $fingers 0] - 0.365}] [expr {[lindex $fingers end] + 0.365}]
    }
    hwire metal1 $ygate 0.23 [dict get $m3 finger] [dict get $m4 finger]
    set track(gate) [expr {$ygate - 0.05}]
    foreach part [list $sinkl $sinkr] {
        set x [lindex [dict get $part finger] 5]
        via metal1 metal2 $x $track(gate)
        lappend reach(gate) $x
    }
    lappend reach(d1) $center
    via metal1 metal2 $center $track(d1)

    # resistor ends
    lassign [dict get $rg ends] low high
    set x [expr {([lindex $low 0] + [lindex $low 2]) / 2.0}]
    set y [expr {([lindex $low 1] + [lindex $low 3]) / 2.0}]
    via metal1 metal2 $x $y
    vwire metal2 $x 0.32 $y $track(gate)
    lappend reach(gate) $x $column(gate)
    set x [expr {([lindex $high 0] + [lindex $high 2]) / 2.0}]
    set y [expr {([lindex $high 1] + [lindex $high 3]) / 2.0}]
    via metal1 metal2 $x $y
    hwire metal2 $y 0.32 $x $column(out)
    via metal1 metal2 $column(out) $y
    foreach resistor [list $r3 $r4] net {r3 r4} inner {1 0} {
        set end [lindex [dict get $resistor ends] $inner]
        set x [expr {([lindex $end 0] + [lindex $end 2]) / 2.0}]
        via locali metal2 $x $track($net)
        lappend reach($net) $x
        lassign [lindex [dict get $resistor ends] [expr {1 - $inner}]] x1 y1 x2 y2
        rect locali $x1 [lindex [dict get $resistor guard] 1] $x2 $y1
    }
    lassign [dict get $rs ends] low high
    set x [expr {([lindex $low 0] + [lindex $low 2]) / 2.0}]
    via metal1 metal2 $x $track(rs)
    lappend reach(rs) $x
    lassign $high x1 y1 x2 y2
    rect locali $x1 $y2 $x2 [lindex [dict get $rs guard] 3]

    # n tracks; r3 and r4 share a height on either side of the centre
    lappend reach(iin) $column(iin)
    lappend reach(out) $column(out)
    foreach net {rs iin r3 r4 d1 out gate} {
        hwire metal2 $track($net) 0.32 {*}$reach($net)
    }
    via metal1 metal2 $column(iin) $track(iin)
    via metal1 metal2 $column(out) $track(out)
    via metal1 metal2 $column(gate) $track(gate)

    # n rings to vss under the vdd rail, beside the gate track
    # the sink ties stand off the ring corners, where the pair and tail pmos bring vdd down on metal3
    foreach part [list $sinkl $m3 $m4 $sinkr $rs $rg] {
        lassign [dict get $part guard] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        if {$part eq $sinkl} {set x [expr {$x1 + 1.4}]}
        if {$part eq $sinkr} {set x [expr {$x2 - 3.0}]}
        via metal1 metal2 $x [expr {$y1 - 0.05}]
        via metal1 metal2 $x 1.0
        vwire metal2 $x 0.32 1.0 [expr {$y1 - 0.05}]
    }

    # input pair near the top, common centroid a b b a, with its source
    # resistors mirrored beside it
    set ypair [expr {$height - 18.7}]
    set track(sp) [expr {$ypair - 0.5}]
    set track(sn) [expr {$ypair - 1.2}]
    set track(tail) [expr {$ypair - 1.9}]
    set pitch [expr {[lindex [dict get [sample sky130_fd_pr__pfet_01v8_lvt $pair] bbox] 2] - 0.53}]
    set half [expr {2 * $pitch + 0.265}]
    set nets {p n n p}
    for {set i 0} {$i < 4} {incr i} {
        set extra [lindex {{viagl 100} {} {} {viagr 100}} $i]
        set part [device [lindex {m1a m2a m2b m1b} $i] sky130_fd_pr__pfet_01v8_lvt \
            [expr {$center - $half + $i * $pitch}] $ypair [dict merge $pair $extra]]
        lappend row $part
    }
    set drainp [expr {$ypair + 2.0}]
    set drainn [expr {$ypair + 3.5}]
    set gatep [expr {[dict get $part gate] + 0.79}]
    set gaten [expr {$gatep + 0.7}]
    lassign [dict get [lindex $row 0] stripe] bottom
    foreach part $row net $nets {
        foreach x [dict get $part source] {
            vwire metal1 $x 0.23 $track(s$net) $bottom
            via metal1 metal2 $x $track(s$net)
            lappend reach(s$net) $x
        }
        foreach x [dict get $part drain] {
            via metal1 metal2 $x [set drain$net]
            lappend reach(drain$net) $x
        }
        set fingers [dict get $part finger]
        set y [dict get $part gate]
        hwire metal1 $y 0.23 [expr {[lindex $fingers 0] - 0.115}] [expr {[lindex $fingers end] + 0.115}]
        set x [lindex [dict get $part source] 1]
        vwire metal1 $x 0.3 $y [set gate$net]
        via metal1 metal2 $x [set gate$net]
        lappend reach(gate$net) $x
    }
    set rsp [device rsp sky130_fd_pr__res_high_po_0p35 [expr {$center - $half - 0.8 - 4.5}] \
        [expr {$track(sn) - $rise}] [list l [snake 60 4] nx 4 snake 1 viagb 100]]
    set rsn [device rsn sky130_fd_pr__res_high_po_0p35 [expr {$center + $half + 0.8}] \
        [expr {$track(sn) - $rise}] [list l [snake 60 4] nx 4 snake 1 viagb 100 flip 1]]
    foreach resistor [list $rsp $rsn] inner {1 0} net {sp sn} {
        set end [lindex [dict get $resistor ends] $inner]
        set x [expr {([lindex $end 0] + [lindex $end 2]) / 2.0}]
        via locali metal2 $x $track($net)
        lappend reach($net) $x
        set end [lindex [dict get $resistor ends] [expr {1 - $inner}]]
        set x [expr {([lindex $end 0] + [lindex $end 2]) / 2.0}]
        via locali metal2 $x $track(tail)
        lappend reach(tail) $x
    }
    foreach net {sp sn} {
        hwire metal2 $track($net) 0.32 {*}$reach($net)
    }
    hwire metal2 $drainp 0.32 {*}$reach(drainp) $center
    via metal1 metal2 $center $drainp
    hwire metal2 $drainn 0.32 {*}$reach(drainn) $column(out)
    via metal1 metal2 $column(out) $drainn

    # input filter resistors under the pair, left of the d1 line; fp and fn
    # rise on metal3 to the gate straps, sensep and sensen on to the pins
    set rfp [device rfp sky130_fd_pr__res_high_po_0p35 [expr {$center - 18.5}] 20 $filter]
    set rfn [device rfn sky130_fd_pr__res_high_po_0p35 [expr {$center - 12.5}] 20 $filter]
    set inputs {}
    foreach resistor [list $rfp $rfn] input {sensep sensen} net {gatep gaten} {
        lassign [dict get $resistor ends] outer inner
        lassign [midpoint $inner] x y
        via locali metal3 $x $y
        vwire metal3 $x 0.4 $y [set $net]
        via metal2 metal3 $x [set $net]
        lappend reach($net) $x
        lassign [midpoint $outer] x y
        via locali metal3 $x $y
        vwire metal3 $x 0.4 $y [expr {$height - 0.5}]
        via metal2 metal3 $x [expr {$height - 0.5}]
        lappend inputs $input $x
    }
    hwire metal2 $gatep 0.32 {*}$reach(gatep)
    hwire metal2 $gaten 0.32 {*}$reach(gaten)

    # d1 rises on the centre line from the mirror gates to the pair drains
    vwire metal1 $center 0.3 $ygate $drainp

    # tail and bias devices between the rows, the two pmos sharing a ring side
    set ybias [expr {$track(tail) - 8.5}]
    set mpb [device mpb sky130_fd_pr__pfet_01v8 [expr {$center + 2.5}] $ybias $bias]
    set mpt [device mpt sky130_fd_pr__pfet_01v8 [expr {$center + 12.8}] $ybias $bias]
    set mb [device mb sky130_fd_pr__nfet_01v8 [expr {$center + $half + 6.1}] $ybias \
        {w 1.5 l 2 nf 1 botc 0 viagb 100}]
    set pbias [expr {$ybias + 1.5}]
    set tailb [expr {$ybias + 3.0}]
    set column(pbias) [expr {$center + 24.5}]
    set column(tail) [expr {$center + 1.5}]
    foreach part [list $mpb $mpt $mb] {
        lassign [dict get $part stripe] bottom
        set ring [lindex [dict get $part guard] 1]
        foreach x [dict get $part source] {
            vwire metal1 $x 0.23 $ring $bottom
        }
    }
    lassign [dict get $mpb guard] x1 ring
    hwire metal1 $ring 0.23 [expr {$x1 + 0.14}] [expr {[lindex [dict get $mpt guard] 2] - 0.14}]
    foreach x [dict get $mpb drain] {
        via metal1 metal2 $x $pbias
    }
    foreach x [dict get $mpt drain] {
        via metal1 metal2 $x $tailb
    }
    set x [dict get $mb drain]
    via metal1 metal2 $x $pbias
    hwire metal2 $pbias 0.32 {*}[dict get $mpb drain] $x
    via metal1 metal2 $column(pbias) $pbias
    hwire metal2 $tailb 0.32 $column(tail) {*}[dict get $mpt drain]
    via metal1 metal2 $column(tail) $tailb
    vwire metal1 $column(tail) 0.3 $tailb $track(tail)
    via metal1 metal2 $column(tail) $track(tail)
    hwire metal2 $track(tail) 0.32 {*}$reach(tail)
    set y [dict get $mpb gate]
    hwire metal1 $y 0.23 [expr {[lindex [dict get $mpb finger] 0] - 0.865}] $column(pbias)
    vwire metal1 $column(pbias) 0.3 $pbias $y

    # supplies on metal3: p rings down to vdd, p-substrate rings down to vss
    foreach {part x y rail} [list \
            $mpb [expr {[lindex [dict get $mpb guard] 0] + 1.0}] {} 4.0 \
            $mpt [expr {[lindex [dict get $mpt guard] 2] - 2.0}] {} 4.0 \
            [lindex $row 0] [lindex [dict get [lindex $row 0] guard] 0] [expr {$ypair + 5.0}] 4.0 \
            [lindex $row 3] [lindex [dict get [lindex $row 3] guard] 2] [expr {$ypair + 5.0}] 4.0 \
            $r3 {} [lindex [dict get $r3 guard] 3] 1.0 \
            $r4 {} [lindex [dict get $r4 guard] 3] 1.0 \
            $mb {} {} 1.0 $rsp {} {} 1.0 $rsn {} {} 1.0 $rfp {} {} 1.0 $rfn {} {} 1.0] {
        lassign [dict get $part guard] x1 y1 x2 y2
        if {$x eq {}} {set x [expr {($x1 + $x2) / 2.0}]}
        if {$y eq {}} {set y $y1}
        via metal1 metal3 $x $y
        via metal1 metal3 $x $rail
        vwire metal3 $x 0.5 $rail $y
    }

    # columns up to the pins, with a 2 um band below the top edge
    foreach {name x} $inputs {
        pin $name metal2 [expr {$x - 0.5}] [expr {$height - 1}] [expr {$x + 0.5}] $height
    }
    set pins [list \
        iin $column(iin) $track(iin) \
        nbias [dict get $mb finger] [dict get $mb gate] \
        out $column(out) $track(out) \
        gate $column(gate) $track(gate)]
    foreach {name x bottom} $pins {
        vwire metal1 $x 0.3 $bottom [expr {$height - 0.5}]
        via metal1 metal2 $x [expr {$height - 0.5}]
        pin $name metal2 [expr {$x - 0.5}] [expr {$height - 1}] [expr {$x + 0.5}] $height
    }

    pin vdd metal1 0 3 $width 5
    pin vss metal1 0 0 $width 2
}

# Idle copy of the sink for din, its drains strapped as high above the
# stripes as the sink's are on iin. Gate, sources and ring are joined on
# metal1 below the fingers.
proc idle_sink {} {
    cellname create idle_sink
    load idle_sink

    lassign [dict get [sample sky130_fd_pr__nfet_01v8 {w 8 l 6 topc 0 viagb 100}] bbox] - - - mirror_top
    set m [device msd sky130_fd_pr__nfet_01v8_lvt 1.0 0 {w 1 l 1 nf 20 topc 0 viagb 100}]
    lassign [dict get $m guard] x1 ring
    lassign [dict get $m stripe] bottom top
    set sources [dict get $m source]
    set strap [expr {$mirror_top + 0.35}]

    hwire metal1 [dict get $m gate] 0.23 {*}$sources
    foreach x $sources {
        vwire metal1 $x 0.23 $ring $bottom
    }
    set width [expr {[lindex [dict get $m bbox] 2] + 0.5}]
    foreach x [dict get $m drain] {
        vwire metal1 $x 0.23 [expr {$top + 0.06}] $strap
        via metal1 metal2 $x $strap
    }
    hwire metal2 $strap 0.32 {*}[dict get $m drain] [expr {$width - 0.5}]
    pin din metal2 [expr {$width - 1.0}] [expr {$strap - 0.16}] $width [expr {$strap + 0.16}]

    via metal1 metal2 [expr {$x1 + 0.6}] $ring
    pin vss metal2 0 [expr {$ring - 0.16}] [expr {$x1 + 0.76}] [expr {$ring + 0.16}]
    return [dict create din [list [expr {$width - 0.5}] $strap] vss [list 0 $ring] height [expr {$strap + 0.16}]]
}
