# ==============================================================================
# thd.tcl    Harmonic distortion of an ngspice wrdata record
# ==============================================================================

package require Tcl 8.6
package provide thd 1.0

namespace eval thd {
    variable per_period   512
    variable per_harmonic 16
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

# Times and values of a wrdata file of one vector, two columns a line
proc thd::load {path} {
    if {![file isfile $path]} {
        return -code error "$path: no such record"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set times  {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            return -code error "$path line $number: [llength $fields] fields, not time and value"
        }
        lassign $fields time value
        foreach word [list $time $value] {
            if {![string is double -strict $word] || ![finite $word]} {
                return -code error "$path line $number: '$word' is not a finite number"
            }
        }
        if {[llength $times] && $time <= [lindex $times end]} {
            return -code error "$path line $number: time $time does not follow [lindex $times end]"
        }
        lappend times  $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        return -code error "$path: [llength $times] points, no record"
    }
    list $times $values
}

proc thd::finite {word} {
    expr {![catch {expr {abs($word) <= 1.7976931348623157e308}} finite] && $finite}
}

# Value at time by linear interpolation, searching on from the index held
# in the caller's variable cursor
proc thd::interpolate {times values time cursor} {
    upvar 1 $cursor start
    set last [expr {[llength $times] - 1}]
    while {$start < $last - 1 && [lindex $times $start+1] < $time} {
        incr start
    }
    set t0 [lindex $times $start]
    set t1 [lindex $times $start+1]
    set y0 [lindex $values $start]
    set y1 [lindex $values $start+1]
    expr {$y0 + ($y1 - $y0) * ($time - $t0) / ($t1 - $t0)}
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# THD over harmonics 2 to last of the final periods of the record, or of
# those that end before periods ahead of its end, with the fundamental's
# amplitude and each harmonic's level in dB below it
proc thd::measure {path fundamental periods {last 9} {before 0}} {
    variable per_period
    variable per_harmonic
    if {![string is double -strict $fundamental] || !($fundamental > 0)} {
        return -code error "fundamental '$fundamental' is not a positive frequency"
    }
    if {![string is entier -strict $periods] || $periods < 1} {
        return -code error "periods '$periods' is not a positive whole number"
    }
    if {![string is entier -strict $last] || $last < 2 || 2 * $last >= $per_period} {
        return -code error "last harmonic '$last' is not a whole number from 2 to [expr {$per_period / 2 - 1}]"
    }
    if {![string is entier -strict $before] || $before < 0} {
        return -code error "periods before the end '$before' is not a whole number of 0 or more"
    }
    lassign [load $path] times values

    # Window of whole periods ending with the record or before it
    set period [expr {1.0 / $fundamental}]
    set end    [expr {[lindex $times end] - $before * $period}]
    set start  [expr {$end - $periods * $period}]
    set first  [lindex $times 0]
    if {$first > $start + 1e-9 * $period} {
        return -code error [format "%s: %.4g periods recorded, %d asked" \
                                $path [expr {([lindex $times end] - $first) / $period}] [expr {$periods + $before}]]
    }

    # Linear interpolation over a wide step makes harmonics of its own, so a
    # step wider than 1/16 of the last harmonic's period is refused.
    set widest [expr {$period / ($per_harmonic * $last)}]
    set previous ""
    foreach time $times {
        if {$previous ne "" && $time > $start && $time - $previous > $widest} {
            return -code error [format "%s: step of %.4g s at %.6g s, wider than %.4g s" \
                                    $path [expr {$time - $previous}] $time $widest]
        }
        set previous $time
    }

    # Uniform samples and the Fourier terms of harmonics 1 to last
    set count [expr {$periods * $per_period}]
    set index 0
    set peak  0.0
    for {set harmonic 1} {$harmonic <= $last} {incr harmonic} {
        set cosine($harmonic) 0.0
        set sine($harmonic)   0.0
    }
    for {set step 0} {$step < $count} {incr step} {
        set time  [expr {$start + $step * $period * $periods / $count}]
        set value [interpolate $times $values $time index]
        set peak  [expr {max($peak, abs($value))}]
        set phase [expr {2.0 * acos(-1) * $step / $per_period}]
        for {set harmonic 1} {$harmonic <= $last} {incr harmonic} {
            set cosine($harmonic) [expr {$cosine($harmonic) + $value * cos($harmonic * $phase)}]
            set sine($harmonic)   [expr {$sine($harmonic)   + $value * sin($harmonic * $phase)}]
        }
    }
    for {set harmonic 1} {$harmonic <= $last} {incr harmonic} {
        set amplitude($harmonic) [expr {2.0 * hypot($cosine($harmonic), $sine($harmonic)) / $count}]
    }
    if {!($amplitude(1) > 1e-9 * $peak)} {
        return -code error [format "%s: fundamental of %.4g against a peak of %.4g, no signal at %g Hz" \
                                $path $amplitude(1) $peak $fundamental]
    }

    set power  0.0
    set levels [dict create]
    for {set harmonic 2} {$harmonic <= $last} {incr harmonic} {
        set power [expr {$power + $amplitude($harmonic) ** 2}]
        dict set levels $harmonic [expr {20.0 * log10($amplitude($harmonic) / $amplitude(1))}]
    }
    dict create \
        thd_db    [expr {10.0 * log10($power) - 20.0 * log10($amplitude(1))}] \
        thd_pct   [expr {100.0 * sqrt($power) / $amplitude(1)}] \
        amplitude $amplitude(1) \
        levels    $levels \
        window    [list $start $end]
}
