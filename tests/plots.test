package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval plots_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable dir [file join [expr {[info exists ::env(TMPDIR)]
            ? $::env(TMPDIR) : "/tmp"}] habrix-plots-test-[pid]-[clock clicks]]
    file mkdir $dir
}
source [file join $plots_test::root scripts noiseplot.tcl]
source [file join $plots_test::root scripts loopplot.tcl]
source [file join $plots_test::root scripts psrrplot.tcl]

proc plots_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# message of a failure with the case folder cut out
proc plots_test::failure {script} {
    variable cases
    variable dir
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return [string map [list $cases/ "" $dir/ ""] $message]
}

# a run folder laid out as signoff leaves it, from case files
proc plots_test::folder {name files} {
    variable dir
    set folder [file join $dir $name]
    file mkdir $folder
    foreach {case target} $files {
        file copy -force [case $case] [file join $folder $target]
    }
    return $folder
}

proc plots_test::is_png {path} {
    if {![file isfile $path]} {
        return 0
    }
    set chan [open $path rb]
    set head [read $chan 8]
    close $chan
    return [expr {$head eq "\x89PNG\r\n\x1a\n"}]
}

# noise density

test plots-1.1 {density read as written, in A/sqrt(Hz)} -body {
    lassign [noiseplot::read_density [plots_test::case plot_noise.dat]] frequencies densities
    list [llength $frequencies] [lindex $frequencies 1] [lindex $densities 1] [lindex $densities 2]
} -result {5 1000.0 2e-9 5e-12}

test plots-1.2 {band from 1 kHz to 1 GHz in pA/sqrt(Hz)} -body {
    lassign [noiseplot::read_density [plots_test::case plot_noise.dat]] frequencies densities
    set points {}
    foreach point [noiseplot::band $frequencies $densities 1e3 1e9] {
        lappend points [format "%g %.6g" {*}$point]
    }
    set points
} -result {{1000 2000} {1e+06 5} {1e+09 15}}

test plots-1.3 {a sweep that stops short of 1 GHz fails} -body {
    lassign [noiseplot::read_density [plots_test::case plot_noise_short.dat]] frequencies densities
    plots_test::failure {noiseplot::band $frequencies $densities 1e3 1e9}
} -result {the density runs from 1000.0 to 250000000.0 Hz, short of 1e3 to 1e9 Hz}

test plots-1.4 {missing density file} -body {
    plots_test::failure {noiseplot::read_density [plots_test::case plot_none.dat]}
} -result {no noise density: plot_none.dat is missing}

test plots-1.5 {garbled density line} -body {
    plots_test::failure {noiseplot::read_density [plots_test::case plot_noise_garbled.dat]}
} -result {plot_noise_garbled.dat line 2: expected frequency and density, found '1.0000000000e+06  5.0000000000e-1 2'}

test plots-1.6 {loop file read as a density fails} -body {
    plots_test::failure {noiseplot::read_density [plots_test::case plot_loop_return.dat]}
} -match glob -result {plot_loop_return.dat line 1: expected frequency and density, found *}

test plots-1.7 {noise picture from a run folder} -body {
    set folder [plots_test::folder noise {plot_noise.dat noise_g3.dat}]
    noiseplot::main [list -dir $folder -out [file join $folder noise.png]]
    plots_test::is_png [file join $folder noise.png]
} -result 1

test plots-1.8 {noise picture without its density fails} -body {
    set folder [plots_test::folder noise_empty {}]
    plots_test::failure {noiseplot::main [list -dir $folder -out [file join $folder noise.png]]}
} -result {no noise density: noise_empty/noise_g3.dat is missing}

test plots-1.9 {noise usage} -body {
    plots_test::failure {noiseplot::main {-dir somewhere}}
} -result {usage: tclsh scripts/noiseplot.tcl -dir RUNDIR -out PNG}

# loop gain

test plots-2.1 {loop points read as written, phase lagging} -body {
    set points [loopplot::read_loop [plots_test::case plot_loop_return.dat]]
    list [llength $points] [lindex $points 2]
} -result {4 {100000.0 -3.0 -95.0}}

