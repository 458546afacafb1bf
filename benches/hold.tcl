#!/usr/bin/env tclsh
# ==============================================================================
# hold.tcl    Cutoff of the extracted srd_lpf1 with its shared nodes held
# ==============================================================================

package require Tcl 8.6
package require cmdline

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kit corners.tcl]
source [file join $root benches parameters.tcl]
source [file join $root benches ngspice.tcl]
source [file join $root benches startup.tcl]
source [file join $root benches coverage.tcl]

namespace eval hold {
    variable corners    {tt fast_cold}
    variable limit      0.02
    variable capacitor  1e-9
    variable top        srd_lpf1
    variable ports      {vdd vss iin iout itune ibias}

    # shared node and the rail that holds it
    variable nets {
        bn  vss
        n5  vss
        bp  vdd
        p6  vdd
    }
}

proc hold::fail {message} {
    puts stderr "hold.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Lines of the extracted top and the index of the .ends of srd_lpf1, which
# must be defined once with the ports the bench connects and must hold
# each shared node on one of its devices
proc hold::netlist {path} {
    variable top
    variable ports
    variable nets
    if {![file isfile $path]} {
        return -code error "netlist $path does not exist"
    }
    set lines [split [runlog::text $path] \n]

    set starts [lsearch -all -regexp -nocase $lines "^\\.subckt\\s+${top}(\\s|\$)"]
    if {![llength $starts]} {
        return -code error "netlist $path holds no .subckt $top"
    }
    if {[llength $starts] > 1} {
        return -code error "netlist $path defines $top [llength $starts] times"
    }
    set start [lindex $starts 0]
    set given [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
    if {[string tolower $given] ne $ports} {
        return -code error "netlist $path gives $top the ports '[join $given]', not '[join $ports]'"
    }
    set end -1
    for {set index [expr {$start + 1}]} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {[regexp -nocase {^\.subckt\s} $line]} {
            return -code error "netlist $path:[expr {$index + 1}]: a subcircuit inside $top, whose nets are then not flat"
        }
        if {[regexp -nocase {^\.ends(\s|$)} $line]} {
            set end $index
            break
        }
    }
    if {$end < 0} {
        return -code error "netlist $path has no .ends of $top"
    }

    # Nets are the words of the device lines that assign nothing
    set found {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} continue
        foreach word [lrange [regexp -all -inline {[^\s=]+(?:\s*=\s*\S+)?} $line] 1 end] {
            if {[string first = $word] < 0} {
                lappend found [string tolower $word]
            }
        }
    }
    set missing [lmap {net rail} $nets {expr {$net in $found ? [continue] : $net}}]
    if {[llength $missing]} {
        return -code error "netlist $path has no net [join $missing {, }] in $top"
    }
    dict create lines $lines end $end
}

# The netlist's text with a capacitor from each shared node to its rail
# put in before the end of srd_lpf1
proc hold::held {netlist} {
    variable nets
    variable capacitor
    set cards [list "* shared nodes held by [format %g $capacitor] F, put in by benches/hold.tcl"]
    foreach {net rail} $nets {
        lappend cards [format "chold_%-4s %-4s %-4s %g" $net $net $rail $capacitor]
    }
    dict with netlist {}
    join [linsert $lines $end {*}$cards] \n
}

# ------------------------------------------------------------------------------
# Deck and figures
# ------------------------------------------------------------------------------

# The response bench's drive of the extracted top at I_B nominal
proc hold::deck {title corner models netlist bias} {
    coverage::response $title $corner $models [list $netlist] $bias \
        [list "xdut   vdd    vss    iin iout itune ibias srd_lpf1"]
}

# Share by which the drawn cutoff passes the held one
proc hold::shift {drawn held} {
    foreach value [list $drawn $held] {
        if {![corners::finite $value] || $value <= 0} {
            return -code error "cutoff '$value' is not a positive frequency"
        }
    }
    expr {$drawn / $held - 1.0}
}

proc hold::holds {error} {
    variable limit
    expr {abs($error) <= $limit}
}

