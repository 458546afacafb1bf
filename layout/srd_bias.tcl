# ==============================================================================
# srd_bias.tcl    Layout of the reference and tuning mirrors
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# Mirror halves side by side, the diode beside its copy, and the standby
# sink XRN between its two copies XRE and XRR.
namespace eval bias {
    variable cell  srd_bias

    variable upper_order {XRP XRC XUC XUP}
    variable lower_order {XRE XRN XRR XUN XUO}

    variable ports  {vdd vss ibias itune bias_e bias_r tune}
    variable probes {rn un}
}

if {[catch {layout::two_rows $bias::cell $bias::upper_order $bias::lower_order \
                $bias::ports $bias::probes} message]} {
    puts stderr "srd_bias: $message"
    exit 1
}
exit 0
