# ==============================================================================
# coverage.test    Grid bench on stand-ins of known cutoff and peaking
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches tests stub.tcl]
source [file join $root benches coverage.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint xschem [expr {[auto_execok xschem] ne "" && [info exists env(PDK_ROOT)]
    && [file isfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]]}]
testConstraint kit [expr {[info exists env(PDK_ROOT)]
    && [file isfile [file join $env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]]}]

set cases  [file join $root tests cases]
set limits [file join $root signoff srd_lpf1.limits.toml]

# Made through tcltest, so that cleanupTests removes it with its runs
proc folder {name} {
    set name coverage-$name-[incr ::coverage_run]
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

# The case parameter file with each pair of texts replaced, each of which
# must occur
proc param {folder args} {
    global cases
    set text [stub_read [file join $cases coverage.param]]
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            return -code error "coverage.param holds no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $folder coverage.param]
    stub_write $path $text
    return $path
}

# Figures of the four runs of stand-in netlists, by corner and current
proc loop {stand_ins param} {
    global cases limits
    set folder [folder loop]
    set corners [corners::select $limits {tt fast_cold}]
    coverage::runs $folder "stand-in" $corners [file join $cases coverage_models.lib] \
        [lmap name $stand_ins {file join $cases $name}] $param
}

# A corner of the limits file with its process and passives replaced
proc corner {name args} {
    global limits
    dict merge [lindex [corners::select $limits [list $name]] 0] [dict create {*}$args]
}

# A stand-in for tresd that prints text on stderr and exits with code
proc tool {folder text code} {
    set path [file join $folder tool.tcl]
    stub_write $path "puts -nonewline stderr [list $text]\nexit $code\n"
    list [info nameofexecutable] $path
}

# A sized result with its cutoffs at 1 uA and peakings at 10 uA
proc sized {tt fast_cold {peak_tt 0.0} {peak_fast_cold 0.0}} {
    set figures [dict create]
    foreach corner {tt fast_cold} cutoff [list $tt $fast_cold] peaking [list $peak_tt $peak_fast_cold] {
        dict set figures $corner ib_nom [dict create cutoff $cutoff peaking 0.0]
        dict set figures $corner ib_max [dict create cutoff [expr {10 * $cutoff}] peaking $peaking]
    }
    dict create status sized fc_tt 200e3 gm1_ratio 1.0 window_low -0.18 window_high 0.07 figures $figures
}

# Peaking of a second order in dB and its cutoff over w0
proc peaking {q} {
    expr {20 * log10($q / sqrt(1 - 1 / (4.0 * $q * $q)))}
}

proc corner_ratio {q} {
    set b [expr {2 - 1 / ($q * $q)}]
    expr {sqrt(($b + sqrt($b * $b + 4)) / 2)}
}

test coverage-tools "ngspice and xschem are installed" -body {
    list [expr {[auto_execok ngspice] ne ""}] [expr {[auto_execok xschem] ne ""}]
} -result {1 1}

# ------------------------------------------------------------------------------
# tresd's refusal line
# ------------------------------------------------------------------------------

test coverage-refusal-bound "a named bound is read with its sentence" -body {
    coverage::refusal "tresd: area bound: the estimate of 52694 um2 with 5 pF of MIM and m = 0.16 passes the limit of 50000 um2\n"
} -result {bound area sentence {area bound: the estimate of 52694 um2 with 5 pF of MIM and m = 0.16 passes the limit of 50000 um2}}

test coverage-refusal-two-words "a bound of two words keeps both" -body {
    dict get [coverage::refusal "tresd: follower pole bound: GM1's pair of 29.05/8.00 um halves puts the followers' pole at 6.30 MHz"] bound
} -result {follower pole}

test coverage-refusal-gain "the DC-gain sentence is the DC-gain budget" -body {
    coverage::refusal "tresd: matching bound: predicted DC-gain sigma 0.327 dB passes the budget of 0.30 dB"
} -result {bound {DC-gain budget} sentence {matching bound: predicted DC-gain sigma 0.327 dB passes the budget of 0.30 dB}}

test coverage-refusal-offset "the offset sentence is the offset budget" -body {
    dict get [coverage::refusal "tresd: matching bound: predicted 3 sigma of GM1's offset with the followers' 5.39 mV passes the budget of 5.0 mV"] bound
} -result {offset budget}

test coverage-refusal-unnamed "an error that names no bound fails" -body {
    coverage::refusal "tresd: --cap: 'ten' is not a number"
} -returnCodes error -result "tresd failed without naming a bound: tresd: --cap: 'ten' is not a number"

test coverage-refusal-bound-later "a bound named inside the sentence only is no refusal" -body {
    coverage::refusal "tresd: can't read \"x\": the area bound: no such variable"
} -returnCodes error -match glob -result "tresd failed without naming a bound: *"

test coverage-refusal-empty "an empty stderr fails" -body {
    coverage::refusal " \n"
} -returnCodes error -result "tresd failed and printed nothing on stderr"

test coverage-refusal-two-lines "two lines on stderr fail" -body {
    coverage::refusal "tresd: area bound: the estimate passes\n    while executing"
} -returnCodes error -result "tresd failed with 2 lines on stderr: tresd: area bound: the estimate passes"

test coverage-refusal-foreign "a line not from tresd fails" -body {
    coverage::refusal "area bound: the estimate passes"
} -returnCodes error -result "tresd failed with a line not its own: area bound: the estimate passes"

test coverage-size-refused "a refusal of the tool is a result" -body {
    set folder [folder size]
    coverage::size [tool $folder "tresd: supply bound: the estimate of 41 uA passes the limit of 40 uA\n" 1] $folder 200 10
} -result {bound supply sentence {supply bound: the estimate of 41 uA passes the limit of 40 uA}}

test coverage-size-unnamed "an unnamed failure of the tool fails" -body {
    set folder [folder size]
    coverage::size [tool $folder "tresd: kit/fit.tsv does not exist\n" 1] $folder 200 10
} -returnCodes error -result "tresd failed without naming a bound: tresd: kit/fit.tsv does not exist"

test coverage-size-silent "a failure of the tool with nothing on stderr fails" -body {
    set folder [folder size]
    coverage::size [tool $folder "" 1] $folder 200 10
} -returnCodes error -result "tresd failed and printed nothing on stderr"

test coverage-size-sized "a sizing that exits 0 is no refusal" -body {
    set folder [folder size]
    coverage::size [tool $folder "" 0] $folder 200 10
} -result {}

test coverage-size-missing "a tool that does not run fails" -body {
    set folder [folder size]
    coverage::size [list [file join $folder nothing]] $folder 200 10
} -returnCodes error -match glob -result "tresd did not run: *"

test coverage-design-refused "a refused design writes its result and no netlist" -body {
    set folder [folder design]
    set design [file join $folder point]
    coverage::design [dict create folder $design cutoff 400 cap 25 \
        tresd [tool $folder "tresd: area bound: the estimate passes the limit\n" 1]]
    list [coverage::result $design] [file exists [file join $design netlist]]
} -result {{cutoff 400 cap 25 status refused bound area sentence {area bound: the estimate passes the limit}} 0}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

test coverage-loop "the top's five cells are instantiated and the layout's wiring stands beside srd_capacitor" -body {
    coverage::loop 7.074e-13
} -result {{XB vdd vss ibias bias_e bp srd_bias} {XE vdd vss bias_e vcap vin vg n5 gp iout bn bp p6 nd pf srd_expander} {XR vdd vss iin vxs vxg n5 bn bp nd pf srd_transresistor} {XT vdd vss itune vxg vg vcap srd_transconductor} {XC vcap vss vdd bn bp n5 p6 srd_capacitor} {clayout vcap   vss    7.074000e-13}}

test coverage-loop-capacitor "srd_capacitor keeps the holding gates' nets" -body {
    lsearch -inline [coverage::loop 1e-12] "XC *"
} -result {XC vcap vss vdd bn bp n5 p6 srd_capacitor}

test coverage-loop-no-capacitor "a top without srd_capacitor fails" -body {
    set saved $tresd::filter::instances
    set tresd::filter::instances [lrange $saved 0 end-3]
    set code [catch {coverage::loop 1e-12} message]
    set tresd::filter::instances $saved
    list [lindex $saved end-1] $code $message
} -result {srd_capacitor 1 {the top holds no srd_capacitor}}

test coverage-loop-foreign "a cell of the top that the bench does not netlist fails" -body {
    set saved $tresd::filter::instances
    lappend tresd::filter::instances XO srd_other {vcap vss}
    set code [catch {coverage::loop 1e-11} message]
    set tresd::filter::instances $saved
    list $code $message
} -result {1 {the top holds srd_other, which the bench does not netlist}}

test coverage-deck "a deck holds the corner's passives, the five cells and the wiring" -body {
    set deck [coverage::deck "stand-in" [corner fast_cold] [file join $cases coverage_models.lib] \
                  {first.sp capacitor.sp} {itune 1e-06 isb 1e-06} 1e-12]
    list [regexp -line {^\.include \S+/coverage_res_low__cap_low\.spice$} $deck] \
        [regexp -line {^\.include capacitor\.sp$} $deck] \
        [regexp -line {^XB vdd vss ibias bias_e bp srd_bias$} $deck] \
        [regexp -line {^XC vcap vss vdd bn bp n5 p6 srd_capacitor$} $deck] \
        [regexp -line {^clayout vcap   vss    1\.000000e-12$} $deck] \
        [regexp -all -line {^c\S*\s} $deck]
} -result {1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Models of a corner
# ------------------------------------------------------------------------------

test coverage-models-typical "a corner with nominal passives keeps its section's" -body {
    lmap card [corners::models [file join $cases coverage_models.lib] [corner tt]] {
        regsub {^\.include \S+/} $card {.include }
    }
} -result {{.include coverage_res_typical__cap_typical.spice}}

test coverage-models-low "fast_cold takes the low passives in place of the typical" -body {
    lmap card [corners::models [file join $cases coverage_models.lib] [corner fast_cold]] {
        regsub {^\.include \S+/} $card {.include }
    }
} -result {{.include coverage_res_low__cap_low.spice}}

test coverage-models-kit "fast_cold takes the ff section with the kit's low passives" -constraints kit -body {
    set library [file join $env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice]
    set folder [file dirname $library]
    expr {[corners::models $library [corner fast_cold]] eq [list \
        ".param mc_mm_switch=0" \
        ".param mc_pr_switch=0" \
        ".include [file join $folder corners/ff.spice]" \
        ".include [file join $folder r+c/res_low__cap_low.spice]" \
        ".include [file join $folder r+c/res_low__cap_low__lin.spice]" \
        ".include [file join $folder corners/ff/specialized_cells.spice]"]}
} -result 1

test coverage-models-mixed "a corner with one passive nominal fails" -body {
    corners::models [file join $cases coverage_models.lib] [corner fast_cold res nominal]
} -returnCodes error -result "corner fast_cold: the kit moves res and cap together, so give each as low or high"

test coverage-models-no-passives "a section that names no passives fails a corner that moves them" -body {
    corners::models [file join $cases models_none.lib] [corner fast_cold]
} -returnCodes error -match glob -result "section ff of *models_none.lib names no passive corner to replace"

test coverage-models-no-file "a corner's passives that the library lacks fail" -body {
    corners::models [file join $cases coverage_models.lib] [corner fast_cold res high cap high]
} -returnCodes error -match glob -result "corner fast_cold: model file *coverage_res_high__cap_high.spice does not exist"

test coverage-models-no-section "a process that the library lacks fails" -body {
    corners::models [file join $cases coverage_models.lib] [corner tt process ss]
} -returnCodes error -match glob -result "model library *coverage_models.lib has no section ss"

test coverage-models-no-library "a library that does not exist fails" -body {
    corners::models nokit.lib [corner tt]
} -returnCodes error -result "model library nokit.lib does not exist"

test coverage-models-no-end "a section without .endl fails" -body {
    set path [file join [folder models] open.lib]
    stub_write $path ".lib tt\n.param stub_mim = 9p\n"
    corners::models $path [corner tt]
} -returnCodes error -match glob -result "section tt of *open.lib has no .endl"

test coverage-models-nested "a section that calls another fails" -body {
    set path [file join [folder models] nested.lib]
    stub_write $path ".lib tt\n.lib other.lib tt\n.endl tt\n"
    corners::models $path [corner tt]
} -returnCodes error -match glob -result "section tt of *nested.lib calls another section, which the benches do not read"

# ------------------------------------------------------------------------------
# Wiring of the layout
# ------------------------------------------------------------------------------

test coverage-layout "cap_layout is read from the parameter file" -body {
    coverage::layout [file join $cases coverage.param]
} -result 1.000000e-12

test coverage-layout-zero "no wiring at all is a capacitance" -body {
    set folder [folder param]
    coverage::layout [param $folder {cap_layout         = 1.000000e-12} {cap_layout         = 0.0}]
} -result 0.0

test coverage-layout-negative "a wiring just under zero fails" -body {
    set folder [folder param]
    coverage::layout [param $folder {cap_layout         = 1.000000e-12} {cap_layout         = -1.0e-18}]
} -returnCodes error -match glob -result "*coverage.param: cap_layout -1.0e-18 F is not a capacitance"

test coverage-layout-garbled "a garbled cap_layout fails" -body {
    set folder [folder param]
    coverage::layout [param $folder {cap_layout         = 1.000000e-12} {cap_layout         = 1pF}]
} -returnCodes error -match glob -result "*coverage.param: no value of cap_layout"

# ------------------------------------------------------------------------------
# Cutoff and peaking
# ------------------------------------------------------------------------------

# fc = stub_density I_B / (2 pi C), 200 kHz at 1 uA and 10 pF. C is 9 pF
# of MIM and 1 pF of wiring at tt, 7 pF and 1 pF at fast_cold.
test coverage-first-order "a first order reads its hand cutoff at each corner and current, with no peaking" -constraints ngspice -body {
    set figures [loop {coverage_first.sp coverage_capacitor.sp} [file join $cases coverage.param]]
    list [near [dict get $figures tt ib_nom cutoff] 200e3 20] \
        [near [dict get $figures tt ib_max cutoff] 2e6 200] \
        [near [dict get $figures fast_cold ib_nom cutoff] 250e3 25] \
        [near [dict get $figures fast_cold ib_max cutoff] 2.5e6 250] \
        [dict get $figures tt ib_nom peaking] [dict get $figures fast_cold ib_max peaking]
} -result {1 1 1 1 0.0 0.0}

# Q = 2 and f0 = 100 kHz at 10 pF, 6.30 dB and 148.45 kHz. At 8 pF Q is
# sqrt(5) and f0 111.8 kHz.
test coverage-second-order "a second order reads its hand peaking and cutoff" -constraints ngspice -body {
    set figures [loop {coverage_second.sp coverage_capacitor.sp} [file join $cases coverage.param]]
    set q [expr {sqrt(5.0)}]
    set f0 [expr {100e3 * sqrt(10.0 / 8.0)}]
    list [format %.2f [peaking 2.0]] \
        [near [dict get $figures tt ib_nom peaking] [peaking 2.0] 0.005] \
        [near [dict get $figures tt ib_max peaking] [peaking 2.0] 0.005] \
        [near [dict get $figures fast_cold ib_max peaking] [peaking $q] 0.005] \
        [near [dict get $figures tt ib_nom cutoff] [expr {100e3 * [corner_ratio 2.0]}] 15] \
        [near [dict get $figures fast_cold ib_nom cutoff] [expr {$f0 * [corner_ratio $q]}] 15]
} -result {6.30 1 1 1 1 1}

# 1 mA puts the first order's pole at 200 MHz, past the sweep's end
test coverage-no-cutoff "a response that never falls 3 dB within the sweep fails" -constraints ngspice -body {
    set folder [folder param]
    loop {coverage_first.sp coverage_capacitor.sp} [param $folder {ib_nom             = 1.000000e-06} {ib_nom             = 1.000000e-03}]
} -returnCodes error -match glob -result "*tt_ib_nom.log: no cutoff, the response stays within 3 dB of its 10 Hz level over the sweep"

test coverage-no-netlist "a netlist that does not exist fails the run" -constraints ngspice -body {
    loop {nothing.sp coverage_capacitor.sp} [file join $cases coverage.param]
} -returnCodes error -match glob -result "ngspice*tt_ib_nom.log"

test coverage-no-capacitor "a loop without the netlist of srd_capacitor fails the run" -constraints ngspice -body {
    loop coverage_first.sp [file join $cases coverage.param]
} -returnCodes error -match glob -result "ngspice failed (Error: unknown subckt: xc vcap vss vdd bn bp n5 p6 srd_capacitor), see *tt_ib_nom.log"

test coverage-no-layout "a parameter file without cap_layout fails" -body {
    set folder [folder param]
    loop {coverage_first.sp coverage_capacitor.sp} [param $folder {.param cap_layout} {.param cap_wiring}]
} -returnCodes error -match glob -result "*coverage.param: no value of cap_layout"

test coverage-measure-log "cutoff and peaking are read from a written log" -body {
    coverage::measure "Circuit: * loop\nfc_hz = 1.928344e+05\npeak_db = 1.250000e+00\n" run.log
} -result {cutoff 1.928344e+05 peaking 1.25}

test coverage-measure-floor "a gain that never rises over the 10 Hz level peaks 0 dB" -body {
    dict get [coverage::measure "fc_hz = 1.9e+05\npeak_db = -1.0e-12\n" run.log] peaking
} -result 0.0

test coverage-measure-no-cutoff "a log without the cutoff fails" -body {
    coverage::measure "peak_db = 1.25\n" run.log
} -returnCodes error -result "run.log: no value of fc_hz"

test coverage-measure-no-peaking "a log without the peaking fails" -body {
    coverage::measure "fc_hz = 1.9e+05\n" run.log
} -returnCodes error -result "run.log: no value of peak_db"

test coverage-measure-garbled "a garbled cutoff fails" -body {
    coverage::measure "fc_hz = nan\npeak_db = 0\n" run.log
} -returnCodes error -result "run.log: fc_hz is 'nan', not a finite number"

test coverage-measure-negative "a negative cutoff fails" -body {
    coverage::measure "fc_hz = -2e5\npeak_db = 0\n" run.log
} -returnCodes error -result "run.log: cutoff -2e5 Hz is not a frequency"

# ------------------------------------------------------------------------------
# Figures of a design
# ------------------------------------------------------------------------------

test coverage-greatest-second "the greater peaking is picked, given second" -body {
    coverage::greatest {tt 0.4 fast_cold 1.1}
} -result {fast_cold 1.1}

test coverage-greatest-first "the greater peaking is picked, given first" -body {
    coverage::greatest {fast_cold 1.1 tt 0.4}
} -result {fast_cold 1.1}

test coverage-greatest-tt "tt's peaking is picked when it is the greater, in both orders" -body {
    list [coverage::greatest {tt 0.9 fast_cold 0.2}] [coverage::greatest {fast_cold 0.2 tt 0.9}]
} -result {{tt 0.9} {tt 0.9}}

test coverage-greatest-garbled "a peaking that is no number fails" -body {
    coverage::greatest {tt 0.9 fast_cold {}}
} -returnCodes error -result "fast_cold gives '', not a number"

test coverage-summary "error, corner ratio and peaking of a sized design" -body {
    set summary [coverage::summary [sized 190e3 247e3 0.3 0.8]]
    list [format %.4f [dict get $summary error]] [format %.4f [dict get $summary ratio]] [dict get $summary peaking]
} -result {-0.0500 1.3000 {fast_cold 0.8}}

test coverage-summary-tt "tt's peaking is taken when it is the greater" -body {
    dict get [coverage::summary [sized 190e3 247e3 0.8 0.3]] peaking
} -result {tt 0.8}

test coverage-window-low "an error just inside and just past the low edge" -body {
    list [coverage::outside -0.1799 -0.18 0.07] [coverage::outside -0.1801 -0.18 0.07]
} -result {0 1}

test coverage-window-high "an error just inside and just past the high edge" -body {
    list [coverage::outside 0.0699 -0.18 0.07] [coverage::outside 0.0701 -0.18 0.07]
} -result {0 1}

# ------------------------------------------------------------------------------
# Results and report
# ------------------------------------------------------------------------------

test coverage-result-none "a folder without a result fails" -body {
    coverage::result [folder result]
} -returnCodes error -match glob -result "no result in *"

test coverage-result-garbled "a garbled result fails" -body {
    set folder [folder result]
    stub_write [file join $folder result.txt] "status sized \{\n"
    coverage::result $folder
} -returnCodes error -match glob -result "*result.txt is garbled"

test coverage-result-missing "a sized result without a measurement fails" -body {
    set folder [folder result]
    set result [sized 190e3 247e3]
    dict unset result figures fast_cold ib_max peaking
    stub_write [file join $folder result.txt] $result
    coverage::result $folder
} -returnCodes error -match glob -result "*result.txt has no figures fast_cold ib_max peaking"

test coverage-result-unnamed "a refused result without its bound fails" -body {
    set folder [folder result]
    stub_write [file join $folder result.txt] "status refused sentence {area bound: passes}"
    coverage::result $folder
} -returnCodes error -match glob -result "*result.txt has no bound"

test coverage-report "the report gives each cell, the refusals and the designs outside the window" -body {
    set saved [list $coverage::cutoffs $coverage::caps]
    set coverage::cutoffs {100 200}
    set coverage::caps {10}
    set results [dict create \
        100k_10p [dict create status refused bound area sentence "area bound: the estimate passes"] \
        200k_10p [sized 230e3 250e3 0.2 0.6]]
    set text [coverage::report abc1234 $results]
    lassign $saved coverage::cutoffs coverage::caps
    list [string match "*It was run on the tree abc1234.*" $text] \
        {*}[lmap line [split $text \n] {expr {[regexp {^(\||- )} $line] ? $line : [continue]}}]
} -result {1 {| cutoff  | 10 pF                           |} |---------|---------------------------------| {| 100 kHz | area                            |} {| 200 kHz | +15.0 %, 1.087, 0.60 dB, m 1.00 |} {- 100 kHz with 10 pF, refused by "area bound: the estimate passes"} {- 200 kHz with 10 pF, an error of +15.0 % against a window of -18.0 % to +7.0 %}}

test coverage-report-inside "a report with every error inside the window says so" -body {
    set saved [list $coverage::cutoffs $coverage::caps]
    set coverage::cutoffs {200}
    set coverage::caps {10}
    set text [coverage::report abc1234 [dict create 200k_10p [sized 195e3 250e3]]]
    lassign $saved coverage::cutoffs coverage::caps
    list [string match "*tresd refused no design of the grid.*" $text] \
        [string match "*The error of every sized design lies inside tresd's window of its typical error.*" $text]
} -result {1 1}

test coverage-report-loop "the report says what stands in the loop" -body {
    set saved [list $coverage::cutoffs $coverage::caps]
    set coverage::cutoffs {200}
    set coverage::caps {10}
    set text [coverage::report abc1234 [dict create 200k_10p [sized 195e3 250e3]]]
    lassign $saved coverage::cutoffs coverage::caps
    list [string match "*The schematics of all five cells of each sized design were netlisted*" $text] \
        [string match "*srd_capacitor brings its MIM units and the gates that hold the shared chain's nodes bn, bp, n5 and p6.*" $text] \
        [string match "*An ideal capacitor of cap_layout from vcap to vss stands for the wiring that the layout adds*" $text] \
        [string match "*cap_loop*" $text]
} -result {1 1 1 0}

# ------------------------------------------------------------------------------
# Netlists of a sized design
# ------------------------------------------------------------------------------

test coverage-netlist "xschem netlists the five cells of a design with the top's port counts" -constraints xschem -body {
    set folder [folder netlist]
    coverage::size [list [info nameofexecutable] [file join $root bin tresd]] $folder 200 10
    set rc [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set counts [dict create]
    foreach {name cell nets} $tresd::filter::instances {
        dict set counts $cell [llength $nets]
    }
    lmap cell $coverage::cells {
        file tail [coverage::netlist $rc [file join $folder xschem] [file join $folder netlist] $cell [dict get $counts $cell]]
    }
} -result {srd_expander.spice srd_transresistor.spice srd_transconductor.spice srd_bias.spice srd_capacitor.spice}

test coverage-netlist-missing "a cell without a schematic fails" -constraints xschem -body {
    set folder [folder netlist]
    file mkdir [file join $folder xschem]
    coverage::netlist [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
        [file join $folder xschem] [file join $folder netlist] srd_bias 5
} -returnCodes error -match glob -result "xschem failed on srd_bias (*), see *srd_bias.log"

test coverage-netlist-ports "a cell with other ports than the top connects fails" -constraints xschem -body {
    set folder [folder netlist]
    coverage::size [list [info nameofexecutable] [file join $root bin tresd]] $folder 200 10
    coverage::netlist [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
        [file join $folder xschem] [file join $folder netlist] srd_bias 6
} -returnCodes error -match glob -result "srd_bias has 5 ports in *, the top connects 6"

# srd_capacitor's seven ports against one fewer and one more
test coverage-netlist-capacitor-ports "srd_capacitor with a port count other than the top's fails, fewer or more" -constraints xschem -body {
    set folder [folder netlist]
    coverage::size [list [info nameofexecutable] [file join $root bin tresd]] $folder 200 10
    set rc [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    lmap count {7 6 8} {
        if {[catch {coverage::netlist $rc [file join $folder xschem] [file join $folder netlist] srd_capacitor $count} message]} {
            regsub { in \S+,} $message { in the netlist,}
        } else {
            file tail $message
        }
    }
} -result {srd_capacitor.spice {srd_capacitor has 7 ports in the netlist, the top connects 6} {srd_capacitor has 7 ports in the netlist, the top connects 8}}

test coverage-netlist-capacitor-missing "a design without the schematic of srd_capacitor fails" -constraints xschem -body {
    set folder [folder netlist]
    coverage::size [list [info nameofexecutable] [file join $root bin tresd]] $folder 200 10
    file delete [file join $folder xschem srd_capacitor.sch]
    coverage::netlist [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
        [file join $folder xschem] [file join $folder netlist] srd_capacitor 7
} -returnCodes error -match glob -result "xschem failed on srd_capacitor (*), see *srd_capacitor.log"

cleanupTests
