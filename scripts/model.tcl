# tclsh scripts/model.tcl
# signoff command bench: block runs of the core at the corner, then the model in icarus

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable stop 40e-6
    variable window 20e-3
    variable wide 50e-3
    variable late {25e-6 30e-6}
    variable sine 1e-6
    variable frequency 10e6
    variable tone_step 10e-12

    # block shapes are fitted up to about twice the whole chain's -3 dB frequency at every corner
    variable shape_top 1.2e9
}

# a finite decimal number, which nan and inf are not
proc model::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# figures that a run printed as "name = number"
proc model::figures {path names} {
    if {![file isfile $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach line $lines {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![number $value]} {
            error "[file tail $path]: $name is not a number: $line"
        }
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            error "[file tail $path]: $name is printed twice with different values"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "[file tail $path] gives no $name"
        }
    }
    return $found
}

# rows of numbers from wrdata, x first
proc model::curve {path {columns 2}} {
    if {![file isfile $path]} {
        error "no curve $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] < $columns} {
            error "[file tail $path] line $number has fewer than $columns columns"
        }
        set row [lrange $line 0 [expr {$columns - 1}]]
        foreach value $row {
            if {![model::number $value]} {
                error "[file tail $path] line $number is not numeric: $line"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 3} {
        error "[file tail $path] holds fewer than three points"
    }
    return $rows
}

# points of one sweep that a run printed as "point name x y"
proc model::sweep {path name} {
    if {![file isfile $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows {}
    foreach line $lines {
        if {[lindex $line 0] ne "point" || [lindex $line 1] ne $name} {
            continue
        }
        lassign [lrange $line 2 end] x y
        if {[llength $line] != 4 || ![number $x] || ![number $y]} {
            error "[file tail $path]: garbled point of $name: $line"
        }
        lappend rows [list $x $y]
    }
    if {[llength $rows] < 3} {
        error "[file tail $path] gives fewer than three points of $name"
    }
    return $rows
}

# evenly spaced values from first to last
proc model::points {first last count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [format %.4f [expr {$first + ($last - $first) * $i / ($count - 1.0)}]]
    }
    return $values
}

# x shifted and turned, for sweeps of one side of a pair
proc model::remap {curve offset sign} {
    set result {}
    foreach point $curve {
        lassign $point x y
        lappend result [list [expr {$offset + $sign * $x}] $y]
    }
    return [lsort -real -index 0 $result]
}

# first x at which y crosses level, interpolated
proc model::crossing {curve level} {
    lassign [lindex $curve 0] x0 y0
    foreach point [lrange $curve 1 end] {
        lassign $point x1 y1
        if {($y0 - $level) * ($y1 - $level) <= 0 && $y1 != $y0} {
            return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
        set x0 $x1
        set y0 $y1
    }
    error "the curve never reaches $level"
}

# the two samples either side of x
proc model::around {curve x} {
    set previous {}
    foreach point $curve {
        if {[lindex $point 0] >= $x && $previous ne {}} {
            return [concat $previous $point]
        }
        set previous $point
    }
    error "$x lies outside the curve"
}

# y at x, interpolated between the samples around it
proc model::value {curve x} {
    lassign [around $curve $x] x0 y0 x1 y1
    return [expr {$y0 + ($x - $x0) * double($y1 - $y0) / ($x1 - $x0)}]
}

# dy/dx at x over the samples around it
proc model::slope {curve x} {
    lassign [around $curve $x] x0 y0 x1 y1
    return [expr {double($y1 - $y0) / ($x1 - $x0)}]
}

# limit L of L tanh(gain x / L) through the point (x, y), very large where the curve is straight
proc model::reach {gain x y} {
    set straight [expr {$gain * $x}]
    if {$straight * $y <= 0} {
        error "the curve turns against its slope: [format %.4g $y] where the slope gives [format %.4g $straight]"
    }
    set sign [expr {$y > 0 ? 1.0 : -1.0}]
    set u [expr {abs($straight)}]
    set target [expr {abs($y)}]
    if {$target >= $u * (1 - 1e-6)} {
        return [expr {$sign * 1e3}]
    }
    set low $target
    set high 1e3
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$middle * tanh($u / $middle) < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {$sign * 0.5 * ($low + $high)}]
}

# gain, zero and both limits of a stage, ota or steering curve
# the gain is the curve's own slope at its zero unless one is given
proc model::saturating {curve {gain {}}} {
    set zero [crossing $curve 0.0]
    if {$gain eq {}} {
        set gain [slope $curve $zero]
    }
    set limits {}
    foreach point [list [lindex $curve 0] [lindex $curve end]] {
        lassign $point x y
        lappend limits [reach $gain [expr {$x - $zero}] $y]
    }
    lassign [lsort -real $limits] bottom top
    if {$top <= 0 || $bottom >= 0} {
        error "the curve does not span both signs"
    }
    return [dict create gain $gain zero $zero top $top bottom $bottom]
}

# edges of an integrator's output window, where its current falls to half its value at rest
proc model::window {up down rest} {
    set push [value $up $rest]
    set pull [value $down $rest]
    if {$push <= 0 || $pull >= 0} {
        error "the integrator does not push up and pull down at rest ([format %.3g $push] A, [format %.3g $pull] A)"
    }
    set high [lindex $up end 0]
    foreach point $up {
        lassign $point x y
        if {$x > $rest && $y < 0.5 * $push} {
            set high $x
            break
        }
    }
    set low [lindex $down 0 0]
    foreach point [lreverse $down] {
        lassign $point x y
        if {$x < $rest && $y > 0.5 * $pull} {
            set low $x
            break
        }
    }
    return [list $low $high]
}

# tail current of an ota and the headroom its mirror needs, from its current against output with the input
# driven up: with no headroom the mirror pushes nothing and the pair's pull is left, and in between the push
# falls as a triode's, to half at 1 - 1/sqrt(2) of the headroom
proc model::headroom {up rest} {
    lassign [lindex $up end] ceiling top
    set middle [value $up $rest]
    if {$middle <= 0 || $top >= 0} {
        error "the ota does not push at rest and pull at the top ([format %.3g $middle] A, [format %.3g $top] A)"
    }
    set half [expr {0.5 * ($middle + $top)}]
    set previous {}
    foreach point $up {
        lassign $point x y
        if {$x > $rest && $y < $half && $previous ne {}} {
            lassign $previous x0 y0
            set knee [expr {$x0 + ($half - $y0) * ($x - $x0) / double($y - $y0)}]
            return [list [expr {$middle - 2 * $top}] [expr {($ceiling - $knee) / (1 - sqrt(0.5))}]]
        }
        set previous $point
    }
    error "the push never falls to half"
}

# vg = vth + r i + root sqrt(i), least squares over the given current range
proc model::sink {curve lowest highest} {
    set base [lindex $curve 0 1]
    set rows {}
    foreach point $curve {
        lassign $point gate current
        set current [expr {$current - $base}]
        if {$current >= $lowest && $current <= $highest} {
            set micro [expr {$current * 1e6}]
            lappend rows [list 1.0 $micro [expr {sqrt($micro)}] $gate]
        }
    }
    if {[llength $rows] < 3} {
        error "the sink carries between [format %.3g $lowest] and [format %.3g $highest] A at fewer than three points"
    }
    lassign [solve $rows] vth r root
    set r [expr {$r * 1e6}]
    set root [expr {$root * 1e3}]
    if {$vth <= 0 || $r <= 0 || $root <= 0} {
        error "the sink fit is not physical: vth $vth V, r $r ohm, root $root"
    }
    return [list $vth $r $root]
}

# least squares of rows {a1 .. an b}, by the normal equations
proc model::solve {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j <= $n} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach row $rows {
        for {set i 0} {$i < $n} {incr i} {
            for {set j 0} {$j <= $n} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($m($pivot,$k)) < 1e-12} {
            error "the fit is singular"
        }
        for {set j 0} {$j <= $n} {incr j} {
            set swap $m($k,$j)
            set m($k,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $n} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
            }
        }
    }
    set result {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum $m($i,$n)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - $m($i,$j) * [lindex $result [expr {$j - $i - 1}]]}]
        }
        set result [linsert $result 0 [expr {$sum / $m($i,$i)}]]
    }
    return $result
}

