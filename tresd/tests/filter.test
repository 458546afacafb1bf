# ==============================================================================
# filter.test    Top cell, reference mirrors and MIM array of tresd
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------
# MIM array over the holding gates
# ------------------------------------------------------------------------------

# The default design and the needs of its gates, at 1 uA and 200 kHz
set table   [tresd::kit::load kit/fit.tsv]
set default [tresd_size [scratch]]
set needs   [tresd::capacitor::needs $table [dict get $default sizes] [dict get $default replica] 1e-6 200e3]

test capacitor-default "10 pF takes 15 units of 18.07 um in 5 columns, 2 and 1 units a finger" -body {
    set array [dict get $default capacitor]
    list [dict get $array units] [dict get $array side] [dict get $array columns] [dict get $array stacks] \
        [expr {abs([dict get $array value] / 10e-12 - 1.0) < 5e-4}]
} -result {15 18.07 5 {2 1} 1}

test capacitor-default-search "the search on the default needs gives the design's array" -body {
    expr {[tresd::capacitor::size 10e-12 $needs] eq [dict get $default capacitor]}
} -result 1

test capacitor-default-needs "each gate of the default array reaches its need" -body {
    lmap role {decouple_n decouple_p hold_n hold_p} {
        expr {[tresd::capacitor::capacitance [dict get $default capacitor gates $role] $role] >= [dict get $needs $role]}
    }
} -result {1 1 1 1}

test capacitor-default-gates "the default design's gates and their capacitance in pF" -body {
    lmap role {decouple_n decouple_p hold_n hold_p} {
        set size [dict get $default capacitor gates $role]
        format "%s %s/%s nf %d %.2f" [dict get $size device] [dict get $size w] [dict get $size l] [dict get $size nf] \
            [expr {1e12 * [tresd::capacitor::capacitance $size $role]}]
    }
} -result {{nfet 60.39/20.0 nf 3 3.44} {pfet 118.62/20.0 nf 3 6.76} {nfet 40.26/20.0 nf 2 2.22} {pfet 79.08/20.0 nf 2 3.01}}

# One column of units a finger, so that each row's fingers, of the row's
# one width, fill the columns
test capacitor-default-columns "each row's decoupling and hold fingers fill the columns at the row's width" -body {
    set array [dict get $default capacitor]
    set gates [dict get $array gates]
    list [expr {[dict get $gates decouple_p nf] + [dict get $gates hold_p nf]}] \
        [expr {[dict get $gates decouple_n nf] + [dict get $gates hold_n nf]}] \
        [lmap role {decouple_p hold_p decouple_n hold_n} {
            format %.2f [expr {[dict get $gates $role w] / [dict get $gates $role nf]}]
        }] [dict get $array widths]
} -result {5 5 {39.54 39.54 20.13 20.13} {39.54 20.13}}

# 2.0 fF/um2 by 18.07^2 um2 plus 0.19 fF/um by 4 x 18.07 um
test capacitor-unit-hand "a unit's value is the plate and its four edges" -body {
    format %.4f [expr {1e15 * [tresd::capacitor::unit 18.07]}]
} -result 666.7830

# The nfet pitch of 20.29 um less the unit's contact reach of 1.64 um and
# its clearance of 0.36 um, under the 20 um gate less two margins of 0.5 um
test capacitor-side-max "a finger carries a unit of 18.29 um at most" -body {
    list [format %.2f [tresd::capacitor::side_max]] \
        [format %.2f [expr {min(min(21.66, 20.29) - 1.64 - 0.36, 20.0 - 2 * 0.50)}]]
} -result {18.29 18.29}

# 5 columns of 21.66 um with 10.25 um of ports, rings and spines, and
# fingers of 39.54 and 20.13 um with 9.13 um of rails, rings and channel
test capacitor-area "the default array's footprint is 118.55 by 68.80 um" -body {
    lmap value [dict get $default capacitor footprint] {format %.2f $value}
} -result {118.55 68.80}

# Four units of 2.00 um, the fewest the search forms, make 38.08 fF.
test capacitor-small-at "four units of the kit's 2 um stand" -body {
    set array [tresd::capacitor::size 38.08e-15 $needs]
    list [dict get $array units] [dict get $array side]
} -result {4 2.0}

test capacitor-small "a capacitance under four units of the kit's 2 um stops" -body {
    tresd::capacitor::size 37.7e-15 $needs
} -returnCodes error -match glob -result "a unit of * um is under the kit's 2.00 um"

