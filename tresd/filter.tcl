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
    # and drives the capacitor node. GM2's follower sink shares the
    # expander's n5 (finding P9).
    #
    # Tie the expander's output copy fb to vdd. It serves the cell bench
    # alone, and left open it swings rail to rail, so that the Miller
    # capacitance of XF1 and XF2 loaded vin and gp and put the cutoff
    # at -33 % on the schematic (finding P10).
    variable instances {
        XB  srd_bias            {vdd vss ibias bias_e bias_r}
        XE  srd_expander        {vdd vss bias_e vcap vin vg n5 gp iout vdd}
        XR  srd_transresistor   {vdd vss bias_r iin vxs vxg n5}
        XT  srd_transconductor  {vdd vss itune vxg vg vcap}
        XC  srd_capacitor       {vcap vss}
    }
}

package provide tresd::filter 0.1