# a, b and c of |H|^2 = (1 + c x^2) / (1 + a x^2 + b x^4), x in GHz, over points {x |H|^2}, for the given terms
# multiplied out the fit is linear, and each pass weights the rows by the last denominator
proc model::rational {points terms} {
    set fit {a 0.0 b 0.0 c 0.0}
    for {set pass 0} {$pass < 4} {incr pass} {
        set rows {}
        foreach point $points {
            lassign $point x g
            set weight [expr {1.0 / abs(1 + [dict get $fit a] * $x**2 + [dict get $fit b] * $x**4)}]
            set column [dict create a [expr {$g * $x**2}] b [expr {$g * $x**4}] c [expr {-($x**2)}]]
            set row [lmap term $terms {expr {$weight * [dict get $column $term]}}]
            lappend rows [linsert $row end [expr {$weight * (1 - $g)}]]
        }
        foreach term $terms value [solve $rows] {
            dict set fit $term $value
        }
    }
    return $fit
}

# block shape (1 + n1 s) / (1 + d1 s + d2 s^2) from its magnitude in dB against frequency, from 10 MHz up to highest
# a zero or second pole that the points cannot hold apart, or that comes out negative, is dropped, the zero first
proc model::shape {curve highest} {
    variable frequency
    set reference [value $curve $frequency]
    set points {}
    foreach point $curve {
        lassign $point f db
        if {$f >= $frequency * (1 - 1e-9) && $f <= $highest} {
            lappend points [list [expr {$f / 1e9}] [expr {pow(10, ($db - $reference) / 10.0)}]]
        }
    }
    if {[llength $points] < 6} {
        error "fewer than six points from [format %.4g $frequency] to [format %.4g $highest] Hz"
    }
    set terms {a b c}
    while 1 {
        set singular [catch {rational $points $terms} fit]
        set dropped {}
        foreach term {c b} {
            if {$term in $terms && ($singular || [dict get $fit $term] < 0)} {
                set dropped $term
                break
            }
        }
        if {$dropped eq {}} {
            break
        }
        set terms [lsearch -all -inline -not $terms $dropped]
    }
    if {$singular} {
        error "the fit of one pole is singular"
    }
    dict with fit {}
    if {$a + 2 * sqrt($b) <= 0} {
        error "the fitted shape has no damping: a [format %.4g $a], b [format %.4g $b]"
    }
    set k [expr {1.0 / (2 * acos(-1) * 1e9)}]
    return [dict create n1 [expr {sqrt($c) * $k}] d1 [expr {sqrt($a + 2 * sqrt($b)) * $k}] \
            d2 [expr {sqrt($b) * $k * $k}]]
}