# The refusal names the side of the fewest units, four, which is the
# largest that any array takes.
test capacitor-small-side "a capacitance just under four units of 2 um names their side" -body {
    tresd::capacitor::size 37.7e-15 $needs
} -returnCodes error -result "a unit of 1.99 um is under the kit's 2.00 um"

# 160 units of 17.88 um on fingers of 100 um carry 104.5 pF.
test capacitor-large-at "104 pF stands in 16 columns" -body {
    dict get [tresd::capacitor::size 104e-12 $needs] columns
} -result 16

test capacitor-large "105 pF, past the widest array, stops" -body {
    tresd::capacitor::size 105e-12 $needs
} -returnCodes error -result "no array of at most 16 columns, with at most 6 units a finger in each row, carries 105 pF with its holds"

foreach {name value} {zero 0 negative -1e-12 garbled 10pf empty {}} {
    test capacitor-input-$name "a capacitance of '$value' stops" -body {
        tresd::capacitor::size $value $needs
    } -returnCodes error -result "capacitance '$value' is not a positive number"
}

foreach role {decouple_n hold_p} {
    test capacitor-need-missing-$role "needs without $role stop" -body {
        tresd::capacitor::size 10e-12 [dict remove $needs $role]
    } -returnCodes error -result "no need of role $role"
}

foreach {name value} {garbled 2pF zero 0 empty {}} {
    test capacitor-need-$name "a need of '$value' stops" -body {
        tresd::capacitor::size 10e-12 [dict replace $needs hold_n $value]
    } -returnCodes error -result "need '$value' of role hold_n is not a positive number"
}

test capacitor-wiring-hand "the default array's wiring is 627.42 fF, 707.42 fF with the routes" -body {
    set array [dict get $default capacitor]
    list [format %.2f [expr {1e15 * [dict get $array wiring]}]] \
        [format %.2f [expr {1e15 * [tresd::layout_capacitance $array]}]]
} -result {627.42 707.42}

test capacitor-wiring-units "nine units of one side carry one and a half times the wiring of six" -body {
    format %.4f [expr {[tresd::capacitor::wiring 9 25.0] / [tresd::capacitor::wiring 6 25.0]}]
} -result 1.5000

test capacitor-devices "one kit capacitor a unit, top plate on vcap, then the four gates" -body {
    concat {*}[lmap {name role pins} [tresd::capacitor::devices {units 2}] {list $name $role [list {*}$pins]}]
} -result {XC1 mim_unit {vcap vss} XC2 mim_unit {vcap vss} XDN decouple_n {vss bn vss vss} XDP decouple_p {vdd bp vdd vdd} XHN hold_n {vss n5 vss vss} XHP hold_p {vdd p6 vdd vdd}}

test capacitor-sizes "the unit's size and the gates' sizes of the cell" -body {
    set sizes [tresd::capacitor::sizes [dict get $default capacitor]]
    list [dict get $sizes mim_unit] [lsort [dict keys $sizes]]
} -result {{device mim w 18.07 l 18.07 nf 1} {decouple_n decouple_p hold_n hold_p mim_unit}}

test capacitor-prediction "the prediction counts the array's value, not the input" -body {
    set design [tresd_size [scratch] --cap 10p]
    set mim    [dict get $design capacitor value]
    set expected [tresd::cutoff $table [dict get $design sizes] [dict get $design gm1_sizes] tt 1e-6 1e-6 $mim nominal [dict get $design node]]
    expr {abs([dict get $design corners tt cutoff] / $expected - 1.0) < 1e-9}
} -result 1

# ------------------------------------------------------------------------------
# Rows of gates
# ------------------------------------------------------------------------------

# Five columns on 4 pF of decoupling and 1 pF of hold: the hold takes one
# finger of 18.12 um (1 pF over 2.76 fF/um2 by 20 um), the decoupling the
# other four. Swapped, the hold takes four fingers of the same width.
foreach {name decouple hold result} {
    decoupling-large  4e-12  1e-12  {18.12 1}
    hold-large        1e-12  4e-12  {18.12 4}
} {
    test capacitor-row-$name "a row of 5 columns on [expr {$decouple * 1e12}] and [expr {$hold * 1e12}] pF" -body {
        tresd::capacitor::row_width [dict create decouple_n $decouple hold_n $hold] {decouple_n nfet hold_n} 5 10.0
    } -result $result
}

test capacitor-row-span "fingers as wide as the units over them where the needs take less" -body {
    tresd::capacitor::row_width {decouple_n 1e-12 hold_n 1e-12} {decouple_n nfet hold_n} 5 30.0
} -result {30.0 1}

