#!/usr/bin/env tclsh
# ==============================================================================
# startup.tcl    Supply-ramp start-up of the extracted srd_lpf1
# ==============================================================================

package require Tcl 8.6
package require cmdline

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kit corners.tcl]
source [file join $root benches parameters.tcl]
source [file join $root benches ngspice.tcl]

namespace eval startup {
    variable corners  {slow_cold fast_hot}
    variable band     0.01
    variable knee     0.1

    # A quantity must stay in its band for the last tenth of the run at
    # least, so that a run ending as it enters the band fails.
    variable hold     0.1

    # column of the waveform, quantity, unit, scale to the unit
    variable quantities {
        vcap  {capacitor node}  V   1.0
        idd   {supply current}  uA  1e6
    }
}

proc startup::fail {message} {
    puts stderr "startup.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Waveform and settling
# ------------------------------------------------------------------------------

# Rows of time and one column of a wrdata file written with one scale and
# the vectors' names
proc startup::waveform {path column} {
    if {![file isfile $path]} {
        return -code error "waveform $path does not exist"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {[catch {llength $names}] || [lindex $names 0] ne "time"} {
        return -code error "waveform $path has no header of vector names"
    }
    set index [lsearch -exact $names $column]
    if {$index < 1} {
        return -code error "waveform $path has no column $column"
    }

    set rows {}
    set before -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $names]} {
            return -code error "waveform $path:$number: garbled line: $line"
        }
        foreach value $line {
            if {![corners::finite $value]} {
                return -code error "waveform $path:$number: '$value' is not a number"
            }
        }
        set time [lindex $line 0]
        if {$time < $before} {
            return -code error "waveform $path:$number: time runs backwards"
        }
        set before $time
        lappend rows [list $time [lindex $line $index]]
    }
    if {![llength $rows]} {
        return -code error "waveform $path holds no points"
    }
    return $rows
}

# When a column enters the band around target for the last time, empty if
# it ends outside, with its final and greatest values
proc startup::settle {path column target} {
    variable band
    set width [expr {$band * abs($target)}]
    set time ""
    set peak -Inf
    foreach row [waveform $path $column] {
        lassign $row at value
        if {abs($value - $target) > $width} {
            set time ""
        } elseif {$time eq ""} {
            set time $at
        }
        set peak [expr {max($peak, $value)}]
    }
    dict create time $time final $value peak $peak
}

# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

# A time in seconds, plain or with a SPICE scale letter
proc startup::seconds {option text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
    if {![regexp {^([0-9.eE+-]+)([fpnum]?)s?$} $text -> number letter]
            || ![corners::finite $number] || $number <= 0} {
        return -code error "-$option '$text' is not a positive time"
    }
    expr {$number * [dict get $scales $letter]}
}

# Hold iout at half of the ramping supply, since half of the final one
# would forward-bias the output pfet's drain into its well at vdd.
proc startup::deck {corner models netlist bias timing} {
    variable knee
    dict with corner {}
    dict with bias {}
    dict with timing {}
    lassign [lmap time [list $ramp $stop $step] {format %g $time}] ramp stop step
    set half [expr {$vdd / 2.0}]
    set cards [list "* start-up of srd_lpf1 at $name" {*}$models ".temp $temp" ".include $netlist"]
    lappend cards \
        "" \
        "* Integrate by gear, since trapezoidal integration leaves the supply current" \
        "* ringing from step to step, up to 1 % off its operating point." \
        ".option method=gear" \
        "" \
        "vdd    vdd    0      dc $vdd pwl(0 0 $ramp $vdd)" \
        "vss    vss    0      0" \
        "vload  iout   0      dc $half pwl(0 0 $ramp $half)" \
        "iin    0      iin    0" \
        "bitune itune  0      i = $itune * min(max(v(itune) / $knee, 0), 1)" \
        "bibias ibias  0      i = $ibias * min(max(v(ibias) / $knee, 0), 1)" \
        "xdut   vdd    vss    iin iout itune ibias srd_lpf1" \
        "" \
        ".control" \
        "set num_threads = 1" \
        "op" \
        "let vcap_op = v(xdut.vcap)" \
        "let idd_op = -i(vdd)" \
        "print vcap_op idd_op" \
        "tran $step $stop 0 $step" \
        "let vcap = v(xdut.vcap)" \
        "let idd = -i(vdd)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata startup.txt vcap idd" \
        ".endc" \
        ".end" ""
    join $cards \n
}

