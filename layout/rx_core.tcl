set here [file dirname [file normalize [info script]]]
foreach part {draw tia_pair return_loop vga offset_loop bias capacitor} {
    source [file join $here $part.tcl]
}

# blocks
tia_pair
return_loop
set idle [idle_sink]
vga1
vga2
offset_loop
bias
steering

# mos capacitors, each 120 fingers of 23.35 by 5 um (2802 um of gate against the
# schematic's 2800), low enough to stay under the top tracks
mos_capacitor decoupling vdd 4 22 20 8
mos_capacitor tia_supply vtia 4 22 20 8

cellname create rx_core
load rx_core

# floor plan, one row on shared rails, left to right along the signal
set gap 3
set blocks {
    xcdecouple decoupling
    xbias    bias
    xcsupply tia_supply
    xreturn  return_loop
    xtias    tia_pair
    xvga1    vga1
    xvga2    vga2
    xsteer   steering
    xoffset  offset_loop
}
set x 0
set top 0
foreach {instance cell} $blocks {
    box values $x 0 $x 0
    getcell $cell
    identify $instance
    set origin($instance) $x
    lassign [box values] x1 y1 x2 y2
    set height($instance) $y2
    set top [expr {max($top, $y2)}]
    set x [expr {$x2 + $gap}]
}
set width [expr {$x - $gap}]

# rails bridged across the gaps
rect metal1 0 0 $width 2
rect metal1 0 3 $width 5

# vtia from the filter capacitor's plate over the rails of the return loop into the tia pair,
# 6 um of metal5 for about 0.7 ohm against the 24 ohm of the filter resistor
rect metal5 [expr {$origin(xcsupply) + 1}] 0.5 [expr {$origin(xtias) + 1}] 6.5

# centre of a block's pin, in the top cell
proc pin_x {instance name} {
    global origin blocks
    load [dict get $blocks $instance]
    select top cell
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load rx_core
    return [expr {$origin($instance) + ($x1 + $x2) / 2.0}]
}

# nets between blocks, each on its own metal3 track
# the vga band runs just above the vgas and the steering cell, the tia band above it and the return loop,
# and the slow nets go over every block to the offset integrator
# thin wires at a wide pitch keep the load on the vga outputs down, which sets the bandwidth
set pitch 3
set wide 0.5
set band(vga) [expr {max($height(xvga1), $height(xvga2), $height(xsteer)) + 3}]
set band(tia) [expr {max($band(vga) + 6 * $pitch, $height(xreturn) + 3)}]
set band(top) [expr {max($top + 3.5, $band(tia) + 3 * $pitch)}]
set nets {
    g1     vga  0  {xvga1 g1 xsteer g1}
    v1p    vga  2  {xvga1 outp xvga2 inp xsteer injp}
    v1n    vga  3  {xvga1 outn xvga2 inn xsteer injn}
    vop    vga  4  {xvga2 outp xsteer sensep}
    von    vga  5  {xvga2 outn xsteer sensen}
    vt     tia  1  {xtias vt xreturn sensen xvga1 inn}
    vd     tia  2  {xtias vd xreturn sensep xvga1 inp}
    nbias  top  0  {xbias nbias xreturn nbias xvga1 nbias xvga2 nbias xsteer nbias xoffset nbias}
    fp     top  1  {xsteer fp xoffset fp}
    fn     top  2  {xsteer fn xoffset fn}
    gate   top  3  {xsteer gate xoffset gate}
    refg   top  4  {xsteer refg xoffset refg}
    g0     top  6  {xvga2 g0 xoffset g0}
}

