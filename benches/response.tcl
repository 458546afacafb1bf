#!/usr/bin/env tclsh
# ==============================================================================
# response.tcl    Cutoff against tresd's prediction at the same corner
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches parameters.tcl]
source [file join $root benches runlog.tcl]
source [file join $root kit corners.tcl]

namespace eval response {}

# fc_khz of the response deck's log
proc response::measured {log} {
    set value [runlog::value [runlog::text $log] $log fc_khz]
    if {$value <= 0} {
        return -code error "$log: no positive value of fc_khz"
    }
    expr {1e3 * $value}
}

# tresd's cutoff at corner, in Hz
proc response::predicted {param corner} {
    set value [parameters::value $param fc_$corner]
    if {![corners::finite $value] || $value <= 0} {
        return -code error "$param: fc_$corner is $value, not a positive number"
    }
    return $value
}

proc response::report {measured predicted} {
    join [list \
        [format "fc_tresd_khz = %.4f" [expr {1e-3 * $predicted}]] \
        [format "fc_corner_error_pct = %.3f" [expr {100.0 * ($measured / $predicted - 1.0)}]]] \n
}

proc response::main {} {
    global root
    set settings  [runlog::settings {SIGNOFF_DIR SIGNOFF_CORNER}]
    set measured  [measured [file join [dict get $settings SIGNOFF_DIR] run.log]]
    set predicted [predicted [file join $root build tresd srd_lpf1.param] [dict get $settings SIGNOFF_CORNER]]
    puts [report $measured $predicted]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {response::main} message]} {
        puts stderr "response.tcl: $message"
        exit 1
    }
}
