# ==============================================================================
# srd_transresistor.tcl    Layout of GM2, the expander's replica
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# The expander's rows less the reference chain, which GM2 shares, so that
# the signal path keeps the order of the expander's copies it is matched
# against.  The gate that holds bp, XDG, fills the pfet row from its left.
namespace eval transresistor {
    variable cell  srd_transresistor

    variable upper_order {XDG XPT1 XPT2 XM2 well XM4}
    variable lower_order {XM3 XNB1 XNB2 XM1 XMF XNF XMG XNG}

    variable ports  {vdd vss vx vxs vxg n5 bn bp nd pf}
    variable probes {gp}
}

if {[catch {layout::two_rows $transresistor::cell $transresistor::upper_order $transresistor::lower_order \
                $transresistor::ports $transresistor::probes} message]} {
    puts stderr "srd_transresistor: $message"
    exit 1
}
exit 0
