#!/usr/bin/env tclsh
# ==============================================================================
# margins.tcl    Saturation margins of srd_expander from its node voltages
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root tresd]]
package require tresd::kit
package require tresd::expander
source [file join $root benches parameters.tcl]
source [file join $root benches runlog.tcl]

namespace eval margins {
    variable nets {vdd vcap vin vg ibias gp bn n5 p6 bp nd pf out}
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc margins::voltages {log} {
    variable nets
    set text [runlog::text $log]
    set voltages [dict create vss 0.0]
    foreach net $nets {
        dict set voltages $net [runlog::value $text $log v_$net]
    }
    return $voltages
}

proc margins::sizes {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sizes [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2 || [catch {dict get [lindex $line 1] w}]} {
            return -code error "$path: garbled line '$line'"
        }
        dict set sizes [lindex $line 0] [lindex $line 1]
    }
    return $sizes
}

proc margins::standby {path} {
    parameters::value $path isb
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

# tresd's own margin rule, on simulated node voltages in place of its
# predicted ones
proc margins::smallest {table sizes corner standby voltages} {
    tresd::expander::least [tresd::expander::margins $table $sizes $corner $standby $voltages]
}

proc margins::main {} {
    global root
    set settings [runlog::settings {SIGNOFF_DIR SIGNOFF_CORNER}]
    set voltages [voltages [file join [dict get $settings SIGNOFF_DIR] run.log]]
    set table    [tresd::kit::load [file join $root kit fit.tsv]]
    set sizes    [sizes [file join $root build tresd srd_expander.dict]]
    set standby  [standby [file join $root build tresd srd_lpf1.param]]
    lassign [smallest $table $sizes [dict get $settings SIGNOFF_CORNER] $standby $voltages] device role margin
    puts "* smallest saturation margin at $device ($role)"
    puts [format "margin_min_mv = %.1f" [expr {1e3 * $margin}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {margins::main} message]} {
        puts stderr "margins.tcl: $message"
        exit 1
    }
}
