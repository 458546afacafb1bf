# ==============================================================================
# margins.test    Saturation margins from node voltages
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches margins.tcl]

set table [tresd::kit::load [file join $root kit fit.tsv]]
set sizes [dict create \
    pair_n   {w 4.00  l 4.00}   pair_p   {w 9.90  l 4.00} \
    shift_n  {w 2.00  l 20.00}  shift_p  {w 3.96  l 16.00} \
    stack_n  {w 2.00  l 20.00}  stack_p  {w 3.96  l 16.00} \
    mirror_n {w 4.00  l 4.00}   mirror_p {w 9.90  l 4.00} \
    feed_p   {w 4.00  l 20.00}  feed_n   {w 5.00  l 20.00} \
    follow_n {w 16.00 l 16.00}  sink_n   {w 16.00 l 16.00}]

# node voltages of a tt standby, out at vdd/2
set standing {vss 0.0 vdd 3.3 vcap 2.148 vin 0.930 vg 0.930 ibias 2.241 gp 2.241 bn 2.489 n5 0.930
              p6 2.241 bp 0.649 nd 1.077 pf 1.726 out 1.65}

proc log_file {text} {
    set path [file join [temporaryDirectory] run.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

test margins-voltages "every net reads from the run log" -body {
    set text ""
    dict for {net value} $standing {
        if {$net ne "vss"} {append text "v_$net = $value\n"}
    }
    dict get [margins::voltages [log_file $text]] gp
} -result 2.241

test margins-voltages-missing "a net missing from the log fails" -body {
    margins::voltages [log_file "v_vdd = 3.3\nv_vcap = 2.1\nv_vin = 0.9\n"]
} -returnCodes error -match glob -result "*no value of v_vg"

test margins-voltages-no-capacitor "a log without the capacitor node fails" -body {
    set text ""
    dict for {net value} $standing {
        if {$net ni {vss vcap}} {append text "v_$net = $value\n"}
    }
    margins::voltages [log_file $text]
} -returnCodes error -match glob -result "*no value of v_vcap"

test margins-voltages-no-feed "a log without the feed nodes nd and pf fails" -body {
    set text ""
    dict for {net value} $standing {
        if {$net ni {vss nd pf}} {append text "v_$net = $value\n"}
    }
    margins::voltages [log_file $text]
} -returnCodes error -match glob -result "*no value of v_nd"

test margins-voltages-garbled "a garbled value fails" -body {
    set text ""
    dict for {net value} $standing {
        if {$net ne "vss"} {append text "v_$net = [expr {$net eq "bp" ? "0.9x" : $value}]\n"}
    }
    margins::voltages [log_file $text]
} -returnCodes error -match glob -result "*v_bp is '0.9x', not a finite number"

test margins-voltages-no-file "a missing log fails" -body {
    margins::voltages [file join [temporaryDirectory] none.log]
} -returnCodes error -match glob -result "*none.log*"

test margins-sizes-garbled "a garbled sizes line fails" -body {
    margins::sizes [log_file "pair_n {w 4.00 l 4.00}\npair_p w 9.9\n"]
} -returnCodes error -match glob -result "*garbled line*"

test margins-standby-missing "a parameter file without isb fails" -body {
    margins::standby [log_file ".param cap = 1e-11\n"]
} -returnCodes error -match glob -result "*no value of isb"

test margins-environment "a run without SIGNOFF_DIR fails" -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
} -body {
    margins::main
} -cleanup {
    array set env $saved
} -returnCodes error -result "SIGNOFF_DIR is not set"

# ------------------------------------------------------------------------------
# Least margin
# ------------------------------------------------------------------------------

test margins-low-out "out near vss makes XM1 the least" -body {
    lrange [margins::smallest $table $sizes tt 1e-6 [dict replace $standing out 0.3]] 0 1
} -result {XM1 pair_n}

test margins-high-out "out near vdd makes XM2 the least" -body {
    lrange [margins::smallest $table $sizes tt 1e-6 [dict replace $standing out 3.0]] 0 1
} -result {XM2 pair_p}

test margins-low-bp "bp near vss makes the current source XNS the least" -body {
    lrange [margins::smallest $table $sizes tt 1e-6 [dict replace $standing bp 0.1]] 0 1
} -result {XNS mirror_n}

test margins-high-bn "bn near vdd makes the chain's current source XPS the least" -body {
    lrange [margins::smallest $table $sizes tt 1e-6 [dict replace $standing bn 3.2]] 0 1
} -result {XPS mirror_p}

# gm of pair_n at tt and 1 uA in the fit is 12.10 uS, so 2 I / gm is 165.3 mV
# and XM1 at 0.3 V keeps 134.7 mV.
test margins-hand "XM1's margin matches the hand figure within 1 mV" -body {
    set margin [lindex [margins::smallest $table $sizes tt 1e-6 [dict replace $standing out 0.3]] 2]
    expr {abs($margin - 0.1347) < 1e-3}
} -result 1

file delete [file join [temporaryDirectory] run.log]
cleanupTests
