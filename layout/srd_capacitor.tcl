# ==============================================================================
# srd_capacitor.tcl    Layout of the MIM array over its holding gates
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tresd]
package require tresd::capacitor

# The gates that hold bp and p6 form a pfet row under the vdd rail, those of
# bn and n5 an nfet row over vss, with their gate tracks in the channel
# between, run on to the left edge as ports.  One column of units sits over
# each finger, its plates inside the finger's poly and diffusion, so that
# rule capm.10 sees no edge under a plate.  One metal3 sheet joins the
# bottom plates and ties down to the vss rail; metal4 buses above and below
# every level of units join the top plates and end on a spine at each side.
namespace eval capacitor {
    variable cell  srd_capacitor
    variable upper_order {XDP XHP}
    variable lower_order {XDN XHN}
    variable gate_nets   {bn bp n5 p6}

    # Lengths in um
    variable rules {
        row_gap      2.40
        metal_clear  0.45
        margin       2.50
        port_reach   7.00
        port_length  4.00
        stub_width   2.00
        plate_reach  1.00
        tie_pitch    4.00
        side_min     2.00
        side_max     30.00
    }
}

proc capacitor::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc capacitor::check_unit {role size} {
    if {[dict get $size nf] != 1} {
        error "role $role has nf [dict get $size nf]; a MIM unit has one plate"
    }
    if {[dict get $size w] != [dict get $size l]} {
        error "role $role is [dict get $size w] by [dict get $size l] um; a unit is square"
    }
    set side [dict get $size w]
    if {$side < [rule side_min] || $side > [rule side_max]} {
        error "role $role has a side of $side um, outside the kit's [rule side_min] to [rule side_max] um"
    }
}

# Units and gates of the devices file, the units checked to join vcap and vss
proc capacitor::inputs {} {
    variable cell
    variable upper_order
    variable lower_order
    set sizes_path [layout::setting LAYOUT_SIZES build/tresd/$cell.dict]
    set path [file rootname $sizes_path].devices
    set table [layout::read_devices $path]

    set units {}
    set gates [dict create]
    dict for {name device} $table {
        if {[dict get $device kind] eq "mim"} {
            if {[list [dict get $device top] [dict get $device bottom]] ne {vcap vss}} {
                error "$path: unit $name joins [dict get $device top] and [dict get $device bottom], not vcap and vss"
            }
            lappend units $name
        } else {
            dict set gates $name $device
        }
    }
    if {![llength $units]} {
        error "devices file $path holds no MIM unit"
    }
    if {[lsort [dict keys $gates]] ne [lsort [concat $upper_order $lower_order]]} {
        error "the rows place {[lsort [concat $upper_order $lower_order]]} but $path holds {[lsort [dict keys $gates]]}"
    }
    set roles [lsort -unique [lmap name $units {dict get $table $name role}]]
    if {[llength $roles] != 1} {
        error "the units have roles [join $roles {, }]; an array takes one"
    }
    set unit_role [lindex $roles 0]
    set sizes [layout::read_sizes $sizes_path [concat $unit_role [layout::roles $gates]]]
    check_unit $unit_role [dict get $sizes $unit_role]
    return [list $gates $sizes [lsort -dictionary $units] [dict get $sizes $unit_role w]]
}

# The pfet gates split into fingers of one each, every finger in a ring of
# its own, so that no p-diffusion lies past LU.3's 15 um from an n-tap.
# Returns the table, the sizes and both rows' orders.
proc capacitor::split {gates sizes} {
    variable upper_order
    variable lower_order
    set orders {}
    foreach order [list $upper_order $lower_order] {
        set names {}
        foreach name $order {
            set device [dict get $gates $name]
            set size [dict get $sizes [dict get $device role]]
            if {[dict get $device kind] ne "pfet" || [dict get $size nf] == 1} {
                lappend names $name
                continue
            }
            set role "[dict get $device role]_finger"
            dict set sizes $role [dict create w [layout::finger_width $size] l [dict get $size l] nf 1]
            dict unset gates $name
            for {set finger 1} {$finger <= [dict get $size nf]} {incr finger} {
                dict set gates ${name}_$finger [dict replace $device role $role]
                lappend names ${name}_$finger
            }
        }
        lappend orders $names
    }
    return [list $gates $sizes {*}$orders]
}

# Centres of the units over the fingers, one level at a time over every
# finger that holds one more with gate_margin to spare, upper row first,
# so that both rows carry units as tresd counts them
proc capacitor::unit_places {gates sizes rows count side upper_order lower_order} {
    set margin $tresd::capacitor::gate_margin
    set gap    $tresd::capacitor::unit_gap
    if {$side > [tresd::capacitor::side_max] + 1e-9} {
        error "a unit of $side um is wider than a finger carries, [format %.2f [tresd::capacitor::side_max]] um"
    }

    set fingers {}
    foreach row {upper lower} order [list $upper_order $lower_order] {
        set y [dict get $rows $row y]
        foreach name $order {
            set size [dict get $sizes [dict get $gates $name role]]
            set width [layout::finger_width $size]
            set stack [expr {int(floor(($width - 2.0 * $margin + $gap) / ($side + $gap) + 1e-6))}]
            set x [dict get $rows $row centres $name]
            foreach offset [dict get [layout::terminals $size] gate] {
                lappend fingers [list [expr {$x + $offset}] $y $stack]
            }
        }
    }
    set levels [dict create]
    set placed 0
    for {set level 0} {$placed < $count} {incr level} {
        set more 0
        foreach finger $fingers {
            if {$placed < $count && [lindex $finger 2] > $level} {
                dict lappend levels $finger $level
                incr placed
                set more 1
            }
        }
        if {!$more} {
            break
        }
    }
    set places {}
    dict for {finger taken} $levels {
        lassign $finger x y
        set stack [llength $taken]
        foreach level $taken {
            lappend places [list $x [expr {$y + ($level - ($stack - 1) / 2.0) * ($side + $gap)}]]
        }
    }
    if {[llength $places] < $count} {
        error "the fingers carry [llength $places] units of $side um, short of the $count units of the array"
    }
    return [lrange $places 0 [expr {$count - 1}]]
}

