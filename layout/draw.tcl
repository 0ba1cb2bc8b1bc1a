units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# straight wires through a list of points, ends squared off by half the width
proc hwire {layer y width args} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {[tcl::mathfunc::min {*}$args] - $h}] [expr {$y - $h}] \
        [expr {[tcl::mathfunc::max {*}$args] + $h}] [expr {$y + $h}]
}

proc vwire {layer x width args} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$args] - $h}] \
        [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$args] + $h}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# cut size as magic draws it (with its own enclosure), then the square
# pads that meet the enclosure rules below and above the cut
set viarules {
    locali {mcon 0.17 0 0.29}
    metal1 {via1 0.26 0.32 0.32}
    metal2 {via2 0.28 0.37 0.33}
    metal3 {via3 0.32 0.38 0.33}
    metal4 {via4 1.18 1.18 1.42}
}
set metals {locali metal1 metal2 metal3 metal4 metal5}
set minpad {metal1 0.29 metal2 0.3 metal3 0.5 metal4 0.5}

proc via {lower upper x y} {
    global viarules metals minpad
    set first [lsearch $metals $lower]
    set last [lsearch $metals $upper]
    set pads [dict create]
    for {set i $first} {$i < $last} {incr i} {
        lassign [dict get $viarules [lindex $metals $i]] cut size below above
        set h [expr {$size / 2.0}]
        rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        dict lappend pads [lindex $metals $i] $below
        dict lappend pads [lindex $metals [expr {$i + 1}]] $above
    }

    # intermediate metals also need their minimum area
    dict for {layer sizes} $pads {
        if {$layer ne $lower && $layer ne $upper && [dict exists $minpad $layer]} {
            lappend sizes [dict get $minpad $layer]
        }
        set h [expr {[tcl::mathfunc::max {*}$sizes] / 2.0}]
        if {$h > 0} {
            rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
}

# finger length of a res_high_po_0p35 snake that magic extracts at the given
# total length, since each end contact takes 2.08 um and each turn adds 0.13 um
# whole 10 nm only, because a finger on the 5 nm grid extracts 0.37 um longer
proc snake {total nx} {
    return [expr {round(($total + 4.16 - 0.13 * ($nx - 1)) / $nx * 100) / 100.0}]
}

# a device's shapes relative to its corner, from a copy drawn and removed again
proc sample {model params} {
    set shapes [device probe $model 0 0 $params]
    select cell probe
    delete
    return $shapes
}

# bounding box of the layers found inside an area, or {} if none
proc extent {layers x1 y1 x2 y2} {
    select clear
    box values $x1 $y1 $x2 $y2
    select area [join $layers ,]
    set found {}
    if {[lindex [what -list] 0] ne {}} {
        set found [select bbox]
    }
    select clear
    return $found
}

# the rectangle of a layer that covers the point, or {} if none
proc chunk {layers x y} {
    select clear
    box values $x $y $x $y
    select chunk [join $layers ,]
    set found {}
    if {[lindex [what -list] 0] ne {}} {
        set found [select bbox]
    }
    select clear
    return $found
}

proc rounded {value} {
    return [expr {round($value * 1000) / 1000.0}]
}

proc midpoint {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

proc shifted {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [lmap v [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]] {rounded $v}]
}

proc inset {rect d} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]]
}

# The generator draws the device far from the layout so that the probes
# below see only its own shapes. It is then moved into place. The extra
# parameter flip 1 mirrors the device left to right. The result holds the
# bounding box, the flip and the centre line of the guard ring, then for a
# mosfet the x of its source and drain stripes and fingers, the y extent of
# the stripes and the y of its gate contact rows, for a resistor its end
# contacts, and for a mim cap the top plate contact and bottom plate via of
# every unit, row by row.
proc device {name model x y params} {
    set flip [expr {[dict exists $params flip] && [dict get $params flip]}]
    set params [dict remove $params flip]
    set far -5000
    box values $far $far $far $far
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    if {$flip} {
        sideways
        select cell $name
    }
    set bbox [select bbox]
    lassign $bbox x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    set params [dict merge [sky130::${model}_defaults] $params]
    set contact [dict get $sky130::ruleset contact_size]
    set result [dict create bbox [shifted $bbox $dx $dy] flip $flip]

    set ring [extent {psc nsc} {*}$bbox]
    if {$ring ne {}} {
        dict set result guard [shifted [inset $ring [expr {$contact / 2.0}]] $dx $dy]
    }

    switch -glob $model {
        *fet* {
            # outer stripes are taken as the source, so that an even finger
            # count leaves the drain the smaller area
            lassign [extent {ndiffc pdiffc} {*}$bbox] cx1 cy1 cx2 cy2
            set nf [dict get $params nf]
            set pitch [expr {($cx2 - $cx1 - $contact) / $nf}]
            set source {}
            set drain {}
            set finger {}
            for {set i 0} {$i <= $nf} {incr i} {
                set xs [expr {$cx1 + $contact / 2.0 + $i * $pitch + $dx}]
                if {$i % 2 == 0} {lappend source [rounded $xs]} else {lappend drain [rounded $xs]}
                if {$i < $nf} {lappend finger [rounded [expr {$xs + $pitch / 2.0}]]}
            }
            dict set result source $source
            dict set result drain $drain
            dict set result finger $finger
            dict set result stripe [list [rounded [expr {$cy1 + $dy}]] [rounded [expr {$cy2 + $dy}]]]

            # gate contact rows, bottom first; below l = 0.26 the generator
            # alternates them, finger 0 at the bottom
            set rows {}
            foreach {low high} [list $y1 $cy1 $cy2 $y2] {
                set row [extent polycont $x1 $low $x2 $high]
                if {$row ne {}} {
                    lappend rows [rounded [expr {([lindex $row 1] + [lindex $row 3]) / 2.0 + $dy}]]
                }
            }
            dict set result gate $rows
        }
        *res* {
            # every end contact lies in a corner of their union
            set layer [expr {[string match *generic_po $model] ? "polycont" : "xpc"}]
            lassign [inset [extent $layer {*}$bbox] 0.01] ux1 uy1 ux2 uy2
            set ends {}
            foreach {px py} [list $ux1 $uy1 $ux2 $uy2 $ux1 $uy2 $ux2 $uy1] {
                set end [chunk $layer $px $py]
                if {$end ne {}} {
                    lappend ends [shifted $end $dx $dy]
                }
            }
            dict set result ends [lsort -real -index 1 [lsort -real -index 0 [lsort -unique $ends]]]
        }
        *cap_mim* {
            foreach {key layer} {top mimcc bottom via3} {
                lassign [extent $layer {*}$bbox] ux1 uy1 ux2 uy2
                set unit [chunk $layer [expr {$ux1 + 0.01}] [expr {$uy1 + 0.01}]]
                set nx [dict get $params nx]
                set ny [dict get $params ny]
                set px [expr {$nx > 1 ? ($ux2 - [lindex $unit 2]) / ($nx - 1) : 0}]
                set py [expr {$ny > 1 ? ($uy2 - [lindex $unit 3]) / ($ny - 1) : 0}]
                set boxes {}
                for {set j 0} {$j < $ny} {incr j} {
                    for {set i 0} {$i < $nx} {incr i} {
                        lappend boxes [shifted $unit [expr {$i * $px + $dx}] [expr {$j * $py + $dy}]]
                    }
                }
                dict set result $key $boxes
            }
        }
    }

    select cell $name
    move to $x $y
    select clear
    return $result
}
