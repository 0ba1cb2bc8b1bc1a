# tclsh scripts/loopplot.tcl -dir RUNDIR -out PNG
# loop gain of the return and offset loops, magnitude and phase, with gnuplot

namespace eval loopplot {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable loops {return offset}
}

# wrdata file of frequency, magnitude in dB and phase in degrees
proc loopplot::read_loop {path} {
    variable number
    if {![file isfile $path]} {
        error "no loop gain: $path is missing"
    }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan

    set points {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 3 || [llength [lsearch -all -regexp -not $fields $number]] > 0} {
            error "$path line $line_number: expected frequency, magnitude and phase, found '[string trim $line]'"
        }
        set frequency [expr {double([lindex $fields 0])}]
        if {$frequency <= 0 || ([llength $points] > 0 && $frequency <= [lindex $points end 0])} {
            error "$path line $line_number: frequency [lindex $fields 0] does not rise"
        }
        lappend points [list $frequency [expr {double([lindex $fields 1])}] [expr {double([lindex $fields 2])}]]
    }
    if {[llength $points] == 0} {
        error "$path holds no points"
    }
    return $points
}

# figures printed by the bench as "name = number"
proc loopplot::read_figures {path names} {
    variable number
    if {![file isfile $path]} {
        error "no bench log: $path is missing"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan

    set figures {}
    foreach name $names {
        set values [regexp -all -line -inline "^$name = (\\S+)\\s*$" $text]
        if {[llength $values] == 0} {
            error "$path prints no $name"
        }
        if {[llength $values] > 2} {
            error "$path prints $name [expr {[llength $values] / 2}] times"
        }
        set value [lindex $values 1]
        if {![regexp $number $value]} {
            error "$path prints $name = $value, not a number"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc loopplot::main {arguments} {
    variable loops
    if {[llength $arguments] != 4 || [lindex $arguments 0] ne "-dir" || [lindex $arguments 2] ne "-out"} {
        error "usage: tclsh scripts/loopplot.tcl -dir RUNDIR -out PNG"
    }
    set dir [lindex $arguments 1]
    set out [lindex $arguments 3]
    set names {}
    foreach loop $loops {
        lappend names pm_${loop}_deg fc_${loop}_khz
    }
    set figures [read_figures [file join $dir run.log] $names]

    # one datablock and one crossover line a loop
    set blocks {}
    set markers {}
    set magnitudes {}
    set phases {}
    foreach loop $loops colour {#1f4e9a #c0392b} {
        append blocks "\$$loop << EOD\n"
        foreach point [read_loop [file join $dir loop_$loop.dat]] {
            append blocks [format "%.6e %.4f %.4f" {*}$point] \n
        }
        append blocks "EOD\n"
        set crossover [expr {1e3 * [dict get $figures fc_${loop}_khz]}]
        set title [format "%s loop, %.1f kHz, %.1f deg margin" $loop \
                [dict get $figures fc_${loop}_khz] [dict get $figures pm_${loop}_deg]]
        lappend markers "set arrow from $crossover, graph 0 to $crossover, graph 1 nohead dt 2 lc rgb '$colour'"
        lappend magnitudes "\$$loop using 1:2 with lines lw 1.2 lc rgb '$colour' title '$title'"
        lappend phases "\$$loop using 1:3 with lines lw 1.2 lc rgb '$colour' notitle"
    }

    set script [join [list \
            "set terminal pngcairo size 640,480 font ',10'" \
            "set output '$out'" \
            [string trimright $blocks \n] \
            "set multiplot layout 2,1" \
            "set logscale x" \
            "set format x '10^{%L}'" \
            "set xrange \[1:1e10\]" \
            "set grid" \
            {*}$markers \
            "set ylabel 'loop gain (dB)'" \
            "set key bottom left" \
            "plot [join $magnitudes {, }], 0 with lines lc rgb 'black' notitle" \
            "set xlabel 'frequency (Hz)'" \
            "set ylabel 'phase (deg)'" \
            "set yrange \[-360:0\]" \
            "set ytics 90" \
            "plot [join $phases {, }], -180 with lines lc rgb 'black' notitle" \
            "unset multiplot"] \n]
    exec gnuplot << $script
}

if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {loopplot::main $argv} message]} {
        puts stderr "loopplot.tcl: $message"
        exit 1
    }
}
