package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval model_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable dir [file join [expr {[info exists ::env(TMPDIR)]
            ? $::env(TMPDIR) : "/tmp"}] habrix-model-test-[pid]-[clock clicks]]
    file mkdir $dir
}
source [file join $model_test::root scripts model.tcl]

proc model_test::close_to {expected actual tolerance} {
    return [expr {abs($actual - $expected) <= $tolerance}]
}

# a tanh stage with its own top and bottom, sampled like a dc sweep
proc model_test::stage {gain zero top bottom from to step} {
    set curve {}
    for {set x $from} {$x <= $to + 1e-12} {set x [expr {$x + $step}]} {
        set u [expr {$gain * ($x - $zero)}]
        set limit [expr {$u >= 0 ? $top : $bottom}]
        lappend curve [list $x [expr {$limit * tanh($u / $limit)}]]
    }
    return $curve
}

# figures

test model-figures-1 {named figures of a log, beside meas lines of other names} -body {
    set figures [model::figures [file join $model_test::cases model_known.log] {rest_vt zt_db tia_pole_hz}]
    list [dict get $figures rest_vt] [dict get $figures zt_db] [dict get $figures tia_pole_hz]
} -result {1.05944 82.3314 5.986E+08}

test model-figures-2 {a figure that the log does not give fails} -body {
    model::figures [file join $model_test::cases model_known.log] {zt_db c1_farad}
} -returnCodes error -result {model_known.log gives no c1_farad}

test model-figures-3 {a garbled number fails} -body {
    model::figures [file join $model_test::cases model_garbled.log] {zt_db}
} -returnCodes error -match glob -result {model_garbled.log: zt_db is not a number*}

test model-figures-4 {one figure printed twice with two values fails} -body {
    model::figures [file join $model_test::cases model_twice.log] {zt_db}
} -returnCodes error -result {model_twice.log: zt_db is printed twice with different values}

test model-figures-5 {a missing log fails} -body {
    model::figures [file join $model_test::cases no_such.log] {zt_db}
} -returnCodes error -match glob -result {no log *no_such.log}

# curves

test model-curve-1 {a garbled row fails} -body {
    model::curve [file join $model_test::cases model_curve_garbled.dat]
} -returnCodes error -result {model_curve_garbled.dat line 2 is not numeric:  -3.950000e-01  nan}

test model-curve-2 {a record of two points fails} -setup {
    set path [file join $model_test::dir short.dat]
    set channel [open $path w]
    puts $channel "0 1\n1 2"
    close $channel
} -body {
    model::curve $path
} -returnCodes error -result {short.dat holds fewer than three points}

test model-sweep-1 {points of one sweep among others} -body {
    model::sweep [file join $model_test::cases model_sweep.log] return_ota
} -result {{-0.4 -2.1e-06} {0.0 1.5e-08} {0.4 2.2e-06}}

test model-sweep-2 {a garbled point fails} -body {
    model::sweep [file join $model_test::cases model_sweep.log] sink0.25
} -returnCodes error -result {model_sweep.log: garbled point of sink0.25: point sink0.25 0.9 -nan}

test model-sweep-3 {a sweep with too few points fails} -body {
    model::sweep [file join $model_test::cases model_sweep.log] return_window0.25
} -returnCodes error -result {model_sweep.log gives fewer than three points of return_window0.25}

test model-points-1 {evenly spaced sweep values} -body {
    model::points 0 1.8 4
} -result {0.0000 0.6000 1.2000 1.8000}

test model-remap-1 {a sweep of the negative side turns and sorts the axis} -body {
    model::remap {{-0.1 1} {0 2} {0.1 3}} 0.5 -1
} -result {{0.4 3} {0.5 2} {0.6 1}}

test model-crossing-1 {zero of a straight line} -body {
    format %.6f [model::crossing {{0 -2} {1 -1} {2 0.5} {3 2}} 0.0]
} -result 1.666667

test model-crossing-2 {a curve that never crosses fails} -body {
    model::crossing {{0 1} {1 2} {2 3}} 0.0
} -returnCodes error -result {the curve never reaches 0.0}

test model-slope-1 {slope and value between samples} -body {
    set curve {{0 1} {1 3} {2 7}}
    list [model::slope $curve 1.5] [model::value $curve 1.5]
} -result {4.0 5.0}

# limits

test model-reach-1 {the limit that a tanh takes through a point} -body {
    set y [expr {0.3 * tanh(2.0 * 0.4 / 0.3)}]
    format %.6f [model::reach 2.0 0.4 $y]
} -result 0.300000

