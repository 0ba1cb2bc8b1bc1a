package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval loops_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench [file join $root benches loops.sp]
    variable stand_in [file join $root tests cases loop_known.sp]
    variable dir [file join [expr {[info exists ::env(TMPDIR)]
            ? $::env(TMPDIR) : "/tmp"}] habrix-loops-test-[pid]-[clock clicks]]
    variable pi [expr {acos(-1)}]
    file mkdir $dir

    # the sign-off start-up lines that bear on these runs
    set chan [open [file join $dir .spiceinit] w]
    puts $chan "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $chan
}

# known_loop parameters
namespace eval loops_test {
    variable one_pole {sign 1 gm 20e-6 c 6e-12 ro 50e6 r 12.5e3 cg 4e-12 gf 1e-3 rf 1e3 cf 0.5e-12}
    variable two_pole {sign 1 gm 10e-6 c 16e-12 ro 100e6 r 7.5e3 cg 1e-12 gf 1e-3 rf 1e3 cf 1.59e-9}
    variable three_pole {sign 1 gm 300e-6 c 16e-12 ro 100e6 r 7.5e3 cg 20e-12 gf 1e-3 rf 10e3 cf 1.59e-9}
    variable no_gain {sign 1 gm 1e-9 c 6e-12 ro 50e6 r 12.5e3 cg 4e-12 gf 1e-3 rf 1e3 cf 0.5e-12}
}

proc loops_test::reversed {loop} {
    dict set loop sign [expr {-[dict get $loop sign]}]
    return $loop
}

# closed-form answers

# magnitude and phase in degrees of t(s) at f, sign left out
proc loops_test::loop_gain {loop f} {
    variable pi
    dict with loop {}
    set w [expr {2 * $pi * $f}]
    set re [expr {1 / $ro - $w * $w * $c * $r * $cg}]
    set im [expr {$w * ($c + $cg + $r * $cg / $ro)}]
    set magnitude [expr {$gm * $gf * $rf / (hypot($re, $im) * hypot(1, $w * $rf * $cf))}]
    set phase [expr {-(atan2($im, $re) + atan($w * $rf * $cf)) * 180 / $pi}]
    return [list $magnitude $phase]
}

# crossover in kHz and phase margin in degrees
# the margin of a reversed loop is taken 180 degrees lower, because the
# bench refers its phase below 0
proc loops_test::margin {loop} {
    if {[lindex [loop_gain $loop 1.0] 0] <= 1} {
        return {}
    }

    # bisection on log f
    set low 0.0
    set high 10.0
    for {set k 0} {$k < 100} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [loop_gain $loop [expr {10 ** $middle}]] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set f [expr {10 ** $low}]
    set pm [expr {180 + [lindex [loop_gain $loop $f] 1]}]
    if {[dict get $loop sign] < 0} {
        set pm [expr {$pm - 180}]
    }
    return [list [expr {$f / 1e3}] $pm]
}

# tia_l, tia_c and tia_r for f0 and q
proc loops_test::tia {f0 q} {
    variable pi
    set c 1e-12
    set l [expr {1 / ((2 * $pi * $f0) ** 2 * $c)}]
    return [list tia_l $l tia_c $c tia_r [expr {sqrt($l / $c) / $q}]]
}

# tia peaking in dB above 10 MHz
proc loops_test::peaking {f0 q} {
    variable pi
    if {$q <= sqrt(0.5)} {
        return 0.0
    }
    set fpeak [expr {$f0 * sqrt(1 - 1 / (2 * $q * $q))}]
    if {$fpeak <= 10e6} {
        return 0.0
    }
    set x [expr {10e6 / $f0}]
    set at10 [expr {1 / hypot(1 - $x * $x, $x / $q)}]
    set top [expr {$q / sqrt(1 - 1 / (4 * $q * $q))}]
    return [expr {20 * log10($top / $at10)}]
}

# bench on the stand-ins

# the bench with its includes replaced by the stand-ins
proc loops_test::deck {name parameters} {
    variable bench
    variable stand_in
    variable dir
    set chan [open $bench r]
    set lines [split [read $chan] \n]
    close $chan
    set includes {}
    set text [lindex $lines 0]\n
    foreach {key value} $parameters {
        append text ".param $key=$value\n"
    }
    append text ".include $stand_in\n"
    foreach line [lrange $lines 1 end] {
        if {[string match -nocase ".include*" $line]} {
            lappend includes [lindex $line 1]
        } else {
            append text $line\n
        }
    }
    set expected {benches/photodiode.sp benches/fixture.sp}
    if {$includes ne $expected} {
        return -code error "benches/loops.sp includes $includes, not $expected"
    }
    set path [file join $dir $name.sp]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# printed figures, and error lines under errors
proc loops_test::run {name return offset f0 q} {
    variable dir
    set parameters {}
    foreach {prefix loop} [list ret $return off $offset] {
        foreach {key value} $loop {
            lappend parameters ${prefix}_$key $value
        }
    }
    lappend parameters {*}[tia $f0 $q]
    set path [deck $name $parameters]
    set output [exec env SPICE_USERINIT_DIR=$dir ngspice -b $path 2>@1]
    set figures [dict create errors {}]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> key value]} {
            dict set figures $key $value
        } elseif {[regexp -nocase {error} $line]} {
            dict lappend figures errors [string trim $line]
        }
    }
    return $figures
}

