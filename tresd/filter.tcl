# ==============================================================================
# filter.tcl    Top cell srd_lpf1 and its connections
# ==============================================================================

package require Tcl 8.6

namespace eval tresd::filter {

    variable ports {
        vdd    inout
        vss    inout
        iin    in
        iout   out
        itune  in
        ibias  in
    }

    # Instances with their nets in the cell's port order. GM1 compares the
    # followers into it, vg of the expander on inn and vxg of GM2 on inp,
    # and drives the capacitor node. GM2 runs on the expander's reference
    # chain through n5, bn, bp, nd and pf, and the gates under the MIM
    # array hold n5, bn, bp and p6.
    variable instances {
        XB  srd_bias            {vdd vss ibias bias_e bp}
        XE  srd_expander        {vdd vss bias_e vcap vin vg n5 gp iout bn bp p6 nd pf}
        XR  srd_transresistor   {vdd vss iin vxs vxg n5 bn bp nd pf}
        XT  srd_transconductor  {vdd vss itune vxg vg vcap}
        XC  srd_capacitor       {vcap vss vdd bn bp n5 p6}
    }
}

package provide tresd::filter 0.1