# A hold of 5.52 pF on one finger of 2.76 fF/um2 by 20 um takes 100 um,
# the widest finger.
test capacitor-row-widest "a need that takes the widest finger stands, just more finds no width" -body {
    set need [expr {2.76e-15 * 20.0 * 100.0}]
    list [tresd::capacitor::row_width [dict create decouple_n 1e-12 hold_n $need] {decouple_n nfet hold_n} 2 10.0] \
        [tresd::capacitor::row_width [dict create decouple_n 1e-12 hold_n [expr {$need * 1.0001}]] {decouple_n nfet hold_n} 2 10.0]
} -result {{100.0 1} {}}

# ------------------------------------------------------------------------------
# Needs of the holding gates
# ------------------------------------------------------------------------------

test capacitor-gate-nodes "XDN holds bn and XHN n5 to vss, XDP bp and XHP p6 to vdd, drain, source and body on the rail" -body {
    set found {}
    foreach {name role pins} $tresd::capacitor::gates {
        lappend found $name $role [list {*}$pins]
    }
    set found
} -result {XDN decouple_n {vss bn vss vss} XDP decouple_p {vdd bp vdd vdd} XHN hold_n {vss n5 vss vss} XHP hold_p {vdd p6 vdd vdd}}

# 18 times 2.85 fF/um2 by 2.5 x 16 um is 2.05 pF, and by 6.42 x 16 um
# 5.27 pF.
test capacitor-needs-per-node "decouple_n follows XM3 on bn and decouple_p XM4 on bp, in either order" -body {
    set small {device nfet w 2.5 l 16.0 nf 1}
    set large {device pfet w 6.42 l 16.0 nf 1}
    lmap {n p} [list $small $large $large $small] {
        set found [tresd::capacitor::needs $table [dict get $default sizes] \
                       [dict create replica_shift_n $n replica_shift_p $p] 1e-6 200e3]
        lmap role {decouple_n decouple_p} {format %.2f [expr {1e12 * [dict get $found $role]}]}
    }
} -result {{2.05 5.27} {5.27 2.05}}

test capacitor-needs-missing "a GM2 without its level shift stops" -body {
    tresd::capacitor::needs $table [dict get $default sizes] \
        [dict create replica_shift_n {device nfet w 2.5 l 16.0 nf 1}] 1e-6 200e3
} -returnCodes error -result "no size of role replica_shift_p in srd_transresistor"

test capacitor-needs-pole "each hold puts its diode node's pole at five times the cutoff" -body {
    lmap {role diode} {hold_n pair_n hold_p pair_p} {
        set conductance [dict get [tresd::expander::point $table [dict get $default sizes] $diode tt 1e-6] gm]
        set hand [expr {$conductance / (2 * acos(-1) * 5.0 * 200e3)}]
        expr {abs([dict get $needs $role] / $hand - 1.0) < 1e-9}
    }
} -result {1 1}

test capacitor-needs-cutoff "half the cutoff takes twice the holds and the same decoupling" -body {
    set low [tresd::capacitor::needs $table [dict get $default sizes] [dict get $default replica] 1e-6 100e3]
    lmap role {hold_n hold_p decouple_n decouple_p} {
        format %.4f [expr {[dict get $low $role] / [dict get $needs $role]}]
    }
} -result {2.0000 2.0000 1.0000 1.0000}

foreach {name value} {garbled 200kHz zero 0 negative -200e3} {
    test capacitor-needs-cutoff-$name "a cutoff of '$value' stops" -body {
        tresd::capacitor::needs $table [dict get $default sizes] [dict get $default replica] 1e-6 $value
    } -returnCodes error -result "cutoff '$value' is not a positive number"
}

test capacitor-margins "the decoupling gates stay inverted at slow_cold and 3.0 V" -body {
    set found {}
    foreach entry [tresd::capacitor::margins $table [dict get $default sizes] slow_cold 1e-6 3.0] {
        lappend found [lindex $entry 0] [lindex $entry 1] [expr {[lindex $entry end] > 0}]
    }
    set found
} -result {XDN decouple_n 1 XDP decouple_p 1}

test capacitor-margins-listed "the design's headroom lists both decoupling gates under srd_capacitor" -body {
    set parts [dict create sizes [dict get $default sizes] replica [dict get $default replica] \
                   gm1 [dict get $default gm1_sizes] bias [dict get $default bias] standby 1e-6 \
                   replica_standby [expr {[dict get $default ratio] * 1e-6}] tune 10e-6 well source]
    lmap entry [tresd::headroom $table $parts slow_cold 3.0] {
        expr {[lindex $entry 0] in {XDN XDP} ? [lrange $entry 0 1] : [continue]}
    }
} -result {{XDN srd_capacitor} {XDP srd_capacitor}}

