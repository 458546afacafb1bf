# ==============================================================================
# runlog.test    Figures read from written logs
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches runlog.tcl]

test runlog-value "a value among other lines reads as printed" -body {
    runlog::value "Doing analysis\nfc_khz = 1.9900060000e+02\nsignal_hz = 1.99e+04\n" run.log signal_hz
} -result 1.99e+04

test runlog-prefix "a name that only ends another is not read" -body {
    list [catch {runlog::value "low_signal_hz = 3\n" run.log signal_hz} message] $message
} -result {1 {run.log: no value of signal_hz}}

foreach {name text pattern} {
    missing  "fc_khz = 199\n"                      "run.log: no value of signal_hz"
    twice    "signal_hz = 1\nsignal_hz = 2\n"      "run.log: 2 values of signal_hz"
    garbled  "signal_hz = 1.9e+04Hz\n"             "run.log: signal_hz is '1.9e+04Hz', not a finite number"
    nan      "signal_hz = nan\n"                   "run.log: signal_hz is 'nan', not a finite number"
    infinite "signal_hz = 1e999\n"                 "run.log: signal_hz is '1e999', not a finite number"
    empty    "signal_hz =\n"                       "run.log: no value of signal_hz"
    split    "signal_hz =\n2.0\n"                  "run.log: no value of signal_hz"
} {
    test runlog-$name "a log with $name fails" -body {
        list [catch {runlog::value $text run.log signal_hz} message] $message
    } -result [list 1 $pattern]
}

test runlog-settings "the variables named are read from the environment" -body {
    set env(RUNLOG_FIRST) 1
    set env(RUNLOG_SECOND) two
    runlog::settings {RUNLOG_FIRST RUNLOG_SECOND}
} -cleanup {unset env(RUNLOG_FIRST) env(RUNLOG_SECOND)} -result {RUNLOG_FIRST 1 RUNLOG_SECOND two}

test runlog-settings-missing "a variable that is not set fails" -body {
    set env(RUNLOG_FIRST) 1
    list [catch {runlog::settings {RUNLOG_FIRST RUNLOG_NONE}} message] $message
} -cleanup {unset env(RUNLOG_FIRST)} -result {1 {RUNLOG_NONE is not set}}

test runlog-no-file "a missing log fails" -body {
    list [catch {runlog::text [file join [temporaryDirectory] nothere.log]} message] $message
} -match glob -result {1 {*nothere.log does not exist}}

cleanupTests
