# tclsh scripts/powerupplot.tcl -dir RUNDIR -out PNG
# power-up of the transistors beside the model's, from one run of the model bench, with gnuplot

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval powerupplot {}

proc powerupplot::main {arguments} {
    if {[llength $arguments] != 4 || [lindex $arguments 0] ne "-dir" || [lindex $arguments 2] ne "-out"} {
        error "usage: tclsh scripts/powerupplot.tcl -dir RUNDIR -out PNG"
    }
    set dir [lindex $arguments 1]
    set out [lindex $arguments 3]

    # both records must be whole before anything is drawn
    set transistors [file join $dir powerup.dat]
    set model [file join $dir model_powerup.dat]
    model::curve $transistors 6
    model::curve $model 4

    set script [join [list \
            "set terminal pngcairo size 640,480 font ',10'" \
            "set output '$out'" \
            "set multiplot layout 2,1" \
            "set grid" \
            "set xrange \[0:40\]" \
            "set ylabel 'outp - outn (mV)'" \
            "set yrange \[-150:150\]" \
            "set key top right" \
            "plot '$transistors' using (\$1*1e6):(\$2*1e3) with lines lw 1.2 title 'transistors', \
                  '$model' using (\$1*1e6):(\$2*1e3) with lines lw 1.2 dt 2 title 'model'" \
            "set xlabel 'time (us)'" \
            "set ylabel 'integrator output (V)'" \
            "set yrange \[0:2\]" \
            "set key bottom right" \
            "plot '$transistors' using (\$3*1e6):4 with lines lw 1.2 lc 1 title 'return, transistors', \
                  '$model' using (\$1*1e6):3 with lines lw 1.2 lc 1 dt 2 title 'return, model', \
                  '$transistors' using (\$5*1e6):6 with lines lw 1.2 lc 2 title 'offset, transistors', \
                  '$model' using (\$1*1e6):4 with lines lw 1.2 lc 2 dt 2 title 'offset, model'" \
            "unset multiplot"] \n]
    exec gnuplot << $script
}

# run only as a script, so the tests can source the procs
if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {powerupplot::main $::argv} message]} {
        puts stderr "powerupplot.tcl: $message"
        exit 1
    }
}
