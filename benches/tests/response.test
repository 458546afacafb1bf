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

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the bench on the stand-in with its pole and gain, and a parameter
# file that predicts predicted Hz, or none. Returns the figures by name.
proc bench {pole gain predicted} {
    global root
    set name response-[incr ::response_run]
    file delete -force [file join [temporaryDirectory] $name]
    set folder [makeDirectory $name]
    file mkdir [file join $folder build tresd]
    if {$predicted ne "none"} {
        write [file join $folder build tresd srd_lpf1.param] \
            ".param isb         = 1.0e-06\n.param ib_nom      = 1.0e-06\n.param fc_tt       = $predicted\n"
    }
    set deck [read_file [file join $root benches response.sp]]
    set deck [string map [list {$ROOT} $folder] [join [lrange [split $deck \n] 1 end] \n]]
    write [file join $folder run.sp] [join [list "* bench under test" \
        ".param stub_fc = $pole" ".param stub_gain = $gain" \
        ".include [file join $root tests cases lpf1_stub.sp]" $deck] \n]
    write [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1} output
    cd $here
    removeDirectory $name
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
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

cleanupTests
