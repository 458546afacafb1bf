# ==============================================================================
# geometry.test    Floor plan and wire claims without Magic
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv

namespace eval filter {
    variable library 1
}
source [file join $root layout srd_lpf1.tcl]

# Stand-ins for Magic's painting, which record the layers painted
proc box {args} {}
proc paint {layer} {
    lappend ::painted $layer
}

proc rounded {values} {
    return [lmap value $values {format %.2f $value}]
}

# ------------------------------------------------------------------------------
# Stacks in a row's order
# ------------------------------------------------------------------------------

test geometry-stacks "each device of a row is followed by its stack's later devices, wells kept" -body {
    set table [dict create XPD {} XPDB {} XPT1 {} XPT1B {} XPT1C {} XM2 {} XM4 {}]
    layout::stacks {XPD XPT1 XM2 well XM4} $table
} -result {XPD XPDB XPT1 XPT1B XPT1C XM2 well XM4}

test geometry-stacks-gap "a stack stops at its first missing letter" -body {
    layout::stacks {XPT1} [dict create XPT1 {} XPT1C {}]
} -result {XPT1}

# ------------------------------------------------------------------------------
# Claims
# ------------------------------------------------------------------------------

test geometry-claim-pitch "columns of two nets one pair pitch apart both stand" -body {
    set claims [filter::claim {} metal3 n5 10.0 0 10.0 50]
    set claims [filter::claim $claims metal3 bp 11.0 0 11.0 50]
    llength $claims
} -result 2

foreach {name first second} {
    left-first   {n5 10.0} {bp 10.99}
    right-first  {bp 10.99} {n5 10.0}
} {
    lassign $first  first_net first_x
    lassign $second second_net second_x
    test geometry-claim-close-$name "columns of two nets just under a pair pitch apart stop, in either order" -body {
        set claims [filter::claim {} metal3 $first_net $first_x 0 $first_x 50]
        catch {filter::claim $claims metal3 $second_net $second_x 0 $second_x 50} message
        set message
    } -match glob -result "$second_net on metal3 at * runs into $first_net"
}

# A track from x 10 to 20 at y 5, run to the left edge at x 0
test geometry-clear-free "a free track takes its left end, landing inside" -body {
    filter::clear_x {} itune {10 4 20 6} 5 0
} -result 11.0

test geometry-clear-column "a column over the track's left end moves the place one pitch past it" -body {
    set claims [filter::claim {} metal3 pf 11.0 0 11.0 50]
    filter::clear_x $claims itune {10 4 20 6} 5 0
} -result 12.0

test geometry-clear-run "a column that the run to the left would cross leaves no place" -body {
    set claims [filter::claim {} metal4 vg 5.0 0 5.0 50]
    catch {filter::clear_x $claims itune {10 4 20 6} 5 0} message
    set message
} -match glob -result "itune finds no clear place on its track: itune on metal4 at * runs into vg"

test geometry-claim-same-net "a net's own wires may overlap" -body {
    set claims [filter::claim {} metal3 n5 10.0 0 10.0 50]
    llength [filter::claim $claims metal3 n5 10.0 20 10.0 80]
} -result 2

test geometry-claim-layers "wires of two nets on two layers may cross" -body {
    set claims [filter::claim {} metal3 n5 10.0 0 10.0 50]
    llength [filter::claim $claims metal4 vg 0 25 40 25]
} -result 2

test geometry-claim-cross "a run across another net's run on one layer stops" -body {
    set claims [filter::claim {} metal4 vcap 10.0 0 10.0 50]
    catch {filter::claim $claims metal4 vg 0 25 40 25} message
    set message
} -match glob -result {vg on metal4 at * runs into vcap}

test geometry-claim-heights "columns of two nets at one x but apart in height both stand" -body {
    set claims [filter::claim {} metal3 iin 10.0 0 10.0 20]
    llength [filter::claim $claims metal3 bias_e 10.0 21 10.0 40]
} -result 2

test geometry-claim-extent "a column half a pitch off an unwidened extent stands, closer stops" -body {
    set claims [filter::claim {} metal3 vss 20 0 40 30 0]
    set apart [llength [filter::claim $claims metal3 vg 19.5 0 19.5 50]]
    list $apart [catch {filter::claim $claims metal3 vg 19.51 0 19.51 50}]
} -result {2 1}

# ------------------------------------------------------------------------------
# Landings
# ------------------------------------------------------------------------------

test geometry-within "x on a track at its margins stands, just past stops" -body {
    set track {10 5 20 5.26}
    list [filter::within $track 10.3 a] [filter::within $track 19.7 b] \
        [catch {filter::within $track 10.29 c}] [catch {filter::within $track 19.71 d}]
} -result {10.3 19.7 1 1}

