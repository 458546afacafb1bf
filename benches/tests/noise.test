# ==============================================================================
# noise.test    The noise bench against 4kT/R and the output pair
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

source [file join $root benches tests stub.tcl]

set boltzmann 1.380649e-23
set kelvin    300.15
set band      [expr {1e6 - 10}]

# Noise of a resistor over the band, in nA
proc resistor {ohms} {
    global boltzmann kelvin band
    expr {1e9 * sqrt(4 * $boltzmann * $kelvin / $ohms * $band)}
}

proc bench {ohms} {
    stub_bench noise.sp {isb 1.0e-06 ib_nom 1.0e-06} [stub_cases square_stub.sp] \
        [list stub_noise $ohms stub_square 0.0]
}

# ------------------------------------------------------------------------------
# White noise of a known resistor
# ------------------------------------------------------------------------------

test noise-resistor "1 kohm on the output reads 4kT/R over 10 Hz to 1 MHz within 0.5 %" -constraints ngspice -body {
    set figure [dict get [bench 1e3] noise_na]
    near $figure [resistor 1e3] [expr {0.005 * [resistor 1e3]}]
} -result 1

test noise-resistor-four "4 kohm reads half the noise of 1 kohm" -constraints ngspice -body {
    set ratio [expr {[dict get [bench 1e3] noise_na] / [dict get [bench 4e3] noise_na]}]
    near $ratio 2.0 0.01
} -result 1

test noise-no-parameters "a missing parameter file prints no noise" -constraints ngspice -body {
    dict exists [stub_bench noise.sp none [stub_cases square_stub.sp] {stub_noise 1e3}] noise_na
} -result 0

# ------------------------------------------------------------------------------
# The output pair of the design by hand
# ------------------------------------------------------------------------------

# The bench on the schematic at tt, with the gm of the expander's output
# pair at the operating point and the pair's own channel noise. The
# devices are named here only, since the schematic keeps their names.
set pair_n @m.xdut.xe.xm1.msky130_fd_pr__nfet_g5v0d10v5
set pair_p @m.xdut.xe.xm2.msky130_fd_pr__pfet_g5v0d10v5
set probes [list \
    "noise v(nsense) iin dec 50 10 1meg\n" \
    "let gm_n = $pair_n\[gm\]\nlet gm_p = $pair_p\[gm\]\nprint gm_n gm_p\nnoise v(nsense) iin dec 50 10 1meg 1\n" \
    "print noise_na\n" \
    "print noise_na\nlet thermal_n = onoise_total.[string range $pair_n 1 end].id\nlet thermal_p = onoise_total.[string range $pair_p 1 end].id\nprint thermal_n thermal_p\n"]

# 4kT gamma (gm_n + gm_p) over the band with the long-channel gamma of 2/3.
# The kit's 5 V nfet reads about 2.2 times its share of that at this
# moderate inversion and the pfet about 0.8 times, so the pair reads about
# 1.23 times the hand figure in rms. The band of 0.75 to 1.6 still fails
# a figure off by a factor of 2 either way.
test noise-pair-hand "the output pair's channel noise against 4kT gamma (gm_n + gm_p) within 0.75 to 1.6 times" -constraints ngspice -body {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list ".lib $library tt" ".temp 27" ".include [file join $root build netlist srd_lpf1.spice]"]
    set figures [stub_bench noise.sp design $lines {} "" $probes]
    dict with figures {}
    set hand [expr {1e9 * sqrt(4 * $boltzmann * $kelvin * 2.0 / 3.0 * ($gm_n + $gm_p) * $band)}]
    set pair [expr {1e9 * hypot($thermal_n, $thermal_p)}]
    puts [format "    output pair: gm %.3f + %.3f uS, hand %.3f nA, simulated %.3f nA, ratio %.3f, whole output %.3f nA" \
              [expr {1e6 * $gm_n}] [expr {1e6 * $gm_p}] $hand $pair [expr {$pair / $hand}] $noise_na]
    list [expr {$pair / $hand > 0.75 && $pair / $hand < 1.6}] [expr {$noise_na > $pair}]
} -result {1 1}

cleanupTests
