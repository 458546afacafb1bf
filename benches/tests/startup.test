# ==============================================================================
# startup.test    Supply-ramp start-up check and its settling judgement
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches startup.tcl]

set cases [file join $root tests cases]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Made through tcltest, so that cleanupTests removes it
proc folder {name} {
    set name startup-$name-[incr ::startup_run]
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

# A wrdata file of time, vcap and idd, with idd held at 1 uA
proc wave {folder points} {
    set text " time            vcap            idd            \n"
    foreach {time value} $points {
        append text [format " %.8e  %.8e  %.8e \n" $time $value 1e-6]
    }
    set path [file join $folder wave.txt]
    write $path $text
    return $path
}

# Points that approach final from 0 with a time constant of 1 us, 0 to 20 us
proc approach {final} {
    set points {}
    for {set step 0} {$step <= 200} {incr step} {
        set time [expr {$step * 1e-7}]
        lappend points $time [expr {$final * (1.0 - exp(-$time / 1e-6))}]
    }
    return $points
}

proc settled {path {target 2.0}} {
    dict get [startup::settle $path vcap $target] time
}

# Run the script on the stand-in with the options given over the defaults.
# Returns the exit code and the printed lines.
proc check {folder args} {
    global root cases
    set param [file join $folder srd_lpf1.param]
    if {![file exists $param]} {
        write $param ".param isb          = 1.000000e-06\n.param ib_nom       = 1.000000e-06\n"
    }
    set options [dict create \
        -netlist [file join $cases startup_stub.sp] \
        -param   $param \
        -ramp    1u \
        -stop    20u \
        -step    10n \
        -build   [file join $folder build]]
    set options [dict merge $options $args]
    set code [catch {exec tclsh [file join $root benches startup.tcl] {*}$options 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [split $output \n]
}

# Settle time in us of each corner and column, as printed
proc times {lines} {
    lmap line $lines {
        expr {[regexp {^(\S+)\s+(vcap|idd)\s+settled at\s+(\S+) us} $line -> corner column time]
            ? [list $corner $column $time] : [continue]}
    }
}

# ------------------------------------------------------------------------------
# Settling band
# ------------------------------------------------------------------------------

foreach {name final settles} {
    inside-above  1.0099  1
    inside-below  0.9901  1
    past-above    1.0101  0
    past-below    0.9899  0
} {
    test startup-band-$name "a run ending at $final of its operating point settles: $settles" -body {
        set path [wave [folder band-$name] [approach [expr {2.0 * $final}]]]
        expr {[settled $path] ne ""}
    } -result $settles
}

test startup-band-time "an approach by 1 us settles at the first point past ln(100) us" -body {
    set time [settled [wave [folder band-time] [approach 2.0]]]
    expr {abs($time - 4.7e-6) < 1e-9}
} -result 1

test startup-band-final "the last point is given as the final value" -body {
    expr {[dict get [startup::settle [wave [folder band-final] {0 0 1e-6 1.5 2e-6 1.99}] vcap 2.0] final] == 1.99}
} -result 1

foreach {name points time} {
    stays    {0 0 2e-6 2.0 5e-6 2.0 7e-6 2.0 9e-6 2.0}  2e-6
    leaves   {0 0 2e-6 2.0 5e-6 2.1 7e-6 2.0 9e-6 2.0}  7e-6
} {
    test startup-reentry-$name "a node that enters the band at 2 us and $name gives $time s" -body {
        expr {[settled [wave [folder reentry-$name] $points]] == $time}
    } -result 1
}

foreach {name points} {
    first   {0 0 1e-6 2.6 2e-6 2.2 3e-6 2.0}
    second  {0 0 1e-6 2.2 2e-6 2.6 3e-6 2.0}
} {
    test startup-peak-$name "the greatest value is the peak, given $name" -body {
        dict get [startup::settle [wave [folder peak-$name] $points] vcap 2.0] peak
    } -result 2.6
}

# ------------------------------------------------------------------------------
# Waveform that cannot be read
# ------------------------------------------------------------------------------

test startup-wave-missing "a missing waveform fails" -body {
    settled [file join [folder wave-missing] wave.txt]
} -returnCodes error -match glob -result "waveform * does not exist"

foreach {name text message} {
    empty      ""                                                      "waveform * has no header of vector names"
    header     " time vcap idd\n"                                      "waveform * holds no points"
    unnamed    " 0.0 1.0 1e-6\n 1e-6 2.0 1e-6\n"                       "waveform * has no header of vector names"
    column     " time vout idd\n 0.0 1.0 1e-6\n"                       "waveform * has no column vcap"
    short      " time vcap idd\n 0.0 1.0 1e-6\n 1e-6 2.0\n"            "waveform *:3: garbled line:*"
    braces     " time vcap idd\n 0.0 1.0 \x7b1e-6\n"                   "waveform *:2: garbled line:*"
    word       " time vcap idd\n 0.0 1.0 1e-6\n 1e-6 nan 1e-6\n"       "waveform *:3: 'nan' is not a number"
    text       " time vcap idd\n 0.0 1.0 1e-6\n Error: no such vector\n" "waveform *:3: garbled line:*"
    backwards  " time vcap idd\n 1e-6 1.0 1e-6\n 0.0 2.0 1e-6\n"       "waveform *:3: time runs backwards"
} {
    test startup-wave-$name "a waveform file that is $name fails" -body {
        set path [file join [folder wave-$name] wave.txt]
        write $path $text
        settled $path
    } -returnCodes error -match glob -result $message
}

test startup-wave-word-column "a non-numeric value in a column not judged also fails" -body {
    set path [file join [folder wave-other] wave.txt]
    write $path " time vcap idd\n 0.0 2.0 1e-6\n 1e-6 2.0 x\n"
    settled $path
} -returnCodes error -match glob -result "waveform *:3: 'x' is not a number"

# ------------------------------------------------------------------------------
# Kit models
# ------------------------------------------------------------------------------

test startup-models-slow-cold "slow_cold takes the ss section with the high passives, as the sign-off" -body {
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set expected [list \
        ".param MC_MM_SWITCH=0" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach file {
        continuous/parameters_fet_ss.spice
        continuous/parameters_res_high.spice
        continuous/parameters_cap_high.spice
        continuous/models_global.spice
        continuous/models_fet.spice
        continuous/models_bjt.spice
        continuous/models_diodes.spice
        continuous/models_resistors.spice
        continuous/models_capacitors.spice
        corners/ss.spice
        corners/ss/specialized_cells.spice
        rescap/res_high__cap_high.spice
        rescap/res_high__cap_high__lin.spice
    } {
        lappend expected ".include [file join $kit $file]"
    }
    set corner [dict create name slow_cold process ss temp -40 vdd 3.0 res high cap high]
    expr {[corners::models [file join $kit sky130.lib.spice] $corner] eq $expected}
} -result 1

test startup-models-mixed "a corner with one passive nominal fails" -body {
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    corners::models $library [dict create name mixed process ss temp 27 vdd 3.0 res nominal cap high]
} -returnCodes error -result "corner mixed: the kit moves res and cap together, so give each as low or high"

test startup-models-nokit "a library that does not exist fails" -body {
    corners::models nokit.lib [dict create name tt process tt temp 27 vdd 3.3 res nominal cap nominal]
} -returnCodes error -result "model library nokit.lib does not exist"

# ------------------------------------------------------------------------------
# Whole script on the stand-in
# ------------------------------------------------------------------------------

test startup-ramp-too-short "the start-up test fails when the run is too short to settle" -body {
    lassign [check [folder short] -stop 5u] code lines
    list $code [lsearch -all -inline -glob $lines "startup.tcl: *"]
} -result {1 {{startup.tcl: corner slow_cold: the capacitor node vcap has not settled within 1 % of its operating point by 5u} {startup.tcl: corner slow_cold: the supply current idd has not settled within 1 % of its operating point by 5u} {startup.tcl: corner fast_hot: the capacitor node vcap has not settled within 1 % of its operating point by 5u} {startup.tcl: corner fast_hot: the supply current idd has not settled within 1 % of its operating point by 5u}}}

# With a ramp of 1 us into 2 us, vcap is 1.5 (1 - 2 (1 - exp(-0.5))) V at
# the ramp's end and closes on 1.5 V by exp(-t / 2 us) from there, which
# puts it within 15 mV at 9.73 us and idd within 35 nA at 8.04 us.
test startup-ramp-long "a run long enough passes with the stand-in's settle times" -body {
    lassign [check [folder long]] code lines
    list $code [lmap row [times $lines] {
        lassign $row corner column time
        expect $corner $column $time
    }]
} -setup {
    proc expect {corner column time} {
        set known [dict get {vcap 9.73 idd 8.04} $column]
        list $corner $column [expr {abs($time - $known) <= 0.02}]
    }
} -cleanup {
    rename expect {}
} -result {0 {{slow_cold vcap 1} {slow_cold idd 1} {fast_hot vcap 1} {fast_hot idd 1}}}

# vcap enters its band at 9.73 us and idd at 8.04 us. A run of 10.7 us
# holds vcap there for 0.97 us, under its last tenth of 1.07 us, and a run
# of 11 us for 1.27 us, over 1.1 us.
test startup-hold-short "a run that ends within a tenth of vcap's settling fails on vcap alone" -body {
    lassign [check [folder hold-short] -stop 10.7u] code lines
    list $code [lsearch -all -inline -glob $lines "startup.tcl: *"]
} -match glob -result {1 {{startup.tcl: corner slow_cold: the capacitor node vcap settled at 9.7? us, within the last 10 % of the run} {startup.tcl: corner fast_hot: the capacitor node vcap settled at 9.7? us, within the last 10 % of the run}}}

test startup-hold-long "a run that holds vcap past a tenth of its length passes" -body {
    lindex [check [folder hold-long] -stop 11u] 0
} -result 0

test startup-ramp-peak "the stand-in's supply current peaks at the ramp's end" -body {
    lassign [check [folder peak] -corners slow_cold] code lines
    list $code [lsearch -inline -glob $lines "slow_cold  peak supply current *"]
} -match glob -result {0 {slow_cold  peak supply current 4.7 uA, ngspice ran * s}}

test startup-deck "each corner's deck holds its models, ramp and references" -body {
    set folder [folder deck]
    check $folder -corners fast_hot
    set channel [open [file join $folder build fast_hot startup.sp]]
    set deck [read $channel]
    close $channel
    set channel [open [file join $folder build fast_hot .spiceinit]]
    set init [read $channel]
    close $channel
    list [regexp -line {^\.include \S+/parameters_fet_ff\.spice$} $deck] \
        [regexp -line {^\.include \S+/rescap/res_low__cap_low\.spice$} $deck] \
        [regexp -line {^\.temp 125$} $deck] \
        [regexp -line {^vdd    vdd    0      dc 3\.0 pwl\(0 0 1e-06 3\.0\)$} $deck] \
        [regexp -line {^vload  iout   0      dc 1\.5 pwl\(0 0 1e-06 1\.5\)$} $deck] \
        [regexp -line {^bitune itune  0      i = 1\.000000e-06 \* min\(max\(v\(itune\) / 0\.1, 0\), 1\)$} $deck] \
        [regexp -line {^tran 1e-08 2e-05 0 1e-08$} $deck] \
        $init
} -result [list 1 1 1 1 1 1 1 "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"]

# ------------------------------------------------------------------------------
# Inputs that stop the check
# ------------------------------------------------------------------------------

foreach {name options message} {
    netlist     {-netlist nonetlist.spice}        "startup.tcl: netlist */nonetlist.spice does not exist"
    corner      {-limits LIMITS}                  "startup.tcl: the limits file has no corner slow_cold"
    limits      {-limits nolimits.toml}           "startup.tcl: limits file nolimits.toml does not exist"
    param       {-param noparam.param}            "startup.tcl: noparam.param does not exist"
    corners     {-corners {}}                     "startup.tcl: -corners names no corner"
    ramp        {-ramp fast}                      "startup.tcl: -ramp 'fast' is not a positive time"
    before      {-ramp 20u -stop 10u}             "startup.tcl: -stop 10u ends before the ramp of 20u"
    step        {-step 30u}                       "startup.tcl: -step 30u is not shorter than the run"
} {
    test startup-input-$name "the check stops on a bad $name" -body {
        set options [string map [list LIMITS [file join $cases limits_no_slow_cold.toml]] $options]
        lassign [check [folder input-$name] {*}$options] code lines
        list $code [lindex $lines end]
    } -match glob -result [list 1 $message]
}

test startup-input-parameter "a parameter file without ib_nom stops the check" -body {
    set folder [folder input-parameter]
    write [file join $folder srd_lpf1.param] ".param isb          = 1.000000e-06\n"
    lassign [check $folder] code lines
    list $code [lindex $lines end]
} -match glob -result {1 {startup.tcl: */srd_lpf1.param: no value of ib_nom}}

test startup-input-nokit "a kit root without the library stops the check" -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join [temporaryDirectory] nokit]
    try {
        lassign [check [folder input-nokit]] code lines
    } finally {
        set env(PDK_ROOT) $saved
    }
    list $code [lindex $lines end]
} -match glob -result {1 {startup.tcl: model library */nokit/sky130A/libs.tech/combined/sky130.lib.spice does not exist}}

test startup-void "a netlist without srd_lpf1 voids the ngspice log and fails" -body {
    set folder [folder void]
    set netlist [file join $folder other.spice]
    write $netlist ".subckt other a b\nr1 a b 1k\n.ends\n"
    lassign [check $folder -netlist $netlist -corners slow_cold] code lines
    list $code [lindex $lines end]
} -match glob -result {1 {startup.tcl: corner slow_cold: ngspice failed (Error: unknown subckt: *), see *startup.log}}

test startup-no-vcap "a netlist without the node vcap fails" -body {
    set folder [folder no-vcap]
    set netlist [file join $folder novcap.spice]
    write $netlist [join {
        ".subckt srd_lpf1 vdd vss iin iout itune ibias"
        "rup vdd mid 1meg" "rdown mid vss 1meg" "rin iin vss 1k" "rout iout vss 1meg"
        "rtune vdd itune 1meg" "rbias vdd ibias 1meg" ".ends" ""} \n]
    lassign [check $folder -netlist $netlist -corners slow_cold] code lines
    list $code [lindex $lines end]
} -match glob -result {1 {startup.tcl: corner slow_cold: ngspice: Error: *v(xdut.vcap)* invalid, see *startup.log}}

cleanupTests
