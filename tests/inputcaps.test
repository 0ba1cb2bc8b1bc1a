package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval inputcaps_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable dir [file join [expr {[info exists ::env(TMPDIR)]
            ? $::env(TMPDIR) : "/tmp"}] habrix-inputcaps-test-[pid]-[clock clicks]]
    file mkdir $dir
    variable known [file join $cases inputcaps_known.sp]
}
source [file join $inputcaps_test::root scripts inputcaps.tcl]

# the known netlist with some of its lines changed
proc inputcaps_test::edited {name map} {
    variable dir
    variable known
    set chan [open $known r]
    set text [read $chan]
    close $chan
    set path [file join $dir $name]
    set chan [open $path w]
    puts -nonewline $chan [string map $map $text]
    close $chan
    return $path
}

proc inputcaps_test::figures {path} {
    set figures {}
    foreach line [split [inputcaps::report [inputcaps::read_netlist $path]] \n] {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    return $figures
}

proc inputcaps_test::failure {script} {
    variable dir
    variable cases
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    return [string map [list $dir/ "" $cases/ ""] $message]
}

# known answers

test inputcaps-1.1 {sums and couplings of a known netlist} -body {
    inputcaps_test::figures $inputcaps_test::known
} -result [dict create iin_ff 30.4 din_ff 25.5 input_mismatch_pct 17.53 \
        iin_vt_ff 5 din_vd_ff 4 coupling_mismatch_pct 22.22]

test inputcaps-1.2 {the inputs and outputs swapped swap the sums, not the mismatch} -body {
    set path [inputcaps_test::edited swapped.sp {iin din din iin vt vd vd vt}]
    inputcaps_test::figures $path
} -result [dict create iin_ff 25.5 din_ff 30.4 input_mismatch_pct 17.53 \
        iin_vt_ff 4 din_vd_ff 5 coupling_mismatch_pct 22.22]

test inputcaps-1.3 {a coupling to the other output is not the one compared} -body {
    set path [inputcaps_test::edited crossed.sp {"Cw9 din vt 5e-16" "Cw9 din vt 8e-15"}]
    dict get [inputcaps_test::figures $path] din_vd_ff
} -result 4

test inputcaps-1.4 {equal inputs give no mismatch} -body {
    set path [inputcaps_test::edited equal.sp {"Cw1 din vd 4e-15" "Cw1 din vd 5e-15"
            "Cw9 din vt 5e-16" "Cw9 din vt 4.4e-15"}]
    set figures [inputcaps_test::figures $path]
    list [dict get $figures din_ff] [expr {[dict get $figures input_mismatch_pct] < 1e-9}] \
            [dict get $figures coupling_mismatch_pct]
} -result {30.4 1 0}

# failures

test inputcaps-2.1 {a missing netlist fails} -body {
    inputcaps_test::failure {inputcaps::read_netlist [file join $inputcaps_test::dir none.sp]}
} -match glob -result {cannot read 'none.sp': *}

test inputcaps-2.2 {a garbled value fails with its line} -body {
    inputcaps_test::failure {inputcaps::read_netlist [file join $inputcaps_test::cases inputcaps_garbled.sp]}
} -result {inputcaps_garbled.sp:6: expected a capacitor with two nodes and a value in F, found 'Cw3 iin vt 5.0e-1S'}

test inputcaps-2.3 {a capacitor without its value fails} -body {
    set path [inputcaps_test::edited short.sp {"Cw4 iin vss 1.7e-14" "Cw4 iin vss"}]
    inputcaps_test::failure {inputcaps::read_netlist $path}
} -result {short.sp:16: expected a capacitor with two nodes and a value in F, found 'Cw4 iin vss'}

test inputcaps-2.4 {a netlist cut short fails} -body {
    inputcaps_test::failure {inputcaps::read_netlist [file join $inputcaps_test::cases inputcaps_cut.sp]}
} -result {inputcaps_cut.sp ends inside the rx_core subcircuit}

test inputcaps-2.5 {a netlist of another cell fails} -body {
    set path [inputcaps_test::edited other.sp {rx_core rx_frontend}]
    inputcaps_test::failure {inputcaps::read_netlist $path}
} -result {other.sp holds no rx_core subcircuit}

test inputcaps-2.6 {an input or a coupling with no capacitor fails} -body {
    set unloaded [inputcaps_test::edited unloaded.sp {din dout}]
    set uncoupled [inputcaps_test::edited uncoupled.sp {"Cw3 iin vt" "Cw3 iin vdd"}]
    list [inputcaps_test::failure {inputcaps_test::figures $unloaded}] \
            [inputcaps_test::failure {inputcaps_test::figures $uncoupled}]
} -result {{no capacitance on din} {no capacitance between iin and vt}}

test inputcaps-2.7 {a call without the netlist fails as usage} -body {
    inputcaps::main {}
} -result 1 -errorOutput {inputcaps.tcl: expected the extracted netlist
usage: tclsh scripts/inputcaps.tcl NETLIST
}

test inputcaps-2.8 {a known netlist passes through main} -body {
    inputcaps::main [list $inputcaps_test::known]
} -result 0 -output {iin_ff = 30.4
din_ff = 25.5
input_mismatch_pct = 17.53
iin_vt_ff = 5
din_vd_ff = 4
coupling_mismatch_pct = 22.22
}

file delete -force $inputcaps_test::dir
cleanupTests
