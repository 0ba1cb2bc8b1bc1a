package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval crossed_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable dir [file join [expr {[info exists ::env(TMPDIR)]
            ? $::env(TMPDIR) : "/tmp"}] habrix-crossed-test-[pid]-[clock clicks]]
    file mkdir $dir
}
source [file join $crossed_test::root scripts crossed.tcl]

proc crossed_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# margins and the worst value

test crossed-1.1 {a value below a lone minimum has a negative margin} -body {
    format %.2f [crossed::margin 243.6 250 ""]
} -result -6.40

test crossed-1.2 {the nearer of two limits sets the margin} -body {
    list [crossed::margin 15.0 -20 20] [crossed::margin -15.0 -20 20]
} -result {5.0 5.0}

test crossed-1.3 {the worst value is the later one} -body {
    crossed::worst {3.0 -19.0} -20 20
} -result -19.0

test crossed-1.4 {the worst value is the earlier one} -body {
    crossed::worst {-19.0 3.0} -20 20
} -result -19.0

test crossed-1.5 {under a lone maximum the highest value is the worst} -body {
    list [crossed::worst {90.2 151.5} "" 150] [crossed::worst {151.5 90.2} "" 150]
} -result {151.5 151.5}

# configuration and values

test crossed-2.1 {rows with their limits, in file order} -body {
    crossed::rows [crossed_test::case crossed_rows.toml]
} -result {{min 250 max {} unit MHz name bandwidth} {min {} max 150 unit kHz name low_corner_g0} {min -20 max 20 unit mV name offset}}

test crossed-2.2 {values by row and corner} -body {
    set values [crossed::read_values [crossed_test::case crossed_values.csv]]
    dict get $values offset
} -result {tt -3.2 tt 7.5 sf_low_cold -21.0 sf_low_cold 4.0}

test crossed-2.3 {a garbled value fails with its line} -body {
    set path [crossed_test::case crossed_garbled.csv]
    catch {crossed::read_values $path} message
    string map [list $path CSV] $message
} -result {CSV:7: offset at tt sample 2 is not a number: '7..5'}

test crossed-2.4 {missing values fail} -body {
    crossed::read_values [file join $crossed_test::dir none.csv]
} -returnCodes error -match glob -result {values '*none.csv' are missing}

# table cells

test crossed-3.1 {misses are marked at a minimum, a maximum and over samples} -body {
    set rows [crossed::rows [crossed_test::case crossed_rows.toml]]
    set values [crossed::read_values [crossed_test::case crossed_values.csv]]
    set cells {}
    foreach row $rows {
        lappend cells [crossed::row_cells $row $values {tt sf_low_cold}]
    }
    set cells
} -result {{bandwidth {min 250 MHz} 322.6 {243.6 miss}} {low_corner_g0 {max 150 kHz} 90.2 {151.5 miss}} {offset {min -20 max 20 mV} 7.5 {-21 miss}}}

test crossed-3.2 {a corner without a value fails} -body {
    set rows [crossed::rows [crossed_test::case crossed_rows.toml]]
    set values [crossed::read_values [crossed_test::case crossed_values.csv]]
    crossed::row_cells [lindex $rows 0] $values {tt ff_rc_high}
} -returnCodes error -result {row bandwidth has no value at ff_rc_high}

test crossed-3.3 {an unknown option fails with the usage} -body {
    set status [catch {exec [info nameofexecutable] \
            [file join $crossed_test::root scripts crossed.tcl] -value x} message]
    list $status [lindex [split $message \n] 0]
} -result {1 {crossed.tcl: unknown option '-value'}}

file delete -force $crossed_test::dir
cleanupTests
