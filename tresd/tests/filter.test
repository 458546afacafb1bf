# ==============================================================================
# filter.test    Top cell, reference mirrors and MIM array of tresd
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------
# MIM array
# ------------------------------------------------------------------------------

test capacitor-default "10 pF takes six units of 28.68 um" -body {
    set array [tresd::capacitor::size 10e-12]
    list [dict get $array units] [dict get $array side] [expr {abs([dict get $array value] / 10e-12 - 1.0) < 5e-4}]
} -result {6 28.68 1}

# 2.0 fF/um2 by 28.68^2 um2 plus 0.19 fF/um by 4 x 28.68 um
test capacitor-unit-hand "a unit's value is the plate and its four edges" -body {
    format %.4f [expr {1e15 * [tresd::capacitor::unit 28.68]}]
} -result 1666.8816

set full [expr {6 * [tresd::capacitor::unit 30.0]}]
# Just past six full units the need is seven, which has no near-square
# array, so the array takes eight.
foreach {name capacitance units} [list at $full 6 past [expr {$full * 1.0001}] 8] {
    test capacitor-units-$name "[format %.4g $capacitance] F takes $units units" -body {
        dict get [tresd::capacitor::size $capacitance] units
    } -result $units
}

# 5 and 7 units have no near-square array, and 10 units would stand 5 by 2
foreach {needed units} {5 6 7 8 10 12 9 9} {
    test capacitor-grid-$needed "a need of $needed full units takes $units" -body {
        set capacitance [expr {($needed - 0.5) * [tresd::capacitor::unit 30.0]}]
        dict get [tresd::capacitor::size $capacitance] units
    } -result $units
}

test capacitor-grid-rule "the array's rows and columns, and a strip refused" -body {
    list [tresd::capacitor::grid 6] [tresd::capacitor::grid 9] [tresd::capacitor::grid 3] [tresd::capacitor::grid 10]
} -result {{3 2} {3 3} {3 1} {}}

foreach {name value} {zero 0 negative -1e-12 garbled 10pf empty {}} {
    test capacitor-input-$name "a capacitance of '$value' stops" -body {
        tresd::capacitor::size $value
    } -returnCodes error -match glob -result "capacitance '$value' is not a positive number"
}

test capacitor-small "a unit under the kit's 2 um stops" -body {
    tresd::capacitor::size 5e-15
} -returnCodes error -match glob -result "a unit of * um is under the kit's 2.00 um"

# 0.1111 fF/um2 by six units of 28.68^2 um2 is 548.31 fF, and the routes
# outside the array add 80 fF
test capacitor-wiring-hand "the default array's wiring is 548.31 fF, 628.31 fF with the routes" -body {
    set array [tresd::capacitor::size 10e-12]
    list [format %.2f [expr {1e15 * [dict get $array wiring]}]] \
        [format %.2f [expr {1e15 * [tresd::layout_capacitance $array]}]]
} -result {548.31 628.31}

test capacitor-wiring-units "nine units of one side carry one and a half times the wiring of six" -body {
    format %.4f [expr {[tresd::capacitor::wiring 9 25.0] / [tresd::capacitor::wiring 6 25.0]}]
} -result 1.5000

test capacitor-devices "one kit capacitor a unit, top plate on vcap" -body {
    tresd::capacitor::devices 2
} -result {XC1 mim_unit {vcap vss} XC2 mim_unit {vcap vss}}

test capacitor-prediction "the prediction counts the array's value, not the input" -body {
    set design [tresd_size [scratch] --cap 10p]
    set table  [tresd::kit::load kit/fit.tsv]
    set mim    [dict get $design capacitor value]
    set expected [tresd::cutoff $table [dict get $design sizes] [dict get $design gm1_sizes] tt 1e-6 1e-6 $mim nominal [dict get $design node]]
    expr {abs([dict get $design corners tt cutoff] / $expected - 1.0) < 1e-9}
} -result 1

# ------------------------------------------------------------------------------
# Reference mirrors
# ------------------------------------------------------------------------------

