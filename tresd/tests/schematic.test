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

# Cell, its devices as drawn, the design key of its sizes and its port line
set cells [list \
    srd_expander        $tresd::expander::devices        sizes      "vdd vss ibias vcap vin vg n5 gp out bn bp p6 nd pf" \
    srd_transresistor   [concat [tresd::transresistor::devices] $tresd::transresistor::gates]  gm2_sizes  "vdd vss vx vxs vxg n5 bn bp nd pf" \
    srd_transconductor  $tresd::transconductor::devices  gm1_sizes  "vdd vss itune inp inn out" \
    srd_bias            $tresd::bias::devices            bias       "vdd vss ibias bias_e bp"]

# The stacks of the default design are drawn out
set default [tresd_size [scratch]]
set drawn [dict create]
foreach {cell devices key ports} $cells {
    dict set drawn $cell [tresd::expander::drawn $devices [dict get $default $key]]
}

foreach {cell devices key ports} $cells {
    set devices [dict get $drawn $cell]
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

test schematic-netlist-srd_capacitor "every MIM unit of srd_capacitor lands on vcap and vss at its size" -constraints xschem -body {
    set folder [scratch]
    set design [tresd_size $folder]
    set side [dict get $design capacitor side]
    set text [netlist [file join $folder xschem srd_capacitor.sch] $folder]
    list [regexp -all -line "^XC\\d+ vcap vss sky130_fd_pr__cap_mim_m3_1 W=$side L=$side m=1\$" $text] \
        [regexp -line {^\.subckt srd_capacitor vcap vss vdd bn bp n5 p6$} $text]
} -result {15 1}

test schematic-gates-srd_capacitor "every holding gate of srd_capacitor lands on its planned nets and size" -constraints xschem -body {
    set folder [scratch]
    set design [tresd_size $folder]
    set text [netlist [file join $folder xschem srd_capacitor.sch] $folder]
    set wrong {}
    foreach {name role pins} $tresd::capacitor::gates {
        set size [dict get $design capacitor gates $role]
        set expected [format "%s %s sky130_fd_pr__%s_g5v0d10v5 L=%s W=%s nf=%d m=1" \
                          $name [join $pins] [dict get $size device] [dict get $size l] [dict get $size w] [dict get $size nf]]
        if {[string first $expected $text] < 0} {
            lappend wrong $name
        }
    }
    list $wrong [regexp -all -line {^X} $text]
} -result {{} 19}

# The top netlist carries each cell's subcircuit once, found through the
# symbols that tresd writes beside the schematics.
test schematic-netlist-srd_lpf1 "the top netlist places the five cells on their nets" -constraints xschem -body {
    set folder [scratch]
    tresd_size $folder
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set library [file join $folder xschem]
    exec xschem -n -s -q -x --rcfile $rcfile --tcl "set top_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$library" \
        -o $folder [file join $library srd_lpf1.sch] 2>@1
    set channel [open [file join $folder srd_lpf1.spice]]
    set text [read $channel]
    close $channel
    set missing {}
    foreach {name cell nets} $tresd::filter::instances {
        if {![regexp -line "^$name [join $nets] $cell\$" $text]} {
            lappend missing $name
        }
    }
    list $missing [regexp -line {^\.subckt srd_lpf1 vdd vss iin iout itune ibias$} $text] \
        [regexp -all -line {^\.subckt } $text] [string match "*IS MISSING*" $text]
} -result {{} 1 6 0}

test schematic-fingers "a wide role is split into fingers of 20 um at most" -constraints xschem -body {
    set folder [scratch]
    set design [tresd_size $folder]
    set size [dict get $design gm1_sizes output_p]
    set text [netlist [file join $folder xschem srd_transconductor.sch] $folder]
    list [expr {[dict get $size w] / [dict get $size nf] <= 20.0}] [expr {[dict get $size nf] > 1}] \
        [regexp -line "^XPO out dc vdd vdd \\S+ L=\\S+ W=[dict get $size w] nf=[dict get $size nf] m=1\$" $text]
} -result {1 1 1}

cleanupTests
