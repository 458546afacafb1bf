#!/usr/bin/env tclsh
# ==============================================================================
# distortion.tcl    THD of the distortion bench's output current
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches runlog.tcl]
source [file join $root benches thd.tcl]

namespace eval distortion {
    variable settle   8
    variable measured 4
    variable last     9
    variable drift    1e-4
    variable spread   0.01
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# THD of the record over the last periods, after the run has settled. The
# window before the last must give the same fundamental within drift and
# the same THD within spread percentage points, or the run has not settled.
proc distortion::figures {folder} {
    variable settle
    variable measured
    variable last
    variable drift
    variable spread
    set log    [file join $folder run.log]
    set text   [runlog::text $log]
    set signal [runlog::value $text $log signal_hz]
    set input  [runlog::value $text $log input_peak_ua]
    if {!($signal > 0) || !($input > 0)} {
        return -code error "$log: signal of $signal Hz and $input uA is not a sine"
    }

    set record [file join $folder distortion.dat]
    lassign [thd::load $record] times
    set spanned [expr {([lindex $times end] - [lindex $times 0]) * $signal}]
    if {$spanned < $settle + $measured - 1e-3} {
        return -code error [format "%s: %.3f periods recorded, %d are needed to settle and measure" \
                                $record $spanned [expr {$settle + $measured}]]
    }
    set result  [thd::measure $record $signal $measured $last]
    set earlier [thd::measure $record $signal $measured $last $measured]
    set moved   [expr {[dict get $result amplitude] / [dict get $earlier amplitude] - 1.0}]
    set changed [expr {[dict get $result thd_pct] - [dict get $earlier thd_pct]}]
    if {abs($moved) > $drift || abs($changed) > $spread} {
        return -code error [format "%s: not settled, the fundamental moved %+.3f %% and THD %+.3f points over the last %d periods" \
                                $record [expr {100.0 * $moved}] $changed $measured]
    }
    set output [expr {1e6 * [dict get $result amplitude]}]
    set levels [dict get $result levels]
    dict create \
        thd_db         [dict get $result thd_db] \
        thd_pct        [dict get $result thd_pct] \
        output_peak_ua $output \
        gain_signal_db [expr {20.0 * log10($output / $input)}] \
        h2_db          [dict get $levels 2] \
        h3_db          [dict get $levels 3]
}

proc distortion::report {figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines [format "%s = %.4f" $name $value]
    }
    join $lines \n
}

proc distortion::main {} {
    puts [report [figures [dict get [runlog::settings SIGNOFF_DIR] SIGNOFF_DIR]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {distortion::main} message]} {
        puts stderr "distortion.tcl: $message"
        exit 1
    }
}