test geometry-beside "y on a spine at its landings stands, just past stops" -body {
    set spine {0 0 1.5 50}
    list [filter::beside $spine 1.0 a] [filter::beside $spine 49.0 b] \
        [catch {filter::beside $spine 0.99 c}] [catch {filter::beside $spine 49.01 d} message] $message
} -result {1.0 49.0 1 1 {d: y 49.01 lies off its target, 0 to 50}}

test geometry-reach "x on a track nearest the wanted x, landing inside its ends" -body {
    set track {10 5 20 5.26}
    list [filter::reach $track 15] [filter::reach $track 10.5] [filter::reach $track 25]
} -result {15 11.0 19.0}

test geometry-reach-pin "a track just under two landings long gives its middle" -body {
    lmap x [list [filter::reach {10 5 10.31 5.26} 30] [filter::reach {10 5 11.99 5.26} 30] \
                 [filter::reach {10 5 12 5.26} 30]] {format %.3f $x}
} -result {10.155 10.995 11.000}

# ------------------------------------------------------------------------------
# Power bands
# ------------------------------------------------------------------------------

test geometry-band-orders "a band spans both rails, given in either order" -body {
    set lower {0 0 200 0.8}
    set upper {40 1.3 180 2.1}
    list [filter::band $lower $upper] [filter::band $upper $lower]
} -result {{0 0 200 2.1} {0 0 200 2.1}}

test geometry-band-alone "a band over one rail starts at the left edge" -body {
    filter::band {66 0 137 0.8}
} -result {0 0 137 0.8}

test geometry-band-garbled "a rail of three numbers stops" -body {
    catch {filter::band {0 0 200} {40 1.3 180 2.1}}
} -result 1

# A capacitor whose vss rail starts 4 um and vdd rail 2 um right of its edge
proc capacitor_at {} {
    dict create XC [dict create cell srd_capacitor orientation 0 origin {0 0} extent {100 0 160 90} \
                        ports {vss {104 0 160 1} vdd {102 89 160 90}}]
}

test geometry-band-clear "a band cell_gap short of the capacitor's rails stands, longer stops" -body {
    set placed [capacitor_at]
    list [catch {filter::band_check {lower vss {0 30 100 32}} $placed}] \
        [catch {filter::band_check {lower vss {0 30 100.01 32}} $placed} message] $message
} -result {0 1 {the lower vss band ends at x 100.01, within cell_gap of the capacitor at x 102.00}}

test geometry-band-above "a band above the capacitor may run over its width, one reaching into it stops" -body {
    set placed [capacitor_at]
    list [catch {filter::band_check {upper vdd {0 90 200 92}} $placed}] \
        [catch {filter::band_check {upper vdd {0 89.99 200 92}} $placed}]
} -result {0 1}

test geometry-band-vss-rail "a vss band over the whole of the capacitor's vss rail runs on to it, no other" -body {
    set placed [capacitor_at]
    list [catch {filter::band_check {lower vss {0 0 200 1}} $placed}] \
        [catch {filter::band_check {lower vdd {0 0 200 1}} $placed}] \
        [catch {filter::band_check {lower vss {0 0.2 200 1}} $placed}]
} -result {0 1 1}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Blocks of made-up sizes.  The expander's pfet rail, at the top of its
# own cell, faces down once the cell is turned, and its channel stands
# 7.7 um over its lower edge.
proc blocks {gm1_width gm2_width {expander_ports {}} {bias_extent {0 0 19 8}}} {
    if {$expander_ports eq ""} {
        set expander_ports {vdd {40 9 60 10} vss {0 0 100 1} n5 {0 2 100 2.3}}
    }
    dict create \
        XB [dict create cell srd_bias           orientation v extent $bias_extent ports {}] \
        XE [dict create cell srd_expander       orientation v extent {0 0 100 10} ports $expander_ports] \
        XT [dict create cell srd_transconductor orientation 0 extent [list 0 0 $gm1_width 10] ports {}] \
        XR [dict create cell srd_transresistor  orientation v extent [list 0 0 $gm2_width 10] ports {}] \
        XC [dict create cell srd_capacitor      orientation 0 extent {0 0 20 25} ports {}]
}

proc places {placed} {
    lmap instance {XR XT XC XB XE} {rounded [filter::at $placed $instance]}
}

# GM2 at the bottom, GM1 row_gap over it, the capacitor port_gap right of
# GM1, srd_bias cell_gap right of GM2 and flush with its top, and the
# expander with its channel cell_gap over the capacitor
test geometry-plan-fits "the five blocks of the plan" -body {
    places [filter::floor_plan [blocks 78 78]]
} -result {{0.00 0.00 78.00 10.00} {0.00 10.50 78.00 20.50} {79.50 10.50 99.50 35.50} {80.00 2.00 99.00 10.00} {0.00 29.80 100.00 39.80}}

