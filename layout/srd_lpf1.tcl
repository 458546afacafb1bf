# ==============================================================================
# srd_lpf1.tcl    Layout of the first-order filter, cells placed and routed
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# Three rows, GM2 upside down at the bottom, GM1 on it sharing its vss and
# the expander upside down on top, its vdd facing GM1's.  The capacitor with
# its holding gates stands right of GM1 on GM1's vss, and rises beside the
# expander's shorter pfet row.  srd_bias sits right of GM2 under the
# capacitor.  Power straps run down the left side.  Columns run on metal3
# and the runs between them on metal4, so that only wires of one direction
# share a layer, save the capacitor node's drop onto its spine.
namespace eval filter {
    variable cell  srd_lpf1
    variable ports {vdd vss iin iout itune ibias}

    # Instance, cell, orientation and the ports routed here
    variable blocks {
        XB  srd_bias            v  {vdd vss ibias bias_e bp}
        XE  srd_expander        v  {vdd vss ibias vcap vg n5 out bn bp p6 nd pf}
        XT  srd_transconductor  0  {vdd vss itune inp inn out}
        XR  srd_transresistor   v  {vdd vss vx vxg n5 bn bp nd pf}
        XC  srd_capacitor       0  {vcap vss vdd bn bp n5 p6}
    }

    # Lengths in um
    variable rules {
        cell_gap      2.00
        row_gap       0.50
        port_gap      1.50
        strap_width   1.00
        strap_gap     0.50
        via1_size     0.26
        via2_size     0.28
        via2_overlap  0.05
        via3_size     0.32
        via_pitch     0.60
        pad2          0.38
        pad3          0.50
        wire3         0.40
        wire4         0.60
        pair_pitch    1.00
        landing       1.00
        track_margin  0.30
    }

    # Set while a route is tried for its claims alone, with nothing drawn
    variable trial 0
}

proc filter::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Extent and port rectangles of one cell in its own um, from its .mag
proc filter::read_block {name folder wanted} {
    set path [file join $folder $name.mag]
    if {![file readable $path]} {
        error "subcell $name has no layout at $path"
    }
    load $name
    select top cell
    set extent [lmap value [box values] {layout::micron $value}]

    set ports [dict create]
    foreach port $wanted {
        if {[goto $port] eq ""} {
            error "subcell $name has no port $port"
        }
        dict set ports $port [lmap value [box values] {layout::micron $value}]
    }
    return [dict create cell $name extent $extent ports $ports]
}

proc filter::turn {orientation x y} {
    switch -- $orientation {
        0 { return [list $x $y] }
        v { return [list $x [expr {-$y}]] }
        h { return [list [expr {-$x}] $y] }
        default { error "orientation $orientation is not handled" }
    }
}

