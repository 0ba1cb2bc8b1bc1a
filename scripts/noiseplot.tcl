# tclsh scripts/noiseplot.tcl -dir RUNDIR -out PNG
# input-referred current noise density at code 3, with gnuplot

namespace eval noiseplot {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable low 1e3
    variable high 1e9
}

# wrdata file of frequency and inoise_spectrum
proc noiseplot::read_density {path} {
    variable number
    if {![file isfile $path]} {
        error "no noise density: $path is missing"
    }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan

    set frequencies {}
    set densities {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        lassign $fields frequency density
        if {[llength $fields] != 2 || ![regexp $number $frequency] || ![regexp $number $density]} {
            error "$path line $line_number: expected frequency and density, found '[string trim $line]'"
        }
        if {$frequency <= 0 || $density <= 0
                || ([llength $frequencies] > 0 && $frequency <= [lindex $frequencies end])} {
            error "$path line $line_number: frequency must rise and density be positive, found '[string trim $line]'"
        }
        lappend frequencies [expr {double($frequency)}]
        lappend densities [expr {double($density)}]
    }
    if {[llength $frequencies] == 0} {
        error "$path holds no points"
    }
    return [list $frequencies $densities]
}

# points from low to high in pA/sqrt(Hz), with the sweep reaching both ends
proc noiseplot::band {frequencies densities low high} {
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$first > $low * (1 + 1e-6) || $last < $high * (1 - 1e-6)} {
        error "the density runs from $first to $last Hz, short of $low to $high Hz"
    }
    set points {}
    foreach frequency $frequencies density $densities {
        if {$frequency >= $low * (1 - 1e-6) && $frequency <= $high * (1 + 1e-6)} {
            lappend points [list $frequency [expr {$density * 1e12}]]
        }
    }
    return $points
}

proc noiseplot::main {arguments} {
    variable low
    variable high
    if {[llength $arguments] != 4 || [lindex $arguments 0] ne "-dir" || [lindex $arguments 2] ne "-out"} {
        error "usage: tclsh scripts/noiseplot.tcl -dir RUNDIR -out PNG"
    }
    set dir [lindex $arguments 1]
    set out [lindex $arguments 3]
    lassign [read_density [file join $dir noise_g3.dat]] frequencies densities
    set data {}
    foreach point [band $frequencies $densities $low $high] {
        append data [format "%.6e %.6e" {*}$point] \n
    }

    set script [join [list \
            "set terminal pngcairo size 640,400 font ',10'" \
            "set output '$out'" \
            "\$density << EOD" \
            "${data}EOD" \
            "set logscale xy" \
            "set format x '10^{%L}'" \
            "set xrange \[$low:$high\]" \
            "set xlabel 'frequency (Hz)'" \
            "set ylabel 'input-referred noise (pA/sqrt(Hz))'" \
            "set grid" \
            "unset key" \
            "plot \$density using 1:2 with lines lw 1.2 lc rgb '#1f4e9a'"] \n]
    exec gnuplot << $script
}

if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {noiseplot::main $argv} message]} {
        puts stderr "noiseplot.tcl: $message"
        exit 1
    }
}
