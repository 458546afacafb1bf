# ==============================================================================
# srd_expander.tcl    Layout of the class-AB expander
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

namespace eval expander {
    variable cell  srd_expander

    # Matched groups side by side in one orientation.  XPD stands beside its
    # copies XPT1 and XPT2, and XND between its copies XNP and XNB1 XNB2.
    # XM8 and XM4 sit in wells of their own tied to their sources.  The rest
    # of the reference chain sits at the row ends, its nfets all at the left,
    # so that srd_transresistor, which lacks it, gives the signal path the
    # same order and ends its nfet row with the followers XMG and XNG too.
    # The later devices of the stacks XM7 and XM3 follow their first.
    variable upper_order {XPB XPS XPN XPD XPT1 XPT2 XM2 XM6 well XM8 well XM4}
    variable lower_order {XM5 XNS XM7 XM3 XNP XND XNB1 XNB2 XM1 XMF XNF XMG XNG}

    variable ports  {vdd vss ibias vcap vin vg n5 gp out bn bp p6 nd pf}
    variable probes {}
}

if {[catch {layout::two_rows $expander::cell $expander::upper_order $expander::lower_order \
                $expander::ports $expander::probes left} message]} {
    puts stderr "srd_expander: $message"
    exit 1
}
exit 0
