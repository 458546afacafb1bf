# ==============================================================================
# transresistor.tcl    Sizing of the transresistor GM2 srd_transresistor
# ==============================================================================

package require Tcl 8.6
package require tresd::kit
package require tresd::expander
package require tresd::area
package require tresd::capacitor

namespace eval tresd::transresistor {
    namespace export size

    # GM2 is the expander's signal path on the expander's own reference
    # chain, with its capacitor port and output joined at vx. vx then
    # settles where the pair sinks the current fed into it, vxs follows it
    # as vin follows vcap, and vxg follows it for GM1 as vg does. Every
    # device of the chain stays in the expander, so that a mismatch of the
    # chain moves both cells alike (review R19).
    variable renamed  {vcap vx  out vx  vin vxs  vg vxg}
    variable prefix   replica_

    # GM2's pfet row is far shorter than its nfet row, and the coupling of
    # GM2's level shift into bp lowered the extracted cutoff 3.8 % at tt and
    # 4.7 % at fast_cold against bp held by 1 nF. A gate from bp to vdd fills
    # the row to the nfet row's length at the row's own height.
    variable gates {
        XDG   decouple_p   {vdd  bp  vdd  vdd}
    }

    variable ports {
        vdd    inout
        vss    inout
        vx     inout
        vxs    out
        vxg    out
        n5     in
        bn     in
        bp     in
        nd     in
        pf     in
    }
}

# Devices of the expander less its reference chain, nets renamed and roles
# given the replica prefix
proc tresd::transresistor::devices {} {
    variable renamed
    variable prefix
    set devices {}
    foreach {name role pins} $tresd::expander::devices {
        if {$name in $tresd::expander::chain} {
            continue
        }
        lappend devices $name $prefix$role [lmap net $pins {
            expr {[dict exists $renamed $net] ? [dict get $renamed $net] : $net}
        }]
    }
    return $devices
}

# The expander role that a replica role is derived from, which is also the
# fit role, since both run at the same density and length
proc tresd::transresistor::base {role} {
    variable prefix
    if {![string match $prefix* $role]} {
        return -code error "role '$role' is not a replica role"
    }
    return [string range $role [string length $prefix] end]
}

# Replica sizes at ratio times the expander's widths, at its lengths, for
# the roles that the signal path uses
proc tresd::transresistor::size {expander ratio} {
    variable prefix
    set used {}
    foreach {name role pins} [devices] {
        lappend used [base $role]
    }
    set sizes [dict create]
    dict for {role size} $expander {
        if {$role ni $used} {
            continue
        }
        dict set sizes $prefix$role [dict create device [dict get $size device] \
            w [tresd::expander::snap [expr {$ratio * [dict get $size w]}]] l [dict get $size l]]
    }
    tresd::expander::check_limits $sizes
    set sizes [tresd::expander::fingers $sizes]

    # A stack keeps the expander's count and fingers.
    dict for {role size} $expander {
        if {[dict exists $size series] && [dict exists $sizes $prefix$role]} {
            dict set sizes $prefix$role nf     [dict get $size nf]
            dict set sizes $prefix$role series [dict get $size series]
        }
    }
    return $sizes
}

# Gate from bp to vdd in whole fingers of the tallest pfet's width, as
# many as the pfet row takes without passing the nfet row
proc tresd::transresistor::decoupling {sizes} {
    set gate_length $tresd::capacitor::gate_length
    set found [tresd::area::rows srd_transresistor [tresd::expander::drawn [devices] $sizes] $sizes]
    lassign [dict get $found rows pfet] pfet_length
    lassign [dict get $found rows nfet] nfet_length
    set width 0.0
    dict for {role size} $sizes {
        if {[dict get $size device] eq "pfet"} {
            set width [expr {max($width, [dict get $size w] / [dict get $size nf])}]
        }
    }
    set one [lindex [tresd::area::ring [dict create device pfet w $width l $gate_length nf 1]] 0]
    set pitch [expr {$gate_length + $tresd::area::strip}]
    set count [expr {max(1, int(floor(($nfet_length - $pfet_length - $one) / $pitch + 1e-9)) + 1)}]
    dict create decouple_p [dict create device pfet w [expr {$count * $width}] l $gate_length nf $count]
}

# Devices and sizes of the drawn cell, the signal path and its gate
proc tresd::transresistor::cell {sizes} {
    variable gates
    list [concat [tresd::expander::drawn [devices] $sizes] $gates] [dict merge $sizes [decoupling $sizes]]
}

# Sizes under the expander's role names, for the expander's procedures
proc tresd::transresistor::as_expander {sizes} {
    set mapped [dict create]
    dict for {role size} $sizes {
        dict set mapped [base $role] $size
    }
    return $mapped
}

# Node voltages at standby, on the chain of the expander whose role sizes
# are given, with vx and vxs standing where its vcap and vin stand
proc tresd::transresistor::voltages {table expander corner standby vdd} {
    set expander [tresd::expander::voltages $table $expander $corner $standby $vdd]
    dict set expander vx  [dict get $expander vcap]
    dict set expander vxs [dict get $expander vin]
    dict set expander vxg [dict get $expander vin]
    return [dict remove $expander vcap vin out]
}

# Margins by the expander's rule, on the expander's roles, given back under
# the replica's. The node voltages come from the expander's chain.
proc tresd::transresistor::margins {table sizes expander corner standby vdd} {
    variable prefix
    set list {}
    foreach {name role pins} [devices] {
        lappend list $name [base $role] $pins
    }
    set margins [tresd::expander::margins $table [as_expander $sizes] $corner $standby \
                     [voltages $table $expander $corner $standby $vdd] $list]
    lmap entry $margins {lreplace $entry 1 1 $prefix[lindex $entry 1]}
}

# One branch at the replica's standby for each device on vdd
proc tresd::transresistor::supply_current {standby ratio} {
    set branches 0
    foreach {name role pins} [devices] {
        if {[lindex $pins 0] eq "vdd" || [lindex $pins 2] eq "vdd"} {
            incr branches
        }
    }
    return [expr {$branches * $ratio * $standby}]
}

package provide tresd::transresistor 0.1
