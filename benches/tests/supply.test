# ==============================================================================
# supply.test    The supply bench against hand sums of branches
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches tests stub.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint netlist [file isfile [file join $root build netlist srd_lpf1.spice]]

# ------------------------------------------------------------------------------
# Stand-in
# ------------------------------------------------------------------------------

# 5 times I_B and 17 times I_SB, so that a swap of the two references moves
# the figure: 5 x 1 + 17 x 2 = 39 uA against 5 x 2 + 17 x 1 = 27 uA
proc bench {estimate} {
    stub_bench supply.sp [list isb 2.0e-06 ib_nom 1.0e-06 ib_max 1.0e-05 idd_tresd $estimate] \
        [stub_cases lpf1_stub.sp] {stub_fc 100e3 stub_gain 1.0}
}

test supply-hand "the stand-in draws 39 uA, and 84 uA at I_B = 10 uA" -constraints ngspice -body {
    set figures [bench 40e-6]
    list [near [dict get $figures idd_ua] 39.0 0.01] [near [dict get $figures idd_high_ua] 84.0 0.01] \
        [near [dict get $figures idd_tresd_ua] 40.0 0.001] [near [dict get $figures idd_error_pct] -2.5 0.01]
} -result {1 1 1 1}

test supply-estimate-low "an estimate of 30 uA reads +30 %" -constraints ngspice -body {
    near [dict get [bench 30e-6] idd_error_pct] 30.0 0.01
} -result 1

test supply-no-parameters "a missing parameter file prints no figure" -constraints ngspice -body {
    set figures [stub_bench supply.sp none [stub_cases lpf1_stub.sp] {stub_fc 100e3 stub_gain 1.0}]
    list [dict exists $figures idd_ua] [dict exists $figures idd_high_ua]
} -result {0 0}

# ------------------------------------------------------------------------------
# Drawn branches
# ------------------------------------------------------------------------------

# Every branch that leaves vdd carries one reference current. srd_bias has
# XRP and XRC. The expander has XPB, XPS, XM6, XPN, XPD, XMF, XMG, XPT1,
# XPT2 and XM2, and GM2 XMF, XMG, XPT1, XPT2 and XM2, all at I_SB. GM1 has
# XTB, XT1, XT2, XPC and XPO at I_B. That is 17 I_SB + 5 I_B.
proc branches {standby tune} {
    expr {17 * $standby + 5 * $tune}
}

# The schematic at tt, against the sum at I_B = 1 uA and at 10 uA, where a
# swap of the two references would read 175 uA
test supply-branches "the schematic at tt draws the sum of its branches within 10 %" -constraints {ngspice netlist} -body {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set figures [stub_bench supply.sp design \
                     [list ".lib $library tt" ".include [file join $root build netlist srd_lpf1.spice]"] {}]
    set nominal [expr {1e6 * [branches 1e-6 1e-6]}]
    set high    [expr {1e6 * [branches 1e-6 10e-6]}]
    puts [format "    schematic %.2f uA and %.2f uA, branches %.0f uA and %.0f uA" \
              [dict get $figures idd_ua] [dict get $figures idd_high_ua] $nominal $high]
    list [near [dict get $figures idd_ua] $nominal [expr {0.1 * $nominal}]] \
        [near [dict get $figures idd_high_ua] $high [expr {0.1 * $high}]]
} -result {1 1}

cleanupTests
