#!/usr/bin/env tclsh
# ==============================================================================
# sensitivity.tcl    DC gain and GM1 offset per mV at each gate
# ==============================================================================

package require Tcl 8.6
package require cmdline

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root kit corners.tcl]
source [file join $root benches parameters.tcl]
source [file join $root benches ngspice.tcl]
source [file join $root benches jobs.tcl]

namespace eval sensitivity {
    variable models   {sky130_fd_pr__nfet_g5v0d10v5 nfet  sky130_fd_pr__pfet_g5v0d10v5 pfet}
    variable top      srd_lpf1
    variable gm1      srd_transconductor
    variable ports    {filter {vdd vss iin iout itune ibias}  gm1 {vdd vss itune inp inn out}}
    variable pelgrom  9.9
    variable step     1e-3
    variable options  {reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15}
    variable gate     sensitivity_gate
    variable source   vsensitivity
    variable input    0.9
    variable output   2.1
    variable points   {filter 11  gm1 41}
    variable columns  {kind corner cell device role w l nf figure}
}

proc sensitivity::fail {message} {
    puts stderr "sensitivity.tcl: $message"
    exit 1
}

proc sensitivity::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc sensitivity::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Logical lines, continuations joined, .end dropped so that the file can be
# included in a deck
proc sensitivity::lines {path} {
    if {![file isfile $path]} {
        return -code error "netlist $path does not exist"
    }
    set lines {}
    foreach line [split [slurp $path] \n] {
        set line [string trimright $line "\r"]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {![regexp -nocase {^\s*\.end\s*$} $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# Name, ports, first and last line of each .subckt
proc sensitivity::subcircuits {path lines} {
    set found [dict create]
    set open ""
    set number -1
    foreach line $lines {
        incr number
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            if {$open ne ""} {return -code error "$path: .subckt $name opens inside $open"}
            set name [string tolower $name]
            if {[dict exists $found $name]} {return -code error "$path: .subckt $name is defined twice"}
            set ports [lmap token [regexp -all -inline {\S+} $rest] {
                expr {[string first = $token] >= 0 ? [break] : [string tolower $token]}
            }]
            dict set found $name [dict create ports $ports first $number last -1]
            set open $name
        } elseif {[regexp -nocase {^\s*\.ends\M} $line]} {
            if {$open eq ""} {return -code error "$path: .ends with no .subckt"}
            dict set found $open last $number
            set open ""
        }
    }
    if {$open ne ""} {return -code error "$path: .subckt $open has no .ends"}
    return $found
}

# One X line as its name, nodes, model and parameters
proc sensitivity::instance {path line} {
    set tokens [regexp -all -inline {\S+} $line]
    set parameters [dict create]
    set words {}
    foreach token $tokens {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $token -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[string first = $token] >= 0} {
            return -code error "$path: garbled parameter '$token' in line: $line"
        } elseif {[dict size $parameters]} {
            return -code error "$path: node after a parameter in line: $line"
        } else {
            lappend words $token
        }
    }
    if {[llength $words] < 2} {
        return -code error "$path: garbled instance line: $line"
    }
    dict create name [lindex $words 0] nodes [lrange $words 1 end-1] \
        model [string tolower [lindex $words end]] parameters $parameters
}

proc sensitivity::children {path lines range} {
    lassign $range first last
    set children {}
    foreach line [lrange $lines [expr {$first + 1}] [expr {$last - 1}]] {
        if {[regexp -nocase {^\s*x} $line]} {
            lappend children [dict get [instance $path $line] model]
        }
    }
    return $children
}

# Times that each subcircuit stands in the hierarchy under top
proc sensitivity::counts {path lines subcircuits top {times 1} {depth 0}} {
    if {![dict exists $subcircuits $top]} {
        return -code error "$path has no .subckt $top"
    }
    if {$depth > 50} {
        return -code error "$path: .subckt $top instantiates itself"
    }
    set counts [dict create $top $times]
    set range [list [dict get $subcircuits $top first] [dict get $subcircuits $top last]]
    foreach child [children $path $lines $range] {
        if {![dict exists $subcircuits $child]} continue
        dict for {name count} [counts $path $lines $subcircuits $child $times [expr {$depth + 1}]] {
            dict incr counts $name $count
        }
    }
    return $counts
}

proc sensitivity::size {path device parameters key} {
    if {![dict exists $parameters $key]} {
        if {$key eq "m"} {return 1}
        return -code error "$path: device $device has no [string toupper $key]"
    }
    set value [dict get $parameters $key]
    if {![corners::finite $value] || $value <= 0} {
        return -code error "$path: device $device has [string toupper $key]=$value, not a positive size in um"
    }
    return $value
}

# Fingers in total, nf times m, each one when not given
proc sensitivity::fingers {path device parameters} {
    set product 1
    foreach key {nf m} {
        set value [expr {[dict exists $parameters $key] ? [dict get $parameters $key] : 1}]
        if {![string is integer -strict $value] || $value < 1} {
            return -code error "$path: device $device has [string toupper $key]=$value, not a count of one or more"
        }
        set product [expr {$product * $value}]
    }
    return $product
}

# Every 5 V transistor of the hierarchy under top, as a dict of cell,
# device, kind, gate, W (total, with m), L, fingers (with m) and the index
# of its line
proc sensitivity::transistors {path top} {
    variable models
    set lines [lines $path]
    set subcircuits [subcircuits $path $lines]
    set counts [counts $path $lines $subcircuits $top]
    set found {}
    dict for {cell count} $counts {
        set first [dict get $subcircuits $cell first]
        set last  [dict get $subcircuits $cell last]
        set names {}
        for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
            set line [lindex $lines $index]
            if {![regexp -nocase {^\s*x} $line]} continue
            set instance [instance $path $line]
            dict with instance {}
            if {![dict exists $models $model]} continue
            if {$count != 1} {
                return -code error "$path: .subckt $cell holds $name and stands $count times in $top"
            }
            if {[llength $nodes] != 4} {
                return -code error "$path: device $name of $cell has [llength $nodes] nodes, not drain gate source body"
            }
            if {[string tolower $name] in $names} {
                return -code error "$path: device $name of $cell is given twice"
            }
            lappend names [string tolower $name]
            set width [expr {[size $path $name $parameters w] * [size $path $name $parameters m]}]
            lappend found [dict create cell $cell device $name kind [dict get $models $model] \
                gate [lindex $nodes 1] w $width l [size $path $name $parameters l] \
                nf [fingers $path $name $parameters] index $index]
        }
    }
    if {![llength $found]} {
        return -code error "$path: no 5 V transistor under $top"
    }
    dict create lines $lines ports [dict get $subcircuits $top ports] devices $found \
        ranges [dict map {cell range} $subcircuits {list [dict get $range first] [dict get $range last]}]
}

# The netlist with step volts in series with the gate of one device, the
# gate above its net. An empty device leaves the netlist as it is.
proc sensitivity::shifted {netlist device step} {
    variable gate
    variable source
    set lines [dict get $netlist lines]
    if {$device eq ""} {
        return [join $lines \n]\n
    }
    lassign [dict get $netlist ranges [dict get $device cell]] first last
    foreach line [lrange $lines $first $last] {
        foreach name [list $gate $source] {
            if {[regexp -nocase "(^|\\s)${name}(\\s|\$)" $line]} {
                return -code error "[dict get $device cell] already uses the name $name"
            }
        }
    }
    set index [dict get $device index]
    set tokens [regexp -all -inline {\S+} [lindex $lines $index]]
    lset tokens 2 $gate
    set lines [lreplace $lines $index $index [join $tokens] \
        "$source $gate [dict get $device gate] dc [format %.6e $step]"]
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Roles
# ------------------------------------------------------------------------------

# Role and kind of each device of a .devices file, transistors only
proc sensitivity::roles {path} {
    if {![file isfile $path]} {
        return -code error "devices file $path does not exist"
    }
    set roles [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields device role kind
        if {[llength $fields] < 3 || ![regexp {^[a-z]+$} $kind]
                || ($kind in {nfet pfet} && [llength $fields] != 7)} {
            return -code error "$path:$number: garbled line: $line"
        }
        if {$kind ni {nfet pfet}} continue
        if {[dict exists $roles [string tolower $device]]} {
            return -code error "$path:$number: device $device is given twice"
        }
        dict set roles [string tolower $device] [list $role $kind $device]
    }
    return $roles
}

# Each transistor of the netlist with its role. The netlist and the
# .devices files must name the same transistors of each cell, since a
# difference means that they come from different sizings.
proc sensitivity::assign {netlist folder path} {
    set cells [lsort -unique [lmap device [dict get $netlist devices] {dict get $device cell}]]
    set files [dict create]
    foreach cell $cells {
        dict set files $cell [roles [file join $folder $cell.devices]]
    }
    set devices {}
    foreach device [dict get $netlist devices] {
        set cell [dict get $device cell]
        set name [string tolower [dict get $device device]]
        if {![dict exists $files $cell $name]} {
            return -code error "device [dict get $device device] of $cell in $path is missing from $cell.devices"
        }
        lassign [dict get $files $cell $name] role kind
        if {$kind ne [dict get $device kind]} {
            return -code error "device [dict get $device device] of $cell is a [dict get $device kind] in $path and a $kind in $cell.devices"
        }
        dict unset files $cell $name
        lappend devices [dict merge $device [dict create role $role]]
    }
    dict for {cell left} $files {
        if {[dict size $left]} {
            set names [lmap entry [dict values $left] {lindex $entry 2}]
            return -code error "$cell.devices names [join $names {, }], missing from $cell in $path"
        }
    }
    dict set netlist devices $devices
    return $netlist
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc sensitivity::header {corner library netlist} {
    variable options
    dict with corner {}
    list ".lib $library $process" ".temp $temp" ".options [join $options]" ".include $netlist"
}

proc sensitivity::instantiate {ports expected cell} {
    foreach port $expected {
        if {$port ni $ports} {return -code error "$cell has no port $port"}
    }
    foreach port $ports {
        if {$port ni $expected} {return -code error "$cell has a port $port that the bench does not drive"}
    }
    return "xdut [join $ports] $cell"
}

# The bench of the response deck, with the slope and the output current
# read at the sweep's middle point, zero input
proc sensitivity::filter_deck {corner library pins bias title netlist} {
    variable top
    variable ports
    set vdd [dict get $corner vdd]
    set isb [dict get $bias isb]
    set lines [list "* $title" {*}[header $corner $library $netlist] \
        [format "vdd    vdd    0      %.6g" $vdd] \
        "vss    vss    0      0" \
        [format "vload  iout   0      %.6g" [expr {$vdd / 2.0}]] \
        "iin    0      iin    dc 0" \
        [format "itune  itune  0      %.6e" [dict get $bias ib_nom]] \
        [format "ibias  ibias  0      %.6e" $isb] \
        [instantiate $pins [dict get $ports filter] $top] \
        ".control" \
        "set num_threads = 1" \
        "set numdgt = 12" \
        [format "dc iin %.9e %.9e %.9e" [expr {-$isb / 2.0}] [expr {$isb / 2.0}] [expr {$isb / 10.0}]] \
        "let gain   = -deriv(i(vload))" \
        "let output = -i(vload)" \
        "let points = length(gain)" \
        "let middle = floor(points / 2)" \
        "let input  = \"i-sweep\"\[middle\]" \
        "let slope  = gain\[middle\]" \
        "let offset = output\[middle\]" \
        "print points input slope offset" \
        ".endc" ".end" ""]
    join $lines \n
}

# GM1 biased as in its DC bench, both inputs at the middle of their span and
# the output at the middle of the capacitor node's
proc sensitivity::gm1_deck {corner library pins bias title netlist} {
    variable gm1
    variable ports
    variable input
    variable output
    set lines [list "* $title" {*}[header $corner $library $netlist] \
        [format "vdd    vdd    0      %.6g" [dict get $corner vdd]] \
        "vss    vss    0      0" \
        [format "itune  itune  0      %.6e" [dict get $bias ib_nom]] \
        [format "vcm    cm     0      %.6g" $input] \
        "vd     diff   0      dc 0" \
        "ep     inp    0      vol = {v(cm) + v(diff) / 2}" \
        "en     inn    0      vol = {v(cm) - v(diff) / 2}" \
        [format "vo     out    0      %.6g" $output] \
        [instantiate $pins [dict get $ports gm1] $gm1] \
        ".control" \
        "set num_threads = 1" \
        "set numdgt = 12" \
        "dc vd -10m 10m 0.5m" \
        "let gain    = deriv(i(vo))" \
        "let current = i(vo)" \
        "let points  = length(gain)" \
        "let middle  = floor(points / 2)" \
        "let input   = \"v-sweep\"\[middle\]" \
        "let slope   = gain\[middle\]" \
        "let offset  = current\[middle\]" \
        "print points input slope offset" \
        ".endc" ".end" ""]
    join $lines \n
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc sensitivity::label {device} {
    if {$device eq ""} {return nominal}
    regsub -all {[^A-Za-z0-9_.-]} "[dict get $device cell].[dict get $device device]" _
}

# One folder for each run, each with its deck, its netlist and a .spiceinit
proc sensitivity::prepare {folder title deck text} {
    file delete -force $folder
    file mkdir $folder
    write [file join $folder netlist.spice] $text
    write [file join $folder deck.sp] [{*}$deck $title [file join $folder netlist.spice]]
    write [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# Decks of the nominal run and of each device's run at each corner, for
# each bench, filter and gm1, given as its netlist
proc sensitivity::plan {build corners library bias benches} {
    variable step
    set runs {}
    foreach corner $corners {
        set name [dict get $corner name]
        dict for {bench netlist} $benches {
            set deck [list ${bench}_deck $corner $library [dict get $netlist ports] $bias]
            foreach device [concat [list {}] [dict get $netlist devices]] {
                set label  [label $device]
                set folder [file join $build $name $bench $label]
                set title  "$bench at $name, $label"
                set text   [shifted $netlist $device $step]
                prepare $folder $title $deck $text
                lappend runs [dict create corner $name bench $bench label $label folder $folder]
            }
        }
    }
    return $runs
}

# Run every deck, at most jobs at once, each ngspice in its own folder.
# Launch no more runs once one has failed, and wait for those running.
proc sensitivity::execute {runs jobs} {
    jobs::execute $runs $jobs [namespace current]::start [namespace current]::failed
}

proc sensitivity::start {run} {
    list {ngspice -b -o run.log deck.sp} [dict get $run folder]
}

proc sensitivity::failed {run output message} {
    return "ngspice failed ($message), see [file join [dict get $run folder] run.log]"
}

# Figures that a run printed, each checked
proc sensitivity::measure {folder points} {
    set log [file join $folder run.log]
    if {![file isfile $log]} {
        return -code error "ngspice wrote no log, see $folder"
    }
    set text [slurp $log]
    set fault [ngspice::fault $text]
    if {$fault ne ""} {
        return -code error "ngspice: $fault, see $log"
    }
    set figures [dict create]
    foreach name {points input slope offset} {
        set lines [regexp -all -inline -line "^$name\\s*=.*\$" $text]
        if {![llength $lines]} {
            return -code error "no $name in $log"
        }
        if {[llength $lines] > 1 || ![regexp "^$name\\s*=\\s*(\\S+)\\s*\$" [lindex $lines 0] -> value]
                || ![corners::finite $value]} {
            return -code error "garbled line '[lindex $lines end]' in $log"
        }
        dict set figures $name $value
    }
    if {[dict get $figures points] != $points} {
        return -code error "[dict get $figures points] points in the sweep, not $points, in $log"
    }
    if {abs([dict get $figures input]) > 1e-12} {
        return -code error "the middle point lies at [dict get $figures input], not at zero input, in $log"
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc sensitivity::gain_db {slope} {
    if {![corners::finite $slope] || $slope == 0} {
        return -code error "DC gain slope $slope has no level in dB"
    }
    expr {20.0 * log10(abs($slope))}
}

# Each device's change of DC gain (dB) and output offset (nA) per mV
# against the nominal run
proc sensitivity::filter_rows {nominal measured devices} {
    variable step
    set millivolts [expr {1e3 * $step}]
    set level [gain_db [dict get $nominal slope]]
    lmap device $devices {
        set figures [dict get $measured [label $device]]
        dict merge $device [dict create \
            gain   [expr {([gain_db [dict get $figures slope]] - $level) / $millivolts}] \
            offset [expr {1e9 * ([dict get $figures offset] - [dict get $nominal offset]) / $millivolts}]]
    }
}

# Each device's change of output current over GM1's nominal transconductance,
# a differential input in mV per mV at its gate
proc sensitivity::gm1_rows {nominal measured devices} {
    variable step
    set gm [dict get $nominal slope]
    if {$gm == 0} {
        return -code error "GM1's transconductance is zero"
    }
    lmap device $devices {
        set figures [dict get $measured [label $device]]
        dict merge $device [dict create \
            referred [expr {([dict get $figures offset] - [dict get $nominal offset]) / $gm / $step}]]
    }
}

# ------------------------------------------------------------------------------
# Matching estimate
# ------------------------------------------------------------------------------

# Equivalent gate offset in mV of a device of W and L in um
proc sensitivity::sigma_eq {w l} {
    variable pelgrom
    foreach {name value} [list W $w L $l] {
        if {![corners::finite $value] || $value <= 0} {
            return -code error "$name $value is not a positive size"
        }
    }
    expr {$pelgrom / sqrt($w * $l)}
}

proc sensitivity::variance {row key} {
    set figure [dict get $row $key]
    if {![corners::finite $figure]} {
        return -code error "[dict get $row device]: $key $figure is not a number"
    }
    expr {($figure * [sigma_eq [dict get $row w] [dict get $row l]]) ** 2}
}

# Each row with its fraction of the predicted variance of key
proc sensitivity::shares {rows key} {
    set total 0.0
    foreach row $rows {
        set total [expr {$total + [variance $row $key]}]
    }
    if {$total <= 0} {
        return -code error "no device moves $key"
    }
    lmap row $rows {
        dict merge $row [dict create share [expr {[variance $row $key] / $total}]]
    }
}

# Greatest share first, ties by cell and device, since lsort is stable
proc sensitivity::rank {rows} {
    set rows [lsort -command [list apply {{a b} {
        string compare "[dict get $a cell] [dict get $a device]" "[dict get $b cell] [dict get $b device]"
    }}] $rows]
    lsort -decreasing -command [list apply {{a b} {
        set x [dict get $a share]
        set y [dict get $b share]
        expr {$x < $y ? -1 : $x > $y ? 1 : 0}
    }}] $rows
}

# Predicted sigma, root of the summed variances
proc sensitivity::sigma {rows key} {
    set total 0.0
    foreach row $rows {
        set total [expr {$total + [variance $row $key]}]
    }
    expr {sqrt($total)}
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc sensitivity::number {pattern value} {
    set text [format $pattern $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# A Markdown table with columns padded to their widths. Each column is a
# heading and an alignment, l or r.
proc sensitivity::table {columns rows} {
    set widths [lmap {heading align} $columns {string length $heading}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [lmap width $widths {align} [lmap {heading align} $columns {set align}] {
        expr {$align eq "r" ? "[string repeat - [expr {$width - 1}]]:" : [string repeat - $width]}
    }]
    set lines [list [line [lmap {heading align} $columns {set heading}] $widths [lmap {h a} $columns {set a}]]]
    lappend lines "| [join $rule { | }] |"
    foreach row $rows {
        lappend lines [line $row $widths [lmap {h a} $columns {set a}]]
    }
    join $lines \n
}

proc sensitivity::line {cells widths aligns} {
    set padded [lmap cell $cells width $widths align $aligns {
        format [expr {$align eq "r" ? "%${width}s" : "%-${width}s"}] $cell
    }]
    return "| [join $padded { | }] |"
}

proc sensitivity::tree {} {
    global root
    if {[catch {exec git -C $root describe --always --dirty 2>/dev/null} name] || $name eq ""} {
        return unknown
    }
    return [string trim $name]
}

# Ranked rows and predicted sigma of one corner
proc sensitivity::summary {corner nominal filter gm1} {
    set gain [rank [shares $filter gain]]
    set referred [rank [shares $gm1 referred]]
    dict create corner $corner nominal $nominal filter $gain gm1 $referred \
        sigma_gain [sigma $gain gain] sigma_offset [sigma $referred referred]
}

proc sensitivity::filter_table {rows} {
    set columns {cell l device l role l "W (um)" r "L (um)" r "σ_eq (mV)" r \
        "dB per mV" r "nA per mV" r "share" r}
    table $columns [lmap row $rows {
        dict with row {}
        list $cell $device $role [number %.2f $w] [number %.2f $l] [number %.2f [sigma_eq $w $l]] \
            [number %.4f $gain] [number %.2f $offset] "[number %.1f [expr {100 * $share}]] %"
    }]
}

proc sensitivity::gm1_table {rows} {
    set columns {device l role l "W (um)" r "L (um)" r "σ_eq (mV)" r "mV per mV" r "share" r}
    table $columns [lmap row $rows {
        dict with row {}
        list $device $role [number %.2f $w] [number %.2f $l] [number %.2f [sigma_eq $w $l]] \
            [number %.4f $referred] "[number %.1f [expr {100 * $share}]] %"
    }]
}

proc sensitivity::corner_table {summaries} {
    set columns {corner l process l "temp (C)" r "vdd (V)" r "DC gain (dB)" r \
        "output offset (nA)" r "GM1 gm (uS)" r}
    table $columns [lmap summary $summaries {
        dict with summary {}
        list [dict get $corner name] [dict get $corner process] [number %g [dict get $corner temp]] \
            [number %.2f [dict get $corner vdd]] [number %.4f [gain_db [dict get $nominal filter slope]]] \
            [number %.2f [expr {1e9 * [dict get $nominal filter offset]}]] \
            [number %.3f [expr {1e6 * abs([dict get $nominal gm1 slope])}]]
    }]
}

proc sensitivity::report {tree summaries} {
    variable options
    variable pelgrom
    variable input
    variable output
    set names [lmap summary $summaries {dict get $summary corner name}]
    set text "# srd_lpf1 gate-offset sensitivity\n\n"
    append text "This report is generated by benches/sensitivity.tcl through `make sensitivity` and must not be edited by hand. "
    append text "It was run on the tree $tree.\n\n"

    append text "## 1. Method\n\n"
    append text "Each transistor of the schematic netlist of srd_lpf1 is run once with 1 mV in series with its gate, "
    append text "the gate 1 mV above its net, and the filter is run once more without it at each corner. "
    append text "The bench is that of the response deck. The load holds iout at vdd/2, ib_nom is drawn out of itune and isb out of ibias, "
    append text "and iin is swept over ±isb/2 in steps of isb/10. "
    append text "The DC gain is 20 log10 of the slope of the output current at zero input, and the output offset is the output current into iout at zero input. "
    append text "Each figure is the change against the nominal run at the same corner for 1 mV.\n\n"
    append text "Every run used ngspice with one thread and `.options [join $options]`.\n\n"
    append text "The corners and the figures of their nominal runs are listed below.\n\n"
    append text [corner_table $summaries] \n\n
    append text "The predicted sigma is the estimate of the tresd architecture, section 1.3. "
    append text "Each device's equivalent gate offset is σ_eq = A / sqrt(W L) with A = $pelgrom mV um for both device types and W the total width, "
    append text "and the predicted sigma is the root of the sum of (S σ_eq)^2 over the devices, with S the figure per mV. "
    append text "A device's share is its part of that sum. The estimate takes the gate offsets as independent and the figures as linear over a few mV.\n\n"

    append text "## 2. DC gain sensitivity\n\n"
    append text "The change of DC gain and output offset for 1 mV at each gate is given below for each corner, greatest share first.\n\n"
    set number 0
    foreach summary $summaries {
        set name [dict get $summary corner name]
        append text "### 2.[incr number] $name\n\n"
        append text "The [llength [dict get $summary filter]] transistors at $name are listed below.\n\n"
        append text [filter_table [dict get $summary filter]] \n\n
        append text "The predicted DC-gain sigma at $name is [number %.3f [dict get $summary sigma_gain]] dB.\n\n"
    }

    append text "## 3. Predicted DC-gain sigma\n\n"
    append text "The predicted sigma of the DC gain and the device of the greatest share are listed below for each corner.\n\n"
    append text [table {corner l "sigma (dB)" r "largest share" l} [lmap summary $summaries {
        set first [lindex [dict get $summary filter] 0]
        list [dict get $summary corner name] [number %.3f [dict get $summary sigma_gain]] \
            "[dict get $first device] of [dict get $first cell], [number %.1f [expr {100 * [dict get $first share]}]] %"
    }]] \n\n
    append text [gm1_section $summaries]
    return $text
}

proc sensitivity::gm1_section {summaries} {
    variable input
    variable output
    set text "## 4. GM1 input-referred offset\n\n"
    append text "GM1 is run alone from its cell netlist with both inputs at $input V, the output held at $output V and ib_nom drawn out of itune. "
    append text "Its transconductance is the slope of the output current at zero input difference over a sweep of ±10 mV in steps of 0.5 mV in the nominal run. "
    append text "Each device's figure is the change of the output current at zero difference for 1 mV at its gate, divided by that transconductance, "
    append text "so that a positive figure acts as a rise of inp against inn.\n\n"
    set number 0
    foreach summary $summaries {
        set name [dict get $summary corner name]
        append text "### 4.[incr number] $name\n\n"
        append text "GM1's [llength [dict get $summary gm1]] transistors at $name are listed below, greatest share first.\n\n"
        append text [gm1_table [dict get $summary gm1]] \n\n
        append text "The predicted offset sigma of GM1 at $name is [number %.2f [dict get $summary sigma_offset]] mV.\n\n"
    }
    append text "### 4.[incr number] Predicted offset sigma\n\n"
    append text "The predicted input-referred offset sigma of GM1 is listed below for each corner.\n\n"
    append text [table {corner l "gm (uS)" r "sigma (mV)" r "3 sigma (mV)" r} [lmap summary $summaries {
        list [dict get $summary corner name] \
            [number %.3f [expr {1e6 * abs([dict get $summary nominal gm1 slope])}]] \
            [number %.2f [dict get $summary sigma_offset]] [number %.2f [expr {3 * [dict get $summary sigma_offset]}]]
    }]] \n
    return $text
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# One row of the table as its fields. Check each field here, since tresd
# reads the table without the report's checks.
proc sensitivity::entry {kind corner row key} {
    foreach name {cell device role} {
        if {![dict exists $row $name] || ![regexp {^\S+$} [dict get $row $name]]} {
            return -code error "$kind at $corner: a row has no $name"
        }
    }
    set where "$kind at $corner, [dict get $row device] of [dict get $row cell]"
    if {![dict exists $row $key]} {
        return -code error "$where has no figure"
    }
    set figure [dict get $row $key]
    if {![corners::finite $figure]} {
        return -code error "$where has the figure $figure, not a finite number"
    }
    foreach name {w l} {
        if {![dict exists $row $name] || ![corners::finite [dict get $row $name]] || [dict get $row $name] <= 0} {
            return -code error "$where has no positive [string toupper $name]"
        }
    }
    if {![dict exists $row nf] || ![string is integer -strict [dict get $row nf]] || [dict get $row nf] < 1} {
        return -code error "$where has no count of fingers"
    }
    list $kind $corner [dict get $row cell] [dict get $row device] [dict get $row role] \
        [format %.6g [dict get $row w]] [format %.6g [dict get $row l]] [dict get $row nf] \
        [format %.6e $figure]
}

# Gain rows of every corner, then offset rows, each corner's rows by cell
# and device, since lsort is stable
proc sensitivity::listing {tree summaries} {
    variable columns
    set text "# This table is generated by benches/sensitivity.tcl through make sensitivity\n"
    append text "# and must not be edited by hand. It was run on the tree $tree.\n"
    append text "# W and L are in um, and W and nf count every multiple. The figure is in dB\n"
    append text "# per mV for gain and in mV at GM1's input per mV for offset. A nominal row\n"
    append text "# gives the DC gain in dB of the run without a shift at its corner.\n"
    append text [join $columns \t] \n
    foreach {kind bench key} {gain filter gain  offset gm1 referred} {
        foreach summary $summaries {
            set corner [dict get $summary corner name]
            set entries [lmap row [dict get $summary $bench] {entry $kind $corner $row $key}]
            foreach entry [lsort -index 2 [lsort -index 3 $entries]] {
                append text [join $entry \t] \n
            }
        }
    }
    foreach summary $summaries {
        set level [gain_db [dict get $summary nominal filter slope]]
        append text [join [list nominal [dict get $summary corner name] srd_lpf1 - - 0 0 0 [format %.6e $level]] \t] \n
    }
    return $text
}

# The table at path, or nothing when a row fails its check
proc sensitivity::tabulate {path tree summaries} {
    set text [listing $tree $summaries]
    file mkdir [file dirname $path]
    write $path.tmp $text
    file rename -force $path.tmp $path
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc sensitivity::options {argv} {
    global root
    set options [list \
        [list netlist.arg [file join $root build netlist srd_lpf1.spice]           "schematic netlist of srd_lpf1"] \
        [list gm1.arg     [file join $root build netlist srd_transconductor.spice] "cell netlist of GM1"] \
        [list param.arg   [file join $root build tresd srd_lpf1.param]             "tresd's parameter file"] \
        [list devices.arg [file join $root build tresd]                            "folder of the .devices files"] \
        [list limits.arg  [file join $root signoff srd_lpf1.limits.toml]           "locked limits, corners"] \
        [list corners.arg "tt slow_cold"                                           "corners run"] \
        [list jobs.arg    2                                                        "ngspice runs at once"] \
        [list build.arg   [file join $root build sensitivity]                      "run folders"] \
        [list out.arg     [file join $root doc sensitivity.md]                     "report written"] \
        [list table.arg   [file join $root benches sensitivity.tsv]                "table written"] \
        [list library.arg ""                                                       "model library, the kit's by default"]]
    set opts [cmdline::getoptions argv $options "tclsh benches/sensitivity.tcl ?options?"]
    if {[llength $argv]} {
        return -code error "unexpected argument [lindex $argv 0]"
    }
    set jobs [dict get $opts jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        return -code error "-jobs $jobs is not a count of one or more"
    }
    if {[dict get $opts library] eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            return -code error "PDK_ROOT is not set"
        }
        dict set opts library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    }
    foreach name {netlist gm1 param devices limits build out table library} {
        dict set opts $name [file normalize [dict get $opts $name]]
    }
    if {![file isfile [dict get $opts library]]} {
        return -code error "model library [dict get $opts library] does not exist"
    }
    if {![file isdirectory [dict get $opts devices]]} {
        return -code error "devices folder [dict get $opts devices] does not exist"
    }
    return $opts
}

proc sensitivity::main {argv} {
    variable top
    variable gm1
    variable points
    set opts [options $argv]
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not on PATH"
    }
    set param [dict get $opts param]
    set bias [dict create isb [parameters::value $param isb] ib_nom [parameters::value $param ib_nom]]
    if {![llength [dict get $opts corners]]} {
        return -code error "no corner is named in -corners"
    }
    set chosen [corners::select [dict get $opts limits] [dict get $opts corners]]
    set folder [dict get $opts devices]
    set benches [dict create \
        filter [assign [transistors [dict get $opts netlist] $top] $folder [dict get $opts netlist]] \
        gm1    [assign [transistors [dict get $opts gm1] $gm1] $folder [dict get $opts gm1]]]
    set tree [tree]

    set runs [plan [dict get $opts build] $chosen [dict get $opts library] $bias $benches]
    execute $runs [dict get $opts jobs]

    set measured [dict create]
    foreach run $runs {
        dict set measured [dict get $run corner] [dict get $run bench] [dict get $run label] \
            [measure [dict get $run folder] [dict get $points [dict get $run bench]]]
    }
    set summaries [lmap corner $chosen {
        set figures [dict get $measured [dict get $corner name]]
        set nominal [dict create filter [dict get $figures filter nominal] gm1 [dict get $figures gm1 nominal]]
        summary $corner $nominal \
            [filter_rows [dict get $nominal filter] [dict get $figures filter] [dict get $benches filter devices]] \
            [gm1_rows [dict get $nominal gm1] [dict get $figures gm1] [dict get $benches gm1 devices]]
    }]

    set text [report $tree $summaries]
    tabulate [dict get $opts table] $tree $summaries
    set out [dict get $opts out]
    file mkdir [file dirname $out]
    write $out.tmp $text
    file rename -force $out.tmp $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sensitivity::main $argv} message]} {
        sensitivity::fail $message
    }
}
