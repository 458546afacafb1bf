# ==============================================================================
# transconductor.tcl    Sizing of the transconductor GM1 srd_transconductor
# ==============================================================================

package require Tcl 8.6
package require tresd::units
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
    # at tt. The tail copies, the loads and the output pfets carry m I_B.
    # Above m = 1 they widen with it to hold their densities. Below it they
    # keep their m = 1 widths, since their share of GM1's offset grows as
    # 1 / sqrt(W L).
    #
    # The kit's 5 V pfet gives about 7 % more current for each volt of
    # V_SD, at 6 um as at 20 um, and at slow_cold the capacitor node leaves
    # XPO 0.72 V against the 1.18 V of its diode XPC. XPO then ran 3.1 %
    # short, which put 2.0 mV of offset on GM1 in the loop, +0.198 dB on the
    # DC gain and most of the second harmonic at slow_cold. XPM sets XPC's
    # drain a gate-source voltage over the follower's output inn, so that
    # XPC's drain follows the capacitor node where the supply is short. It
    # runs at the tail's density in the vdd well, whose body effect lifts
    # its V_SG to about 0.13 V over the follower's V_GS at slow_cold while
    # it stays near weak inversion, so that it leaves XPC saturated at the
    # top of the tuning range. The schematic's DC gain at slow_cold fell to
    # +0.029 dB. Where the supply is ample XPM falls into triode, and XPC
    # runs as the diode it was.
    variable plan {
        input_p      {device pfet  length 8.0  density -}
        tail_p       {device pfet  length 4.0  density 2.5e-7}
        tail_copy_p  {device pfet  length 4.0  density copy}
        output_p     {device pfet  length 6.0  density 8.3333e-8}
        load_n       {device nfet  length 20.0 density 6.6667e-7}
        match_p      {device pfet  length 4.0  density 2.5e-7}
    }

    # Fitted lengths of the pair and their roles in the kit table. The
    # tail copies take the diode's fit, since they run at its density.
    variable pair_fits  {4.0 input_short_p  8.0 input_p  12.0 input_medium_p  16.0 input_long_p}
    variable copy_fit   tail_p

    # Gate capacitance per um2 of gate at 1 uA, from the models' cgg of the
    # 8/8 nfet and the 80/4 pfet at tt. The pfet runs near weak inversion.
    variable gate_capacitance {nfet 2.1e-15  pfet 1.3e-15}

    # Gate load of the pair on the follower that drives one input, per um2
    # of gate of each half. An AC run of the default schematic at tt, 1 uA
    # and 0.9 V on both inputs read 251 fF into inn with inp held, for two
    # 19.63/8 halves. It counts the gates' overlap on da as well.
    variable pair_capacitance  0.8e-15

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
        dc  {role output_p  gates {output_p 2}  drains {load_n 1  match_p 1}}
        x   {role match_p   gates {}            drains {output_p 1  match_p 1}}
    }

    # Devices in schematic order, as drain gate source body. Each side of
    # the pair is two halves, drawn A B B A about the centre of one well
    # tied to cs (review R3, R16). inn takes the expander's vin and inp the
    # same node of GM2's copy, so out sources current into the capacitor
    # while inp sits above inn.
    variable devices {
        XTB   tail_p       {itune  itune  vdd  vdd}
        XT1   tail_copy_p  {cs     itune  vdd  vdd}
        XT2   tail_copy_p  {cs     itune  vdd  vdd}
        XIA1  input_p      {da     inn    cs   cs}
        XIB1  input_p      {db     inp    cs   cs}
        XIB2  input_p      {db     inp    cs   cs}
        XIA2  input_p      {da     inn    cs   cs}
        XNA   load_n       {da     da     vss  vss}
        XNC   load_n       {dc     da     vss  vss}
        XNB   load_n       {db     db     vss  vss}
        XNO   load_n       {out    db     vss  vss}
        XPM   match_p      {dc     inn    x    vdd}
        XPC   output_p     {x      dc     vdd  vdd}
        XPO   output_p     {out    dc     vdd  vdd}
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
# top of the tuning range and tail ratio
proc tresd::transconductor::fixed {tune_max ratio} {
    variable plan
    if {![string is double -strict $ratio] || !($ratio > 0) || $ratio > 1e3} {
        return -code error "tail ratio '$ratio' is not a positive number"
    }
    set sizes [dict create]
    dict for {role entry} $plan {
        set density [dict get $entry density]
        if {$density in {- copy}} {
            continue
        }
        set current [expr {$role eq "tail_p" ? $tune_max : max(1.0, $ratio) * $tune_max}]
        set width [tresd::expander::snap [expr {$current / $density}]]
        dict set sizes $role [dict create device [dict get $entry device] w $width l [dict get $entry length]]
    }
    set tail [dict get $sizes tail_p]
    dict set sizes tail_copy_p [dict replace $tail w [tresd::expander::snap [expr {$ratio * [dict get $tail w]}]]]
    return $sizes
}

# Tail ratio m as drawn, the copy's width over the itune diode's
proc tresd::transconductor::ratio {sizes} {
    foreach role {tail_p tail_copy_p} {
        if {![dict exists $sizes $role w]} {
            return -code error "GM1 sizes hold no role $role"
        }
    }
    expr {double([dict get $sizes tail_copy_p w]) / [dict get $sizes tail_p w]}
}

# Current of each side of the pair, of its loads and of its output
# branches at tuning current tune
proc tresd::transconductor::side {sizes tune} {
    expr {[ratio $sizes] * $tune}
}

# Role of the kit table that a role of GM1 at length is fitted as
proc tresd::transconductor::fit_role {role length} {
    variable pair_fits
    variable copy_fit
    if {$role eq "tail_copy_p"} {
        return $copy_fit
    }
    if {$role ne "input_p"} {
        return $role
    }
    foreach {fitted name} $pair_fits {
        if {abs($length - $fitted) <= 0.01 * $fitted} {
            return $name
        }
    }
    return -code error "GM1's pair at L = $length um has no fitted length ([join [dict keys $pair_fits] {, }] um)"
}

# Fitted lengths of the pair in the table, rising. The plan's own length
# must be among them.
proc tresd::transconductor::lengths {table} {
    variable pair_fits
    set found {}
    foreach {length name} $pair_fits {
        if {[dict exists $table roles $name]} {
            lappend found $length
        }
    }
    set own [own_length]
    if {$own ni $found} {
        return -code error "the kit table has no fit of GM1's pair at its own length of $own um ([dict get $pair_fits $own])"
    }
    lsort -real -increasing $found
}

proc tresd::transconductor::own_length {} {
    variable plan
    dict get $plan input_p length
}

# Sizes of every role for a pair transconductance of gm (S) with tuning
# current tune (A), tail ratio m and the pair at length (um), at tt
proc tresd::transconductor::size {table gm tune tune_range ratio length} {
    set sizes [fixed [lindex $tune_range 1] $ratio]
    set ratio [ratio $sizes]
    dict set sizes input_p [dict create device pfet w [pair_width $table $gm $tune $tune_range $ratio $length] l $length]
    tresd::expander::check_limits $sizes
    return [tresd::expander::fingers $sizes]
}

# gm of the pair at corner with tuning current tune
proc tresd::transconductor::gm {table sizes corner tune} {
    variable halves
    set size [dict get $sizes input_p]
    set half [tresd::kit::point $table [fit_role input_p [dict get $size l]] $corner \
                  [expr {[side $sizes $tune] / $halves}] [dict get $size w] [dict get $size l]]
    return [expr {$halves * [dict get $half gm]}]
}

# Half width that gives gm at tt, found by bisection in log(W), since gm
# rises with W at every density of the fit. The width stays where the
# halves keep inside the fit over the whole tuning range.
proc tresd::transconductor::pair_width {table gm tune tune_range ratio length} {
    variable halves
    variable search_low
    variable search_high
    lassign $tune_range tune_min tune_max
    set role   [fit_role input_p $length]
    set rows   [dict get $table grid $role tt]
    set each   [expr {$ratio * $tune / $halves}]
    set low    [expr {max($search_low, $ratio * $tune_max / $halves / [lindex $rows end 0])}]
    set high   [expr {min($search_high, $ratio * $tune_min / $halves / [lindex $rows 0 0])}]
    if {$low >= $high} {
        return -code error [format "fit range bound: a tuning range of %s to %s spans more density than the fit of %s holds" \
                                [tresd::units::format $tune_min A] [tresd::units::format $tune_max A] $role]
    }
    set reach [expr {$halves * [dict get [tresd::kit::point $table $role tt $each $high $length] gm]}]
    if {$reach < $gm} {
        set weakest [expr {$each / [lindex $rows 0 0]}]
        set limit   [expr {$halves * [dict get [tresd::kit::point $table $role tt $each $weakest $length] gm]}]
        return -code error [format "weak inversion bound: GM1 needs %.2f uS at tt with m I_B of %s a side, and the pair reaches %.2f uS where its halves meet the fit's lowest density at %s, against m I_B / (n U_T) of %.2f uS with n = %.2f from the fit" \
                                [expr {1e6 * $gm}] [tresd::units::format [expr {$ratio * $tune}] A] [expr {1e6 * $reach}] \
                                [tresd::units::format $tune_min A] [expr {1e6 * $limit}] \
                                [expr {2.0 * $each / ($limit * [thermal_voltage 27.0])}]]
    }
    set least [expr {$halves * [dict get [tresd::kit::point $table $role tt $each $low $length] gm]}]
    if {$least > $gm && $low == $search_low} {
        return -code error [format "device limits bound: GM1 needs only %.2f uS at tt, less than a pair of %.2f um halves gives (%.2f uS)" \
                                [expr {1e6 * $gm}] $low [expr {1e6 * $least}]]
    }
    if {$least > $gm} {
        return -code error [format "pair saturation bound: GM1 needs only %.2f uS at tt, which puts the pair's %.2f um halves past the fit's densest point at %s, where no saturation margin is left" \
                                [expr {1e6 * $gm}] $low [tresd::units::format $tune_max A]]
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set at [expr {$halves * [dict get [tresd::kit::point $table $role tt $each $middle $length] gm]}]
        if {$at < $gm} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [tresd::expander::snap $high]
}

# k T / q in V at temp in C
proc tresd::transconductor::thermal_voltage {temp} {
    expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}
}

# Delay in s that the pair's gates add behind the follower that drives
# one input, whose source conductance is gm + gmb. XPM's gate on inn is
# left out. It put 202 fF on inn beside the pair's 244 fF in an AC run of
# the default schematic at tt, which this model would count as 1.7 % more
# cutoff, where the schematic's loop read 0.5 % more with XPM than without.
proc tresd::transconductor::lag {sizes conductance} {
    variable pair_capacitance
    variable halves
    set size [dict get $sizes input_p]
    expr {$halves * [dict get $size w] * [dict get $size l] * $pair_capacitance / $conductance}
}

# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

proc tresd::transconductor::point {table sizes role corner current} {
    set size [dict get $sizes $role]
    set at   [tresd::kit::point $table [fit_role $role [dict get $size l]] $corner $current [dict get $size w] [dict get $size l]]
    dict set at saturation [expr {2.0 * $current / [dict get $at gm]}]
    return $at
}

# Common source of the pair with its inputs at vin. With the well at vdd the
# threshold rises by gmb / gm for each volt of V_SB, which is solved here
# to first order rather than fitted at every body bias.
proc tresd::transconductor::source {table sizes corner tune vin vdd well} {
    variable halves
    set half [point $table $sizes input_p $corner [expr {[side $sizes $tune] / $halves}]]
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
    set current [side $sizes $tune]
    set da [dict get [point $table $sizes load_n $corner $current] vgs]
    set dc [expr {$vdd - [dict get [point $table $sizes output_p $corner $current] vgs]}]
    set match [dict get [point $table $sizes match_p $corner $current] vgs]
    dict create \
        top     [dict create vdd $vdd cs [source $table $sizes $corner $tune $vin_high $vdd $well] da $da dc $dc out $vcap_high \
                     x [expr {max($dc, $vin_high + $match)}]] \
        bottom  [dict create vdd $vdd cs [source $table $sizes $corner $tune $vin_low  $vdd $well] da $da dc $dc out $vcap_low \
                     x [expr {max($dc, $vin_low + $match)}]]
}

# Saturation margins of the devices that are not diodes. The tail, the
# output pfet and XPC under XPM are judged at the top of the spans, the
# pair and the output nfet at the bottom. XPM itself may fall into triode,
# where it leaves XPC's drain near its gate.
proc tresd::transconductor::drops {table sizes corner tune voltages} {
    variable halves
    foreach {key where} {top top bottom bottom} {
        foreach net {vdd cs da dc out x} {
            if {![dict exists $voltages $where $net]} {
                return -code error "no voltage of net $net at the $where"
            }
        }
    }
    set current [side $sizes $tune]
    set tail   [dict get [point $table $sizes tail_copy_p $corner $current] saturation]
    set input  [dict get [point $table $sizes input_p     $corner [expr {$current / $halves}]] saturation]
    set load   [dict get [point $table $sizes load_n      $corner $current] saturation]
    set output [dict get [point $table $sizes output_p    $corner $current] saturation]
    dict with voltages top {}
    set margins [list \
        [list XT1 tail_copy_p  [expr {$vdd - $cs - $tail}]] \
        [list XPO output_p     [expr {$vdd - $out - $output}]] \
        [list XPC output_p     [expr {$vdd - $x - $output}]]]
    dict with voltages bottom {}
    lappend margins \
        [list XIA1 input_p     [expr {$cs - $da - $input}]] \
        [list XNC load_n       [expr {$dc - $load}]] \
        [list XNO load_n       [expr {$out - $load}]]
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
        set gm [dict get [point $table $sizes [dict get $entry role] $corner [side $sizes $tune]] gm]
        set delay [expr {$delay + $capacitance / $gm / 2.0}]
    }
    expr {$delay_extracted * $delay}
}

# The itune diode carries I_B and every other device on vdd m I_B, so
# GM1 draws I_B + 4 m I_B (review R31)
proc tresd::transconductor::supply_current {sizes tune} {
    variable devices
    set total 0.0
    foreach {name role pins} $devices {
        if {[lindex $pins 2] eq "vdd"} {
            set total [expr {$total + ($role eq "tail_p" ? $tune : [side $sizes $tune])}]
        }
    }
    return $total
}

package provide tresd::transconductor 0.1
