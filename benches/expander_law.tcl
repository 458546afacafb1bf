#!/usr/bin/env tclsh
# ==============================================================================
# expander_law.tcl    Transfer table of the extracted srd_expander
# ==============================================================================

package require Tcl 8.6
package require cmdline

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kit corners.tcl]
source [file join $root benches margins.tcl]
source [file join $root benches ngspice.tcl]

namespace eval law {
    variable corners   {tt slow_hot fast_cold slow_cold fast_hot}
    variable columns   {corner process temp vdd isb multiple vcap vcap_rel fprime}
    variable multiples {}
    for {set step -20} {$step <= 20} {incr step} {
        lappend multiples [format %g [expr {$step / 2.0}]]
    }
}

proc law::fail {message} {
    puts stderr "expander_law.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The bench's sweep and slope, read at each multiple of the standby current
proc law::deck {corner netlist library isb} {
    variable multiples
    dict with corner {}
    return [join [list \
        "* expander law at $name" \
        ".lib $library $process" \
        ".temp $temp" \
        ".include $netlist" \
        "vdd   vdd    0  $vdd" \
        "vss   vss    0  0" \
        "ib    ibias  0  $isb" \
        "vcap  vcap   0  2.0" \
        "vout  out    0  [expr {$vdd / 2.0}]" \
        "xdut vdd vss ibias vcap vin vg n5 gp out bn bp p6 nd pf srd_expander" \
        ".control" \
        "set num_threads = 1" \
        "dc vcap 1.0 3.0 0.5m" \
        "let iout  = -i(vout)" \
        "let slope = deriv(iout)" \
        "meas dc v_zero when iout = 0" \
        "echo \"zero \$&v_zero\"" \
        "foreach multiple $multiples" \
        "  let target = \$multiple * $isb" \
        "  meas dc v_at when iout = target" \
        "  meas dc s_at find slope at = v_at" \
        "  echo \"row \$multiple \$&v_at \$&s_at\"" \
        "end" \
        ".endc" \
        ".end" ""] \n]
}

proc law::run {corner netlist library isb folder} {
    variable multiples
    dict with corner {}
    if {[catch {ngspice::run $folder law [deck $corner $netlist $library $isb] \
                    {"set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1"}} text]} {
        return -code error "corner $name: $text"
    }
    set log [file join $folder law.log]
    if {![regexp -line {^zero (\S+)$} $text -> zero] || ![string is double -strict $zero]} {
        return -code error "corner $name: no zero crossing of the output current, see $log"
    }

    set rows {}
    foreach multiple $multiples {
        set pattern "^row $multiple (\\S+) (\\S+)\$"
        if {![regexp -line $pattern $text -> vcap slope]
                || ![string is double -strict $vcap] || ![string is double -strict $slope]} {
            return -code error "corner $name: no point at $multiple I_SB, see $log"
        }
        lappend rows [list $name $process [format %g $temp] [format %g $vdd] [format %g $isb] \
            $multiple [format %.6f $vcap] [format %.6f [expr {$vcap - $zero}]] [format %.5e $slope]]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc law::main {argv} {
    global root
    variable corners
    variable columns
    set options [list \
        [list netlist.arg [file join $root build extracted srd_expander.spice] "netlist of srd_expander"] \
        [list param.arg   [file join $root build tresd srd_lpf1.param] "tresd's parameter file"] \
        [list limits.arg  [file join $root signoff srd_lpf1.limits.toml] "locked limits, corners"] \
        [list library.arg ""                                              "model library, the kit's by default"] \
        [list out.arg     [file join $root benches expander_law.tsv] "table written"] \
        [list build.arg   [file join $root build law] "run folders"]]
    if {[catch {cmdline::getoptions argv $options "tclsh benches/expander_law.tcl ?options?"} opts]} {
        fail $opts
    }
    if {[llength $argv]} {fail "unexpected argument [lindex $argv 0]"}
    set library [dict get $opts library]
    if {$library eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
        set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    }
    set library [file normalize $library]
    if {![file isfile $library]} {fail "model library $library does not exist"}
    if {[auto_execok ngspice] eq ""} {fail "ngspice is not on PATH"}
    set netlist [file normalize [dict get $opts netlist]]
    if {![file isfile $netlist]} {fail "netlist $netlist does not exist"}
    if {[catch {margins::standby [dict get $opts param]} isb]} {fail $isb}
    if {[catch {corners::read [dict get $opts limits]} found]} {fail $found}

    set text "# benches/expander_law.tcl wrote this table from the extracted srd_expander at tt\n"
    append text "# and the four extreme corners; do not edit it, regenerate it with make law\n"
    append text [join $columns \t] \n
    foreach name $corners {
        set matches [lmap corner $found {expr {[dict get $corner name] eq $name ? $corner : [continue]}}]
        if {![llength $matches]} {fail "the limits file has no corner $name"}
        set corner [lindex $matches 0]
        if {[dict get $corner vdd] eq ""} {fail "corner $name has no vdd"}
        set folder [file join [file normalize [dict get $opts build]] $name]
        if {[catch {run $corner $netlist $library $isb $folder} rows]} {fail $rows}
        foreach row $rows {
            append text [join $row \t] \n
        }
    }

    set out [dict get $opts out]
    file mkdir [file dirname $out]
    set channel [open $out.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.tmp $out
}

law::main $argv
