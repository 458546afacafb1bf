# ==============================================================================
# capacitor.tcl    MIM array of the filter srd_capacitor
# ==============================================================================

package require Tcl 8.6

namespace eval tresd::capacitor {
    namespace export size

    # cap_mim_m3_1 at cap_nom, per um2 of plate and per um of edge, and the
    # largest side that the kit's generator draws
    variable area_density   2.0e-15
    variable edge_density   0.19e-15
    variable side_max       30.0
    variable side_min       2.0
    variable steps_per_um   100

    # Extracted wiring of the array to its own bottom plate and the
    # substrate, per um2 of plate. Magic gives 548 fF for the default
    # array of six 28.68 um units, on top of the kit's device values.
    variable wiring_density 0.1111e-15

    # The top plate comes first and takes the capacitor node, so that the
    # bottom plate's capacitance to the substrate lands on vss.
    variable ports {
        vcap  inout
        vss   inout
    }
}

proc tresd::capacitor::unit {side} {
    variable area_density
    variable edge_density
    expr {$area_density * $side * $side + 4.0 * $edge_density * $side}
}

# Rows and columns of the factor pair of count nearest to square, or an
# empty list where that leaves more than twice as many rows as columns.
# The layout generator draws the array by the same rule.
proc tresd::capacitor::grid {count} {
    set columns 1
    for {set trial 1} {$trial * $trial <= $count} {incr trial} {
        if {$count % $trial == 0} {
            set columns $trial
        }
    }
    set rows [expr {$count / $columns}]
    if {$rows > 2 * $columns && $count > 3} {
        return {}
    }
    list $rows $columns
}

# Fewest square units of at most side_max that make up capacitance and
# form a near-square array, each side rounded to the grid. Returns units,
# side and the array's value.
proc tresd::capacitor::size {capacitance} {
    variable area_density
    variable edge_density
    variable side_max
    variable side_min
    variable steps_per_um
    if {![string is double -strict $capacitance] || !($capacitance > 0)} {
        return -code error "capacitance '$capacitance' is not a positive number"
    }
    set units [expr {int(ceil($capacitance / [unit $side_max] - 1e-9))}]
    while {[grid $units] eq ""} {
        incr units
    }
    set share [expr {$capacitance / $units}]

    # a s^2 + 4 e s = share
    set root [expr {(-4.0 * $edge_density + sqrt(16.0 * $edge_density ** 2 + 4.0 * $area_density * $share)) / (2.0 * $area_density)}]
    set side [expr {round($root * $steps_per_um) / double($steps_per_um)}]
    if {$side < $side_min} {
        return -code error [format "a unit of %.2f um is under the kit's %.2f um" $side $side_min]
    }
    dict create units $units side $side value [expr {$units * [unit $side]}] \
        wiring [wiring $units $side]
}

proc tresd::capacitor::wiring {units side} {
    variable wiring_density
    expr {$wiring_density * $units * $side * $side}
}

# One kit capacitor a unit, all in parallel
proc tresd::capacitor::devices {units} {
    set devices {}
    for {set index 1} {$index <= $units} {incr index} {
        lappend devices XC$index mim_unit {vcap vss}
    }
    return $devices
}

package provide tresd::capacitor 0.1
