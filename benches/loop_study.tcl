#!/usr/bin/env tclsh
# ==============================================================================
# loop_study.tcl    Cutoff and distortion of the ideal loop deck
# ==============================================================================

package require Tcl 8.6
package require cmdline

namespace eval loop {
    variable root      [file dirname [file dirname [file normalize [info script]]]]
    variable circuit   [file join $root tests cases ideal_loop.sp]
    variable corners   {tt slow_hot fast_cold slow_cold fast_hot}
    variable columns   {corner process temp vdd isb multiple vcap vcap_rel fprime}
    variable needed    {isb fprime_tt gm1_tt gain_tt cap cap_node gm1_delay follow_lag fc_tt}
    variable ratios    {0.001 0.003 0.01 0.03 0.1 0.3 0.5 0.53 0.8 1 1.25 1.6 2 3 9}
    variable offsets   {-10 -5 -2 0 2 5 10}
    variable budget    5
    variable limit     -30.0
    variable tolerance 0.02
    variable peak      4
    variable settle    2
    variable periods   8
    variable points    1000
    variable knot      0.25e-3
    variable cap_x     0.3e-12
}

source [file join $loop::root benches thd.tcl]
source [file join $loop::root benches parameters.tcl]
source [file join $loop::root benches runlog.tcl]

proc loop::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

# ------------------------------------------------------------------------------
# Law tables
# ------------------------------------------------------------------------------

# Rows of each corner of the law table as {u current slope}, in order of u
proc loop::read_law {path} {
    variable columns
    set law    [dict create]
    set header 0
    set number 0
    foreach line [split [runlog::text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} {
                return -code error "$path line $number: columns are not $columns"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            return -code error "$path line $number: [llength $fields] fields, not [llength $columns]"
        }
        lassign $fields corner process temp vdd isb multiple vcap u slope
        foreach word [list $isb $multiple $u $slope] {
            if {![string is double -strict $word]} {
                return -code error "$path line $number: '$word' is not a number"
            }
        }
        if {$slope <= 0} {
            return -code error "$path line $number: slope $slope is not positive"
        }
        dict lappend law $corner [list $u [expr {$multiple * $isb}] $slope]
    }
    if {!$header} {
        return -code error "$path: no header of columns"
    }
    dict for {corner rows} $law {
        set rows [lsort -real -index 0 $rows]
        foreach below [lrange $rows 0 end-1] above [lrange $rows 1 end] {
            if {[lindex $above 0] == [lindex $below 0] || [lindex $above 1] <= [lindex $below 1]} {
                return -code error "$path: the law of $corner does not rise with its voltage at [lindex $above 0] V"
            }
        }
        if {[lindex $rows 0 1] >= 0 || [lindex $rows end 1] <= 0} {
            return -code error "$path: the law of $corner does not take both signs of current"
        }
        dict set law $corner $rows
    }
    return $law
}

# Points of the law between its rows, by cubic Hermite interpolation on
# each row's current and slope, no wider apart than one knot
proc loop::knots {rows} {
    variable knot
    set points [list [lrange [lindex $rows 0] 0 1]]
    foreach below [lrange $rows 0 end-1] above [lrange $rows 1 end] {
        lassign $below u0 i0 s0
        lassign $above u1 i1 s1
        set width [expr {$u1 - $u0}]
        set count [expr {max(1, int(ceil($width / $knot)))}]
        for {set step 1} {$step <= $count} {incr step} {
            set t [expr {double($step) / $count}]
            set current [expr {(2*$t**3 - 3*$t**2 + 1) * $i0 + ($t**3 - 2*$t**2 + $t) * $width * $s0
                               + (3*$t**2 - 2*$t**3) * $i1 + ($t**3 - $t**2) * $width * $s1}]
            if {$current <= [lindex $points end 1]} {
                return -code error [format "the law falls between %.6f V and %.6f V" $u0 $u1]
            }
            lappend points [list [expr {$u0 + $t * $width}] $current]
        }
    }
    return $points
}