# Both outputs of a stage start at the stage's outp column, so that every
# riser crossing one output track crosses the other. The gain line starts
# there too, so that it passes under both output risers of vga1.
set starts {v1n {xvga1 outp} g1 {xvga1 outp} von {xvga2 outp}}
set ports {g0 g1 vop von nbias}
foreach {net level index pins} $nets {
    set track [expr {$band($level) + $index * $pitch}]
    set xs {}
    foreach {instance name} $pins {
        set px [pin_x $instance $name]
        vwire metal2 $px $wide $height($instance) $track
        via metal2 metal3 $px $track
        lappend xs $px
    }
    set ends $xs
    if {[dict exists $starts $net]} {
        lappend ends [pin_x {*}[dict get $starts $net]]
    }
    hwire metal3 $track $wide {*}$ends
    set span($net) $ends
    if {$net in $ports} {
        set x1 [lindex $xs 0]
        set h [expr {$wide / 2}]
        pin $net metal3 [expr {$x1 - $h}] [expr {$track - $h}] [expr {$x1 + $h}] [expr {$track + $h}]
    }
}

# The gain line runs lowest in the vga band, under every riser of the
# stage outputs, and a vss track over it keeps it off v1p. The vss track
# comes up from the rail in the gap after vga1.
set shield [expr {$band(vga) + $pitch}]
hwire metal3 $shield $wide {*}$span(g1)
set x [expr {$origin(xvga2) - $gap / 2.0}]
vwire metal2 $x $wide 1 $shield
via metal1 metal2 $x 1
via metal2 metal3 $x $shield

# likewise a vss track under g0 keeps it off refg and gate, which drive the steering pair,
# and it drops between the g0 and gate risers of the offset integrator, which run side by side
set shield [expr {$band(top) + 5 * $pitch}]
set drop [expr {$origin(xoffset) + 73.05}]
hwire metal3 $shield $wide {*}$span(g0) $drop
vwire metal2 $drop 0.2 12.5 $shield
via metal2 metal3 $drop $shield
set x [expr {$origin(xsteer) - $gap / 2.0}]
vwire metal2 $x $wide 1 $shield
via metal1 metal2 $x 1
via metal2 metal3 $x $shield

# tia inputs
# iin leaves the tia pair on the side away from the vt riser and runs just
# above the return loop to the sink. The din stub is drawn alike beside it and
# carries on into the drain strap of the idle sink. Where the stub ends was set
# by the inputcaps bench, so that the extracted wiring of both inputs matches.
select top cell
lassign [select bbox] - - - edge
set h [expr {$wide / 2}]
set y [expr {$height(xtias) - 0.5}]
set low [expr {$height(xreturn) + 3}]
set start [pin_x xtias iin]
set turn [expr {$start - 4}]
set end [pin_x xreturn iin]
via metal2 metal3 $start $y
hwire metal3 $y $wide $start $turn
vwire metal3 $turn $wide $y $low
hwire metal3 $low $wide $turn $end
vwire metal2 $end $wide $height(xreturn) $low
via metal2 metal3 $end $low

# iin port at the top edge, just left of the ends of the vt and vd tracks
set edge_x [expr {[pin_x xreturn sensep] - 3}]
via metal2 metal3 $edge_x $low
vwire metal2 $edge_x $wide $low [expr {$edge - $h}]
pin iin metal2 [expr {$edge_x - $h}] [expr {$edge - 2}] [expr {$edge_x + $h}] $edge

set start [pin_x xtias din]
set turn [expr {$start + 4}]
set end [expr {$edge_x - 4}]
set high [expr {$low + 3}]
via metal2 metal3 $start $y
hwire metal3 $y $wide $start $turn
vwire metal3 $turn $wide $y $high
hwire metal3 $high $wide $turn $end
via metal2 metal3 $end $high

# idle sink upside down, so that its drain strap carries the din stub on
# into it, with vss brought up the gap left of the return loop
lassign [dict get $idle din] dx dy
lassign [dict get $idle vss] vx vy
set tall [dict get $idle height]
set x [expr {$end - $dx}]
set base [expr {$high - ($tall - $dy)}]
box values $x $base $x $base
getcell idle_sink
identify xidle
upsidedown
select cell xidle
move to $x $base
set feed [expr {$base + $tall - $vy}]
set gx [expr {$origin(xreturn) - $gap / 2.0}]
via metal1 metal2 $gx 1
vwire metal2 $gx $wide 1 $feed
hwire metal2 $feed $wide $gx [expr {$x + $vx}]

