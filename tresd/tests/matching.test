# ==============================================================================
# matching.test    Mismatch predictions and budgets of tresd
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $root tests cases]

proc sensitivity_table {folder rows} {
    set path [file join $folder sensitivity.tsv]
    set channel [open $path w]
    puts $channel "# test table"
    puts $channel "kind corner cell device role w l nf figure"
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return $path
}

# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

proc gains {tt_mean tt_sigma cold_mean cold_sigma} {
    dict create tt [dict create mean $tt_mean sigma $tt_sigma] slow_cold [dict create mean $cold_mean sigma $cold_sigma]
}

test matching-gain-budget "a mean of 0.1 dB with 3 sigma of 0.9 dB at both corners keeps the 1 dB" -body {
    tresd::matching::check [gains -0.1 0.3 0.1 0.3] 4.0e-3
} -result ""

test matching-gain-cold "a slow_cold sigma 0.4 mdB past it stops, naming slow_cold" -body {
    tresd::matching::check [gains -0.1 0.3 0.1 0.3004] 4.0e-3
} -result "predicted DC gain at slow_cold, mean +0.100 dB with 3 sigma of 0.901 dB, passes the specification's 1.0 dB"

test matching-gain-typical "a negative tt mean 10 mdB past it stops, naming tt" -body {
    tresd::matching::check [gains -0.11 0.3 0.1 0.25] 4.0e-3
} -result "predicted DC gain at tt, mean -0.110 dB with 3 sigma of 0.900 dB, passes the specification's 1.0 dB"