test geometry-plan-gm1-wide "a GM1 0.01 um wider moves the capacitor right" -body {
    set placed [filter::floor_plan [blocks 78.01 78]]
    list [rounded [filter::at $placed XT]] [rounded [filter::at $placed XC]]
} -result {{0.00 10.50 78.01 20.50} {79.51 10.50 99.51 35.50}}

test geometry-plan-gm2-wide "a GM2 0.01 um wider moves srd_bias right and leaves GM1" -body {
    set placed [filter::floor_plan [blocks 78 78.01]]
    list [rounded [filter::at $placed XT]] [rounded [filter::at $placed XB]]
} -result {{0.00 10.50 78.00 20.50} {80.01 2.00 99.01 10.00}}

# srd_bias right of a wider GM2 may pass the expander's end, and the top's
# box then follows it.
test geometry-plan-bias-end "srd_bias past the expander's end stands where GM2 puts it" -body {
    set placed [filter::floor_plan [blocks 78 79.01]]
    rounded [filter::at $placed XB]
} -result {81.01 2.00 100.01 10.00}

test geometry-plan-bias-tall "srd_bias as tall as GM2 stands, taller stops" -body {
    set level [catch {filter::floor_plan [blocks 78 78 {} {0 0 19 10}]}]
    set tall  [catch {filter::floor_plan [blocks 78 78 {} {0 0 19 10.01}]} message]
    list $level $tall $message
} -result {0 1 {srd_bias at 10.01 um stands taller than GM2}}

test geometry-plan-missing "a missing capacitor stops" -body {
    catch {filter::floor_plan [dict remove [blocks 78 78] XC]}
} -result 1

# GM1 of 78 um puts the capacitor at 79.5 um, cell_gap clear of a pfet row
# that ends at 77.5 um. A row 10 nm longer moves it 10 nm right.
test geometry-plan-pfet-row "the capacitor stands at GM1's port gap or cell_gap past the expander's pfet row, whichever is further" -body {
    set clear [filter::floor_plan [blocks 78 78 {vdd {40 9 77.5 10} vss {0 0 100 1} n5 {0 2 100 2.3}}]]
    set long  [filter::floor_plan [blocks 78 78 {vdd {40 9 77.51 10} vss {0 0 100 1} n5 {0 2 100 2.3}}]]
    list [format %.2f [lindex [filter::at $clear XC] 0]] [format %.2f [lindex [filter::at $long XC] 0]]
} -result {79.50 79.51}

# The capacitor's top at 35.5 um and cell_gap put the channel at 37.5 um,
# and the expander's lower edge 7.7 um under it. A capacitor of 15 um
# leaves the expander on GM1.
test geometry-plan-channel "the expander rises to keep its channel cell_gap over the capacitor" -body {
    set tall [filter::floor_plan [blocks 78 78]]
    set short [blocks 78 78]
    dict set short XC extent {0 0 20 15}
    set short [filter::floor_plan $short]
    list [rounded [filter::channel_floor $tall XE]] [rounded [lindex [filter::at $tall XE] 1]] \
        [rounded [lindex [filter::at $short XE] 1]]
} -result {7.70 29.80 21.00}

test geometry-channel-floor "a channel's height over the cell's lower edge, turned or upright" -body {
    set placed [filter::floor_plan [blocks 78 78]]
    dict set placed XT ports {vss {0 0 78 1} vdd {0 9 78 10} out {0 5 78 5.26} itune {0 6 78 6.26}}
    rounded [list [filter::channel_floor $placed XE] [filter::channel_floor $placed XT]]
} -result {7.70 5.00}

