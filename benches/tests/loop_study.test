# ==============================================================================
# loop_study.test    Law tables, runs and checks of the loop study
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches loop_study.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

test study-tool "ngspice is installed" -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

set param [file join $root build tresd srd_lpf1.param]

proc folder {} {
    set path [file join [temporaryDirectory] loop-[incr ::loop_run]]
    file delete -force $path
    file mkdir $path
    return $path
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Law tables
# ------------------------------------------------------------------------------

# A cubic law of known shape, rows at each multiple of 1 uA from -10 to +10
proc cubic {u} {
    list [expr {2e-5 * $u + 1e-4 * $u ** 3}] [expr {2e-5 + 3e-4 * $u ** 2}]
}

proc cubic_rows {} {
    set rows {}
    for {set step -20} {$step <= 20} {incr step} {
        set multiple [expr {$step / 2.0}]
        set low -1.0
        set high 1.0
        for {set bisection 0} {$bisection < 80} {incr bisection} {
            set middle [expr {($low + $high) / 2.0}]
            if {[lindex [cubic $middle] 0] < $multiple * 1e-6} {set low $middle} else {set high $middle}
        }
        set u [expr {($low + $high) / 2.0}]
        lappend rows [list $multiple $u [lindex [cubic $u] 1]]
    }
    return $rows
}

# Law file text of the cubic at every corner, with changes as
# {corner multiple column value} and whole corners dropped
proc cubic_tsv {{changes {}} {dropped {}}} {
    set lines [list "# test law" [join $loop::columns \t]]
    foreach corner $loop::corners {
        if {$corner in $dropped} {
            continue
        }
        foreach row [cubic_rows] {
            lassign $row multiple u slope
            set fields [dict create corner $corner process tt temp 27 vdd 3.3 isb 1e-06 multiple $multiple \
                            vcap [format %.9f [expr {2.0 + $u}]] vcap_rel [format %.12f $u] fprime [format %.9e $slope]]
            foreach change $changes {
                lassign $change where at column value
                if {$where eq $corner && $at == $multiple} {
                    dict set fields $column $value
                }
            }
            lappend lines [join [dict values $fields] \t]
        }
    }
    return "[join $lines \n]\n"
}

test study-knots "knots between the rows of a cubic law lie on the cubic" -body {
    set rows [lmap row [cubic_rows] {
        lassign $row multiple u slope
        list $u [expr {$multiple * 1e-6}] $slope
    }]
    set worst 0.0
    foreach point [loop::knots $rows] {
        lassign $point u current
        set worst [expr {max($worst, abs($current - [lindex [cubic $u] 0]))}]
    }
    expr {$worst < 1e-15}
} -result 1

# Current of table_law from ngspice at the voltages given
proc table_law {law_file voltages} {
    set path [folder]
    set lines [list "* table law" ".include $law_file" "vu u 0 0" "bl l 0 i = table_law(v(u))" "vl l 0 0" ".control" "set numdgt = 12"]
    foreach voltage $voltages {
        lappend lines "alter vu dc = $voltage" "op" "print i(vl)"
    }
    lappend lines ".endc" ".end"
    write [file join $path law.sp] "[join $lines \n]\n"
    set output [exec ngspice -b [file join $path law.sp] 2>@1]
    lmap {line value} [regexp -all -inline -line {^i\(vl\) = (\S+)$} $output] {expr {-$value}}
}

test study-law-inside "the table law of a cubic lies on it between the rows within 10 pA" -constraints ngspice -body {
    set path [folder]
    loop::write_laws [write [file join $path law.tsv] [cubic_tsv]] $path
    set voltages {-0.2011 -0.1333 -0.0517 0.0 0.0123 0.0891 0.1777 0.2503}
    set currents [table_law [file join $path law_slow_cold.sp] $voltages]
    set wrong {}
    foreach u $voltages current $currents {
        if {abs($current - [lindex [cubic $u] 0]) > 1e-11} {
            lappend wrong $u
        }
    }
    list [llength $currents] $wrong
} -result {8 {}}

# Past each end the square law gives sqrt(|I|) linear in u, and it meets
# the end row in current and slope.
test study-law-ends "past both ends the law is a square law that meets the end rows" -constraints ngspice -body {
    set path [folder]
    loop::write_laws [write [file join $path law.tsv] [cubic_tsv]] $path
    set rows [cubic_rows]
    set results {}
    foreach {row sign} [list [lindex $rows 0] -1 [lindex $rows end] 1] {
        lassign $row multiple end slope
        set voltages [lmap distance {-1e-4 0 1e-4 0.1 0.2 0.3} {expr {$end + $sign * $distance}}]
        lassign [table_law [file join $path law_tt.sp] $voltages] inner at outer first second third
        set roots [lmap current [list $first $second $third] {expr {sqrt(abs($current))}}]
        lappend results \
            [expr {abs($at - $multiple * 1e-6) < 1e-12}] \
            [expr {abs(($outer - $at) / ($at - $inner) - 1.0) < 0.01}] \
            [expr {abs(($outer - $at) / ($sign * 1e-4 * $slope) - 1.0) < 0.01}] \
            [expr {abs(([lindex $roots 2] - [lindex $roots 1]) / ([lindex $roots 1] - [lindex $roots 0]) - 1.0) < 1e-6}]
    }
    set results
} -result {1 1 1 1 1 1 1 1}

foreach {name changes dropped pattern} {
    falling   {{tt 2 vcap_rel 0.5}}        {}        "*the law of tt does not rise*"
    slope     {{fast_hot -3 fprime -1e-5}} {}        "*slope -1e-5 is not positive*"
    garbled   {{slow_hot 4 fprime 2.1e-5x}} {}       "*'2.1e-5x' is not a number*"
    corner    {}                           {fast_hot} "*no rows of corner fast_hot*"
} {
    test study-law-stop-$name "a law table that cannot be used stops the study ($name)" -body {
        set path [folder]
        set tsv [write [file join $path law.tsv] [cubic_tsv $changes $dropped]]
        list [catch {loop::write_laws $tsv $path} message] [string match $pattern $message] \
             [llength [glob -nocomplain -directory $path *.sp]]
    } -result {1 1 0}
}

test study-law-sign "a law of one sign of current stops the study" -body {
    set lines {}
    foreach line [split [cubic_tsv] \n] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq "tt"} {
            lset fields 5 [expr {[lindex $fields 5] + 10.5}]
        }
        lappend lines [join $fields \t]
    }
    list [catch {loop::read_law [write [file join [folder] law.tsv] [join $lines \n]]} message] \
         [string match "*does not take both signs*" $message]
} -result {1 1}

