# ==============================================================================
# common.tcl    Shared procedures of the Magic layout generators
# ==============================================================================

namespace eval layout {

    # Lengths in um.  Stubs and tracks are as wide as Magic's drawn via1, so
    # a via needs no landing pad of its own.
    variable rules {
        internal        200
        stub_width      0.26
        via_size        0.26
        via_overhang    0.03
        mcon_size       0.17
        track_pitch     0.50
        track_clear     0.40
        track_gap       0.30
        channel_margin  0.45
        well_space      2.00
        rail_width      0.80
        rail_gap        0.30
        gate_cover      50
        ring_widen      0.015
        length_min      0.70
        channel_min     1.30
        oxide_near      1.05
        oxide_far       1.17
    }

    variable generators {
        nfet  sky130::sky130_fd_pr__nfet_g5v0d10v5
        pfet  sky130::sky130_fd_pr__pfet_g5v0d10v5
        mim   sky130::sky130_fd_pr__cap_mim_m3_1
    }

    variable top     ""
    variable cells   [dict create]
    variable extents [dict create]
}

proc layout::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc layout::internal {length} {
    return [expr {round($length * [rule internal])}]
}

proc layout::micron {units} {
    return [expr {double($units) / [rule internal]}]
}

# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------

proc layout::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# Numbered lines of a file written by tresd, blanks and comments left out
proc layout::entries {path what} {
    if {![file readable $path]} {
        error "$what file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set entries {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend entries $number $line
        }
    }
    return $entries
}

# One role a line, "role {w W l L nf N}", fingers chosen by tresd.
proc layout::read_sizes {path roles} {
    set sizes [dict create]
    foreach {number line} [entries $path sizes] {
        set where "$path line $number"
        if {[catch {llength $line} count] || $count != 2} {
            error "$where is garbled: $line"
        }
        lassign $line role size
        if {[catch {dict size $size}]} {
            error "$where is garbled: $line"
        }
        if {[dict exists $sizes $role]} {
            error "$where repeats role $role"
        }
        foreach key [dict keys $size] {
            if {$key ni {w l nf}} {
                error "$where has unknown key $key"
            }
        }
        foreach key {w l nf} {
            if {![dict exists $size $key]} {
                error "$where has no $key"
            }
        }
        foreach key {w l} {
            set value [dict get $size $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "$where has a bad $key: $value"
            }
        }
        set value [dict get $size nf]
        if {![string is integer -strict $value] || $value < 1} {
            error "$where has a bad nf: $value"
        }
        dict set sizes $role $size
    }

    foreach role $roles {
        if {![dict exists $sizes $role]} {
            error "sizes file $path has no role $role"
        }
    }
    return $sizes
}

proc layout::begin {cell} {
    variable top
    set top $cell
    load $cell
    units internal
    snap internal
}

# Drop the cells measured but not placed, and Magic's unnamed starting
# cell, which writeall would refuse to write.
proc layout::write {cell gds_folder mag_folder} {
    file mkdir $gds_folder $mag_folder
    load $cell
    gds write [file join $gds_folder $cell.gds]

    set keep [hierarchy $cell]
    foreach other [cellname list allcells] {
        if {$other ni $keep} {
            cellname delete $other
        }
    }
    set here [pwd]
    cd $mag_folder
    writeall force
    cd $here
}

proc layout::hierarchy {cell} {
    set cells [list $cell]
    foreach child [cellname list children $cell] {
        lappend cells {*}[hierarchy $child]
    }
    return [lsort -unique $cells]
}

