# ==============================================================================
# srd_lpf1.tcl    Layout of the first-order filter, cells placed and routed
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

# Four rows: srd_bias upside down on top, sharing the expander's vdd, the
# expander, GM1 upside down under the expander's right end, sharing its
# vss, and GM2 at the bottom.  The capacitor stands to the right of the
# lower three rows, under srd_bias's row where it fits there, and power
# straps run down the left side.  The columns of the shared bias nodes cross
# GM1's row to the left of its inputs.
namespace eval filter {
    variable cell  srd_lpf1
    variable ports {vdd vss iin iout itune ibias}

    # Instance, cell, orientation and the ports routed here
    variable blocks {
        XB  srd_bias            v  {vdd vss ibias bias_e bn bp n5 p6}
        XE  srd_expander        0  {vdd vss ibias vcap vg n5 out bn bp p6}
        XT  srd_transconductor  v  {vdd vss itune inp inn out}
        XR  srd_transresistor   0  {vdd vss vx vxg n5 bn bp p6}
        XC  srd_capacitor       0  {vcap vss}
    }

    # Lengths in um
    variable rules {
        cell_gap      2.00
        row_gap       0.50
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

# Metal3 from one track to another through the given corners
proc filter::connect {points} {
    to_metal3 {*}[lrange $points 0 1]
    to_metal3 {*}[lrange $points end-1 end]
    segments metal3 [rule wire3] $points
}

# x on a track, at least track_margin inside its ends
proc filter::within {rect x what} {
    lassign $rect x1 - x2
    if {$x < $x1 + [rule track_margin] || $x > $x2 - [rule track_margin]} {
        error "$what: x $x lies off its track, $x1 to $x2"
    }
    return $x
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

# A column pair_pitch clear of every column already taken
proc filter::apart {x taken what} {
    foreach other $taken {
        if {abs($other - $x) < [rule pair_pitch]} {
            error "$what at x $x runs into another column at x $other"
        }
    }
    return $x
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

proc filter::floor_plan {blocks} {
    set gap [rule cell_gap]
    lassign [size [dict get $blocks XB]] bias_width bias_height
    lassign [size [dict get $blocks XE]] expander_width expander_height
    lassign [size [dict get $blocks XT]] gm1_width gm1_height
    lassign [size [dict get $blocks XR]] gm2_width gm2_height
    lassign [size [dict get $blocks XC]] cap_width cap_height

    # Rows row_gap apart keep the facing wells hv nwell's 2.0 um apart.
    set rows       [rule row_gap]
    set gm1_y      [expr {$gm2_height + $rows}]
    set expander_y [expr {$gm1_y + $gm1_height + $rows}]
    set bias_y     [expr {$expander_y + $expander_height + $rows}]
    set height     [expr {$bias_y + $bias_height}]
    set gm1_x      [expr {$expander_width - $gm1_width}]
    if {$gm1_x < 0} {
        error "GM1, [format %.2f $gm1_width] um, is wider than the expander"
    }

    # Lower the capacitor cell_gap under srd_bias's row where it fits, so
    # that srd_bias may reach over it without widening the top.
    set cap_y [expr {min(($height - $cap_height) / 2.0, $bias_y - $gap - $cap_height)}]
    if {$cap_y >= 0} {
        set cap_x [expr {max($expander_width, $gm2_width) + $gap}]
    } else {
        set cap_x [expr {max($expander_width, $bias_width, $gm2_width) + $gap}]
        set cap_y [expr {($height - $cap_height) / 2.0}]
    }

    set corners [dict create \
        XB [list 0 $bias_y]  XE [list 0 $expander_y]  XT [list $gm1_x $gm1_y] \
        XR [list 0 0]        XC [list $cap_x $cap_y]]
    set placed [dict create]
    dict for {instance block} $blocks {
        dict set block origin [origin $block {*}[dict get $corners $instance]]
        dict set placed $instance $block
    }
    return $placed
}

# Middle of the gap between two rows, the first the lower
proc filter::gap_y {placed lower upper} {
    lassign [at $placed $lower] - - - top
    lassign [at $placed $upper] - bottom
    return [expr {($top + $bottom) / 2.0}]
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

# Rails that face each other merged across the row gaps, the capacitor's
# sheet tied to the vss band between the expander and GM1, and a metal2
# strap for each supply on the left.  Returns the left edge.
proc filter::power {placed} {
    set bias_vdd     [at $placed XB vdd]
    set bias_vss     [at $placed XB vss]
    set expander_vdd [at $placed XE vdd]
    set expander_vss [at $placed XE vss]
    set gm1_vdd      [at $placed XT vdd]
    set gm1_vss      [at $placed XT vss]
    set gm2_vdd      [at $placed XR vdd]
    set gm2_vss      [at $placed XR vss]
    lassign [at $placed XB] - - bias_right
    lassign [at $placed XE] - - expander_right
    lassign [at $placed XT] gm1_left - gm1_right
    lassign [at $placed XR] - - gm2_right

    # Bands between the rows
    set upper_vdd [list 0 [lindex $expander_vdd 1] [expr {max($bias_right, $expander_right)}] [lindex $bias_vdd 3]]
    set vss_band  [list 0 [lindex $gm1_vss 1] $expander_right [lindex $expander_vss 3]]
    set lower_vdd [list 0 [lindex $gm2_vdd 1] [expr {max($gm1_right, $gm2_right)}] [lindex $gm1_vdd 3]]
    foreach band [list $upper_vdd $vss_band $lower_vdd] {
        layout::rect metal1 {*}$band
    }

    # Capacitor's bottom plate
    lassign [at $placed XC vss] x1 y1 x2 y2
    lassign $vss_band - band_low - band_high
    if {$band_low < $y1 || $band_high > $y2} {
        error "the vss band at $band_low to $band_high um misses the capacitor's sheet"
    }
    set inset [rule track_margin]
    layout::rect metal1 $expander_right $band_low [expr {$x2 - $inset}] $band_high
    layout::rect metal2 [expr {$x1 + $inset}] $band_low [expr {$x2 - $inset}] $band_high
    vias via1 [expr {$x1 + $inset}] $band_low [expr {$x2 - $inset}] $band_high [rule via1_size]
    vias via2 [expr {$x1 + $inset}] $band_low [expr {$x2 - $inset}] $band_high [rule via2_size]

    # Straps
    set width  [rule strap_width]
    set vss_x2 [expr {-[rule strap_gap]}]
    set vss_x1 [expr {$vss_x2 - $width}]
    set vdd_x2 [expr {$vss_x1 - [rule strap_gap]}]
    set vdd_x1 [expr {$vdd_x2 - $width}]
    set taps [list \
        vss  [lindex $bias_vss 1]   [lindex $bias_vss 3] \
        vdd  [lindex $upper_vdd 1]  [lindex $upper_vdd 3] \
        vss  [lindex $vss_band 1]   [lindex $vss_band 3] \
        vdd  [lindex $lower_vdd 1]  [lindex $lower_vdd 3] \
        vss  [lindex $gm2_vss 1]    [lindex $gm2_vss 3]]
    foreach {net low high} $taps {
        layout::rect metal1 $vdd_x1 $low 0 $high
        vias via1 [set ${net}_x1] $low [set ${net}_x2] $high [rule via1_size]
    }
    layout::rect metal2 $vdd_x1 [lindex $lower_vdd 1] $vdd_x2 [lindex $upper_vdd 3]
    layout::rect metal2 $vss_x1 [lindex $gm2_vss 1] $vss_x2 [lindex $bias_vss 3]

    port_label vdd metal1 $vdd_x1 [lindex $expander_vdd 1] 0 [lindex $expander_vdd 3]
    port_label vss metal1 $vdd_x1 [lindex $gm2_vss 1] 0 [lindex $gm2_vss 3]
    return $vdd_x1
}

# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

# Capacitor node: metal4 from the expander's follower gates and from GM1's
# output straight onto the capacitor's spine, clear of every other wire.
proc filter::capacitor_node {placed} {
    lassign [at $placed XC vcap] spine_x1 spine_y1 spine_x2 spine_y2
    foreach {instance port} {XE vcap XT out} {
        set track [at $placed $instance $port]
        set x [expr {[lindex $track 2] - [rule landing]}]
        set y [track_y $track]
        if {$y < $spine_y1 + [rule landing] || $y > $spine_y2 - [rule landing]} {
            error "the capacitor's spine misses $instance's $port at y $y"
        }
        to_metal3 $x $y
        to_metal4 $x $y
        segments metal4 [rule wire4] [list $x $y [expr {($spine_x1 + $spine_x2) / 2.0}] $y]
    }
}

# GM1's inputs as two neighbouring columns at one pitch, vxg up from GM2
# and vg down from the expander.
proc filter::gm1_inputs {placed} {
    set inp [at $placed XT inp]
    set inn [at $placed XT inn]
    set centre [lindex [middle $inp] 0]
    set vxg_x [expr {$centre - [rule pair_pitch] / 2.0}]
    set vg_x  [expr {$centre + [rule pair_pitch] / 2.0}]

    set source [at $placed XR vxg]
    within $source $vxg_x "vxg from GM2"
    within $inp    $vxg_x "vxg into GM1"
    connect [list $vxg_x [track_y $source] $vxg_x [track_y $inp]]

    set source [at $placed XE vg]
    within $source $vg_x "vg from the expander"
    within $inn    $vg_x "vg into GM1"
    connect [list $vg_x [track_y $source] $vg_x [track_y $inn]]
    return [list $vxg_x $vg_x]
}

# Metal3 from one track to another through a jog in the row gap at y
proc filter::jog {from x_from to x_to y} {
    connect [list $x_from [track_y $from] $x_from $y $x_to $y $x_to [track_y $to]]
}

# Shared nodes of the reference chain, down from the expander to GM2 left
# of GM1 or over its tail, and up into srd_bias.  Returns the columns.
proc filter::bias_nets {placed taken} {
    set margin [rule landing]
    set lower_gap  [gap_y $placed XR XT]
    set middle_gap [gap_y $placed XT XE]

    # n5 at the left end of both tracks
    set from [at $placed XE n5]
    set to   [at $placed XR n5]
    set x [expr {max([lindex $from 0], [lindex $to 0]) + $margin}]
    within $from $x "n5 from the expander"
    within $to   $x "n5 into GM2"
    lappend taken [apart $x $taken n5]
    connect [list $x [track_y $from] $x [track_y $to]]

    # bn straight down onto GM2's single gate, and up at the right end
    set from [at $placed XE bn]
    set to   [at $placed XR bn]
    set x [within $from [pin_x $to] "bn from the expander"]
    lappend taken [apart $x $taken "bn to GM2"]
    connect [list $x [track_y $from] $x [track_y $to]]

    set to [at $placed XB bn]
    set x [expr {min([lindex $from 2], [lindex $to 2]) - $margin}]
    within $from $x "bn from the expander"
    within $to   $x "bn into srd_bias"
    lappend taken [apart $x $taken "bn to srd_bias"]
    connect [list $x [track_y $from] $x [track_y $to]]

    # p6 and bp jog in the row gaps, since their tracks do not overlap
    set from [at $placed XE p6]
    set to   [at $placed XR p6]
    set x_from [within $from [expr {[lindex $from 0] + $margin}] "p6 from the expander"]
    set x_to   [within $to   [expr {[lindex $to 2] - $margin}] "p6 into GM2"]
    lappend taken [apart $x_from $taken p6] [apart $x_to $taken p6]
    jog $from $x_from $to $x_to $lower_gap

    set from [at $placed XE bp]
    set to   [at $placed XR bp]
    set x_from [within $from [expr {[lindex $from 0] + $margin}] "bp from the expander"]
    set x_to   [pin_x $to]
    lappend taken [apart $x_from $taken bp] [apart $x_to $taken "bp to GM2"]
    jog $from $x_from $to $x_to $middle_gap

    set to [at $placed XB bp]
    within $to $x_from "bp into srd_bias"
    connect [list $x_from [track_y $from] $x_from [track_y $to]]
    return $taken
}

# n5 and p6 up from the right ends of the expander's tracks into srd_bias's
# gate capacitors, which lie further right.  n5 jogs in the upper row gap
# and p6 a pitch higher, over n5's column, to a column left of n5's.
proc filter::bias_holds {placed taken} {
    set margin [rule landing]
    set y [gap_y $placed XE XB]

    set from [at $placed XE n5]
    set to   [at $placed XB n5]
    set n5_from [within $from [expr {[lindex $from 2] - $margin}] "n5 from the expander"]
    set n5_to   [within $to   [expr {[lindex $to 2] - $margin}] "n5 into srd_bias"]
    lappend taken [apart $n5_from $taken n5] [apart $n5_to $taken "n5 to srd_bias"]
    jog $from $n5_from $to $n5_to $y

    set from [at $placed XE p6]
    set to   [at $placed XB p6]
    set p6_from [within $from [expr {[lindex $from 2] - $margin}] "p6 from the expander"]
    set p6_to   [within $to   [expr {[lindex $to 0] + $margin}] "p6 into srd_bias"]
    if {$p6_from >= $n5_from || $p6_to >= $n5_to} {
        error "p6's columns at x $p6_from and $p6_to do not both lie left of n5's at x $n5_from and $n5_to"
    }
    lappend taken [apart $p6_from $taken p6] [apart $p6_to $taken "p6 to srd_bias"]
    jog $from $p6_from $to $p6_to [expr {$y + [rule pair_pitch]}]
    return $taken
}

# Standby feed from srd_bias into the expander's ibias.  Its run along the
# upper row gap is on metal4, crossing iout's column.
proc filter::standby_feed {placed taken} {
    set from [at $placed XB bias_e]
    set to   [at $placed XE ibias]
    set x_from [pin_x $from]
    set x_to   [within $to [expr {[lindex $to 0] + [rule landing]}] "ibias of the expander"]
    lappend taken [apart $x_from $taken bias_e] [apart $x_to $taken bias_e]
    set y [gap_y $placed XE XB]

    to_metal3 $x_from [track_y $from]
    to_metal3 $x_to   [track_y $to]
    segments metal3 [rule wire3] [list $x_from [track_y $from] $x_from $y]
    segments metal3 [rule wire3] [list $x_to [track_y $to] $x_to $y]
    to_metal4 $x_from $y
    to_metal4 $x_to   $y
    segments metal4 [rule wire4] [list $x_from $y $x_to $y]
    return $taken
}

# Ports: iin down through GM2's lower row, iout up through the expander's
# upper row and srd_bias, itune and ibias out to the left edge on metal4.
proc filter::pins {placed left taken} {
    set bottom [lindex [at $placed XR] 1]
    set top    [lindex [at $placed XB] 3]
    set half   [expr {[rule wire3] / 2.0}]

    set track [at $placed XR vx]
    set x [apart [expr {[lindex $track 0] + [rule landing]}] $taken iin]
    to_metal3 $x [track_y $track]
    segments metal3 [rule wire3] [list $x [track_y $track] $x [expr {$bottom + $half}]]
    port_label iin metal3 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + 1}]

    set track [at $placed XE out]
    set x [apart [expr {[lindex $track 0] + [rule landing]}] $taken iout]
    to_metal3 $x [track_y $track]
    segments metal3 [rule wire3] [list $x [track_y $track] $x [expr {$top - $half}]]
    port_label iout metal3 [expr {$x - $half}] [expr {$top - 1}] [expr {$x + $half}] $top

    # Take itune from GM1's own diode out on metal4, across the bias
    # columns in the room left of GM1.
    set half [expr {[rule wire4] / 2.0}]
    set track [at $placed XT itune]
    set x [expr {[lindex $track 0] + [rule landing]}]
    set y [track_y $track]
    to_metal3 $x $y
    to_metal4 $x $y
    segments metal4 [rule wire4] [list $x $y [expr {$left + $half}] $y]
    port_label itune metal4 $left [expr {$y - $half}] [expr {$left + 1}] [expr {$y + $half}]

    # ibias lands at its track's right end, clear of bias_e's column at the
    # left end of the next track.
    set track [at $placed XB ibias]
    set x [within $track [expr {[lindex $track 2] - [rule landing]}] "ibias of srd_bias"]
    set y [track_y $track]
    to_metal3 $x $y
    to_metal4 $x $y
    segments metal4 [rule wire4] [list $x $y [expr {$left + $half}] $y]
    port_label ibias metal4 $left [expr {$y - $half}] [expr {$left + 1}] [expr {$y + $half}]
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

    set left [power $placed]
    capacitor_node $placed
    set columns [gm1_inputs $placed]
    set columns [bias_nets $placed $columns]
    set columns [bias_holds $placed $columns]
    set columns [standby_feed $placed $columns]
    pins $placed $left $columns

    puts [layout::size_report $cell]
    file mkdir $gds_folder
    load $cell
    gds write [file join $gds_folder $cell.gds]
    save [file join $mag_folder $cell]
}

if {[catch filter::draw message]} {
    puts stderr "srd_lpf1: $message"
    exit 1
}
exit 0
