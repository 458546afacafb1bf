# ==============================================================================
# area.test    Area estimate of the cells and top, and bp's holds
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------
# Rings and rows
# ------------------------------------------------------------------------------

# The kit's rings as Magic draws them: 25/16 nfet in two fingers is 33.95 by
# 14.43 um between its contact centres, a 16.04/4 pfet 5.66 by 18.06 um
test area-ring-hand "a ring is nf L plus its strips plus 1.66 um wide and a finger's W plus its rise tall" -body {
    lmap size {{device nfet w 25.0 l 16.0 nf 2} {device pfet w 16.04 l 4.0 nf 1} {device pfet w 120.0 l 6.0 nf 6}} {
        lmap value [tresd::area::ring $size] {format %.2f $value}
    }
} -result {{33.95 14.43} {5.66 18.06} {39.11 22.02}}

# GM2 of the default design as drawn: the pfet row of XPT1, XPT1B, XPT2,
# XPT2B, XM2 and XM4 is 113.86 um with its one well gap, 196.39 um with
# XDG as the vdd rail of the GDS reads, and the nfet row 207.09 um
test area-rows-gm2 "GM2's rows without its gate are 113.86 and 207.09 um" -body {
    set design [tresd_size [scratch]]
    set replica [dict get $design replica]
    set rows [dict get [tresd::area::rows srd_transresistor [tresd::expander::drawn [tresd::transresistor::devices] $replica] $replica] rows]
    list [format %.2f [lindex [dict get $rows pfet] 0]] [format %.2f [lindex [dict get $rows nfet] 0]]
} -result {113.86 207.09}

test area-rows-cell "a cell with no count of wells stops" -body {
    tresd::area::rows nokit_cell {} {}
} -returnCodes error -result "cell nokit_cell has no count of wells"

# ------------------------------------------------------------------------------
# Top
# ------------------------------------------------------------------------------

proc boxes {expander gm2 gm1 bias} {
    set cells {}
    foreach name {srd_expander srd_transresistor srd_transconductor srd_bias} box [list $expander $gm2 $gm1 $bias] {
        lappend cells $name $box
    }
    return $cells
}

# Estimate with the cells' boxes given, for the floor plan alone
proc top {boxes capacitor} {
    set saved [info body tresd::area::box]
    set arguments [info args tresd::area::box]
    set ::stub_boxes $boxes
    proc tresd::area::box {cell devices sizes} {dict get $::stub_boxes $cell}
    try {
        return [dict get [tresd::area::estimate {srd_expander {} {} srd_transresistor {} {} srd_transconductor {} {} srd_bias {} {}} $capacitor] total]
    } finally {
        proc tresd::area::box $arguments $saved
    }
}

# 275 um expander, 40 um tall with a pfet row 18 um tall and 120 um long,
# GM2 200 by 40, GM1 150 by 45, srd_bias 60 by 39, so that the expander
# sets the width while the capacitor and srd_bias fit
set boxes [boxes {275.0 40.0 18.0 120.0} {200.0 40.0 18.0 60.0} {150.0 45.0 18.0 150.0} {60.0 39.0 18.0 60.0}]

test area-top-hand "the default floor plan's box is the expander's width and the three rows' height" -body {
    format %.2f [top $boxes {100.0 50.0}]
} -result [format %.2f [expr {(275.0 + 3.0) * (40.0 + 0.5 + 45.0 + 0.5 + 40.0)}]]

# The capacitor reaches the expander's channel once its top passes the
# channel less cell_gap, 45.0 + 0.5 - 2.0 + 1.39 + 18.0 = 62.89 um over GM1's
# foot
test area-top-rise "a capacitor just past the expander's channel raises the expander" -body {
    set below [top $boxes {100.0 62.89}]
    set above [top $boxes {100.0 62.99}]
    list [format %.2f $below] [format %.2f [expr {$above - $below}]]
} -result [list [format %.2f [expr {278.0 * 126.0}]] [format %.2f [expr {278.0 * 0.1}]]]

test area-top-width "the widest of the expander, GM1 with the capacitor and GM2 with srd_bias sets the width, in any order" -body {
    set wide_cap  [top $boxes {130.0 50.0}]
    set wide_bias [top [boxes {275.0 40.0 18.0 120.0} {200.0 40.0 18.0 60.0} {150.0 45.0 18.0 150.0} {80.0 39.0 18.0 60.0}] {100.0 50.0}]
    list [format %.2f [expr {$wide_cap / 126.0 - 3.0}]] [format %.2f [expr {$wide_bias / 126.0 - 3.0}]]
} -result {281.50 282.00}

