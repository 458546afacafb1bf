# ==============================================================================
# sensitivity.test    Gate-offset sensitivity bench on stand-ins and srd_lpf1
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches sensitivity.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint pdk [expr {[info exists env(PDK_ROOT)]
    && [file isfile [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]}]

set cases [file join $root tests cases]

proc slurp {path} {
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

# Made through tcltest, so that cleanupTests removes it with its runs
proc folder {name} {
    set name sensitivity-$name-[incr ::sensitivity_run]
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

# Copy of the stand-ins' devices folder, with the text of one file changed
# or the file left out when its text is none
proc devices {folder args} {
    global cases
    set copy [file join $folder devices]
    file copy [file join $cases sensitivity_devices] $copy
    foreach {name text} $args {
        if {$text eq "none"} {
            file delete [file join $copy $name]
        } else {
            write [file join $copy $name] $text
        }
    }
    return $copy
}

# Run the bench on the stand-ins with the options given over them.
# Returns the exit code, the message, the report and the table, each
# empty when none.
proc bench {folder args} {
    global root cases
    set options [dict create \
        -netlist [file join $cases sensitivity_lpf1.spice] \
        -gm1     [file join $cases sensitivity_gm1.spice] \
        -param   [file join $cases sensitivity.param] \
        -devices [file join $cases sensitivity_devices] \
        -library [file join $cases sensitivity_fets.lib] \
        -jobs    1 \
        -build   [file join $folder build] \
        -out     [file join $folder sensitivity.md] \
        -table   [file join $folder sensitivity.tsv]]
    set options [dict merge $options $args]
    set code [catch {exec tclsh [file join $root benches sensitivity.tcl] {*}$options 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    set out [dict get $options -out]
    set report [expr {[file exists $out] ? [slurp $out] : ""}]
    set table [dict get $options -table]
    list $code $message $report [expr {[file exists $table] ? [slurp $table] : ""}]
}

# Rows of the first table under a heading, split into trimmed cells
proc rows {report heading} {
    set start [string first "$heading\n" $report]
    if {$start < 0} {return {}}
    set rows {}
    set seen 0
    foreach line [split [string range $report $start end] \n] {
        if {[string match |* $line]} {
            set seen 1
            lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        } elseif {$seen} {
            break
        }
    }
    lrange $rows 2 end
}

proc row {device w l gain} {
    dict create cell c device $device role r w $w l $l gain $gain
}

# Header and rows of a table as lists of fields, comments left out
proc fields {text} {
    set lines [lmap line [split [string trimright $text \n] \n] {
        expr {[string match #* $line] ? [continue] : [split $line \t]}
    }]
    list [lindex $lines 0] [lrange $lines 1 end]
}

# ------------------------------------------------------------------------------
# Matching estimate
# ------------------------------------------------------------------------------

test sensitivity-sigma-eq "sigma_eq is 9.9 mV um over the root of the gate area" -body {
    sensitivity::sigma_eq 16 4
} -result 1.2375

# 9.9 / sqrt(64) = 1.2375 mV and 9.9 / sqrt(4) = 4.95 mV, so the two terms
# are 0.2475 and -0.495 dB and sigma is sqrt(0.06125625 + 0.245025) dB.
test sensitivity-sigma-two "sigma of two devices against the calculation above" -body {
    set sigma [sensitivity::sigma [list [row A 16 4 0.2] [row B 4 1 -0.1]] gain]
    expr {abs($sigma - 0.553426824) < 1e-8}
} -result 1

test sensitivity-rank-first "the greater sensitivity ranks first, given first" -body {
    set ranked [sensitivity::rank [sensitivity::shares [list [row A 16 4 0.3] [row B 16 4 0.1]] gain]]
    lmap row $ranked {list [dict get $row device] [format %.3f [dict get $row share]]}
} -result {{A 0.900} {B 0.100}}

test sensitivity-rank-second "the greater sensitivity ranks first, given second" -body {
    set ranked [sensitivity::rank [sensitivity::shares [list [row B 16 4 0.1] [row A 16 4 0.3]] gain]]
    lmap row $ranked {list [dict get $row device] [format %.3f [dict get $row share]]}
} -result {{A 0.900} {B 0.100}}

test sensitivity-rank-sign "a negative sensitivity ranks by its size" -body {
    set ranked [sensitivity::rank [sensitivity::shares [list [row B 16 4 0.1] [row A 16 4 -0.3]] gain]]
    lmap row $ranked {dict get $row device}
} -result {A B}

test sensitivity-rank-area "a smaller gate ranks first at equal sensitivity" -body {
    set ranked [sensitivity::rank [sensitivity::shares [list [row B 16 4 0.1] [row A 4 4 0.1]] gain]]
    lmap row $ranked {dict get $row device}
} -result {A B}

test sensitivity-shares-none "no share exists when no device moves the gain" -body {
    sensitivity::shares [list [row A 16 4 0.0] [row B 16 4 0.0]] gain
} -returnCodes error -result "no device moves gain"

test sensitivity-shares-least "one device that moves the gain at all takes the whole share" -body {
    set rows [sensitivity::shares [list [row A 16 4 0.0] [row B 16 4 1e-9]] gain]
    lmap row $rows {dict get $row share}
} -result {0.0 1.0}

test sensitivity-size-zero "a device of no width has no equivalent offset" -body {
    sensitivity::sigma_eq 0 4
} -returnCodes error -result "W 0 is not a positive size"

test sensitivity-size-least "a device of 1 nm width has one" -body {
    expr {abs([sensitivity::sigma_eq 1e-3 4] - 156.5327) < 1e-4}
} -result 1

test sensitivity-gain-zero "a slope of zero has no DC gain in dB" -body {
    sensitivity::gain_db 0
} -returnCodes error -result "DC gain slope 0 has no level in dB"

test sensitivity-gain-least "a slope of 1e-30 has one" -body {
    sensitivity::gain_db 1e-30
} -result -600.0

# ------------------------------------------------------------------------------
# Netlist and roles
# ------------------------------------------------------------------------------

test sensitivity-netlist "every 5 V transistor under the top, with a continued line" -body {
    set netlist [sensitivity::transistors [file join $cases sensitivity_lpf1.spice] srd_lpf1]
    list [dict get $netlist ports] [lmap device [dict get $netlist devices] {
        list [dict get $device cell] [dict get $device device] [dict get $device kind] \
            [dict get $device gate] [dict get $device w] [dict get $device l]
    }]
} -result {{vdd vss iin iout itune ibias} {{stub_sink XN nfet gate 1.0 1.0} {stub_source XP pfet gate 2.0 1.0}}}

test sensitivity-netlist-multiple "W counts the multiple" -body {
    set folder [folder multiple]
    set text [string map {"W=2.0 nf=1 m=1" "W=2.0 nf=1 m=3"} [slurp [file join $cases sensitivity_lpf1.spice]]]
    write [file join $folder lpf1.spice] $text
    set netlist [sensitivity::transistors [file join $folder lpf1.spice] srd_lpf1]
    dict get [lindex [dict get $netlist devices] 1] w
} -result 6.0

test sensitivity-netlist-fingers "nf counts the multiple" -body {
    set folder [folder fingers]
    set text [string map {"W=2.0 nf=1 m=1" "W=2.0 nf=2 m=3"} [slurp [file join $cases sensitivity_lpf1.spice]]]
    write [file join $folder lpf1.spice] $text
    set netlist [sensitivity::transistors [file join $folder lpf1.spice] srd_lpf1]
    lmap device [dict get $netlist devices] {dict get $device nf}
} -result {1 6}

test sensitivity-netlist-no-fingers "a transistor of no fingers stops the bench" -body {
    set folder [folder no-fingers]
    set text [string map {"W=2.0 nf=1" "W=2.0 nf=0"} [slurp [file join $cases sensitivity_lpf1.spice]]]
    write [file join $folder lpf1.spice] $text
    sensitivity::transistors [file join $folder lpf1.spice] srd_lpf1
} -returnCodes error -match glob -result "*device XP has NF=0, not a count of one or more"

test sensitivity-netlist-width "a transistor of no width stops the bench" -body {
    set folder [folder width]
    set text [string map {"W=2.0 nf=1" "W=0.0 nf=1"} [slurp [file join $cases sensitivity_lpf1.spice]]]
    write [file join $folder lpf1.spice] $text
    sensitivity::transistors [file join $folder lpf1.spice] srd_lpf1
} -returnCodes error -match glob -result "*device XP has W=0.0, not a positive size in um"

test sensitivity-netlist-twice "a cell placed twice stops the bench" -body {
    set folder [folder twice]
    set text [string map {"XS vdd vss iin iout stub_sink" "XS vdd vss iin iout stub_sink\nXS2 vdd vss iin iout stub_sink"} \
        [slurp [file join $cases sensitivity_lpf1.spice]]]
    write [file join $folder lpf1.spice] $text
    sensitivity::transistors [file join $folder lpf1.spice] srd_lpf1
} -returnCodes error -match glob -result "*.subckt stub_sink holds XN and stands 2 times in srd_lpf1"

test sensitivity-netlist-nodes "a transistor of three nodes stops the bench" -body {
    set folder [folder nodes]
    set text [string map {"XN iout gate vss vss" "XN iout gate vss"} [slurp [file join $cases sensitivity_lpf1.spice]]]
    write [file join $folder lpf1.spice] $text
    sensitivity::transistors [file join $folder lpf1.spice] srd_lpf1
} -returnCodes error -match glob -result "*device XN of stub_sink has 3 nodes, not drain gate source body"

test sensitivity-shifted "the step sits between the gate and its net, in its own cell only" -body {
    set netlist [sensitivity::transistors [file join $cases sensitivity_lpf1.spice] srd_lpf1]
    set text [sensitivity::shifted $netlist [lindex [dict get $netlist devices] 0] 1e-3]
    regexp -all -inline -line {^(?:XN|XP|vsensitivity) .*$} $text
} -result {{XN iout sensitivity_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.0 W=1.0 nf=1 m=1} {vsensitivity sensitivity_gate gate dc 1.000000e-03} {XP iout gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1.0 W=2.0 nf=1 m=1}}

test sensitivity-roles-garbled "a garbled line of a .devices file stops the bench" -body {
    set folder [folder garbled]
    write [file join $folder cell.devices] "XN    sink_n      nfet  iout gate vss\n"
    sensitivity::roles [file join $folder cell.devices]
} -returnCodes error -match glob -result "*cell.devices:1: garbled line: XN    sink_n      nfet  iout gate vss"

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

proc summary {corner filter gm1 {slope 1.0}} {
    dict create corner [dict create name $corner] nominal [dict create filter [dict create slope $slope offset 0.0]] \
        filter $filter gm1 $gm1
}

proc device {cell device role w l nf key figure} {
    dict create cell $cell device $device role $role w $w l $l nf $nf $key $figure offset 1.5
}

# Two corners, each figure with more digits than the table keeps
set summaries [list \
    [summary tt \
        [list [device srd_transresistor XPT1 replica_mirror_p 16.04 4.0 1 gain -0.2099123456] \
              [device srd_expander XPT1 mirror_p 16.04 4.0 1 gain 0.2154] \
              [device srd_capacitor XDN decouple_n 38.14 20.0 2 gain 1.23456789e-7]] \
        [list [device srd_transconductor XIA1 input_p 25.68 8.0 2 referred 1.0011] \
              [device srd_transconductor XL1 load_n 12.0 16.0 1 referred -0.312345678]] 0.99] \
    [summary slow_cold \
        [list [device srd_expander XPT1 mirror_p 16.04 4.0 1 gain 0.1987654321] \
              [device srd_capacitor XDN decouple_n 38.14 20.0 2 gain 0.0]] \
        [list [device srd_transconductor XL1 load_n 12.0 16.0 1 referred -0.29]] 1.02]]

# Each row of the summaries against the table's, within 1e-6 of the figure
proc against {summaries text} {
    lassign [fields $text] header rows
    set misses {}
    set count 0
    foreach {kind bench key} {gain filter gain  offset gm1 referred} {
        foreach summary $summaries {
            set corner [dict get $summary corner name]
            foreach entry [dict get $summary $bench] {
                incr count
                dict with entry {}
                set found [lmap row $rows {
                    expr {[lrange $row 0 3] eq [list $kind $corner $cell $device] ? $row : [continue]}
                }]
                if {[llength $found] != 1} {
                    lappend misses "$kind $corner $cell $device: [llength $found] rows"
                    continue
                }
                lassign [lindex $found 0] - - - - name width length fingers figure
                if {$name ne $role || $width != $w || $length != $l || $fingers != $nf
                        || abs($figure - [set $key]) > 1e-6 * abs([set $key])} {
                    lappend misses "$kind $corner $cell $device: [lindex $found 0]"
                }
            }
        }
    }
    foreach summary $summaries {
        incr count
        set corner [dict get $summary corner name]
        set found [lmap row $rows {expr {[lrange $row 0 1] eq [list nominal $corner] ? $row : [continue]}}]
        set level [expr {20.0 * log10([dict get $summary nominal filter slope])}]
        if {[llength $found] != 1 || abs([lindex $found 0 8] - $level) > 1e-6} {
            lappend misses "nominal $corner: $found"
        }
    }
    if {[llength $rows] != $count} {
        lappend misses "[llength $rows] rows, not $count"
    }
    list $header $misses
}

test sensitivity-table "a written table read back equals the figures" -body {
    set path [file join [folder table] sensitivity.tsv]
    sensitivity::tabulate $path abc1234 $summaries
    against $summaries [slurp $path]
} -result {{kind corner cell device role w l nf figure} {}}

test sensitivity-table-comments "the table names its generator and its tree in comments first" -body {
    set path [file join [folder comments] sensitivity.tsv]
    sensitivity::tabulate $path abc1234-dirty $summaries
    set lines [split [slurp $path] \n]
    list [lindex $lines 0] [lindex $lines 1] [llength [lsearch -all [lrange $lines 5 end] #*]]
} -result {{# This table is generated by benches/sensitivity.tcl through make sensitivity} {# and must not be edited by hand. It was run on the tree abc1234-dirty.} 0}

test sensitivity-table-order "gain rows come first, each corner's rows by cell and device" -body {
    lassign [fields [sensitivity::listing abc1234 $summaries]] header rows
    lmap row $rows {join [lrange $row 0 3] /}
} -result {gain/tt/srd_capacitor/XDN gain/tt/srd_expander/XPT1 gain/tt/srd_transresistor/XPT1 gain/slow_cold/srd_capacitor/XDN gain/slow_cold/srd_expander/XPT1 offset/tt/srd_transconductor/XIA1 offset/tt/srd_transconductor/XL1 offset/slow_cold/srd_transconductor/XL1 nominal/tt/srd_lpf1/- nominal/slow_cold/srd_lpf1/-}

# 20 log10 of 0.99 and 1.02 by hand
test sensitivity-table-nominal "the nominal rows give each corner's DC gain in dB, in the corners' order" -body {
    lassign [fields [sensitivity::listing abc1234 $summaries]] header rows
    lmap row [lrange $rows end-1 end] {list [lindex $row 1] [format %.5f [lindex $row 8]]}
} -result {{tt -0.08730} {slow_cold 0.17200}}

test sensitivity-table-nominal-zero "a nominal slope of zero writes no table" -body {
    set folder [folder table-zero]
    set cold [lindex $summaries 1]
    dict set cold nominal filter slope 0.0
    set bad [lreplace $summaries 1 1 $cold]
    set code [catch {sensitivity::tabulate [file join $folder sensitivity.tsv] abc1234 $bad} message]
    list $code $message [glob -nocomplain -directory $folder *]
} -result {1 {DC gain slope 0.0 has no level in dB} {}}

# A former table must stay as it was
foreach {name bench index key value pattern} {
    gain-missing     filter 1 gain     {}     "gain at tt, XPT1 of srd_expander has no figure"
    offset-missing   gm1    0 referred {}     "offset at tt, XIA1 of srd_transconductor has no figure"
    gain-nan         filter 2 gain     NaN    "gain at tt, XDN of srd_capacitor has the figure NaN, not a finite number"
    gain-inf         filter 0 gain     Inf    "gain at tt, XPT1 of srd_transresistor has the figure Inf, not a finite number"
    offset-huge      gm1    1 referred 1e400  "offset at tt, XL1 of srd_transconductor has the figure 1e400, not a finite number"
    offset-text      gm1    1 referred n/a    "offset at tt, XL1 of srd_transconductor has the figure n/a, not a finite number"
} {
    test sensitivity-table-$name "a row with a bad figure writes no table ($name)" -body {
        set folder [folder table-$name]
        set path [file join $folder sensitivity.tsv]
        write $path "former\n"
        set bad $summaries
        set rows [dict get [lindex $bad 0] $bench]
        set row [lindex $rows $index]
        if {$value eq ""} {dict unset row $key} else {dict set row $key $value}
        lset rows $index $row
        lset bad 0 [dict replace [lindex $bad 0] $bench $rows]
        set code [catch {sensitivity::tabulate $path abc1234 $bad} message]
        list $code $message [slurp $path] [glob -nocomplain -directory $folder *.tmp]
    } -result [list 1 $pattern "former\n" {}]
}

test sensitivity-table-new "a row with a bad figure leaves no table where there was none" -body {
    set folder [folder table-new]
    set bad [lreplace $summaries 1 1 [summary slow_cold {} [list [device srd_transconductor XL1 load_n 12.0 16.0 1 referred nan]]]]
    set code [catch {sensitivity::tabulate [file join $folder sensitivity.tsv] abc1234 $bad} message]
    list $code $message [glob -nocomplain -directory $folder *]
} -result {1 {offset at slow_cold, XL1 of srd_transconductor has the figure nan, not a finite number} {}}

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

proc log {text} {
    set folder [folder log]
    write [file join $folder run.log] $text
    return $folder
}

set good "points = 1.100000000000e+01\ninput = 0.0\nslope = 9.9e-01\noffset = 4.4e-09\n"

test sensitivity-log "a log gives its four figures" -body {
    sensitivity::measure [log $good] 11
} -result {points 1.100000000000e+01 input 0.0 slope 9.9e-01 offset 4.4e-09}

test sensitivity-log-garbled "a garbled figure stops the bench" -body {
    sensitivity::measure [log [string map {9.9e-01 9.9e-01x} $good]] 11
} -returnCodes error -match glob -result "garbled line 'slope = 9.9e-01x' in *run.log"

test sensitivity-log-missing "a log with no slope stops the bench" -body {
    sensitivity::measure [log [string map {"slope = 9.9e-01\n" ""} $good]] 11
} -returnCodes error -match glob -result "no slope in *run.log"

test sensitivity-log-points "a sweep of ten points stops the bench" -body {
    sensitivity::measure [log [string map {1.100000000000e+01 1.0e+01} $good]] 11
} -returnCodes error -match glob -result "1.0e+01 points in the sweep, not 11, in *"

test sensitivity-log-input "a middle point 2 pA from zero stops the bench" -body {
    sensitivity::measure [log [string map {"input = 0.0" "input = 2e-12"} $good]] 11
} -returnCodes error -match glob -result "the middle point lies at 2e-12, not at zero input, *"

test sensitivity-log-input-least "a middle point 0.5 pA from zero passes" -body {
    dict get [sensitivity::measure [log [string map {"input = 0.0" "input = 5e-13"} $good]] 11] input
} -result 5e-13

test sensitivity-log-error "an error line of ngspice stops the bench" -body {
    sensitivity::measure [log "Error: unknown subckt\n$good"] 11
} -returnCodes error -match glob -result "ngspice: Error: unknown subckt, see *"

# ------------------------------------------------------------------------------
# Whole bench on the stand-ins
# ------------------------------------------------------------------------------

test sensitivity-stub "figures of the stand-ins as worked in their netlists, one run at a time" -constraints ngspice -body {
    lassign [bench [folder stub]] code message report
    list $code [lrange [split $report \n] 0 2] \
        [lmap row [rows $report "### 2.1 tt"] {lrange $row 1 end}] \
        [rows $report "## 3. Predicted DC-gain sigma"] \
        [lmap row [rows $report "### 4.2 slow_cold"] {concat [lindex $row 0] [lrange $row end-1 end]}]
} -match glob -result {0 {{# srd_lpf1 gate-offset sensitivity} {} {This report is generated by benches/sensitivity.tcl through `make sensitivity` and must not be edited by hand. It was run on the tree *.}} {{XP source_p 2.00 1.00 7.00 -0.0087 499.50 {66.7 %}} {XN sink_n 1.00 1.00 9.90 0.0043 500.25 {33.3 %}}} {{tt 0.074 {XP of stub_source, 66.7 %}} {slow_cold 0.074 {XP of stub_source, 66.7 %}}} {{XIP 2.0011 {100.0 %}} {XIN 0.0000 {0.0 %}}}}

# 20 log10(1.0005) = 0.0043 dB and 20 log10(0.999) = -0.0087 dB, as the
# report gives them
test sensitivity-stub-table "the stand-ins' table holds the figures of the report" -constraints ngspice -body {
    lassign [bench [folder stub-table]] code message report table
    lassign [fields $table] header rows
    list $code [lindex [split $table \n] 1] [lmap row $rows {
        concat [lrange $row 0 7] [sensitivity::number %.4f [lindex $row 8]]
    }]
} -match glob -result {0 {# and must not be edited by hand. It was run on the tree *.} {{gain tt stub_sink XN sink_n 1 1 1 0.0043} {gain tt stub_source XP source_p 2 1 1 -0.0087} {gain slow_cold stub_sink XN sink_n 1 1 1 0.0043} {gain slow_cold stub_source XP source_p 2 1 1 -0.0087} {offset tt srd_transconductor XIN input_n 4 1 1 0.0000} {offset tt srd_transconductor XIP input_p 1 1 1 2.0011} {offset slow_cold srd_transconductor XIN input_n 4 1 1 0.0000} {offset slow_cold srd_transconductor XIP input_p 1 1 1 2.0011} {nominal tt srd_lpf1 - - 0 0 0 0.0000} {nominal slow_cold srd_lpf1 - - 0 0 0 0.0000}}}

test sensitivity-stop-jobs "no runs at once stops the bench" -body {
    lassign [bench [folder jobs] -jobs 0] code message report table
    list $code $message $report $table
} -result {1 {sensitivity.tcl: -jobs 0 is not a count of one or more} {} {}}

foreach {name pattern changes} [list \
    netlist        "*netlist *nothere.spice does not exist"  {-netlist nothere.spice} \
    gm1            "*netlist *nogm1.spice does not exist"    {-gm1 nogm1.spice} \
    param          "*nothere.param does not exist"           {-param nothere.param} \
    library        "*model library *nokit.lib does not exist" {-library nokit.lib} \
    corner         "*has no corner nocorner"                 {-corners "tt nocorner"} \
    corners        "*no corner is named in -corners"         {-corners ""} \
] {
    test sensitivity-stop-$name "the bench stops with no report or table ($name)" -body {
        lassign [bench [folder $name] {*}$changes] code message report table
        list $code [string match $pattern $message] $report $table
    } -result {1 1 {} {}}
}

foreach {name pattern file text} [list \
    device-missing "*device XN of stub_sink in *sensitivity_lpf1.spice is missing from stub_sink.devices" \
        stub_sink.devices "XM    sink_n      nfet  iout gate vss vss\n" \
    device-extra   "*stub_sink.devices names XQ, missing from stub_sink in *sensitivity_lpf1.spice" \
        stub_sink.devices "XN    sink_n      nfet  iout gate vss vss\nXQ    sink_n      nfet  iout gate vss vss\n" \
    device-kind    "*device XN of stub_sink is a nfet in *sensitivity_lpf1.spice and a pfet in stub_sink.devices" \
        stub_sink.devices "XN    sink_n      pfet  iout gate vss vss\n" \
    device-garbled "*stub_sink.devices:2: garbled line: XN sink_n" \
        stub_sink.devices "# stub_sink.devices\nXN sink_n\n" \
    device-file    "*devices file *stub_source.devices does not exist" \
        stub_source.devices none \
    gm1-missing    "*device XIN of srd_transconductor in *sensitivity_gm1.spice is missing from srd_transconductor.devices" \
        srd_transconductor.devices "XIP   input_p     nfet  out inp vss vss\n" \
] {
    test sensitivity-stop-$name "the bench stops with no report or table ($name)" -body {
        set folder [folder $name]
        lassign [bench $folder -devices [devices $folder $file $text]] code message report table
        list $code [string match $pattern $message] $report $table
    } -result {1 1 {} {}}
}

test sensitivity-stop-port "a top without ibias stops the bench" -body {
    set folder [folder port]
    set text [string map {"itune ibias" "itune" "rbias  ibias  vss  1meg\n" ""} \
        [slurp [file join $cases sensitivity_lpf1.spice]]]
    write [file join $folder lpf1.spice] $text
    lassign [bench $folder -netlist [file join $folder lpf1.spice]] code message report table
    list $code $message $report $table
} -result {1 {sensitivity.tcl: srd_lpf1 has no port ibias} {} {}}

test sensitivity-stop-models "ngspice that finds no devices stops the bench" -constraints ngspice -body {
    lassign [bench [folder models] -library [file join $cases models_none.lib]] code message report table
    list $code [string match "*ngspice*, see *run.log" $message] $report $table
} -result {1 1 {} {}}

# A stand-in for ngspice, first on PATH, that writes the log given
proc fake {folder log} {
    set tool [file join $folder tools]
    file mkdir $tool
    write [file join $tool ngspice] "#!/usr/bin/env tclsh\nset channel \[open \[lindex \$argv 2\] w\]\nputs -nonewline \$channel [list $log]\nclose \$channel\n"
    file attributes [file join $tool ngspice] -permissions 0755
    return $tool
}

proc faked {name log} {
    global env
    set folder [folder $name]
    set path $env(PATH)
    set env(PATH) [fake $folder $log]:$path
    try {
        bench $folder
    } finally {
        set env(PATH) $path
    }
}

test sensitivity-stop-silent "a run that prints no gain stops the bench" -body {
    lassign [faked silent ""] code message report table
    list $code [string match "*no points in *run.log" $message] $report $table
} -result {1 1 {} {}}

test sensitivity-stop-output "a garbled line of a run stops the bench" -body {
    lassign [faked output "points = 11\ninput = 0\nslope = 1.0.0\noffset = 0\n"] code message report table
    list $code [string match "*garbled line 'slope = 1.0.0' in *run.log" $message] $report $table
} -result {1 1 {} {}}

# ------------------------------------------------------------------------------
# srd_lpf1 against a second simulation
# ------------------------------------------------------------------------------

# The expander's level-shift feed keeps its own devices when the reference
# chain is shared, so its sensitivity stays large. The second deck steps
# its gate by 10 mV with ngspice's default tolerances.
proc second {folder netlist library bias vdd} {
    set lines [sensitivity::lines $netlist]
    set cell ""
    set lines [lmap line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {set line}
        if {$cell eq "srd_expander" && [regexp {^XPT1\s+(\S+)\s+(\S+)\s+(.*)$} $line -> drain gate rest]} {
            set line "XPT1 $drain stepped $rest\nvstep stepped $gate dc 0"
        }
        if {[regexp -nocase {^(x\S+)\s.*\ssrd_expander\s*$} $line -> name]} {set expander $name}
        set line
    }]
    write [file join $folder netlist.spice] [join $lines \n]\n
    set isb [dict get $bias isb]
    write [file join $folder step.sp] [join [list "* XPT1 of srd_expander stepped by 10 mV" \
        ".lib $library tt" ".temp 27" ".include [file join $folder netlist.spice]" \
        "vdd vdd 0 $vdd" "vss vss 0 0" "vload iout 0 [expr {$vdd / 2.0}]" "iin 0 iin dc 0" \
        "itune itune 0 [dict get $bias ib_nom]" "ibias ibias 0 $isb" \
        "xdut vdd vss iin iout itune ibias srd_lpf1" \
        ".control" "set num_threads = 1" \
        "dc iin [expr {-$isb / 2}] [expr {$isb / 2}] [expr {$isb / 10}]" \
        "let zero = -deriv(i(vload))" "meas dc slope_zero find zero at = 0" "set zero = \$&slope_zero" \
        "alter v.xdut.[string tolower $expander].vstep dc = 10m" \
        "dc iin [expr {-$isb / 2}] [expr {$isb / 2}] [expr {$isb / 10}]" \
        "let step = -deriv(i(vload))" "meas dc slope_step find step at = 0" \
        "echo \"slopes \$zero \$&slope_step\"" ".endc" ".end" ""] \n]
    write [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set here [pwd]
    cd $folder
    catch {exec ngspice -b step.sp 2>@1} output
    cd $here
    if {![regexp -line {^slopes (\S+) (\S+)$} $output -> zero step]} {
        return -code error "the second deck printed no slopes: $output"
    }
    expr {([sensitivity::gain_db $step] - [sensitivity::gain_db $zero]) / 10.0}
}

test sensitivity-step "XPT1 of srd_expander at tt, 1 mV against a 10 mV step within 15 %" -constraints {ngspice pdk} -body {
    set folder  [folder step]
    set netlist [file join $root build netlist srd_lpf1.spice]
    set param   [file join $root build tresd srd_lpf1.param]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set corner  [lindex [corners::select [file join $root signoff srd_lpf1.limits.toml] tt] 0]
    set bias    [dict create isb [parameters::value $param isb] ib_nom [parameters::value $param ib_nom]]
    set filter  [sensitivity::assign [sensitivity::transistors $netlist srd_lpf1] [file join $root build tresd] $netlist]
    set device  [lmap device [dict get $filter devices] {
        expr {[dict get $device cell] eq "srd_expander" && [dict get $device device] eq "XPT1" ? $device : [continue]}
    }]
    dict set filter devices $device
    set runs [sensitivity::plan [file join $folder build] [list $corner] $library $bias [dict create filter $filter]]
    sensitivity::execute $runs 2
    set measured [dict create]
    foreach run $runs {
        dict set measured [dict get $run label] [sensitivity::measure [dict get $run folder] 11]
    }
    set figure [dict get [lindex [sensitivity::filter_rows [dict get $measured nominal] $measured $device] 0] gain]
    set check [second $folder $netlist $library $bias [dict get $corner vdd]]
    if {abs($figure) < 0.01 || abs($check / $figure - 1) > 0.15} {
        return "1 mV gives $figure dB per mV, 10 mV gives $check"
    }
    return ok
} -result ok

cleanupTests
