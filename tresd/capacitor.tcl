# ==============================================================================
# capacitor.tcl    MIM array over the holding gates, srd_capacitor
# ==============================================================================

package require Tcl 8.6
package require tresd::expander

namespace eval tresd::capacitor {
    namespace export size needs devices

    # cap_mim_m3_1 at cap_nom, per um2 of plate and per um of edge
    variable area_density   2.0e-15
    variable edge_density   0.19e-15
    variable side_min       2.0
    variable steps_per_um   100

    # The gates that hold bn, bp, n5 and p6 lie under the units, one column
    # of units over each finger. Rule capm.10 flags an edge of diff, poly,
    # li or met1 inside a plate, so each finger's poly and diffusion pass
    # every side of the units above it by gate_margin, and its contacts lie
    # in the strips between fingers. The kit's models end at L = 20 um, and
    # the kit's unit carries its bottom-plate contact contact_reach beyond
    # one side, which must clear the next plate by plate_clear. An nfet's
    # fingers share their strips, and each pfet finger stands in a ring of
    # its own, so that all of its diffusion lies within LU.3's 15 um of an
    # n-tap however wide the finger.
    variable gate_length    20.0
    variable pitches        {pfet 21.66  nfet 20.29}
    variable contact_reach  1.64
    variable plate_clear    0.36
    variable gate_margin    0.50
    variable unit_gap       2.40
    variable finger_max     100.0

    # Search limits of the array, units a finger and fingers a row
    variable stack_max      6
    variable columns_max    16

    # Drawn cell over its rows of fingers: the gate ports, rings, rails, the
    # gate channel, and the sheet's margins and vcap spines at the sides,
    # from the default design's 118.55 by 67.74 um
    variable width_extra    10.25
    variable height_extra   9.13

    # Extracted wiring of the array to its own bottom plate, its gates and
    # the substrate, per um2 of plate. Magic gives 627 fF for the default
    # array of fifteen 18.07 um units, on top of the kit's device values.
    variable wiring_density 0.1281e-15

    # Holds of the shared chain (plan section 1.3). GM2's level shift hangs
    # its gates on bn and bp, and with no decoupling the cutoff rose 26.5 %
    # above its figure with 1 nF on every shared node at tt on the
    # schematic. With 7, 8, 10 and 20 pF on bn and bp alone it stood +1.1,
    # +0.8, +0.4 and +0.4 % off. Above the node's pole the hold is a divider
    # of the level shift's gate against the decoupling, so each decoupling
    # gate takes hold_ratio times the level-shift gate on its own node, GM2's
    # XM3 on bn and XM4 on bp. A ratio of 18 moved the schematic's cutoff by
    # -0.9 % at tt and -1.4 % at fast_cold against 1 nF.
    variable hold_ratio         18.0

    # Gate capacitance of the 5 V devices in strong inversion, from an AC
    # run of a 10/10 nfet at V_GS = 2.0 V (2.89 fF/um2) and pfet at
    # V_SG = 2.2 V (2.81 fF/um2)
    variable gate_capacitance   2.85e-15

    # Least V_GS over the threshold that keeps a decoupling gate inverted
    variable inversion_min      0.3

    # Holds of the diode nodes n5 and p6. After extraction, wiring beside
    # GM2's signal nodes put the cutoff 2.1 % to 2.7 % above its figure with
    # 1 nF on every shared node. 2, 3 and 4 pF on both nodes left at most
    # 1.7, 0.7 and 1.4 %, and 8 pF, whose pole falls near the cutoff,
    # -3.6 %. Each gate puts its diode's pole at hold_ratio_pole times the
    # cutoff or lower. Both gates sit in moderate inversion and count their
    # capacitance from AC runs of a 48/20 gate at tresd's n5 and p6 at the
    # five extreme corners and tt.
    variable hold_ratio_pole    5.0
    variable hold_capacitance   {hold_n 2.76e-15  hold_p 1.90e-15}

    # Rows of fingers, the pfets under the vdd rail and the nfets over vss
    variable rows {
        upper  {decouple_p pfet hold_p}
        lower  {decouple_n nfet hold_n}
    }

    # The top plates come first and take the capacitor node, so that the
    # bottom plates' capacitance to the substrate lands on vss.
    variable ports {
        vcap  inout
        vss   inout
        vdd   inout
        bn    inout
        bp    inout
        n5    inout
        p6    inout
    }

