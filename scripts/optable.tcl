source [file join [file dirname [file normalize [info script]]] prbs.tcl]

namespace eval optable {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff habrix.limits.toml]

    # figure, label and the aim that the design holds it to, in table order
    variable rest {
        vt_mv        "TIA output vt (mV)"        %.0f
        vd_mv        "dummy output vd (mV)"      %.0f
        int1_out_mv  "integrator 1 output (mV)"  %.0f
        int2_out_mv  "integrator 2 output (mV)"  %.0f
        out_mv       "buffer output (mV)"        %.0f
        idd_ma       "supply current (mA)"       %.2f
        vga1_switch_mv  "vga1 steering switch (mV)"  %.1f
        vga2_switch_mv  "vga2 steering switch (mV)"  %.1f
    }
    variable currents {
        i_tia_ua     "TIA"           %.0f
        i_dummy_ua   "dummy TIA"     %.0f
        i_vga1_ua    "vga1 tails"    %.0f
        i_vga2_ua    "vga2 tails"    %.0f
        i_buffer_ua  "buffer tails"  %.0f
        i_return_ua  "return loop"   %.1f
        i_offset_ua  "offset loop"   %.1f
    }
    variable margins {
        int1_window_mv      "integrator 1 window"           150
        int2_window_mv      "integrator 2 window"           150
        return_tail_mv      "return OTA tail xmpt"          50
        return_pair_mv      "return OTA pair xm1, xm2"      50
        offset_tail_mv      "offset OTA tail xmt"           50
        offset_pair_mv      "offset OTA pair xm1, xm2"      50
        vga1_tail_mv        "vga1 tails"                    50
        vga1_pair_mv        "vga1 pair"                     50
        vga2_tail_mv        "vga2 tails"                    50
        vga2_pair_mv        "vga2 pair"                     50
        vga1_steered_mv     "vga1 steered tails"            50
        vga2_steered_mv     "vga2 steered tails"            50
        steering_tail_mv    "steering tails xmt1, xmt2"     50
        steering_pair_mv    "steering pair xms1, xms2"      50
        buffer_tail_mv      "buffer tails"                  50
        buffer_follower_mv  "buffer followers"              50
        vga1_bleeder_mv     "vga1 steered tails, code 0"    50
        vga2_bleeder_mv     "vga2 steered tails, code 0"    50
        vga2_bleeder_code2_mv  "vga2 steered tails, code 2"  50
    }
    variable swing {
        vt_low_mv   "lowest vt (mV)"   %.0f
        vt_high_mv  "highest vt (mV)"  %.0f
        out_low_mv  "lowest buffer output (mV)"  %.0f
        out_high_mv  "highest buffer output (mV)"  %.0f
    }

    variable usage "usage: tclsh scripts/optable.tcl ?-logs DIR? ?-out FILE?"
}

proc optable::fail {message {kind DATA}} {
    return -code error -errorcode [list HABRIX $kind] $message
}

proc optable::slurp {path} {
    if {[catch {open $path r} chan]} {
        fail "cannot read '$path': [lindex $::errorCode end]"
    }
    set text [read $chan]
    close $chan
    return $text
}

proc optable::corners {path} {
    set corners {}
    set section ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*\[\[?([^\]]+)\]\]?\s*$} $line -> section]} {
            continue
        }
        if {$section eq "corner"
                && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend corners $name
        }
    }
    if {[llength $corners] == 0} {
        fail "no corners found in '$path'"
    }
    return $corners
}

proc optable::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc optable::figures {} {
    variable rest
    variable currents
    variable margins
    variable swing
    set names {}
    foreach {name label format} [concat $rest $currents $swing] {
        lappend names $name
    }
    foreach {name label aim} $margins {
        lappend names $name
    }
    return $names
}

