# ==============================================================================
# srd_transresistor.tcl    Layout of GM2, the expander's replica
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# The expander's rows less XF1 and XF2, so that the followers and sinks keep
# the neighbours of the expander's copies they are matched against.
namespace eval transresistor {
    variable cell  srd_transresistor

    variable upper_order {XPB XPS XPT1 XPT2 XM2 XM6 well XM8 well XM4}
    variable lower_order {XM7 XM3 XNB1 XNB2 XM1 XMF XNF XMG XNG XM5 XNS}

    variable ports  {vdd vss ibias vx vxs vxg sink}
    variable probes {bn n5 p6 bp gp}
}

if {[catch {layout::two_rows $transresistor::cell $transresistor::upper_order $transresistor::lower_order \
                $transresistor::ports $transresistor::probes} message]} {
    puts stderr "srd_transresistor: $message"
    exit 1
}
exit 0
