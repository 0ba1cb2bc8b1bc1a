package require tcltest 2.5
namespace import -force ::tcltest::*

namespace eval optable_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root scripts optable.tcl]
    variable cases [file join $root tests cases]
    variable tclsh [info nameofexecutable]
    variable dir [file join [expr {[info exists ::env(TMPDIR)]
            ? $::env(TMPDIR) : "/tmp"}] habrix-optable-test-[pid]-[clock clicks]]
    file mkdir $dir
}
source $optable_test::script

proc optable_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc optable_test::slurp {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# the figures of one case log, or the message of its failure
proc optable_test::row {name} {
    set path [case $name]
    if {[catch {optable::read_log $path} message]} {
        return [string map [list $path LOG] $message]
    }
    return $message
}

# a folder with a log for each corner, all copies of one case
proc optable_test::folder {name corners} {
    variable dir
    set folder [file join $dir $name-[llength $corners]]
    file delete -force $folder
    file mkdir $folder
    foreach corner $corners {
        file copy [case $name] [file join $folder $corner.log]
    }
    return $folder
}

# the command line: exit status, stdout and stderr
proc optable_test::run {args} {
    variable tclsh
    variable script
    variable dir
    set out [file join $dir stdout.txt]
    set err [file join $dir stderr.txt]
    set status 0
    if {[catch {exec $tclsh $script {*}$args >$out 2>$err} message info]} {
        set code [dict get $info -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [slurp $out] [string map [list $dir DIR] [slurp $err]]]
}

# lowest corner

test optable-1.1 {the lowest value is the later one} -body {
    optable::worst {120.0 58.0 97.0} {tt ss_cold ff_hot}
} -result {58.0 ss_cold}

test optable-1.2 {the lowest value is the earlier one} -body {
    optable::worst {58.0 120.0 97.0} {ss_cold tt ff_hot}
} -result {58.0 ss_cold}

test optable-1.3 {a negative margin is the lowest} -body {
    optable::worst {67.0 -12.0} {ss_cold ss_hot}
} -result {-12.0 ss_hot}

test optable-1.4 {values that do not match the corners fail} -body {
    optable::worst {1.0 2.0} {tt}
} -returnCodes error -result {2 values for 1 corners}

# logs

test optable-2.1 {a typical-corner log gives its figures} -body {
    set figures [optable::read_log [optable_test::case op_known.log]]
    list [dict size $figures] [dict get $figures vga2_tail_mv] \
            [dict get $figures i_return_ua] [dict get $figures vt_low_mv]
} -result {38 4.4288687104e+02 4.4398864423e+00 9.8107400000e+02}

test optable-2.2 {margins with their lowest corner, one short of its aim} -body {
    set known [optable::read_log [optable_test::case op_known.log]]
    set low $known
    dict set low vga2_tail_mv 31.4
    dict set low int1_window_mv 151.0
    set rows [optable::margin_rows [dict create tt $known ss_cold $low] {tt ss_cold}]
    list [lindex $rows 0] [lindex $rows 8]
} -result {{{integrator 1 window} 150 369 151 {151 (ss_cold)}} {{vga2 tails} 50 443 31 {31 (ss_cold) short}}}

test optable-2.3 {a missing figure fails} -body {
    optable_test::row op_missing_figure.log
} -result {LOG: figure vga2_tail_mv is missing}

test optable-2.4 {a garbled number fails} -body {
    optable_test::row op_garbled.log
} -result {LOG: figure vga2_pair_mv is not a number: '4.33834.23616e+02'}

test optable-2.5 {a transient op fails} -body {
    optable_test::row op_transient_op.log
} -result {LOG:16: the operating point failed and ngspice fell back on a transient op, so its figures are not valid}

set optable_test::twice [file join $optable_test::dir twice.log]
test optable-2.6 {a figure printed twice fails} -setup {
    set path $optable_test::twice
    set chan [open $path w]
    puts -nonewline $chan [optable_test::slurp [optable_test::case op_known.log]]
    puts $chan "idd_ma = 3.5"
    close $chan
} -body {
    optable::read_log $path
} -returnCodes error -result "$optable_test::twice: figure idd_ma is printed 2 times"

test optable-2.7 {a missing log fails} -body {
    optable::read_log [file join $optable_test::dir none.log]
} -returnCodes error -result "log '[file join $optable_test::dir none.log]' is missing"

# corners

test optable-3.1 {the corners of the limits file, in order} -body {
    optable::corners $optable::limits
} -result {tt ss_cold ss_hot ff_cold ff_hot}

# command line

test optable-4.1 {the document holds every table with a column for every corner} -body {
    set folder [optable_test::folder op_known.log {tt ss_cold ss_hot ff_cold ff_hot}]
    set out [file join $optable_test::dir operating_point.rst]
    set result [optable_test::run -logs $folder -out $out]
    set text [optable_test::slurp $out]
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^(vga2 tails|buffer tails|TIA output vt \(mV\)|return loop|lowest vt \(mV\))\s} $line]} {
            lappend rows [regsub -all {\s+} $line " "]
        }
    }
    list $result $rows [string match "Operating point\n===*" $text] \
            [string match "*generated by scripts/optable.tcl*" $text] \
            [string match "*``make op``*" $text] \
            [string match "*from the schematic*" $text]
} -result [list {0 {} {}} [list \
        "TIA output vt (mV) 1048 1048 1048 1048 1048" \
        "vga2 tails 613 613 613 613 613" \
        "buffer tails 309 309 309 309 309" \
        "return loop 4.4 4.4 4.4 4.4 4.4" \
        "vga2 tails 50 443 443 443 443 443 443 (tt)" \
        "buffer tails 50 454 454 454 454 454 454 (tt)" \
        "lowest vt (mV) 981 981 981 981 981"] 1 1 1 1]

test optable-4.2 {a corner without a log fails and writes nothing} -body {
    set folder [optable_test::folder op_known.log {tt ss_cold ss_hot ff_cold}]
    set out [file join $optable_test::dir absent.rst]
    list {*}[optable_test::run -logs $folder -out $out] [file exists $out]
} -result {1 {} {optable.tcl: log 'DIR/op_known.log-4/ff_hot.log' is missing
} 0}

test optable-4.3 {a transient op at one corner fails and writes nothing} -body {
    set folder [optable_test::folder op_known.log {tt ss_cold ss_hot ff_cold ff_hot}]
    file copy -force [optable_test::case op_transient_op.log] [file join $folder ss_hot.log]
    set out [file join $optable_test::dir transient.rst]
    list {*}[optable_test::run -logs $folder -out $out] [file exists $out]
} -result {1 {} {optable.tcl: DIR/op_known.log-5/ss_hot.log:16: the operating point failed and ngspice fell back on a transient op, so its figures are not valid
} 0}

test optable-4.4 {an unknown option fails with the usage} -body {
    optable_test::run -log build/op
} -result {1 {} {optable.tcl: unknown option '-log'
usage: tclsh scripts/optable.tcl ?-logs DIR? ?-out FILE?
}}

file delete -force $optable_test::dir
cleanupTests
