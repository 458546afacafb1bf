#!/usr/bin/env tclsh
# ==============================================================================
# transconductor.tcl    GM1 figures beside tresd's, from the DC bench
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root tresd]]
package require tresd
source [file join $root benches margins.tcl]

namespace eval transconductor {
    variable nets     {vdd cs da db dc x out}
    variable currents {100n ib_min  1u ib_nom  10u ib_max}
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Node voltages of the two operating points, top and bottom
proc transconductor::voltages {log} {
    variable nets
    set text [runlog::text $log]
    set voltages [dict create]
    foreach where {top bottom} {
        foreach net $nets {
            dict set voltages $where $net [runlog::value $text $log v_${net}_$where]
        }
    }
    return $voltages
}

proc transconductor::measured {log} {
    variable currents
    set text [runlog::text $log]
    set figures [dict create]
    foreach {label parameter} $currents {
        dict set figures $label [expr {1e-6 * [runlog::value $text $log gm1_${label}_us]}]
    }
    dict set figures delay [expr {1e-9 * [runlog::value $text $log delay_ns]}]
    return $figures
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Predicted gm at each tuning current and its error, then the least margin
# at the top of the tuning range by tresd's own rule
proc transconductor::report {table sizes corner parameters measured voltages} {
    variable currents
    set lines {}
    foreach {label parameter} $currents {
        set predicted [tresd::transconductor::gm $table $sizes $corner [dict get $parameters $parameter]]
        set error [expr {100.0 * ([dict get $measured $label] / $predicted - 1.0)}]
        lappend lines [format "gm1_tresd_%s_us = %.4f" $label [expr {1e6 * $predicted}]]
        lappend lines [format "gm1_error_%s_pct = %.3f" $label $error]
    }
    set delay [tresd::transconductor::delay $table $sizes $corner [dict get $parameters ib_nom]]
    lappend lines [format "delay_tresd_ns = %.3f" [expr {1e9 * $delay}]]
    lappend lines [format "delay_error_pct = %.3f" [expr {100.0 * ([dict get $measured delay] / $delay - 1.0)}]]
    set margins [tresd::transconductor::drops $table $sizes $corner [dict get $parameters ib_max] $voltages]
    lassign [tresd::expander::least $margins] device role margin
    lappend lines "* smallest saturation margin at $device ($role), I_B at the top of the tuning range"
    lappend lines [format "margin_min_mv = %.1f" [expr {1e3 * $margin}]]
    return [join $lines \n]
}

proc transconductor::main {} {
    global root
    set settings   [runlog::settings {SIGNOFF_DIR SIGNOFF_CORNER}]
    set log        [file join [dict get $settings SIGNOFF_DIR] run.log]
    set table      [tresd::kit::load [file join $root kit fit.tsv]]
    set sizes      [margins::sizes [file join $root build tresd srd_transconductor.dict]]
    set parameters [dict create]
    foreach name {ib_min ib_nom ib_max} {
        dict set parameters $name [parameters::value [file join $root build tresd srd_lpf1.param] $name]
    }
    puts [report $table $sizes [dict get $settings SIGNOFF_CORNER] $parameters [measured $log] [voltages $log]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {transconductor::main} message]} {
        puts stderr "transconductor.tcl: $message"
        exit 1
    }
}