test study-law-header "a law table without its columns stops the study" -body {
    set path [folder]
    set tsv [write [file join $path law.tsv] [string map {fprime slope} [cubic_tsv]]]
    list [catch {loop::read_law $tsv} message] [string match "*columns are not*" $message]
} -result {1 1}

test study-law-missing "a missing law table stops the study" -body {
    list [catch {loop::read_law [file join [folder] none.tsv]} message] [string match "*does not exist*" $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# The deck
# ------------------------------------------------------------------------------

proc laws {} {
    set path [file join [folder] laws]
    loop::write_laws [file join $::root benches expander_law.tsv] $path
    return $path
}

# The square law is linear over +-4 I_SB, so a standby ratio r moves only
# the expander's slope, by sqrt(r), and never the cutoff.
test study-ratio-square "the square law at r = 4 and 0.25 gives a gain of 2 and 0.5 and the same cutoff" -constraints ngspice -body {
    set runs {}
    foreach ratio {1 4 0.25} {
        lappend runs [loop::case ratio_$ratio ac 0 tt $ratio 0 2e4 $loop::cap_x]
    }
    set found [loop::cutoffs $runs $param [laws] [folder] 3 [parameters::value $param fc_tt]]
    set base [dict get $found ratio_1 fc]
    lmap ratio {4 0.25} {
        list [format %.4f [dict get $found ratio_$ratio dc_gain]] \
             [expr {abs([dict get $found ratio_$ratio fc] / $base - 1.0) < 1e-4}]
    }
} -result {{2.0000 1} {0.5000 1}}

proc mean {path frequency periods} {
    lassign [thd::load $path] times values
    set start [expr {[lindex $times end] - $periods / $frequency}]
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        if {$t0 >= $start} {
            set sum [expr {$sum + ($t1 - $t0) * ($y0 + $y1) / 2.0}]
        }
    }
    expr {$sum * $frequency / $periods}
}

# The offset is at GM1's input, so the capacitor node moves by V_os / g_f.
test study-offset "an offset of -5 and +5 mV on the square law shifts the output by f'(0) V_os / g_f" -constraints ngspice -body {
    set runs [folder]
    set found [loop::distortion [list [loop::case negative tran 0 tt 1 -5 2e4 $loop::cap_x] \
                                      [loop::case positive tran 0 tt 1  5 2e4 $loop::cap_x]] \
                   $param [laws] $runs 2]
    set wanted [expr {[parameters::value $param fprime_tt] * 5e-3 / [parameters::value $param gain_tt]}]
    lmap {name sign} {negative -1 positive 1} {
        set shift [mean [file join $runs $name tran.dat] 2e4 $loop::periods]
        expr {abs($shift / ($sign * $wanted) - 1.0) < 0.005}
    }
} -result {1 1}

# ------------------------------------------------------------------------------
# The offset budget of R16 and R18 on the measured law
# ------------------------------------------------------------------------------

test study-budget "the measured law meets -30 dB at +-5 mV at every corner, and misses it at +-10 mV at slow_cold" -constraints ngspice -body {
    set frequency [expr {[parameters::value $param fc_tt] / 10.0}]
    set runs {}
    foreach corner $loop::corners {
        foreach offset {-5 5} {
            lappend runs [loop::case ${corner}_$offset tran 1 $corner 1 $offset $frequency $loop::cap_x]
        }
    }
    foreach offset {-10 10} {
        lappend runs [loop::case past_$offset tran 1 slow_cold 1 $offset $frequency $loop::cap_x]
    }
    set found [loop::distortion $runs $param [laws] [folder] 4]
    set wrong {}
    dict for {name figures} $found {
        set fails [expr {[dict get $figures thd_db] > $loop::limit}]
        if {$fails != [string match past_* $name]} {
            lappend wrong [format "%s %.1f dB" $name [dict get $figures thd_db]]
        }
    }
    set wrong
} -result {}

# ------------------------------------------------------------------------------
# Worst row within the budget
# ------------------------------------------------------------------------------

test study-worst-order "the worst row is found in both orders" -body {
    list [loop::worst {{-5 -31.0} {5 -33.0}} 5] [loop::worst {{5 -33.0} {-5 -31.0}} 5] \
         [loop::worst {{-5 -33.0} {5 -31.0}} 5] [loop::worst {{5 -31.0} {-5 -33.0}} 5]
} -result {{-5 -31.0} {-5 -31.0} {5 -31.0} {5 -31.0}}

test study-worst-edge "a row at 5 mV counts and one at 5.01 mV does not" -body {
    list [loop::worst {{0 -50.0} {5 -30.5}} 5] [loop::worst {{0 -50.0} {5.01 -20.0}} 5] \
         [loop::worst {{0 -50.0} {-5.01 -20.0}} 5]
} -result {{5 -30.5} {0 -50.0} {0 -50.0}}

test study-worst-none "no row within the budget fails" -body {
    list [catch {loop::worst {{10 -20.0} {-10 -22.0}} 5} message] [string match "*no row within 5 mV*" $message]
} -result {1 1}

test study-worst-garbled "a garbled row fails" -body {
    list [catch {loop::worst {{5 -31.0} {-5 nothing}} 5} message] [string match "*is not an offset and a THD*" $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Inputs that stop the study
# ------------------------------------------------------------------------------

proc study {args} {
    list [catch {exec tclsh [file join $::root benches loop_study.tcl] {*}$args \
                     -out [file join [folder] report.md] -build [folder] 2>@1} message] $message
}

test study-stop-param "a missing parameter file stops the study" -constraints ngspice -body {
    lassign [study -param [file join [folder] none.param]] code message
    list $code [string match "*none.param does not exist*" $message]
} -result {1 1}

test study-stop-delay "a parameter file without gm1_delay stops the study" -constraints ngspice -body {
    set channel [open $param]
    set text [regsub -line {^\.param\s+gm1_delay\s.*$} [read $channel] {}]
    close $channel
    lassign [study -param [write [file join [folder] srd_lpf1.param] $text]] code message
    list $code [string match "*no value of gm1_delay*" $message]
} -result {1 1}

test study-stop-law "a missing law table stops the study" -constraints ngspice -body {
    lassign [study -law [file join [folder] none.tsv]] code message
    list $code [string match "*none.tsv does not exist*" $message]
} -result {1 1}

test study-stop-jobs "more than 4 jobs stop the study" -constraints ngspice -body {
    lassign [study -jobs 5] code message
    list $code [string match "*-jobs '5' is not a whole number from 1 to 4*" $message]
} -result {1 1}

file delete -force {*}[glob -nocomplain -directory [temporaryDirectory] loop-*]
cleanupTests
