# ==============================================================================
# expander.tcl    Sizing of the class-AB expander srd_expander
# ==============================================================================

package require Tcl 8.6
package require tresd::kit

namespace eval tresd::expander {
    namespace export size

    # pair_n sets the current density and pair_p matches its beta at tt.
    # Every other role takes ratio times the W/L of its base pair at a length
    # of its own, or a density of its own where it has no base. The feed of
    # the level shift runs long and in strong inversion, at a fifth of the
    # gm / I_D of a copy of XM6, since the level shift multiplies its error
    # by gm1 / gm3 (review R19). The level shift and its reference diodes share one tenth,
    # which keeps f(v) free of the cliff where M4 cuts off (review R10).
    # At 2.5e-7 A/um the stack XM6, XM8 and XNS needs 3.025 V at slow_cold,
    # so the pairs run at 1.6e-7 A/um, which needs 2.890 V.
    variable plan {
        pair_n    {device nfet  base -       ratio 1.0  length 4.0   density 1.6e-7}
        pair_p    {device pfet  base -       ratio 1.0  length 4.0   density -}
        shift_n   {device nfet  base pair_n  ratio 0.1  length 20.0  density -}
        shift_p   {device pfet  base pair_p  ratio 0.1  length 16.0  density -}
        stack_n   {device nfet  base pair_n  ratio 0.1  length 20.0  density -}
        stack_p   {device pfet  base pair_p  ratio 0.1  length 16.0  density -}
        mirror_n  {device nfet  base pair_n  ratio 1.0  length 4.0   density -}
        mirror_p  {device pfet  base pair_p  ratio 1.0  length 4.0   density -}
        feed_p    {device pfet  base -       ratio -    length 20.0  density 2.5e-7}
        feed_n    {device nfet  base -       ratio -    length 20.0  density 2.0e-7}
        follow_n  {device nfet  base pair_n  ratio 1.0  length 16.0  density -}
        sink_n    {device nfet  base pair_n  ratio 1.0  length 16.0  density -}
    }

    # Devices in schematic order, as drain gate source body. XMF follows the
    # capacitor node into vin, so that the capacitor sees a gate (review R15).
    # XMG follows it again into vg for GM1 alone. On vin the level shift's
    # gp node adds a lag of 6 degrees at the cutoff, which raised the
    # loop's bandwidth by 9 % on the schematic (finding P6). XPT1 and XPT2
    # feed the level shift from the long pfet diode XPD, and XNB1 and XNB2
    # draw it off through the long nfet diode XND. Both diodes take their
    # current from XM6 through XPN, since a chain that took pf from n5 raised
    # the cutoff by 3.8 % at tt on the schematic and one that takes both
    # from p6 left it 3.4 % lower.
    #
    # The reference chain XPB to XNS serves GM2 as well, through the ports
    # n5, bn, bp and p6, so that its errors move both cells' slopes
    # together and drop out of the DC gain (review R19). The output copy
    # XF1 and XF2 is not drawn, since nothing in the filter uses it (R21).
    variable devices {
        XPB   mirror_p  {ibias ibias vdd  vdd}
        XPS   mirror_p  {bn    ibias vdd  vdd}
        XM7   stack_n   {bn    bn    n5   vss}
        XM5   pair_n    {n5    n5    vss  vss}
        XM6   pair_p    {p6    p6    vdd  vdd}
        XM8   stack_p   {bp    bp    p6   p6}
        XNS   mirror_n  {bp    n5    vss  vss}
        XPN   mirror_p  {nd    p6    vdd  vdd}
        XND   feed_n    {nd    nd    vss  vss}
        XNP   feed_n    {pf    nd    vss  vss}
        XPD   feed_p    {pf    pf    vdd  vdd}
        XMF   follow_n  {vdd   vcap  vin  vss}
        XNF   sink_n    {vin   n5    vss  vss}
        XMG   follow_n  {vdd   vcap  vg   vss}
        XNG   sink_n    {vg    n5    vss  vss}
        XPT1  feed_p    {gp    pf    vdd  vdd}
        XPT2  feed_p    {gp    pf    vdd  vdd}
        XM3   shift_n   {gp    bn    vin  vss}
        XM4   shift_p   {vin   bp    gp   gp}
        XNB1  feed_n    {vin   nd    vss  vss}
        XNB2  feed_n    {vin   nd    vss  vss}
        XM1   pair_n    {out   vin   vss  vss}
        XM2   pair_p    {out   gp    vdd  vdd}
    }

