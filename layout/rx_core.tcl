set here [file dirname [file normalize [info script]]]
foreach part {draw tia_pair return_loop vga offset_loop bias} {
    source [file join $here $part.tcl]
}

# blocks
tia_pair
return_loop
vga1
vga2
offset_loop
bias
steering

cellname create rx_core
load rx_core

# floor plan, one row on shared rails, left to right along the signal
set gap 3
set blocks {
    xbias    bias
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
pin vss metal1 0 0 2 2
pin vdd metal1 0 3 2 5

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
set band(tia) [expr {max($band(vga) + 5 * $pitch, $height(xreturn) + 3)}]
set band(top) [expr {$top + 3.5}]
set nets {
    v1p    vga  0  {xvga1 outp xvga2 inp xsteer injp}
    v1n    vga  1  {xvga1 outn xvga2 inn xsteer injn}
    vop    vga  2  {xvga2 outp xsteer sensep}
    von    vga  3  {xvga2 outn xsteer sensen}
    g0     vga  4  {xvga2 g0 xsteer g0}
    iin    tia  0  {xtias iin xreturn iin}
    vt     tia  1  {xtias vt xreturn sensen xvga1 inn}
    vd     tia  2  {xtias vd xreturn sensep xvga1 inp}
    nbias  top  0  {xbias nbias xreturn nbias xvga1 nbias xvga2 nbias xsteer nbias xoffset nbias}
    fp     top  1  {xsteer fp xoffset fp}
    fn     top  2  {xsteer fn xoffset fn}
    gate   top  3  {xsteer gate xoffset gate}
    refg   top  4  {xsteer refg xoffset refg}
}
set ports {iin g0 vop von nbias}
foreach {net level index pins} $nets {
    set track [expr {$band($level) + $index * $pitch}]
    set xs {}
    foreach {instance name} $pins {
        set px [pin_x $instance $name]
        vwire metal2 $px $wide $height($instance) $track
        via metal2 metal3 $px $track
        lappend xs $px
    }
    hwire metal3 $track $wide {*}$xs
    if {$net in $ports} {
        set x1 [lindex $xs 0]
        set h [expr {$wide / 2}]
        pin $net metal3 [expr {$x1 - $h}] [expr {$track - $h}] [expr {$x1 + $h}] [expr {$track + $h}]
    }
}

# pins of one block only, brought out on a short riser
foreach {net instance} {g1 xvga1 ibias xbias} {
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

select top cell
gds write rx_core.gds
quit -noprompt