proc optable::read_log {path} {
    if {![file isfile $path]} {
        fail "log '$path' is missing"
    }
    set lines [split [slurp $path] \n]

    # refuse a transient op, which is the end of a short transient and not a
    # dc solution
    set index [lsearch -glob $lines {*Transient op*}]
    if {$index >= 0} {
        fail "$path:[expr {$index + 1}]: the operating point failed and\
                ngspice fell back on a transient op, so its figures are not\
                valid"
    }

    set found {}
    foreach line $lines {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    set result {}
    foreach name [figures] {
        if {![dict exists $found $name]} {
            fail "$path: figure $name is missing"
        }
        set values [dict get $found $name]
        if {[llength $values] > 1} {
            fail "$path: figure $name is printed [llength $values] times"
        }
        set value [lindex $values 0]
        if {![number $value]} {
            fail "$path: figure $name is not a number: '$value'"
        }
        dict set result $name $value
    }
    return $result
}

# lowest value and its corner
proc optable::worst {values corners} {
    if {[llength $values] == 0 || [llength $values] != [llength $corners]} {
        fail "[llength $values] values for [llength $corners] corners"
    }
    set best [lindex $values 0]
    set where [lindex $corners 0]
    foreach value [lrange $values 1 end] corner [lrange $corners 1 end] {
        if {$value < $best} {
            set best $value
            set where $corner
        }
    }
    return [list $best $where]
}

proc optable::table {header rows} {
    set widths {}
    foreach title $header {
        lappend widths [string length $title]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $column]} {
                lset widths $column [string length $cell]
            }
            incr column
        }
    }

    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set lines [list $rule [line $header $widths] $rule]
    foreach row $rows {
        lappend lines [line $row $widths]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc optable::line {cells widths} {
    set text {}
    foreach cell $cells width $widths {
        lappend text [format %-*s $width $cell]
    }
    return [string trimright [join $text "  "]]
}

# one row a figure, one column a corner
proc optable::plain {spec logs corners} {
    set rows {}
    foreach {name label format} $spec {
        set row [list $label]
        foreach corner $corners {
            lappend row [format $format [dict get $logs $corner $name]]
        }
        lappend rows $row
    }
    return $rows
}

# margins with their lowest corner, and a mark where a margin misses its aim
proc optable::margin_rows {logs corners} {
    variable margins
    set rows {}
    foreach {name label aim} $margins {
        set values {}
        set row [list $label $aim]
        foreach corner $corners {
            set value [dict get $logs $corner $name]
            lappend values $value
            lappend row [format %.0f $value]
        }
        lassign [worst $values $corners] lowest where
        lappend row "[format %.0f $lowest] ($where)"
        if {$lowest < $aim} {
            lset row end "[lindex $row end] short"
        }
        lappend rows $row
    }
    return $rows
}

proc optable::document {logs corners} {
    variable rest
    variable currents
    variable swing
    set text {Operating point
===============

This page is generated by scripts/optable.tcl from the logs of ``make op``.
The figures are from the schematic of rx_core and buffer, simulated by
benches/op.sp at every sign-off corner with gain code 3. The rest point and
the block currents are the operating point at 20 uA of photocurrent. The
margins are read over one PRBS7 period (4 to 36 uA at 400 Mb/s, 50 ps edges)
that starts from that point, and each is the lowest value the transient
reaches. At the low setting of a stage its steered tails sink the bleeders,
so their margins there come from two more PRBS7 periods, at code 0 (both
stages low) and at code 2 (vga2 low). A steering switch figure is the larger
drain-source voltage of the two switches that steer the tails into the
sources at code 3, at rest.

Rest point
----------

}
    append text [table [list Figure {*}$corners] \
            [plain $rest $logs $corners]] \n
    append text {
Block currents
--------------

Currents in uA drawn from vdd by each block at rest. The bias reference adds
its 20 uA.

}
    append text [table [list Block {*}$corners] \
            [plain $currents $logs $corners]] \n
    append text {
Margins under PRBS7
-------------------

A device margin is its drain-source voltage less its vdsat, at its lowest
over the transient, and the lower of the two devices of a pair. An
integrator window margin is the distance of the integrator output from the
nearer end of the range in which both devices on that node stay saturated
(for integrator 1 from the mirror source plus vdsat up to the input-device
source less vdsat, for integrator 2 from the input-device source plus vdsat
up to the mirror source less vdsat). Margins are in mV, with the aim the
design holds each to. A lowest figure below its aim is marked short.

}
    append text [table [list Margin Aim {*}$corners Lowest] \
            [margin_rows $logs $corners]] \n
    append text {
The TIA output and the buffer outputs move over these ranges during the run,
each buffer output about the rest level above:

}
    append text [table [list Figure {*}$corners] \
            [plain $swing $logs $corners]] \n
    return $text
}

# one log per corner, named after it
proc optable::build {directory} {
    variable limits
    set corners [corners $limits]
    set logs {}
    foreach corner $corners {
        dict set logs $corner [read_log [file join $directory $corner.log]]
    }
    return [document $logs $corners]
}

proc optable::main {arguments} {
    variable root
    variable usage
    set settings [dict create \
            logs [file join $root build op] \
            out [file join $root doc operating_point.rst]]
    if {[catch {
        if {[llength $arguments] % 2} {
            fail "options come in pairs" USAGE
        }
        foreach {option value} $arguments {
            set key [string range $option 1 end]
            if {[string index $option 0] ne "-" || ![dict exists $settings $key]} {
                fail "unknown option '$option'" USAGE
            }
            dict set settings $key $value
        }
        set text [build [dict get $settings logs]]
        set chan [open [dict get $settings out] w]
        puts -nonewline $chan $text
        close $chan
    } message failure]} {
        return [prbs::complain optable.tcl $message $failure $usage]
    }
    return 0
}

# run only as a script, so op.tcl and the tests can source the procs
if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [optable::main $::argv]
}
