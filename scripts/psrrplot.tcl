# tclsh scripts/psrrplot.tcl PNG CORNER RECORD ?CORNER RECORD ...?
# supply rejection against frequency from psrr testbench records, with gnuplot

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval psrrplot {}

proc psrrplot::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] % 2 == 0} {
        error "usage: tclsh scripts/psrrplot.tcl PNG CORNER RECORD ?CORNER RECORD ...?"
    }
    set out [lindex $arguments 0]

    # every record must be whole before anything is drawn
    set curves {}
    foreach {corner path} [lrange $arguments 1 end] {
        model::curve $path
        lappend curves "'$path' using 1:2 with lines lw 1.2 title '$corner' noenhanced"
    }
    set script [join [list \
            "set terminal pngcairo size 640,400 font ',10'" \
            "set output '$out'" \
            "set logscale xy" \
            "set format x '10^{%L}'" \
            "set xrange \[1e6:1e9\]" \
            "set xlabel 'frequency (Hz)'" \
            "set ylabel 'input-referred supply rejection (uA/V)'" \
            "set grid" \
            "set key top left" \
            "plot [join $curves {, }]"] \n]
    exec gnuplot << $script
}

# run only as a script, so the tests can source the procs
if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {psrrplot::main $argv} message]} {
        puts stderr "psrrplot.tcl: $message"
        exit 1
    }
}
