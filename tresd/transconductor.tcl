# ==============================================================================
# transconductor.tcl    Sizing of the transconductor GM1 srd_transconductor
# ==============================================================================

package require Tcl 8.6
package require tresd::kit
package require tresd::expander

namespace eval tresd::transconductor {
    namespace export size

    # input_p is sized for the cutoff. Every other role takes the width
    # that puts the top of the tuning range at its density. The output
    # pfet runs at a low density, because the capacitor node climbs to
    # within 0.5 V of vdd at slow_cold (review R17), and short, because
    # its gates set the slowest pole of the mirror path (finding P6). The
    # pair at 8 um, the loads at 20 um and the output pfet at 6 um bring
    # GM1's offset sigma from 2.13 to 1.33 mV on 30 samples of the schematic
    # at tt, for 3.5 times the delay (review R20). The tail runs at
    # twice the output pfet's old density, which leaves it 280 mV of margin
    # at tt.
    variable plan {
        input_p   {device pfet  length 8.0  density -}
        tail_p    {device pfet  length 4.0  density 2.5e-7}
        output_p  {device pfet  length 6.0  density 8.3333e-8}
        load_n    {device nfet  length 20.0 density 6.6667e-7}
    }

    # Gate capacitance per um2 of gate at 1 uA, from the models' cgg of the
    # 8/8 nfet and the 80/4 pfet at tt. The pfet runs near weak inversion.
    variable gate_capacitance {nfet 2.1e-15  pfet 1.3e-15}

    # Drain junction per um of width, on the inner nodes and on the
    # capacitor node
    variable drain_capacitance  0.5e-15

    # Scale the delay to the extracted cell. The default design's GM1
    # measured 194.9 ns at tt after extraction against 175.2 ns of this
    # model, a third of it from the inner nodes' wiring.
    variable delay_extracted  1.112

    # Inner nodes of the mirror paths: the role whose gm drives the node,
    # and the gates and drains on it as role and count
    variable nodes {
        da  {role load_n    gates {load_n 2}    drains {input_p 2  load_n 1}}
        db  {role load_n    gates {load_n 2}    drains {input_p 2  load_n 1}}
        dc  {role output_p  gates {output_p 2}  drains {load_n 1  output_p 1}}
    }

    # Devices in schematic order, as drain gate source body. Each side of
    # the pair is two halves, drawn A B B A about the centre of one well
    # tied to cs (review R3, R16). inn takes the expander's vin and inp the
    # same node of GM2's copy, so out sources current into the capacitor
    # while inp sits above inn.
    variable devices {
        XTB   tail_p    {itune  itune  vdd  vdd}
        XT1   tail_p    {cs     itune  vdd  vdd}
        XT2   tail_p    {cs     itune  vdd  vdd}
        XIA1  input_p   {da     inn    cs   cs}
        XIB1  input_p   {db     inp    cs   cs}
        XIB2  input_p   {db     inp    cs   cs}
        XIA2  input_p   {da     inn    cs   cs}
        XNA   load_n    {da     da     vss  vss}
        XNC   load_n    {dc     da     vss  vss}
        XNB   load_n    {db     db     vss  vss}
        XNO   load_n    {out    db     vss  vss}
        XPC   output_p  {dc     dc     vdd  vdd}
        XPO   output_p  {out    dc     vdd  vdd}
    }

    variable ports {
        vdd    inout
        vss    inout
        itune  in
        inp    in
        inn    in
        out    out
    }

    # Two halves of the pair share each side's current.
    variable halves  2