test matching-gain-mean "the mean counts: 3 sigma of 0.9 dB passes with a mean of 0.11 dB at slow_cold alone" -body {
    list [tresd::matching::check [gains 0.0 0.3 0.09 0.3] 4.0e-3] \
         [tresd::matching::check [gains 0.0 0.3 0.11 0.3] 4.0e-3]
} -result {{} {predicted DC gain at slow_cold, mean +0.110 dB with 3 sigma of 0.900 dB, passes the specification's 1.0 dB}}

test matching-gain-corner-missing "a prediction without slow_cold fails" -body {
    tresd::matching::check [dict create tt [dict create mean 0.0 sigma 0.2]] 4.0e-3
} -returnCodes error -result "no predicted DC gain at slow_cold"

test matching-gain-garbled "a sigma that is no number fails" -body {
    tresd::matching::check [gains 0.0 nan 0.0 0.2] 4.0e-3
} -returnCodes error -result "predicted DC-gain sigma 'nan' at tt is not a number"

test matching-gain-negative "a negative sigma fails" -body {
    tresd::matching::check [gains 0.0 0.2 0.0 -0.2] 4.0e-3
} -returnCodes error -result "predicted DC-gain sigma '-0.2' at slow_cold is not a number"

test matching-spread-budget "5.0 mV of predicted spread keeps its budget" -body {
    tresd::matching::check [gains 0.0 0.2 0.0 0.2] 5.0e-3
} -result ""

test matching-spread-past "5.1 mV stops, naming GM1's offset with the followers'" -body {
    tresd::matching::check [gains 0.0 0.2 0.0 0.2] 5.1e-3
} -result "predicted 3 sigma of GM1's offset with the followers' 5.10 mV passes the budget of 5.0 mV"

test matching-garbled "a spread that is no number fails" -body {
    tresd::matching::check [gains 0.0 0.2 0.0 0.2] nan
} -returnCodes error -result "predicted spread 'nan' is not a number of 0 or more"

test matching-combined "three sigma of 1.2 and 0.5 mV is 3.9 mV" -body {
    format %.3f [expr {1e3 * [tresd::matching::combined 1.2e-3 0.5e-3]}]
} -result 3.900

# ------------------------------------------------------------------------------
# Sensitivity table
# ------------------------------------------------------------------------------

test matching-table-missing "a missing table fails" -body {
    tresd::matching::load [file join $cases no_such_table.tsv]
} -returnCodes error -match glob -result "*no such file*"

test matching-table-column "a table without the figure column fails" -setup {
    set folder [scratch]
    set path [file join $folder sensitivity.tsv]
    set channel [open $path w]
    puts $channel "kind corner cell device role w l nf"
    puts $channel "gain tt srd_expander XPT1 feed_p 4.00 20.00 1"
    close $channel
} -body {
    tresd::matching::load $path
} -returnCodes error -match glob -result "*no column figure*"

test matching-table-garbled "a figure that is no number fails" -setup {
    set folder [scratch]
    set path [sensitivity_table $folder {"gain tt srd_expander XPT1 feed_p 4.00 20.00 1 0.0x3"}]
} -body {
    tresd::matching::load $path
} -returnCodes error -match glob -result "*figure '0.0x3' is not a number"

test matching-table-short "a short line fails" -setup {
    set folder [scratch]
    set path [sensitivity_table $folder {"gain tt srd_expander XPT1 feed_p 4.00 20.00 0.03"}]
} -body {
    tresd::matching::load $path
} -returnCodes error -match glob -result "*8 fields, expected 9"

test matching-mean "the nominal row of a corner gives its mean" -setup {
    set folder [scratch]
    set path [sensitivity_table $folder {
        "nominal tt srd_lpf1 - - 0 0 0 -0.08"
        "nominal slow_cold srd_lpf1 - - 0 0 0 0.03"
        "gain slow_cold srd_expander XNB1 feed_n 5 20 1 0.02"}]
} -body {
    set rows [tresd::matching::load $path]
    list [tresd::matching::mean $rows tt] [tresd::matching::mean $rows slow_cold]
} -result {-0.08 0.03}

test matching-mean-missing "a corner without a nominal row fails" -setup {
    set folder [scratch]
    set path [sensitivity_table $folder {"nominal tt srd_lpf1 - - 0 0 0 -0.08"}]
} -body {
    tresd::matching::mean [tresd::matching::load $path] slow_cold
} -returnCodes error -result "sensitivity table: 0 nominal rows at slow_cold, not one"

test matching-mean-twice "two nominal rows at a corner fail" -setup {
    set folder [scratch]
    set path [sensitivity_table $folder {"nominal tt srd_lpf1 - - 0 0 0 -0.08" "nominal tt srd_lpf1 - - 0 0 0 0.08"}]
} -body {
    tresd::matching::mean [tresd::matching::load $path] tt
} -returnCodes error -result "sensitivity table: 2 nominal rows at tt, not one"

test matching-kind-unknown "a row of another kind fails" -setup {
    set folder [scratch]
    set path [sensitivity_table $folder {"average tt srd_lpf1 - - 0 0 0 -0.08"}]
} -body {
    tresd::matching::load $path
} -returnCodes error -match glob -result "*kind 'average' is not one of gain, offset, nominal"

# ------------------------------------------------------------------------------
# Predictions against a hand calculation
# ------------------------------------------------------------------------------

# Two devices of 0.2 and 0.1 dB per mV with gate sigmas from the kit's fit,
# XPT1 at the whole gate area of its stack: the root sum of their squares,
# by hand
test matching-gain-hand "the predicted sigma is the root sum of figure times sigma" -setup {
    set folder [scratch]
    set design [tresd_size $folder]
    set sizes [dict get $design sizes]
    set path [sensitivity_table $folder [list \
        "gain tt srd_expander XPT1 feed_p 0 0 1 0.2" \
        "gain tt srd_expander XNB1 feed_n 0 0 1 -0.1" \
        "gain slow_cold srd_expander XNB1 feed_n 0 0 1 5.0"]]
    set mismatch [tresd::mismatch::load [file join $root kit mismatch.tsv]]
    set first  [tresd::mismatch::sigma $mismatch feed_p [expr {[dict get $sizes feed_p series] * [dict get $sizes feed_p w]}] [dict get $sizes feed_p l]]
    set second [tresd::mismatch::sigma $mismatch feed_n [dict get $sizes feed_n w] [dict get $sizes feed_n l]]
} -body {
    set cells [dict create srd_expander [dict create devices $tresd::expander::devices sizes $sizes]]
    set predicted [tresd::matching::gain [tresd::matching::load $path] $mismatch $cells]
    set hand [expr {sqrt(pow(0.2e3 * $first, 2) + pow(0.1e3 * $second, 2))}]
    expr {abs($predicted - $hand) < 1e-9 * $hand}
} -result 1

# A stack of two, XPT1 and XPT1B at 0.06 and 0.04 dB per mV, counts as one
# device of 0.1 dB per mV at the sigma of both devices' gate area, by hand
test matching-stack-hand "a stack's rows add, at the sigma of its whole gate area" -setup {
    set folder [scratch]
    set sizes [tresd::expander::size [tresd::kit::load [file join $root kit fit.tsv]] 1e-6 2]
    set path [sensitivity_table $folder {
        "gain tt srd_expander XPT1 feed_p 0 0 1 0.06"
        "gain tt srd_expander XPT1B feed_p 0 0 1 0.04"}]
    set mismatch [tresd::mismatch::load [file join $root kit mismatch.tsv]]
    set size [dict get $sizes feed_p]
    set whole [tresd::mismatch::sigma $mismatch feed_p [expr {2 * [dict get $size w]}] [dict get $size l]]
} -body {
    set cells [dict create srd_expander [dict create devices $tresd::expander::devices sizes $sizes]]
    set predicted [tresd::matching::gain [tresd::matching::load $path] $mismatch $cells]
    set hand [expr {0.1e3 * $whole}]
    list [expr {abs($predicted - $hand) < 1e-9 * $hand}] [format %.3f [expr {$predicted / (0.06e3 * $whole * sqrt(2.0))}]]
} -result {1 1.179}

test matching-stack-count "rows of a stack of three fold into a design's stack of one" -setup {
    set folder [scratch]
    set sizes [tresd::expander::size [tresd::kit::load [file join $root kit fit.tsv]] 1e-6 1]
    set path [sensitivity_table $folder {
        "gain tt srd_expander XPT2 feed_p 0 0 1 0.03"
        "gain tt srd_expander XPT2B feed_p 0 0 1 0.03"
        "gain tt srd_expander XPT2C feed_p 0 0 1 0.04"}]
    set mismatch [tresd::mismatch::load [file join $root kit mismatch.tsv]]
    set size [dict get $sizes feed_p]
    set whole [tresd::mismatch::sigma $mismatch feed_p [dict get $size w] [dict get $size l]]
} -body {
    set cells [dict create srd_expander [dict create devices $tresd::expander::devices sizes $sizes]]
    set predicted [tresd::matching::gain [tresd::matching::load $path] $mismatch $cells]
    expr {abs($predicted - 0.1e3 * $whole) < 1e-9 * $predicted}
} -result 1

test matching-stack-foreign "a later device of a role that is no stack fails" -setup {
    set folder [scratch]
    set sizes [tresd::expander::size [tresd::kit::load [file join $root kit fit.tsv]] 1e-6 2]
    set path [sensitivity_table $folder {"gain tt srd_expander XM1B pair_n 0 0 1 0.03"}]
    set mismatch [tresd::mismatch::load [file join $root kit mismatch.tsv]]
} -body {
    set cells [dict create srd_expander [dict create devices $tresd::expander::devices sizes $sizes]]
    tresd::matching::gain [tresd::matching::load $path] $mismatch $cells
} -returnCodes error -result "sensitivity table: device XM1B is not in srd_expander"

test matching-stack-letter "a later device past the stack's letters fails" -setup {
    set folder [scratch]
    set sizes [tresd::expander::size [tresd::kit::load [file join $root kit fit.tsv]] 1e-6 2]
    set path [sensitivity_table $folder {"gain tt srd_expander XPT1D feed_p 0 0 1 0.03"}]
    set mismatch [tresd::mismatch::load [file join $root kit mismatch.tsv]]
} -body {
    set cells [dict create srd_expander [dict create devices $tresd::expander::devices sizes $sizes]]
    tresd::matching::gain [tresd::matching::load $path] $mismatch $cells
} -returnCodes error -result "sensitivity table: device XPT1D is not in srd_expander"

test matching-device-unknown "a table row of a device the design lacks fails" -setup {
    set folder [scratch]
    set design [tresd_size $folder]
    set path [sensitivity_table $folder {"gain tt srd_expander XQ9 feed_p 4 20 1 0.2"}]
    set mismatch [tresd::mismatch::load [file join $root kit mismatch.tsv]]
} -body {
    set cells [dict create srd_expander [dict create devices $tresd::expander::devices sizes [dict get $design sizes]]]
    tresd::matching::gain [tresd::matching::load $path] $mismatch $cells
} -returnCodes error -result "sensitivity table: device XQ9 is not in srd_expander"

# ------------------------------------------------------------------------------
# The committed table against the default design
# ------------------------------------------------------------------------------

# Every transistor of the default design appears in the committed table at
# the width and length that tresd gives it, so the table is of this design.
test matching-table-current "the committed sensitivity table holds every device of the default design at its size" -setup {
    set folder [scratch]
    set design [tresd_size $folder]
    set rows [tresd::matching::load [file join $root benches sensitivity.tsv]]
} -body {
    set lists [dict create \
        srd_expander        [list [tresd::expander::drawn $tresd::expander::devices [dict get $design sizes]] [dict get $design sizes]] \
        srd_transresistor   [tresd::transresistor::cell [dict get $design replica]] \
        srd_transconductor  [list $tresd::transconductor::devices  [dict get $design gm1_sizes]] \
        srd_bias            [list $tresd::bias::devices            [dict get $design bias]] \
        srd_capacitor       [list $tresd::capacitor::gates         [dict get $design capacitor gates]]]
    set wrong {}
    dict for {cell entry} $lists {
        lassign $entry devices sizes
        foreach {name role pins} $devices {
            set kind [expr {$cell eq "srd_transconductor" ? "offset" : "gain"}]
            set match {}
            foreach row $rows {
                if {[dict get $row kind] eq $kind && [dict get $row corner] eq "tt"
                        && [dict get $row cell] eq $cell && [dict get $row device] eq $name} {
                    lappend match $row
                }
            }
            if {[llength $match] != 1} {
                lappend wrong "$cell $name: [llength $match] rows"
                continue
            }
            set row  [lindex $match 0]
            set size [dict get $sizes $role]
            if {[dict get $row role] ne $role || abs([dict get $row w] - [dict get $size w]) > 0.005
                    || abs([dict get $row l] - [dict get $size l]) > 0.005} {
                lappend wrong "$cell $name: table [dict get $row role] [dict get $row w]/[dict get $row l], tresd $role [dict get $size w]/[dict get $size l]"
            }
        }
    }
    set wrong
} -result {}

test matching-default-report "tresd prints both predictions of the default design" -setup {
    set folder [scratch]
} -body {
    set report [dict get [tresd_size $folder] report]
    list [regexp {DC gain at tt, predicted\s+mean -0\.\d+ dB, sigma 0\.\d+ dB, together 0\.\d+ dB against 1\.0 dB} $report] \
         [regexp {DC gain at slow_cold, predicted\s*mean \+0\.\d+ dB, sigma 0\.\d+ dB, together 0\.\d+ dB against 1\.0 dB} $report] \
         [regexp {both as 3 sigma, predicted\s+\d\.\d+ mV, against 5\.0 mV} $report]
} -result {1 1 1}

test matching-refusal "a table at twice the figures refuses the default design and writes nothing" -setup {
    set folder [scratch]
    set rows [tresd::matching::load [file join $root benches sensitivity.tsv]]
    set lines {}
    foreach row $rows {
        dict set row figure [expr {2.0 * [dict get $row figure]}]
        lappend lines [join [dict values $row]]
    }
    set path [sensitivity_table $folder $lines]
} -body {
    list [catch {tresd_size $folder --sensitivity $path} message] $message \
         [file exists [file join $folder out srd_lpf1.param]]
} -match glob -result {1 {matching bound: predicted DC gain at *, mean * dB with 3 sigma of * dB, passes the specification's 1.0 dB} 0}

cleanupTests
