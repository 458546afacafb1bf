# ==============================================================================
# generator.test    Layout generator inputs, good and broken
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv

testConstraint magic [expr {[auto_execok magic] ne ""}]

test generator-tool "magic is installed" -body {
    expr {[auto_execok magic] ne ""}
} -result 1

# Folder of the next case
# Empties a folder that an interrupted run left, whose GDS would pass for
# this run's.
proc case_folder {} {
    set name case-[incr ::case]
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

# Removes the last case folder with its GDS and .mag
proc discard_case {} {
    removeDirectory case-$::case
}

# Labels of a cell that the last case wrote, as name {layer x1 y1 x2 y2}
# in the .mag's own units
proc case_labels {cell} {
    set channel [open [file join [temporaryDirectory] case-$::case mag $cell.mag]]
    set text [read $channel]
    close $channel
    set labels [dict create]
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "rlabel"} {
            dict set labels [lindex $line end] [lrange $line 1 5]
        }
    }
    return $labels
}

# Runs the generator of a cell on a sizes file and its devices file, and
# gives the exit code, whether a GDS was written and the generator's own
# message.
proc generate {cell sizes devices} {
    global root
    set folder [case_folder]
    foreach {name text} [list $cell.dict $sizes $cell.devices $devices] {
        if {$text ne "none"} {
            set channel [open [file join $folder $name] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set code [catch {
        exec env LAYOUT_SIZES=[file join $folder $cell.dict] LAYOUT_GDS=$folder \
            LAYOUT_MAG=[file join $folder mag] \
            magic -dnull -noconsole -rcfile $rcfile [file join $root layout $cell.tcl] < /dev/null 2>@1
    } output]
    set message ""
    regexp -line "^$cell: .*\$" $output message
    return [list $code [file exists [file join $folder $cell.gds]] $message]
}

# ------------------------------------------------------------------------------
# srd_expander
# ------------------------------------------------------------------------------

set sizes {pair_n    {w 6.25  l 4.00  nf 1}
pair_p    {w 16.04  l 4.00  nf 1}
shift_n   {w 2.50  l 16.00  nf 1}
shift_p   {w 6.42  l 16.00  nf 1}
stack_n   {w 2.50  l 16.00  nf 1}
stack_p   {w 6.42  l 16.00  nf 1}
mirror_n  {w 6.25  l 4.00  nf 1}
mirror_p  {w 16.04  l 4.00  nf 1}
feed_p    {w 4.00  l 20.00  nf 1}
feed_n    {w 5.00  l 20.00  nf 1}
follow_n  {w 25.00  l 16.00  nf 2}
sink_n    {w 25.00  l 16.00  nf 2}
}

set devices {XPB   mirror_p  pfet  ibias ibias vdd vdd
XPS   mirror_p  pfet  bn ibias vdd vdd
XM7   stack_n   nfet  bn bn n5 vss
XM5   pair_n    nfet  n5 n5 vss vss
XM6   pair_p    pfet  p6 p6 vdd vdd
XM8   stack_p   pfet  bp bp p6 p6
XNS   mirror_n  nfet  bp n5 vss vss
XPN   mirror_p  pfet  nd p6 vdd vdd
XND   feed_n    nfet  nd nd vss vss
XNP   feed_n    nfet  pf nd vss vss
XPD   feed_p    pfet  pf pf vdd vdd
XMF   follow_n  nfet  vdd vcap vin vss
XNF   sink_n    nfet  vin n5 vss vss
XMG   follow_n  nfet  vdd vcap vg vss
XNG   sink_n    nfet  vg n5 vss vss
XPT1  feed_p    pfet  gp pf vdd vdd
XPT2  feed_p    pfet  gp pf vdd vdd
XM3   shift_n   nfet  gp bn vin vss
XM4   shift_p   pfet  vin bp gp gp
XNB1  feed_n    nfet  vin nd vss vss
XNB2  feed_n    nfet  vin nd vss vss
XM1   pair_n    nfet  out vin vss vss
XM2   pair_p    pfet  out gp vdd vdd
}

test generator-good "the default sizes draw" -constraints magic -body {
    lrange [generate srd_expander $sizes $devices] 0 1
} -cleanup discard_case -result {0 1}

foreach {name broken_sizes broken_devices pattern} [list \
    sizes-missing    none                                           $devices  "*sizes file*missing*" \
    devices-missing  $sizes                                         none      "*devices file*missing*" \
    role-missing     [string map {"stack_p   \{w 6.42  l 16.00  nf 1\}\n" ""} $sizes] $devices "*has no role stack_p*" \
    width-garbled    [string map {"w 6.25  l 4.00  nf 1\}\npair_p" "w 6.2x  l 4.00  nf 1\}\npair_p"} $sizes] $devices "*bad w*" \
    line-garbled     "$sizes\nshift_n w 4\n"                        $devices  "*garbled*" \
    fingers-missing  [string map {"shift_p   \{w 6.42  l 16.00  nf 1\}" "shift_p   \{w 6.42  l 16.00\}"} $sizes] $devices "*has no nf*" \
    fingers-zero     [string map {"shift_p   \{w 6.42  l 16.00  nf 1\}" "shift_p   \{w 6.42  l 16.00  nf 0\}"} $sizes] $devices "*bad nf*" \
    device-kind      $sizes  [string map {"XM1   pair_n    nfet" "XM1   pair_n    nmos"} $devices] "*bad device kind*" \
    device-extra     $sizes  "$devices\nXM9   pair_n    nfet  out vin vss vss\n" "*the rows place*" \
    device-short     $sizes  "$devices\nXM9   pair_n    nfet  out vin vss\n"     "*garbled*" \
    vdd-unfed        $sizes  [string map {"vdd vdd\n" "well well\n"} $devices] "*channel needs vdd*" \
] {
    test generator-$name "a broken input ($name) stops with no GDS" -constraints magic -body {
        lassign [generate srd_expander $broken_sizes $broken_devices] code written message
        list $code $written [string match $pattern $message]
    } -cleanup discard_case -result {1 0 1}
}

# ------------------------------------------------------------------------------
# srd_transresistor
# ------------------------------------------------------------------------------

set replica_sizes {replica_pair_n    {w 6.25  l 4.00  nf 1}
replica_pair_p    {w 16.04  l 4.00  nf 1}
replica_shift_n   {w 2.50  l 16.00  nf 1}
replica_shift_p   {w 6.42  l 16.00  nf 1}
replica_feed_p    {w 4.00  l 20.00  nf 1}
replica_feed_n    {w 5.00  l 20.00  nf 1}
replica_follow_n  {w 25.00  l 16.00  nf 2}
replica_sink_n    {w 25.00  l 16.00  nf 2}
decouple_p        {w 96.24  l 20.00  nf 6}
}

set replica_devices {XDG   decouple_p        pfet  vdd bp vdd vdd
XMF   replica_follow_n  nfet  vdd vx vxs vss
XNF   replica_sink_n    nfet  vxs n5 vss vss
XMG   replica_follow_n  nfet  vdd vx vxg vss
XNG   replica_sink_n    nfet  vxg n5 vss vss
XPT1  replica_feed_p    pfet  gp pf vdd vdd
XPT2  replica_feed_p    pfet  gp pf vdd vdd
XM3   replica_shift_n   nfet  gp bn vxs vss
XM4   replica_shift_p   pfet  vxs bp gp gp
XNB1  replica_feed_n    nfet  vxs nd vss vss
XNB2  replica_feed_n    nfet  vxs nd vss vss
XM1   replica_pair_n    nfet  vx vxs vss vss
XM2   replica_pair_p    pfet  vx gp vdd vdd
}

test generator-transresistor-good "the replica's sizes draw" -constraints magic -body {
    lrange [generate srd_transresistor $replica_sizes $replica_devices] 0 1
} -cleanup discard_case -result {0 1}

# GM2's pfet row is the shorter, so its vdd rail lies within the vss rail.
test generator-transresistor-rails "each rail is as long as its own row" -constraints magic -body {
    generate srd_transresistor $replica_sizes $replica_devices
    set labels [case_labels srd_transresistor]
    lassign [dict get $labels vdd] - vdd_left - vdd_right
    lassign [dict get $labels vss] - vss_left - vss_right
    list [expr {$vdd_left > $vss_left}] [expr {$vdd_right < $vss_right}]
} -cleanup discard_case -result {1 1}

foreach {name broken_sizes broken_devices pattern} [list \
    sizes-missing   none  $replica_devices  "*sizes file*missing*" \
    fingers-bad     [string map {"replica_sink_n    \{w 25.00  l 16.00  nf 2\}" "replica_sink_n    \{w 25.00  l 16.00  nf 2.5\}"} $replica_sizes] $replica_devices "*bad nf*" \
    feedback-copy   $replica_sizes  "$replica_devices\nXF1   replica_pair_n    nfet  fb vxs vss vss\n" "*the rows place*" \
] {
    test generator-transresistor-$name "a broken input ($name) stops with no GDS" -constraints magic -body {
        lassign [generate srd_transresistor $broken_sizes $broken_devices] code written message
        list $code $written [string match $pattern $message]
    } -cleanup discard_case -result {1 0 1}
}

# ------------------------------------------------------------------------------
# srd_transconductor
# ------------------------------------------------------------------------------

set gm_sizes {tail_p    {w 80.00  l 4.00  nf 4}
output_p  {w 80.00  l 4.00  nf 4}
load_n    {w 12.00  l 16.00  nf 1}
input_p   {w 25.68  l 8.00  nf 2}
match_p   {w 40.00  l 4.00  nf 2}
}

set gm_devices {XTB   tail_p    pfet  itune itune vdd vdd
XT1   tail_p    pfet  cs itune vdd vdd
XT2   tail_p    pfet  cs itune vdd vdd
XIA1  input_p   pfet  da inn cs cs
XIB1  input_p   pfet  db inp cs cs
XIB2  input_p   pfet  db inp cs cs
XIA2  input_p   pfet  da inn cs cs
XNA   load_n    nfet  da da vss vss
XNC   load_n    nfet  dc da vss vss
XNB   load_n    nfet  db db vss vss
XNO   load_n    nfet  out db vss vss
XPM   match_p   pfet  dc inn x vdd
XPC   output_p  pfet  x dc vdd vdd
XPO   output_p  pfet  out dc vdd vdd
}

test generator-transconductor-good "the transconductor's sizes draw" -constraints magic -body {
    lrange [generate srd_transconductor $gm_sizes $gm_devices] 0 1
} -cleanup discard_case -result {0 1}

foreach {name broken_sizes broken_devices pattern} [list \
    devices-missing  $gm_sizes  none  "*devices file*missing*" \
    device-short     $gm_sizes  [string map {"XNO   load_n    nfet  out db vss vss" "XNO   load_n    nfet  out db vss"} $gm_devices] "*garbled*" \
    length-garbled   [string map {"l 8.00" "l 8,00"} $gm_sizes] $gm_devices "*bad l*" \
    pair-body        $gm_sizes  [string map {"XIB2  input_p   pfet  db inp cs cs" "XIB2  input_p   pfet  db inp cs da"} $gm_devices] "*body da*" \
] {
    test generator-transconductor-$name "a broken input ($name) stops with no GDS" -constraints magic -body {
        lassign [generate srd_transconductor $broken_sizes $broken_devices] code written message
        list $code $written [string match $pattern $message]
    } -cleanup discard_case -result {1 0 1}
}

# ------------------------------------------------------------------------------
# srd_bias
# ------------------------------------------------------------------------------

set bias_sizes {reference_p  {w 16.04  l 4.00  nf 1}
reference_n  {w 6.25  l 4.00  nf 1}
decouple_p   {w 72.78  l 20.00  nf 3}
}

set bias_devices {XRP  reference_p  pfet  ibias ibias vdd vdd
XRC  reference_p  pfet  rn ibias vdd vdd
XRN  reference_n  nfet  rn rn vss vss
XRE  reference_n  nfet  bias_e rn vss vss
XDB  decouple_p   pfet  vdd bp vdd vdd
}

test generator-bias-good "the bias mirrors draw with XDB on bp" -constraints magic -body {
    lrange [generate srd_bias $bias_sizes $bias_devices] 0 1
} -cleanup discard_case -result {0 1}

test generator-bias-device-extra "an extra mirror device stops with no GDS" -constraints magic -body {
    lassign [generate srd_bias $bias_sizes "$bias_devices\nXRS  reference_n  nfet  spare rn vss vss\n"] code written message
    list $code $written [string match "*the rows place*" $message]
} -cleanup discard_case -result {1 0 1}

test generator-bias-gate-left "a holding gate left in srd_bias stops with no GDS" -constraints magic -body {
    lassign [generate srd_bias "$bias_sizes\ndecouple_n  {w 38.14  l 20.00  nf 2}\n" \
                 "$bias_devices\nXDN  decouple_n   nfet  vss bn vss vss\n"] code written message
    list $code $written [string match "*the rows place*" $message]
} -cleanup discard_case -result {1 0 1}

# ------------------------------------------------------------------------------
# srd_capacitor
# ------------------------------------------------------------------------------

# The default design's array, 15 units of 18.07 um, two a finger over the
# pfets and one over the nfets
set cap_sizes {mim_unit    {w 18.07  l 18.07  nf 1}
decouple_p  {w 118.62  l 20.00  nf 3}
hold_p      {w 79.08  l 20.00  nf 2}
decouple_n  {w 38.14  l 20.00  nf 2}
hold_n      {w 57.21  l 20.00  nf 3}
}

set cap_gates {XDN  decouple_n  nfet  vss bn vss vss
XDP  decouple_p  pfet  vdd bp vdd vdd
XHN  hold_n      nfet  vss n5 vss vss
XHP  hold_p      pfet  vdd p6 vdd vdd
}

# Devices lines of count units of one role
proc cap_units {count {role mim_unit}} {
    set lines {}
    for {set unit 1} {$unit <= $count} {incr unit} {
        lappend lines "XC$unit  $role  mim  vcap vss"
    }
    return [join $lines \n]
}

set cap_devices "[cap_units 15]\n$cap_gates"

test generator-capacitor-good "the default array draws over its gates" -constraints magic -body {
    lrange [generate srd_capacitor $cap_sizes $cap_devices] 0 1
} -cleanup discard_case -result {0 1}

test generator-capacitor-ports "the default array labels its seven ports" -constraints magic -body {
    generate srd_capacitor $cap_sizes $cap_devices
    lsort [dict keys [case_labels srd_capacitor]]
} -cleanup discard_case -result {bn bp n5 p6 vcap vdd vss}

# The fingers carry 5 columns of 2 units over the pfets and of 1 unit over
# the nfets, 15 in all.
foreach {name broken_sizes broken_devices pattern} [list \
    units-none       $cap_sizes  $cap_gates  "*holds no MIM unit*" \
    unit-roles       "$cap_sizes\nother_unit  {w 18.07  l 18.07  nf 1}\n"  "[cap_units 14]\nXC15  other_unit  mim  vcap vss\n$cap_gates" \
                     "*the units have roles mim_unit, other_unit; an array takes one*" \
    unit-missing     [string map {mim_unit other_unit} $cap_sizes]  $cap_devices  "*has no role mim_unit*" \
    unit-oblong      [string map {"w 18.07  l 18.07" "w 18.07  l 17.07"} $cap_sizes]  $cap_devices  "*is 18.07 by 17.07 um; a unit is square*" \
    unit-fingers     [string map {"l 18.07  nf 1" "l 18.07  nf 2"} $cap_sizes]  $cap_devices  "*a MIM unit has one plate*" \
    units-past       $cap_sizes  "[cap_units 16]\n$cap_gates"  "*the fingers carry 15 units of 18.07 um, short of the 16 units of the array*" \
    side-past-finger [string map {"w 18.07  l 18.07" "w 18.30  l 18.30"} $cap_sizes]  $cap_devices  "*a unit of 18.30 um is wider than a finger carries, 18.29 um*" \
    side-too-long    [string map {"w 18.07  l 18.07" "w 31.00  l 31.00"} $cap_sizes]  $cap_devices  "*outside the kit's*" \
    plates-swapped   $cap_sizes  [string map {"XC4  mim_unit  mim  vcap vss" "XC4  mim_unit  mim  vss vcap"} $cap_devices] "*joins vss and vcap*" \
    gate-missing     $cap_sizes  "[cap_units 15]\n[join [lrange [split $cap_gates \n] 0 2] \n]\n"  "*the rows place*" \
    unit-garbled     $cap_sizes  [string map {"XC4  mim_unit  mim  vcap vss" "XC4  mim_unit  mim  vcap"} $cap_devices] "*garbled*" \
] {
    test generator-capacitor-$name "a broken input ($name) stops with no GDS" -constraints magic -body {
        lassign [generate srd_capacitor $broken_sizes $broken_devices] code written message
        list $code $written [string match $pattern $message]
    } -cleanup discard_case -result {1 0 1}
}

# ------------------------------------------------------------------------------
# srd_lpf1
# ------------------------------------------------------------------------------

testConstraint sizes [file readable [file join $root build tresd srd_expander.dict]]

# A metal3 square far off the floor plan, in an old top .mag
set stray_mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal3 >>\nrect 200000 200000 200200 200200\n<< end >>\n"

# Draws the cells from tresd's sizes into a fresh folder, leaving out the
# cells named, then the top cell from their .mag, over an old top .mag
# when one is given.
proc generate_top {leave_out {old_top ""}} {
    global root
    set folder [case_folder]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    foreach cell {srd_expander srd_transresistor srd_transconductor srd_bias srd_capacitor} {
        if {$cell ni $leave_out} {
            exec env LAYOUT_SIZES=[file join $root build tresd $cell.dict] LAYOUT_GDS=$folder \
                LAYOUT_MAG=[file join $folder mag] \
                magic -dnull -noconsole -rcfile $rcfile [file join $root layout $cell.tcl] < /dev/null >& /dev/null
        }
    }
    if {$old_top ne ""} {
        set channel [open [file join $folder mag srd_lpf1.mag] w]
        puts -nonewline $channel $old_top
        close $channel
    }
    set code [catch {
        exec env LAYOUT_GDS=$folder LAYOUT_MAG=[file join $folder mag] \
            magic -dnull -noconsole -rcfile $rcfile [file join $root layout srd_lpf1.tcl] < /dev/null 2>@1
    } output]
    set message ""
    regexp -line {^srd_lpf1: .*$} $output message
    set ::top_mag [file join $folder mag srd_lpf1.mag]
    return [list $code [file exists [file join $folder srd_lpf1.gds]] $message]
}

test generator-top-good "the top cell places and routes tresd's cells" -constraints {magic sizes} -body {
    lrange [generate_top {}] 0 1
} -cleanup discard_case -result {0 1}

# Magic finds an old srd_lpf1.mag on the search path and loads it under the
# new paint, which once shorted ibias to the expander's bias pin.
test generator-top-old-paint "a rerun leaves none of the last run's paint" -constraints {magic sizes} -body {
    lassign [generate_top {} $stray_mag] code written
    set channel [open $::top_mag]
    set text [read $channel]
    close $channel
    list $code $written [string match "*rect 200000 200000 200200 200200*" $text]
} -cleanup discard_case -result {0 1 0}

test generator-top-cell-missing "a missing cell stops the top with no GDS" -constraints {magic sizes} -body {
    lassign [generate_top srd_bias] code written message
    list $code $written [string match "*subcell srd_bias has no layout*" $message]
} -cleanup discard_case -result {1 0 1}

# ------------------------------------------------------------------------------
# Row alignment
# ------------------------------------------------------------------------------

# Draws one wide pfet diode over one narrow nfet diode with the rows
# aligned as asked, and gives the left ends of the vdd and vss rails or the
# error.
proc aligned_rows {align} {
    global root
    set folder [file join [temporaryDirectory] aligned-rows]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder aligned_rows.tcl]
    set channel [open $script w]
    puts $channel [string map [list @common [file join $root layout common.tcl]] {
        source @common
        set table {
            XP {role wide_p   kind pfet drain p gate p source vdd body vdd}
            XN {role narrow_n kind nfet drain n gate n source vss body vss}
        }
        set sizes {
            wide_p   {w 20.00 l 1.00 nf 4}
            narrow_n {w 2.00 l 1.00 nf 1}
        }
        layout::begin aligned_rows
    }]
    puts $channel [list set align $align]
    puts $channel {
        if {[catch {layout::draw_rows $table $sizes {XP} {XN} {} $align} result]} {
            puts "aligned_rows: error $result"
        } else {
            set rails [lindex $result 0]
            puts [format "aligned_rows: %.2f %.2f" [lindex [dict get $rails vdd] 0] [lindex [dict get $rails vss] 0]]
        }
        exit 0
    }
    close $channel
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output
    file delete -force $folder
    set result ""
    regexp -line {^aligned_rows: (.*)$} $output - result
    return $result
}

test generator-rows-left "rows aligned left start at one x" -constraints magic -body {
    aligned_rows left
} -result {0.00 0.00}

# The pfet row of 7.48 um and the nfet row of 3.31 um leave 4.17 um, and
# the nfet row moves half of it, 2.09 um on the grid.
test generator-rows-centre "rows centred put the narrow row halfway along the wide one" -constraints magic -body {
    aligned_rows centre
} -result {0.00 2.09}

test generator-rows-unknown "an unknown alignment stops" -constraints magic -body {
    aligned_rows right
} -result {error rows align centre or left, not right}

# ------------------------------------------------------------------------------
# Gate capacitors
# ------------------------------------------------------------------------------

# Sorts the terminals of one lower row, a diode and a gate capacitor with
# its drain, source and body on vss, and gives the nets that reach the
# channel and the count of strips stubbed to the rail.
proc rail_row {} {
    global root
    set folder [file join [temporaryDirectory] rail-row]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder rail_row.tcl]
    set channel [open $script w]
    puts $channel [string map [list @common [file join $root layout common.tcl]] {
        source @common
        set table {
            XRN {role reference_n kind nfet drain rn gate rn source vss body vss}
            XDN {role decouple_n  kind nfet drain vss gate bn source vss body vss}
        }
        set sizes {
            reference_n {w 6.25 l 4.00 nf 1}
            decouple_n  {w 12.00 l 2.00 nf 3}
        }
        layout::begin rail_row
        set cells [layout::row_cells $table $sizes {XRN XDN}]
        set centres [layout::row_centres {XRN XDN} $cells 0]
        set terminals [layout::row_terminals $table $sizes $cells $centres vss 1]
        set nets [lsort -unique [lmap pin [dict get $terminals pins] {lindex $pin 0}]]
        puts "rail_row: $nets [llength [dict get $terminals rails]] [llength [dict get $terminals ties]]"
        exit 0
    }]
    close $channel
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output
    file delete -force $folder
    set result ""
    regexp -line {^rail_row: (.*)$} $output - result
    return $result
}

# Five strips on vss, the diode's source and all four of the capacitor's
test generator-capacitor-drain-rail "a gate capacitor's drains go to the rail, not the channel" -constraints magic -body {
    rail_row
} -result {bn rn 5 5}

cleanupTests