# A capacitor 50 um tall passes GM1's 45.5 um and stands cell_gap right of
# an expander's pfet row that reaches past GM1's 151.5 um, 200 + 2 + 100
# = 302 um, while one 45 um tall stays at GM1's port gap either way
test area-top-clear "a capacitor taller than GM1 stands clear of the expander's pfet row" -body {
    set long [boxes {275.0 40.0 18.0 200.0} {200.0 40.0 18.0 60.0} {150.0 45.0 18.0 150.0} {60.0 39.0 18.0 60.0}]
    list [format %.2f [expr {[top $long {100.0 50.0}] / 126.0 - 3.0}]] \
         [format %.2f [expr {[top $boxes {100.0 50.0}] / 126.0 - 3.0}]] \
         [format %.2f [expr {[top $long {130.0 45.0}] / 126.0 - 3.0}]] \
         [format %.2f [expr {[top $long {130.0 45.6}] / 126.0 - 3.0}]]
} -result {302.00 275.00 281.50 332.00}

test area-top-missing "a top without srd_bias stops" -body {
    set ::stub_boxes $boxes
    rename tresd::area::box saved_box
    proc tresd::area::box {cell devices sizes} {dict get $::stub_boxes $cell}
    try {
        tresd::area::estimate {srd_expander {} {} srd_transresistor {} {} srd_transconductor {} {}} {100.0 50.0}
    } finally {
        rename tresd::area::box {}
        rename saved_box tresd::area::box
    }
} -returnCodes error -result "no devices of srd_bias"

# ------------------------------------------------------------------------------
# Holds of bp
# ------------------------------------------------------------------------------

# One finger of 24.0/20 um at 2.85 fF/um2 holds 1.368 pF
test bias-decoupling-fingers "XDB takes three fingers for three fingers' need and four just past it" -body {
    set finger [expr {2.85e-15 * 24.0 * 20.0}]
    list [dict get [tresd::bias::decoupling [expr {3 * $finger}] 24.0] decouple_p nf] \
         [dict get [tresd::bias::decoupling [expr {3.001 * $finger}] 24.0] decouple_p nf]
} -result {3 4}

test bias-decoupling-need "XDB's fingers reach the need and no more than a hundredth of a um each past it" -body {
    set need 4.15e-12
    set size [dict get [tresd::bias::decoupling $need 24.29] decouple_p]
    set drawn [tresd::capacitor::capacitance $size]
    list [dict get $size nf] [expr {$drawn >= $need}] [expr {$drawn - $need < [dict get $size nf] * 0.01 * 20.0 * 2.85e-15}]
} -result {3 1 1}

test bias-decoupling-none "a need met by the other gates still draws one finger of the least width" -body {
    dict get [tresd::bias::decoupling 0.0 24.0] decouple_p
} -result {device pfet w 2.0 l 20.0 nf 1}

foreach {name need width} {garbled 4pF 24.0 narrow 4e-12 1.5 width {} 24.0} {
    test bias-decoupling-$name "XDB stops on a need of '$need' F and a width of '$width' um" -body {
        tresd::bias::decoupling $need $width
    } -returnCodes error -match glob -result "no finger of XDB fits*"
}

test bias-decoupling-default "bp's gates in the default design reach 59 times GM2's XM4 gate" -body {
    set design [tresd_size [scratch]]
    set total 0.0
    foreach size [list [dict get $design capacitor gates decouple_p] [dict get $design gm2_sizes decouple_p] \
                      [dict get $design bias decouple_p]] {
        set total [expr {$total + [tresd::capacitor::capacitance $size]}]
    }
    set target [expr {59.0 * [tresd::capacitor::capacitance [dict get $design replica replica_shift_p]]}]
    list [expr {$total >= $target}] [format %.1f [expr {1e12 * $total}]]
} -result {1 17.3}

test bias-decoupling-height "XDB keeps srd_bias within GM2's height" -body {
    set design [tresd_size [scratch]]
    lassign [tresd::area::box srd_bias $tresd::bias::devices [dict get $design bias]] - bias
    lassign [tresd::area::box srd_transresistor {*}[tresd::transresistor::cell [dict get $design replica]]] - gm2
    expr {$bias <= $gm2 + 1e-9}
} -result 1

# GM2's pfet row of 113.86 um leaves 93.23 um of its nfet row: one finger
# of 21.66 um and three more of 20.29 um fit, a fifth would pass it
test transresistor-decoupling-fill "GM2's gate fills its pfet row with four fingers of the row's height" -body {
    set design [tresd_size [scratch]]
    dict get [tresd::transresistor::decoupling [dict get $design replica]] decouple_p
} -result {device pfet w 64.16 l 20.0 nf 4}

test transresistor-decoupling-nets "XDG holds bp to vdd, drain, source and body on the rail" -body {
    set tresd::transresistor::gates
} -result {
        XDG   decouple_p   {vdd  bp  vdd  vdd}
    }

cleanupTests
