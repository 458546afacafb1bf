# ==============================================================================
# capm.test    Rule capm.10 check on drawn layouts, good and broken
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv

set kit_layers [file join $::env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]

test capm-tool "klayout is installed" -body {
    expr {[auto_execok klayout] ne ""}
} -result 1

# Runs a command and gives its exit code and output, without the note
# that Tcl adds for a non-zero exit
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    lassign [dict get $options -errorcode] kind - code
    if {$kind ne "CHILDSTATUS"} {
        return [list $kind $output]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output]
}

# Runs the check on a GDS and gives the exit code, the count of error
# lines by layer and the last line
proc check {gds {layers ""}} {
    global root kit_layers
    if {$layers eq ""} {
        set layers $kit_layers
    }
    lassign [run klayout -b -r [file join $root layout capm.py] -rd gds=$gds -rd layers=$layers] code output
    set counts [dict create]
    foreach line [split $output \n] {
        if {[regexp {^capm\.10 (\w+) } $line - layer]} {
            dict incr counts $layer
        }
    }
    return [list $code $counts [lindex [split [string trim $output] \n] end]]
}

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

# Cases drawn afresh
# Empties a folder that an interrupted run left, whose GDS would pass for
# this run's.
file delete -force [file join [temporaryDirectory] capm]
set cases [makeDirectory capm]
set drawn [run klayout -b -r [file join $root tests cases capm_draw.py] -rd out=$cases]

proc case {name} {
    return [file join $::cases $name.gds]
}

test capm-draw "the drawing script writes every case" -body {
    list [lindex $drawn 0] [llength [glob -nocomplain -directory $cases *.gds]]
} -result {0 17}

# ------------------------------------------------------------------------------
# Gates and plates
# ------------------------------------------------------------------------------

test capm-gate-under "a gate wholly under a plate fails on diff, poly, li1 and met1" -body {
    check [case gate_under]
} -result {1 {diff 4 poly 4 li1 8 met1 8} {capm.10: gate_under fails, errors 24, capm shapes 1}}

test capm-gate-placed "a gate placed as an instance under a plate fails as one drawn flat" -body {
    check [case gate_placed]
} -result {1 {diff 4 poly 4 li1 8 met1 8} {capm.10: gate_placed fails, errors 24, capm shapes 1}}

test capm-gate-over "a gate larger than the plate, its contacts outside, passes" -body {
    check [case gate_over]
} -result {0 {} {capm.10: gate_over is clean, capm shapes 1}}

test capm-gate-beside "a gate that wholly avoids the plate passes" -body {
    check [case gate_beside]
} -result {0 {} {capm.10: gate_beside is clean, capm shapes 1}}

test capm-no-capm "a gate in a layout without capm passes" -body {
    check [case no_capm]
} -result {0 {} {capm.10: no_capm is clean, capm shapes 0}}

# ------------------------------------------------------------------------------
# Edges at the plate's border
# ------------------------------------------------------------------------------

test capm-poly-inside "a poly edge 10 nm inside the plate fails at its place" -body {
    run klayout -b -r [file join $root layout capm.py] -rd gds=[case poly_inside] -rd layers=$kit_layers
} -result {1 {capm.10 poly  (0.000, 0.010) to (10.000, 0.010) um
capm.10: poly_inside fails, errors 1, capm shapes 1}}

test capm-poly-outside "a poly edge 10 nm outside the plate passes" -body {
    check [case poly_outside]
} -result {0 {} {capm.10: poly_outside is clean, capm shapes 1}}

test capm-poly-on-edge "a poly edge on the plate's edge passes" -body {
    check [case poly_on_edge]
} -result {0 {} {capm.10: poly_on_edge is clean, capm shapes 1}}

test capm-met1-abutted "two met1 shapes that abut and cover the plate together pass" -body {
    check [case met1_abutted]
} -result {0 {} {capm.10: met1_abutted is clean, capm shapes 1}}

test capm-split "a poly edge on the seam of two abutting capm shapes fails" -body {
    check [case capm_split]
} -result {1 {poly 1} {capm.10: capm_split fails, errors 1, capm shapes 1}}

foreach layer {nwell diff tap poly li1 met1} {
    test capm-straddle-$layer "$layer that straddles the plate fails" -body {
        check [case ${layer}_straddle]
    } -result [list 1 [list $layer 1] "capm.10: ${layer}_straddle fails, errors 1, capm shapes 1"]
}

# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

test capm-gds-missing "a missing GDS fails" -body {
    check [file join $cases none.gds]
} -match glob -result {1 {} {capm.10: cannot read GDS */none.gds: No such file or directory}}

test capm-gds-empty "an empty GDS fails" -body {
    check [write_file [file join $cases empty.gds] ""]
} -match glob -result {1 {} {capm.10: GDS */empty.gds is empty}}

test capm-gds-text "a text file for a GDS fails" -body {
    check [write_file [file join $cases text.gds] "gate_under\n"]
} -match glob -result {1 {} {capm.10: */text.gds is not a GDS stream}}

test capm-gds-cut "a GDS cut short fails" -body {
    set text [read_file [case gate_under]]
    check [write_file [file join $cases cut.gds] [string range $text 0 199]]
} -match glob -result {1 {} {capm.10: cannot read GDS */cut.gds: Unexpected end-of-file *}}

test capm-gds-two-tops "a GDS of two top cells fails" -body {
    check [case two_tops]
} -match glob -result {1 {} {capm.10: GDS */two_tops.gds has 2 top cells, not one}}

test capm-layers-missing "a missing layer map fails" -body {
    check [case gate_under] [file join $cases none.lyp]
} -match glob -result {1 {} {capm.10: cannot read layer map */none.lyp: No such file or directory}}

test capm-layers-cut "a layer map cut short fails" -body {
    set text [read_file $kit_layers]
    check [case gate_under] [write_file [file join $cases cut.lyp] [string range $text 0 4999]]
} -match glob -result {1 {} {capm.10: cannot read layer map */cut.lyp: *}}

test capm-layers-no-capm "a layer map without capm fails" -body {
    regsub -all {<name>capm\.drawing - 89/44</name>} [read_file $kit_layers] {} text
    check [case gate_under] [write_file [file join $cases no_capm.lyp] $text]
} -match glob -result {1 {} {capm.10: layer map */no_capm.lyp lacks capm}}

test capm-layers-twice "a layer map that gives poly two numbers fails" -body {
    regsub {<name>poly\.pin - 66/16</name>} [read_file $kit_layers] {<name>poly.drawing - 66/16</name>} text
    check [case gate_under] [write_file [file join $cases poly_twice.lyp] $text]
} -match glob -result {1 {} {capm.10: layer map */poly_twice.lyp gives poly.drawing twice, as 66/20 and 66/16}}

test capm-usage "a run without a layer map fails" -body {
    run klayout -b -r [file join $root layout capm.py] -rd gds=[case gate_under]
} -result {1 {capm.10: usage: klayout -b -r capm.py -rd gds=PATH -rd layers=PATH}}

removeDirectory capm
cleanupTests