    # The chain that GM2 shares, and its nodes
    variable chain        {XPB XPS XM7 XM5 XM6 XM8 XNS XPN XND XNP XPD}
    variable chain_nodes  {n5 bn bp p6 nd pf}

    # The feed XPT1 and XPT2 and its diode XPD are each drawn as a stack of
    # series devices, each as many times the role's width at its length,
    # so that the gate area grows as the square of the count at one W/L,
    # since the kit's models end at L = 20 um. In strong inversion a wider
    # feed at one length keeps its current error, and the feed holds the
    # largest share of the DC gain's spread. tresd takes the least count
    # that keeps the DC-gain budget, and the diode grows with its copies.
    # The feed carries a steady current. A stacked level shift XM3, which
    # cuts off on the signal's peaks, stored charge in its middle node and
    # lifted the THD from 0.46 % to 88 % at 8 I_SB on the schematic. The
    # later devices of a stack take the letters B, C.
    variable series_roles  {feed_p}
    variable series_max    3
    variable series_names  {B C}

    variable ports {
        vdd    inout
        vss    inout
        ibias  in
        vcap   in
        vin    out
        vg     out
        n5     out
        gp     out
        out    out
        bn     out
        bp     out
        p6     out
        nd     out
        pf     out
    }

    # The layout generator draws no gate under 0.7 um, where its gate
    # contacts no longer fit, although the kit allows 0.5 um.
    variable width_min     0.42
    variable length_min    0.7
    variable steps_per_um  100
    variable finger_max    20.0

