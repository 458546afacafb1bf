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
    namespace export load gain offset follower check

    # Budgets of the plan, sections 1.2 and 1.3. Three sigma of the DC gain
    # stays inside the specification's 1 dB, and three sigma of GM1's offset
    # with the followers' stays inside the 5 mV that keeps the THD at
    # slow_cold 6 dB inside its limit.
    variable gain_budget    0.3
    variable spread_budget  5e-3
    variable sigmas         3.0

    # Columns of the sensitivity table, and the gate capacitors, whose gate
    # offset moves no current
    variable columns     {kind corner cell device role w l nf figure}
    variable capacitors  {decouple_n decouple_p hold_n hold_p}
}

# ------------------------------------------------------------------------------
# Sensitivity table
# ------------------------------------------------------------------------------

# Rows of the table that benches/sensitivity.tcl writes, each a dict of the
# columns
proc tresd::matching::load {path} {
    variable columns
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
        if {[dict get $row kind] ni {gain offset}} {
            return -code error "sensitivity table $path:$number: kind '[dict get $row kind]' is not gain or offset"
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
proc tresd::matching::spread {rows mismatch cells kind corner} {
    variable capacitors
    set sum 0.0
    set found 0
    foreach row $rows {
        if {[dict get $row kind] ne $kind || [dict get $row corner] ne $corner} {
            continue
        }
        set cell [dict get $row cell]
        if {![dict exists $cells $cell]} {
            return -code error "sensitivity table: cell $cell is not in the design"
        }
        set role [role [dict get $cells $cell devices] [dict get $row device] $cell]
        if {$role in $capacitors} {
            continue
        }
        set size [dict get $cells $cell sizes $role]
        set sigma [tresd::mismatch::sigma $mismatch [fit_role $cell $role [dict get $size l]] [dict get $size w] [dict get $size l]]
        set sum [expr {$sum + pow([dict get $row figure] * 1e3 * $sigma, 2)}]
        incr found
    }
    if {!$found} {
        return -code error "sensitivity table: no $kind rows at $corner"
    }
    return [expr {sqrt($sum)}]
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
# that names the first figure past its budget
proc tresd::matching::check {gain spread} {
    variable gain_budget
    variable spread_budget
    foreach {name value} [list gain $gain spread $spread] {
        if {![string is double -strict $value] || $value != $value || $value < 0 || $value > 1e30} {
            return -code error "predicted $name '$value' is not a number of 0 or more"
        }
    }
    if {$gain > $gain_budget + 1e-12} {
        return [format "predicted DC-gain sigma %.3f dB passes the budget of %.2f dB" $gain $gain_budget]
    }
    if {$spread > $spread_budget + 1e-12} {
        return [format "predicted 3 sigma of GM1's offset with the followers' %.2f mV passes the budget of %.1f mV" \
                    [expr {1e3 * $spread}] [expr {1e3 * $spread_budget}]]
    }
    return ""
}

package provide tresd::matching 0.1