test plots-2.2 {printed figures by name, whatever the order asked} -body {
    set log [plots_test::case plot_loops.log]
    list [loopplot::read_figures $log {pm_return_deg fc_offset_khz}] \
            [loopplot::read_figures $log {fc_offset_khz pm_return_deg}]
} -result {{pm_return_deg 102.572 fc_offset_khz 61.7042} {fc_offset_khz 61.7042 pm_return_deg 102.572}}

test plots-2.3 {missing loop file} -body {
    plots_test::failure {loopplot::read_loop [plots_test::case plot_none.dat]}
} -result {no loop gain: plot_none.dat is missing}

test plots-2.4 {garbled loop line} -body {
    plots_test::failure {loopplot::read_loop [plots_test::case plot_loop_garbled.dat]}
} -result {plot_loop_garbled.dat line 2: expected frequency, magnitude and phase, found '1.0000000000e+03  1.5000000000e+01'}

test plots-2.5 {no crossing, so no margin to mark} -body {
    plots_test::failure {loopplot::read_figures [plots_test::case plot_loops_no_crossing.log] {pm_return_deg}}
} -result {plot_loops_no_crossing.log prints no pm_return_deg}

test plots-2.6 {garbled figure} -body {
    plots_test::failure {loopplot::read_figures [plots_test::case plot_loops_garbled.log] {pm_offset_deg}}
} -result {plot_loops_garbled.log prints pm_offset_deg = 8l.7155, not a number}

test plots-2.7 {missing bench log} -body {
    plots_test::failure {loopplot::read_figures [plots_test::case plot_none.log] {pm_return_deg}}
} -result {no bench log: plot_none.log is missing}

test plots-2.8 {loop picture from a run folder} -body {
    set folder [plots_test::folder loops {plot_loops.log run.log
            plot_loop_return.dat loop_return.dat plot_loop_offset.dat loop_offset.dat}]
    loopplot::main [list -dir $folder -out [file join $folder loops.png]]
    plots_test::is_png [file join $folder loops.png]
} -result 1

test plots-2.9 {loop picture without the offset loop fails} -body {
    set folder [plots_test::folder loops_half {plot_loops.log run.log plot_loop_return.dat loop_return.dat}]
    plots_test::failure {loopplot::main [list -dir $folder -out [file join $folder loops.png]]}
} -result {no loop gain: loops_half/loop_offset.dat is missing}

test plots-2.10 {loop usage} -body {
    plots_test::failure {loopplot::main {-out loops.png -dir somewhere}}
} -result {usage: tclsh scripts/loopplot.tcl -dir RUNDIR -out PNG}

# supply rejection

test plots-3.1 {supply rejection picture from two records} -body {
    set folder [plots_test::folder psrr {plot_psrr.dat tt.dat plot_psrr.dat ss_cold.dat}]
    psrrplot::main [list [file join $folder psrr.png] tt [file join $folder tt.dat] \
            ss_cold [file join $folder ss_cold.dat]]
    plots_test::is_png [file join $folder psrr.png]
} -result 1

test plots-3.2 {garbled record fails} -body {
    set folder [plots_test::folder psrr_garbled {plot_psrr_garbled.dat tt.dat}]
    plots_test::failure {psrrplot::main [list [file join $folder psrr.png] tt [file join $folder tt.dat]]}
} -result {tt.dat line 3 is not numeric:  1.2589254118e+06  n/a }

test plots-3.3 {missing record fails} -body {
    set folder [plots_test::folder psrr_empty {}]
    plots_test::failure {psrrplot::main [list [file join $folder psrr.png] tt [file join $folder tt.dat]]}
} -result {no curve psrr_empty/tt.dat}

test plots-3.4 {a corner without its record} -body {
    plots_test::failure {psrrplot::main {psrr.png tt}}
} -result {usage: tclsh scripts/psrrplot.tcl PNG CORNER RECORD ?CORNER RECORD ...?}

file delete -force $plots_test::dir
cleanupTests
