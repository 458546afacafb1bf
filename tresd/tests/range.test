# ==============================================================================
# range.test    tresd over the range of specifications
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set bounds {
    {corner spread} {weak inversion} {follower pole} {pair saturation} headroom
    supply area matching {fit range} {device limits}
}

# Outcome of one sizing as code, message or design, and the files written
proc attempt {args} {
    set folder [scratch]
    set code [catch {tresd_size $folder {*}$args} result]
    list $code $result [glob -nocomplain -directory $folder -tails */*]
}

# The bound that a refusal names, or an empty string
proc bound {message} {
    foreach name $::bounds {
        if {[string match "$name bound: *" $message]} {
            return $name
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Grid of the coverage map
# ------------------------------------------------------------------------------

# Every point either sizes or names its bound in tresd's own words. No
# refusal passes on the kit's message or an infinite figure (review R32).
foreach cutoff {50k 100k 150k 200k 300k 400k} {
    foreach cap {5p 10p 15p 20p 25p} {
        test range-grid-$cutoff-$cap "$cutoff with $cap sizes or names its bound" -body {
            lassign [attempt --cutoff $cutoff --cap $cap] code result written
            if {!$code} {
                concat sized
            } elseif {[bound $result] eq "" || [string match *kit:* $result]
                      || [regexp -nocase {\minf\M|\mnan\M} $result] || [llength $written]} {
                concat "unnamed: $result"
            } else {
                concat refused
            }
        } -match regexp -result {^(sized|refused)$}
    }
}

# Built whole at c60a682, 100 kHz with 5 pF drew a top of 50,034.87 um2,
# past the area row, while tresd estimated 47,970 um2. The estimate now
# follows the top's floor plan, and layout/tests/range.test draws this
# design and holds the estimate to its top.
test range-area-drawn "100 kHz with 5 pF sizes with an estimate under 50,000 um2" -body {
    lassign [attempt --cutoff 100k --cap 5p] code design
    list $code [expr {[dict get $design area total] < 50000}]
} -result {0 1}

test range-default-ratio "the default design keeps m = 1 and its pair at 8 um" -body {
    lassign [attempt] code design
    list $code [dict get $design tail_ratio] [dict get $design gm1_sizes input_p l]
} -result {0 1.0 8.0}

# ------------------------------------------------------------------------------
# Tail ratio
# ------------------------------------------------------------------------------

test range-ratio-inside "m stays 1 inside the band" -body {
    lmap slope {14.0 14.5 15.0} {tresd::tail_ratio $slope}
} -result {1.0 1.0 1.0}

test range-ratio-above "past the band's top m brings gm1 / (m I_B) back to it" -body {
    lassign $tresd::density_band low high
    format %.6f [expr {[tresd::tail_ratio 22.5] * $high}]
} -result 22.500000

test range-ratio-below "under the band's bottom m puts gm1 / (m I_B) at the band's top" -body {
    lassign $tresd::density_band low high
    format %.6f [expr {[tresd::tail_ratio 3.0] * $high}]
} -result 3.000000

test range-ratio-drawn "m as drawn is the copy's width over the diode's" -body {
    set sizes [tresd::transconductor::fixed 1e-5 2.5]
    list [dict get $sizes tail_p w] [dict get $sizes tail_copy_p w] [tresd::transconductor::ratio $sizes]
} -result {40.0 100.0 2.5}

test range-ratio-missing "sizes without the tail copy fail" -body {
    tresd::transconductor::ratio [dict remove [tresd::transconductor::fixed 1e-5 1.0] tail_copy_p]
} -returnCodes error -result "GM1 sizes hold no role tail_copy_p"

foreach ratio {0 -1 abc} {
    test range-ratio-garbled-$ratio "a tail ratio of '$ratio' fails" -body {
        tresd::transconductor::fixed 1e-5 $ratio
    } -returnCodes error -match glob -result "tail ratio*is not a positive number"
}

test range-ratio-option "a tail ratio under 0.05 stops with nothing written" -body {
    lassign [attempt --tail 0.04] code message written
    list $code $message $written
} -result {1 {--tail: 0.04 is not auto or a ratio from 0.05 to 20} {}}

# Loads and output pfets widen with m above 1 and keep their m = 1 widths
# under it, while the tail copy follows m either way.
test range-ratio-widths "the mirrors widen above m = 1 only" -body {
    set widths {}
    foreach ratio {0.5 1.0 2.0} {
        set sizes [tresd::transconductor::fixed 1e-5 $ratio]
        lappend widths [lmap role {tail_copy_p load_n output_p} {dict get $sizes $role w}]
    }
    set widths
} -result {{20.0 15.0 120.0} {40.0 15.0 120.0} {80.0 30.0 240.0}}

# ------------------------------------------------------------------------------
# Estimates
# ------------------------------------------------------------------------------

test range-supply-ratio "GM1 draws I_B + 4 m I_B (review R31)" -body {
    lmap ratio {0.5 1.0 2.0} {
        format %.3f [expr {1e6 * [tresd::transconductor::supply_current [tresd::transconductor::fixed 1e-5 $ratio] 1e-6]}]
    }
} -result {3.000 5.000 9.000}

test range-area-copies "the area estimate counts the tail copies at their width" -body {
    set table [tresd::kit::load kit/fit.tsv]
    set small [tresd::transconductor::fixed 1e-5 1.0]
    set large [dict replace $small tail_copy_p [dict replace [dict get $small tail_copy_p] w 80.0]]
    foreach name {small large} {
        dict set $name input_p {device pfet w 18.0 l 8.0}
        set $name [tresd::expander::fingers [set $name]]
        lassign [tresd::area::box srd_transconductor $tresd::transconductor::devices [set $name]] width height
        set area($name) [expr {$width * $height}]
    }
    expr {$area(large) > $area(small)}
} -result 1

cleanupTests
