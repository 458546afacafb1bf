#!/usr/bin/env tclsh
# ==============================================================================
# prediction.tcl    Signed-off figures against tresd's prediction
# ==============================================================================

package require Tcl 8.6
package require cmdline
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kit corners.tcl]
source [file join $root benches parameters.tcl]

namespace eval prediction {
    # figure, unit, parameter, scale of the parameter to the unit, and the
    # bound of the ratio either way. The sigmas come from 30 samples, so
    # their bound is wide. The delay and the layout's capacitance are fits
    # to the extracted default design.
    variable figures {
        spec.dc_gain_mismatch_sigma          dB  sigma_gain  1.0   1.5
        spec.transconductor_offset_mismatch  mV  sigma_gm1   1e3   1.5
        spec.transconductor_delay            ns  gm1_delay   1e9   1.05
        netlist.vcap_wiring                  fF  cap_layout  1e15  1.05
    }

    # Net of the capacitor node in the extracted top
    variable node vcap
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

# Capacitance of the extracted wiring on net, in fF. Every C line of the
# netlist must read as name, two nets and a plain number.
proc prediction::wiring {path net} {
    if {![file isfile $path]} {
        return -code error "netlist $path does not exist"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set total 0.0
    set found 0
    set previous ""
    set number 0
    foreach line $lines {
        incr number
        if {[string match +* $line] && [string match -nocase c* $previous]} {
            return -code error "netlist $path line $number continues a capacitor"
        }
        set previous $line
        if {![string match -nocase c* $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 4 || ![string is double -strict [lindex $line 3]]} {
            return -code error "netlist $path line $number is garbled: $line"
        }
        lassign $line name first second value
        if {$first eq $net || $second eq $net} {
            set total [expr {$total + $value}]
            incr found
        }
    }
    if {!$found} {
        return -code error "netlist $path has no capacitance on $net"
    }
    positive "wiring on $net in $path" [expr {1e15 * $total}]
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

proc prediction::verdict {ratio bound} {
    expr {$ratio >= 1.0 / $bound && $ratio <= $bound ? "pass" : "fail"}
}

# The result farthest from its prediction, either way, as a share of its
# bound. The first given wins a tie.
proc prediction::worst {results} {
    set worst {}
    set distance -1.0
    foreach result $results {
        set far [expr {abs(log([dict get $result ratio])) / log([dict get $result bound])}]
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
        $name $measured $unit $predicted $unit $ratio [verdict $ratio $bound]
}

# Each figure of the report against its parameter, read before any is
# compared so that a missing input prints no partial result
proc prediction::compare {report param netlist} {
    variable figures
    variable node
    set document [document $report]
    lmap {name unit parameter scale bound} $figures {
        if {[string match netlist.* $name]} {
            set measured [wiring $netlist $node]
        } else {
            set measured [measured $report $document $name]
        }
        set predicted [predicted $param $parameter $scale]
        dict create name $name unit $unit measured $measured predicted $predicted \
            ratio [expr {$measured / $predicted}] bound $bound
    }
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc prediction::main {argv} {
    global root
    set options [list \
        [list report.arg  [file join $root build signoff srd_lpf1 report.json]              "sign-off report"] \
        [list param.arg   [file join $root build tresd srd_lpf1.param]                       "tresd's parameter file"] \
        [list netlist.arg [file join $root build signoff srd_lpf1 netlists srd_lpf1.spice]   "extracted top"]]
    if {[catch {cmdline::getoptions argv $options "tclsh benches/prediction.tcl ?options?"} opts]} {
        fail $opts
    }
    if {[llength $argv]} {fail "unexpected argument [lindex $argv 0]"}
    if {[catch {compare [dict get $opts report] [dict get $opts param] [dict get $opts netlist]} results]} {
        fail $results
    }

    foreach result $results {
        puts [line $result]
    }
    set worst [worst $results]
    dict with worst {}
    if {[verdict $ratio $bound] eq "fail"} {
        fail [format "%s is %.3f times its prediction, outside %.3f to %.3f" \
            $name $ratio [expr {1.0 / $bound}] $bound]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    prediction::main $argv
}