test model-reach-2 {a negative end gives a negative limit} -body {
    set y [expr {-0.2 * tanh(-2.0 * 0.4 / -0.2)}]
    format %.6f [model::reach 2.0 -0.4 $y]
} -result -0.200000

test model-reach-3 {a straight curve has no limit in reach} -body {
    model::reach 2.0 0.4 0.8
} -result 1000.0

test model-reach-4 {a curve against its own slope fails} -body {
    model::reach 2.0 0.4 -0.1
} -returnCodes error -match glob -result {the curve turns against its slope*}

test model-saturating-1 {gain, zero, top and bottom of an unequal stage} -body {
    set fit [model::saturating [model_test::stage 3.0 0.05 0.4 -0.25 -0.5 0.5 0.005]]
    list [model_test::close_to 3.0 [dict get $fit gain] 0.01] \
        [model_test::close_to 0.05 [dict get $fit zero] 1e-6] \
        [model_test::close_to 0.4 [dict get $fit top] 1e-3] \
        [model_test::close_to -0.25 [dict get $fit bottom] 1e-3]
} -result {1 1 1 1}

test model-saturating-2 {an inverting stage keeps its top and bottom apart} -body {
    set fit [model::saturating [model_test::stage -3.0 0.0 0.25 -0.4 -0.5 0.5 0.005]]
    list [model_test::close_to -3.0 [dict get $fit gain] 0.01] \
        [model_test::close_to 0.25 [dict get $fit top] 1e-3] \
        [model_test::close_to -0.4 [dict get $fit bottom] 1e-3]
} -result {1 1 1}

test model-saturating-3 {a given gain stands in for the slope} -body {
    set fit [model::saturating [model_test::stage 3.0 0.0 0.4 -0.4 -0.5 0.5 0.005] 3.0]
    dict get $fit gain
} -result 3.0

# windows

test model-window-1 {edges where the current halves, either side of rest} -body {
    set up {}
    set down {}
    foreach x {0.0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8} {
        lappend up [list $x [expr {$x < 1.5 ? 2e-6 : 0.0}]]
        lappend down [list $x [expr {$x > 0.3 ? -2e-6 : 0.0}]]
    }
    model::window $up $down 1.0
} -result {0.2 1.6}

test model-window-2 {curves that do not push and pull at rest fail} -body {
    set up {{0.0 -1e-6} {1.0 -1e-6} {1.8 -1e-6}}
    set down {{0.0 -1e-6} {1.0 -1e-6} {1.8 -1e-6}}
    model::window $up $down 1.0
} -returnCodes error -match glob -result {the integrator does not push up and pull down at rest*}

# headroom

# an ota with a 5 uA tail driven to 2.5 uA, its mirror a triode below 0.34 V of headroom to 1.98 V
proc model_test::mirror {tail differential saturation} {
    set push [expr {0.5 * ($tail + $differential)}]
    set pull [expr {0.5 * ($tail - $differential)}]
    set curve {}
    for {set i 0} {$i <= 40} {incr i} {
        set v [expr {1.98 * $i / 40.0}]
        set u [expr {min(1.0, (1.98 - $v) / $saturation)}]
        lappend curve [list $v [expr {$push * $u * (2 - $u) - $pull}]]
    }
    return $curve
}

test model-headroom-1 {tail current and the mirror's headroom} -body {
    lassign [model::headroom [model_test::mirror 5e-6 2.5e-6 0.34] 1.5] tail head
    list [model_test::close_to 5e-6 $tail 1e-9] [model_test::close_to 0.34 $head 0.005]
} -result {1 1}

test model-headroom-2 {twice the tail and twice the headroom read twice as large} -body {
    lassign [model::headroom [model_test::mirror 10e-6 5e-6 0.68] 1.0] tail head
    list [model_test::close_to 10e-6 $tail 2e-9] [model_test::close_to 0.68 $head 0.01]
} -result {1 1}

test model-headroom-3 {a curve driven down does not push at rest} -body {
    model::headroom [model_test::mirror 5e-6 -2.5e-6 0.34] 1.5
} -returnCodes error -match glob -result {the ota does not push at rest and pull at the top*}

test model-headroom-4 {a curve that still pushes at the top fails} -body {
    model::headroom {{0.0 2e-6} {0.9 2e-6} {1.8 1e-6}} 0.9
} -returnCodes error -match glob -result {the ota does not push at rest and pull at the top*}