test bias-sizes "the reference roles copy the expander's mirror roles" -body {
    set design [tresd_size [scratch]]
    list [expr {[dict get $design bias reference_p] eq [dict get $design sizes mirror_p]}] \
         [expr {[dict get $design bias reference_n] eq [dict get $design sizes mirror_n]}]
} -result {1 1}

test bias-missing-role "a cell without the base role stops" -body {
    tresd::bias::size [dict create srd_expander [dict create mirror_p {device pfet w 16.0 l 4.0 nf 1}]]
} -returnCodes error -result "no size of role mirror_n in srd_expander"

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
    set design [tresd_size [scratch]]
    set table  [tresd::kit::load kit/fit.tsv]
    set least 10.0
    foreach entry [tresd::bias::margins $table [dict get $design bias] [dict get $design sizes] slow_cold 1e-6 3.0] {
        set least [expr {min($least, [lindex $entry end])}]
    }
    expr {$least > 0.5}
} -result 1

# ------------------------------------------------------------------------------
# Decoupling of the shared chain
# ------------------------------------------------------------------------------

test bias-decoupling-nodes "XDN holds bn to vss and XDP holds bp to vdd, drain, source and body on the rail" -body {
    set found {}
    foreach {name role pins} $tresd::bias::devices {
        if {$name in {XDN XDP}} {
            lappend found $name [list {*}$pins]
        }
    }
    set found
} -result {XDN {vss bn vss vss} XDP {vdd bp vdd vdd}}

test bias-decoupling-hold "the gate holds 18 times the level-shift gate, rounded up to whole fingers" -body {
    set size [tresd::bias::decoupling 300e-15]
    set needed [expr {18.0 * 300e-15}]
    set drawn [tresd::bias::capacitance $size]
    set finger [expr {$tresd::bias::gate_capacitance * 16.0 * 20.0}]
    list [dict get $size l] [expr {$drawn >= $needed}] [expr {$drawn - $needed < $finger}]
} -result {20.0 1 1}

test bias-decoupling-scales "twice the level-shift gate takes about twice the decoupling" -body {
    set low  [dict get [tresd::bias::decoupling 300e-15] nf]
    set high [dict get [tresd::bias::decoupling 600e-15] nf]
    expr {$high >= 2 * $low - 1 && $high <= 2 * $low}
} -result 1

test bias-decoupling-per-node "XDN follows XM3 on bn and XDP follows XM4 on bp, in either order" -body {
    set small {device nfet w 2.5 l 16.0 nf 1}
    set large {device pfet w 6.42 l 16.0 nf 1}
    set mirrors [dict create mirror_p {device pfet w 16.0 l 4.0 nf 1} mirror_n {device nfet w 6.25 l 4.0 nf 1}]
    lmap {n p} [list $small $large $large $small] {
        set cells [dict create srd_expander $mirrors \
                       srd_transresistor [dict create replica_shift_n $n replica_shift_p $p]]
        set bias [tresd::bias::size $cells]
        list [dict get $bias decouple_n nf] [dict get $bias decouple_p nf]
    }
} -result {{3 6} {6 3}}

test bias-decoupling-missing "a GM2 without its level shift stops" -body {
    set mirrors [dict create mirror_p {device pfet w 16.0 l 4.0 nf 1} mirror_n {device nfet w 6.25 l 4.0 nf 1}]
    tresd::bias::size [dict create srd_expander $mirrors srd_transresistor [dict create replica_shift_n {device nfet w 2.5 l 16.0 nf 1}]]
} -returnCodes error -result "no size of role replica_shift_p in srd_transresistor"

test bias-decoupling-garbled "a gate capacitance that is no number stops" -body {
    tresd::bias::decoupling 300fF
} -returnCodes error -result "gate capacitance '300fF' is not a positive number"

test bias-decoupling-zero "a zero gate capacitance stops" -body {
    tresd::bias::decoupling 0
} -returnCodes error -result "gate capacitance '0' is not a positive number"