    # Search bounds of the pair's half width in um
    variable search_low   0.42
    variable search_high  2000.0
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# Roles other than the pair, at the density of their plan entry with the
# top of the tuning range
proc tresd::transconductor::fixed {tune_max} {
    variable plan
    set sizes [dict create]
    dict for {role entry} $plan {
        set density [dict get $entry density]
        if {$density eq "-"} {
            continue
        }
        set width [tresd::expander::snap [expr {$tune_max / $density}]]
        dict set sizes $role [dict create device [dict get $entry device] w $width l [dict get $entry length]]
    }
    return $sizes
}

# Sizes of every role for a pair transconductance of gm (S) with tuning
# current tune (A) in each side at tt
proc tresd::transconductor::size {table gm tune tune_max} {
    variable plan
    set sizes [fixed $tune_max]
    dict set sizes input_p [dict create device pfet w [pair_width $table $gm $tune] l [dict get $plan input_p length]]
    tresd::expander::check_limits $sizes
    return [tresd::expander::fingers $sizes]
}

# gm of the pair at corner, each side carrying current
proc tresd::transconductor::gm {table sizes corner current} {
    variable halves
    set size [dict get $sizes input_p]
    set half [tresd::kit::point $table input_p $corner [expr {$current / $halves}] [dict get $size w] [dict get $size l]]
    return [expr {$halves * [dict get $half gm]}]
}

# Half width that gives gm at tt, found by bisection in log(W), since gm
# rises with W at every density of the fit
proc tresd::transconductor::pair_width {table gm current} {
    variable plan
    variable halves
    variable search_low
    variable search_high
    set length [dict get $plan input_p length]
    set rows   [dict get $table grid input_p tt]
    set low    [expr {max($search_low, $current / $halves / [lindex $rows end 0])}]
    set high   [expr {min($search_high, $current / $halves / [lindex $rows 0 0])}]
    set reach  [expr {$halves * [dict get [tresd::kit::point $table input_p tt [expr {$current / $halves}] $high $length] gm]}]
    if {$reach < $gm} {
        return -code error [format "GM1 needs %.2f uS at %s, more than a pair of %.0f um halves gives (%.2f uS)" \
                                [expr {1e6 * $gm}] [tresd::units::format $current A] $high [expr {1e6 * $reach}]]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set at [expr {$halves * [dict get [tresd::kit::point $table input_p tt [expr {$current / $halves}] $middle $length] gm]}]
        if {$at < $gm} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [tresd::expander::snap $high]
}

# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

proc tresd::transconductor::point {table sizes role corner current} {
    set size [dict get $sizes $role]
    set at   [tresd::kit::point $table $role $corner $current [dict get $size w] [dict get $size l]]
    dict set at saturation [expr {2.0 * $current / [dict get $at gm]}]
    return $at
}

# Common source of the pair with its inputs at vin. With the well at vdd the
# threshold rises by gmb / gm for each volt of V_SB, which is solved here
# to first order rather than fitted at every body bias.
proc tresd::transconductor::source {table sizes corner current vin vdd well} {
    variable halves
    set half [point $table $sizes input_p $corner [expr {$current / $halves}]]
    set vsg  [dict get $half vgs]
    if {$well eq "source"} {
        return [expr {$vin + $vsg}]
    }
    set body [expr {[dict get $half gmb] / [dict get $half gm]}]
    return [expr {($vin + $vsg + $body * $vdd) / (1.0 + $body)}]
}

# Node voltages at tuning current tune per side and the supply vdd, at the
# top of the inputs' and output's spans and at their bottom
proc tresd::transconductor::voltages {table sizes corner tune vdd span well} {
    lassign $span vin_low vin_high vcap_low vcap_high
    set da [dict get [point $table $sizes load_n $corner $tune] vgs]
    set dc [expr {$vdd - [dict get [point $table $sizes output_p $corner $tune] vgs]}]
    dict create \
        top     [dict create vdd $vdd cs [source $table $sizes $corner $tune $vin_high $vdd $well] da $da dc $dc out $vcap_high] \
        bottom  [dict create vdd $vdd cs [source $table $sizes $corner $tune $vin_low  $vdd $well] da $da dc $dc out $vcap_low]
}

# Saturation margins of the devices that are not diodes. The tail and the
# output pfet are judged at the top of the spans, the pair and the output
# nfet at the bottom.
proc tresd::transconductor::drops {table sizes corner tune voltages} {
    variable halves
    foreach {key where} {top top bottom bottom} {
        foreach net {vdd cs da dc out} {
            if {![dict exists $voltages $where $net]} {
                return -code error "no voltage of net $net at the $where"
            }
        }
    }
    set tail   [dict get [point $table $sizes tail_p   $corner $tune] saturation]
    set input  [dict get [point $table $sizes input_p  $corner [expr {$tune / $halves}]] saturation]
    set load   [dict get [point $table $sizes load_n   $corner $tune] saturation]
    set output [dict get [point $table $sizes output_p $corner $tune] saturation]
    dict with voltages top {}
    set margins [list \
        [list XT1 tail_p   [expr {$vdd - $cs - $tail}]] \
        [list XPO output_p [expr {$vdd - $out - $output}]]]
    dict with voltages bottom {}
    lappend margins \
        [list XIA1 input_p [expr {$cs - $da - $input}]] \
        [list XNC load_n   [expr {$dc - $load}]] \
        [list XNO load_n   [expr {$out - $load}]]
    return $margins
}

proc tresd::transconductor::margins {table sizes corner tune vdd span well} {
    drops $table $sizes $corner $tune [voltages $table $sizes $corner $tune $vdd $span $well]
}

# Delay of the output current behind the input voltage. The A side passes
# da and dc and the B side db alone, so a differential input sees half the
# sum of the three time constants.
proc tresd::transconductor::delay {table sizes corner tune} {
    variable gate_capacitance
    variable drain_capacitance
    variable plan
    variable nodes
    variable delay_extracted
    set delay 0.0
    dict for {node entry} $nodes {
        set capacitance 0.0
        dict for {role count} [dict get $entry gates] {
            set size [dict get $sizes $role]
            set capacitance [expr {$capacitance + $count * [dict get $size w] * [dict get $size l] \
                                       * [dict get $gate_capacitance [dict get $plan $role device]]}]
        }
        dict for {role count} [dict get $entry drains] {
            set capacitance [expr {$capacitance + $count * [dict get $sizes $role w] * $drain_capacitance}]
        }
        set gm [dict get [point $table $sizes [dict get $entry role] $corner $tune] gm]
        set delay [expr {$delay + $capacitance / $gm / 2.0}]
    }
    expr {$delay_extracted * $delay}
}

# One branch of the tuning current for each device on vdd
proc tresd::transconductor::supply_current {tune} {
    variable devices
    set branches 0
    foreach {name role pins} $devices {
        if {[lindex $pins 2] eq "vdd"} {
            incr branches
        }
    }
    return [expr {$branches * $tune}]
}

package provide tresd::transconductor 0.1