# sink

test model-sink-1 {the degenerated square law is recovered} -body {
    set curve {}
    foreach micro {0 0.5 1 2 4 6 8 12 16 20 25 30 36 40 50} {
        set current [expr {$micro * 1e-6}]
        set gate [expr {0.45 + 1e4 * $current + 60.0 * sqrt($current)}]
        lappend curve [list $gate [expr {$current + 3e-7}]]
    }
    lassign [model::sink $curve 2e-6 40e-6] vth r root
    list [format %.4f $vth] [format %.1f $r] [format %.3f $root]
} -result {0.4500 10000.0 60.000}

test model-sink-2 {too few points in range fail} -body {
    model::sink {{0 0} {0.5 1e-7} {0.9 1e-4}} 2e-6 40e-6
} -returnCodes error -match glob -result {the sink carries between*at fewer than three points}

# block shapes

# 20 log |gain (1 + n1 s) / (1 + d1 s + d2 s^2)| at 40 points a decade from 1 MHz to 10 GHz
proc model_test::block {gain n1 d1 d2} {
    set curve {}
    for {set i 0} {$i <= 160} {incr i} {
        set f [expr {1e6 * pow(10, $i / 40.0)}]
        set w [expr {2 * acos(-1) * $f}]
        set h [expr {$gain * hypot(1, $w * $n1) / hypot(1 - $w * $w * $d2, $w * $d1)}]
        lappend curve [list $f [expr {20 * log10($h)}]]
    }
    return $curve
}

# a fit of magnitude alone cannot hold a far zero apart from the poles, so the fits are judged by their magnitude
proc model_test::fitted {shape curve highest} {
    set reference [model::value $curve 10e6]
    set worst 0.0
    foreach point $curve {
        lassign $point f db
        if {$f >= 10e6 && $f <= $highest} {
            set fit [expr {20 * log10([model::magnitude $shape $f] / [model::magnitude $shape 10e6])}]
            set worst [expr {max($worst, abs($fit - ($db - $reference)))}]
        }
    }
    return [expr {$worst < 0.01}]
}

test model-shape-1 {a complex pair with a far zero, as the tia} -body {
    set curve [model_test::block 4000 2.4e-11 3.1e-10 4e-20]
    set shape [model::shape $curve 1.2e9]
    list [model_test::fitted $shape $curve 1.2e9] [expr {[dict get $shape d2] > 0}]
} -result {1 1}

test model-shape-2 {a real pole with a zero, as a degenerated stage, needs no second pole} -body {
    set curve [model_test::block 1.8 2.3e-10 3.1e-10 0.0]
    set shape [model::shape $curve 1.2e9]
    list [model_test::fitted $shape $curve 1.2e9] [dict get $shape d2]
} -result {1 0.0}

test model-shape-3 {one pole, and one at twice the frequency, need no zero} -body {
    set low [model_test::block 0.9 0.0 1e-10 0.0]
    set high [model_test::block 0.9 0.0 5e-11 0.0]
    list [model_test::fitted [model::shape $low 1.2e9] $low 1.2e9] [dict get [model::shape $low 1.2e9] n1] \
        [model_test::fitted [model::shape $high 1.2e9] $high 1.2e9] [model_test::fitted [model::shape $low 1.2e9] $high 1.2e9]
} -result {1 0.0 1 0}

test model-shape-4 {a curve that stops short of 10 MHz fails} -body {
    model::shape {{1e6 0} {2e6 0} {5e6 -0.1}} 1.2e9
} -returnCodes error -result {10e6 lies outside the curve}

test model-shape-5 {too few points below the top of the fit fail} -body {
    model::shape {{1e6 0} {1e7 0} {2e7 -0.1} {1e9 -3}} 1.2e9
} -returnCodes error -result {fewer than six points from 1e+07 to 1.2e+09 Hz}

test model-magnitude-1 {magnitude of a shape at its pole and of a pair at its resonance} -body {
    set pi [expr {acos(-1)}]
    list [format %.6f [model::magnitude [dict create n1 0.0 d1 [expr {1 / (2 * $pi * 1e9)}] d2 0.0] 1e9]] \
        [format %.6f [model::magnitude [dict create n1 0.0 d1 [expr {2.0 / (2 * $pi * 1e9)}] \
            d2 [expr {1 / pow(2 * $pi * 1e9, 2)}]] 1e9]]
} -result {0.707107 0.500000}