# one line per figure that is missing or out of tolerance
proc loops_test::compare {figures expected} {
    set problems {}
    foreach {key value tolerance} $expected {
        if {![dict exists $figures $key]} {
            lappend problems "$key not printed"
        } elseif {![string is double -strict [dict get $figures $key]]
                || abs([dict get $figures $key] - $value) > $tolerance} {
            lappend problems "$key = [dict get $figures $key], expected $value +- $tolerance"
        }
    }
    return [join $problems \n]
}

# margin within 0.01 degree, crossover within 0.01 percent
proc loops_test::expect {name loop} {
    lassign [margin $loop] fc pm
    return [list pm_${name}_deg $pm 0.01 fc_${name}_khz $fc [expr {1e-4 * $fc}]]
}

# known answers

namespace eval loops_test {
    variable healthy [run healthy $one_pole $two_pole 300e6 1.0]
}

test loops-1.1 {the bench prints its five figures and no error} -body {
    list [lsort [dict keys [dict remove $loops_test::healthy errors]]] \
            [dict get $loops_test::healthy errors]
} -result {{fc_offset_khz fc_return_khz pm_offset_deg pm_return_deg tia_peak_db} {}}

test loops-1.2 {one-pole return loop, margin near 87 degrees} -body {
    loops_test::compare $loops_test::healthy [loops_test::expect return $loops_test::one_pole]
} -result {}

test loops-1.3 {two-pole offset loop, margin near 53 degrees} -body {
    loops_test::compare $loops_test::healthy [loops_test::expect offset $loops_test::two_pole]
} -result {}

test loops-1.4 {closed-form margins of both loops} -body {
    list [format %.2f [lindex [loops_test::margin $loops_test::one_pole] 1]] \
            [format %.2f [lindex [loops_test::margin $loops_test::two_pole] 1]]
} -result {86.57 53.06}

test loops-1.5 {tia peaking at q = 1, within 0.002 dB} -body {
    loops_test::compare $loops_test::healthy \
            [list tia_peak_db [loops_test::peaking 300e6 1.0] 0.002]
} -result {}

test loops-1.6 {closed-form peaking at q = 1} -body {
    format %.3f [loops_test::peaking 300e6 1.0]
} -result 1.245

# probes, signs and unwrapping

namespace eval loops_test {
    variable swapped [run swapped $two_pole [reversed $one_pole] 300e6 0.5]
}

test loops-2.1 {swapped loops, return probe} -body {
    loops_test::compare $loops_test::swapped \
            [loops_test::expect return $loops_test::two_pole]
} -result {}

test loops-2.2 {reversed loop, margin 180 degrees lower} -body {
    loops_test::compare $loops_test::swapped \
            [loops_test::expect offset [loops_test::reversed $loops_test::one_pole]]
} -result {}

test loops-2.3 {reversed loop, negative margin} -body {
    expr {[dict get $loops_test::swapped pm_offset_deg] < 0}
} -result 1

test loops-2.4 {no tia peaking at q = 0.5} -body {
    expr {abs([dict get $loops_test::swapped tia_peak_db]) < 1e-9}
} -result 1

namespace eval loops_test {
    variable unstable [run unstable [reversed $one_pole] $three_pole 300e6 1.0]
}

test loops-2.5 {three-pole loop unwrapped to -7 degrees} -body {
    list [format %.1f [lindex [loops_test::margin $loops_test::three_pole] 1]] \
            [loops_test::compare $loops_test::unstable \
            [loops_test::expect offset $loops_test::three_pole]]
} -result {-7.0 {}}

test loops-2.6 {reversed loop at the return probe} -body {
    loops_test::compare $loops_test::unstable \
            [loops_test::expect return [loops_test::reversed $loops_test::one_pole]]
} -result {}

# no crossing

namespace eval loops_test {
    variable flat [run flat $no_gain $one_pole 300e6 1.0]
}

test loops-3.1 {no crossover, no return figures and one error} -body {
    list [dict exists $loops_test::flat pm_return_deg] \
            [dict exists $loops_test::flat fc_return_khz] \
            [llength [dict get $loops_test::flat errors]]
} -result {0 0 1}

test loops-3.2 {offset loop still measured} -body {
    loops_test::compare $loops_test::flat [loops_test::expect offset $loops_test::one_pole]
} -result {}

file delete -force $loops_test::dir
cleanupTests
