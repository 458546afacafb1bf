#!/usr/bin/env tclsh
# ==============================================================================
# prediction.tcl    Signed-off mismatch sigmas against tresd's prediction
# ==============================================================================

package require Tcl 8.6
package require cmdline
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kit corners.tcl]
source [file join $root benches parameters.tcl]

namespace eval prediction {
    variable bound    1.5

    # figure, unit, parameter, scale of the parameter to the unit
    variable figures {
        spec.dc_gain_mismatch_sigma          dB  sigma_gain  1.0
        spec.transconductor_offset_mismatch  mV  sigma_gm1   1e3
    }
}

proc prediction::fail {message} {
    puts stderr "prediction.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The sign-off report as a dict. Validate the whole text and count its
# values, since the parser stops after the first value and ignores the rest.
proc prediction::document {path} {
    if {![file isfile $path]} {
        return -code error "report $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string index [string trimleft $text] 0] ne "\{" || ![json::validate $text]
            || [catch {json::many-json2dict $text} values] || [llength $values] != 1} {
        return -code error "report $path is not one JSON object"
    }
    return [lindex $values 0]
}

# One figure of the report, positive and finite. The report names its
# figures by dotted keys such as spec.dc_gain, not by nested objects.
proc prediction::measured {path document name} {
    if {![dict exists $document figures $name]} {
        return -code error "report $path has no figure $name"
    }
    positive "figure $name of $path" [dict get $document figures $name]
}

# One parameter of tresd's file, positive and finite, times scale
proc prediction::predicted {path name scale} {
    set value [parameters::value $path $name]
    expr {$scale * [positive "$name of $path" $value]}
}

proc prediction::positive {what value} {
    if {![corners::finite $value] || $value <= 0} {
        return -code error "$what is $value, not a positive number"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

proc prediction::verdict {ratio} {
    variable bound
    expr {$ratio >= 1.0 / $bound && $ratio <= $bound ? "pass" : "fail"}
}

# The result farthest from its prediction, either way. The first given wins
# a tie.
proc prediction::worst {results} {
    set worst {}
    set distance -1.0
    foreach result $results {
        set far [expr {abs(log([dict get $result ratio]))}]
        if {$far > $distance} {
            set worst $result
            set distance $far
        }
    }
    return $worst
}

proc prediction::line {result} {
    dict with result {}
    format "%-36s  measured %9.4f %s  predicted %9.4f %s  ratio %6.3f  %s" \
        $name $measured $unit $predicted $unit $ratio [verdict $ratio]
}

# Each figure of the report against its parameter, read before any is
# compared so that a missing input prints no partial result
proc prediction::compare {report param} {
    variable figures
    set document [document $report]
    lmap {name unit parameter scale} $figures {
        set measured  [measured $report $document $name]
        set predicted [predicted $param $parameter $scale]
        dict create name $name unit $unit measured $measured predicted $predicted \
            ratio [expr {$measured / $predicted}]
    }
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc prediction::main {argv} {
    global root
    variable bound
    set options [list \
        [list report.arg [file join $root build signoff srd_lpf1 report.json] "sign-off report"] \
        [list param.arg  [file join $root build tresd srd_lpf1.param]          "tresd's parameter file"]]
    if {[catch {cmdline::getoptions argv $options "tclsh benches/prediction.tcl ?options?"} opts]} {
        fail $opts
    }
    if {[llength $argv]} {fail "unexpected argument [lindex $argv 0]"}
    if {[catch {compare [dict get $opts report] [dict get $opts param]} results]} {
        fail $results
    }

    foreach result $results {
        puts [line $result]
    }
    set worst [worst $results]
    if {[verdict [dict get $worst ratio]] eq "fail"} {
        fail [format "%s is %.3f times its prediction, outside %.3f to %.3f" \
            [dict get $worst name] [dict get $worst ratio] [expr {1.0 / $bound}] $bound]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    prediction::main $argv
}