# table_law(u) of one corner. Past the rows at both ends the law goes on
# as the square law of the one device left, meeting the end row in
# current and slope.
proc loop::law_text {corner rows source} {
    lassign [lindex $rows 0]   low_u  low_i  low_s
    lassign [lindex $rows end] high_u high_i high_s
    set low_k  [expr {$low_s ** 2 / (-4.0 * $low_i)}]
    set low_t  [expr {$low_u - 2.0 * $low_i / $low_s}]
    set high_k [expr {$high_s ** 2 / (4.0 * $high_i)}]
    set high_t [expr {$high_u - 2.0 * $high_i / $high_s}]

    set lines [list \
        "* [string repeat = 78]" \
        "* law_$corner.sp    Expander law at $corner, generated" \
        "* [string repeat = 78]" \
        "" \
        "* Generated by benches/loop_study.tcl from $source, do not edit." \
        "" \
        [format ".func table_law(u) = u < %.9e ? -%.9e * (%.9e - u) * (%.9e - u)" $low_u $low_k $low_t $low_t] \
        [format "+ : (u > %.9e ? %.9e * (u - %.9e) * (u - %.9e) : pwl(u," $high_u $high_k $high_t $high_t]]
    set pairs [lmap point [knots $rows] {format "%.9e, %.9e" {*}$point}]
    for {set index 0} {$index < [llength $pairs]} {incr index 4} {
        lappend lines "+ [join [lrange $pairs $index $index+3] {, }][expr {$index + 4 < [llength $pairs] ? {,} : {))}}]"
    }
    return "[join $lines \n]\n"
}