proc capacitor::draw {} {
    variable cell
    variable gate_nets
    set gds_folder [layout::setting LAYOUT_GDS build/gds]
    set mag_folder [layout::setting LAYOUT_MAG build/mag]
    file delete [file join $gds_folder $cell.gds]

    lassign [inputs] gates sizes units side
    lassign [split $gates $sizes] gates sizes upper_order lower_order
    layout::begin $cell

    # Gate rows, every gate track run on past the rows' left end to a port
    set unit [layout::generate mim [list w $side l $side]]
    lassign [layout::extent $unit] unit_left - unit_right
    set reach [dict create]
    foreach net $gate_nets {
        dict set reach $net [rule port_reach]
    }
    lassign [layout::draw_rows $gates $sizes $upper_order $lower_order $reach] rails tracks rows
    set places [unit_places $gates $sizes $rows [llength $units] $side $upper_order $lower_order]

    # Units
    lassign [cellname list property $unit FIXED_BBOX] fixed_left - fixed_right
    set plate_offset [layout::micron [expr {($fixed_left + $fixed_right) / 2.0}]]
    set half [expr {$side / 2.0}]
    foreach name $units place $places {
        lassign $place x y
        layout::place $unit $name [expr {$x - $plate_offset}] $y
    }

    # Bottom plates, tied down to the vss rail, the sheet clear of the ports
    set xs [lmap place $places {lindex $place 0}]
    set ys [lmap place $places {lindex $place 1}]
    set sheet_left [expr {min([tcl::mathfunc::min {*}$xs] - $plate_offset + $unit_left - [rule margin],
                              [lindex [dict get $rails vss] 0], [lindex [dict get $rails vdd] 0])}]
    set right  [expr {[tcl::mathfunc::max {*}$xs] - $plate_offset + $unit_right + [rule margin]}]
    set top    [expr {[tcl::mathfunc::max {*}$ys] + $half + [rule margin]}]
    lassign [dict get $rails vss] vss_left vss_bottom vss_right vss_top
    set bottom $vss_bottom
    set clear  [rule metal_clear]
    layout::rect metal3 $sheet_left $bottom $right $top
    set y [expr {($vss_bottom + $vss_top) / 2.0}]
    for {set x [expr {$vss_left + 1.0}]} {$x < $vss_right - 1.0} {set x [expr {$x + [rule tie_pitch]}]} {
        layout::square metal2 $x $y 0.48
        layout::square via1 $x $y 0.26
        layout::square via2 $x $y 0.28
    }

    # Top plates
    set bus [expr {[rule row_gap] - 2 * $clear}]
    set levels [lsort -real -unique $ys]
    set buses {}
    foreach level $levels {
        lappend buses [expr {$level - $half - $clear - $bus / 2.0}] [expr {$level + $half + $clear + $bus / 2.0}]
    }
    set buses [lsort -real -unique [lmap y $buses {format %.3f $y}]]
    set spine_left  [expr {$sheet_left + [rule margin] / 2.0 - $bus / 2.0}]
    set spine_right [expr {$right - [rule margin] / 2.0 + $bus / 2.0}]
    set low  [expr {min([lindex $buses 0] - $bus / 2.0, $vss_top + [rule margin])}]
    set high [expr {[lindex $buses end] + $bus / 2.0}]
    foreach y $buses {
        layout::rect metal4 $spine_left [expr {$y - $bus / 2.0}] $spine_right [expr {$y + $bus / 2.0}]
    }
    foreach x [list $spine_left $spine_right] {
        layout::rect metal4 [expr {$x - $bus / 2.0}] $low [expr {$x + $bus / 2.0}] $high
    }
    set reach_y   [expr {$half - [rule plate_reach]}]
    set half_stub [expr {[rule stub_width] / 2.0}]
    foreach place $places {
        lassign $place x y
        layout::rect metal4 [expr {$x - $half_stub}] [expr {$y - $half - $clear}] \
                            [expr {$x + $half_stub}] [expr {$y - $reach_y}]
        layout::rect metal4 [expr {$x - $half_stub}] [expr {$y + $reach_y}] \
                            [expr {$x + $half_stub}] [expr {$y + $half + $clear}]
    }

    # Ports
    layout::label_port vcap 1 metal4 [expr {$spine_left - $bus / 2.0}] $low [expr {$spine_left + $bus / 2.0}] $high
    layout::label_port vss  2 metal1 {*}[dict get $rails vss]
    layout::label_port vdd  3 metal1 {*}[dict get $rails vdd]
    set index 3
    foreach net $gate_nets {
        lassign [dict get $tracks $net] x1 y1 x2 y2
        layout::label_port $net [incr index] metal2 $x1 $y1 [expr {$x1 + [rule port_length]}] $y2
    }

    puts [layout::size_report $cell]
    layout::write $cell $gds_folder $mag_folder
}

if {[catch capacitor::draw message]} {
    puts stderr "srd_capacitor: $message"
    exit 1
}
exit 0
