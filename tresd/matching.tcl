# ==============================================================================
# matching.tcl    Predicted DC-gain and GM1 offset spread under mismatch
# ==============================================================================

package require Tcl 8.6
package require tresd::kit
package require tresd::expander
package require tresd::transresistor
package require tresd::bias
package require tresd::transconductor
package require tresd::mismatch

namespace eval tresd::matching {
    namespace export load gain mean gains offset follower check

    # Budgets of the plan, sections 1.2 and 1.3. The DC gain's mean with
    # three sigma about it stays inside the specification's 1 dB at tt and
    # at slow_cold, where the mean and the spread are greatest (review R36).
    # The mean is the nominal schematic's DC gain at the corner, from the
    # sensitivity run. Three sigma of GM1's offset with the followers' stays
    # inside the 5 mV that keeps the THD at slow_cold 6 dB inside its limit.
    variable gain_limit     1.0
    variable gain_corners   {tt slow_cold}
    variable spread_budget  5e-3
    variable sigmas         3.0

    # Columns of the sensitivity table, its kinds, and the gate capacitors,
    # whose gate offset moves no current
    variable columns     {kind corner cell device role w l nf figure}
    variable kinds       {gain offset nominal}
    variable capacitors  {decouple_n decouple_p hold_n hold_p}
}

# ------------------------------------------------------------------------------
# Sensitivity table
# ------------------------------------------------------------------------------

