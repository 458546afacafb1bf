# ==============================================================================
# schematic.tcl    xschem schematics of the tresd cells
# ==============================================================================

package require Tcl 8.6

namespace eval tresd::schematic {
    namespace export write

    variable symbols {
        nfet  {file sky130_fd_pr/nfet_g5v0d10v5.sym  model nfet_g5v0d10v5  pins {D {20 -30} G {-20 0} S {20 30} B {20 0}}}
        pfet  {file sky130_fd_pr/pfet_g5v0d10v5.sym  model pfet_g5v0d10v5  pins {D {20 30} G {-20 0} S {20 -30} B {20 0}}}
        mim   {file sky130_fd_pr/cap_mim_m3_1.sym    model cap_mim_m3_1    pins {c0 {0 -30} c1 {0 30}}}
    }

    variable pin_symbols {in ipin.sym  out opin.sym  inout iopin.sym}

    variable pitch_x  260
    variable pitch_y  200
    variable columns  6

    # Cell symbols, pins 20 apart on the box's sides
    variable pin_pitch   20
    variable box_half    80
    variable pin_length  20
}

# ------------------------------------------------------------------------------
# Text of one schematic
# ------------------------------------------------------------------------------

# Title and one pin symbol a port, in port order
proc tresd::schematic::header {cell ports} {
    variable pin_symbols
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" \
                   "G {}" "K {}" "V {}" "S {}" "E {}" \
                   "T {$cell, written by tresd size, do not edit} 0 -420 0 0 0.4 0.4 {}"]
    set row 0
    dict for {port direction} $ports {
        set y [expr {-320 + 20 * $row}]
        lappend lines "C {[dict get $pin_symbols $direction]} -400 $y 0 0 {name=p[incr row] lab=$port}"
    }
    return $lines
}

# Connect every terminal through a net label on its pin, so that the drawing
# needs no wires and the netlist follows from the labels alone.
proc tresd::schematic::text {cell ports devices sizes} {
    variable symbols
    variable pitch_x
    variable pitch_y
    variable columns

    set lines [header $cell $ports]
    set index 0
    set label 0
    foreach {name role nets} $devices {
        set size   [dict get $sizes $role]
        set symbol [dict get $symbols [dict get $size device]]
        set x [expr {$pitch_x * ($index % $columns)}]
        set y [expr {$pitch_y * ($index / $columns)}]
        incr index

        if {[dict get $size device] eq "mim"} {
            set attributes [format {name=%s model=%s W=%s L=%s MF=1 spiceprefix=X} \
                                [string range $name 1 end] [dict get $symbol model] [dict get $size w] [dict get $size l]]
        } else {
            set attributes [format {name=%s L=%s W=%s nf=%d mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=%s spiceprefix=X} \
                                [string range $name 1 end] [dict get $size l] [dict get $size w] [dict get $size nf] [dict get $symbol model]]
        }
        lappend lines "C {[dict get $symbol file]} $x $y 0 0 {$attributes}"

        foreach terminal [dict keys [dict get $symbol pins]] net $nets {
            lassign [dict get $symbol pins $terminal] dx dy
            set flip [expr {$terminal eq "G" ? 0 : 1}]
            lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[incr label] sig_type=std_logic lab=$net}"
        }
    }
    return "[join $lines \n]\n"
}

proc tresd::schematic::write {path cell ports devices sizes} {
    save $path [text $cell $ports $devices $sizes]
}

# ------------------------------------------------------------------------------
# Cell symbols and the top schematic
# ------------------------------------------------------------------------------

# Pin positions of a cell's symbol in port order, outputs on the right
proc tresd::schematic::pins {ports} {
    variable pin_pitch
    variable box_half
    variable pin_length
    set left  0
    set right 0
    set pins {}
    dict for {port direction} $ports {
        if {$direction eq "out"} {
            set x [expr {$box_half + $pin_length}]
            set y [expr {$pin_pitch * $right}]
            incr right
        } else {
            set x [expr {-$box_half - $pin_length}]
            set y [expr {$pin_pitch * $left}]
            incr left
        }
        lappend pins $port [list $x $y $direction]
    }
    set rows [expr {max($left, $right)}]
    list $pins [expr {$pin_pitch * $rows}]
}

proc tresd::schematic::symbol_text {cell ports} {
    variable box_half
    variable pin_length
    lassign [pins $ports] pins height
    set top    [expr {-$box_half / 4}]
    set bottom [expr {$height}]
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" \
                   "G {}" \
                   "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\nnote=\"$cell, written by tresd size, do not edit\"\n}" \
                   "V {}" "S {}" "E {}" \
                   "L 4 -$box_half $top $box_half $top {}" \
                   "L 4 -$box_half $bottom $box_half $bottom {}" \
                   "L 4 -$box_half $top -$box_half $bottom {}" \
                   "L 4 $box_half $top $box_half $bottom {}"]
    dict for {port pin} $pins {
        lassign $pin x y direction
        set inner [expr {$x < 0 ? -$box_half : $box_half}]
        lappend lines [format "B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}" \
                           [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $port $direction]
        lappend lines "L 7 $x $y $inner $y {}"
        set anchor [expr {$x < 0 ? [expr {$inner + 5}] : [expr {$inner - 5}]}]
        lappend lines "T {$port} $anchor [expr {$y - 5}] 0 [expr {$x < 0 ? 0 : 1}] 0.15 0.15 {}"
    }
    lappend lines "T {@symname} -$box_half [expr {$top - 20}] 0 0 0.2 0.2 {}" \
                  "T {@name} -$box_half [expr {$bottom + 5}] 0 0 0.2 0.2 {}"
    return "[join $lines \n]\n"
}

# instances holds name, cell and nets in the cell's port order. symbols
# maps each cell to its ports.
proc tresd::schematic::top_text {cell ports instances symbols} {
    set lines [header $cell $ports]
    set label 0
    set index 0
    foreach {name child nets} $instances {
        set x [expr {400 * $index}]
        incr index
        lassign [pins [dict get $symbols $child]] pins height
        if {[llength $nets] != [dict size $pins]} {
            return -code error "instance $name has [llength $nets] nets for the [dict size $pins] ports of $child"
        }
        lappend lines "C {$child.sym} $x 0 0 0 {name=$name}"
        foreach {port pin} $pins net $nets {
            lassign $pin dx dy
            set flip [expr {$dx < 0 ? 0 : 1}]
            lappend lines "C {lab_pin.sym} [expr {$x + $dx}] $dy 0 $flip {name=l[incr label] sig_type=std_logic lab=$net}"
        }
    }
    return "[join $lines \n]\n"
}

proc tresd::schematic::save {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

package provide tresd::schematic 0.1
