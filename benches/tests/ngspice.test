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

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set divider "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"

test ngspice-run "a deck that runs returns its log, with the start-up lines written beside it" -constraints ngspice -body {
    set folder [file join [temporaryDirectory] ngspice-run]
    set text [ngspice::run $folder divider $divider {"set num_threads=1"}]
    list [regexp -line {^half = 1\.5} $text] [file isfile [file join $folder .spiceinit]]
} -cleanup {file delete -force [file join [temporaryDirectory] ngspice-run]} -result {1 1}

test ngspice-run-fault "a deck whose log holds an error fails and names the log" -constraints ngspice -body {
    set folder [file join [temporaryDirectory] ngspice-fault]
    set deck [string map {"r2 b 0 3k" "x1 b 0 nosuch"} $divider]
    list [catch {ngspice::run $folder broken $deck} message] $message
} -cleanup {file delete -force [file join [temporaryDirectory] ngspice-fault]} -match glob \
  -result {1 {ngspice*: *nosuch*, see *broken.log}}

test ngspice-run-missing "a deck that ngspice cannot open fails" -constraints ngspice -body {
    set folder [file join [temporaryDirectory] ngspice-missing]
    list [catch {ngspice::run $folder empty ""} message] [string match "ngspice*see *empty.log" $message]
} -cleanup {file delete -force [file join [temporaryDirectory] ngspice-missing]} -result {1 1}

cleanupTests
