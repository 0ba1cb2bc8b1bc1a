package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval ramp_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $ramp_test::root scripts ramp.tcl]

# rows of time, light, output, integrator 1 and integrator 2
set ramp_test::record {
    {0 0 0.05 0.0 1.8}
    {40e-6 0 -0.004 0.2 1.2}
    {60e-6 1e-6 0.003 0.6 1.15}
    {80e-6 2e-6 -0.006 0.7 1.1}
    {100e-6 3e-6 0.005 0.8 1.3}
}

test ramp-worst-1 {largest magnitude after the dark, negative or positive} -body {
    ramp::worst $ramp_test::record 50e-6
} -result {80e-6 -0.006 2e-6}

test ramp-worst-2 {the same record reversed gives the same worst} -body {
    ramp::worst [lreverse $ramp_test::record] 50e-6
} -result {80e-6 -0.006 2e-6}

test ramp-worst-3 {a record that ends in the dark fails} -body {
    ramp::worst $ramp_test::record 1e-3
} -returnCodes error -result {the record ends before 0.001 s}

test ramp-range-1 {range of integrator 2 once light is on} -body {
    ramp::range $ramp_test::record 4 50e-6
} -result {1.1 1.3}

test ramp-main-1 {a folder without model parameters fails} -body {
    ramp::main [list -dir [file join $ramp_test::root tests cases]]
} -returnCodes error -match glob -result {no model parameters in *; run make model first}

cleanupTests
