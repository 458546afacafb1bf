# ==============================================================================
# srd_capacitor.tcl    Layout of the MIM capacitor array
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tresd capacitor.tcl]

# Units in a grid of more rows than columns, the right half mirrored so that
# each unit's bottom-plate contact faces the middle and its top plate the
# nearer side.  One metal3 sheet joins the bottom plates; metal4 buses above
# and below every row join the top plates and end on a spine at each side.
namespace eval capacitor {
    variable cell  srd_capacitor
    variable ports {vcap vss}

    # Lengths in um
    variable rules {
        column_gap   1.20
        row_gap      2.40
        metal_clear  0.45
        margin       2.50
        stub_width   2.00
        plate_reach  1.00
        side_min     2.00
        side_max     30.00
    }
}

proc capacitor::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# Device table by name, "name role mim top bottom", top plate first
proc capacitor::read_units {path} {
    variable ports
    set table [dict create]
    foreach {number line} [layout::entries $path devices] {
        if {[catch {llength $line} count] || $count != 5} {
            error "$path line $number is garbled: $line"
        }
        lassign $line name role kind top bottom
        if {$kind ne "mim"} {
            error "$path line $number has a bad device kind: $kind"
        }
        if {[list $top $bottom] ne $ports} {
            error "$path line $number joins $top and $bottom, not [join $ports { and }]"
        }
        if {[dict exists $table $name]} {
            error "$path line $number repeats device $name"
        }
        dict set table $name $role
    }
    if {![dict size $table]} {
        error "devices file $path holds no device"
    }
    return $table
}

proc capacitor::check_size {role size} {
    if {[dict get $size nf] != 1} {
        error "role $role has nf [dict get $size nf]; a MIM unit has one plate"
    }
    foreach key {w l} {
        set value [dict get $size $key]
        if {$value < [rule side_min] || $value > [rule side_max]} {
            error "role $role has $key $value um, outside the kit's [rule side_min] to [rule side_max] um"
        }
    }
}

# The array's rows and columns by tresd's own rule, so that every count
# tresd writes can be drawn
proc capacitor::layout_grid {count} {
    set grid [tresd::capacitor::grid $count]
    if {$grid eq ""} {
        error "$count units make no near-square array"
    }
    return $grid
}

proc capacitor::draw {} {
    variable cell
    variable ports
    set gds_folder [layout::setting LAYOUT_GDS build/gds]
    set mag_folder [layout::setting LAYOUT_MAG build/mag]
    file delete [file join $gds_folder $cell.gds]

    set sizes_path [layout::setting LAYOUT_SIZES build/tresd/$cell.dict]
    set table [read_units [file rootname $sizes_path].devices]
    set roles [lsort -unique [dict values $table]]
    if {[llength $roles] != 1} {
        error "the units have roles [join $roles {, }]; an array takes one"
    }
    set role  [lindex $roles 0]
    set size  [dict get [layout::read_sizes $sizes_path $roles] $role]
    check_size $role $size
    lassign [layout_grid [dict size $table]] rows columns

    layout::begin $cell
    set unit [layout::generate mim [list w [dict get $size w] l [dict get $size l]]]
    lassign [layout::extent $unit] unit_left unit_bottom unit_right unit_top
    lassign [cellname list property $unit FIXED_BBOX] fixed_left - fixed_right
    set half_width  [expr {($unit_right - $unit_left) / 2.0}]
    set half_height [expr {($unit_top - $unit_bottom) / 2.0}]
    set plate_offset [layout::micron [expr {($fixed_left + $fixed_right) / 2.0}]]
    set pitch_x [expr {2 * $half_width + [rule column_gap]}]
    set pitch_y [expr {2 * $half_height + [rule row_gap]}]

    # Units
    set names [lsort -dictionary [dict keys $table]]
    set plates {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {($row - ($rows - 1) / 2.0) * $pitch_y}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {($column - ($columns - 1) / 2.0) * $pitch_x}]
            set name [lindex $names [expr {$row * $columns + $column}]]
            if {$x > 0} {
                layout::place $unit $name $x $y h
                lappend plates [list [expr {$x - $plate_offset}] $y]
            } else {
                layout::place $unit $name $x $y
                lappend plates [list [expr {$x + $plate_offset}] $y]
            }
        }
    }

    # Bottom plates
    set right  [expr {($columns - 1) / 2.0 * $pitch_x + $half_width}]
    set top    [expr {($rows - 1) / 2.0 * $pitch_y + $half_height}]
    set margin [rule margin]
    layout::rect metal3 [expr {-$right - $margin}] [expr {-$top - $margin}] \
                        [expr {$right + $margin}] [expr {$top + $margin}]

    # Top plates
    set clear [rule metal_clear]
    set bus   [expr {[rule row_gap] - 2 * $clear}]
    set outer [expr {$right + $clear + $bus}]
    for {set boundary 0} {$boundary <= $rows} {incr boundary} {
        set y [expr {($boundary - $rows / 2.0) * $pitch_y}]
        layout::rect metal4 [expr {-$outer}] [expr {$y - $bus / 2.0}] $outer [expr {$y + $bus / 2.0}]
    }
    foreach side {-1 1} {
        layout::rect metal4 [expr {$side * ($right + $clear)}] [expr {-$top - $clear - $bus}] \
                            [expr {$side * $outer}] [expr {$top + $clear + $bus}]
    }
    set reach [expr {$half_height - [rule plate_reach]}]
    set half_stub [expr {[rule stub_width] / 2.0}]
    foreach plate $plates {
        lassign $plate x y
        layout::rect metal4 [expr {$x - $half_stub}] [expr {$y - $half_height - $clear}] \
                            [expr {$x + $half_stub}] [expr {$y - $reach}]
        layout::rect metal4 [expr {$x - $half_stub}] [expr {$y + $reach}] \
                            [expr {$x + $half_stub}] [expr {$y + $half_height + $clear}]
    }

    # Ports: the left spine, and the sheet's left margin clear of the units
    layout::label_port vcap 1 metal4 [expr {-$outer}] [expr {-$top - $clear - $bus}] \
                                     [expr {-$right - $clear}] [expr {$top + $clear + $bus}]
    layout::label_port vss 2 metal3 [expr {-$right - $margin}] [expr {-$top - $margin}] \
                                    [expr {-$right - $clear}] [expr {$top + $margin}]

    puts [layout::size_report $cell]
    layout::write $cell $gds_folder $mag_folder
}

if {[catch capacitor::draw message]} {
    puts stderr "srd_capacitor: $message"
    exit 1
}
exit 0