# ------------------------------------------------------------------------------
# Reference mirrors
# ------------------------------------------------------------------------------

test bias-sizes "the reference roles copy the expander's mirror roles" -body {
    list [expr {[dict get $default bias reference_p] eq [dict get $default sizes mirror_p]}] \
         [expr {[dict get $default bias reference_n] eq [dict get $default sizes mirror_n]}]
} -result {1 1}

test bias-missing-role "a cell without the base role stops" -body {
    tresd::bias::size [dict create srd_expander [dict create mirror_p {device pfet w 16.0 l 4.0 nf 1}]]
} -returnCodes error -result "no size of role mirror_n in srd_expander"

test bias-devices "srd_bias holds the four reference devices and XDB on bp" -body {
    list [lmap {name role pins} $tresd::bias::devices {set name}] [dict keys $tresd::bias::ports]
} -result {{XRP XRC XRN XRE XDB} {vdd vss ibias bias_e bp}}

test bias-supply "two branches of I_SB on vdd" -body {
    format %.3f [expr {[tresd::bias::supply_current 1.5e-6] / 1.5e-6}]
} -result 2.000

test bias-one-copy "one copy of ibias feeds the shared chain" -body {
    set drains {}
    foreach {name role pins} $tresd::bias::devices {
        if {[lindex $pins 1] eq "rn" && [lindex $pins 0] ne "rn"} {
            lappend drains [lindex $pins 0]
        }
    }
    set drains
} -result {bias_e}

test bias-margins "the copies hold at least 0.5 V of margin at slow_cold and 3.0 V" -body {
    set least 10.0
    set names {}
    foreach entry [tresd::bias::margins $table [dict get $default bias] slow_cold 1e-6 3.0] {
        lappend names [lindex $entry 0]
        set least [expr {min($least, [lindex $entry end])}]
    }
    list $names [expr {$least > 0.5}]
} -result {{XRC XRE} 1}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

proc nets_of {instance} {
    foreach {name cell nets} $tresd::filter::instances {
        if {$name eq $instance} {
            return $nets
        }
    }
    error "no instance $instance"
}

test filter-ports "each instance gives a net to every port of its cell" -body {
    set ports [dict create \
        srd_bias            $tresd::bias::ports \
        srd_expander        $tresd::expander::ports \
        srd_transresistor   $tresd::transresistor::ports \
        srd_transconductor  $tresd::transconductor::ports \
        srd_capacitor       $tresd::capacitor::ports]
    lmap {name cell nets} $tresd::filter::instances {
        expr {[llength $nets] == [dict size [dict get $ports $cell]]}
    }
} -result {1 1 1 1 1}

test filter-top-ports "every port of srd_lpf1 reaches an instance" -body {
    set reached [concat {*}[lmap {name cell nets} $tresd::filter::instances {set nets}]]
    lmap port [dict keys $tresd::filter::ports] {expr {$port in $reached}}
} -result {1 1 1 1 1 1}

test filter-loop "GM1 takes vxg on inp and vg on inn and drives vcap" -body {
    lrange [nets_of XT] 3 5
} -result {vxg vg vcap}

test filter-shared-chain "GM2 takes n5, bn, bp, nd and pf from the expander, and srd_capacitor holds bn, bp, n5 and p6" -body {
    list [lrange [nets_of XE] end-4 end] [lindex [nets_of XE] 6] [lrange [nets_of XR] end-4 end] [lrange [nets_of XC] end-3 end] \
        [nets_of XB]
} -result {{bn bp p6 nd pf} n5 {n5 bn bp nd pf} {bn bp n5 p6} {vdd vss ibias bias_e bp}}

test filter-capacitor-rails "srd_capacitor takes vcap, vss and vdd ahead of the held nodes" -body {
    lrange [nets_of XC] 0 2
} -result {vcap vss vdd}

test filter-no-copy "the expander has no output copy and no fb port" -body {
    list [dict exists $tresd::expander::ports fb] \
         [lmap {name role pins} $tresd::expander::devices {expr {[string match XF* $name] ? $name : [continue]}}]
} -result {0 {}}

test filter-tuning-direct "itune meets GM1's own diode" -body {
    lindex [nets_of XT] 2
} -result itune

test filter-net-count "a top schematic with a short net list stops" -body {
    tresd::schematic::top_text top {vdd inout} {X1 srd_capacitor {vcap}} \
        [dict create srd_capacitor $tresd::capacitor::ports]
} -returnCodes error -result "instance X1 has 1 nets for the 7 ports of srd_capacitor"

cleanupTests
