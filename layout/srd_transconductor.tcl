# ==============================================================================
# srd_transconductor.tcl    Layout of GM1, the pfet transconductor
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# The input pair in common centroid, A B B A, in one n-well of its own tied
# to the common source cs.  Mirror halves sit side by side.
namespace eval transconductor {
    variable cell  srd_transconductor

    variable upper_order {XTB XT1 XT2 well XIA1 XIB1 XIB2 XIA2 well XPM XPC XPO}
    variable lower_order {XNC XNA XNB XNO}

    variable ports  {vdd vss itune inp inn out}
    variable probes {cs da db dc x}
}

if {[catch {layout::two_rows $transconductor::cell $transconductor::upper_order $transconductor::lower_order \
                $transconductor::ports $transconductor::probes} message]} {
    puts stderr "srd_transconductor: $message"
    exit 1
}
exit 0
