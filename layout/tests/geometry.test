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

test geometry-band-clear "a band cell_gap short of the capacitor stands, longer stops" -body {
    set capacitor {100 0 160 90}
    list [catch {filter::band_check {lower vss {0 30 98 32}} $capacitor}] \
        [catch {filter::band_check {lower vss {0 30 98.01 32}} $capacitor} message] $message
} -result {0 1 {the lower vss band ends at x 98.01, within cell_gap of the capacitor at x 100.00}}

test geometry-band-above "a band above the capacitor may run over its width" -body {
    catch {filter::band_check {upper vss {0 90 200 92}} {100 0 160 90}}
} -result 0

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# Blocks of made-up sizes.  The expander's pfet rail, at the top of its
# own cell, faces down once the cell is turned.
proc blocks {gm1_width gm2_width {expander_ports {}}} {
    if {$expander_ports eq ""} {
        set expander_ports {vdd {40 9 60 10} vss {0 0 100 1} n5 {0 2 100 2.3}}
    }
    dict create \
        XB [dict create cell srd_bias           orientation 0 extent {0 0 100 10} ports {}] \
        XE [dict create cell srd_expander       orientation v extent {0 0 100 10} ports $expander_ports] \
        XT [dict create cell srd_transconductor orientation 0 extent [list 0 0 $gm1_width 10] ports {}] \
        XR [dict create cell srd_transresistor  orientation v extent [list 0 0 $gm2_width 10] ports {}] \
        XC [dict create cell srd_capacitor      orientation 0 extent {0 0 20 25} ports {}]
}

test geometry-plan-fits "GM1 and GM2 that just fit beside the capacitor" -body {
    set placed [filter::floor_plan [blocks 78 78]]
    list [rounded [filter::at $placed XT]] [rounded [filter::at $placed XC]] [rounded [filter::at $placed XE]]
} -result {{0.00 10.50 78.00 20.50} {80.00 0.00 100.00 25.00} {0.00 21.00 100.00 31.00}}

# A GM1 or GM2 wider than the rows above moves the capacitor right, and
# the top widens with it.
test geometry-plan-gm1-wide "a GM1 0.01 um too wide moves the capacitor right" -body {
    set placed [filter::floor_plan [blocks 78.01 78]]
    list [rounded [filter::at $placed XT]] [rounded [filter::at $placed XC]]
} -result {{0.00 10.50 78.01 20.50} {80.01 0.00 100.01 25.00}}

test geometry-plan-gm2-wide "a GM2 0.01 um too wide moves the capacitor and GM1 right" -body {
    set placed [filter::floor_plan [blocks 78 78.01]]
    list [rounded [filter::at $placed XT]] [rounded [filter::at $placed XC]]
} -result {{0.01 10.50 78.01 20.50} {80.01 0.00 100.01 25.00}}

test geometry-plan-missing "a missing capacitor stops" -body {
    catch {filter::floor_plan [dict remove [blocks 78 78] XC]}
} -result 1

test geometry-plan-pfet-row "the capacitor just clear of the pfet row stands, closer stops" -body {
    set clear [catch {filter::floor_plan [blocks 78 78 {vdd {40 9 78 10} vss {0 0 100 1} n5 {0 2 100 2.3}}]}]
    set close [catch {filter::floor_plan [blocks 78 78 {vdd {40 9 78.01 10} vss {0 0 100 1} n5 {0 2 100 2.3}}]} message]
    list $clear $close $message
} -result {0 1 {the capacitor at x 80.00 rises within cell_gap of the expander's pfet row, which ends at x 78.01}}

test geometry-plan-channel "the capacitor's top cell_gap under the channel stands, closer stops" -body {
    set clear [catch {filter::floor_plan [blocks 78 78 {vdd {40 9 60 10} vss {0 0 100 1} n5 {0 1.8 100 4}}]}]
    set close [catch {filter::floor_plan [blocks 78 78 {vdd {40 9 60 10} vss {0 0 100 1} n5 {0 1.8 100 4.01}}]} message]
    list $clear $close $message
} -result {0 1 {the capacitor's top at y 25.00 comes within cell_gap of the expander's channel at y 26.99}}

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
} -result {metal3 {40.50 4.37 41.50 26.37}}

test geometry-drop-jog "tracks apart jog over GM1's nfet row" -body {
    set ::painted {}
    set claims [filter::drop [chain {20 5 30 5.26} {40 5 70 5.26}] {} nd]
    list [lmap claim $claims {lindex $claim 0}] [rounded [lrange [lindex $claims 1] 2 end]]
} -result {{metal3 metal4 metal3} {28.50 13.00 41.50 14.00}}

# The columns land on srd_bias's track and on GM2's, which share no x.
test geometry-through-off "a node whose tracks share no column jogs and lands on each track" -body {
    set placed [filter::floor_plan [blocks 78 78]]
    dict set placed XB ports {n5 {60 5 90 5.26}}
    dict set placed XE ports {vss {0 9 100 10} n5 {0 5 100 5.26}}
    dict set placed XR ports {vss {0 9 78 10} n5 {20 5 50 5.26}}
    lmap claim [filter::through $placed {} n5] {
        lassign $claim layer net x1 - x2
        format "%s %s %.2f" $layer $net [expr {($x1 + $x2) / 2.0}]
    }
} -result {{metal3 n5 61.00} {metal3 n5 21.00}}

cleanupTests