test bias-hold-nodes "XHN holds n5 to vss and XHP holds p6 to vdd, drain, source and body on the rail" -body {
    set found {}
    foreach {name role pins} $tresd::bias::devices {
        if {$name in {XHN XHP}} {
            lappend found $name [list {*}$pins]
        }
    }
    set found
} -result {XHN {vss n5 vss vss} XHP {vdd p6 vdd vdd}}

test bias-hold-pole "each hold puts its diode node's pole at five times the cutoff or lower, within one finger" -body {
    set table  [tresd::kit::load kit/fit.tsv]
    set design [tresd_size [scratch]]
    set holds  [tresd::bias::hold $table [dict get $design sizes] 1e-6 200e3]
    lmap {role diode} {hold_n pair_n hold_p pair_p} {
        set conductance [dict get [tresd::expander::point $table [dict get $design sizes] $diode tt 1e-6] gm]
        set needed [expr {$conductance / (2 * acos(-1) * 5.0 * 200e3)}]
        set drawn  [tresd::bias::capacitance [dict get $holds $role] $role]
        set finger [expr {[dict get $tresd::bias::hold_capacitance $role] * 16.0 * 20.0}]
        expr {$drawn >= $needed && $drawn - $needed < $finger}
    }
} -result {1 1}

test bias-hold-cutoff "half the cutoff takes about twice the hold" -body {
    set table  [tresd::kit::load kit/fit.tsv]
    set sizes  [dict get [tresd_size [scratch]] sizes]
    set high [dict get [tresd::bias::hold $table $sizes 1e-6 200e3] hold_n nf]
    set low  [dict get [tresd::bias::hold $table $sizes 1e-6 100e3] hold_n nf]
    expr {$low >= 2 * $high - 1 && $low <= 2 * $high}
} -result 1

test bias-hold-garbled "a cutoff that is no number stops" -body {
    tresd::bias::hold {} {} 1e-6 200kHz
} -returnCodes error -result "cutoff '200kHz' is not a positive number"

test bias-hold-default "the default design holds n5 with 2.65 pF and p6 with 2.43 pF" -body {
    set design [tresd_size [scratch]]
    lmap role {hold_n hold_p} {
        format %.2f [expr {1e12 * [tresd::bias::capacitance [dict get $design bias $role] $role]}]
    }
} -result {2.65 2.43}

test bias-decoupling-default "the default design holds bn with 2.74 pF and bp with 5.47 pF" -body {
    set design [tresd_size [scratch]]
    lmap role {decouple_n decouple_p} {
        set size [dict get $design bias $role]
        format "%s/%s nf %d %.2f" [dict get $size w] [dict get $size l] [dict get $size nf] \
            [expr {1e12 * [tresd::bias::capacitance $size]}]
    }
} -result {{48.0/20.0 nf 3 2.74} {96.0/20.0 nf 6 5.47}}

test bias-decoupling-supply "the decoupling gates draw no supply branch" -body {
    format %.3f [expr {[tresd::bias::supply_current 1e-6] / 1e-6}]
} -result 2.000

test bias-decoupling-inverted "the decoupling gates stay inverted at slow_cold and 3.0 V, and their margin is listed" -body {
    set design [tresd_size [scratch]]
    set table  [tresd::kit::load kit/fit.tsv]
    set found {}
    foreach entry [tresd::bias::margins $table [dict get $design bias] [dict get $design sizes] slow_cold 1e-6 3.0] {
        if {[lindex $entry 0] in {XDN XDP}} {
            lappend found [lindex $entry 0] [expr {[lindex $entry end] > 0}]
        }
    }
    set found
} -result {XDN 1 XDP 1}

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

test filter-shared-chain "GM2 takes n5, bn, bp, nd and pf from the expander, and srd_bias holds n5, bn, bp and p6" -body {
    list [lrange [nets_of XE] end-4 end] [lindex [nets_of XE] 6] [lrange [nets_of XR] end-4 end] [lrange [nets_of XB] end-3 end]
} -result {{bn bp p6 nd pf} n5 {n5 bn bp nd pf} {bn bp n5 p6}}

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
} -returnCodes error -result "instance X1 has 1 nets for the 2 ports of srd_capacitor"

cleanupTests
