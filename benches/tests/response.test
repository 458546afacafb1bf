# ==============================================================================
# response.test    The response bench against a first order of known pole
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

test response-tool "ngspice is installed" -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

source [file join $root benches tests stub.tcl]

# Run the bench on the stand-in with its pole and gain, and a parameter
# file that predicts predicted Hz, or none. Returns the figures by name.
proc bench {pole gain predicted} {
    set parameters none
    if {$predicted ne "none"} {
        set parameters [list isb 1.0e-06 ib_nom 1.0e-06 fc_tt $predicted]
    }
    stub_bench response.sp $parameters [stub_cases lpf1_stub.sp] [list stub_fc $pole stub_gain $gain]
}

# ------------------------------------------------------------------------------
# Cutoff and gain
# ------------------------------------------------------------------------------

test response-pole "a pole at the prediction reads as itself, with no error and unit gain" -constraints ngspice -body {
    set figures [bench 200e3 1.0 200e3]
    list [near [dict get $figures fc_khz] 200.0 0.2] [near [dict get $figures fc_error_pct] 0.0 0.1] \
        [near [dict get $figures dc_gain_db] 0.0 0.01]
} -result {1 1 1}

test response-half "a pole at half the prediction reads -50 %" -constraints ngspice -body {
    set figures [bench 100e3 1.0 200e3]
    list [near [dict get $figures fc_khz] 100.0 0.1] [near [dict get $figures fc_error_pct] -50.0 0.1]
} -result {1 1}

test response-double "a pole at twice the prediction reads +100 %" -constraints ngspice -body {
    near [dict get [bench 400e3 1.0 200e3] fc_error_pct] 100.0 0.2
} -result 1

# 20 log10(0.5) = -6.0206 dB. A bench that took -3 dB absolute would find
# the pole at no frequency, and one that read the gain at the pole would
# print -9.03 dB.
test response-gain-half "at a gain of one half the cutoff is still taken 3 dB under the DC gain" -constraints ngspice -body {
    set figures [bench 150e3 0.5 200e3]
    list [near [dict get $figures dc_gain_db] -6.0206 0.01] [near [dict get $figures fc_khz] 150.0 0.15]
} -result {1 1}

test response-gain-double "a gain of two reads +6.02 dB" -constraints ngspice -body {
    near [dict get [bench 150e3 2.0 200e3] dc_gain_db] 6.0206 0.01
} -result 1

test response-sense "an inverting stand-in reads the same magnitude" -constraints ngspice -body {
    set figures [bench 150e3 -1.0 200e3]
    list [near [dict get $figures dc_gain_db] 0.0 0.01] [near [dict get $figures fc_khz] 150.0 0.15]
} -result {1 1}

# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

test response-no-fall "a response that never falls 3 dB within the sweep prints no cutoff" -constraints ngspice -body {
    set figures [bench 1e9 1.0 200e3]
    list [dict exists $figures fc_khz] [dict exists $figures fc_error_pct]
} -result {0 0}

test response-no-parameters "a missing parameter file prints no figure" -constraints ngspice -body {
    set figures [bench 200e3 1.0 none]
    list [dict exists $figures fc_khz] [dict exists $figures fc_error_pct] [dict exists $figures dc_gain_db]
} -result {0 0 0}

# ------------------------------------------------------------------------------
# Error at the same corner (post script)
# ------------------------------------------------------------------------------

source [file join $root benches response.tcl]

proc post_folder {name log param} {
    set folder [makeDirectory response-post-$name]
    if {$log ne "none"} {
        stub_write [file join $folder run.log] $log
    }
    if {$param ne "none"} {
        stub_write [file join $folder srd_lpf1.param] $param
    }
    return $folder
}

# 210 kHz measured against 200 kHz predicted is +5 %, and the reverse -4.762 %
foreach {name measured predicted error} {
    over   210.0  200e3  5.000
    under  200.0  210e3  -4.762
} {
    test response-post-$name "$measured kHz against [expr {$predicted / 1e3}] kHz reads $error %" -body {
        set folder [post_folder $name "fc_khz = $measured\n" ".param fc_slow_hot   = $predicted\n"]
        set text [response::report [response::measured [file join $folder run.log]] \
                      [response::predicted [file join $folder srd_lpf1.param] slow_hot]]
        removeDirectory response-post-$name
        regexp -line {^fc_corner_error_pct = (\S+)$} $text -> value
        set value
    } -result $error
}

foreach {name log param pattern} {
    log-missing   none                   ".param fc_tt = 2e5\n"   "*run.log does not exist"
    log-empty     ""                     ".param fc_tt = 2e5\n"   "*no value of fc_khz"
    log-garbled   "fc_khz = 2.1e+02x\n" ".param fc_tt = 2e5\n"   "*fc_khz is '2.1e+02x', not a finite number"
    log-negative  "fc_khz = -210\n"     ".param fc_tt = 2e5\n"   "*no positive value of fc_khz"
    param-corner  "fc_khz = 210\n"      ".param fc_slow_hot = 2e5\n"  "*no value of fc_tt"
    param-zero    "fc_khz = 210\n"      ".param fc_tt = 0\n"     "*fc_tt is 0, not a positive number"
} {
    test response-post-stop-$name "the post script stops ($name)" -body {
        set folder [post_folder $name [subst $log] [subst $param]]
        set code [catch {response::predicted [file join $folder srd_lpf1.param] tt} message]
        if {!$code} {
            set code [catch {response::measured [file join $folder run.log]} message]
        }
        removeDirectory response-post-$name
        list $code [string match $pattern $message]
    } -result {1 1}
}

cleanupTests