proc layout::size_report {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width  [micron [expr {$x2 - $x1}]]
    set height [micron [expr {$y2 - $y1}]]
    return [format "%s: %.2f x %.2f um, %.0f um2" $cell $width $height [expr {$width * $height}]]
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc layout::rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
               [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc layout::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc layout::stub {x y1 y2} {
    set half [expr {[rule stub_width] / 2.0}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc layout::via1 {x y} {
    square via1 $x $y [rule via_size]
}

# Ring to stub contact
proc layout::tie {x y} {
    square mcon $x $y [rule mcon_size]
}

proc layout::label_net {name layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name c $layer
}

proc layout::label_port {name index layer x1 y1 x2 y2} {
    label_net $name $layer $x1 $y1 $x2 $y2
    port make $index
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Device table by name, from the devices file tresd writes beside the sizes
proc layout::read_devices {path} {
    set table [dict create]
    foreach {number line} [entries $path devices] {
        if {[catch {llength $line} count] || $count ni {5 7}} {
            error "$path line $number is garbled: $line"
        }
        lassign $line name role kind
        if {[dict exists $table $name]} {
            error "$path line $number repeats device $name"
        }
        if {$count == 5 && $kind eq "mim"} {
            lassign $line - - - top bottom
            dict set table $name [dict create role $role kind $kind top $top bottom $bottom]
            continue
        }
        if {$count != 7 || $kind ni {nfet pfet}} {
            error "$path line $number has a bad device kind: $kind"
        }
        lassign $line - - - drain gate source body
        dict set table $name [dict create role $role kind $kind \
                                  drain $drain gate $gate source $source body $body]
    }
    if {![dict size $table]} {
        error "devices file $path holds no device"
    }
    return $table
}

proc layout::roles {table} {
    set roles {}
    dict for {name device} $table {
        lappend roles [dict get $device role]
    }
    return [lsort -unique $roles]
}

proc layout::fingers {size} {
    return [dict get $size nf]
}

proc layout::finger_width {size} {
    return [format %.2f [expr {double([dict get $size w]) / [fingers $size]}]]
}

# The kit's cell for one device with its guard ring, stretched to a ring
# height if given, so that neighbours of other widths share their ring sides.
#
# Widen every ring by ring_widen a side: two kit nfets sharing a ring side
# leave their tip implants 0.68 um apart, under hvntm.2's 0.7 um.
proc layout::mos {kind size {ring_height {}}} {
    if {[dict get $size l] < [rule length_min]} {
        error "l [dict get $size l] is under [rule length_min] um, where gate contacts get too small for metal1 and too close to the stubs"
    }
    set parameters [list w [finger_width $size] l [dict get $size l] nf [fingers $size] \
                        guard 1 polycov [rule gate_cover] viagate [rule gate_cover]]

    lassign [ring [generate $kind $parameters]] natural_width natural_height
    lassign [ring [generate $kind [list {*}$parameters set_x_to_guard 0 set_y_to_guard 0]]] \
        core_width core_height
    if {$ring_height eq ""} {
        set ring_height $natural_height
    }

    set x_margin [expr {($natural_width - $core_width) / 2.0 + [rule ring_widen]}]
    set y_margin [expr {($ring_height - $core_height) / 2.0}]
    lappend parameters set_x_to_guard [format %.3f $x_margin] set_y_to_guard [format %.3f $y_margin]
    return [generate $kind $parameters]
}

proc layout::generate {kind parameters} {
    variable generators
    variable cells
    set key [list $kind $parameters]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell [dict get $generators $kind] {*}$parameters]
    }
    return [dict get $cells $key]
}

# Ring size between contact centres
proc layout::ring {cell} {
    lassign [cellname list property $cell FIXED_BBOX] x1 y1 x2 y2
    return [list [micron [expr {$x2 - $x1}]] [micron [expr {$y2 - $y1}]]]
}

# Drawn extent about the origin, wells included
proc layout::extent {cell} {
    variable extents
    variable top
    if {![dict exists $extents $cell]} {
        load $cell
        select top cell
        lassign [box values] x1 y1 x2 y2
        load $top
        dict set extents $cell [list [micron $x1] [micron $y1] [micron $x2] [micron $y2]]
    }
    return [dict get $extents $cell]
}

# Strip and gate offsets from the device's centre; drains take the even
# strips from the left, sources the odd ones.
proc layout::terminals {size} {
    set nf    [fingers $size]
    set pitch [expr {[dict get $size l] + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]

    set offsets [dict create drain {} source {} gate {}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        dict lappend offsets [expr {$strip % 2 ? "source" : "drain"}] [expr {($strip - $nf / 2.0) * $pitch}]
    }
    for {set finger 0} {$finger < $nf} {incr finger} {
        dict lappend offsets gate [expr {($finger + 0.5 - $nf / 2.0) * $pitch}]
    }
    return $offsets
}

# Orientations are Magic's: h mirrors left to right, v top to bottom.
proc layout::place {cell name x y {orientation 0}} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    getcell $cell $orientation child 0 0
    identify $name
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

# Row cells, rings stretched to the tallest
proc layout::row_cells {table sizes order} {
    set members [lsearch -all -inline -exact -not $order well]
    set height 0
    foreach name $members {
        set device [dict get $table $name]
        set cell [mos [dict get $device kind] [dict get $sizes [dict get $device role]]]
        set height [expr {max($height, [lindex [ring $cell] 1])}]
    }
    set height [oxide_clear $table $sizes $members $height]

    set cells [dict create]
    foreach name $members {
        set device [dict get $table $name]
        dict set cells $name [mos [dict get $device kind] [dict get $sizes [dict get $device role]] $height]
    }
    return $cells
}

# Stretch a row further where an nfet's diffusion would end oxide_near to
# oxide_far from its ring's tap: there Magic writes the two thick-oxide
# markers apart, but closer than hvi.2a's 0.7 um.
proc layout::oxide_clear {table sizes members height} {
    set tap [expr {[dict get $sky130::ruleset contact_size] / 2.0 + [dict get $sky130::ruleset diff_surround]}]
    for {set step 0} {$step < 100} {incr step} {
        set clear 1
        foreach name $members {
            set device [dict get $table $name]
            if {[dict get $device kind] ne "nfet"} {
                continue
            }
            set width [finger_width [dict get $sizes [dict get $device role]]]
            set gap [expr {($height - $width) / 2.0 - $tap}]
            if {$gap > [rule oxide_near] && $gap < [rule oxide_far]} {
                set clear 0
            }
        }
        if {$clear} {
            return $height
        }
        set height [expr {$height + 0.02}]
    }
    error "no ring height clears the thick-oxide gaps of [join $members {, }]"
}

# Centres of a row's devices from the left edge x.  Neighbours share ring
# sides; the word "well" parts wells at different potentials by well_space.
proc layout::row_centres {order cells x} {
    set centres [dict create]
    set previous ""
    set parted 0
    foreach name $order {
        if {$name eq "well"} {
            set parted 1
            continue
        }
        set cell [dict get $cells $name]
        if {$previous eq ""} {
            set x [expr {$x - [lindex [extent $cell] 0]}]
        } elseif {$parted} {
            set x [expr {$x + [lindex [extent $previous] 2] + [rule well_space] - [lindex [extent $cell] 0]}]
        } else {
            set x [expr {$x + ([lindex [ring $previous] 0] + [lindex [ring $cell] 0]) / 2.0}]
        }
        dict set centres $name $x
        set previous $cell
        set parted 0
    }
    return $centres
}

proc layout::row_outline {centres cells} {
    set left  inf
    set right -inf
    dict for {name x} $centres {
        lassign [extent [dict get $cells $name]] x1 y1 x2 y2
        set left  [expr {min($left, $x + $x1)}]
        set right [expr {max($right, $x + $x2)}]
    }
    return [list $left $right]
}

proc layout::row_height {centres cells} {
    return [lindex [ring [dict get $cells [lindex [dict keys $centres] 0]]] 1]
}

# Sort the terminals of a row facing a channel on one side and a rail on the
# other (toward is +1 where the channel lies above).  Gates go to the
# channel, and drains and sources to the rail where they lie on it, to the
# channel elsewhere; a source off the rail ties the ring if it is the body,
# and a body on the rail ties the ring to it.  Offsets are from the row's
# centre line; feeds are the strips on the rail.
proc layout::row_terminals {table sizes cells centres rail toward} {
    set pins  {}
    set rails {}
    set ties  {}
    set feeds {}
    dict for {name x} $centres {
        set device  [dict get $table $name]
        set size    [dict get $sizes [dict get $device role]]
        set offsets [terminals $size]
        set ring    [expr {$toward * [lindex [ring [dict get $cells $name]] 1] / 2.0}]
        set edge    [expr {$toward * [finger_width $size] / 2.0}]
        set source  [dict get $device source]
        set body    [dict get $device body]

        # A gate capacitor has its drain on the rail as well.
        foreach kind {drain gate source} {
            if {$kind eq "gate"} {
                foreach offset [dict get $offsets gate] {
                    lappend pins [list [dict get $device gate] [expr {$x + $offset}] $edge]
                }
                continue
            }
            set net [dict get $device $kind]
            foreach offset [dict get $offsets $kind] {
                set strip [expr {$x + $offset}]
                if {$net eq $rail} {
                    lappend rails [list $strip 0]
                    lappend ties  [list $strip [expr {-$ring}]]
                    lappend feeds $strip
                } else {
                    lappend pins [list $net $strip 0]
                    if {$kind eq "source" && $net eq $body} {
                        lappend ties [list $strip $ring]
                    }
                }
            }
        }

        if {$body ne $source} {
            if {$body ne $rail} {
                error "$name: body $body is neither its source nor the rail $rail"
            }
            set strip [expr {$x + [lindex [dict get $offsets gate] 0]}]
            lappend rails [list $strip [expr {-$ring + $toward * [rule mcon_size]}]]
            lappend ties  [list $strip [expr {-$ring}]]
        }
    }
    return [dict create pins $pins rails $rails ties $ties feeds $feeds]
}

# Pin that takes a row's rail into the channel where the other row's pins
# need it: the strip on the rail nearest to them, whose stub then
# runs on from the rail through the device to a track.
proc layout::rail_pins {terminals rail pins} {
    set wanted {}
    foreach pin $pins {
        lassign $pin net x
        if {$net eq $rail} {
            lappend wanted $x
        }
    }
    if {![llength $wanted]} {
        return {}
    }

    set centre [expr {([tcl::mathfunc::min {*}$wanted] + [tcl::mathfunc::max {*}$wanted]) / 2.0}]
    set nearest ""
    foreach strip [dict get $terminals feeds] {
        if {$nearest eq "" || abs($strip - $centre) < abs($nearest - $centre)} {
            set nearest $strip
        }
    }
    if {$nearest eq ""} {
        error "the channel needs $rail, but no strip lies on the $rail rail"
    }
    return [list [list $rail $nearest 0]]
}

# Rail stubs and ring ties
proc layout::row_rail {terminals y rail_y} {
    foreach stub [dict get $terminals rails] {
        lassign $stub x offset
        stub $x [expr {$y + $offset}] $rail_y
    }
    foreach tie [dict get $terminals ties] {
        lassign $tie x offset
        tie $x [expr {$y + $offset}]
    }
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# One metal2 track a net, numbered from the top.  Pins are {net x side},
# side being above or below the channel; where pins of two nets face each
# other closer than track_clear, the upper pin's net takes the higher track.
proc layout::channel_plan {pins} {
    set half [expr {[rule stub_width] / 2.0}]

    set left  [dict create]
    set right [dict create]
    set above [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {![dict exists $left $net]} {
            dict set left  $net $x
            dict set right $net $x
            dict set above $net {}
        }
        dict set left  $net [expr {min([dict get $left $net], $x - $half)}]
        dict set right $net [expr {max([dict get $right $net], $x + $half)}]
    }

    foreach upper $pins {
        lassign $upper upper_net upper_x upper_side
        foreach lower $pins {
            lassign $lower lower_net lower_x lower_side
            if {$upper_side eq "above" && $lower_side eq "below" && $upper_net ne $lower_net
                && abs($upper_x - $lower_x) < [rule track_clear]} {
                dict lappend above $lower_net $upper_net
            }
        }
    }

    set remaining [lsort -command [list layout::compare_left $left] [dict keys $left]]
    set placed {}
    set tracks [dict create]
    set track 0
    while {[llength $remaining] > 0} {
        set chosen {}
        set end -inf
        foreach net $remaining {
            set ready 1
            foreach other [dict get $above $net] {
                if {$other ni $placed} {
                    set ready 0
                }
            }
            if {$ready && [dict get $left $net] >= $end + [rule track_gap]} {
                lappend chosen $net
                set end [dict get $right $net]
            }
        }
        if {[llength $chosen] == 0} {
            error "channel: the pins of [join $remaining {, }] block each other"
        }
        foreach net $chosen {
            dict set tracks $net $track
            lappend placed $net
            set remaining [lsearch -all -inline -exact -not $remaining $net]
        }
        incr track
    }
    return [dict create count $track tracks $tracks left $left right $right]
}

proc layout::compare_left {left first second} {
    return [expr {[dict get $left $first] < [dict get $left $second] ? -1 : 1}]
}

# A channel at least channel_min high keeps the rows' thick-oxide markers
# hvi.2a's 0.7 um apart.
proc layout::channel_height {plan} {
    set height [expr {2 * [rule channel_margin] + ([dict get $plan count] - 1) * [rule track_pitch]}]
    return [expr {max($height, [rule channel_min])}]
}

# Tracks below the channel's top edge, and a stub with a via from each pin
# {net x side y} to its track.  Returns each net's track as {x1 y1 x2 y2}.
proc layout::channel_draw {plan pins top} {
    set half [expr {[rule stub_width] / 2.0}]
    set end  [expr {$half + [rule via_overhang]}]

    set shapes [dict create]
    dict for {net track} [dict get $plan tracks] {
        set y  [expr {$top - [rule channel_margin] - $track * [rule track_pitch]}]
        set x1 [expr {[dict get $plan left $net] - [rule via_overhang]}]
        set x2 [expr {[dict get $plan right $net] + [rule via_overhang]}]
        rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
        dict set shapes $net [list $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
    }

    foreach pin $pins {
        lassign $pin net x side start
        set y [expr {[lindex [dict get $shapes $net] 1] + $half}]
        if {$side eq "above"} {
            stub $x [expr {$y - $end}] $start
        } else {
            stub $x [expr {$y + $end}] $start
        }
        via1 $x $y
    }
    return $shapes
}

# ------------------------------------------------------------------------------
# Two-row cells
# ------------------------------------------------------------------------------

# Device table and sizes of a cell, checked against the devices its rows
# place, and the rows with every stack drawn out
proc layout::inputs {cell orders} {
    set sizes_path   [setting LAYOUT_SIZES build/tresd/$cell.dict]
    set devices_path [file rootname $sizes_path].devices

    set table [read_devices $devices_path]
    set sizes [read_sizes $sizes_path [roles $table]]
    set orders [lmap order $orders {stacks $order $table}]
    set placed [lsearch -all -inline -exact -not [concat {*}$orders] well]
    if {[lsort $placed] ne [lsort [dict keys $table]]} {
        error "the rows place {[lsort $placed]} but $devices_path holds {[lsort [dict keys $table]]}"
    }
    return [list $table $sizes {*}$orders]
}

# Each device of a row followed by the later devices of its stack, as
# XM3B and XM3C after XM3, where the device table holds them
proc layout::stacks {order table} {
    set drawn {}
    foreach name $order {
        lappend drawn $name
        foreach letter {B C D E F G H} {
            if {![dict exists $table $name$letter]} {
                break
            }
            lappend drawn $name$letter
        }
    }
    return $drawn
}

# Pfets under the vdd rail, nfets over the vss rail and one metal2 channel
# between them, the lower row centred or, with align left, flush with the
# upper's left end.  LAYOUT_SIZES, LAYOUT_GDS and LAYOUT_MAG override
# build/tresd/CELL.dict, build/gds and build/mag.
proc layout::two_rows {cell upper_order lower_order ports probes {align centre}} {
    set gds_folder [setting LAYOUT_GDS build/gds]
    set mag_folder [setting LAYOUT_MAG build/mag]
    file delete [file join $gds_folder $cell.gds]

    lassign [inputs $cell [list $upper_order $lower_order]] table sizes upper_order lower_order
    begin $cell
    lassign [draw_rows $table $sizes $upper_order $lower_order {} $align] rails tracks

    set index 0
    foreach net $ports {
        if {[dict exists $rails $net]} {
            label_port $net [incr index] metal1 {*}[dict get $rails $net]
        } elseif {[dict exists $tracks $net]} {
            label_port $net [incr index] metal2 {*}[dict get $tracks $net]
        } else {
            error "port $net reaches neither a rail nor a track"
        }
    }
    foreach net $probes {
        if {![dict exists $tracks $net]} {
            error "inner net $net has no track to label"
        }
        label_net $net metal2 {*}[dict get $tracks $net]
    }

    puts [size_report $cell]
    write $cell $gds_folder $mag_folder
}

# Places both rows, their rails and the channel.  Returns the rails and the
# tracks by net, each as {x1 y1 x2 y2}, and the rows' centres and heights.
# reach holds a net and a length for each track that must run on that far
# past the rows' left end.
proc layout::draw_rows {table sizes upper_order lower_order {reach {}} {align centre}} {
    set cells [dict merge [row_cells $table $sizes $upper_order] \
                          [row_cells $table $sizes $lower_order]]

    # Columns, the lower row centred under the upper or both flush left
    set upper [row_centres $upper_order $cells 0]
    set lower [row_centres $lower_order $cells 0]
    lassign [row_outline $upper $cells] upper_left upper_right
    lassign [row_outline $lower $cells] lower_left lower_right
    set spare [expr {($upper_right - $upper_left) - ($lower_right - $lower_left)}]
    switch -- $align {
        centre  { set shift [expr {round($spare * 50) / 100.0}] }
        left    { set shift [expr {$upper_left - $lower_left}] }
        default { error "rows align centre or left, not $align" }
    }
    dict for {name x} $lower {
        dict set lower $name [expr {$x + $shift}]
    }

    # Terminals
    set upper_terminals [row_terminals $table $sizes $cells $upper vdd -1]
    set lower_terminals [row_terminals $table $sizes $cells $lower vss 1]
    dict lappend upper_terminals pins {*}[rail_pins $upper_terminals vdd [dict get $lower_terminals pins]]
    dict lappend lower_terminals pins {*}[rail_pins $lower_terminals vss [dict get $upper_terminals pins]]
    set pins {}
    foreach pin [dict get $upper_terminals pins] {
        lappend pins [list {*}[lrange $pin 0 1] above]
    }
    foreach pin [dict get $lower_terminals pins] {
        lappend pins [list {*}[lrange $pin 0 1] below]
    }
    dict for {net length} $reach {
        lappend pins [list $net [expr {min($upper_left, $lower_left + $shift) - $length}] end]
    }
    set plan [channel_plan $pins]

    # Heights from the bottom up
    set tap        [expr {[dict get $sky130::ruleset contact_size] / 2.0 + [dict get $sky130::ruleset diff_surround]}]
    set rail       [rule rail_width]
    set rail_gap   [rule rail_gap]
    set lower_half [expr {[row_height $lower $cells] / 2.0}]
    set upper_half [expr {[row_height $upper $cells] / 2.0}]

    set lower_y    [expr {$rail + $rail_gap + $tap + $lower_half}]
    set bottom     [expr {$lower_y + $lower_half + $tap}]
    set top        [expr {$bottom + [channel_height $plan]}]
    set upper_y    [expr {$top + $tap + $upper_half}]
    set vdd_y      [expr {$upper_y + $upper_half + $tap + $rail_gap}]

    # Placement
    dict for {name x} $upper {
        place [dict get $cells $name] $name $x $upper_y
    }
    dict for {name x} $lower {
        place [dict get $cells $name] $name $x $lower_y
    }

    # Rails, each as long as its own row, so that the level above may use
    # the corners beside the shorter row
    lassign [row_outline $upper $cells] upper_left upper_right
    lassign [row_outline $lower $cells] lower_left lower_right
    set rails [dict create \
        vdd [list $upper_left $vdd_y $upper_right [expr {$vdd_y + $rail}]] \
        vss [list $lower_left 0      $lower_right $rail]]
    rect metal1 {*}[dict get $rails vdd]
    rect metal1 {*}[dict get $rails vss]
    row_rail $upper_terminals $upper_y [expr {$vdd_y + $rail / 2.0}]
    row_rail $lower_terminals $lower_y [expr {$rail / 2.0}]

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
    set rows [dict create upper [dict create centres $upper y $upper_y] \
                          lower [dict create centres $lower y $lower_y]]
    return [list $rails [channel_draw $plan $pins $top] $rows]
}
