source [file join [file dirname [file normalize [info script]]] optable.tcl]

proc run_corners {} {
    cd $optable::root
    set logs [file join build op]
    file delete -force $logs
    file mkdir $logs

    # copy each log out before the next corner starts, because every run of
    # the bench writes to the same folder
    foreach corner [optable::corners $optable::limits] {
        set log [file join build signoff habrix.sim.op spec op $corner run.log]
        file delete -force $log
        if {[catch {exec signoff sim signoff/habrix.toml op --corner $corner --schematic \
                >@ stdout 2>@ stderr} message failure]} {
            set code [dict get $failure -errorcode]
            if {[lindex $code 0] eq "CHILDSTATUS"} {
                set message "exit status [lindex $code 2]"
            }
            optable::fail "signoff sim failed at corner $corner ($message),\
                    see $log"
        }
        if {![file isfile $log]} {
            optable::fail "signoff sim left no log at corner $corner ($log)"
        }
        file copy $log [file join $logs $corner.log]
    }
    return $logs
}

if {[catch {run_corners} logs failure]} {
    if {[lindex [dict get $failure -errorcode] 0] eq "HABRIX"} {
        puts stderr "op.tcl: $logs"
    } else {
        puts stderr "op.tcl: [dict get $failure -errorinfo]"
    }
    exit 1
}
exit [optable::main [list -logs $logs -out [file join doc operating_point.rst]]]