# vpd rises on metal4 midway between the vt and vd risers, over the tracks,
# and across to the top edge beside iin
set start [pin_x xtias vpd]
set x [expr {([pin_x xtias vt] + [pin_x xtias vd]) / 2.0}]
set y [expr {$height(xtias) + 2}]
set over [expr {$band(top) + 1.5 * $pitch}]
set x2 [expr {$edge_x + 3}]
vwire metal4 $start $wide $height(xtias) $y
hwire metal4 $y $wide $start $x
vwire metal4 $x $wide $y $over
hwire metal4 $over $wide $x $x2
vwire metal4 $x2 $wide $over [expr {$edge - $h}]
pin vpd metal4 [expr {$x2 - $h}] [expr {$edge - 2}] [expr {$x2 + $h}] $edge

# pins of one block only, brought out on a short riser
foreach {net instance} {ibias xbias} {
    set px [pin_x $instance $net]
    set y $height($instance)
    pin $net metal2 [expr {$px - 0.5}] $y [expr {$px + 0.5}] [expr {$y + 2}]
}

# probed nets inside the blocks, labelled on a short riser above their pins
set probes {
    xreturn_out   {xreturn out}
    xreturn_gate  {xreturn gate}
    xoffset_out   {xoffset out}
    xoffset_gate  {xoffset gate}
    xoffset_fp    {xoffset fp}
    xoffset_fn    {xoffset fn}
}
foreach {label pin} $probes {
    lassign $pin instance name
    set px [pin_x $instance $name]
    set y $height($instance)
    rect metal2 [expr {$px - 0.5}] $y [expr {$px + 0.5}] [expr {$y + 2}]
    box values [expr {$px - 0.5}] [expr {$y + 1}] [expr {$px + 0.5}] [expr {$y + 2}]
    label $label c metal2
}

# supply straps under the rails
# vss runs on metal1 to metal3 and joins its rail along the whole edge. vdd
# runs over it on metal4 and metal5, 1.6 um below vtia's metal5, and the
# decoupling capacitor's gate plate joins it directly.
set ceiling -1.1
set floor [expr {$ceiling - 10}]
rect metal1 0 $floor $width 0
foreach layer {metal2 metal3 metal4 metal5} {
    rect $layer 0 $floor $width $ceiling
}
for {set x 1} {$x < $width - 3} {set x [expr {$x + 10}]} {
    foreach cut {via1 via2} {
        rect $cut $x [expr {$floor + 0.05}] [expr {$x + 2}] [expr {$ceiling - 0.05}]
    }
}
rect via4 0.2 [expr {$floor + 0.2}] [expr {$width - 0.2}] [expr {$ceiling - 0.2}]
rect metal5 0 $ceiling [expr {$origin(xbias) - $gap}] 0.5

# vdd stacks from its rail down to the strap, at least 10 um apart, wherever
# no block wiring crosses the rail and no mim capacitor is near (capm.2b)
select top cell
expand
set last -10
for {set x 1.5} {$x < $width - 1.5} {set x [expr {$x + 0.25}]} {
    set x1 [expr {$x - 1}]
    set x2 [expr {$x + 1}]
    if {$x - $last < 10
            || [extent {metal2 metal3 via1 via2 via3} [expr {$x1 - 0.3}] 2.7 [expr {$x2 + 0.3}] 5.3] ne {}
            || [extent {metal4 via3 via4 mimcc} [expr {$x1 - 0.3}] 0 [expr {$x2 + 0.3}] 5.3] ne {}
            || [extent mimcap [expr {$x1 - 1.4}] 1.6 [expr {$x2 + 1.4}] 6.4] ne {}} {
        continue
    }
    rect metal2 $x1 3 $x2 5
    rect metal3 $x1 3 $x2 5
    rect metal4 $x1 $ceiling $x2 5
    foreach cut {via1 via2 via3} {
        rect $cut [expr {$x1 + 0.05}] 3.05 [expr {$x2 - 0.05}] 4.95
    }
    set last $x
}
pin vss metal3 0 $floor $width $ceiling
pin vdd metal5 0 $floor $width $ceiling

select top cell
gds write rx_core.gds
quit -noprompt
