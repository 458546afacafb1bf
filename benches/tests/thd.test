# ==============================================================================
# thd.test    THD of wrdata records of known harmonics
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches thd.tcl]

set frequency 20e3
set period    [expr {1.0 / $frequency}]

proc write {name text} {
    makeFile $text $name
}

# Record of a 4 uA sine with harmonics given as {harmonic fraction phase},
# count points a period over periods. A jitter moves every third point by
# that fraction of a step, as ngspice's own steps do.
proc record {name harmonics {periods 10} {count 1000} {jitter 0.0}} {
    global period
    set lines {}
    set last [expr {$periods * $count}]
    for {set index 0} {$index <= $last} {incr index} {
        set step [expr {$index + ($index % 3 == 1 && $index < $last ? $jitter : 0.0)}]
        set time [expr {$step * $period / $count}]
        set phase [expr {2.0 * acos(-1) * $time / $period}]
        set value [expr {4e-6 * sin($phase)}]
        foreach harmonic $harmonics {
            lassign $harmonic order fraction offset
            set value [expr {$value + 4e-6 * $fraction * sin($order * $phase + $offset)}]
        }
        lappend lines [format " %.10e  %.10e " $time $value]
    }
    write $name "[join $lines \n]\n"
}

proc lines_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    split [string trimright $text] \n
}

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance}
}

# THD of the two harmonics, 20 log10(sqrt(0.01^2 + 0.005^2))
set hand -39.0309

# ------------------------------------------------------------------------------
# Known harmonics
# ------------------------------------------------------------------------------

test thd-hand "1 % of 2nd and 0.5 % of 3rd give the hand figure within 0.01 dB" -body {
    set figures [thd::measure [record hand.dat {{2 0.01 0.3} {3 0.005 1.1}}] $frequency 8]
    list [near [dict get $figures thd_db] $hand 0.01] \
         [near [dict get $figures levels 2] -40.0 0.01] \
         [near [dict get $figures levels 3] -46.0206 0.01] \
         [near [dict get $figures thd_pct] 1.11803 0.0005] \
         [near [dict get $figures amplitude] 4e-6 4e-10]
} -result {1 1 1 1 1}

test thd-others "harmonics that are not there read below -120 dB" -body {
    set figures [thd::measure [record others.dat {{2 0.01 0.3} {3 0.005 1.1}}] $frequency 8]
    lmap harmonic {4 5 6 7 8 9} {expr {[dict get $figures levels $harmonic] < -120}}
} -result {1 1 1 1 1 1}

test thd-order "1 % of 4th reads at the 4th and not the 2nd" -body {
    set figures [thd::measure [record order.dat {{4 0.01 0}}] $frequency 8]
    list [near [dict get $figures levels 4] -40.0 0.01] [expr {[dict get $figures levels 2] < -120}]
} -result {1 1}

test thd-last "the 9th counts and the 10th does not" -body {
    set ninth [thd::measure [record ninth.dat {{9 0.01 0}}] $frequency 8]
    set tenth [thd::measure [record tenth.dat {{10 0.01 0}}] $frequency 8]
    list [near [dict get $ninth thd_db] -40.0 0.01] [expr {[dict get $tenth thd_db] < -120}]
} -result {1 1}

test thd-steps "uneven steps give the hand figure within 0.01 dB" -body {
    set figures [thd::measure [record uneven.dat {{2 0.01 0.3} {3 0.005 1.1}} 10 1000 0.4] $frequency 8]
    near [dict get $figures thd_db] $hand 0.01
} -result 1

test thd-window "the window is the last 8 periods and skips a spoilt start" -body {
    set clean [record clean.dat {{2 0.01 0.3} {3 0.005 1.1}}]
    set lines [lines_of $clean]
    set spoilt {}
    foreach line $lines {
        lassign $line time value
        if {$time < 2 * $period} {
            set value [expr {$value + 1e-6 * sin(4 * acos(-1) * $time / $period)}]
        }
        lappend spoilt "$time $value"
    }
    set figures [thd::measure [write spoilt.dat "[join $spoilt \n]\n"] $frequency 8]
    list [near [dict get $figures thd_db] $hand 0.01] \
         [near [lindex [dict get $figures window] 0] [expr {2 * $period}] 1e-12]
} -result {1 1}

# 1 % of 2nd in the last 2 of 10 periods only, as a late fault would make
test thd-before "a window ending 2 periods before the end misses a harmonic of the last 2" -body {
    set clean [record late.dat {}]
    set late {}
    foreach line [lines_of $clean] {
        lassign $line time value
        if {$time > 8 * $period} {
            set value [expr {$value + 4e-8 * sin(4 * acos(-1) * $time / $period)}]
        }
        lappend late "$time $value"
    }
    set path [write late.dat "[join $late \n]\n"]
    set ending [thd::measure $path $frequency 2]
    set before [thd::measure $path $frequency 2 9 2]
    list [near [dict get $ending levels 2] -40.0 0.01] [expr {[dict get $before thd_db] < -120}] \
         [near [lindex [dict get $before window] 1] [expr {8 * $period}] 1e-12]
} -result {1 1 1}

