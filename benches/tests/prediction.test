# ==============================================================================
# prediction.test    Check of signed-off figures against tresd's
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches prediction.tcl]

set cases [file join $root tests cases]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Made through tcltest, so that cleanupTests removes it
proc folder {name} {
    set name prediction-$name-[incr ::prediction_run]
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

# A copy of a fixture with each pair of texts replaced, each of which must
# occur, so that a changed fixture cannot leave a case untouched
proc variant {folder fixture args} {
    global cases
    set text [slurp [file join $cases $fixture]]
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            return -code error "$fixture holds no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $folder $fixture]
    write $path $text
    return $path
}

# The fixture report with its three figures at ratio times their prediction
proc report {folder gain offset {delay 1.0}} {
    variant $folder prediction_report.json \
        {"spec.dc_gain_mismatch_sigma": 0.6} \
        "\"spec.dc_gain_mismatch_sigma\": [format %.9g [expr {0.6 * $gain}]]" \
        {"spec.transconductor_offset_mismatch": 2.4} \
        "\"spec.transconductor_offset_mismatch\": [format %.9g [expr {2.4 * $offset}]]" \
        {"spec.transconductor_delay": 195.0} \
        "\"spec.transconductor_delay\": [format %.9g [expr {195.0 * $delay}]]"
}

# The fixture netlist with the capacitor node's wiring at ratio times 600 fF
proc netlist {folder ratio} {
    variant $folder prediction_netlist.spice \
        {Cw0 vcap vss 5.0e-13} "Cw0 vcap vss [format %.9g [expr {600e-15 * $ratio - 100e-15}]]"
}

# Run the check on the fixtures with the options given over them.
# Returns the exit code and the printed lines.
proc check {args} {
    global root cases
    set options [dict create \
        -report  [file join $cases prediction_report.json] \
        -param   [file join $cases prediction.param] \
        -netlist [file join $cases prediction_netlist.spice]]
    set options [dict merge $options $args]
    set code [catch {exec tclsh [file join $root benches prediction.tcl] {*}$options 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [split $output \n]
}

# Verdict word of each figure's line, in the order printed
proc verdicts {lines} {
    lmap line $lines {
        expr {[regexp {^(spec|netlist)\.\S+\s.*\s(pass|fail)$} $line -> kind word] ? $word : [continue]}
    }
}

proc result {name ratio {bound 1.5}} {
    dict create name $name unit dB measured $ratio predicted 1.0 ratio $ratio bound $bound
}

# ------------------------------------------------------------------------------
# Verdict and worst figure
# ------------------------------------------------------------------------------

foreach {name ratio bound verdict} {
    upper        1.5        1.5   pass
    lower        1/1.5      1.5   pass
    above        1.501      1.5   fail
    below        1/1.501    1.5   fail
    tight-upper  1.05       1.05  pass
    tight-above  1.051      1.05  fail
    tight-below  1/1.051    1.05  fail
} {
    test prediction-verdict-$name "a ratio of $ratio within $bound gives $verdict" -body {
        prediction::verdict [expr $ratio] $bound
    } -result $verdict
}

test prediction-worst-below-second "a ratio of 1/1.4 is worse than 1.3, given second" -body {
    dict get [prediction::worst [list [result gain 1.3] [result offset [expr {1 / 1.4}]]]] name
} -result offset

test prediction-worst-below-first "a ratio of 1/1.4 is worse than 1.3, given first" -body {
    dict get [prediction::worst [list [result offset [expr {1 / 1.4}]] [result gain 1.3]]] name
} -result offset

test prediction-worst-above-second "a ratio of 1.4 is worse than 1/1.3, given second" -body {
    dict get [prediction::worst [list [result gain [expr {1 / 1.3}]] [result offset 1.4]]] name
} -result offset

test prediction-worst-above-first "a ratio of 1.4 is worse than 1/1.3, given first" -body {
    dict get [prediction::worst [list [result offset 1.4] [result gain [expr {1 / 1.3}]]]] name
} -result offset

# 1.04 within 1.05 takes 80 % of its bound, 1.3 within 1.5 only 65 %
test prediction-worst-share-second "a ratio of 1.04 within 1.05 is worse than 1.3 within 1.5, given second" -body {
    dict get [prediction::worst [list [result gain 1.3] [result delay 1.04 1.05]]] name
} -result delay

test prediction-worst-share-first "a ratio of 1.04 within 1.05 is worse than 1.3 within 1.5, given first" -body {
    dict get [prediction::worst [list [result delay 1.04 1.05] [result gain 1.3]]] name
} -result delay

test prediction-worst-share-below "a ratio of 1/1.04 within 1.05 is worse than 1/1.3 within 1.5" -body {
    dict get [prediction::worst [list [result gain [expr {1 / 1.3}]] [result delay [expr {1 / 1.04}] 1.05]]] name
} -result delay

# ------------------------------------------------------------------------------
# Limits of each figure
# ------------------------------------------------------------------------------

test prediction-equal "figures equal to their prediction pass, in volts, seconds and farads converted" -body {
    check
} -result {0 {{spec.dc_gain_mismatch_sigma           measured    0.6000 dB  predicted    0.6000 dB  ratio  1.000  pass} {spec.transconductor_offset_mismatch   measured    2.4000 mV  predicted    2.4000 mV  ratio  1.000  pass} {spec.transconductor_delay             measured  195.0000 ns  predicted  195.0000 ns  ratio  1.000  pass} {netlist.vcap_wiring                   measured  600.0000 fF  predicted  600.0000 fF  ratio  1.000  pass}}}

foreach {figure gain offset} {
    gain    ratio  1.0
    offset  1.0    ratio
} {
    foreach {name ratio code verdict} {
        above-least  1.49    0  pass
        above-past   1.51    1  fail
        below-least  1/1.49  0  pass
        below-past   1/1.51  1  fail
    } {
        set value [expr $ratio]
        set ratios [string map [list ratio $value] [list $gain $offset]]
        set expected [expr {$figure eq "gain" ? [list $verdict pass pass pass] : [list pass $verdict pass pass]}]
        test prediction-$figure-$name "$figure measured at $ratio of its prediction" -body {
            lassign [check -report [report [folder $figure-$name] {*}$ratios]] code lines
            list $code [verdicts $lines]
        } -result [list $code $expected]
    }
}

foreach {name ratio code verdict} {
    above-least  1.049    0  pass
    above-past   1.051    1  fail
    below-least  1/1.049  0  pass
    below-past   1/1.051  1  fail
} {
    test prediction-delay-$name "the delay measured at $ratio of its prediction" -body {
        lassign [check -report [report [folder delay-$name] 1.0 1.0 [expr $ratio]]] code lines
        list $code [verdicts $lines]
    } -result [list $code [list pass pass $verdict pass]]

    test prediction-wiring-$name "the capacitor node's wiring at $ratio of its prediction" -body {
        lassign [check -netlist [netlist [folder wiring-$name] [expr $ratio]]] code lines
        list $code [verdicts $lines]
    } -result [list $code [list pass pass pass $verdict]]
}

# ------------------------------------------------------------------------------
# Worst figure decides
# ------------------------------------------------------------------------------

foreach {name gain offset verdicts worst} {
    gain-past    1.6     1.2      {fail pass pass pass}  spec.dc_gain_mismatch_sigma
    offset-past  1.2     1.6      {pass fail pass pass}  spec.transconductor_offset_mismatch
    gain-far     1/1.8   1.6      {fail fail pass pass}  spec.dc_gain_mismatch_sigma
    offset-far   1.6     1/1.8    {fail fail pass pass}  spec.transconductor_offset_mismatch
} {
    test prediction-worst-$name "ratios $gain and $offset fail on $worst" -body {
        lassign [check -report [report [folder worst-$name] [expr $gain] [expr $offset]]] code lines
        list $code [verdicts $lines] [string match "prediction.tcl: $worst is *" [lindex $lines end]]
    } -result [list 1 $verdicts 1]
}

test prediction-both-pass "ratios 1.4 and 1/1.4 pass together" -body {
    lassign [check -report [report [folder both] 1.4 [expr {1 / 1.4}]]] code lines
    list $code [verdicts $lines]
} -result {0 {pass pass pass pass}}

# A delay 6 % long fails, though the sigmas lie nearer their wider bound
test prediction-worst-delay "a delay at 1.06 fails beside sigmas at 1.4" -body {
    lassign [check -report [report [folder worst-delay] 1.4 1.4 1.06]] code lines
    list $code [verdicts $lines] [string match "prediction.tcl: spec.transconductor_delay is *" [lindex $lines end]]
} -result {1 {pass pass fail pass} 1}

# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

# Each case prints no figure's line, only the message
foreach {name pattern fixture changes} {
    figure-gain    "*has no figure spec.dc_gain_mismatch_sigma"
        prediction_report.json {{"spec.dc_gain_mismatch_sigma": 0.6,} {}}
    figure-offset  "*has no figure spec.transconductor_offset_mismatch"
        prediction_report.json {{"spec.transconductor_offset_mismatch": 2.4,} {}}
    figure-null    "*figure spec.dc_gain_mismatch_sigma of * is null, not a positive number"
        prediction_report.json {{"spec.dc_gain_mismatch_sigma": 0.6} {"spec.dc_gain_mismatch_sigma": null}}
    figure-huge    "*figure spec.transconductor_offset_mismatch of * is 1e400, not a positive number"
        prediction_report.json {{"spec.transconductor_offset_mismatch": 2.4} {"spec.transconductor_offset_mismatch": 1e400}}
    figure-text    "*figure spec.dc_gain_mismatch_sigma of * is n/a, not a positive number"
        prediction_report.json {{"spec.dc_gain_mismatch_sigma": 0.6} {"spec.dc_gain_mismatch_sigma": "n/a"}}
    figure-zero    "*figure spec.dc_gain_mismatch_sigma of * is 0.0, not a positive number"
        prediction_report.json {{"spec.dc_gain_mismatch_sigma": 0.6} {"spec.dc_gain_mismatch_sigma": 0.0}}
    figure-negative "*figure spec.transconductor_offset_mismatch of * is -2.4, not a positive number"
        prediction_report.json {{"spec.transconductor_offset_mismatch": 2.4} {"spec.transconductor_offset_mismatch": -2.4}}
    figures-none   "*has no figure spec.dc_gain_mismatch_sigma"
        prediction_report.json {{"figures"} {"old"} {"inputs": {}} {"inputs": {}, "figures": 3}}
    json-comma     "*is not one JSON object"
        prediction_report.json {{"inputs": {}} {"inputs": {},}}
    param-gain     "*no value of sigma_gain"
        prediction.param {{.param sigma_gain  = 6.000000e-01} {}}
    param-offset   "*no value of sigma_gm1"
        prediction.param {{.param sigma_gm1   = 2.400000e-03} {}}
    param-nan      "*sigma_gm1 of * is nan, not a positive number"
        prediction.param {{2.400000e-03} nan}
    param-zero     "*sigma_gain of * is 0.0, not a positive number"
        prediction.param {{6.000000e-01} 0.0}
    param-negative "*sigma_gm1 of * is -2.4e-03, not a positive number"
        prediction.param {{2.400000e-03} -2.4e-03}
    param-garbled  "*no value of sigma_gain"
        prediction.param {{6.000000e-01} 6.0e-01mV}
    figure-delay   "*has no figure spec.transconductor_delay"
        prediction_report.json {{"spec.transconductor_delay": 195.0,} {}}
    param-delay    "*no value of gm1_delay"
        prediction.param {{.param gm1_delay   = 1.950000e-07} {}}
    param-layout   "*no value of cap_layout"
        prediction.param {{.param cap_layout  = 6.000000e-13} {}}
    netlist-short  "*line 5 is garbled: Cw0 vcap vss"
        prediction_netlist.spice {{Cw0 vcap vss 5.0e-13} {Cw0 vcap vss}}
    netlist-unit   "*line 5 is garbled: Cw0 vcap vss 500f"
        prediction_netlist.spice {{Cw0 vcap vss 5.0e-13} {Cw0 vcap vss 500f}}
    netlist-plus   "*line 7 continues a capacitor"
        prediction_netlist.spice {{Cw1 vg vcap 1.0e-13} "Cw1 vg vcap 1.0e-13\n+ m=2"}
    netlist-none   "*has no capacitance on vcap"
        prediction_netlist.spice {{Cw0 vcap vss} {Cw0 vout vss} {Cw1 vg vcap} {Cw1 vg vout}}
    netlist-negative "*wiring on vcap in * is -100.0*, not a positive number"
        prediction_netlist.spice {{Cw0 vcap vss 5.0e-13} {Cw0 vcap vss -2.0e-13}}
} {
    test prediction-stop-$name "the check fails with no figure printed ($name)" -body {
        set path [variant [folder $name] $fixture {*}$changes]
        set option [dict get {prediction.param -param prediction_report.json -report prediction_netlist.spice -netlist} $fixture]
        lassign [check $option $path] code lines
        list $code [llength $lines] [string match $pattern [lindex $lines 0]]
    } -result {1 1 1}
}

test prediction-stop-garbled "a report cut short fails" -body {
    check -report [file join $cases prediction_garbled.json]
} -match glob -result {1 {{prediction.tcl: report *prediction_garbled.json is not one JSON object}}}

test prediction-stop-empty "an empty report fails" -body {
    set folder [folder empty]
    write [file join $folder report.json] ""
    check -report [file join $folder report.json]
} -match glob -result {1 {{prediction.tcl: report *report.json is not one JSON object}}}

test prediction-stop-report "a missing report fails" -body {
    check -report [file join [folder report] nothere.json]
} -match glob -result {1 {{prediction.tcl: report *nothere.json does not exist}}}

test prediction-stop-netlist "a missing netlist fails" -body {
    check -netlist [file join [folder netlist] nothere.spice]
} -match glob -result {1 {{prediction.tcl: netlist *nothere.spice does not exist}}}

test prediction-stop-param "a missing parameter file fails" -body {
    check -param [file join [folder param] nothere.param]
} -match glob -result {1 {{prediction.tcl: *nothere.param does not exist}}}

# The parser stops at the end of the first object, so text after it is
# checked on its own
foreach {name text} {
    trailing  "trailing\n"
    two       "{}\n"
} {
    test prediction-stop-$name "a report with text after its object fails ($name)" -body {
        set folder [folder $name]
        write [file join $folder report.json] "[slurp [file join $cases prediction_report.json]][subst $text]"
        check -report [file join $folder report.json]
    } -match glob -result {1 {{prediction.tcl: report *report.json is not one JSON object}}}
}

test prediction-stop-array "a report that is an array of one object fails" -body {
    set folder [folder array]
    write [file join $folder report.json] \
        {[{"figures": {"spec.dc_gain_mismatch_sigma": 0.6, "spec.transconductor_offset_mismatch": 2.4}}]}
    check -report [file join $folder report.json]
} -match glob -result {1 {{prediction.tcl: report *report.json is not one JSON object}}}

test prediction-stop-argument "an argument past the options fails" -body {
    set code [catch {exec tclsh [file join $root benches prediction.tcl] extra 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {prediction.tcl: unexpected argument extra}}

cleanupTests
