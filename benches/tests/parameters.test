# ==============================================================================
# parameters.test    Reader of tresd's parameter file
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches parameters.tcl]

proc param_file {text} {
    set path [file join [temporaryDirectory] srd_lpf1.param]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test parameters-value "a value reads by its name, not by a longer name that starts alike" -body {
    parameters::value [param_file ".param fc_tt_old = 1.0e+05\n.param fc_tt      = 2.000149e+05\n"] fc_tt
} -result 2.000149e+05

test parameters-missing-file "a missing file fails" -body {
    parameters::value [file join [temporaryDirectory] none.param] fc_tt
} -returnCodes error -match glob -result "*none.param does not exist"

test parameters-missing-name "a file without the name fails" -body {
    parameters::value [param_file ".param cap = 1e-11\n"] fc_tt
} -returnCodes error -match glob -result "*no value of fc_tt"

test parameters-garbled "a garbled value fails" -body {
    parameters::value [param_file ".param fc_tt = 2.0e5x\n"] fc_tt
} -returnCodes error -match glob -result "*no value of fc_tt"

file delete [file join [temporaryDirectory] srd_lpf1.param]
cleanupTests
