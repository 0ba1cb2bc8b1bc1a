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

# midband and settling

test model-midband-1 {gain below one pole from its value at the pole} -body {
    format %.6f [model::midband 1.0 -0.7 10e6]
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
