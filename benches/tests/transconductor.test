# ==============================================================================
# transconductor.test    GM1 figures of the DC bench's script
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches transconductor.tcl]

set table [tresd::kit::load [file join $root kit fit.tsv]]
set sizes [dict create \
    input_p      {w 19.10  l 8.00  nf 1} \
    tail_p       {w 40.00  l 4.00  nf 2} \
    tail_copy_p  {w 40.00  l 4.00  nf 2} \
    output_p     {w 120.00 l 6.00  nf 6} \
    load_n       {w 15.00  l 20.00 nf 1} \
    match_p      {w 40.00  l 4.00  nf 2}]
set parameters {ib_min 1e-7 ib_nom 1e-6 ib_max 1e-5}

# A tt run at 3.3 V, as the bench prints it
set printed {
    gm1_100n_us = 1.9463  gm1_1u_us = 14.385  gm1_10u_us = 54.985  delay_ns = 186.8
    v_vdd_top = 3.3  v_cs_top = 2.61  v_da_top = 1.3194  v_db_top = 1.3194  v_dc_top = 2.1242  v_x_top = 2.677  v_out_top = 2.7
    v_vdd_bottom = 3.3  v_cs_bottom = 1.9649  v_da_bottom = 1.3238  v_db_bottom = 1.3238  v_dc_bottom = 2.1228  v_x_bottom = 2.2302  v_out_bottom = 1.6
}

proc log_file {pairs} {
    set path [file join [temporaryDirectory] run.log]
    set channel [open $path w]
    foreach {name equals value} $pairs {
        puts $channel "$name = $value"
    }
    close $channel
    return $path
}

proc without {pairs name} {
    set kept {}
    foreach {key equals value} $pairs {
        if {$key ne $name} {lappend kept $key $equals $value}
    }
    return $kept
}

proc changed {pairs name new} {
    set kept {}
    foreach {key equals value} $pairs {
        lappend kept $key $equals [expr {$key eq $name ? $new : $value}]
    }
    return $kept
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

test transconductor-voltages "both operating points read from the run log" -body {
    set voltages [transconductor::voltages [log_file $printed]]
    list [dict get $voltages top cs] [dict get $voltages bottom out]
} -result {2.61 1.6}

test transconductor-voltages-missing "a node missing from one operating point fails" -body {
    transconductor::voltages [log_file [without $printed v_dc_bottom]]
} -returnCodes error -match glob -result "*no value of v_dc_bottom"

test transconductor-voltages-x "a missing drain of XPC fails" -body {
    transconductor::voltages [log_file [without $printed v_x_top]]
} -returnCodes error -match glob -result "*no value of v_x_top"

test transconductor-voltages-garbled "a garbled node voltage fails" -body {
    transconductor::voltages [log_file [changed $printed v_cs_top 2.5x]]
} -returnCodes error -match glob -result "*v_cs_top is '2.5x', not a finite number"

test transconductor-measured-missing "a missing gm figure fails" -body {
    transconductor::measured [log_file [without $printed gm1_10u_us]]
} -returnCodes error -match glob -result "*no value of gm1_10u_us"

test transconductor-delay-missing "a missing delay fails" -body {
    transconductor::measured [log_file [without $printed delay_ns]]
} -returnCodes error -match glob -result "*no value of delay_ns"

test transconductor-delay-error "the delay's error is the measured delay against tresd's at I_B nominal" -body {
    set log [log_file $printed]
    set text [transconductor::report $table $sizes tt $parameters [transconductor::measured $log] [transconductor::voltages $log]]
    regexp -line {^delay_error_pct = (\S+)$} $text -> error
    set predicted [tresd::transconductor::delay $table $sizes tt 1e-6]
    expr {abs($error - 100.0 * (186.8e-9 / $predicted - 1.0)) < 1e-3}
} -result 1

test transconductor-log-missing "a missing run log fails" -body {
    transconductor::voltages [file join [temporaryDirectory] none run.log]
} -returnCodes error -match glob -result "*run.log does not exist"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test transconductor-error "the gm error is the measured gm against tresd's at the same current" -body {
    set log [log_file $printed]
    set text [transconductor::report $table $sizes tt $parameters [transconductor::measured $log] [transconductor::voltages $log]]
    regexp -line {^gm1_error_1u_pct = (\S+)$} $text -> error
    set predicted [tresd::transconductor::gm $table $sizes tt 1e-6]
    expr {abs($error - 100.0 * (14.385e-6 / $predicted - 1.0)) < 1e-3}
} -result 1

test transconductor-margin-hand "the tail's margin is vdd less cs at the top less 2 I / gm" -body {
    set voltages [transconductor::voltages [log_file $printed]]
    set tail [tresd::transconductor::point $table $sizes tail_p tt 1e-5]
    set entry [lsearch -inline -index 0 [tresd::transconductor::drops $table $sizes tt 1e-5 $voltages] XT1]
    expr {abs([lindex $entry 2] - (3.3 - 2.61 - [dict get $tail saturation])) < 1e-9}
} -result 1

test transconductor-margin-xpc "XPC's margin is vdd less its drain x at the top less 2 I / gm" -body {
    set voltages [transconductor::voltages [log_file $printed]]
    set output [tresd::transconductor::point $table $sizes output_p tt 1e-5]
    set entry [lsearch -inline -index 0 [tresd::transconductor::drops $table $sizes tt 1e-5 $voltages] XPC]
    expr {abs([lindex $entry 2] - (3.3 - 2.677 - [dict get $output saturation])) < 1e-9}
} -result 1

# x at the top placed 1 mV either side of XPC's saturation edge
foreach {side shift sign} {inside 0.001 1 outside -0.001 -1} {
    test transconductor-margin-xpc-$side "XPC 1 mV $side saturation is the least, with a margin of that sign" -body {
        set output [tresd::transconductor::point $table $sizes output_p tt 1e-5]
        set x [expr {3.3 - [dict get $output saturation] - $shift}]
        set log [log_file [changed $printed v_x_top $x]]
        set text [transconductor::report $table $sizes tt $parameters [transconductor::measured $log] [transconductor::voltages $log]]
        regexp -line {^margin_min_mv = (\S+)$} $text -> margin
        regexp -line {^\* smallest saturation margin at (\S+)} $text -> device
        list $device [expr {$margin * $sign > 0}]
    } -result {XPC 1}
}

# cs at the top placed 1 mV either side of the tail's saturation edge
foreach {side shift sign} {inside 0.001 1 outside -0.001 -1} {
    test transconductor-margin-$side "a tail 1 mV $side saturation prints a margin of that sign" -body {
        set tail [tresd::transconductor::point $table $sizes tail_p tt 1e-5]
        set cs [expr {3.3 - [dict get $tail saturation] - $shift}]
        set log [log_file [changed $printed v_cs_top $cs]]
        set text [transconductor::report $table $sizes tt $parameters [transconductor::measured $log] [transconductor::voltages $log]]
        regexp -line {^margin_min_mv = (\S+)$} $text -> margin
        regexp -line {^\* smallest saturation margin at (\S+)} $text -> device
        list $device [expr {$margin * $sign > 0}]
    } -result {XT1 1}
}

file delete [file join [temporaryDirectory] run.log]
cleanupTests