# Rows of the table that benches/sensitivity.tcl writes, each a dict of the
# columns
proc tresd::matching::load {path} {
    variable columns
    variable kinds
    if {![file isfile $path]} {
        return -code error "sensitivity table $path: no such file (run make sensitivity)"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set header {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            set header $fields
            foreach name $columns {
                if {$name ni $header} {
                    return -code error "sensitivity table $path: no column $name in the header '$line'"
                }
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            return -code error "sensitivity table $path:$number: [llength $fields] fields, expected [llength $header]"
        }
        set row [dict create]
        foreach name $header value $fields {
            dict set row $name $value
        }
        foreach name {w l figure} {
            set value [dict get $row $name]
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
                return -code error "sensitivity table $path:$number: $name '$value' is not a number"
            }
        }
        if {[dict get $row kind] ni $kinds} {
            return -code error "sensitivity table $path:$number: kind '[dict get $row kind]' is not one of [join $kinds {, }]"
        }
        lappend rows [dict filter $row key {*}$columns]
    }
    if {![llength $rows]} {
        return -code error "sensitivity table $path: no rows"
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------

# The fit role of a cell's role: GM2's replica roles and the bias roles take
# the role they are derived from.
proc tresd::matching::fit_role {cell role length} {
    switch -- $cell {
        srd_transresistor   {return [tresd::transresistor::base $role]}
        srd_bias            {return [tresd::bias::base $role]}
        srd_transconductor  {return [tresd::transconductor::fit_role $role $length]}
        default             {return $role}
    }
}

# Root sum of squares of figure times gate-offset sigma over the rows of a
# kind at a corner. cells maps each cell to its device list and role sizes,
# so that each device counts at the size of the design. The table's figures
# are per mV, the fit's sigma in V.
#
# A device of a series role stands for its whole stack, whose rows the
# table may give under the later devices' names too, from a count other
# than the design's. The stack's figure is the sum of its rows, and it
# counts at the sigma of its whole gate area, which takes every device of
# the stack as an equal share. The drain-side device holds about two thirds
# of each stack's figure, and on the default design's table the sum reads
# 0.7 % under the rows taken one by one.
proc tresd::matching::spread {rows mismatch cells kind corner} {
    variable capacitors
    set sum 0.0
    set found 0
    set stacks [dict create]
    foreach row $rows {
        if {[dict get $row kind] ne $kind || [dict get $row corner] ne $corner} {
            continue
        }
        set cell [dict get $row cell]
        if {![dict exists $cells $cell]} {
            return -code error "sensitivity table: cell $cell is not in the design"
        }
        set devices [dict get $cells $cell devices]
        set device  [owner $devices [dict get $row device] $cell]
        set role    [role $devices $device $cell]
        if {$role in $capacitors} {
            continue
        }
        set size [dict get $cells $cell sizes $role]
        incr found
        if {[dict exists $size series]} {
            set key [list $cell $device $role]
            if {![dict exists $stacks $key]} {
                dict set stacks $key 0.0
            }
            dict set stacks $key [expr {[dict get $stacks $key] + [dict get $row figure]}]
            continue
        }
        set sigma [tresd::mismatch::sigma $mismatch [fit_role $cell $role [dict get $size l]] [dict get $size w] [dict get $size l]]
        set sum [expr {$sum + pow([dict get $row figure] * 1e3 * $sigma, 2)}]
    }
    dict for {key figure} $stacks {
        lassign $key cell device role
        set size  [dict get $cells $cell sizes $role]
        set area  [expr {[dict get $size series] * [dict get $size w]}]
        set sigma [tresd::mismatch::sigma $mismatch [fit_role $cell $role [dict get $size l]] $area [dict get $size l]]
        set sum [expr {$sum + pow($figure * 1e3 * $sigma, 2)}]
    }
    if {!$found} {
        return -code error "sensitivity table: no $kind rows at $corner"
    }
    return [expr {sqrt($sum)}]
}

# The device of the design that a row's device belongs to: itself, or the
# first device of the stack whose later device it names
proc tresd::matching::owner {devices name cell} {
    foreach {device role pins} $devices {
        if {$device eq $name} {
            return $name
        }
    }
    if {[regexp "^(.*)\[[join $tresd::expander::series_names {}]\]\$" $name -> first]} {
        foreach {device role pins} $devices {
            if {$device eq $first && $role in [series_roles]} {
                return $first
            }
        }
    }
    return -code error "sensitivity table: device $name is not in $cell"
}

# Series roles of both cells, the expander's and GM2's replicas of them
proc tresd::matching::series_roles {} {
    concat $tresd::expander::series_roles [lmap role $tresd::expander::series_roles {
        string cat $tresd::transresistor::prefix $role
    }]
}

proc tresd::matching::role {devices name cell} {
    foreach {device role pins} $devices {
        if {$device eq $name} {
            return $role
        }
    }
    return -code error "sensitivity table: device $name is not in $cell"
}

# Predicted sigma of the DC gain in dB
proc tresd::matching::gain {rows mismatch cells {corner tt}} {
    spread $rows $mismatch $cells gain $corner
}

# The nominal schematic's DC gain in dB at corner, from the table
proc tresd::matching::mean {rows corner} {
    set found {}
    foreach row $rows {
        if {[dict get $row kind] eq "nominal" && [dict get $row corner] eq $corner} {
            lappend found [dict get $row figure]
        }
    }
    if {[llength $found] != 1} {
        return -code error "sensitivity table: [llength $found] nominal rows at $corner, not one"
    }
    lindex $found 0
}

# Mean and sigma of the DC gain at each corner of the budget
proc tresd::matching::gains {rows mismatch cells} {
    variable gain_corners
    set gains [dict create]
    foreach corner $gain_corners {
        dict set gains $corner [dict create mean [mean $rows $corner] sigma [gain $rows $mismatch $cells $corner]]
    }
    return $gains
}

# Predicted sigma of GM1's input offset in V
proc tresd::matching::offset {rows mismatch cells {corner tt}} {
    expr {1e-3 * [spread $rows $mismatch $cells offset $corner]}
}

# Predicted sigma in V of vg less vxg, from XMG and XNG of both cells. A
# follower passes gm / (gm + gmb) of its own gate offset to its source, and
# a sink moves it by gm_sink / (gm + gmb) of the sink's.
proc tresd::matching::follower {table mismatch sizes corner standby} {
    set follower [tresd::expander::point $table $sizes follow_n $corner $standby]
    set sink     [tresd::expander::point $table $sizes sink_n $corner $standby]
    set load     [expr {[dict get $follower gm] + [dict get $follower gmb]}]
    set sum 0.0
    foreach {role gain} [list follow_n [expr {[dict get $follower gm] / $load}] \
                              sink_n   [expr {[dict get $sink gm] / $load}]] {
        set size [dict get $sizes $role]
        set sigma [tresd::mismatch::sigma $mismatch $role [dict get $size w] [dict get $size l]]
        set sum [expr {$sum + 2.0 * pow($gain * $sigma, 2)}]
    }
    return [expr {sqrt($sum)}]
}

# Three sigma of GM1's offset with the followers', in V
proc tresd::matching::combined {offset follower} {
    variable sigmas
    expr {$sigmas * sqrt($offset * $offset + $follower * $follower)}
}

# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

# An empty result when both predictions keep their budgets, or the message
# that names the first figure past its budget. gains maps each corner to
# the DC gain's mean and sigma in dB.
proc tresd::matching::check {gains spread} {
    variable gain_limit
    variable gain_corners
    variable spread_budget
    variable sigmas
    foreach corner $gain_corners {
        if {![dict exists $gains $corner mean] || ![dict exists $gains $corner sigma]} {
            return -code error "no predicted DC gain at $corner"
        }
        foreach name {mean sigma} {
            set value [dict get $gains $corner $name]
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e30 || ($name eq "sigma" && $value < 0)} {
                return -code error "predicted DC-gain $name '$value' at $corner is not a number"
            }
        }
    }
    if {![string is double -strict $spread] || $spread != $spread || $spread < 0 || $spread > 1e30} {
        return -code error "predicted spread '$spread' is not a number of 0 or more"
    }
    foreach corner $gain_corners {
        dict with gains $corner {}
        if {abs($mean) + $sigmas * $sigma > $gain_limit + 1e-12} {
            return [format "predicted DC gain at %s, mean %+.3f dB with 3 sigma of %.3f dB, passes the specification's %.1f dB" \
                        $corner $mean [expr {$sigmas * $sigma}] $gain_limit]
        }
    }
    if {$spread > $spread_budget + 1e-12} {
        return [format "predicted 3 sigma of GM1's offset with the followers' %.2f mV passes the budget of %.1f mV" \
                    [expr {1e3 * $spread}] [expr {1e3 * $spread_budget}]]
    }
    return ""
}

package provide tresd::matching 0.1
