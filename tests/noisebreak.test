package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval noisebreak_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
source [file join $noisebreak_test::root scripts noisebreak.tcl]

proc noisebreak_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc noisebreak_test::failure {script} {
    variable cases
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return [string map [list $cases/ ""] $message]
}

# devices

test noisebreak-1.1 {fingers with drain and source swapped are one device} -body {
    set devices [noisebreak::devices [noisebreak_test::case noise_core.sp]]
    list [dict get $devices x0] [expr {[dict get $devices x0] eq [dict get $devices x1]}] \
            [dict get $devices x2] [dict get $devices x3] [dict get $devices x4] [dict exists $devices xtia]
} -result {{nfet_01v8, gate nbias, vss and xvga1_sp} 1 {nfet_01v8, gate nbias, vss and xvga1_sn} {res_high_po_1p41, v1p and vdd} {res_high_po_1p41, v1n and vdd} 0}

test noisebreak-1.2 {a missing netlist fails} -body {
    noisebreak_test::failure {noisebreak::devices [noisebreak_test::case none.spice]}
} -match glob -result {cannot read 'none.spice': *}

# log

test noisebreak-2.1 {transimpedance, total and generators of each code} -body {
    set codes [noisebreak::read_log [noisebreak_test::case noise_breakdown.log]]
    list [dict keys $codes] [dict get $codes 0 zt] [dict get $codes 3 total] \
            [dict size [dict get $codes 0 generators]] [dict size [dict get $codes 3 generators]]
} -result {{0 3} 1000 1.0000000000e-03 11 3}

test noisebreak-2.2 {a garbled value fails with its line} -body {
    noisebreak_test::failure {noisebreak::read_log [noisebreak_test::case noise_breakdown_garbled.log]}
} -result {noise_breakdown_garbled.log:8: '1.6000000000e-0Note: step' is not a number}

test noisebreak-2.3 {a code without its total fails} -body {
    noisebreak_test::failure {noisebreak::read_log [noisebreak_test::case noise_breakdown_no_total.log]}
} -result {noise_breakdown_no_total.log: code 3 has no total or no device noise}

test noisebreak-2.4 {a log without a noise run fails} -body {
    noisebreak_test::failure {noisebreak::read_log [noisebreak_test::case noise_core.sp]}
} -result {noise_core.sp holds no noise run}

test noisebreak-2.5 {a run that misses a gain code fails} -body {
    set codes [noisebreak::read_log [noisebreak_test::case noise_breakdown.log]]
    noisebreak_test::failure {noisebreak::complete $codes run.log}
} -result {run.log: no noise at code 1, 2}

test noisebreak-2.6 {a run with every gain code passes whole} -body {
    noisebreak::complete {0 a 1 b 2 c 3 d} run.log
} -result {0 a 1 b 2 c 3 d}

# grouping and report

test noisebreak-3.1 {generators inside a device are not counted twice, fingers add in power} -body {
    set codes [noisebreak::read_log [noisebreak_test::case noise_breakdown.log]]
    set devices [noisebreak::devices [noisebreak_test::case noise_core.sp]]
    set groups [noisebreak::group [dict get $codes 0 generators] $devices]
    set result {}
    dict for {key square} $groups {
        lappend result $key [format %.1f [expr {sqrt($square) * 1e6}]]
    }
    set result
} -result {{nfet_01v8, gate nbias, vss and xvga1_sp} 200.0 {nfet_01v8, gate nbias, vss and xvga1_sn} 100.0 {res_high_po_1p41, v1p and vdd} 50.0 xbuffer.xm1 20.0}

test noisebreak-3.2 {largest first whatever the order of the log, referred by the transimpedance} -body {
    set codes [noisebreak::read_log [noisebreak_test::case noise_breakdown.log]]
    set devices [noisebreak::devices [noisebreak_test::case noise_core.sp]]
    noisebreak::report $codes $devices 3
} -result {code 0: transimpedance 1000 ohm, output 300.0 uV, input-referred 300.0 nA
    200.0 uV  200.0 nA  75.6 %  nfet_01v8, gate nbias, vss and xvga1_sp
    100.0 uV  100.0 nA  18.9 %  nfet_01v8, gate nbias, vss and xvga1_sn
     50.0 uV   50.0 nA   4.7 %  res_high_po_1p41, v1p and vdd
code 3: transimpedance 10000 ohm, output 1000.0 uV, input-referred 100.0 nA
    300.0 uV   30.0 nA  64.3 %  nfet_01v8, gate nbias, vss and xvga1_sn
    200.0 uV   20.0 nA  28.6 %  xvga1.xmtp
    100.0 uV   10.0 nA   7.1 %  nfet_01v8, gate nbias, vss and xvga1_sp}

test noisebreak-3.3 {a generator of no known kind fails} -body {
    noisebreak_test::failure {noisebreak::group {onoise_vsupply 1e-6} {}}
} -result {cannot place the generator 'onoise_vsupply'}

# command line

test noisebreak-4.1 {a folder without a netlist fails with the usage} -body {
    set err [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
            habrix-noisebreak-[pid].err]
    set status [catch {exec [info nameofexecutable] [file join $noisebreak_test::root scripts noisebreak.tcl] \
            -dir [noisebreak_test::case none] 2> $err} message]
    set chan [open $err r]
    set text [read $chan]
    close $chan
    file delete $err
    list $status [string map [list [noisebreak_test::case none]/ ""] $text]
} -match glob -result {1 {noisebreak.tcl: cannot read 'cells.spice': *}}

cleanupTests