test geometry-plan-nfet-row "the capacitor under the expander's nfet row stops" -body {
    catch {filter::floor_plan [blocks 78 78 {vdd {40 0 60 1} vss {0 9 100 10} n5 {0 2 100 2.3}}]} message
    set message
} -result {the capacitor rises under the expander's nfet row, not its pfet row}

test geometry-over-nfets "runs over the nfet row lie halfway from the vss rail to the channel, either way up" -body {
    set placed [filter::floor_plan [blocks 78 78]]
    dict set placed XT ports {vss {0 0 78 1} out {0 5 78 5.26} itune {0 6 78 6.26}}
    dict set placed XR ports {vss {0 0 78 1} vx {0 5 78 5.26} vxg {0 6 78 6.26}}
    rounded [list [filter::over_nfets $placed XT] [filter::over_nfets $placed XR]]
} -result {13.50 7.00}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

test geometry-heights "heights about y, nearest first, one pair pitch apart" -body {
    rounded [filter::heights 10 2]
} -result {10.00 9.00 11.00 8.00 12.00}

test geometry-jog-first "a jog takes the first height clear of other nets" -body {
    set claims [filter::jog {} nd 0 0 20 30 [filter::heights 10 2]]
    list [lmap claim $claims {lindex $claim 0}] [rounded [lrange [lindex $claims 1] 2 end]]
} -result {{metal3 metal4 metal3} {-0.50 9.50 20.50 10.50}}

test geometry-jog-next "a run of another net at the first height moves the jog to the next" -body {
    set claims [filter::claim {} metal4 pf -10 10 30 10]
    set claims [filter::jog $claims nd 0 0 20 30 [filter::heights 10 2]]
    rounded [lrange [lindex $claims end-1] 2 end]
} -result {-0.50 8.50 20.50 9.50}

test geometry-jog-none "a jog with every height taken stops, naming the first clash" -body {
    set claims [filter::claim {} metal4 pf -10 7.5 30 12.5 0]
    catch {filter::jog $claims nd 0 0 20 30 [filter::heights 10 2]} message
    set message
} -match glob -result {nd finds no height for its run: nd on metal4 at * runs into pf}

# Tracks of the chain's node nd in made-up rows, the expander's and GM2's
# either overlapping or apart
proc chain {expander_nd gm2_nd} {
    set placed [filter::floor_plan [blocks 78 78]]
    dict set placed XE ports [list vss {0 9 100 10} nd $expander_nd]
    dict set placed XR ports [list vss {0 9 78 10} nd $gm2_nd]
    dict set placed XT ports {vss {0 0 78 1} out {0 5 78 5.26}}
    return $placed
}

test geometry-drop-straight "overlapping tracks take one column" -body {
    set claims [filter::drop [chain {20 5 60 5.26} {40 5 70 5.26}] {} nd]
    list [lsort -unique [lmap claim $claims {lindex $claim 0}]] [rounded [lrange [lindex $claims 0] 2 end]]
} -result {metal3 {40.50 4.37 41.50 35.17}}

test geometry-drop-jog "tracks apart jog over GM1's nfet row" -body {
    set claims [filter::drop [chain {20 5 30 5.26} {40 5 70 5.26}] {} nd]
    list [lmap claim $claims {lindex $claim 0}] [rounded [lrange [lindex $claims 1] 2 end]]
} -result {{metal3 metal4 metal3} {28.50 13.00 41.50 14.00}}

# The capacitor's gate ports at its left edge, each column one pair pitch
# right of the last. bn, bp and p6 find the expander's track over their
# columns, and n5's track ends short of its column.
test geometry-hold-nets "a gate port's column climbs straight to a track over it and jogs to one beside it" -body {
    set placed [filter::floor_plan [blocks 78 78]]
    dict set placed XC ports {bn {0 20 4 20.26} bp {0 21 4 21.26} n5 {0 22 4 22.26} p6 {0 23 4 23.26}}
    dict set placed XT ports {vss {0 0 78 1} vdd {0 9 78 10}}
    dict set placed XE ports {vdd {40 9 60 10} vss {0 0 100 1} bn {75 2 100 2.26} bp {75 2.5 100 2.76}
                              n5 {0 3 60 3.26} p6 {75 3.5 100 3.76}}
    set claims [filter::hold_nets $placed {}]
    set found [dict create]
    foreach claim $claims {
        lassign $claim layer net x1 - x2
        dict lappend found $net [format "%s %.2f" $layer [expr {($x1 + $x2) / 2.0}]]
    }
    set found
} -result {bn {{metal3 80.00}} bp {{metal3 81.00}} n5 {{metal3 82.00} {metal4 70.50} {metal3 59.00}} p6 {{metal3 83.00}}}

test geometry-hold-port-short "a gate port too short for its column stops" -body {
    set placed [filter::floor_plan [blocks 78 78]]
    dict set placed XC ports {bn {0 20 4 20.26} bp {0 21 4 21.26} n5 {0 22 4 22.26} p6 {0 23 3.79 23.26}}
    dict set placed XT ports {vss {0 0 78 1} vdd {0 9 78 10}}
    dict set placed XE ports {vdd {40 9 60 10} vss {0 0 100 1} bn {75 2 100 2.26} bp {75 2.5 100 2.76}
                              n5 {75 3 100 3.26} p6 {75 3.5 100 3.76}}
    catch {filter::hold_nets $placed {}} message
    set message
} -match glob -result {p6 of the capacitor: x 83.0 lies off its track, *}

cleanupTests
