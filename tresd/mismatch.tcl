# ==============================================================================
# mismatch.tcl    Reader of the mismatch table that kit/fit.tcl writes
# ==============================================================================
#
# A table value is a dict:
#   path   the file read
#   roles  role -> {device l w id samples seed sigma area}
# sigma is the gate offset's sigma in V at the role's l and w, area the
# area constant sigma sqrt(W L) in V um.

package require Tcl 8.6

namespace eval tresd::mismatch {
    namespace export load roles sigma worst
    variable needed {role device l w id samples seed sigma_vgs area_constant}
}

proc tresd::mismatch::load {path} {
    if {![file isfile $path]} {
        return -code error "mismatch table $path: no such file (run make mismatch)"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {![string match "# kit/fit.tcl *" [lindex $lines 0]]} {
        return -code error "mismatch table $path: line 1 is not the kit/fit.tcl header"
    }
    set first 1
    while {[string match "#*" [lindex $lines $first]]} {incr first}
    set header [split [lindex $lines $first] \t]
    set index [columns $path $header]
    set table [dict create path $path roles {}]
    set number [expr {$first + 1}]
    foreach line [lrange $lines $first+1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            return -code error "mismatch table $path:$number: [llength $fields] fields, expected [llength $header]"
        }
        set row {}
        dict for {key column} $index {
            dict set row $key [lindex $fields $column]
        }
        set role [dict get $row role]
        if {[dict exists $table roles $role]} {
            return -code error "mismatch table $path:$number: role '$role' is given twice"
        }
        dict set table roles $role [entry "mismatch table $path:$number" $row]
    }
    if {![dict size [dict get $table roles]]} {
        return -code error "mismatch table $path: no rows"
    }
    return $table
}

# Column of each needed name in the header line
proc tresd::mismatch::columns {path header} {
    variable needed
    set index {}
    foreach name $needed {
        set column [lsearch -exact $header $name]
        if {$column < 0} {
            return -code error "mismatch table $path: no column $name in the header '[join $header]'"
        }
        dict set index $name $column
    }
    return $index
}

# One row checked, as the role's entry of the table
proc tresd::mismatch::entry {where row} {
    dict with row {}
    if {![regexp {^[a-z][a-z0-9_]*$} $role]} {
        return -code error "$where: bad role name '$role'"
    }
    if {$device ni {nfet pfet}} {
        return -code error "$where: device '$device' is not nfet or pfet"
    }
    foreach key {l w id sigma_vgs area_constant} {
        set value [set $key]
        if {![string is double -strict $value] || !($value > 0) || $value > 1e30} {
            return -code error "$where: $key '$value' is not a positive number"
        }
    }
    if {![string is integer -strict $samples] || $samples < 2} {
        return -code error "$where: samples '$samples' is not an integer of 2 or more"
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        return -code error "$where: seed '$seed' is not a positive integer"
    }
    set area [expr {$sigma_vgs * sqrt($w * $l)}]
    if {abs($area - $area_constant) > 1e-3 * $area} {
        return -code error "$where: area_constant $area_constant is not sigma_vgs sqrt(w l) = [format %.4e $area]"
    }
    dict create device $device l $l w $w id $id samples $samples seed $seed \
        sigma $sigma_vgs area $area_constant
}

proc tresd::mismatch::roles {table} {
    dict keys [dict get $table roles]
}

# Gate-offset sigma (V) of a device of role at width and length (um),
# scaled from the fitted point as 1 / sqrt(W L)
proc tresd::mismatch::sigma {table role width length} {
    if {![dict exists $table roles $role]} {
        return -code error "mismatch: unknown role '$role' (table has [roles $table])"
    }
    foreach {name value} [list width $width length $length] {
        if {![string is double -strict $value] || !($value > 0) || $value > 1e30} {
            return -code error "mismatch: $name '$value' is not a positive number"
        }
    }
    dict with table roles $role {}
    expr {$sigma * sqrt($w * $l / (double($width) * $length))}
}

# Role with the greatest area constant, the first of equals in table order
proc tresd::mismatch::worst {table} {
    set worst ""
    dict for {role entry} [dict get $table roles] {
        if {$worst eq "" || [dict get $entry area] > $greatest} {
            set worst $role
            set greatest [dict get $entry area]
        }
    }
    return $worst
}

package provide tresd::mismatch 0.1