test thd-exact "a record of exactly the periods asked is enough" -body {
    near [dict get [thd::measure [record exact.dat {{2 0.01 0.3} {3 0.005 1.1}} 8] $frequency 8] thd_db] $hand 0.01
} -result 1

# ------------------------------------------------------------------------------
# Records and arguments that must fail
# ------------------------------------------------------------------------------

proc failure {path args} {
    list [catch {thd::measure $path {*}$args} message] $message
}

set good [record good.dat {{2 0.01 0.3}}]

test thd-missing "a missing record fails" -body {
    lassign [failure [file join [temporaryDirectory] none.dat] $frequency 8] code message
    list $code [string match "*no such record*" $message]
} -result {1 1}

test thd-empty "an empty record fails" -body {
    lassign [failure [write empty.dat ""] $frequency 8] code message
    list $code [string match "*0 points, no record*" $message]
} -result {1 1}

test thd-short-before "a record of 10 periods fails when 8 are asked 3 before its end" -body {
    lassign [failure $good $frequency 8 9 3] code message
    list $code [string match "*10 periods recorded, 11 asked*" $message]
} -result {1 1}

test thd-short "a record of 7.99 periods fails when 8 are asked" -body {
    set lines [lines_of $good]
    set short [write short.dat "[join [lrange $lines 2010 end] \n]\n"]
    lassign [failure $short $frequency 8] code message
    list $code [string match "*7.99 periods recorded, 8 asked*" $message]
} -result {1 1}

foreach {name line pattern} {
    word    " 1.0e-05  abc"             "*'abc' is not a finite number*"
    one     " 1.0e-05"                  "*1 fields, not time and value*"
    three   " 1.0e-05 1.0e-06 2.0e-06"  "*3 fields, not time and value*"
    nan     " 1.0e-05 NaN"              "*'NaN' is not a finite number*"
    infinite " 1.0e-05 1e400"           "*'1e400' is not a finite number*"
} {
    test thd-garbled-$name "a garbled line ($name) fails" -body {
        set lines [lines_of $good]
        set garbled [write garbled-$name.dat "[join [lreplace $lines 200 200 $line] \n]\n"]
        lassign [failure $garbled $frequency 8] code message
        list $code [string match "*line 201: *" $message] [string match $pattern $message]
    } -result {1 1 1}
}

test thd-backwards "a time that does not follow the one before fails" -body {
    set lines [lines_of $good]
    set moved [write backwards.dat "[join [lreplace $lines 500 501 [lindex $lines 501] [lindex $lines 500]] \n]\n"]
    lassign [failure $moved $frequency 8] code message
    list $code [string match "*line 502: time * does not follow *" $message]
} -result {1 1}

# The widest step allowed is a period over 16 times 9, 6.94 steps of the
# record, so a gap of 7 steps fails and one of 6 passes.
test thd-gap "a step just past 1/144 of a period fails and one just under passes" -body {
    set lines [lines_of $good]
    set under [write under.dat "[join [lreplace $lines 5001 5005] \n]\n"]
    set past  [write past.dat  "[join [lreplace $lines 5001 5006] \n]\n"]
    lassign [failure $past $frequency 8] code message
    list [catch {thd::measure $under $frequency 8}] $code [string match "*wider than*" $message]
} -result {0 1 1}

test thd-zero "a record of zeros fails as no fundamental" -body {
    set zeros [write zeros.dat [join [lmap line [lines_of $good] {
        format "%s 0.0" [lindex $line 0]}] \n]]
    lassign [failure $zeros $frequency 8] code message
    list $code [string match "*no signal at 20000 Hz*" $message]
} -result {1 1}

test thd-no-fundamental "a record of a 2nd harmonic alone fails as no fundamental" -body {
    set lines {}
    for {set index 0} {$index <= 10000} {incr index} {
        set time [expr {$index * $period / 1000}]
        lappend lines "$time [expr {1e-6 * sin(4 * acos(-1) * $time / $period)}]"
    }
    lassign [failure [write second.dat "[join $lines \n]\n"] $frequency 8] code message
    list $code [string match "*no signal*" $message]
} -result {1 1}

foreach {name arguments pattern} {
    frequency-zero      {0 8}       "*not a positive frequency*"
    frequency-negative  {-20e3 8}   "*not a positive frequency*"
    frequency-word      {20k 8}     "*not a positive frequency*"
    periods-zero        {20e3 0}    "*not a positive whole number*"
    periods-fraction    {20e3 7.5}  "*not a positive whole number*"
    last-one            {20e3 8 1}  "*not a whole number from 2 to 255*"
    last-nyquist        {20e3 8 256} "*not a whole number from 2 to 255*"
    before-negative     {20e3 8 9 -1} "*not a whole number of 0 or more*"
    before-fraction     {20e3 8 9 0.5} "*not a whole number of 0 or more*"
} {
    test thd-argument-$name "an argument ($name) fails" -body {
        lassign [failure $good {*}$arguments] code message
        list $code [string match $pattern $message]
    } -result {1 1}
}

cleanupTests
