source [file join [file dirname [file normalize [info script]]] prbs.tcl]

namespace eval noisebreak {
    variable options {
        dir    path  "run folder of the noise testbench"
        count  count "devices listed at each code"
    }
    variable defaults {count 12}
    variable usage "usage: tclsh scripts/noisebreak.tcl -dir RUNDIR ?-count N?"
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc noisebreak::slurp {path} {
    if {[catch {open $path r} chan]} {
        prbs::fail "cannot read '$path': [lindex $::errorCode end]" DATA
    }
    set text [read $chan]
    close $chan
    return $text
}

# device of each instance of rx_core: a transistor by model, gate and its two
# diffusions, so that the fingers of one drawn device fall together, and a
# resistor or capacitor by model and nets
proc noisebreak::devices {netlist} {
    set devices {}
    set inside 0
    foreach line [split [slurp $netlist] \n] {
        if {[regexp {^\.subckt\s+rx_core\s} $line]} {
            set inside 1
        } elseif {[regexp {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^[Xx]} $line]} {
            set fields [regexp -all -inline {\S+} $line]
            set at [lsearch -glob $fields sky130_fd_pr__*]
            if {$at < 3} {
                continue
            }
            set model [string map {sky130_fd_pr__ ""} [lindex $fields $at]]
            set nets [lrange $fields 1 [expr {$at - 1}]]
            if {[string match nfet* $model] || [string match pfet* $model]} {
                lassign $nets drain gate source
                set key "$model, gate $gate, [join [lsort [list $drain $source]] { and }]"
            } else {
                set key "$model, [join [lsort [lrange $nets 0 1]] { and }]"
            }
            dict set devices [string tolower [lindex $fields 0]] $key
        }
    }
    return $devices
}

# transimpedance, total and every generator's integrated output noise, a code at a time
proc noisebreak::read_log {path} {
    variable number
    set codes {}
    set code ""
    set index 0
    foreach line [split [slurp $path] \n] {
        incr index
        if {[regexp {^zt_g(\d) = (\S+)$} $line -> code zt]} {
            if {![regexp $number $zt] || $zt <= 0} {
                prbs::fail "$path:$index: transimpedance '$zt' is not a positive number" DATA
            }
            dict set codes $code [dict create zt $zt generators {}]
        } elseif {[regexp {^onoise_total(\S*) = (.*)$} $line -> name value]} {
            if {$code eq ""} {
                prbs::fail "$path:$index: noise before any transimpedance" DATA
            }
            if {![regexp $number $value]} {
                prbs::fail "$path:$index: '$value' is not a number" DATA
            }
            if {$name eq ""} {
                dict set codes $code total $value
            } else {
                dict set codes $code generators $name $value
            }
        }
    }
    if {[dict size $codes] == 0} {
        prbs::fail "$path holds no noise run" DATA
    }
    dict for {code run} $codes {
        if {![dict exists $run total] || [dict size [dict get $run generators]] == 0} {
            prbs::fail "$path: code $code has no total or no device noise" DATA
        }
    }
    return $codes
}

# a run of the noise testbench covers every gain code, so one cut short fails
proc noisebreak::complete {codes path} {
    set missing {}
    foreach code {0 1 2 3} {
        if {![dict exists $codes $code]} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        prbs::fail "$path: no noise at code [join $missing {, }]" DATA
    }
    return $codes
}

# squared noise of each device; a generator inside a device already listed is skipped
proc noisebreak::group {generators devices} {
    set groups {}
    dict for {name value} $generators {
        if {[regexp {^(.*)(\.[^.]+|_thermal|_1overf)$} $name -> parent]
                && [dict exists $generators $parent]} {
            continue
        }
        if {![regexp {^[._][mr]?\.?xcore\.(.*)$} $name -> path]
                && ![regexp {^[._][mr]?\.?(x.*)$} $name -> path]} {
            prbs::fail "cannot place the generator '$name'" DATA
        }
        set instance [lindex [split $path .] 0]
        if {[dict exists $devices $instance]} {
            set key [dict get $devices $instance]
        } else {
            regsub {\.(m?sky130_fd_pr__\S*|(x0\.)?r(body|head)\S*)$} $path {} key
        }
        if {![dict exists $groups $key]} {
            dict set groups $key 0.0
        }
        dict set groups $key [expr {[dict get $groups $key] + $value * $value}]
    }
    return $groups
}

proc noisebreak::report {codes devices count} {
    set lines {}
    dict for {code run} $codes {
        dict with run {}
        lappend lines [format "code %s: transimpedance %.0f ohm, output %.1f uV, input-referred %.1f nA" \
                $code $zt [expr {$total * 1e6}] [expr {$total / $zt * 1e9}]]
        set groups [group $generators $devices]
        set sum [tcl::mathop::+ {*}[dict values $groups]]
        set ranked [lsort -stride 2 -index 1 -real -decreasing $groups]
        foreach {key square} [lrange $ranked 0 [expr {2 * $count - 1}]] {
            set rms [expr {sqrt($square)}]
            lappend lines [format "  %7.1f uV %6.1f nA %5.1f %%  %s" [expr {$rms * 1e6}] \
                    [expr {$rms / $zt * 1e9}] [expr {100 * $square / $sum}] $key]
        }
    }
    return [join $lines \n]
}

# the testbench's own deck and netlist, with ngspice's per-device summary
proc noisebreak::run {dir} {
    set deck [slurp [file join $dir run.sp]]
    set start [string first .control $deck]
    set end [string first .endc $deck]
    if {$start < 0 || $end < $start} {
        prbs::fail "[file join $dir run.sp] has no control section" DATA
    }
    set init [file normalize [file join $dir .. .. .. spice]]
    if {![file isfile [file join $init .spiceinit]]} {
        prbs::fail "no signoff start-up file in $init" DATA
    }
    set control {.control
optran 1 1 1 0 0 0
foreach code 0 1 2 3
  alterparam code = $code
  reset
  ac lin 1 10meg 10meg
  let zt10 = mag(v(outp) - v(outn))
  echo "zt_g$code = $&zt10"
  noise v(outp, outn) ilight dec 40 1k 250meg 1
  print all
  destroy all
end
}
    set out [open [file join $dir breakdown.sp] w]
    puts -nonewline $out "[string range $deck 0 [expr {$start - 1}]]$control[string range $deck $end end]"
    close $out
    set ::env(SPICE_USERINIT_DIR) $init
    if {[catch {exec ngspice -b breakdown.sp > [file join $dir breakdown.log] 2> [file join $dir breakdown.err] \
            << "" } message]} {
        prbs::fail "ngspice failed on [file join $dir breakdown.sp]: $message" DATA
    }
    return [file join $dir breakdown.log]
}

proc noisebreak::main {arguments} {
    variable options
    variable defaults
    variable usage
    if {[catch {
        set settings [prbs::parse $arguments $options $defaults]
        set dir [file normalize [dict get $settings dir]]
        set devices [devices [file join $dir cells.spice]]
        set here [pwd]
        cd $dir
        set log [run $dir]
        cd $here
        set text [report [complete [read_log $log] $log] $devices [dict get $settings count]]
    } message failure]} {
        return [prbs::complain noisebreak.tcl $message $failure $usage]
    }
    puts $text
    return 0
}

if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [noisebreak::main $::argv]
}