# model parameters of a block shape, as NAME_N1, NAME_D1 and NAME_D2 with a suffix
proc model::coefficients {name shape {suffix {}}} {
    set result {}
    foreach key {n1 d1 d2} {
        dict set result ${name}_[string toupper $key]$suffix [dict get $shape $key]
    }
    return $result
}

# |H| of a block shape at one frequency
proc model::magnitude {shape f} {
    set w [expr {2 * acos(-1) * $f}]
    dict with shape {}
    return [expr {hypot(1.0, $w * $n1) / hypot(1 - $w * $w * $d2, $w * $d1)}]
}

# gain below the block's poles, from its magnitude and sign at 10 MHz
proc model::midband {magnitude sign shape} {
    variable frequency
    if {$sign == 0} {
        error "no sign for a gain of $magnitude"
    }
    return [expr {($sign > 0 ? 1.0 : -1.0) * $magnitude / [magnitude $shape $frequency]}]
}

# last time the output lies outside the window, zero if never, and whether it ends inside
proc model::settling {wave window} {
    set last 0.0
    set outside 0
    foreach point $wave {
        lassign $point t y
        if {abs($y) > $window} {
            set last $t
            set outside 1
        } else {
            set outside 0
        }
    }
    return [list $last [expr {!$outside}]]
}

