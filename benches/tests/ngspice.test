# ==============================================================================
# ngspice.test    Lines that void an ngspice run's log
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches ngspice.tcl]

test ngspice-clean "a log with figures and no fault gives nothing" -body {
    ngspice::fault "Circuit: bench\nslope = 9.9e-01\noffset = 4.4e-09\n"
} -result {}

test ngspice-error "an error line voids the run" -body {
    ngspice::fault "slope = 9.9e-01\nError: unknown subckt: xdut\n"
} -result {Error: unknown subckt: xdut}

foreach {order text} {
    first  "  doAnalyses: Timestep too small\nWarning: singular matrix:  check node n5\n"
    second "Warning: singular matrix:  check node n5\n  doAnalyses: Timestep too small\n"
} {
    test ngspice-two-$order "of two faulty lines the earlier is given, $order order" -body {
        ngspice::fault $text
    } -result [string trim [lindex [split $text \n] 0]]
}

test ngspice-convergence "a failed convergence voids the run" -body {
    ngspice::fault "note: No convergence in dc sweep\n"
} -result {note: No convergence in dc sweep}

test ngspice-empty "an empty log gives nothing, so its readers must still find their figures" -body {
    ngspice::fault ""
} -result {}

cleanupTests
