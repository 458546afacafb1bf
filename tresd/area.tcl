# ==============================================================================
# area.tcl    Area estimate of the filter's cells and capacitor
# ==============================================================================

package require Tcl 8.6

namespace eval tresd::area {
    namespace export estimate

    # Footprint of one device as the layout generator draws it, in um:
    # a guard ring and contacted diffusion around each finger
    variable ring_width     5.0
    variable finger_pitch   1.5
    variable ring_length    4.0

    # Channel, rails and wells of a drawn cell over its devices' footprint.
    # It landed within 3 % of srd_expander and srd_transresistor as first
    # drawn (8272 and 7844 um2) and overstates srd_transconductor (4718
    # um2), whose wide fingers share their rings. A gate capacitor brings no
    # pin into the channel, so its footprint counts once. srd_bias with its
    # four gate capacitors is then estimated at 12513 um2 against 11199 um2
    # drawn.
    variable cell_factor    1.45

    # Top-level wiring over the cells and the capacitor
    variable top_factor     1.2
}

proc tresd::area::device {size} {
    variable ring_width
    variable finger_pitch
    variable ring_length
    set fingers [dict get $size nf]
    set finger  [expr {[dict get $size w] / $fingers}]
    return [expr {($finger + $ring_width) * ($fingers * ([dict get $size l] + $finger_pitch) + $ring_length)}]
}

proc tresd::area::cell {devices sizes} {
    variable cell_factor
    set routed 0.0
    set gates  0.0
    foreach {name role pins} $devices {
        lassign $pins drain gate source body
        if {$drain eq $source && $source eq $body} {
            set gates [expr {$gates + [device [dict get $sizes $role]]}]
        } else {
            set routed [expr {$routed + [device [dict get $sizes $role]]}]
        }
    }
    return [expr {$cell_factor * $routed + $gates}]
}

# cells holds name, devices and sizes for each cell, and capacitor the
# footprint of srd_capacitor. The result holds each cell's figure, the
# capacitor's and the top-level total, in um2.
proc tresd::area::estimate {cells capacitor} {
    variable top_factor
    set result [dict create]
    set sum 0.0
    foreach {name devices sizes} $cells {
        set figure [cell $devices $sizes]
        dict set result $name $figure
        set sum [expr {$sum + $figure}]
    }
    dict set result srd_capacitor $capacitor
    dict set result total [expr {$top_factor * ($sum + $capacitor)}]
    return $result
}

package provide tresd::area 0.1
