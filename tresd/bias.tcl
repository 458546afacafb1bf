# ==============================================================================
# bias.tcl    Sizing of the reference mirrors srd_bias
# ==============================================================================

package require Tcl 8.6
package require tresd::kit
package require tresd::expander
package require tresd::capacitor

namespace eval tresd::bias {
    namespace export size

    # Each reference role takes the size of the cell role whose diode it
    # faces, so that both ends of every mirror run at one density. The fit
    # role is the base role, at the same length.
    variable bases {
        reference_p  {cell srd_expander  role mirror_p}
        reference_n  {cell srd_expander  role mirror_n}
    }

    # Devices in schematic order, as drain gate source body. The ibias pin
    # meets a pfet diode from vdd, and one nfet copy draws I_SB out of the
    # expander's diode XPB, whose chain serves GM2 too. The tuning current
    # needs no stage here: itune is GM1's own diode, since each stage's
    # drain voltage mismatch added 5 % to 6 % to the tail on the schematic
    # (finding P10). The gates that hold the chain's nodes lie under the MIM
    # array, in srd_capacitor, save XDB, which adds to bp's hold beside the
    # mirrors.
    variable devices {
        XRP   reference_p  {ibias   ibias  vdd  vdd}
        XRC   reference_p  {rn      ibias  vdd  vdd}
        XRN   reference_n  {rn      rn     vss  vss}
        XRE   reference_n  {bias_e  rn     vss  vss}
        XDB   decouple_p   {vdd     bp     vdd  vdd}
    }

    variable ports {
        vdd     inout
        vss     inout
        ibias   in
        bias_e  out
        bp      inout
    }

    # Hold of bp. GM2's level shift couples into bp, and with bp held by
    # the array's XDP and GM2's XDG alone (12.2 pF) the extracted cutoff
    # stood 2.3 % at tt and 2.9 % at fast_cold under its figure with 1 nF
    # on every shared node. 2.9, 4.3 and 6 pF more on bp left -1.7 and
    # -2.1 %, -1.4 and -1.8 %, and -1.2 and -1.5 %. bp's gates together
    # therefore take bp_ratio times GM2's XM4 gate, and XDB takes what the
    # others leave, in fingers no wider than keep srd_bias within GM2's
    # height. With the level shift's feed in stacks of two, 56 times left
    # -2.03 % at tt, and 1.5, 2 and 3 pF more on bp -1.73, -1.64 and
    # -1.48 %. 59 times fills the five fingers that 56 times takes.
    variable bp_ratio        59.0
    variable finger_min      2.0
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

proc tresd::bias::base {role} {
    variable bases
    if {![dict exists $bases $role]} {
        return -code error "role '$role' is not a bias role"
    }
    return [dict get $bases $role role]
}

# cells maps each cell name to its role sizes
proc tresd::bias::size {cells} {
    variable bases
    set sizes [dict create]
    dict for {name entry} $bases {
        dict with entry {}
        if {![dict exists $cells $cell $role]} {
            return -code error "no size of role $role in $cell"
        }
        dict set sizes $name [dict get $cells $cell $role]
    }
    return $sizes
}

# XDB's fingers for the capacitance still needed on bp, each at most width
# wide
proc tresd::bias::decoupling {need width} {
    variable finger_min
    set length $tresd::capacitor::gate_length
    if {![string is double -strict $need] || ![string is double -strict $width] || $width < $finger_min} {
        return -code error "no finger of XDB fits: need '$need' F, width '$width' um"
    }
    set count  [tresd::capacitor::fingers $need decouple_p $width]
    set finger [expr {max($finger_min, ceil(100.0 * $need / ([tresd::capacitor::density decouple_p] * $length * $count)) / 100.0)}]
    dict create decouple_p [dict create device pfet w [expr {round($count * $finger * 100) / 100.0}] \
                                l $length nf $count]
}

# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

proc tresd::bias::point {table sizes role corner current} {
    set size [dict get $sizes $role]
    set at   [tresd::kit::point $table [base $role] $corner $current [dict get $size w] [dict get $size l]]
    dict set at saturation [expr {2.0 * $current / [dict get $at gm]}]
    return $at
}

# The copy's drain sits on the expander's pfet diode, V_SG below vdd, and
# the pfet copy's drain on this cell's nfet diode.
proc tresd::bias::margins {table sizes corner standby vdd} {
    set reference_p [point $table $sizes reference_p $corner $standby]
    set reference_n [point $table $sizes reference_n $corner $standby]
    set cell_side [expr {$vdd - [dict get $reference_p vgs]}]
    list \
        [list XRC reference_p [expr {$vdd - [dict get $reference_n vgs] - [dict get $reference_p saturation]}]] \
        [list XRE reference_n [expr {$cell_side - [dict get $reference_n saturation]}]]
}

# One branch of the standby reference for each device that conducts from
# vdd
proc tresd::bias::supply_current {standby} {
    variable devices
    set branches 0
    foreach {name role pins} $devices {
        lassign $pins drain gate source
        if {$source eq "vdd" && $drain ne "vdd"} {
            incr branches
        }
    }
    return [expr {$branches * $standby}]
}

package provide tresd::bias 0.1