test model-coefficients-1 {names of a shape's parameters} -body {
    model::coefficients VGA1 {n1 1 d1 2 d2 3} _HI
} -result {VGA1_N1_HI 1 VGA1_D1_HI 2 VGA1_D2_HI 3}

# midband and settling

test model-midband-1 {gain below one pole from its value at the pole} -body {
    set shape [dict create n1 0.0 d1 [expr {1 / (2 * acos(-1) * 10e6)}] d2 0.0]
    format %.6f [model::midband 1.0 -0.7 $shape]
} -result -1.414214

test model-settling-1 {last time outside the window} -body {
    model::settling {{0 0} {1e-6 0.05} {2e-6 -0.03} {3e-6 0.01} {4e-6 0.0}} 0.02
} -result {2e-6 1}

test model-settling-2 {a record that ends outside is flagged} -body {
    model::settling {{0 0} {1e-6 0.05} {2e-6 0.01} {3e-6 -0.04}} 0.02
} -result {3e-6 0}

test model-settling-3 {a record that never leaves settles at zero} -body {
    model::settling {{0 0} {1e-6 0.01}} 0.02
} -result {0.0 1}

test model-whole-1 {a record cut short fails} -body {
    model::whole {{0 0} {1e-6 0} {2e-6 0.01}} 40e-6
} -returnCodes error -result {the record ends at 2e-06 s, before 4e-05 s}

test model-whole-2 {a record that reaches its end passes through} -body {
    model::whole {{0 0} {20e-6 0} {40e-6 0.01}} 40e-6
} -result {{0 0} {20e-6 0} {40e-6 0.01}}

# amplitude

test model-amplitude-1 {amplitude of a shifted sine over whole periods} -body {
    set wave {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {41e-6 + $i * 0.5e-9}]
        lappend wave [list $t [expr {0.004 + 0.0123 * sin(2 * acos(-1) * 10e6 * $t + 0.7)}]]
    }
    format %.7f [model::amplitude $wave 10e6]
} -result 0.0123000

test model-amplitude-2 {a gap in the record fails} -body {
    set wave {}
    for {set i 0} {$i < 400} {incr i} {
        if {$i != 150} {
            lappend wave [list [expr {$i * 0.5e-9}] 0.0]
        }
    }
    model::amplitude $wave 10e6
} -returnCodes error -match glob -result {the record is not evenly spaced*}

test model-amplitude-3 {a step that does not divide the period fails} -body {
    model::amplitude {{0 0} {0.3e-9 0} {0.6e-9 0}} 10e6
} -returnCodes error -match glob -result {a period is * samples, not a whole number}

# power-up mean

test model-mean-1 {mean of a ramp over a window between its samples} -body {
    set wave {}
    foreach t {0 3e-6 10e-6 24.2e-6 26e-6 27.1e-6 29.9e-6 31e-6 40e-6} {
        lappend wave [list $t [expr {-2e3 * $t}]]
    }
    format %.6f [model::mean $wave 25e-6 30e-6]
} -result -0.055000

test model-mean-2 {trapezoids, with both ends interpolated} -body {
    format %.6f [model::mean {{0 0} {1 2} {3 2} {4 0}} 0.5 3.5]
} -result 1.833333

test model-mean-3 {a record that stops inside the window fails} -body {
    model::mean {{0 0} {20e-6 0.01} {28e-6 0.0}} 25e-6 30e-6
} -returnCodes error -result {the record does not cover 2.5e-05 s to 3e-05 s}

test model-mean-4 {an empty window fails} -body {
    model::mean {{0 0} {1 1} {2 0}} 1.5 1.5
} -returnCodes error -match glob -result {the window * is empty}

# bandwidth

proc model_test::pole {pole from to count} {
    set curve {}
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {$from * pow($to / $from, $i / ($count - 1.0))}]
        lappend curve [list $f [expr {60.0 - 10 * log10(1 + pow($f / $pole, 2))}]]
    }
    return $curve
}

# one pole falls 3.0 dB, not 3.01 dB, a little below its corner
test model-bandwidth-1 {the -3 dB frequency of one pole, against a reference of 60 dB} -body {
    set curve [model_test::pole 500e6 10e6 3e9 200]
    set expected [expr {500e6 * sqrt(pow(10, 0.3) - 1)}]
    model_test::close_to $expected [model::bandwidth $curve 60.0] [expr {1e-3 * $expected}]
} -result 1

