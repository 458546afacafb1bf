# ==============================================================================
# area.tcl    Area estimate of the filter's cells and top
# ==============================================================================

package require Tcl 8.6

namespace eval tresd::area {
    namespace export estimate

    # A device's guard ring as the layout generator draws it, in um: nf L
    # and the contacted strips between fingers wide, one finger's W tall,
    # with the ring's own margins, and the wells outside the ring
    variable strip          0.29
    variable ring_side      1.66
    variable ring_rise      {nfet 1.93  pfet 2.02}
    variable ring_extent    {nfet 0.65  pfet 0.95}

    # Two-row cell: pfets under the vdd rail, nfets over vss, and a metal2
    # channel between. The frame is both rails, their gaps and the four tap
    # halves. Channel tracks share a track where their pins leave room, one
    # track for track_share nets on the drawn cells.
    variable frame          2.78
    variable well_space     2.00
    variable channel_min    1.30
    variable channel_margin 0.90
    variable track_pitch    0.50
    variable track_share    0.62

    # Wells parted inside a row by the generators' row orders: the
    # expander's XM8 and XM4, GM1's pair, GM2's XM4
    variable wells {
        srd_expander        2
        srd_transresistor   1
        srd_transconductor  2
        srd_bias            0
    }

    # Top floor plan of layout/srd_lpf1.tcl: row gap, cell gap, the port
    # gap left of the capacitor, the two straps on the left, and the
    # expander's channel over its lower edge less its pfet row's rings
    variable row_gap        0.50
    variable cell_gap       2.00
    variable port_gap       1.50
    variable straps         3.00
    variable channel_floor  1.39
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

proc tresd::area::ring {size} {
    variable strip
    variable ring_side
    variable ring_rise
    set nf [dict get $size nf]
    list [expr {$nf * [dict get $size l] + ($nf - 1) * $strip + $ring_side}] \
         [expr {[dict get $size w] / $nf + [dict get $ring_rise [dict get $size device]]}]
}

# Each row of a two-row cell as its length, its tallest ring and its
# count, and the nets of its channel. A row's ends show its extent past the
# rings, and each well gap adds well_space and two extents.
proc tresd::area::rows {cell devices sizes} {
    variable ring_extent
    variable well_space
    variable wells
    if {![dict exists $wells $cell]} {
        return -code error "cell $cell has no count of wells"
    }
    set rows [dict create pfet {0.0 0.0 0} nfet {0.0 0.0 0}]
    set nets {}
    foreach {name role pins} $devices {
        set size [dict get $sizes $role]
        set kind [dict get $size device]
        lassign [ring $size] width height
        lassign [dict get $rows $kind] length tallest count
        dict set rows $kind [list [expr {$length + $width}] [expr {max($tallest, $height)}] [incr count]]
        lassign $pins drain gate source
        set rail [expr {$kind eq "pfet" ? "vdd" : "vss"}]
        foreach net [list $drain $gate $source] {
            if {$net ne $rail && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    foreach kind {pfet nfet} {
        lassign [dict get $rows $kind] length tallest count
        if {!$count} {
            continue
        }
        set extent [dict get $ring_extent $kind]
        if {$kind eq "pfet"} {
            set length [expr {$length + [dict get $wells $cell] * ($well_space + $extent)}]
        }
        dict set rows $kind [list [expr {$length + $extent}] $tallest $count]
    }
    return [dict create rows $rows nets $nets]
}

# Width, height, pfet row height and pfet row length of a two-row cell
# from its devices and role sizes
proc tresd::area::box {cell devices sizes} {
    variable frame
    variable channel_min
    variable channel_margin
    variable track_pitch
    variable track_share
    set found [rows $cell $devices $sizes]
    set widths {}
    set heights 0.0
    dict for {kind row} [dict get $found rows] {
        lassign $row length tallest count
        if {$count} {
            lappend widths $length
            set heights [expr {$heights + $tallest}]
        }
    }
    set tracks  [expr {max(1, round($track_share * [llength [dict get $found nets]]))}]
    set channel [expr {max($channel_min, $channel_margin + ($tracks - 1) * $track_pitch)}]
    list [tcl::mathfunc::max {*}$widths] [expr {$frame + $heights + $channel}] \
         [lindex [dict get $found rows pfet] 1] [lindex [dict get $found rows pfet] 0]
}

# ------------------------------------------------------------------------------
# Top
# ------------------------------------------------------------------------------

# cells holds name, devices and sizes for each two-row cell, and capacitor
# the footprint of srd_capacitor as width and height. The floor plan is
# the top's: GM2 at the bottom, GM1 on it with the capacitor on its right,
# srd_bias right of GM2, and the expander on top, raised where the
# capacitor would reach its channel. A capacitor taller than GM1 stands
# clear of the expander's pfet row. The result holds each cell's area, the
# capacitor's and the top's, in um2.
proc tresd::area::estimate {cells capacitor} {
    variable row_gap
    variable cell_gap
    variable port_gap
    variable straps
    variable channel_floor
    set result [dict create]
    set boxes  [dict create]
    foreach {name devices sizes} $cells {
        set box [box $name $devices $sizes]
        dict set boxes $name $box
        dict set result $name [expr {[lindex $box 0] * [lindex $box 1]}]
    }
    foreach name {srd_expander srd_transresistor srd_transconductor srd_bias} {
        if {![dict exists $boxes $name]} {
            return -code error "no devices of $name"
        }
    }
    lassign $capacitor cap_width cap_height
    dict set result srd_capacitor [expr {$cap_width * $cap_height}]

    lassign [dict get $boxes srd_expander]      expander_width expander_height expander_pfets expander_row
    lassign [dict get $boxes srd_transresistor] gm2_width gm2_height
    lassign [dict get $boxes srd_transconductor] gm1_width gm1_height
    lassign [dict get $boxes srd_bias]          bias_width
    set gm1_y      [expr {$gm2_height + $row_gap}]
    set expander_y [expr {max($gm1_y + $gm1_height + $row_gap,
                              $gm1_y + $cap_height + $cell_gap - $channel_floor - $expander_pfets)}]
    set cap_x      [expr {$gm1_width + $port_gap}]
    if {$cap_height > $gm1_height + $row_gap} {
        set cap_x [expr {max($cap_x, $expander_row + $cell_gap)}]
    }
    set width  [expr {max($expander_width, $cap_x + $cap_width,
                          $gm2_width + $cell_gap + $bias_width) + $straps}]
    set height [expr {$expander_y + $expander_height}]
    dict set result total [expr {$width * $height}]
    return $result
}

package provide tresd::area 0.1
