source [file join [file dirname [file normalize [info script]]] prbs.tcl]

namespace eval inputcaps {
    variable usage "usage: tclsh scripts/inputcaps.tcl NETLIST"
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# capacitors of the rx_core subcircuit, as node, node and farads
proc inputcaps::read_netlist {path} {
    variable number
    if {[catch {open $path r} chan]} {
        prbs::fail "cannot read '$path': [lindex $::errorCode end]" DATA
    }
    set text [read $chan]
    close $chan

    # continuation lines joined, each kept with the number of its first line
    set lines {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $line_number $line]
        }
    }

    set inside 0
    set found 0
    set capacitors {}
    foreach entry $lines {
        lassign $entry line_number line
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq "rx_core"}]
            incr found $inside
        } elseif {$first eq ".ends"} {
            if {$inside} {
                return $capacitors
            }
        } elseif {$inside && [string index $first 0] eq "c"} {
            lassign $fields name node1 node2 value
            if {[llength $fields] != 4 || ![regexp $number $value]} {
                prbs::fail "$path:$line_number: expected a capacitor with two nodes and a value in F,\
                        found '[string trim $line]'" DATA
            }
            lappend capacitors $node1 $node2 [expr {double($value)}]
        }
    }
    if {$found} {
        prbs::fail "$path ends inside the rx_core subcircuit" DATA
    }
    prbs::fail "$path holds no rx_core subcircuit" DATA
}

# Pieces of a net that an rc extraction splits off (NET__1) are counted
# with the net. A capacitor between two pieces of one net loads nothing.
proc inputcaps::report {capacitors} {
    foreach {node1 node2 farads} $capacitors {
        regsub {__.*} $node1 {} net1
        regsub {__.*} $node2 {} net2
        if {$net1 eq $net2} {
            continue
        }
        foreach key [list $net1 $net2 [lsort [list $net1 $net2]]] {
            if {![info exists sum($key)]} {
                set sum($key) 0.0
            }
            set sum($key) [expr {$sum($key) + $farads}]
        }
    }

    foreach net {iin din} {
        if {![info exists sum($net)] || $sum($net) <= 0} {
            prbs::fail "no capacitance on $net" DATA
        }
        set load($net) [expr {1e15 * $sum($net)}]
    }
    foreach {net output} {iin vt din vd} {
        set pair [lsort [list $net $output]]
        if {![info exists sum($pair)] || $sum($pair) <= 0} {
            prbs::fail "no capacitance between $net and $output" DATA
        }
        set load($net,$output) [expr {1e15 * $sum($pair)}]
    }

    set figures [list \
        iin_ff $load(iin) \
        din_ff $load(din) \
        input_mismatch_pct [mismatch $load(iin) $load(din)] \
        iin_vt_ff $load(iin,vt) \
        din_vd_ff $load(din,vd) \
        coupling_mismatch_pct [mismatch $load(iin,vt) $load(din,vd)]]
    set text {}
    foreach {name value} $figures {
        lappend text [format "%s = %.4g" $name $value]
    }
    return [join $text \n]
}

# difference over the mean, in percent
proc inputcaps::mismatch {first second} {
    return [expr {200.0 * abs($first - $second) / ($first + $second)}]
}

proc inputcaps::main {arguments} {
    variable usage
    if {[catch {
        if {[llength $arguments] != 1} {
            prbs::fail "expected the extracted netlist"
        }
        set text [report [read_netlist [lindex $arguments 0]]]
    } message failure]} {
        return [prbs::complain inputcaps.tcl $message $failure $usage]
    }
    puts $text
    return 0
}

# run only as a script, so the tests can source the procs
if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [inputcaps::main $::argv]
}