# One file of table_law(u) a corner, and the ends of each corner's rows
proc loop::write_laws {law_path folder} {
    variable corners
    set law  [read_law $law_path]
    set ends [dict create]
    set texts [dict create]
    foreach corner $corners {
        if {![dict exists $law $corner]} {
            return -code error "$law_path: no rows of corner $corner"
        }
        set rows [dict get $law $corner]
        if {[catch {law_text $corner $rows [file tail $law_path]} text]} {
            return -code error "$law_path, corner $corner: $text"
        }
        dict set texts $corner $text
        dict set ends $corner [list [lindex $rows 0 0] [lindex $rows end 0]]
    }
    dict for {corner text} $texts {
        write_file [file join $folder law_$corner.sp] $text
    }
    return $ends
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Deck of one run, an AC sweep or a sine at frequency
proc loop::deck {run param law_file} {
    variable circuit
    variable peak
    variable settle
    variable periods
    variable points
    dict with run {}
    set lines [list \
        "* ideal loop, $name" \
        ".include $param" \
        ".include $law_file" \
        ".include $circuit" \
        "" \
        ".options reltol = 1e-6  abstol = 1e-15  vntol = 1e-9  method = gear" \
        "" \
        "iin   0    x    dc 0  ac 1  sin(0 {$peak * isb} $frequency)" \
        "vout  out  0    0" \
        "xloop x    out  ideal_loop law = $law  standby = $standby  offset = [expr {1e-3 * $offset}]  cap_x = $cap_x" \
        "" \
        ".control" \
        "set num_threads = 1"]
    if {$analysis eq "ac"} {
        lappend lines \
            "ac dec 2000 1 100meg" \
            "let gain     = mag(i(vout))" \
            "let relative = gain / gain\[0\]" \
            "let dc_gain  = gain\[0\]" \
            "meas ac fc when relative = 0.70710678 cross = 1" \
            "print dc_gain"
    } else {
        set period [expr {1.0 / $frequency}]
        set step   [expr {$period / $points}]
        lappend lines \
            [format "tran %.6e %.6e 0 %.6e" $step [expr {($settle + $periods) * $period}] $step] \
            "let iout = -i(vout)" \
            "wrdata tran.dat iout" \
            [format "meas tran u_low  min v(xloop.cap) from = %.6e" [expr {$settle * $period}]] \
            [format "meas tran u_high max v(xloop.cap) from = %.6e" [expr {$settle * $period}]]
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

# Start each run in a folder of its own, at most jobs at a time, and wait
# for all of them. ngspice is not exec'd by the shell, because the pipe
# must stay open until it ends.
proc loop::run_all {runs param laws folder jobs} {
    variable pending
    variable active 0
    set queue {}
    foreach run $runs {
        set path [file join $folder [dict get $run name]]
        file delete -force $path
        file mkdir $path
        write_file [file join $path run.sp] [deck $run $param [file join $laws law_[dict get $run corner].sp]]
        write_file [file join $path .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        lappend queue $path
    }
    set pending [llength $queue]
    while {$pending} {
        while {$active < $jobs && [llength $queue]} {
            set queue [lassign $queue path]
            set command "cd '$path' && ngspice -b run.sp > run.log 2>&1; echo \$?"
            set channel [open |[list sh -c $command] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list [namespace current]::finish $channel $path]
            incr active
        }
        vwait [namespace current]::active
    }
}

proc loop::finish {channel path} {
    variable pending
    variable active
    variable codes
    append codes($path) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        set code [string trim $codes($path)]
        unset codes($path)
        if {$code ne "0"} {
            write_file [file join $path failed] "ngspice ended with $code\n"
        }
        incr pending -1
        incr active -1
    }
}

# Figures printed by a run's log, each checked for a number
proc loop::figures {path names} {
    set log [file join $path run.log]
    if {[file exists [file join $path failed]]} {
        return -code error "$path: [string trim [runlog::text [file join $path failed]]], see $log"
    }
    set text [runlog::text $log]
    foreach line [split $text \n] {
        if {[regexp {[Ee]rror|[Nn]o convergence|[Ss]ingular matrix|[Tt]imestep too small} $line]} {
            return -code error "$path: ngspice: [string trim $line]"
        }
    }
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            return -code error "$path: no value of $name, see $log"
        }
        dict set figures $name $value
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

# Cutoff of the loop against tresd's, in percent, and whether it holds
proc loop::cutoff_check {measured predicted} {
    variable tolerance
    foreach value [list $measured $predicted] {
        if {![string is double -strict $value] || !($value > 0)} {
            return -code error "cutoff '$value' is not a positive frequency"
        }
    }
    set error [expr {$measured / $predicted - 1.0}]
    list [expr {100.0 * $error}] [expr {abs($error) <= $tolerance}]
}

# Offset and THD of the worst row within the budget, of rows {offset thd}
proc loop::worst {rows budget} {
    set worst {}
    foreach row $rows {
        lassign $row offset level
        if {![string is double -strict $offset] || ![string is double -strict $level]} {
            return -code error "row '$row' is not an offset and a THD"
        }
        if {abs($offset) <= $budget && ($worst eq "" || $level > [lindex $worst 1])} {
            set worst $row
        }
    }
    if {$worst eq ""} {
        return -code error "no row within $budget mV"
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

# tresd's figures that the deck reads
proc loop::inputs {param} {
    variable needed
    set values [dict create]
    foreach name $needed {
        dict set values $name [parameters::value $param $name]
    }
    return $values
}

proc loop::case {name analysis law corner standby offset frequency cap_x} {
    dict create name $name analysis $analysis law $law corner $corner standby $standby \
        offset $offset frequency $frequency cap_x $cap_x
}

# Cutoff, DC gain and error against tresd of each AC run
proc loop::cutoffs {runs param laws folder jobs predicted} {
    run_all $runs $param $laws $folder $jobs
    set found [dict create]
    foreach run $runs {
        set figures [figures [file join $folder [dict get $run name]] {fc dc_gain}]
        lassign [cutoff_check [dict get $figures fc] $predicted] error holds
        dict set found [dict get $run name] [dict merge $run $figures [dict create error $error holds $holds]]
    }
    return $found
}

# THD of each sine run, with the span of the expander's law argument
proc loop::distortion {runs param laws folder jobs} {
    variable periods
    run_all $runs $param $laws $folder $jobs
    set found [dict create]
    foreach run $runs {
        set path    [file join $folder [dict get $run name]]
        set figures [figures $path {u_low u_high}]
        set measure [thd::measure [file join $path tran.dat] [dict get $run frequency] $periods]
        set scale   [expr {sqrt([dict get $run standby])}]
        dict set found [dict get $run name] [dict merge $run $measure [dict create \
            argument_low  [expr {[dict get $figures u_low]  / $scale}] \
            argument_high [expr {[dict get $figures u_high] / $scale}]]]
    }
    return $found
}

proc loop::study {param law_path folder jobs} {
    variable corners
    variable ratios
    variable offsets
    variable cap_x
    set values  [inputs $param]
    set laws    [file join $folder laws]
    set ends    [write_laws $law_path $laws]
    set runs    [file join $folder runs]
    set nominal [expr {[dict get $values fc_tt] / 10.0}]

    # Cutoff
    set cutoffs [cutoffs [list \
        [case cutoff_square      ac 0 tt 1 0 $nominal $cap_x] \
        [case cutoff_square_bare ac 0 tt 1 0 $nominal 0] \
        [case cutoff_table       ac 1 tt 1 0 $nominal $cap_x]] \
        $param $laws $runs $jobs [dict get $values fc_tt]]
    set frequency [expr {[dict get $cutoffs cutoff_square fc] / 10.0}]

    # Sines against the standby ratio and the offset
    set sines {}
    foreach law {0 1} {
        foreach ratio $ratios {
            lappend sines [case ratio_${law}_$ratio tran $law tt $ratio 0 $frequency $cap_x]
        }
    }
    foreach corner $corners {
        foreach offset $offsets {
            lappend sines [case offset_${corner}_$offset tran 1 $corner 1 $offset $frequency $cap_x]
        }
    }
    set sines [distortion $sines $param $laws $runs $jobs]

    dict create values $values ends $ends cutoffs $cutoffs frequency $frequency sines $sines \
        count [expr {[dict size $cutoffs] + [dict size $sines]}]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Markdown table with its columns padded to one width
proc loop::table {header rows} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set lines [list "| [join [lmap cell $header width $widths {format %-*s $width $cell}] { | }] |"]
    lappend lines "|[join [lmap width $widths {string repeat - [expr {$width + 2}]}] |]|"
    foreach row $rows {
        lappend lines "| [join [lmap cell $row width $widths {format %-*s $width $cell}] { | }] |"
    }
    return [join $lines \n]
}

proc loop::decibels {value} {
    format %.1f $value
}

proc loop::report {study run} {
    variable corners
    variable ratios
    variable offsets
    variable budget
    variable limit
    variable tolerance
    variable peak
    variable settle
    variable periods
    variable points
    variable knot
    variable cap_x
    dict with study {}
    set misses {}
    set text {}

    lappend text "# Ideal loop study" "" "## 1. Run" ""
    lappend text [format "This report was written by `tclsh benches/loop_study.tcl` on %s UTC from the tree %s, with ngspice-%s.\
It read %s and %s, ran %d decks of tests/cases/ideal_loop.sp with %d jobs at once, and took %.0f s of wall time." \
        [dict get $run date] [dict get $run tree] [dict get $run ngspice] [dict get $run param] [dict get $run law] \
        $count [dict get $run jobs] [dict get $run seconds]] ""

    lappend text "## 2. Loop" ""
    lappend text "The deck tests/cases/ideal_loop.sp holds the loop of architecture section 1.2 in ideal elements. GM2 is a diode-connected replica of the expander's law at node x. GM1 drives the capacitor with gm1 (g_f (v_x - v) + V_os) through a first-order all-pass of its delay and the followers' lag, and the output is the expander's law of the capacitor voltage v. The table below gives the figures taken from tresd's parameter file." ""
    set total [expr {[dict get $values cap] + [dict get $values cap_node]}]
    lappend text [table {figure value} [list \
        [list "standby current I_SB"        [format "%.3g uA" [expr {1e6 * [dict get $values isb]}]]] \
        [list "f'(0) of the square law"     [format "%.2f uS" [expr {1e6 * [dict get $values fprime_tt]}]]] \
        [list "gm1 at tt"                   [format "%.3f uS" [expr {1e6 * [dict get $values gm1_tt]}]]] \
        [list "follower gain g_f at tt"     [format "%.4f"    [dict get $values gain_tt]]] \
        [list "capacitor node, MIM and node" [format "%.3f pF" [expr {1e12 * $total}]]] \
        [list "GM1 delay"                   [format "%.2f ns" [expr {1e9 * [dict get $values gm1_delay]}]]] \
        [list "followers' lag"              [format "%.2f ns" [expr {1e9 * [dict get $values follow_lag]}]]] \
        [list "GM2 node capacitance"        [format "%.2f pF, not written by tresd" [expr {1e12 * $cap_x}]]] \
        [list "tresd's cutoff fc_tt"        [format "%.2f kHz" [expr {1e-3 * [dict get $values fc_tt]}]]]]] ""
    lappend text [format "Each sine has a peak of %d I_SB at one tenth of the loop's cutoff, %.3f kHz. It runs %d periods to settle and %d periods are measured, at %d steps a period, and THD counts harmonics 2 to 9 (benches/thd.tcl).\
The measured law of benches/expander_law.tsv is interpolated between its rows by cubic Hermite on current and slope, with knots no more than %.2f mV apart.\
Past -10 and +10 I_SB it goes on as the square law of the one device left, meeting the end row in current and slope." \
        $peak [expr {1e-3 * $frequency}] $settle $periods $points [expr {1e3 * $knot}]] ""

    # Cutoff
    lappend text "## 3. Cutoff" ""
    lappend text [format "The loop's cutoff is where |I_out/I_in| falls to 1/sqrt(2) of its value at 1 Hz. The table below compares it with tresd's fc_tt, and a row holds within %.0f %%." [expr {100 * $tolerance}]] ""
    set rows {}
    foreach {name law} {cutoff_square "square" cutoff_square_bare "square" cutoff_table "table at tt"} {
        set figures [dict get $cutoffs $name]
        lappend rows [list $law [format "%.2f pF" [expr {1e12 * [dict get $figures cap_x]}]] \
            [format %.3f [expr {1e-3 * [dict get $figures fc]}]] [format %.6f [dict get $figures dc_gain]] \
            [format "%+.3f %%" [dict get $figures error]] [expr {[dict get $figures holds] ? "yes" : "no"}]]
        if {![dict get $figures holds]} {
            lappend misses [format "The cutoff of the %s law with %.2f pF on GM2's node is %+.2f %% from fc_tt." \
                                $law [expr {1e12 * [dict get $figures cap_x]}] [dict get $figures error]]
        }
    }
    lappend text [table {law "GM2 node" "cutoff (kHz)" "DC gain" "against fc_tt" "within 2 %"} $rows] ""

    # Standby ratio
    lassign [dict get $ends tt] low high
    lappend text "## 4. Standby ratio" ""
    lappend text [format "The expander's law is scaled about its standby point as r f(u / sqrt(r)), with GM2 kept at r = 1. The table below gives the THD of both laws at tt against r.\
The argument column gives the span of u / sqrt(r) that the table law saw over the measured periods. Where it passes the rows (%.3f V to %.3f V at tt), the square-law continuation of section 2 sets the figure.\
The last column holds the table law against the %.0f dB of row thd." $low $high $limit] ""
    set rows {}
    set caught {}
    foreach ratio $ratios {
        set square [dict get $sines ratio_0_$ratio]
        set measured [dict get $sines ratio_1_$ratio]
        set past [expr {[dict get $measured argument_low] < $low || [dict get $measured argument_high] > $high}]
        set fails [expr {[dict get $measured thd_db] > $limit}]
        lappend rows [list $ratio [decibels [dict get $square thd_db]] [decibels [dict get $measured thd_db]] \
            [format "%.3f to %.3f" [dict get $measured argument_low] [dict get $measured argument_high]] \
            [expr {$past ? "yes" : "no"}] [expr {$fails ? "fails" : "passes"}]]
    }
    lappend text [table {r "square law (dB)" "table law (dB)" "argument (V)" "past the rows" "against row thd"} $rows] ""

    # Offset
    lappend text "## 5. Offset" ""
    lappend text [format "The table below gives the THD of the table law at each corner against the combined offset V_os of GM1 and the followers, with r = 1. Rows marked in the budget lie within the %d mV 3-sigma budget of R16 and R18, and the last row gives the worst of them." $budget] ""
    set rows {}
    foreach offset $offsets {
        set row [list $offset [expr {abs($offset) <= $budget ? "in" : "out"}]]
        foreach corner $corners {
            lappend row [decibels [dict get $sines offset_${corner}_$offset thd_db]]
        }
        lappend rows $row
    }
    set row [list "worst in the budget" ""]
    foreach corner $corners {
        set pairs [lmap offset $offsets {list $offset [dict get $sines offset_${corner}_$offset thd_db]}]
        lassign [worst $pairs $budget] offset level
        lappend row [format "%s at %+d mV" [decibels $level] $offset]
        if {$level > $limit} {
            lappend misses [format "At %s the THD with %+d mV of offset is %.1f dB, past the %.0f dB of row thd within the %d mV budget." \
                                $corner $offset $level $limit $budget]
        }
    }
    lappend rows $row
    lappend text [table [concat {"V_os (mV)" budget} [lmap corner $corners {format "%s (dB)" $corner}]] $rows] ""

    lappend text "## 6. Misses" ""
    if {[llength $misses]} {
        lappend text "The cases below fail their limit." ""
        foreach miss $misses {
            lappend text "- $miss"
        }
    } else {
        lappend text "No case fails its limit."
    }
    return "[join $text \n]\n"
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc loop::describe {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} tree]} {
        set tree "outside git"
    } elseif {[catch {exec git -C $root status --porcelain 2>@1} changes] || $changes ne ""} {
        append tree " with changes not yet committed"
    }
    if {[catch {exec ngspice -v 2>@1} banner] || ![regexp {ngspice-(\S+)} $banner -> version]} {
        return -code error "ngspice does not give its version"
    }
    list $tree $version
}

proc loop::main {argv} {
    variable root
    set options [list \
        [list param.arg [file join $root build tresd srd_lpf1.param] "tresd's parameter file"] \
        [list law.arg   [file join $root benches expander_law.tsv] "expander law table"] \
        [list out.arg   [file join $root doc loop_study.md] "report written"] \
        [list build.arg [file join $root build loop] "run folders"] \
        [list jobs.arg  4 "ngspice runs at once"]]
    if {[catch {cmdline::getoptions argv $options "tclsh benches/loop_study.tcl ?options?"} opts]} {
        return -code error $opts
    }
    if {[llength $argv]} {
        return -code error "unexpected argument [lindex $argv 0]"
    }
    set jobs [dict get $opts jobs]
    if {![string is entier -strict $jobs] || $jobs < 1 || $jobs > 4} {
        return -code error "-jobs '$jobs' is not a whole number from 1 to 4"
    }
    if {[auto_execok ngspice] eq ""} {
        return -code error "ngspice is not on PATH"
    }
    lassign [describe] tree version
    set param [file normalize [dict get $opts param]]
    set law   [file normalize [dict get $opts law]]

    set started [clock milliseconds]
    set study [study $param $law [file normalize [dict get $opts build]] $jobs]
    set run [dict create \
        date    [clock format [clock seconds] -format "%Y-%m-%d %H:%M" -gmt 1] \
        tree    $tree \
        ngspice $version \
        param   [relative $param] \
        law     [relative $law] \
        jobs    $jobs \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    set text [report $study $run]
    write_file [dict get $opts out] $text
    puts -nonewline $text
}

proc loop::relative {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main $argv} message]} {
        puts stderr "loop_study.tcl: $message"
        exit 1
    }
}