# Operating point and settling of one corner
proc startup::run {corner models netlist bias timing folder} {
    variable quantities
    set name [dict get $corner name]
    file delete [file join $folder startup.txt]
    set start [clock milliseconds]
    if {[catch {ngspice::run $folder startup [deck $corner $models $netlist $bias $timing] \
                    {"set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1"}} text]} {
        return -code error "corner $name: $text"
    }
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
    set log [file join $folder startup.log]

    set result [dict create name $name elapsed $elapsed]
    foreach {column quantity unit scale} $quantities {
        if {![regexp -line "^${column}_op = (\\S+)\$" $text -> target]
                || ![corners::finite $target] || $target <= 0} {
            return -code error "corner $name: no positive operating point of $column, see $log"
        }
        set settled [settle [file join $folder startup.txt] $column $target]
        dict set result $column [dict merge $settled [dict create target $target]]
    }
    return $result
}

proc startup::lines {result} {
    variable quantities
    set name [dict get $result name]
    set lines {}
    foreach {column quantity unit scale} $quantities {
        dict with result $column {}
        set when [expr {$time eq "" ? "not settled" : [format "settled at %7.2f us" [expr {$time * 1e6}]]}]
        lappend lines [format "%-10s %-4s %-21s final %9.4f %-2s  operating point %9.4f %-2s  %+7.3f %%" \
            $name $column $when [expr {$final * $scale}] $unit [expr {$target * $scale}] $unit \
            [expr {100.0 * ($final - $target) / $target}]]
    }
    lappend lines [format "%-10s peak supply current %.1f uA, ngspice ran %.1f s" \
        $name [expr {[dict get $result idd peak] * 1e6}] [dict get $result elapsed]]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc startup::main {argv} {
    global root
    variable corners
    variable quantities
    variable band
    variable hold
    set options [list \
        [list netlist.arg [file join $root build signoff srd_lpf1 netlists srd_lpf1.spice] "netlist of srd_lpf1"] \
        [list param.arg   [file join $root build tresd srd_lpf1.param]                    "tresd's parameter file"] \
        [list limits.arg  [file join $root signoff srd_lpf1.limits.toml]                  "locked limits, corners"] \
        [list corners.arg $corners                                                        "corners run"] \
        [list ramp.arg    20u                                                             "rise time of the supply"] \
        [list stop.arg    200u                                                            "end of the transient"] \
        [list step.arg    100n                                                            "step limit of the transient"] \
        [list build.arg   [file join $root build startup]                                 "run folders"]]
    if {[catch {cmdline::getoptions argv $options "tclsh benches/startup.tcl ?options?"} opts]} {
        fail $opts
    }
    if {[llength $argv]} {fail "unexpected argument [lindex $argv 0]"}
    if {![llength [dict get $opts corners]]} {fail "-corners names no corner"}

    set timing {}
    foreach option {ramp stop step} {
        if {[catch {seconds $option [dict get $opts $option]} value]} {fail $value}
        dict set timing $option $value
    }
    if {[dict get $timing stop] <= [dict get $timing ramp]} {
        fail "-stop [dict get $opts stop] ends before the ramp of [dict get $opts ramp]"
    }
    if {[dict get $timing step] >= [dict get $timing stop]} {
        fail "-step [dict get $opts step] is not shorter than the run"
    }
    if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {[auto_execok ngspice] eq ""} {fail "ngspice is not on PATH"}
    set netlist [file normalize [dict get $opts netlist]]
    if {![file isfile $netlist]} {fail "netlist $netlist does not exist"}
    set param [dict get $opts param]
    set bias {}
    foreach {pin parameter} {itune ib_nom ibias isb} {
        if {[catch {parameters::value $param $parameter} value]} {fail $value}
        if {$value <= 0} {fail "$param: $parameter is $value, not a positive current"}
        dict set bias $pin $value
    }
    if {[catch {corners::read [dict get $opts limits]} found]} {fail $found}

    set failures {}
    foreach name [dict get $opts corners] {
        set matches [lmap corner $found {expr {[dict get $corner name] eq $name ? $corner : [continue]}}]
        if {![llength $matches]} {fail "the limits file has no corner $name"}
        set corner [lindex $matches 0]
        if {[dict get $corner vdd] eq ""} {fail "corner $name has no vdd"}
        if {[catch {corners::models $library $corner} models]} {fail $models}
        set folder [file join [file normalize [dict get $opts build]] $name]
        if {[catch {run $corner $models $netlist $bias $timing $folder} result]} {fail $result}
        puts [join [lines $result] \n]
        foreach {column quantity unit scale} $quantities {
            set time [dict get $result $column time]
            set stop [dict get $timing stop]
            if {$time eq ""} {
                lappend failures "corner $name: the $quantity $column has not settled within\
                    [format %g [expr {100 * $band}]] % of its operating point by [dict get $opts stop]"
            } elseif {$stop - $time < $hold * $stop} {
                lappend failures [format "corner %s: the %s %s settled at %.2f us, within the last %g %% of the run" \
                    $name $quantity $column [expr {1e6 * $time}] [expr {100 * $hold}]]
            }
        }
    }
    if {[llength $failures]} {
        fail [join $failures "\nstartup.tcl: "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    startup::main $argv
}
