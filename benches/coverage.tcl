#!/usr/bin/env tclsh
# ==============================================================================
# coverage.tcl    Schematic loop over tresd's grid of cutoffs and capacitors
# ==============================================================================

package require Tcl 8.6
package require cmdline

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kit corners.tcl]
source [file join $root benches parameters.tcl]
source [file join $root benches ngspice.tcl]
source [file join $root benches jobs.tcl]
source [file join $root benches runlog.tcl]
lappend auto_path [file join $root tresd]
package require tresd::filter

namespace eval coverage {
    variable script    [file normalize [info script]]
    variable cutoffs   {50 100 150 200 300 400}
    variable caps      {5 10 15 20 25}
    variable sizing    {--tuning 100n:10u --vdd 3.0:3.6 --standby 1u}
    variable cells     {srd_expander srd_transresistor srd_transconductor srd_bias srd_capacitor}
    variable capacitor srd_capacitor
    variable corners   {tt fast_cold}
    variable currents  {ib_nom ib_max}
    variable sweep     "ac dec 200 10 100meg"
    variable init      {{set ngbehavior=hsa} {set ng_nomodcheck} {set num_threads=1}}

    # tresd names both matching budgets as one bound, told apart here
    variable budgets {
        "DC-gain budget"  {^matching bound: predicted DC-gain sigma .* passes the budget }
        "offset budget"   {^matching bound: predicted 3 sigma of GM1's offset .* passes the budget }
    }
}

proc coverage::fail {message} {
    puts stderr "coverage.tcl: $message"
    exit 1
}

proc coverage::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc coverage::label {cutoff cap} {
    return "${cutoff}k_${cap}p"
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# The bound and sentence of tresd's refusal from its stderr. Anything but
# one line that names a bound or a budget is a failure of tresd.
proc coverage::refusal {text} {
    variable budgets
    set text [string trim $text]
    if {$text eq ""} {
        return -code error "tresd failed and printed nothing on stderr"
    }
    set lines [split $text \n]
    if {[llength $lines] != 1} {
        return -code error "tresd failed with [llength $lines] lines on stderr: [lindex $lines 0]"
    }
    if {![regexp {^tresd: (.+)$} $text -> sentence]} {
        return -code error "tresd failed with a line not its own: $text"
    }
    foreach {bound pattern} $budgets {
        if {[regexp $pattern $sentence]} {
            return [dict create bound $bound sentence $sentence]
        }
    }
    if {[regexp {^([a-z][a-z -]*[a-z]) bound: \S} $sentence -> bound]} {
        return [dict create bound $bound sentence $sentence]
    }
    return -code error "tresd failed without naming a bound: $text"
}

# Size one grid point into folder with the tool, a command prefix. Returns
# an empty dict when sized, or the refusal.
proc coverage::size {tool folder cutoff cap} {
    variable sizing
    set arguments [list size --cutoff ${cutoff}k --cap ${cap}p {*}$sizing \
                       --out [file join $folder tresd] --schematics [file join $folder xschem]]
    set report [file join $folder size.txt]
    set errors [file join $folder size.err]
    set code [catch {exec {*}$tool {*}$arguments > $report 2> $errors} message]
    set text [expr {[file isfile $errors] ? [runlog::text $errors] : ""}]
    if {!$code} {
        if {[string trim $text] ne ""} {
            return -code error "tresd sized [label $cutoff $cap] but printed on stderr: [string trim $text]"
        }
        return [dict create]
    }
    if {[string trim $text] eq "" && ![string match "child process exited abnormally*" $message]} {
        return -code error "tresd did not run: $message"
    }
    refusal $text
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# Netlist of one cell from the design's schematics, whose ports must be as
# many as the top's instance of it connects
proc coverage::netlist {rcfile schematics folder cell count} {
    file mkdir $folder [file join $::env(HOME) .xschem]
    set path [file join $folder $cell.spice]
    set log  [file join $folder $cell.log]
    file delete $path
    set library [file normalize $schematics]
    set code [catch {exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl "set top_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$library" \
        -o $folder [file join $library $cell.sch] >& $log} message]
    if {$code} {
        return -code error "xschem failed on $cell ($message), see $log"
    }
    if {![file isfile $path] || [file size $path] == 0} {
        return -code error "xschem wrote no netlist of $cell, see $log"
    }
    set text [runlog::text $path]
    if {[string first "IS MISSING" $text] >= 0} {
        return -code error "xschem found no symbol for a part of $cell, see $path"
    }
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(\[^=\]*)\$" $text -> ports]} {
        return -code error "$path holds no .subckt $cell"
    }
    if {[llength $ports] != $count} {
        return -code error "$cell has [llength $ports] ports in $path, the top connects $count"
    }
    return $path
}

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

# Instance lines of the top's cells, and an ideal capacitor of the layout's
# wiring beside the plates of srd_capacitor
proc coverage::loop {layout} {
    variable cells
    variable capacitor
    set lines {}
    set found {}
    foreach {name cell nets} $tresd::filter::instances {
        if {$cell ni $cells} {
            return -code error "the top holds $cell, which the bench does not netlist"
        }
        lappend lines "$name [join $nets] $cell"
        if {$cell eq $capacitor} {
            lappend lines [format "%-7s %-6s %-6s %.6e" clayout {*}[lrange $nets 0 1] $layout]
        }
        lappend found $cell
    }
    foreach cell $cells {
        if {$cell ni $found} {
            return -code error "the top holds no $cell"
        }
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Decks and figures
# ------------------------------------------------------------------------------

# The response bench's drive of the filter's instance lines at one corner
# and I_B, with the cutoff and the peaking measured against the level at
# 10 Hz, under the names that simulate and measure read
proc coverage::response {title corner models includes bias body} {
    variable sweep
    set vdd [dict get $corner vdd]
    set lines [list "* $title" {*}$models ".temp [dict get $corner temp]"]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines "" \
        [format "vdd    vdd    0      %g" $vdd] \
        "vss    vss    0      0" \
        [format "vload  iout   0      %g" [expr {$vdd / 2.0}]] \
        "iin    0      iin    dc 0 ac 1" \
        [format "itune  itune  0      %.6e" [dict get $bias itune]] \
        [format "ibias  ibias  0      %.6e" [dict get $bias isb]] \
        "" {*}$body "" \
        ".control" \
        "set num_threads = 1" \
        $sweep \
        "let response = db(-i(vload))" \
        "meas ac level find response at = 10" \
        "meas ac top max response" \
        "let threshold = level - 3.0103" \
        "meas ac cutoff when response = threshold fall = 1" \
        "let fc_hz = cutoff" \
        "let peak_db = top - level" \
        "print fc_hz peak_db" \
        ".endc" ".end" ""
    join $lines \n
}

# The loop of the cells' schematics
proc coverage::deck {title corner library netlists bias layout} {
    response $title $corner [corners::models $library $corner] $netlists $bias [loop $layout]
}

# Cutoff in Hz and peaking in dB, 0 when the gain never rises over its
# level at 10 Hz, from a run's log
proc coverage::measure {text log} {
    set cutoff [runlog::value $text $log fc_hz]
    set peak   [runlog::value $text $log peak_db]
    if {$cutoff <= 0} {
        return -code error "$log: cutoff $cutoff Hz is not a frequency"
    }
    dict create cutoff $cutoff peaking [expr {max(0.0, $peak)}]
}

proc coverage::simulate {folder name text} {
    variable init
    if {[catch {ngspice::run $folder $name $text $init} output]} {
        set log [file join $folder $name.log]
        if {[file isfile $log] && [regexp -line {^\s*meas\s+ac\s+cutoff\s.*failed} [runlog::text $log]]} {
            return -code error "$log: no cutoff, the response stays within 3 dB of its 10 Hz level over the sweep"
        }
        return -code error $output
    }
    measure $output [file join $folder $name.log]
}

# Wiring that the layout adds on vcap, which the schematic lacks
proc coverage::layout {param} {
    set layout [parameters::value $param cap_layout]
    if {$layout < 0} {
        return -code error "$param: cap_layout $layout F is not a capacitance"
    }
    return $layout
}

# Figures of each corner and I_B of one sized design, by corner and then
# by the parameter that names the current
proc coverage::runs {folder title corners library netlists param} {
    variable currents
    set isb    [parameters::value $param isb]
    set layout [layout $param]
    set figures [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach current $currents {
            set itune [parameters::value $param $current]
            set bias  [dict create itune $itune isb $isb]
            set text  [deck "$title at $name, $current" $corner $library $netlists $bias $layout]
            dict set figures $name $current [simulate $folder ${name}_$current $text]
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# One grid point
# ------------------------------------------------------------------------------

# Size, netlist and run one grid point in its folder and write its result
# there, which main reads
proc coverage::design {opts} {
    variable cells
    variable corners
    set folder [dict get $opts folder]
    set cutoff [dict get $opts cutoff]
    set cap    [dict get $opts cap]
    file delete -force $folder
    file mkdir $folder
    set result [dict create cutoff $cutoff cap $cap]

    set refused [size [dict get $opts tresd] $folder $cutoff $cap]
    if {[dict size $refused]} {
        write [file join $folder result.txt] [dict merge $result [dict create status refused] $refused]\n
        return
    }

    set counts [dict create]
    foreach {name cell nets} $tresd::filter::instances {
        dict set counts $cell [llength $nets]
    }
    set netlists [lmap cell $cells {
        netlist [dict get $opts xschemrc] [file join $folder xschem] [file join $folder netlist] \
            $cell [dict get $counts $cell]
    }]

    set param [file join $folder tresd srd_lpf1.param]
    set chosen [corners::select [dict get $opts limits] $corners]
    set figures [runs [file join $folder runs] "srd_lpf1 loop of [label $cutoff $cap]" $chosen \
                     [dict get $opts library] $netlists $param]
    dict set result status sized
    foreach name {fc_tt gm1_ratio window_low window_high} {
        dict set result $name [parameters::value $param $name]
    }
    dict set result figures $figures
    write [file join $folder result.txt] $result\n
}

# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

# Run one worker a grid point, at most jobs at once. Launch no more once
# one has failed, and wait for those running.
proc coverage::execute {points jobs command} {
    jobs::execute $points $jobs [list [namespace current]::start $command] [namespace current]::failed
}

proc coverage::start {command point} {
    dict with point {}
    list [list {*}$command -cutoff $cutoff -cap $cap -folder $folder] ""
}

proc coverage::failed {point output message} {
    dict with point {}
    set text [string trim $output]
    regsub {^coverage\.tcl: } $text {} text
    if {$text eq ""} {
        set text $message
    }
    return "[label $cutoff $cap]: $text"
}

# ------------------------------------------------------------------------------
# Figures of the grid
# ------------------------------------------------------------------------------

# Corner and value of the greatest figure, the first of equals
proc coverage::greatest {values} {
    if {![dict size $values]} {
        return -code error "no figure to pick from"
    }
    set pick {}
    dict for {name value} $values {
        if {![corners::finite $value]} {
            return -code error "$name gives '$value', not a number"
        }
        if {![llength $pick] || $value > [lindex $pick 1]} {
            set pick [list $name $value]
        }
    }
    return $pick
}

# Whether an error, as a fraction, lies outside tresd's window
proc coverage::outside {error low high} {
    expr {$error < $low || $error > $high}
}

# The error at tt, the fast_cold over tt ratio, both at ib_nom, and the
# greatest peaking at ib_max, from a sized design's result
proc coverage::summary {result} {
    set figures [dict get $result figures]
    set typical [dict get $figures tt ib_nom cutoff]
    set peaks [dict create]
    foreach corner [dict keys $figures] {
        dict set peaks $corner [dict get $figures $corner ib_max peaking]
    }
    dict create \
        error   [expr {$typical / [dict get $result fc_tt] - 1.0}] \
        ratio   [expr {[dict get $figures fast_cold ib_nom cutoff] / $typical}] \
        peaking [greatest $peaks]
}

# A worker's result, each field that the report reads checked
proc coverage::result {folder} {
    variable corners
    variable currents
    set path [file join $folder result.txt]
    if {![file isfile $path]} {
        return -code error "no result in $folder"
    }
    set result [string trim [runlog::text $path]]
    if {[catch {dict size $result}] || ![dict exists $result status]} {
        return -code error "$path is garbled"
    }
    switch -- [dict get $result status] {
        refused {
            set keys {bound sentence}
        }
        sized {
            set keys {fc_tt gm1_ratio window_low window_high}
            foreach corner $corners {
                foreach current $currents {
                    lappend keys [list figures $corner $current cutoff] [list figures $corner $current peaking]
                }
            }
        }
        default {
            return -code error "$path has the status '[dict get $result status]'"
        }
    }
    foreach key $keys {
        if {![dict exists $result {*}$key]} {
            return -code error "$path has no [join $key]"
        }
        if {[dict get $result status] eq "sized" && ![corners::finite [dict get $result {*}$key]]} {
            return -code error "$path: [join $key] is '[dict get $result {*}$key]', not a number"
        }
    }
    if {[dict get $result status] eq "sized" && [dict get $result fc_tt] <= 0} {
        return -code error "$path: fc_tt is not a frequency"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc coverage::percent {fraction} {
    format "%+.1f %%" [expr {100.0 * $fraction}]
}

proc coverage::cell {result} {
    if {[dict get $result status] eq "refused"} {
        return [dict get $result bound]
    }
    set summary [summary $result]
    format "%s, %.3f, %.2f dB, m %.2f" [percent [dict get $summary error]] [dict get $summary ratio] \
        [lindex [dict get $summary peaking] 1] [dict get $result gm1_ratio]
}

proc coverage::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [linsert $rows 0 $header] {
        lappend lines "| [join [lmap cell $row width $widths {format %-${width}s $cell}] { | }] |"
    }
    set rule "|[join [lmap width $widths {string repeat - [expr {$width + 2}]}] |]|"
    join [linsert $lines 1 $rule] \n
}

proc coverage::report {tree results} {
    variable cutoffs
    variable caps
    variable sizing
    set text "# srd_lpf1 coverage of tresd's sizing grid\n\n"
    append text "This document is generated by benches/coverage.tcl through `make coverage` and must not be edited by hand. "
    append text "It was run on the tree $tree.\n\n"

    append text "## 1. Grid\n\n"
    append text "tresd sized each cutoff with each capacitor with the options `[join $sizing { }]`. "
    append text "The schematics of all five cells of each sized design were netlisted and closed into the top's loop. "
    append text "srd_capacitor brings its MIM units and the gates that hold the shared chain's nodes bn, bp, n5 and p6. "
    append text "An ideal capacitor of cap_layout from vcap to vss stands for the wiring that the layout adds, which the schematic lacks. "
    append text "Each corner takes the kit's section of its process with the corner's passives, so that the MIM units follow cap low at fast_cold. "
    append text "The loop ran AC at tt and fast_cold, each at its corner's process, temperature and supply, with I_B at ib_nom and ib_max. "
    append text "The cutoff lies 3 dB under the level at 10 Hz, and the peaking is the greatest gain over that level.\n\n"
    append text "Each cell of the table below gives the error of the cutoff at tt and ib_nom against tresd's fc_tt, "
    append text "the cutoff at fast_cold over that at tt at ib_nom, the greater peaking of tt and fast_cold at ib_max, and GM1's tail ratio m. "
    append text "A refused design gives the bound that refused it.\n\n"
    set rows [lmap cutoff $cutoffs {
        list "$cutoff kHz" {*}[lmap cap $caps {cell [dict get $results [label $cutoff $cap]]}]
    }]
    append text [table [list cutoff {*}[lmap cap $caps {format "%d pF" $cap}]] $rows] \n\n

    append text "## 2. Refusals\n\n"
    set refusals {}
    set outside {}
    foreach cutoff $cutoffs {
        foreach cap $caps {
            set result [dict get $results [label $cutoff $cap]]
            set point "$cutoff kHz with $cap pF"
            if {[dict get $result status] eq "refused"} {
                lappend refusals "- $point, refused by \"[dict get $result sentence]\""
                continue
            }
            set error [dict get [summary $result] error]
            set low   [dict get $result window_low]
            set high  [dict get $result window_high]
            if {[outside $error $low $high]} {
                lappend outside "- $point, an error of [percent $error] against a window of [percent $low] to [percent $high]"
            }
        }
    }
    if {[llength $refusals]} {
        append text "tresd refused [llength $refusals] of the [expr {[llength $cutoffs] * [llength $caps]}] designs, as listed below.\n\n"
        append text [join $refusals \n] \n\n
    } else {
        append text "tresd refused no design of the grid.\n\n"
    }

    append text "## 3. Window\n\n"
    if {[llength $outside]} {
        append text "The error of the designs below lies outside tresd's window of its typical error.\n\n"
        append text [join $outside \n] \n
    } else {
        append text "The error of every sized design lies inside tresd's window of its typical error.\n"
    }
    return $text
}

proc coverage::tree {} {
    global root
    if {[catch {exec git -C $root describe --always --dirty 2>/dev/null} name] || $name eq ""} {
        return -code error "git names no tree at $root"
    }
    return [string trim $name]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc coverage::common {} {
    global root
    list \
        [list limits.arg   [file join $root signoff srd_lpf1.limits.toml] "locked limits, corners"] \
        [list library.arg  ""                                             "model library, the kit's by default"] \
        [list xschemrc.arg ""                                             "xschem rc file, the kit's by default"] \
        [list tresd.arg    [list [info nameofexecutable] [file join $root bin tresd]] "sizing tool command"]
}

# The kit's files where not given, each of which must exist
proc coverage::kit {opts} {
    foreach {name path} {library ngspice/sky130.lib.spice  xschemrc xschem/xschemrc} {
        if {[dict get $opts $name] eq ""} {
            if {![info exists ::env(PDK_ROOT)]} {
                return -code error "PDK_ROOT is not set"
            }
            dict set opts $name [file join $::env(PDK_ROOT) sky130A libs.tech $path]
        }
        dict set opts $name [file normalize [dict get $opts $name]]
        if {![file isfile [dict get $opts $name]]} {
            return -code error "$name [dict get $opts $name] does not exist"
        }
    }
    dict set opts limits [file normalize [dict get $opts limits]]
    return $opts
}

proc coverage::tools {} {
    foreach tool {ngspice xschem git} {
        if {[auto_execok $tool] eq ""} {
            return -code error "$tool is not on PATH"
        }
    }
}

proc coverage::worker {argv} {
    set options [concat [common] [list \
        [list cutoff.arg "" "cutoff in kHz"] \
        [list cap.arg    "" "capacitor in pF"] \
        [list folder.arg "" "run folder"]]]
    set opts [cmdline::getoptions argv $options "tclsh benches/coverage.tcl design ?options?"]
    if {[llength $argv]} {
        return -code error "unexpected argument [lindex $argv 0]"
    }
    foreach name {cutoff cap} {
        if {![corners::finite [dict get $opts $name]] || [dict get $opts $name] <= 0} {
            return -code error "-$name '[dict get $opts $name]' is not a positive number"
        }
    }
    if {[dict get $opts folder] eq ""} {
        return -code error "no -folder given"
    }
    design [kit $opts]
}

proc coverage::main {argv} {
    global root
    variable cutoffs
    variable caps
    variable corners
    variable script
    set options [concat [common] [list \
        [list jobs.arg  2                                "workers at once"] \
        [list build.arg [file join $root build coverage] "run folders"] \
        [list out.arg   [file join $root doc coverage.md] "report written"]]]
    set opts [cmdline::getoptions argv $options "tclsh benches/coverage.tcl ?options?"]
    if {[llength $argv]} {
        return -code error "unexpected argument [lindex $argv 0]"
    }
    set jobs [dict get $opts jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "-jobs $jobs is not a count of one or more"
    }
    tools
    set opts [kit $opts]
    corners::select [dict get $opts limits] $corners
    set tree [tree]

    set build [file normalize [dict get $opts build]]
    file delete -force $build
    set points {}
    foreach cutoff $cutoffs {
        foreach cap $caps {
            lappend points [dict create cutoff $cutoff cap $cap folder [file join $build [label $cutoff $cap]]]
        }
    }
    set command [list [info nameofexecutable] $script design]
    foreach name {limits library xschemrc tresd} {
        lappend command -$name [dict get $opts $name]
    }
    execute $points $jobs $command

    set results [dict create]
    foreach point $points {
        dict with point {}
        dict set results [label $cutoff $cap] [result $folder]
    }
    set text [report $tree $results]
    set out [file normalize [dict get $opts out]]
    file mkdir [file dirname $out]
    write $out.tmp $text
    file rename -force $out.tmp $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "design"} {
        set code [catch {coverage::worker [lrange $argv 1 end]} message]
    } else {
        set code [catch {coverage::main $argv} message]
    }
    if {$code} {
        coverage::fail $message
    }
}
