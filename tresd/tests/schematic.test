# ==============================================================================
# schematic.test    The written schematic netlists to the planned devices
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

test schematic-tool "xschem is installed" -body {
    expr {[auto_execok xschem] ne ""}
} -result 1

proc netlist {schematic folder} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    exec xschem -n -s -q -x --rcfile $rcfile --tcl {set top_subckt 1; set lvs_netlist 1} \
        -o $folder $schematic 2>@1
    set channel [open [file join $folder [file rootname [file tail $schematic]].spice]]
    set text [read $channel]
    close $channel
    return $text
}

# Cell, its devices, the design key of its sizes and its port line
set cells [list \
    srd_expander        $tresd::expander::devices        sizes      "vdd vss ibias vcap vin vg n5 gp out fb" \
    srd_transresistor   [tresd::transresistor::devices]  replica    "vdd vss ibias vx vxs vxg sink" \
    srd_transconductor  $tresd::transconductor::devices  gm1_sizes  "vdd vss itune inp inn out"]

foreach {cell devices key ports} $cells {
    test schematic-netlist-$cell "every device of $cell lands on its planned nets and size" -constraints xschem -body {
        set folder [scratch]
        set design [tresd_size $folder]
        set text [netlist [file join $folder xschem $cell.sch] $folder]
        set wrong {}
        foreach {name role pins} $devices {
            set size [dict get $design $key $role]
            set expected [format "%s %s sky130_fd_pr__%s_g5v0d10v5 L=%s W=%s nf=%d m=1" \
                              $name [join $pins] [dict get $size device] [dict get $size l] [dict get $size w] [dict get $size nf]]
            if {[string first $expected $text] < 0} {
                lappend wrong $name
            }
        }
        list $wrong [regexp -line "^\\.subckt $cell $ports\$" $text]
    } -result {{} 1}

    test schematic-device-count-$cell "the netlist of $cell holds the planned devices and no more" -constraints xschem -body {
        set folder [scratch]
        tresd_size $folder
        set text [netlist [file join $folder xschem $cell.sch] $folder]
        expr {[regexp -all -line {^X} $text] == [llength $devices] / 3}
    } -result 1
}

test schematic-fingers "a wide role is split into fingers of 20 um at most" -constraints xschem -body {
    set folder [scratch]
    set design [tresd_size $folder]
    set size [dict get $design gm1_sizes output_p]
    set text [netlist [file join $folder xschem srd_transconductor.sch] $folder]
    list [expr {[dict get $size w] / [dict get $size nf] <= 20.0}] [expr {[dict get $size nf] > 1}] \
        [regexp -line "^XPO out dc vdd vdd \\S+ L=\\S+ W=[dict get $size w] nf=[dict get $size nf] m=1\$" $text]
} -result {1 1 1}

cleanupTests