# The result farthest from its held cutoff, either way. The first given
# wins a tie.
proc hold::worst {results} {
    set worst {}
    set distance -1.0
    foreach result $results {
        set far [expr {abs([dict get $result error])}]
        if {$far > $distance} {
            set worst $result
            set distance $far
        }
    }
    return $worst
}

# Drawn and held cutoffs of one corner
proc hold::run {corner models netlists bias folder} {
    set name [dict get $corner name]
    set result [dict create name $name]
    foreach version {drawn held} {
        set text [deck "srd_lpf1 $version at $name" $corner $models [dict get $netlists $version] $bias]
        if {[catch {coverage::simulate $folder $version $text} figures]} {
            return -code error "corner $name, $version: $figures"
        }
        dict set result $version [dict get $figures cutoff]
    }
    dict set result error [shift [dict get $result drawn] [dict get $result held]]
    return $result
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc hold::table {results} {
    set lines [list [format "%-10s  %12s  %12s  %8s" corner "drawn kHz" "held kHz" "error %"]]
    foreach result $results {
        dict with result {}
        lappend lines [format "%-10s  %12.3f  %12.3f  %+8.3f" \
            $name [expr {1e-3 * $drawn}] [expr {1e-3 * $held}] [expr {100.0 * $error}]]
    }
    join $lines \n
}

proc hold::verdict {result} {
    variable limit
    dict with result {}
    format "corner %s: drawn cutoff %+.3f %% off the held one, %s %g %%" \
        $name [expr {100.0 * $error}] [expr {[holds $error] ? "within" : "past"}] [expr {100 * $limit}]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc hold::main {argv} {
    global root
    variable corners
    variable top
    set options [list \
        [list netlist.arg [file join $root build signoff srd_lpf1 netlists srd_lpf1.spice] "extracted top"] \
        [list param.arg   [file join $root build tresd srd_lpf1.param]                    "tresd's parameter file"] \
        [list limits.arg  [file join $root signoff srd_lpf1.limits.toml]                  "locked limits, corners"] \
        [list corners.arg $corners                                                        "corners run"] \
        [list build.arg   [file join $root build hold]                                    "run folders"]]
    if {[catch {cmdline::getoptions argv $options "tclsh benches/hold.tcl ?options?"} opts]} {
        fail $opts
    }
    if {[llength $argv]} {fail "unexpected argument [lindex $argv 0]"}

    if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {[auto_execok ngspice] eq ""} {fail "ngspice is not on PATH"}
    set netlist [file normalize [dict get $opts netlist]]
    if {[catch {netlist $netlist} found]} {fail $found}
    set param [dict get $opts param]
    set bias {}
    foreach {pin parameter} {itune ib_nom isb isb} {
        if {[catch {parameters::value $param $parameter} value]} {fail $value}
        if {![corners::finite $value] || $value <= 0} {fail "$param: $parameter is $value, not a positive current"}
        dict set bias $pin $value
    }
    if {[catch {corners::select [dict get $opts limits] [dict get $opts corners]} selected]} {fail $selected}
    set cards {}
    foreach corner $selected {
        if {[catch {corners::models $library $corner} models]} {fail $models}
        lappend cards $models
    }

    set build [file normalize [dict get $opts build]]
    file mkdir $build
    set netlists [dict create drawn $netlist held [file join $build ${top}_held.spice]]
    set channel [open [dict get $netlists held] w]
    puts -nonewline $channel [held $found]
    close $channel

    set start [clock milliseconds]
    set results {}
    foreach corner $selected models $cards {
        set folder [file join $build [dict get $corner name]]
        if {[catch {run $corner $models $netlists $bias $folder} result]} {fail $result}
        lappend results $result
    }
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]

    puts [table $results]
    puts [format "worst %s, ngspice ran %.1f s" [verdict [worst $results]] $elapsed]
    set failures [lmap result $results {
        expr {[holds [dict get $result error]] ? [continue] : [verdict $result]}
    }]
    if {[llength $failures]} {
        fail [join $failures "\nhold.tcl: "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    hold::main $argv
}