test model-bandwidth-2 {a pole twice as high reads twice as high} -body {
    set curve [model_test::pole 1e9 10e6 3e9 200]
    set expected [expr {1e9 * sqrt(pow(10, 0.3) - 1)}]
    model_test::close_to $expected [model::bandwidth $curve 60.0] [expr {1e-3 * $expected}]
} -result 1

test model-bandwidth-3 {peaking ahead of the fall is passed over} -body {
    model::bandwidth {{10e6 0.0} {100e6 2.0} {200e6 1.0} {300e6 -1.0} {400e6 -5.0}} 0.0
} -result [expr {exp(log(300e6) + 0.5 * (log(400e6) - log(300e6)))}]

test model-bandwidth-4 {a rise of 3 dB is not a corner} -body {
    model::bandwidth {{10e6 0.0} {100e6 2.0} {200e6 4.0} {300e6 5.0}} 0.0
} -returnCodes error -result {the response never falls 3 dB below its reference}

test model-bandwidth-5 {a response already below -3 dB at its first point fails} -body {
    model::bandwidth {{600e6 -3.5} {700e6 -4.5} {800e6 -6.0}} 0.0
} -returnCodes error -match glob -result {the response starts -3.500 dB from its reference at 6e+08 Hz, already below -3 dB}

test model-bandwidth-6 {frequencies out of order fail} -body {
    model::bandwidth {{10e6 0.0} {300e6 -1.0} {200e6 -5.0}} 0.0
} -returnCodes error -result {the frequencies do not rise at 2e+08 Hz}

# tones

test model-periods-1 {periods of tones from half to twice a frequency} -body {
    model::periods 10e-12 500e6 5
} -result {400 283 200 141 100}

test model-periods-2 {tones too fast for the step fail} -body {
    model::periods 100e-12 1e9 5
} -returnCodes error -match glob -result {a tone at * Hz has fewer than 8 steps a period}

test model-tones-1 {records grouped by tone, and each tone's gain} -body {
    set records [model::tones [file join $model_test::cases model_tones.dat]]
    set result [list [dict keys $records] [llength [dict get $records 1.250000000e+09]]]
    foreach point [model::response $records 1e-6] {
        lappend result [format %.4f [lindex $point 1]]
    }
    set result
} -result {{1.250000000e+09 2.500000000e+09} 8 60.0000 66.0206}

test model-tones-2 {a garbled line fails} -body {
    model::tones [file join $model_test::cases model_tones_garbled.dat]
} -returnCodes error -result {model_tones_garbled.dat line 6 is garbled: 1.250000000e+09 4.5000000e-09 -nan}

test model-tones-3 {a missing record fails} -body {
    model::tones [file join $model_test::cases no_such.dat]
} -returnCodes error -match glob -result {no tones *no_such.dat}

test model-tones-4 {a record of one tone fails} -setup {
    set path [file join $model_test::dir one.dat]
    set channel [open $path w]
    puts $channel "1e9 0 0\n1e9 1e-10 1e-3\n1e9 2e-10 0"
    close $channel
} -body {
    model::tones $path
} -returnCodes error -result {one.dat holds fewer than two tones}

test model-tones-5 {a tone cut short of one period fails} -body {
    model::response {1e9 {{0 0} {1e-10 1e-3} {2e-10 0}}} 1e-6
} -returnCodes error -result {the record is shorter than one period}

# decks

test model-deck-1 {inner nets take the flat names of an extracted core} -setup {
    set path [file join $model_test::dir deck.sp]
} -body {
    model::deck return.sp $path [dict create HEADER h.spice NETLIST n.spice ROOT /r CODE 3 vdd 1.8 \
            rest_vt 1 rest_vd 1 rest_iin 1 rest_return_out 0.9 rest_offset_out 1.1 \
            sweep_ota {-0.1 0 0.1} sweep_integrator {0 0.9 1.8}] 1
    set channel [open $path]
    set text [read $channel]
    close $channel
    list [string match {*vreturn xcore.xreturn_out 0 dc 0.9 ac 1*} $text] \
        [string match {*xcore.xreturn.out*} $text]
} -result {1 0}

test model-deck-2 {a value that nothing gives fails} -setup {
    set path [file join $model_test::dir deck.sp]
} -body {
    model::deck return.sp $path [dict create HEADER h.spice NETLIST n.spice ROOT /r CODE 3 vdd 1.8] 1
} -returnCodes error -match glob -result {return.sp: nothing fills @rest_*@}

file delete -force $model_test::dir
cleanupTests