proc filter::turn_rect {orientation rect} {
    lassign $rect x1 y1 x2 y2
    lassign [turn $orientation $x1 $y1] a b
    lassign [turn $orientation $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# Origin that puts the turned cell's lower left corner at x y
proc filter::origin {block x y} {
    lassign [turn_rect [dict get $block orientation] [dict get $block extent]] left bottom
    return [list [expr {$x - $left}] [expr {$y - $bottom}]]
}

proc filter::size {block} {
    lassign [dict get $block extent] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Port or extent of a placed block, in the top cell's um
proc filter::at {placed instance {port ""}} {
    set block [dict get $placed $instance]
    if {$port eq ""} {
        set rect [dict get $block extent]
    } else {
        set rect [dict get $block ports $port]
    }
    lassign [turn_rect [dict get $block orientation] $rect] x1 y1 x2 y2
    lassign [dict get $block origin] x y
    return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc filter::middle {rect} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

proc filter::vias {layer x1 y1 x2 y2 size} {
    set pitch [rule via_pitch]
    set columns [expr {max(1, int((($x2 - $x1) - $size) / $pitch) + 1)}]
    set rows    [expr {max(1, int((($y2 - $y1) - $size) / $pitch) + 1)}]
    set left    [expr {($x1 + $x2 - ($columns - 1) * $pitch) / 2.0}]
    set bottom  [expr {($y1 + $y2 - ($rows - 1) * $pitch) / 2.0}]
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            layout::square $layer [expr {$left + $column * $pitch}] [expr {$bottom + $row * $pitch}] $size
        }
    }
}

# Via2 from a metal2 track up to a metal3 pad.  The patch widens the track
# under the via to the kit's metal2 overlap along it.
proc filter::to_metal3 {x y} {
    set size [rule via2_size]
    set reach [expr {$size / 2.0 + [rule via2_overlap]}]
    layout::rect metal2 [expr {$x - $reach}] [expr {$y - $size / 2.0}] [expr {$x + $reach}] [expr {$y + $size / 2.0}]
    layout::square via2 $x $y $size
    layout::square metal3 $x $y [rule pad2]
}

proc filter::to_metal4 {x y} {
    layout::square metal3 $x $y [rule pad3]
    layout::square via3 $x $y [rule via3_size]
    layout::square metal4 $x $y [rule pad3]
}

# Manhattan path through points, corners filled
proc filter::segments {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        layout::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# x on a track, at least track_margin inside its ends
proc filter::within {rect x what} {
    lassign $rect x1 - x2
    if {$x < $x1 + [rule track_margin] || $x > $x2 - [rule track_margin]} {
        error "$what: x $x lies off its track, $x1 to $x2"
    }
    return $x
}

# y on a rectangle, at least landing inside its ends
proc filter::beside {rect y what} {
    lassign $rect - y1 - y2
    if {$y < $y1 + [rule landing] || $y > $y2 - [rule landing]} {
        error "$what: y $y lies off its target, $y1 to $y2"
    }
    return $y
}

proc filter::port_label {net layer x1 y1 x2 y2} {
    variable ports
    layout::label_port $net [expr {[lsearch -exact $ports $net] + 1}] $layer $x1 $y1 $x2 $y2
}

proc filter::track_y {rect} {
    return [lindex [middle $rect] 1]
}

# Middle of a track that holds a single pin, too short for a margin
proc filter::pin_x {rect} {
    return [lindex [middle $rect] 0]
}

# ------------------------------------------------------------------------------
# Claims
# ------------------------------------------------------------------------------

# Claims are {layer net x1 y1 x2 y2}.  A wire claims half a pair_pitch
# either side of its centre line, so that wires of two nets on one layer
# keep a pair_pitch between centres.
proc filter::claim {claims layer net x1 y1 x2 y2 {widen 1}} {
    set half [expr {$widen ? [rule pair_pitch] / 2.0 : 0}]
    set rect [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                   [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
    lassign $rect left bottom right top
    foreach other $claims {
        lassign $other other_layer other_net other_left other_bottom other_right other_top
        if {$other_layer eq $layer && $other_net ne $net
            && $left < $other_right && $right > $other_left
            && $bottom < $other_top && $top > $other_bottom} {
            error "$net on $layer at [format {%.2f %.2f %.2f %.2f} {*}$rect] runs into $other_net"
        }
    }
    lappend claims [list $layer $net {*}$rect]
    return $claims
}

# Wire through points from one track to another, with columns on metal3,
# runs on metal4 and a via stack at each corner.  The first segment is a
# column.  Lands are the points where a column meets a further track of the
# net.
proc filter::path {claims net points {lands {}}} {
    variable trial
    if {$trial} {
        foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
            set layer [expr {$x1 == $x2 ? "metal3" : "metal4"}]
            set claims [claim $claims $layer $net $x1 $y1 $x2 $y2]
        }
        return $claims
    }
    to_metal3 {*}[lrange $points 0 1]
    to_metal3 {*}[lrange $points end-1 end]
    foreach {x y} $lands {
        to_metal3 $x $y
    }
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x1 == $x2} {
            segments metal3 [rule wire3] [list $x1 $y1 $x2 $y2]
            set claims [claim $claims metal3 $net $x1 $y1 $x2 $y2]
        } else {
            to_metal4 $x1 $y1
            to_metal4 $x2 $y2
            segments metal4 [rule wire4] [list $x1 $y1 $x2 $y2]
            set claims [claim $claims metal4 $net $x1 $y1 $x2 $y2]
        }
    }
    return $claims
}

# Run on metal4 from a track's via stack to x
proc filter::run {claims net x y to_x} {
    to_metal3 $x $y
    to_metal4 $x $y
    segments metal4 [rule wire4] [list $x $y $to_x $y]
    set claims [claim $claims metal3 $net $x $y $x $y]
    return [claim $claims metal4 $net $x $y $to_x $y]
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

proc filter::floor_plan {blocks} {
    set gap  [rule cell_gap]
    set rows [rule row_gap]
    lassign [size [dict get $blocks XB]] bias_width bias_height
    lassign [size [dict get $blocks XE]] expander_width expander_height
    lassign [size [dict get $blocks XT]] gm1_width gm1_height
    lassign [size [dict get $blocks XR]] gm2_width gm2_height
    lassign [size [dict get $blocks XC]] cap_width cap_height

    # Rows row_gap apart keep the facing wells hv nwell's 2.0 um apart.
    # The capacitor stands on GM1's vss and leaves port_gap between GM1 and
    # its ports for the columns that climb to the expander. The expander
    # rises where the capacitor would reach its channel. A capacitor taller
    # than GM1 stands clear of the expander's pfet row, which may reach
    # past GM1.
    set gm1_y      [expr {$gm2_height + $rows}]
    set cap_x      [expr {$gm1_width + [rule port_gap]}]
    if {$cap_height > $gm1_height + $rows} {
        set cap_x [expr {max($cap_x, [pfet_row_end $blocks] + $gap)}]
    }
    set bias_x     [expr {$gm2_width + $gap}]
    set bias_y     [expr {$gm2_height - $bias_height}]
    if {$bias_y < 0} {
        error "srd_bias at [format %.2f $bias_height] um stands taller than GM2"
    }
    set corners [dict create \
        XB [list $bias_x $bias_y]  XT [list 0 $gm1_y]  XR [list 0 0]  XC [list $cap_x $gm1_y]]
    set placed [dict create]
    foreach instance {XB XT XR XC} {
        set block [dict get $blocks $instance]
        dict set block origin [origin $block {*}[dict get $corners $instance]]
        dict set placed $instance $block
    }

    set block [dict get $blocks XE]
    dict set block origin [origin $block 0 0]
    dict set placed XE $block
    lassign [at $placed XC] - - cap_right cap_top
    set expander_y [expr {max($gm1_y + $gm1_height + $rows, $cap_top + $gap - [channel_floor $placed XE])}]
    dict set block origin [origin $block 0 $expander_y]
    dict set placed XE $block
    corner_check $placed
    return $placed
}

# Right end of the expander's pfet row, whose rail is as long as the row,
# with the expander's left edge at x 0
proc filter::pfet_row_end {blocks} {
    set block [dict get $blocks XE]
    dict set block origin [origin $block 0 0]
    lassign [at [dict create XE $block] XE vdd] - - right
    return $right
}

# Height of a placed cell's channel over its lower edge
proc filter::channel_floor {placed instance} {
    lassign [at $placed $instance] - bottom
    set channel inf
    dict for {port rect} [dict get $placed $instance ports] {
        if {$port ni {vdd vss}} {
            set channel [expr {min($channel, [lindex [at $placed $instance $port] 1])}]
        }
    }
    return [expr {$channel - $bottom}]
}

# The capacitor may rise into the expander's row beside its pfet row, whose
# rail is as long as the row, up to cell_gap under the channel. The floor
# plan keeps it cell_gap clear of that row.
proc filter::corner_check {placed} {
    set gap [rule cell_gap]
    lassign [at $placed XC] cap_left - - cap_top
    lassign [at $placed XE] - expander_bottom
    if {$cap_top <= $expander_bottom} {
        return
    }
    set channel [expr {$expander_bottom + [channel_floor $placed XE]}]
    lassign [at $placed XE vdd] - rail_bottom
    if {$rail_bottom > $channel} {
        error "the capacitor rises under the expander's nfet row, not its pfet row"
    }
    if {$cap_top + $gap > $channel + 1e-6} {
        error "the capacitor's top at y [format %.2f $cap_top] comes within cell_gap of the expander's channel at y [format %.2f $channel]"
    }
}

# Middle of the gap between two rows, the first the lower
proc filter::gap_y {placed lower upper} {
    lassign [at $placed $lower] - - - top
    lassign [at $placed $upper] - bottom
    return [expr {($top + $bottom) / 2.0}]
}

# Height over a cell's nfet row, halfway from its vss rail to its channel
proc filter::over_nfets {placed instance} {
    lassign [at $placed $instance vss] - rail_bottom - rail_top
    set low  inf
    set high -inf
    dict for {port rect} [dict get $placed $instance ports] {
        if {$port ni {vdd vss}} {
            lassign [at $placed $instance $port] - y1 - y2
            set low  [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
    }
    if {$rail_top < $low} {
        return [expr {($rail_top + $low) / 2.0}]
    }
    return [expr {($rail_bottom + $high) / 2.0}]
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

# Band from the left edge over two facing rails and the gap between them
proc filter::band {first {second ""}} {
    if {$second eq ""} {
        set second $first
    }
    lassign $first  - low1 right1 high1
    lassign $second - low2 right2 high2
    return [list 0 [expr {min($low1, $low2)}] [expr {max($right1, $right2)}] [expr {max($high1, $high2)}]]
}

# Bands by name, net and rectangle, over the outer rails alone and over the
# rails that face each other across the row gaps. srd_bias, upside down,
# shares GM2's vss band and takes the bottom vdd band on a jumper.
proc filter::bands {placed} {
    set bottom [band [at $placed XR vdd]]
    lassign [at $placed XB vdd] bias_left
    lset bottom 2 [expr {max([lindex $bottom 2], $bias_left + [rule strap_width])}]
    return [list \
        top    vss [band [at $placed XE vss]] \
        middle vdd [band [at $placed XE vdd] [at $placed XT vdd]] \
        lower  vss [band [band [at $placed XT vss] [at $placed XR vss]] [at $placed XB vss]] \
        bottom vdd $bottom]
}

# A band beside the capacitor ends cell_gap short of its rows, whose rails
# start right of the ports, save the vss band that meets its vss rail.
proc filter::band_check {bands placed} {
    lassign [at $placed XC] - cap_bottom - cap_top
    lassign [at $placed XC vss] vss_left rail_bottom - rail_top
    set cap_left [expr {min($vss_left, [lindex [at $placed XC vdd] 0])}]
    foreach {name net rect} $bands {
        lassign $rect - low right high
        if {$net eq "vss" && $low <= $rail_bottom && $high >= $rail_top} {
            continue
        }
        if {$high > $cap_bottom && $low < $cap_top && $right + [rule cell_gap] > $cap_left} {
            error "the $name $net band ends at x [format %.2f $right], within cell_gap of the capacitor at x [format %.2f $cap_left]"
        }
    }
}

# Metal1 bands, joined to the capacitor's rails and to srd_bias's vdd rail,
# and a metal2 strap for each supply on the left.  Returns the left edge.
proc filter::power {placed} {
    set bands [bands $placed]
    band_check $bands $placed
    foreach {name net rect} $bands {
        layout::rect metal1 {*}$rect
        set $name $rect
    }

    # Capacitor's rails, vss on the lower band and vdd up from the middle
    # band's end beside the expander's pfet row. Where the expander's rail
    # sets that end, the strap stands past it, clear of the row.
    lassign $lower - - band_right
    lassign [at $placed XC vss] x1 y1 x2 y2
    layout::rect metal1 $band_right $y1 $x1 $y2
    lassign $middle - band_low band_right
    lassign [at $placed XC vdd] x1 y1 x2 y2
    lassign [at $placed XE vdd] - - rail_right
    set width [rule strap_width]
    set strap [expr {$band_right > $rail_right + 1e-6 ? $band_right - $width : $band_right}]
    layout::rect metal1 $strap $band_low [expr {$strap + $width}] $y2
    layout::rect metal1 $strap $y1 $x1 $y2

    # srd_bias's vdd rail down to the bottom band
    lassign $bottom - band_low
    lassign [at $placed XB vdd] x1 y1 x2 y2
    layout::rect metal1 $x1 $band_low [expr {$x1 + $width}] $y2

    # Straps
    set vss_x2 [expr {-[rule strap_gap]}]
    set vss_x1 [expr {$vss_x2 - $width}]
    set vdd_x2 [expr {$vss_x1 - [rule strap_gap]}]
    set vdd_x1 [expr {$vdd_x2 - $width}]
    set ends [dict create vdd {inf -inf} vss {inf -inf}]
    foreach {name net rect} $bands {
        lassign $rect - low - high
        layout::rect metal1 $vdd_x1 $low 0 $high
        vias via1 [set ${net}_x1] $low [set ${net}_x2] $high [rule via1_size]
        lassign [dict get $ends $net] bottom_end top_end
        dict set ends $net [list [expr {min($bottom_end, $low)}] [expr {max($top_end, $high)}]]
    }
    foreach net {vdd vss} {
        lassign [dict get $ends $net] bottom_end top_end
        layout::rect metal2 [set ${net}_x1] $bottom_end [set ${net}_x2] $top_end
    }

    lassign $middle - low - high
    port_label vdd metal1 $vdd_x1 $low 0 $high
    lassign $lower - low - high
    port_label vss metal1 $vdd_x1 $low 0 $high
    return $vdd_x1
}

# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

# Capacitor node on metal4, GM1's output across onto the capacitor's spine
# and the expander's follower gates down onto the spine's top end.  The
# expander's column keeps to the spine's left edge.
proc filter::capacitor_node {placed claims} {
    set spine [at $placed XC vcap]
    lassign $spine spine_x1 - - spine_top
    # The array's sheet and plates start a spine's width left of the spine,
    # right of the gate ports.
    lassign [at $placed XC] - cap_bottom cap_right cap_top
    set sheet_left [expr {$spine_x1 - ([lindex $spine 2] - $spine_x1)}]
    set claims [claim $claims metal4 vcap $sheet_left $cap_bottom $cap_right $cap_top 0]
    set claims [claim $claims metal3 vss  $sheet_left $cap_bottom $cap_right $cap_top 0]

    set track [at $placed XT out]
    set x [expr {[lindex $track 2] - [rule landing]}]
    set y [beside $spine [track_y $track] "GM1's output onto the capacitor's spine"]
    set claims [run $claims vcap $x $y [pin_x $spine]]

    # A spine past either end of the expander's track, where a wide GM1 or
    # a long expander row moved the two apart, takes a run along the
    # track's height from the track's nearer end
    set track [at $placed XE vcap]
    set y [track_y $track]
    set column [expr {$spine_x1 + [rule wire4] / 2.0}]
    set x [within $track [reach $track $column] "vcap from the expander"]
    to_metal3 $x $y
    to_metal4 $x $y
    segments metal4 [rule wire4] [list $x $y $column $y $column [expr {$spine_top - [rule wire4] / 2.0}]]
    set claims [claim $claims metal3 vcap $x $y $x $y]
    if {$column != $x} {
        set claims [claim $claims metal4 vcap $x $y $column $y]
    }
    return [claim $claims metal4 vcap $column $y $column $spine_top]
}

# GM1's inputs as two neighbouring columns at one pitch, vxg up from GM2
# over GM1's nfet row, and vg up from the expander's track over its nfet
# row and down, since the capacitor lies under the track. A GM2 track that
# ends under the capacitor jogs over GM2's own nfet row instead.
proc filter::gm1_inputs {placed claims {shift 0}} {
    set margin [rule landing]
    set inp [at $placed XT inp]
    set inn [at $placed XT inn]
    set centre [expr {[lindex [middle $inp] 0] + $shift * [rule pair_pitch]}]
    set vxg_x [within $inp [expr {$centre - [rule pair_pitch] / 2.0}] "vxg into GM1"]
    set vg_x  [within $inn [expr {$centre + [rule pair_pitch] / 2.0}] "vg into GM1"]

    set from [at $placed XR vxg]
    set x [within $from [expr {[lindex $from 0] + $margin}] "vxg from GM2"]
    lassign [at $placed XC] cap_left
    set y [over_nfets $placed [expr {$x + [rule pair_pitch] > $cap_left ? "XR" : "XT"}]]
    set claims [path $claims vxg [list $x [track_y $from] $x $y $vxg_x $y $vxg_x [track_y $inp]]]

    set from [at $placed XE vg]
    set x [within $from [expr {[lindex $from 0] + $margin}] "vg from the expander"]
    set y [over_nfets $placed XE]
    return [path $claims vg [list $x [track_y $from] $x $y $vg_x $y $vg_x [track_y $inn]]]
}

# Offset in pair pitches of GM1's input columns from the pair's centre,
# the least that clears the chain's columns. A GM1 widened by its tail
# ratio moves the pair under a column of the chain.
proc filter::input_shift {placed claims} {
    variable trial
    set tried {}
    foreach shift {0 2 -2 4 -4 6 -6 8 -8 10 -10} {
        set trial 1
        set code [catch {bias_nets $placed [hold_nets $placed [chain_nets $placed [gm1_inputs $placed $claims $shift]]]} message]
        set trial 0
        if {!$code} {
            return $shift
        }
        lappend tried $message
    }
    error "GM1's inputs find no columns clear of the chain: [lindex $tried 0]"
}

# x on a track nearest to a wanted x, landing inside its ends, or the
# middle of a track that holds a single pin
proc filter::reach {rect x} {
    lassign $rect x1 - x2
    set margin [rule landing]
    if {$x2 - $x1 < 2 * $margin} {
        return [pin_x $rect]
    }
    return [expr {min(max($x, $x1 + $margin), $x2 - $margin)}]
}

# Node of the chain from an upper cell's track down to a lower cell's,
# straight where the tracks overlap and jogging over the nfet row of row,
# at the first height clear of other nets, where they do not
proc filter::hop {placed claims net upper lower row} {
    set from [at $placed $upper $net]
    set to   [at $placed $lower $net]
    set x_to   [reach $to [expr {[lindex $from 0] + [rule landing]}]]
    set x_from [reach $from $x_to]
    if {$x_from == $x_to} {
        return [path $claims $net [list $x_to [track_y $from] $x_to [track_y $to]]]
    }
    return [jog $claims $net $x_from [track_y $from] $x_to [track_y $to] [heights [over_nfets $placed $row] 6]]
}

# From the expander down to GM2, jogging over GM1's nfet row
proc filter::drop {placed claims net} {
    hop $placed $claims $net XE XR XT
}

# Shared nodes of the reference chain drop from the expander to GM2.
proc filter::chain_nets {placed claims} {
    foreach net {n5 bp bn nd pf} {
        set claims [drop $placed $claims $net]
    }
    return $claims
}

# Heights about y, one pair_pitch apart, nearest first
proc filter::heights {y count} {
    set heights [list $y]
    for {set step 1} {$step <= $count} {incr step} {
        lappend heights [expr {$y - $step * [rule pair_pitch]}] [expr {$y + $step * [rule pair_pitch]}]
    }
    return $heights
}

# Path from one point to another over a run at the first of heights that
# clears every other net
proc filter::jog {claims net x_from y_from x_to y_to heights} {
    variable trial
    set outer $trial
    set first ""
    foreach y $heights {
        set points [list $x_from $y_from $x_from $y $x_to $y $x_to $y_to]
        set trial 1
        set code [catch {path $claims $net $points} message]
        set trial $outer
        if {!$code} {
            return [path $claims $net $points]
        }
        if {$first eq ""} {
            set first $message
        }
    }
    error "$net finds no height for its run: $first"
}

# The capacitor's gate ports, each a column at its own pair pitch up the
# port gap to the expander's track, straight where the track passes over
# it and over a run in the gap between GM1 and the expander elsewhere
proc filter::hold_nets {placed claims} {
    set index 0
    set gap_y [gap_y $placed XT XE]
    foreach net {bn bp n5 p6} {
        set port [at $placed XC $net]
        set x [within $port [expr {[lindex $port 0] + [rule landing] / 2.0 + $index * [rule pair_pitch]}] "$net of the capacitor"]
        incr index
        set track [at $placed XE $net]
        set x_track [reach $track $x]
        if {$x_track == $x} {
            set claims [path $claims $net [list $x [track_y $port] $x [track_y $track]]]
            continue
        }
        set claims [jog $claims $net $x [track_y $port] $x_track [track_y $track] [heights $gap_y 6]]
    }
    return $claims
}

# bias_e from srd_bias over GM2's nfet row to the expander's ibias, and bp
# from srd_bias's gate to GM2's track
proc filter::bias_nets {placed claims} {
    set from [at $placed XB bias_e]
    set to   [at $placed XE ibias]
    set x_to [within $to [expr {[lindex $to 0] + [rule landing]}] "ibias of the expander"]
    set claims [jog $claims bias_e [pin_x $from] [track_y $from] $x_to [track_y $to] [heights [over_nfets $placed XR] 6]]

    set from [at $placed XB bp]
    set to   [at $placed XR bp]
    set x_from [reach $from [lindex $from 0]]
    set x_to   [reach $to [lindex $to 2]]
    return [jog $claims bp $x_from [track_y $from] $x_to [track_y $to] [heights [over_nfets $placed XR] 6]]
}

# Ports iin down through GM2's pfet row, iout up through the expander's
# nfet row, and itune and ibias out to the left edge on metal4
proc filter::pins {placed left claims} {
    set bottom [lindex [at $placed XR] 1]
    set top    [lindex [at $placed XE] 3]
    set half   [expr {[rule wire3] / 2.0}]

    set track [at $placed XR vx]
    set x [expr {[lindex $track 0] + [rule landing]}]
    to_metal3 $x [track_y $track]
    segments metal3 [rule wire3] [list $x [track_y $track] $x [expr {$bottom + $half}]]
    set claims [claim $claims metal3 iin $x [track_y $track] $x $bottom]
    port_label iin metal3 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + 1}]

    set track [at $placed XE out]
    set x [expr {[lindex $track 0] + [rule landing]}]
    to_metal3 $x [track_y $track]
    segments metal3 [rule wire3] [list $x [track_y $track] $x [expr {$top - $half}]]
    set claims [claim $claims metal3 iout $x [track_y $track] $x $top]
    port_label iout metal3 [expr {$x - $half}] [expr {$top - 1}] [expr {$x + $half}] $top

    set half [expr {[rule wire4] / 2.0}]
    set track [at $placed XT itune]
    set y [track_y $track]
    set claims [run $claims itune [clear_x $claims itune $track $y [expr {$left + $half}]] $y [expr {$left + $half}]]
    port_label itune metal4 $left [expr {$y - $half}] [expr {$left + 1}] [expr {$y + $half}]

    set track [at $placed XB ibias]
    set y [track_y $track]
    set claims [run $claims ibias [clear_x $claims ibias $track $y [expr {$left + $half}]] $y [expr {$left + $half}]]
    port_label ibias metal4 $left [expr {$y - $half}] [expr {$left + 1}] [expr {$y + $half}]
    return $claims
}

# x on a track, from its left end rightwards by pair pitches, where a via
# stack and a run on metal4 to to_x clear every other net. A column of the
# chain may cross the track's left end when GM1's width moves it.
proc filter::clear_x {claims net track y to_x} {
    lassign $track x1 - x2
    set first ""
    for {set x [expr {$x1 + [rule landing]}]} {$x <= $x2 - [rule landing]} {set x [expr {$x + [rule pair_pitch]}]} {
        if {![catch {claim [claim $claims metal3 $net $x $y $x $y] metal4 $net $x $y $to_x $y} message]} {
            return $x
        }
        if {$first eq ""} {
            set first $message
        }
    }
    error "$net finds no clear place on its track: $first"
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

# LAYOUT_MAG names the folder of the cells' .mag, where the top's is
# written too, and LAYOUT_GDS the GDS folder.
proc filter::draw {} {
    variable cell
    variable blocks
    set gds_folder [layout::setting LAYOUT_GDS build/gds]
    set mag_folder [layout::setting LAYOUT_MAG build/mag]
    file delete [file join $gds_folder $cell.gds]

    # Drop the last run's .mag, which the search path would load under the
    # new paint.
    file delete [file join $mag_folder $cell.mag]

    addpath $mag_folder
    units internal
    snap internal
    set read [dict create]
    foreach {instance name orientation wanted} $blocks {
        set block [read_block $name $mag_folder $wanted]
        dict set block orientation $orientation
        dict set read $instance $block
    }
    set placed [floor_plan $read]

    layout::begin $cell
    dict for {instance block} $placed {
        lassign [dict get $block origin] x y
        layout::place [dict get $block cell] $instance $x $y [dict get $block orientation]
    }

    set left   [power $placed]
    set claims [capacitor_node $placed {}]
    set shift  [input_shift $placed $claims]
    set claims [gm1_inputs $placed $claims $shift]
    set claims [chain_nets $placed $claims]
    set claims [hold_nets $placed $claims]
    set claims [bias_nets $placed $claims]
    pins $placed $left $claims

    puts [layout::size_report $cell]
    file mkdir $gds_folder
    load $cell
    gds write [file join $gds_folder $cell.gds]
    save [file join $mag_folder $cell]
}

# The tests source this script with filter::library set, for its procedures.
if {[info exists filter::library]} {
    return
}
if {[catch filter::draw message]} {
    puts stderr "srd_lpf1: $message"
    exit 1
}
exit 0
