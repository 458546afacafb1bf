# ==============================================================================
# common.tcl    Shared set-up of the tresd test suites
# ==============================================================================

package require tcltest 2
namespace import -force tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure -tmpdir [file join $root build tests tresd] {*}$argv
set auto_path [linsert $auto_path 0 [file join $root tresd]]
package require tresd
cd $root

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint xschem  [expr {[auto_execok xschem] ne ""}]

# Folders of a test file, removed by its cleanupTests
proc scratch {} {
    set name tresd-[pid]-[incr ::scratch_count]
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

proc tresd_size {folder args} {
    tresd::size {*}$args --out [file join $folder out] --schematics [file join $folder xschem]
}
