# ==============================================================================
# srd_bias.tcl    Layout of the standby reference mirrors
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# Each diode beside its copy, and the gate capacitors of bp, bn, p6 and n5
# at the ends of the rows on their own rails.
namespace eval bias {
    variable cell  srd_bias

    variable upper_order {XRP XRC XDP XHP}
    variable lower_order {XRE XRN XDN XHN}

    variable ports  {vdd vss ibias bias_e bn bp n5 p6}
    variable probes {rn}
}

if {[catch {layout::two_rows $bias::cell $bias::upper_order $bias::lower_order \
                $bias::ports $bias::probes} message]} {
    puts stderr "srd_bias: $message"
    exit 1
}
exit 0