    variable gates {
        XDN   decouple_n   {vss  bn  vss  vss}
        XDP   decouple_p   {vdd  bp  vdd  vdd}
        XHN   hold_n       {vss  n5  vss  vss}
        XHP   hold_p       {vdd  p6  vdd  vdd}
    }
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

proc tresd::capacitor::unit {side} {
    variable area_density
    variable edge_density
    expr {$area_density * $side * $side + 4.0 * $edge_density * $side}
}

# Side of a square unit of the given value, to the grid
proc tresd::capacitor::side {share} {
    variable area_density
    variable edge_density
    variable steps_per_um

    # a s^2 + 4 e s = share
    set root [expr {(-4.0 * $edge_density + sqrt(16.0 * $edge_density ** 2 + 4.0 * $area_density * $share)) / (2.0 * $area_density)}]
    return [expr {round($root * $steps_per_um) / double($steps_per_um)}]
}

# Largest side that one finger carries
proc tresd::capacitor::side_max {} {
    variable gate_length
    variable pitches
    variable contact_reach
    variable plate_clear
    variable gate_margin
    set pitch [tcl::mathfunc::min {*}[dict values $pitches]]
    expr {min($pitch - $contact_reach - $plate_clear, $gate_length - 2.0 * $gate_margin)}
}

proc tresd::capacitor::wiring {units side} {
    variable wiring_density
    expr {$wiring_density * $units * $side * $side}
}

# ------------------------------------------------------------------------------
# Holds
# ------------------------------------------------------------------------------

# Gate capacitance that each role must reach, in F: the decoupling gates
# against GM2's level-shift gates, the holds against the diodes XM5 and XM6
# at tt for a cutoff in Hz
proc tresd::capacitor::needs {table expander replica standby cutoff} {
    variable hold_ratio
    variable hold_ratio_pole
    variable hold_capacitance
    if {![string is double -strict $cutoff] || !($cutoff > 0) || $cutoff > 1e30} {
        return -code error "cutoff '$cutoff' is not a positive number"
    }
    set needs [dict create]
    foreach {role shift} {decouple_n replica_shift_n  decouple_p replica_shift_p} {
        if {![dict exists $replica $shift]} {
            return -code error "no size of role $shift in srd_transresistor"
        }
        dict set needs $role [expr {$hold_ratio * [capacitance [dict get $replica $shift]]}]
    }
    foreach {role diode} {hold_n pair_n  hold_p pair_p} {
        set conductance [dict get [tresd::expander::point $table $expander $diode tt $standby] gm]
        dict set needs $role [expr {$conductance / (2 * acos(-1) * $hold_ratio_pole * $cutoff)}]
    }
    return $needs
}

# Gate capacitance per um2 of a role
proc tresd::capacitor::density {role} {
    variable gate_capacitance
    variable hold_capacitance
    if {[dict exists $hold_capacitance $role]} {
        return [dict get $hold_capacitance $role]
    }
    return $gate_capacitance
}

# Gate capacitance of a device of the given size, at its role's density
proc tresd::capacitor::capacitance {size {role ""}} {
    expr {[density $role] * [dict get $size w] * [dict get $size l]}
}

# Fingers of a role of one width that reach its need
proc tresd::capacitor::fingers {need role width} {
    variable gate_length
    expr {max(1, int(ceil($need / ([density $role] * $width * $gate_length) - 1e-9)))}
}

# Least finger width, at or above span, with which the hold and decoupling
# roles of a row fit in its columns, the hold taking the fewest fingers.
# Returns the width and the hold's fingers, or an empty list.
proc tresd::capacitor::row_width {needs roles columns span} {
    variable gate_length
    variable finger_max
    lassign $roles decouple device hold
    set best {}
    for {set held 1} {$held < $columns} {incr held} {
        set width [expr {max($span,
            [dict get $needs $hold] / ([density $hold] * $gate_length * $held),
            [dict get $needs $decouple] / ([density $decouple] * $gate_length * ($columns - $held)))}]
        set width [expr {ceil($width * 100.0 - 1e-6) / 100.0}]
        if {$width > $finger_max} {
            continue
        }
        if {$best eq "" || $width < [lindex $best 0]} {
            set best [list $width [fingers [dict get $needs $hold] $hold $width]]
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# The least footprint of units and gates that gives the capacitance and
# every hold its need. Each row carries stack units a finger over all of its
# columns, and a row's decoupling gate takes the columns that its hold
# leaves.
proc tresd::capacitor::size {capacitance needs} {
    variable side_min
    variable gate_length
    variable pitches
    variable gate_margin
    variable unit_gap
    variable stack_max
    variable columns_max
    variable width_extra
    variable height_extra
    variable rows
    if {![string is double -strict $capacitance] || !($capacitance > 0) || $capacitance > 1e30} {
        return -code error "capacitance '$capacitance' is not a positive number"
    }
    foreach role {decouple_n decouple_p hold_n hold_p} {
        if {![dict exists $needs $role]} {
            return -code error "no need of role $role"
        }
        set need [dict get $needs $role]
        if {![string is double -strict $need] || !($need > 0) || $need > 1e30} {
            return -code error "need '$need' of role $role is not a positive number"
        }
    }
    set side_max [side_max]
    set pitch    [tcl::mathfunc::max {*}[dict values $pitches]]

    set best {}
    for {set columns 2} {$columns <= $columns_max} {incr columns} {
        for {set upper 1} {$upper <= $stack_max} {incr upper} {
            for {set lower 1} {$lower <= $stack_max} {incr lower} {
                set units [expr {($upper + $lower) * $columns}]
                set side  [side [expr {$capacitance / $units}]]
                if {$side > $side_max || $side < $side_min} {
                    continue
                }
                set widths {}
                set holds  {}
                foreach stack [list $upper $lower] row {upper lower} {
                    set span [expr {$stack * $side + ($stack - 1) * $unit_gap + 2.0 * $gate_margin}]
                    set found [row_width $needs [dict get $rows $row] $columns $span]
                    if {$found eq ""} {
                        break
                    }
                    lappend widths [lindex $found 0]
                    lappend holds  [lindex $found 1]
                }
                if {[llength $widths] != 2} {
                    continue
                }
                set width  [expr {$columns * $pitch + $width_extra}]
                set height [expr {[tcl::mathop::+ {*}$widths] + $height_extra}]
                set area   [expr {$width * $height}]
                if {$best eq "" || $area < [dict get $best area] - 1e-9} {
                    set best [dict create area $area units $units side $side columns $columns \
                                  stacks [list $upper $lower] widths $widths holds $holds \
                                  footprint [list $width $height]]
                }
            }
        }
    }
    # The fewest units, two columns of one unit a row, take the largest side
    if {$best eq ""} {
        set fewest [side [expr {$capacitance / 4.0}]]
        if {$fewest < $side_min} {
            return -code error [format "a unit of %.2f um is under the kit's %.2f um" $fewest $side_min]
        }
        return -code error [format "no array of at most %d columns, with at most %d units a finger in each row, carries %s with its holds" \
                                $columns_max $stack_max [tresd::units::format $capacitance F]]
    }

    # Gates of each row
    set gates [dict create]
    foreach row {upper lower} width [dict get $best widths] held [dict get $best holds] {
        lassign [dict get $rows $row] decouple device hold
        foreach role [list $decouple $hold] count [list [expr {[dict get $best columns] - $held}] $held] {
            dict set gates $role [dict create device $device w [expr {round($width * $count * 100) / 100.0}] \
                                      l $gate_length nf $count]
        }
    }
    set units [dict get $best units]
    set side  [dict get $best side]
    dict remove [dict merge $best [dict create value [expr {$units * [unit $side]}] \
                                       wiring [wiring $units $side] gates $gates]] area
}

# Sizes of the cell's roles, the unit and the gates
proc tresd::capacitor::sizes {capacitor} {
    set side [dict get $capacitor side]
    dict merge [dict create mim_unit [dict create device mim w $side l $side nf 1]] [dict get $capacitor gates]
}

# One kit capacitor a unit, all in parallel, and the four gates
proc tresd::capacitor::devices {capacitor} {
    variable gates
    set devices {}
    for {set index 1} {$index <= [dict get $capacitor units]} {incr index} {
        lappend devices XC$index mim_unit {vcap vss}
    }
    return [concat $devices $gates]
}

# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

# A decoupling gate's margin is its overdrive less inversion_min, on the
# expander's bn and bp and the threshold of the long level-shift diodes at
# the corner.
proc tresd::capacitor::margins {table expander corner standby vdd} {
    variable inversion_min
    set nodes   [tresd::expander::voltages $table $expander $corner $standby $vdd]
    set stack_n [tresd::expander::point $table $expander stack_n $corner $standby]
    set stack_p [tresd::expander::point $table $expander stack_p $corner $standby]
    list \
        [list XDN decouple_n [expr {[dict get $nodes bn] - [dict get $stack_n vth] - $inversion_min}]] \
        [list XDP decouple_p [expr {$vdd - [dict get $nodes bp] - [dict get $stack_p vth] - $inversion_min}]]
}

package provide tresd::capacitor 0.1
