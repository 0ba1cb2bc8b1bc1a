source [file join [file dirname [file normalize [info script]]] prbs.tcl]

namespace eval gainchange {
    variable usage "usage: tclsh scripts/gainchange.tcl dc FILE END CHANGE... | data FILE END"
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # the output stays within this of its settled value once recovered, in V
    variable band 5e-3

    # each hold ends with this long a still output, which gives its settled value
    variable still 1e-6
    variable drift 1e-3
}

# wrdata record of time, outp - outn, outp, outn and nbias
proc gainchange::read_wave {path} {
    variable number
    if {[catch {open $path r} chan]} {
        prbs::fail "cannot read '$path': [lindex $::errorCode end]" DATA
    }
    set rows {}
    set line_number 0
    foreach line [split [read $chan] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 5} {
            close $chan
            prbs::fail "$path:$line_number: expected time, out, outp, outn and nbias,\
                    found [llength $fields] field(s)" DATA
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                close $chan
                prbs::fail "$path:$line_number: '$field' is not a number" DATA
            }
        }
        if {[llength $rows] > 0 && [lindex $fields 0] <= [lindex $rows end 0]} {
            close $chan
            prbs::fail "$path:$line_number: time does not increase" DATA
        }
        lappend rows $fields
    }
    close $chan
    if {[llength $rows] < 2} {
        prbs::fail "$path holds no record" DATA
    }
    return $rows
}

# time-weighted mean of out from start to stop, and its spread there
proc gainchange::settled {rows start stop} {
    set area 0.0
    set low Inf
    set high -Inf
    set first {}
    set previous {}
    foreach row $rows {
        lassign $row t out
        if {$t < $start || $t >= $stop} {
            continue
        }
        set low [expr {min($low, $out)}]
        set high [expr {max($high, $out)}]
        if {$previous eq ""} {
            set first $t
        } else {
            lassign $previous t0 out0
            set area [expr {$area + 0.5 * ($out + $out0) * ($t - $t0)}]
        }
        set previous $row
    }
    if {$first eq "" || [lindex $previous 0] == $first} {
        prbs::fail "no record from [format %.4g [expr {1e6 * $start}]] us to\
                [format %.4g [expr {1e6 * $stop}]] us" DATA
    }
    return [list [expr {$area / ([lindex $previous 0] - $first)}] [expr {$high - $low}]]
}

# excursion from the settled value after one change, and the time until out stays within the band
proc gainchange::after_change {rows start stop rest} {
    variable band
    set excursion 0.0
    set outside $start
    set previous {}
    foreach row $rows {
        lassign $row t out
        if {$t < $start || $t >= $stop} {
            continue
        }
        set move [expr {$out - $rest}]
        if {abs($move) > abs($excursion)} {
            set excursion $move
        }
        if {abs($move) > $band} {
            set outside $t
        } elseif {$previous ne "" && abs([lindex $previous 1] - $rest) > $band} {
            # back into the band between two points
            lassign $previous t0 out0
            set move0 [expr {abs($out0 - $rest)}]
            set outside [expr {$t0 + ($t - $t0) * ($move0 - $band) / ($move0 - abs($move))}]
        }
        set previous $row
    }
    return [list $excursion [expr {$outside - $start}]]
}

# lowest and highest buffer output, and the largest move of nbias from its first value
proc gainchange::window {rows} {
    set low Inf
    set high -Inf
    set rest [lindex $rows 0 4]
    set move 0.0
    foreach row $rows {
        lassign $row t out outp outn nbias
        set low [expr {min($low, $outp, $outn)}]
        set high [expr {max($high, $outp, $outn)}]
        if {abs($nbias - $rest) > abs($move)} {
            set move [expr {$nbias - $rest}]
        }
    }
    return [list $low $high $move]
}

proc gainchange::changes {rows times} {
    variable still
    variable drift
    set end [lindex $rows end 0]
    set figures {}
    set stops [concat [lrange $times 1 end] $end]
    foreach start $times stop $stops {
        if {$stop - $start <= $still} {
            prbs::fail "the hold from [format %.4g [expr {1e6 * $start}]] us to\
                    [format %.4g [expr {1e6 * $stop}]] us is no longer than its settled part" USAGE
        }
        lassign [settled $rows [expr {$stop - $still}] $stop] rest spread
        if {$spread > $drift} {
            prbs::fail "the output still moves by [format %.3g [expr {1e3 * $spread}]] mV\
                    over the last 1 us before [format %.4g [expr {1e6 * $stop}]] us" DATA
        }
        lappend figures [after_change $rows $start $stop $rest]
    }
    return $figures
}

proc gainchange::report {rows times} {
    set lines {}
    set worst_excursion 0.0
    set worst_recovery 0.0
    if {[llength $times] > 0} {
        set k 0
        foreach figure [changes $rows $times] {
            incr k
            lassign $figure excursion recovery
            lappend lines [format "change%d_excursion_mv = %.4g" $k [expr {1e3 * $excursion}]]
            lappend lines [format "change%d_recovery_us = %.4g" $k [expr {1e6 * $recovery}]]
            if {abs($excursion) > abs($worst_excursion)} {
                set worst_excursion $excursion
            }
            set worst_recovery [expr {max($worst_recovery, $recovery)}]
        }
        lappend lines [format "excursion_mv = %.4g" [expr {1e3 * $worst_excursion}]]
        lappend lines [format "recovery_us = %.4g" [expr {1e6 * $worst_recovery}]]
    }
    lassign [window $rows] low high move
    lappend lines [format "out_low_v = %.4g" $low]
    lappend lines [format "out_high_v = %.4g" $high]
    lappend lines [format "nbias_mv = %.4g" [expr {1e3 * abs($move)}]]
    return [join $lines \n]
}

proc gainchange::main {arguments} {
    variable usage
    if {[catch {
        lassign $arguments mode path end
        set times [lrange $arguments 3 end]
        if {$mode ni {dc data} || $path eq "" || $end eq ""
                || ($mode eq "dc") != ([llength $times] > 0)} {
            prbs::fail "expected dc with a record, its end and its change times, or data with a record and its end"
        }
        foreach time [concat $end $times] {
            if {![string is double -strict $time] || $time < 0} {
                prbs::fail "time '$time' is not a time in s"
            }
        }
        if {[lsort -real $times] ne $times || ([llength $times] > 0 && [lindex $times end] >= $end)} {
            prbs::fail "change times must rise and come before the end"
        }
        set rows [read_wave $path]

        # a run cut short leaves a record that ends early, which must not pass as a settled one
        if {[lindex $rows end 0] < $end * (1 - 1e-6)} {
            prbs::fail "the record ends at [format %.4g [expr {1e6 * [lindex $rows end 0]}]] us,\
                    before its end at [format %.4g [expr {1e6 * $end}]] us" DATA
        }
        if {[llength $times] > 0 && [lindex $times 0] <= [lindex $rows 0 0]} {
            prbs::fail "the first change comes before the record starts" USAGE
        }
        set text [report $rows $times]
    } message failure]} {
        return [prbs::complain gainchange.tcl $message $failure $usage]
    }
    puts $text
    return 0
}

# run only as a script, so the tests can source the procs
if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [gainchange::main $::argv]
}
