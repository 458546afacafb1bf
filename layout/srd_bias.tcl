# ==============================================================================
# srd_bias.tcl    Layout of the standby reference mirrors
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# Each diode beside its copy
namespace eval bias {
    variable cell  srd_bias

    variable upper_order {XRP XRC XDB}
    variable lower_order {XRE XRN}

    variable ports  {vdd vss ibias bias_e bp}
    variable probes {rn}
}

if {[catch {layout::two_rows $bias::cell $bias::upper_order $bias::lower_order \
                $bias::ports $bias::probes} message]} {
    puts stderr "srd_bias: $message"
    exit 1
}
exit 0
