# ==============================================================================
# tuning.test    The tuning bench against a pole that follows I_B
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches tests stub.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# The stand-in's pole is 100 kHz at 1 uA, so 10 kHz at 100 nA and 1 MHz at
# 10 uA, and tresd's file predicts low and high
proc bench {tail low high} {
    stub_bench tuning.sp [list isb 1.0e-06 ib_min 1.0e-07 ib_nom 1.0e-06 ib_max 1.0e-05 \
                              fc_ib_min $low fc_ib_max $high] \
        [stub_cases lpf1_stub.sp gm1_stub.sp] [list stub_fc 100e3 stub_gain 1.0 stub_tail $tail]
}

# ------------------------------------------------------------------------------
# Ratio and cutoffs
# ------------------------------------------------------------------------------

# A hundredfold current moves the pole a hundredfold. Swapping the two
# currents would read 0.01, and halving either end 50 or 200.
test tuning-ratio "the cutoff ratio of a pole that follows I_B reads 100" -constraints ngspice -body {
    set figures [bench 1.0 10e3 1e6]
    list [near [dict get $figures fc_ratio] 100.0 0.5] [near [dict get $figures fc_low_khz] 10.0 0.05] \
        [near [dict get $figures fc_high_khz] 1000.0 5.0]
} -result {1 1 1}

test tuning-errors "predictions of 20 kHz and 500 kHz read -50 % and +100 %" -constraints ngspice -body {
    set figures [bench 1.0 20e3 500e3]
    list [near [dict get $figures fc_low_error_pct] -50.0 0.3] [near [dict get $figures fc_high_error_pct] 100.0 1.0]
} -result {1 1}

test tuning-peaking "a first order shows no peaking at the top of the range" -constraints ngspice -body {
    near [dict get [bench 1.0 10e3 1e6] peaking_high_db] 0.0 0.01
} -result 1

# ------------------------------------------------------------------------------
# GM1's tail
# ------------------------------------------------------------------------------

# The stand-in steers stub_tail times 2 I_B each way: 220 nA and 22 uA at
# 1.1, 180 nA and 18 uA at 0.9
foreach {name tail low high error} {
    long   1.1  220.0  22.0  10.0
    short  0.9  180.0  18.0  -10.0
} {
    test tuning-tail-$name "a tail of $tail times 2 I_B reads $low nA and $high uA" -constraints ngspice -body {
        set figures [bench $tail 10e3 1e6]
        list [near [dict get $figures tail_low_na] $low 0.5] [near [dict get $figures tail_high_ua] $high 0.05] \
            [near [dict get $figures tail_low_error_pct] $error 0.2] [near [dict get $figures tail_high_error_pct] $error 0.2]
    } -result {1 1 1 1}
}

# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

test tuning-no-parameters "a missing parameter file prints no figure" -constraints ngspice -body {
    set figures [stub_bench tuning.sp none [stub_cases lpf1_stub.sp gm1_stub.sp] {stub_fc 100e3 stub_gain 1.0}]
    list [dict exists $figures fc_ratio] [dict exists $figures fc_low_khz] [dict exists $figures tail_low_na]
} -result {0 0 0}

test tuning-no-fall "a pole past the sweep prints no ratio" -constraints ngspice -body {
    set figures [stub_bench tuning.sp [list isb 1.0e-06 ib_min 1.0e-07 ib_nom 1.0e-06 ib_max 1.0e-05 \
                                           fc_ib_min 1e4 fc_ib_max 1e6] \
                     [stub_cases lpf1_stub.sp gm1_stub.sp] {stub_fc 1e9 stub_gain 1.0}]
    list [dict exists $figures fc_low_khz] [dict exists $figures fc_ratio]
} -result {0 0}

cleanupTests