# a record that stops short of its end, as a killed run leaves it, must not be read as settled
proc model::whole {wave end} {
    set last [lindex $wave end 0]
    if {$last < $end * (1 - 1e-3)} {
        error "the record ends at [format %.4g $last] s, before [format %.4g $end] s"
    }
    return $wave
}

# amplitude at one frequency over the whole periods at the start of an evenly spaced record
proc model::amplitude {wave frequency} {
    set first [lindex $wave 0 0]
    set step [expr {[lindex $wave 1 0] - $first}]
    if {$step <= 0} {
        error "the record does not advance in time"
    }
    set period [expr {1.0 / ($frequency * $step)}]
    if {abs($period - round($period)) > 1e-6 * $period} {
        error "a period is [format %.6g $period] samples, not a whole number"
    }
    set count [expr {int([llength $wave] / round($period)) * int(round($period))}]
    if {$count == 0} {
        error "the record is shorter than one period"
    }
    set in 0.0
    set quadrature 0.0
    set pi [expr {acos(-1)}]
    set previous [expr {$first - $step}]
    foreach point [lrange $wave 0 [expr {$count - 1}]] {
        lassign $point t y
        if {abs($t - $previous - $step) > 1e-3 * $step} {
            error "the record is not evenly spaced at [format %.6g $t] s"
        }
        set previous $t
        set phase [expr {2 * $pi * $frequency * $t}]
        set in [expr {$in + $y * cos($phase)}]
        set quadrature [expr {$quadrature + $y * sin($phase)}]
    }
    return [expr {2.0 * hypot($in, $quadrature) / $count}]
}

# mean of a record from one time to another, trapezoids with the ends interpolated
proc model::mean {wave from to} {
    if {$to <= $from} {
        error "the window [format %.4g $from] s to [format %.4g $to] s is empty"
    }
    if {[lindex $wave 0 0] > $from || [lindex $wave end 0] < $to} {
        error "the record does not cover [format %.4g $from] s to [format %.4g $to] s"
    }
    set points [list [list $from [value $wave $from]]]
    foreach point $wave {
        if {[lindex $point 0] > $from && [lindex $point 0] < $to} {
            lappend points $point
        }
    }
    lappend points [list $to [value $wave $to]]
    set area 0.0
    lassign [lindex $points 0] x0 y0
    foreach point [lrange $points 1 end] {
        lassign $point x1 y1
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($x1 - $x0)}]
        set x0 $x1
        set y0 $y1
    }
    return [expr {$area / ($to - $from)}]
}

# first frequency above the curve's start where it falls 3 dB below reference, interpolated in log frequency
proc model::bandwidth {curve reference} {
    set level [expr {$reference - 3.0}]
    lassign [lindex $curve 0] x0 y0
    if {$y0 < $level} {
        error "the response starts [format %.3f [expr {$y0 - $reference}]] dB from its reference\
                at [format %.4g $x0] Hz, already below -3 dB"
    }
    foreach point [lrange $curve 1 end] {
        lassign $point x1 y1
        if {$x1 <= $x0} {
            error "the frequencies do not rise at [format %.6g $x1] Hz"
        }
        if {$y1 < $level} {
            set fraction [expr {($level - $y0) / double($y1 - $y0)}]
            return [expr {exp(log($x0) + $fraction * (log($x1) - log($x0)))}]
        }
        set x0 $x1
        set y0 $y1
    }
    error "the response never falls 3 dB below its reference"
}

