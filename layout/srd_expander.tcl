# ==============================================================================
# srd_expander.tcl    Layout of the class-AB expander
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

namespace eval expander {
    variable cell  srd_expander

    # Matched groups side by side in one orientation, and XM8 and XM4 in
    # wells of their own tied to their sources
    variable upper_order {XPB XPS XPT1 XPT2 XM2 XF2 XM6 well XM8 well XM4}
    variable lower_order {XM7 XM3 XNB1 XNB2 XM1 XF1 XMF XNF XM5 XNS}

    variable ports  {vdd vss ibias vcap vin gp out fb}
    variable probes {bn n5 p6 bp}
}

proc expander::build {} {
    variable cell
    variable upper_order
    variable lower_order
    variable ports
    variable probes

    # LAYOUT_SIZES, LAYOUT_GDS, LAYOUT_MAG override build/tresd/srd_expander.dict, build/gds, build/mag
    set sizes_path [layout::setting LAYOUT_SIZES build/tresd/$cell.dict]
    set devices_path [file rootname $sizes_path].devices
    set gds_folder [layout::setting LAYOUT_GDS build/gds]
    set mag_folder [layout::setting LAYOUT_MAG build/mag]
    file delete [file join $gds_folder $cell.gds]

    set table [layout::read_devices $devices_path]
    set sizes [layout::read_sizes $sizes_path [layout::roles $table]]
    set placed [lsearch -all -inline -exact -not [concat $upper_order $lower_order] well]
    if {[lsort $placed] ne [lsort [dict keys $table]]} {
        error "the rows place {[lsort $placed]} but $devices_path holds {[lsort [dict keys $table]]}"
    }
    layout::begin $cell

    # Devices
    set cells [dict merge [layout::row_cells $table $sizes $upper_order] \
                          [layout::row_cells $table $sizes $lower_order]]

    # Columns, the lower row centred under the upper
    set upper [layout::row_centres $upper_order $cells 0]
    set lower [layout::row_centres $lower_order $cells 0]
    lassign [layout::row_outline $upper $cells] upper_left upper_right
    lassign [layout::row_outline $lower $cells] lower_left lower_right
    set spare [expr {($upper_right - $upper_left) - ($lower_right - $lower_left)}]
    set shift [expr {round($spare * 50) / 100.0}]
    dict for {name x} $lower {
        dict set lower $name [expr {$x + $shift}]
    }

    # Terminals
    set upper_terminals [layout::row_terminals $table $sizes $cells $upper vdd -1]
    set lower_terminals [layout::row_terminals $table $sizes $cells $lower vss 1]
    dict lappend upper_terminals pins {*}[layout::rail_pins $upper_terminals vdd [dict get $lower_terminals pins]]
    dict lappend lower_terminals pins {*}[layout::rail_pins $lower_terminals vss [dict get $upper_terminals pins]]
    set pins {}
    foreach pin [dict get $upper_terminals pins] {
        lappend pins [list {*}[lrange $pin 0 1] above]
    }
    foreach pin [dict get $lower_terminals pins] {
        lappend pins [list {*}[lrange $pin 0 1] below]
    }
    set plan [layout::channel_plan $pins]

    # Heights from the bottom up
    set tap        [expr {[dict get $sky130::ruleset contact_size] / 2.0 + [dict get $sky130::ruleset diff_surround]}]
    set rail       [layout::rule rail_width]
    set rail_gap   [layout::rule rail_gap]
    set lower_half [expr {[layout::row_height $lower $cells] / 2.0}]
    set upper_half [expr {[layout::row_height $upper $cells] / 2.0}]

    set lower_y    [expr {$rail + $rail_gap + $tap + $lower_half}]
    set bottom     [expr {$lower_y + $lower_half + $tap}]
    set top        [expr {$bottom + [layout::channel_height $plan]}]
    set upper_y    [expr {$top + $tap + $upper_half}]
    set vdd_y      [expr {$upper_y + $upper_half + $tap + $rail_gap}]

    # Placement
    dict for {name x} $upper {
        layout::place [dict get $cells $name] $name $x $upper_y
    }
    dict for {name x} $lower {
        layout::place [dict get $cells $name] $name $x $lower_y
    }

    # Rails
    lassign [layout::row_outline [dict merge $upper $lower] $cells] left right
    set rails [dict create \
        vdd [list $left $vdd_y $right [expr {$vdd_y + $rail}]] \
        vss [list $left 0      $right $rail]]
    layout::rect metal1 {*}[dict get $rails vdd]
    layout::rect metal1 {*}[dict get $rails vss]
    layout::row_rail $upper_terminals $upper_y [expr {$vdd_y + $rail / 2.0}]
    layout::row_rail $lower_terminals $lower_y [expr {$rail / 2.0}]

    # Channel
    set pins {}
    foreach pin [dict get $upper_terminals pins] {
        lassign $pin net x offset
        lappend pins [list $net $x above [expr {$upper_y + $offset}]]
    }
    foreach pin [dict get $lower_terminals pins] {
        lassign $pin net x offset
        lappend pins [list $net $x below [expr {$lower_y + $offset}]]
    }
    set tracks [layout::channel_draw $plan $pins $top]

    # Labels
    set index 0
    foreach net $ports {
        if {[dict exists $rails $net]} {
            layout::label_port $net [incr index] metal1 {*}[dict get $rails $net]
        } else {
            layout::label_port $net [incr index] metal2 {*}[dict get $tracks $net]
        }
    }
    foreach net $probes {
        layout::label_net $net metal2 {*}[dict get $tracks $net]
    }

    puts [layout::size_report $cell]
    layout::write $cell $gds_folder $mag_folder
}

if {[catch {expander::build} message]} {
    puts stderr "srd_expander: $message"
    exit 1
}
exit 0
