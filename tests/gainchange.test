package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval gainchange_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable dir [file join [expr {[info exists ::env(TMPDIR)]
            ? $::env(TMPDIR) : "/tmp"}] habrix-gainchange-test-[pid]-[clock clicks]]
    file mkdir $dir
}
source [file join $gainchange_test::root scripts gainchange.tcl]

# record of out given as corners (time in us, out in mV), sampled every 10 ns,
# with outp and outn about 0.5 V and nbias at 0.7 V less a dip
proc gainchange_test::wave {name corners {dip {}}} {
    variable dir
    set path [file join $dir $name]
    set chan [open $path w]
    set end [lindex $corners end-1]
    for {set k 0} {$k <= round($end * 100)} {incr k} {
        set t [expr {$k / 100.0}]
        set out [expr {1e-3 * [level $corners $t]}]
        set nbias 0.7
        if {$dip ne "" && abs($t - [lindex $dip 0]) < 1e-9} {
            set nbias [expr {0.7 - 1e-3 * [lindex $dip 1]}]
        }
        puts $chan [format "%.9e %.9e %.9e %.9e %.9e" [expr {1e-6 * $t}] $out \
                [expr {0.5 + $out / 2}] [expr {0.5 - $out / 2}] $nbias]
    }
    close $chan
    return $path
}

# piecewise linear, a repeated time is a step
proc gainchange_test::level {corners t} {
    set value [lindex $corners 1]
    foreach {t0 v0} $corners {t1 v1} [lrange $corners 2 end] {
        if {$t1 eq ""} {
            break
        }
        if {$t >= $t0 && $t < $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set value $v1
    }
    return $value
}

proc gainchange_test::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name [format %.4g $value]
        }
    }
    return $figures
}

proc gainchange_test::failure {script} {
    variable dir
    variable cases
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return [string map [list $dir/ "" $cases/ ""] $message]
}

# a rise that decays to its settled value, then a larger fall
set gainchange_test::smaller_first [gainchange_test::wave smaller_first.dat {
    0 0  1 0  1 12  2 2  4 2  4 -18  5 -1  7 -1
} {1.2 6}]

# the same changes in the other order
set gainchange_test::larger_first [gainchange_test::wave larger_first.dat {
    0 0  1 0  1 -18  2 -1  4 -1  4 12  5 2  7 2
}]

test gainchange-1.1 {excursion, recovery, window and nbias of a known record} -body {
    set rows [gainchange::read_wave $gainchange_test::smaller_first]
    gainchange_test::figures [gainchange::report $rows {1e-6 4e-6}]
} -result [dict create change1_excursion_mv 10 change1_recovery_us 0.5 \
        change2_excursion_mv -17 change2_recovery_us 0.7059 \
        excursion_mv -17 recovery_us 0.7059 out_low_v 0.491 out_high_v 0.509 nbias_mv 6]

test gainchange-1.2 {the worst excursion keeps its sign when it comes first} -body {
    set figures [gainchange_test::figures [gainchange::report \
            [gainchange::read_wave $gainchange_test::larger_first] {1e-6 4e-6}]]
    list [dict get $figures excursion_mv] [dict get $figures recovery_us] \
            [dict get $figures change2_excursion_mv]
} -result {-17 0.7059 10}

test gainchange-1.3 {a record that stays inside the band recovers at once} -body {
    set path [gainchange_test::wave small.dat {0 0  1 0  1 3  2 0  4 0}]
    set figures [gainchange_test::figures [gainchange::report [gainchange::read_wave $path] {1e-6}]]
    list [dict get $figures excursion_mv] [dict get $figures recovery_us]
} -result {3 0}

test gainchange-1.4 {data mode gives the window and nbias alone} -body {
    dict keys [gainchange_test::figures [gainchange::report \
            [gainchange::read_wave $gainchange_test::smaller_first] {}]]
} -result {out_low_v out_high_v nbias_mv}

# failures

test gainchange-2.1 {a hold that has not settled fails} -body {
    set path [gainchange_test::wave moving.dat {0 0  1 0  1 12  4 2}]
    gainchange_test::failure {gainchange::report [gainchange::read_wave $path] {1e-6}}
} -result {the output still moves by 3.3 mV over the last 1 us before 4 us}

test gainchange-2.2 {a missing record fails} -body {
    gainchange_test::failure {gainchange::read_wave [file join $gainchange_test::dir none.dat]}
} -match glob -result {cannot read 'none.dat': *}

test gainchange-2.3 {a garbled value fails with its line} -body {
    gainchange_test::failure {gainchange::read_wave [file join $gainchange_test::cases gain_change_garbled.dat]}
} -result {gain_change_garbled.dat:3: '4.1e-O3' is not a number}

test gainchange-2.4 {a short row fails with its line} -body {
    gainchange_test::failure {gainchange::read_wave [file join $gainchange_test::cases gain_change_short.dat]}
} -result {gain_change_short.dat:2: expected time, out, outp, outn and nbias, found 4 field(s)}

test gainchange-2.5 {a change before the record fails as usage} -body {
    list [gainchange::main [list dc $gainchange_test::smaller_first 7e-6 0]]
} -result 1 -errorOutput {gainchange.tcl: the first change comes before the record starts
usage: tclsh scripts/gainchange.tcl dc FILE END CHANGE... | data FILE END
}

test gainchange-2.6 {dc mode without change times fails as usage} -body {
    gainchange::main [list dc $gainchange_test::smaller_first 7e-6]
} -result 1 -errorOutput {gainchange.tcl: expected dc with a record, its end and its change times, or data with a record and its end
usage: tclsh scripts/gainchange.tcl dc FILE END CHANGE... | data FILE END
}

test gainchange-2.7 {a record cut short fails in both modes} -body {
    list [gainchange::main [list dc $gainchange_test::smaller_first 8e-6 1e-6 4e-6]] \
            [gainchange::main [list data $gainchange_test::smaller_first 8e-6]]
} -result {1 1} -errorOutput {gainchange.tcl: the record ends at 7 us, before its end at 8 us
gainchange.tcl: the record ends at 7 us, before its end at 8 us
}

test gainchange-2.8 {a whole record passes the end check} -body {
    gainchange::main [list data $gainchange_test::smaller_first 7e-6]
} -result 0 -output {out_low_v = 0.491
out_high_v = 0.509
nbias_mv = 6
}

file delete -force $gainchange_test::dir
cleanupTests
