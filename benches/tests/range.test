# ==============================================================================
# range.test    The range search against stand-ins of known crossing
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

source [file join $root benches tests stub.tcl]
source [file join $root benches range.tcl]

# ------------------------------------------------------------------------------
# Search on THD laws written in Tcl
# ------------------------------------------------------------------------------

# THD that rises 6 dB an octave and meets -30 dB at crossing
proc rising {crossing drive} {
    expr {-30.0 + 20.0 * log10($drive / $crossing)}
}

# THD of a law given as {below thd ...} pairs, the first bound above drive
proc steps {law drive} {
    foreach {below thd} $law {
        if {$drive < $below} {
            return $thd
        }
    }
    return [lindex $law end]
}

proc calls {count drive} {
    incr ::measured
    rising $count $drive
}

# The found drive sits under the crossing, within one last bracket of it
set bracket [expr {2.0 ** (0.5 / 64)}]

foreach {name crossing} {under-step 7.84 over-step 8.16 between 6.0} {
    test range-search-$name "a crossing at $crossing standby currents is found within the last bracket under it" -body {
        set found [range::search [list rising $crossing]]
        list [expr {[dict get $found drive] <= $crossing}] \
             [expr {[dict get $found drive] * $bracket >= $crossing * (1 - 1e-9)}] \
             [expr {[dict get $found above] > $crossing}] \
             [expr {[dict get $found thd] <= -30.0}]
    } -result {1 1 1 1}
}

test range-search-count "the scan stops at its first miss and the bracket is halved six times" -body {
    set ::measured 0
    set found [range::search {calls 8.16}]
    list $::measured [expr {[llength [dict get $found trail]] / 2}]
} -result {14 14}

test range-search-limit "a THD of exactly -30 dB holds" -body {
    set found [range::search {steps {4.0001 -30.0 1e9 -29.99}}]
    list [near [dict get $found drive] 4.0 1e-9] [dict get $found thd]
} -result {1 -30.0}

test range-search-first-crossing "a law that falls back under the limit above its first miss gives the first crossing" -body {
    set found [range::search {steps {10 -40.0 14 -20.0 20 -40.0 1e9 -20.0}}]
    list [expr {[dict get $found drive] < 10}] [expr {[dict get $found drive] * $bracket >= 10}]
} -result {1 1}

test range-search-first-miss "a THD past the limit at the first drive fails" -body {
    list [catch {range::search {steps {1e9 -25.0}}} message] $message
} -result {1 {THD is -25.00 dB at the first drive of 1 standby currents, past -30 dB}}

test range-search-never "a THD within the limit up to the last drive fails" -body {
    list [catch {range::search {steps {1e9 -45.0}}} message] $message
} -result {1 {THD stays within -30 dB up to 256 standby currents, where the search ends}}

test range-search-error "a measure that fails stops the search" -body {
    list [catch {range::search {error "no record"}} message] $message
} -result {1 {no record}}

# ------------------------------------------------------------------------------
# The whole bench on the stand-in with a square term
# ------------------------------------------------------------------------------

# Square term whose THD meets -30 dB at a peak of crossing uA, through the
# pole's gain at a tenth of its frequency
proc square_for {crossing} {
    expr {2.0 * 10 ** (-1.5) * sqrt(1.01) / $crossing}
}

# Noise of 1 kohm at 27 C from 10 Hz to 1 MHz, in nA
set kelvin  300.15
set resistor_noise [expr {1e9 * sqrt(4 * 1.380649e-23 * $kelvin / 1e3 * (1e6 - 10))}]

proc range_bench {name square} {
    global root
    set folder [makeDirectory range-$name]
    file mkdir [file join $folder build tresd] [file join $folder runs]
    stub_write [file join $folder build tresd srd_lpf1.param] \
        ".param isb          = 1.0e-06\n.param ib_nom       = 1.0e-06\n"
    stub_write [file join $folder header.spice] ".temp 27\n.param vdd=3.3\n"
    stub_write [file join $folder cells.spice] \
        "[join [stub_cases square_stub.sp] \n]\n.param stub_square = $square\n"
    stub_write [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n"
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $folder
    set code [catch {range::figures $root $folder [file join $folder runs] \
                         [file join $folder header.spice] [file join $folder cells.spice]} result]
    unset ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
    removeDirectory range-$name
    return -code $code $result
}

foreach {name crossing} {under-step 7.84 over-step 8.16} {
    test range-bench-$name "a stand-in crossing at $crossing uA reads it and 4kT/R of noise" -constraints ngspice -body {
        set figures [range_bench $name [square_for $crossing]]
        set peak [dict get $figures input_peak_ua]
        set hand [expr {20.0 * log10($peak * 1e-6 / sqrt(2.0) / ($resistor_noise * 1e-9))}]
        list [expr {$peak <= $crossing * 1.001}] [expr {$peak * $bracket >= $crossing * 0.999}] \
             [near [dict get $figures noise_na] $resistor_noise [expr {0.005 * $resistor_noise}]] \
             [near [dict get $figures dr_db] $hand 0.05] \
             [expr {[dict get $figures thd_at_max_db] <= -30.0}]
    } -result {1 1 1 1 1}
}

test range-bench-clean "a stand-in with no square term never crosses, and the bench fails" -constraints ngspice -body {
    list [catch {range_bench clean 0.0} message] $message
} -match glob -result {1 {THD stays within -30 dB up to 256 standby currents*}}

test range-bench-garbled-deck "a deck without its drive line fails" -body {
    set folder [makeDirectory range-deck]
    file mkdir [file join $folder benches]
    stub_write [file join $folder benches distortion.sp] "* title\n.param vdd = 3.3\n.end\n"
    list [catch {range::deck $folder $folder distortion h.spice c.spice 4} message] $message
} -cleanup {removeDirectory range-deck} -match glob -result {1 {*0 lines match '^\\.param drive\\s*=', not one}}

foreach {name printed pattern} {
    zero    "noise_na = 0"    "*noise_na is 0, not positive"
    missing "other = 1"       "*no value of noise_na"
} {
    test range-noise-$name "a noise run that prints $printed fails" -constraints ngspice -body {
        set folder [makeDirectory range-noise-$name]
        file mkdir [file join $folder benches]
        stub_write [file join $folder benches noise.sp] \
            "* noise\n.param vdd = 3.3\nr1 a 0 1k\nv1 a 0 {vdd}\n.control\nop\necho $printed\n.endc\n.end\n"
        stub_write [file join $folder header.spice] ".param vdd=3.3\n"
        stub_write [file join $folder cells.spice] "* no cells\n"
        list [catch {range::noise $folder $folder [file join $folder runs] \
                         [file join $folder header.spice] [file join $folder cells.spice]} message] $message
    } -cleanup {removeDirectory range-noise-$name} -match glob -result [list 1 $pattern]
}

test range-deck-header-last "the corner's header comes after the deck and the deck's vdd is gone" -body {
    set text [range::deck $root $root distortion h.spice c.spice 5.5]
    set lines [split [string trimright $text] \n]
    list [lindex $lines end-1] [lindex $lines end] [llength [lsearch -all -regexp $lines {^\.param vdd}]] \
         [llength [lsearch -all -exact $lines {.param drive   = 5.5}]]
} -result {{.include "h.spice"} .end 0 1}

cleanupTests