    # The level-shift fault of the specification halves XM3 and XM4, which
    # must then still be legal devices (review R12).
    variable shift_roles      {shift_n shift_p}
    variable shift_width_min  0.84
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

proc tresd::expander::size {table standby {series 1}} {
    variable plan
    variable series_max
    if {![string is integer -strict $series] || $series < 1 || $series > $series_max} {
        return -code error "series count '$series' is not an integer from 1 to $series_max"
    }
    set sizes [dict create]

    set length  [dict get $plan pair_n length]
    set width_n [snap [expr {$standby / [dict get $plan pair_n density]}]]
    dict set sizes pair_n [dict create device nfet w $width_n l $length]

    set beta_n [dict get [tresd::kit::point $table pair_n tt $standby $width_n $length] beta]
    set width_p [match_beta $table $beta_n $standby $width_n]
    dict set sizes pair_p [dict create device pfet w $width_p l $length]

    dict for {role entry} $plan {
        set base [dict get $entry base]
        set length [dict get $entry length]
        if {$base eq "-"} {
            if {$role ni {pair_n pair_p}} {
                set width [snap [expr {$standby / [dict get $entry density]}]]
                dict set sizes $role [dict create device [dict get $entry device] w $width l $length]
            }
            continue
        }
        set scale  [expr {[dict get $entry ratio] * $length / [dict get $sizes $base l]}]
        set width  [snap [expr {[dict get $sizes $base w] * $scale}]]
        dict set sizes $role [dict create device [dict get $entry device] w $width l $length]
    }

    check_limits $sizes
    return [stacked [fingers $sizes] $series]
}

# Split wide devices so that no finger passes finger_max. The layout
# generator takes nf from here.
proc tresd::expander::fingers {sizes} {
    variable finger_max
    dict for {role size} $sizes {
        dict set sizes $role nf [expr {int(ceil([dict get $size w] / $finger_max - 1e-9))}]
    }
    return $sizes
}

# Each series role drawn as series devices of series times its width. w
# and nf are those of one drawn device.
proc tresd::expander::stacked {sizes series} {
    variable series_roles
    variable finger_max
    foreach role $series_roles {
        set width [snap [expr {$series * [dict get $sizes $role w]}]]
        dict set sizes $role w $width
        dict set sizes $role nf [expr {int(ceil($width / $finger_max - 1e-9))}]
        dict set sizes $role series $series
    }
    return $sizes
}

# Width of the single device that a role's drawn devices stand for: a
# stack of s devices of width W over s lengths, so W / s at one length
proc tresd::expander::width {size} {
    set series [expr {[dict exists $size series] ? [dict get $size series] : 1}]
    expr {[dict get $size w] / double($series)}
}

# Drawn devices of a device list: each device of a series role becomes a
# stack from its drain to its source through nets named after it
proc tresd::expander::drawn {devices sizes} {
    variable series_names
    set found {}
    foreach {name role pins} $devices {
        set series [expr {[dict exists $sizes $role series] ? [dict get $sizes $role series] : 1}]
        if {$series == 1} {
            lappend found $name $role $pins
            continue
        }
        lassign $pins drain gate source body
        set top $drain
        for {set index 1} {$index <= $series} {incr index} {
            set label [expr {$index == 1 ? $name : "$name[lindex $series_names $index-2]"}]
            set bottom [expr {$index == $series ? $source : "[string tolower $name]_$index"}]
            lappend found $label $role [list $top $gate $bottom $body]
            set top $bottom
        }
    }
    return $found
}

proc tresd::expander::match_beta {table beta current width} {
    variable plan
    set length [dict get $plan pair_p length]
    for {set step 0} {$step < 20} {incr step} {
        set kp    [dict get [tresd::kit::point $table pair_p tt $current $width $length] kp]
        set next  [expr {$beta * $length / $kp}]
        if {abs($next - $width) < 1e-4 * $width} {
            break
        }
        set width $next
    }
    return [snap $width]
}

# Divide by the steps per um, so that 31.31 prints as 31.31
proc tresd::expander::snap {width} {
    variable steps_per_um
    return [expr {round($width * $steps_per_um) / double($steps_per_um)}]
}

proc tresd::expander::check_limits {sizes} {
    variable width_min
    variable length_min
    variable shift_roles
    variable shift_width_min
    dict for {role size} $sizes {
        set width  [dict get $size w]
        set length [dict get $size l]
        if {$width < $width_min} {
            return -code error [format "%s width %.2f um is under the kit's %.2f um" $role $width $width_min]
        }
        if {$length < $length_min} {
            return -code error [format "%s length %.2f um is under the %.2f um that the layout draws" $role $length $length_min]
        }
        if {$role in $shift_roles && $width < $shift_width_min - 1e-9} {
            return -code error [format "%s width %.2f um is under %.2f um, so the level-shift fault would halve it below the kit's %.2f um" $role $width $shift_width_min $width_min]
        }
    }
}

# ------------------------------------------------------------------------------
# Operating point and headroom
# ------------------------------------------------------------------------------

# Every role carries the standby current in the quiescent state.
proc tresd::expander::point {table sizes role corner standby} {
    set size [dict get $sizes $role]
    set at   [tresd::kit::point $table $role $corner $standby [width $size] [dict get $size l]]
    dict set at saturation [expr {2.0 * $standby / [dict get $at gm]}]
    return $at
}

# Node voltages at standby. Both translinear loops balance with each device
# at the standby current, so vin sits at XM5's V_GS and gp at XM6's V_SG,
# and the load holds out at half the supply.
proc tresd::expander::voltages {table sizes corner standby vdd} {
    foreach role {pair_n pair_p stack_n stack_p mirror_p follow_n feed_n feed_p} {
        set vgs($role) [dict get [point $table $sizes $role $corner $standby] vgs]
    }
    set n5 $vgs(pair_n)
    set p6 [expr {$vdd - $vgs(pair_p)}]
    return [dict create \
        vdd    $vdd \
        vss    0.0 \
        ibias  [expr {$vdd - $vgs(mirror_p)}] \
        n5     $n5 \
        bn     [expr {$n5 + $vgs(stack_n)}] \
        p6     $p6 \
        bp     [expr {$p6 - $vgs(stack_p)}] \
        nd     $vgs(feed_n) \
        pf     [expr {$vdd - $vgs(feed_p)}] \
        vin    $n5 \
        vg     $n5 \
        vcap   [expr {$n5 + $vgs(follow_n)}] \
        gp     [expr {$vdd - $vgs(pair_p)}] \
        out    [expr {$vdd / 2.0}]]
}

# Saturation margin of every device that is not a diode, as |V_DS| less
# 2 I / gm at the standby current. In moderate inversion the models' vth
# says little, and 2 I / gm tracks the true saturation voltage better.
# list replaces the expander's devices, on the expander's roles.
proc tresd::expander::margins {table sizes corner standby voltages {list {}}} {
    variable devices
    if {$list eq ""} {
        set list $devices
    }
    set margins {}
    foreach {name role pins} $list {
        lassign $pins drain gate source
        if {$drain eq $gate} {
            continue
        }
        foreach net [list $drain $source] {
            if {![dict exists $voltages $net]} {
                return -code error "no voltage of net $net"
            }
        }
        set drop [expr {abs([dict get $voltages $drain] - [dict get $voltages $source])}]
        set saturation [dict get [point $table $sizes $role $corner $standby] saturation]
        lappend margins [list $name $role [expr {$drop - $saturation}]]
    }
    return $margins
}

# The entry whose last element, its margin, is least, the first on a tie
proc tresd::expander::least {margins} {
    set found {}
    foreach entry $margins {
        if {![string is double -strict [lindex $entry end]]} {
            return -code error "garbled margin entry '$entry'"
        }
        if {$found eq "" || [lindex $entry end] < [lindex $found end]} {
            set found $entry
        }
    }
    if {$found eq ""} {
        return -code error "no margin to compare"
    }
    return $found
}

# Margins at the supply vdd. GM1's output pfet, which holds the capacitor
# node under vdd, is checked with GM1.
proc tresd::expander::headroom {table sizes corner standby vdd} {
    return [margins $table $sizes $corner $standby [voltages $table $sizes $corner $standby $vdd]]
}

# The follower passes gm / (gm + gmb) of the capacitor node's swing to vin.
proc tresd::expander::follower_gain {table sizes corner standby} {
    set follower [point $table $sizes follow_n $corner $standby]
    return [expr {[dict get $follower gm] / ([dict get $follower gm] + [dict get $follower gmb])}]
}

# The level shift moves gp by (gm3 + gmb3) / gm4 for each volt at vin, since
# the source of XM3 rides on vin while its body stays at vss.
proc tresd::expander::slope {table sizes corner standby} {
    set pair_n  [point $table $sizes pair_n  $corner $standby]
    set pair_p  [point $table $sizes pair_p  $corner $standby]
    set shift_n [point $table $sizes shift_n $corner $standby]
    set shift_p [point $table $sizes shift_p $corner $standby]
    set follow  [expr {([dict get $shift_n gm] + [dict get $shift_n gmb]) / [dict get $shift_p gm]}]
    set gain    [follower_gain $table $sizes $corner $standby]
    return [expr {$gain * ([dict get $pair_n gm] + $follow * [dict get $pair_p gm])}]
}

# One standby branch for each device with a drain or source on vdd
proc tresd::expander::supply_current {standby} {
    variable devices
    set branches 0
    foreach {name role pins} $devices {
        if {[lindex $pins 0] eq "vdd" || [lindex $pins 2] eq "vdd"} {
            incr branches
        }
    }
    return [expr {$branches * $standby}]
}

package provide tresd::expander 0.1
