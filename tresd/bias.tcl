# ==============================================================================
# bias.tcl    Sizing of the reference mirrors srd_bias
# ==============================================================================

package require Tcl 8.6
package require tresd::kit
package require tresd::expander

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
    # (finding P10). XDN and XDP hold the level-shift bias nodes bn and bp
    # of the shared chain to their rails, and XHN and XHP its diode nodes
    # n5 and p6 (review R25).
    variable devices {
        XRP   reference_p  {ibias   ibias  vdd  vdd}
        XRC   reference_p  {rn      ibias  vdd  vdd}
        XRN   reference_n  {rn      rn     vss  vss}
        XRE   reference_n  {bias_e  rn     vss  vss}
        XDN   decouple_n   {vss     bn     vss  vss}
        XDP   decouple_p   {vdd     bp     vdd  vdd}
        XHN   hold_n       {vss     n5     vss  vss}
        XHP   hold_p       {vdd     p6     vdd  vdd}
    }

    variable ports {
        vdd     inout
        vss     inout
        ibias   in
        bias_e  out
        bn      inout
        bp      inout
        n5      inout
        p6      inout
    }

    # Decoupling of bn and bp. GM2's level shift hangs its gates on both
    # nodes, and with no decoupling the cutoff rose 26.5 % above its figure
    # with 1 nF on every shared node at tt on the schematic. With 7, 8, 10
    # and 20 pF on bn and bp alone it stood +1.1, +0.8, +0.4 and +0.4 %
    # off, and +0.6, +0.4, +0.2 and +0.5 % at fast_cold. n5 and p6 are held
    # by their diodes and the gates on them. A chain at twice the standby
    # gave +1.7 % with 10 pF, so it stays at I_SB. Above the node's pole the
    # hold is a divider of the level shift's gate against the decoupling, so
    # each gate takes hold_ratio times the level-shift gate on its own node,
    # GM2's XM3 on bn and XM4 on bp. With the level-shift feed on its own
    # diodes, a ratio of 18 against 27 moved the schematic's cutoff by -0.9 %
    # at tt and -1.4 % at fast_cold, and the default design then asks 2.0 pF
    # of XDN and 5.3 pF of XDP.
    variable hold_ratio         18.0

    # Gate capacitance of the 5 V devices in strong inversion, from an AC
    # run of a 10/10 nfet at V_GS = 2.0 V (2.89 fF/um2) and pfet at
    # V_SG = 2.2 V (2.81 fF/um2)
    variable gate_capacitance   2.85e-15

    # Gate drawn as fingers of one width and length
    variable decoupling_length  20.0
    variable decoupling_finger  16.0

    # Least V_GS over the threshold that keeps a decoupling gate inverted
    variable inversion_min      0.3

    # Hold of n5 and p6. After extraction, wiring beside GM2's signal nodes
    # put the cutoff 2.1 % to 2.7 % above its figure with 1 nF on every
    # shared node, at every corner. 2, 3 and 4 pF on both nodes left at
    # most 1.7, 0.7 and 1.4 %, and 8 pF, whose pole falls near the
    # cutoff, -3.6 %. Each gate puts its diode node's pole at
    # hold_ratio_pole times the cutoff or lower. Both gates sit in moderate
    # inversion, so no inversion margin applies to them, and each counts
    # its capacitance from AC runs of a 48/20 gate at tresd's n5 and p6 at
    # the five extreme corners and tt, 2.70 to 2.80 fF/um2 for XHN and
    # 1.88 to 1.92 fF/um2 for XHP.
    variable hold_ratio_pole    5.0
    variable hold_capacitance   {hold_n 2.76e-15  hold_p 1.90e-15}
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
    foreach {hold role device} {decouple_n replica_shift_n nfet  decouple_p replica_shift_p pfet} {
        if {![dict exists $cells srd_transresistor $role]} {
            return -code error "no size of role $role in srd_transresistor"
        }
        set gate [capacitance [dict get $cells srd_transresistor $role]]
        dict set sizes $hold [dict merge [dict create device $device] [decoupling $gate]]
    }
    return $sizes
}

# Fingers of the decoupling gate against a level-shift gate of the given
# capacitance
proc tresd::bias::decoupling {gate} {
    variable hold_ratio
    variable gate_capacitance
    if {![string is double -strict $gate] || !($gate > 0) || $gate > 1e30} {
        return -code error "gate capacitance '$gate' is not a positive number"
    }
    return [gate_fingers [expr {$hold_ratio * $gate / $gate_capacitance}]]
}

# Whole fingers of one width and length that reach a gate area in um2
proc tresd::bias::gate_fingers {area} {
    variable decoupling_length
    variable decoupling_finger
    set fingers [expr {max(1, int(ceil($area / ($decoupling_finger * $decoupling_length) - 1e-9)))}]
    return [dict create w [expr {$fingers * $decoupling_finger}] l $decoupling_length nf $fingers]
}

# Gates of XHN and XHP against the conductance of the diodes XM5 and XM6
# at tt, for a cutoff in Hz
proc tresd::bias::hold {table expander standby cutoff} {
    variable hold_ratio_pole
    variable hold_capacitance
    if {![string is double -strict $cutoff] || !($cutoff > 0) || $cutoff > 1e30} {
        return -code error "cutoff '$cutoff' is not a positive number"
    }
    set sizes [dict create]
    foreach {role diode device} {hold_n pair_n nfet  hold_p pair_p pfet} {
        set conductance [dict get [tresd::expander::point $table $expander $diode tt $standby] gm]
        set area [expr {$conductance / (2 * acos(-1) * $hold_ratio_pole * $cutoff * [dict get $hold_capacitance $role])}]
        dict set sizes $role [dict merge [dict create device $device] [gate_fingers $area]]
    }
    return $sizes
}

# Gate capacitance of a device of the given size in strong inversion, or
# of a hold role at its node, in F
proc tresd::bias::capacitance {size {role ""}} {
    variable gate_capacitance
    variable hold_capacitance
    set density $gate_capacitance
    if {[dict exists $hold_capacitance $role]} {
        set density [dict get $hold_capacitance $role]
    }
    return [expr {$density * [dict get $size w] * [dict get $size l]}]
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
# the pfet copy's drain on this cell's nfet diode. A decoupling gate's
# margin is its overdrive less inversion_min, on the expander's bn and bp
# and the threshold of the long level-shift diodes at the corner.
proc tresd::bias::margins {table sizes expander corner standby vdd} {
    variable inversion_min
    set reference_p [point $table $sizes reference_p $corner $standby]
    set reference_n [point $table $sizes reference_n $corner $standby]
    set cell_side [expr {$vdd - [dict get $reference_p vgs]}]
    set nodes [tresd::expander::voltages $table $expander $corner $standby $vdd]
    set stack_n [tresd::expander::point $table $expander stack_n $corner $standby]
    set stack_p [tresd::expander::point $table $expander stack_p $corner $standby]
    list \
        [list XRC reference_p [expr {$vdd - [dict get $reference_n vgs] - [dict get $reference_p saturation]}]] \
        [list XRE reference_n [expr {$cell_side - [dict get $reference_n saturation]}]] \
        [list XDN decouple_n  [expr {[dict get $nodes bn] - [dict get $stack_n vth] - $inversion_min}]] \
        [list XDP decouple_p  [expr {$vdd - [dict get $nodes bp] - [dict get $stack_p vth] - $inversion_min}]]
}

# One branch of the standby reference for each device that conducts from
# vdd, the decoupling gate left out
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