# periods in steps of tones from half to twice a frequency, evenly spaced in log
proc model::periods {step around count} {
    set periods {}
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {0.5 * $around * pow(4.0, $i / ($count - 1.0))}]
        set period [expr {round(1.0 / ($f * $step))}]
        if {$period < 8} {
            error "a tone at [format %.4g $f] Hz has fewer than 8 steps a period"
        }
        if {$period ni $periods} {
            lappend periods $period
        }
    }
    return $periods
}

# records of the tone run by frequency, each a list of time and output
proc model::tones {path} {
    if {![file isfile $path]} {
        error "no tones $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set records {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 3 || ![number [lindex $line 0]] || ![number [lindex $line 1]]
                || ![number [lindex $line 2]]} {
            error "[file tail $path] line $number is garbled: $line"
        }
        dict lappend records [lindex $line 0] [lrange $line 1 2]
    }
    if {[dict size $records] < 2} {
        error "[file tail $path] holds fewer than two tones"
    }
    return $records
}

# gain in dB of each tone, frequency first, from records of the output and the input amplitude
proc model::response {records drive} {
    set curve {}
    dict for {f wave} $records {
        lappend curve [list $f [expr {20 * log10([amplitude $wave $f] / $drive)}]]
    }
    return $curve
}

# deck from a template, with the netlist's names for inner nets
proc model::deck {template name values flat} {
    variable root
    set path [file join $root benches model $template]
    if {![file isfile $path]} {
        error "no deck $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {$flat} {
        regsub -all {xcore\.(x[a-z0-9]+)\.([a-z0-9_]+)} $text {xcore.\1_\2} text
    }
    if {[regexp {@[A-Za-z_]+@} $text token]} {
        error "$template: nothing fills $token"
    }
    set channel [open $name w]
    puts -nonewline $channel $text
    close $channel
}

# one ngspice run in the run folder, which must end cleanly
# its notes go to stderr unbuffered, so they are kept apart from the printed figures
proc model::simulate {template values flat {extra {}}} {
    set name [file rootname $template]
    set values [dict merge $values $extra]
    deck $template $name.sp $values $flat
    if {[catch {exec ngspice -b $name.sp > $name.log 2> $name.err} message]} {
        error "ngspice $name.sp failed, see [file normalize $name.log]: [lindex [split $message \n] 0]"
    }
    foreach log [list $name.log $name.err] {
        set channel [open $log]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error|fatal|transient op|no convergence|timestep too small} $line]} {
                error "ngspice $name.sp: $line"
            }
        }
    }
    return $name.log
}

