# ==============================================================================
# distortion.test    The distortion bench against a known square term
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

source [file join $root benches tests stub.tcl]
source [file join $root benches distortion.tcl]

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The bench and its THD script on the stand-in with a square term, a pole
# and a standby current given, or no parameter file for none
proc bench {square pole standby {edits {}}} {
    set parameters none
    if {$standby ne "none"} {
        set parameters [list isb $standby ib_nom 1.0e-06]
    }
    stub_bench distortion.sp $parameters [stub_cases square_stub.sp] \
        [list stub_square $square stub_fc $pole] distortion.tcl $edits
}

# THD of the stand-in by hand, 20 log10(square A h / 2 uA), with h the
# pole's gain at a tenth of its frequency
proc hand {square peak} {
    set gain [expr {1.0 / sqrt(1.01)}]
    expr {20.0 * log10($square * $peak * $gain / 2e-6)}
}

# ------------------------------------------------------------------------------
# Known square term
# ------------------------------------------------------------------------------

test distortion-hand "1 % square term at 4 uA reads the hand THD within 0.05 dB, all of it second" -constraints ngspice -body {
    set figures [bench 0.01 200e3 1e-6]
    list [near [dict get $figures thd_db] [hand 0.01 4e-6] 0.05] \
         [near [dict get $figures h2_db] [hand 0.01 4e-6] 0.05] \
         [expr {[dict get $figures h3_db] < -80}] \
         [near [dict get $figures output_peak_ua] [expr {4.0 / sqrt(1.01)}] 0.002] \
         [near [dict get $figures gain_signal_db] [expr {-10.0 * log10(1.01)}] 0.005]
} -result {1 1 1 1 1}

test distortion-double "twice the square term reads 6.02 dB more" -constraints ngspice -body {
    set once  [dict get [bench 0.01 200e3 1e-6] thd_db]
    set twice [dict get [bench 0.02 200e3 1e-6] thd_db]
    near [expr {$twice - $once}] 6.0206 0.05
} -result 1

test distortion-frequency "the sine sits at a tenth of the cutoff the AC run finds" -constraints ngspice -body {
    set high [bench 0.01 200e3 1e-6]
    set low  [bench 0.01 50e3 1e-6]
    list [near [dict get $high signal_hz] 20e3 20] [near [dict get $low signal_hz] 5e3 5] \
         [near [dict get $low thd_db] [dict get $high thd_db] 0.05]
} -result {1 1 1}

# A drive read from anywhere but the parameter file would stay at 4 uA.
test distortion-standby "a standby of 2 uA in the parameter file drives 8 uA, 6.02 dB more THD" -constraints ngspice -body {
    set figures [bench 0.01 200e3 2e-6]
    list [near [dict get $figures input_peak_ua] 8.0 1e-6] \
         [near [dict get $figures output_peak_ua] [expr {8.0 / sqrt(1.01)}] 0.004] \
         [near [dict get $figures thd_db] [hand 0.01 8e-6] 0.05]
} -result {1 1 1}

test distortion-clean "a stand-in with no square term reads below -90 dB" -constraints ngspice -body {
    expr {[dict get [bench 0.0 200e3 1e-6] thd_db] < -90}
} -result 1

# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

test distortion-no-parameters "a missing parameter file prints no THD" -constraints ngspice -body {
    dict exists [bench 0.01 200e3 none] thd_db
} -result 0

test distortion-short-run "a run of 11 periods prints no THD, since 12 are needed to settle and measure" -constraints ngspice -body {
    dict exists [bench 0.01 200e3 1e-6 {{.param periods = 12} {.param periods = 11}}] thd_db
} -result 0

# ------------------------------------------------------------------------------
# Script on written folders
# ------------------------------------------------------------------------------

# A folder with a log and a record of periods of a 20 kHz sine of 1 uA
# with 1 % of second harmonic. The sine grows by growth a period, and the
# harmonic sets in at the start of period onset.
proc folder {name log periods {growth 0.0} {onset 0}} {
    set place [makeDirectory $name]
    stub_write [file join $place run.log] $log
    if {$periods ne "none"} {
        set lines {}
        set count [expr {int(400 * $periods)}]
        for {set index 0} {$index <= $count} {incr index} {
            set time [expr {$index / (400 * 20e3)}]
            set phase [expr {2.0 * acos(-1) * 20e3 * $time}]
            set scale [expr {1.0 + $growth * 20e3 * $time}]
            set second [expr {20e3 * $time >= $onset ? 0.01 : 0.0}]
            lappend lines [format "%.10e %.10e" $time [expr {1e-6 * $scale * (sin($phase) + $second * sin(2 * $phase))}]]
        }
        stub_write [file join $place distortion.dat] "[join $lines \n]\n"
    }
    return $place
}

set good "signal_hz = 2.0000000000e+04\ninput_peak_ua = 1.0000000000e+00\n"

test distortion-script "a written folder of 12 periods reads -40 dB" -body {
    set figures [distortion::figures [folder script $good 12]]
    list [near [dict get $figures thd_db] -40.0 0.01] [near [dict get $figures gain_signal_db] 0.0 0.001]
} -cleanup {removeDirectory script} -result {1 1}

# A growth of g a period moves the fundamental by about 4 g from the window
# before the last to the last, against a bound of 0.01 %.
test distortion-script-settled "a sine that moves 0.0096 % between the last two windows passes and one of 0.0104 % fails" -body {
    set slow [folder slow $good 12 2.4e-5]
    set fast [folder fast $good 12 2.6e-5]
    list [catch {distortion::figures $slow}] [catch {distortion::figures $fast} message] \
         [string match "*not settled, the fundamental moved +0.010 %*" $message]
} -cleanup {removeDirectory slow; removeDirectory fast} -result {0 1 1}

test distortion-script-late "a harmonic that sets in within the last 4 periods fails as not settled" -body {
    list [catch {distortion::figures [folder late $good 12 0.0 10]} message] \
         [string match "*not settled*THD +0.*points*" $message]
} -cleanup {removeDirectory late} -result {1 1}

foreach {name log periods pattern} [list \
    short    $good                                                     11.9  "*11.900 periods recorded, 12 are needed*" \
    no-log   none                                                      12    "*run.log does not exist" \
    no-data  $good                                                     none  "*distortion.dat: no such record" \
    garbled  "signal_hz = 2.0e+04x\ninput_peak_ua = 1.0\n"             12    "*signal_hz is '2.0e+04x', not a finite number" \
    twice    "signal_hz = 2.0e+04\nsignal_hz = 2.0e+04\ninput_peak_ua = 1.0\n" 12 "*2 values of signal_hz" \
    no-drive "signal_hz = 2.0e+04\n"                                   12    "*no value of input_peak_ua" \
    zero     "signal_hz = 0\ninput_peak_ua = 1.0\n"                    12    "*is not a sine"] {
    test distortion-script-$name "a folder with $name fails" -body {
        set place [folder $name $log $periods]
        if {$log eq "none"} {
            file delete [file join $place run.log]
        }
        list [catch {distortion::figures $place} message] $message
    } -cleanup {removeDirectory $name} -match glob -result [list 1 $pattern]
}

cleanupTests
