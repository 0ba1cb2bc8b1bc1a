# tclsh scripts/ramp.tcl -dir RUNDIR
# slow light ramp through the model, with the parameters of one run of the model bench

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval ramp {
    variable dark 50e-6
}

# lowest and highest value of one column once light is on
proc ramp::range {record column from} {
    set values {}
    foreach row $record {
        if {[lindex $row 0] >= $from} {
            lappend values [lindex $row $column]
        }
    }
    if {[llength $values] == 0} {
        error "the record ends before [format %.3g $from] s"
    }
    set values [lsort -real $values]
    return [list [lindex $values 0] [lindex $values end]]
}

# largest output offset once light is on, with the photocurrent where it happens
proc ramp::worst {record from} {
    set worst {}
    foreach row $record {
        lassign $row t light out
        if {$t < $from} {
            continue
        }
        if {$worst eq {} || abs($out) > abs([lindex $worst 1])} {
            set worst [list $t $out $light]
        }
    }
    if {$worst eq {}} {
        error "the record ends before [format %.3g $from] s"
    }
    return $worst
}

proc ramp::main {arguments} {
    variable dark
    if {[llength $arguments] != 2 || [lindex $arguments 0] ne "-dir"} {
        error "usage: tclsh scripts/ramp.tcl -dir RUNDIR"
    }
    set dir [file normalize [lindex $arguments 1]]
    if {![file isfile [file join $dir params.svh]]} {
        error "no model parameters in $dir; run make model first"
    }
    set work [file join $model::root build ramp]
    file mkdir $work
    cd $work
    model::icarus $dir rx_frontend_ramp_tb.sv
    set record [model::curve model_ramp.dat 5]

    # settled in the dark first, then held while the light rises
    set dark_settle [lindex [model::settling [lrange $record 0 [expr {int($dark / 100e-9) - 1}]] 20e-3] 0]
    lassign [worst $record $dark] t out light
    puts "parameters: [file join $dir params.svh]"
    puts [format "dark_settle_us = %.3f" [expr {$dark_settle * 1e6}]]
    puts [format "ramp_worst_mv = %.3f" [expr {$out * 1e3}]]
    puts [format "ramp_worst_ua = %.3f" [expr {$light * 1e6}]]
    puts [format "ramp_worst_us = %.3f" [expr {$t * 1e6}]]
    lassign [range $record 3 $dark] low high
    puts [format "return_out_low_v = %.4f" $low]
    puts [format "return_out_high_v = %.4f" $high]
    lassign [range $record 4 $dark] low high
    puts [format "offset_out_low_v = %.4f" $low]
    puts [format "offset_out_high_v = %.4f" $high]
    return 0
}

# run only as a script, so the tests can source the procs
if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {ramp::main $::argv} message]} {
        puts stderr "ramp.tcl: $message"
        exit 1
    }
}