# the model with one of its testbenches, in the current folder, with params.svh from dir
proc model::icarus {dir testbench {defines {}}} {
    variable root
    set flags {}
    dict for {name value} $defines {
        lappend flags -D$name=$value
    }
    if {[catch {exec iverilog -g2012 -o model.vvp -I $dir {*}$flags \
            [file join $root model rx_frontend.sv] [file join $root model $testbench] \
            > iverilog.log 2>@1} message]} {
        error "iverilog failed, see [file normalize iverilog.log]: [lindex [split $message \n] 0]"
    }
    if {[catch {exec vvp -n model.vvp > vvp.log 2>@1} message]} {
        error "the model run failed, see [file normalize vvp.log]: [lindex [split $message \n] 0]"
    }
    set channel [open vvp.log]
    set log [read $channel]
    close $channel
    if {[regexp -nocase {fatal|error} $log]} {
        error "the model run failed: [string trim $log]"
    }
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# parameters of the model from the block runs, as a dict of names and values
proc model::characterise {code vdd values flat} {
    variable shape_top
    set g1 [expr {$code / 2}]
    set g0 [expr {$code % 2}]
    dict set values sweep_stage [points -0.5 0.5 41]
    dict set values sweep_ota [points -0.4 0.4 41]
    dict set values sweep_integrator [points 0 $vdd 41]

    # whole front end
    set names {rest_vt rest_vd rest_iin rest_v1p rest_v1n rest_vop rest_von rest_outp rest_outn
        rest_return_out rest_offset_out zt_db tia_ohm tia_sign}
    set front [figures [simulate frontend.sp $values $flat] $names]
    set values [dict merge $values $front]
    dict with front {}
    set p [dict create VDD $vdd]
    set shape [shape [curve frontend_tia.dat] $shape_top]
    dict set p TIA_R [midband $tia_ohm $tia_sign $shape]
    set p [dict merge $p [coefficients TIA $shape]]

    # stage 1 and the steering pair at both levels of g1, stage 2 and ota 2 at both levels of g0
    set stage_codes [list $g0 [expr {2 + $g0}]]
    set steering_codes [list [expr {2 * $g1}] [expr {2 * $g1 + 1}]]
    set names {}
    foreach c $stage_codes {
        lappend names vga1_gain_c$c vga1_sign_c$c
    }
    set log [simulate vga1.sp $values $flat [dict create codes_stage $stage_codes codes_steering $stage_codes]]
    set stage [figures $log $names]
    foreach level {LO HI} c $stage_codes {
        set shape [shape [curve vga1_c$c.dat] $shape_top]
        set gain [midband [dict get $stage vga1_gain_c$c] [dict get $stage vga1_sign_c$c] $shape]
        set fit [saturating [remap [sweep $log vga1_c$c] [expr {$rest_vd - $rest_vt}] -1] $gain]
        dict set p VGA1_GAIN_$level $gain
        set p [dict merge $p [coefficients VGA1 $shape _$level]]
        dict set p VGA1_TOP_$level [dict get $fit top]
        dict set p VGA1_BOTTOM_$level [dict get $fit bottom]
    }
    foreach level {LO HI} c $stage_codes {
        set fit [saturating [remap [sweep $log steering_c$c] [expr {-$vdd}] 1]]
        dict set p STEER_GAIN_$level [dict get $fit gain]
        dict set p STEER_ZERO_$level [dict get $fit zero]
        dict set p STEER_TOP_$level [dict get $fit top]
        dict set p STEER_BOTTOM_$level [dict get $fit bottom]
    }

    # stage 2 at both levels of g0
    set names {}
    foreach c $steering_codes {
        lappend names vga2_gain_c$c vga2_sign_c$c
    }
    set log [simulate vga2.sp $values $flat [dict create codes_stage $steering_codes]]
    set stage [figures $log $names]
    foreach level {LO HI} c $steering_codes {
        set shape [shape [curve vga2_c$c.dat] $shape_top]
        set gain [midband [dict get $stage vga2_gain_c$c] [dict get $stage vga2_sign_c$c] $shape]
        set fit [saturating [remap [sweep $log vga2_c$c] [expr {$rest_v1p - $rest_v1n}] 1] $gain]
        dict set p VGA2_GAIN_$level $gain
        set p [dict merge $p [coefficients VGA2 $shape _$level]]
        dict set p VGA2_TOP_$level [dict get $fit top]
        dict set p VGA2_BOTTOM_$level [dict get $fit bottom]
    }

    # buffer and offset integrator
    set log [simulate offset.sp $values $flat [dict create codes_ota $steering_codes]]
    set names {buffer_gain buffer_sign filter_pole_hz c2_farad offset_siemens}
    set offset [figures $log $names]
    dict with offset {}
    set shape [shape [curve buffer.dat] $shape_top]
    set gain [midband $buffer_gain $buffer_sign $shape]
    dict set p BUFFER_GAIN $gain
    set p [dict merge $p [coefficients BUFFER $shape]]
    dict set p BUFFER_OFFSET [expr {$rest_outp - $rest_outn - $gain * ($rest_vop - $rest_von)}]
    dict set p OUTPUT_COMMON [expr {0.5 * ($rest_outp + $rest_outn)}]
    dict set p FILTER_POLE $filter_pole_hz
    foreach level {LO HI} c $steering_codes {
        set fit [saturating [remap [sweep $log offset_ota_c$c] [expr {$rest_vop - $rest_von}] 1]]
        dict set p OFFSET_GM_$level [dict get $fit gain]
        dict set p OFFSET_OFFSET_$level [dict get $fit zero]
        if {$c == $code} {
            dict set p OFFSET_UP [dict get $fit top]
            dict set p OFFSET_DOWN [dict get $fit bottom]
        }
    }
    dict set p OFFSET_C $c2_farad
    dict set p OFFSET_G $offset_siemens
    dict set p OFFSET_REST $rest_offset_out
    set up [sweep $log offset_window0.25]
    lassign [window $up [sweep $log offset_window-0.25] $rest_offset_out] low
    lassign [headroom $up $rest_offset_out] tail head
    dict set p OFFSET_LOW $low
    dict set p OFFSET_TAIL $tail
    dict set p OFFSET_HEAD $head

    # return integrator and sink
    set log [simulate return.sp $values $flat]
    set return [figures $log {c1_farad return_siemens}]
    set fit [saturating [remap [sweep $log return_ota] [expr {$rest_vd - $rest_vt}] 1]]
    dict set p RETURN_GM [dict get $fit gain]
    dict set p RETURN_OFFSET [dict get $fit zero]
    dict set p RETURN_UP [dict get $fit top]
    dict set p RETURN_DOWN [dict get $fit bottom]
    dict set p RETURN_C [dict get $return c1_farad]
    dict set p RETURN_G [dict get $return return_siemens]
    dict set p RETURN_REST $rest_return_out
    lassign [window [sweep $log return_window0.25] [sweep $log return_window-0.25] $rest_return_out] low high
    dict set p RETURN_LOW $low
    dict set p RETURN_HIGH $high
    lassign [sink [sweep $log sink0.25] 2e-6 40e-6] vth r root
    dict set p SINK_VTH $vth
    dict set p SINK_R $r
    dict set p SINK_ROOT $root

    dict for {name value} $p {
        if {![number $value]} {
            error "parameter $name is not a number: $value"
        }
    }
    return [list $p $zt_db]
}

# the include that the testbench reads
proc model::include {parameters code vdd} {
    variable stop
    set channel [open params.svh w]
    puts $channel "// written by scripts/model.tcl from the block runs in this folder"
    puts $channel "`define RX_G1 [expr {$code / 2}]"
    puts $channel "`define RX_G0 [expr {$code % 2}]"
    puts $channel "`define RX_VDD $vdd"
    puts $channel "`define RX_STOP $stop"
    set items {}
    dict for {name value} $parameters {
        lappend items ".$name\([format %.9g $value]\)"
    }
    puts $channel "`define RX_PARAMETERS [join $items {, }]"
    close $channel
    set channel [open params.txt w]
    dict for {name value} $parameters {
        puts $channel [format "%-16s %.6g" $name $value]
    }
    close $channel
}

proc model::main {arguments} {
    variable root
    variable stop
    variable window
    variable wide
    variable late
    variable sine
    variable frequency
    variable tone_step
    if {[llength $arguments] != 0} {
        error "usage: tclsh scripts/model.tcl (through signoff, which sets SIGNOFF_DIR and the rest)"
    }
    set dir [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set vdd [environment SIGNOFF_VDD]
    set code [environment SIGNOFF_GAIN]
    if {$code ni {0 1 2 3}} {
        error "gain code $code is not one of 0 to 3"
    }
    cd $dir

    # an extracted core is flat, so its inner nets carry the block's name with an underscore
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set flat [expr {![regexp -line {^\.subckt\s+return_loop\s} $text]}]

    set values [dict create HEADER $header NETLIST $netlist ROOT $root CODE $code vdd $vdd STOP $stop]
    lassign [characterise $code $vdd $values $flat] parameters zt_transistor
    include $parameters $code $vdd

    # transistors' bandwidth from the whole chain's ac run
    set response [curve frontend_zt.dat]
    set rolloff {}
    foreach point $response {
        if {[lindex $point 0] >= $frequency * (1 - 1e-9)} {
            lappend rolloff $point
        }
    }
    set bw_transistor [bandwidth $rolloff [value $response $frequency]]

    # transistors from power-up
    simulate powerup.sp $values $flat
    set wave [whole [curve powerup.dat 2] $stop]
    set transistor [settling $wave $window]
    set transistor_wide [settling $wave $wide]
    set late_transistor [mean $wave {*}$late]

    # model from power-up, then its 10 MHz transimpedance
    icarus $dir rx_frontend_tb.sv
    set record [whole [curve model_powerup.dat 4] $stop]
    set wave {}
    foreach row $record {
        lappend wave [lrange $row 0 1]
    }
    set model [settling $wave $window]
    set model_wide [settling $wave $wide]
    set late_model [mean $wave {*}$late]
    lassign [lindex $record end] -> -> return_out offset_out
    set sines [whole [curve model_sine.dat] [expr {$stop + 2e-6}]]
    set zt_model [expr {20 * log10([amplitude $sines $frequency] / $sine)}]

    # model's bandwidth from tones across the transistors' roll-off, with both loops at the model's own rest,
    # against its 10 MHz transimpedance above
    set periods [periods $tone_step $bw_transistor 24]
    set channel [open tones.txt w]
    puts $channel [join $periods \n]
    close $channel
    icarus $dir rx_frontend_tone_tb.sv [dict create RX_RETURN_OUT $return_out RX_OFFSET_OUT $offset_out]
    set records [tones model_tones.dat]
    if {[dict size $records] != [llength $periods]} {
        error "the tone run gives [dict size $records] of [llength $periods] tones"
    }
    set gains [response $records $sine]
    set bw_model [bandwidth $gains $zt_model]

    foreach {who result level} [list "model's" $model $window "transistors'" $transistor $window \
            "model's" $model_wide $wide "transistors'" $transistor_wide $wide] {
        if {![lindex $result 1]} {
            puts "note: the $who output is still outside [expr {round($level * 1e3)}] mV at the end of the\
                    [expr {$stop * 1e6}] us record, so its settling time is a lower bound"
        }
    }
    puts [format "zt_transistor_db = %.4f" $zt_transistor]
    puts [format "zt_model_db = %.4f" $zt_model]
    puts [format "zt_error_db = %.4f" [expr {$zt_model - $zt_transistor}]]
    puts [format "bw_transistor_mhz = %.3f" [expr {$bw_transistor * 1e-6}]]
    puts [format "bw_model_mhz = %.3f" [expr {$bw_model * 1e-6}]]
    puts [format "bw_error_pct = %.3f" [expr {100 * ($bw_model / $bw_transistor - 1)}]]
    puts [format "settle_us = %.3f" [expr {[lindex $model 0] * 1e6}]]
    puts [format "transistor_settle_us = %.3f" [expr {[lindex $transistor 0] * 1e6}]]
    puts [format "settle_error_us = %.3f" [expr {([lindex $model 0] - [lindex $transistor 0]) * 1e6}]]
    puts [format "settle50_transistor_us = %.3f" [expr {[lindex $transistor_wide 0] * 1e6}]]
    puts [format "settle50_model_us = %.3f" [expr {[lindex $model_wide 0] * 1e6}]]
    puts [format "settle50_error_us = %.3f" [expr {([lindex $model_wide 0] - [lindex $transistor_wide 0]) * 1e6}]]
    puts [format "late_transistor_mv = %.4f" [expr {$late_transistor * 1e3}]]
    puts [format "late_model_mv = %.4f" [expr {$late_model * 1e3}]]
    puts [format "late_error_mv = %.4f" [expr {($late_model - $late_transistor) * 1e3}]]
    return 0
}

# run only as a script, so the tests can source the procs
if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {model::main $::argv} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
    exit 0
}
