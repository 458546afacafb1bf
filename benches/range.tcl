#!/usr/bin/env tclsh
# ==============================================================================
# range.tcl    Largest input within the THD limit, over the noise
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ngspice.tcl]
source [file join $root benches parameters.tcl]
source [file join $root benches distortion.tcl]

namespace eval range {
    variable limit    -30.0
    variable first    1.0
    variable ratio    1.4142135623730951
    variable scan     17
    variable halvings 6
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Largest drive, in standby currents, whose THD is within the limit. The
# drive rises by ratio from first until a step misses, for at most scan
# steps, and the bracket is then halved a fixed number of times. measure
# is a command prefix that takes a drive and returns its THD in dB.
proc range::search {measure} {
    variable limit
    variable first
    variable ratio
    variable scan
    variable halvings
    set trail {}
    set low  ""
    set high ""
    for {set step 0} {$step < $scan} {incr step} {
        set drive [expr {$first * $ratio ** $step}]
        set thd   [{*}$measure $drive]
        lappend trail $drive $thd
        if {$thd > $limit} {
            set high $drive
            break
        }
        set low  $drive
        set kept $thd
    }
    if {$low eq ""} {
        return -code error [format "THD is %.2f dB at the first drive of %g standby currents, past %g dB" \
                                $thd $first $limit]
    }
    if {$high eq ""} {
        return -code error [format "THD stays within %g dB up to %g standby currents, where the search ends" \
                                $limit $low]
    }
    for {set step 0} {$step < $halvings} {incr step} {
        set drive [expr {sqrt($low * $high)}]
        set thd   [{*}$measure $drive]
        lappend trail $drive $thd
        if {$thd > $limit} {
            set high $drive
        } else {
            set low  $drive
            set kept $thd
        }
    }
    dict create drive $low thd $kept above $high trail $trail
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# A bench deck of root made whole for one run, with tresd's parameter file
# taken from base. The corner's header follows the deck, since the deck's
# own vdd is taken out and a drive put in.
proc range::deck {root base bench header netlist drive} {
    set path [file join $root benches $bench.sp]
    set text [runlog::text $path]
    set lines [lrange [split [string trimright $text] \n] 1 end]
    if {[lindex $lines end] ne ".end"} {
        return -code error "$path does not end with .end"
    }
    set lines [lrange $lines 0 end-1]
    set edits [list {^\.param vdd\s*=} ""]
    if {$drive ne ""} {
        lappend edits {^\.param drive\s*=} [format ".param drive   = %.6g" $drive]
    }
    foreach {pattern replacement} $edits {
        set found [lsearch -all -regexp $lines $pattern]
        if {[llength $found] != 1} {
            return -code error "$path: [llength $found] lines match '$pattern', not one"
        }
        set lines [lreplace $lines $found $found $replacement]
    }
    set body [string map [list {$ROOT} $base] [join $lines \n]]
    join [list "* $bench of srd_lpf1 for the range search" ".include \"$netlist\"" $body \
              ".include \"$header\"" ".end" ""] \n
}

# Run a deck in its own folder, and return that folder
proc range::run {folder name text} {
    set place [file join $folder $name]
    file delete -force $place
    if {[catch {ngspice::run $place run $text} message]} {
        return -code error "$name: $message"
    }
    return $place
}

proc range::distortion {root base folder header netlist drive} {
    set name [format "drive_%.4f" $drive]
    set place [run $folder $name [deck $root $base distortion $header $netlist $drive]]
    dict get [distortion::figures $place] thd_db
}

proc range::noise {root base folder header netlist} {
    set place [run $folder noise [deck $root $base noise $header $netlist ""]]
    set log [file join $place run.log]
    set value [runlog::value [runlog::text $log] $log noise_na]
    if {!($value > 0)} {
        return -code error "$log: noise_na is $value, not positive"
    }
    expr {1e-9 * $value}
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc range::figures {root base folder header netlist} {
    set standby [parameters::value [file join $base build tresd srd_lpf1.param] isb]
    set noise   [noise $root $base $folder $header $netlist]
    set found   [search [list range::distortion $root $base $folder $header $netlist]]
    set peak    [expr {[dict get $found drive] * $standby}]
    set rms     [expr {$peak / sqrt(2.0)}]
    dict create \
        drive_max      [dict get $found drive] \
        input_peak_ua  [expr {1e6 * $peak}] \
        thd_at_max_db  [dict get $found thd] \
        noise_na       [expr {1e9 * $noise}] \
        dr_db          [expr {20.0 * log10($rms / $noise)}]
}

proc range::main {} {
    global root
    set settings [runlog::settings {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}]
    dict with settings {}
    set figures [figures $root $root $SIGNOFF_DIR $SIGNOFF_HEADER $SIGNOFF_NETLIST]
    puts [distortion::report $figures]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {range::main} message]} {
        puts stderr "range.tcl: $message"
        exit 1
    }
}
