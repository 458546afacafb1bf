# ==============================================================================
# expander_dc.test    The expander DC bench against laws of known shape
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

test bench-tool "ngspice is installed" -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Run the bench in a folder of its own, with the cell given as netlist lines
# and a parameter file of isb or none, and return its figures by name.
proc bench {netlist {isb 1e-6}} {
    global root
    set name bench-[incr ::bench_run]
    file delete -force [file join [temporaryDirectory] $name]
    set folder [makeDirectory $name]
    file mkdir [file join $folder build tresd]
    if {$isb ne ""} {
        write [file join $folder build tresd srd_lpf1.param] ".param isb        = $isb\n"
    }
    set deck [read_file [file join $root benches expander_dc.sp]]
    set deck [string map [list {$ROOT} $folder] [join [lrange [split $deck \n] 1 end] \n]]
    write [file join $folder run.sp] "* bench under test\n[join $netlist \n]\n$deck"
    write [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1} output
    cd $here
    removeDirectory $name
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc read_file {path} {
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

proc read_param {path name} {
    regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" [read_file $path] -> value
    return $value
}

proc stub {law} {
    global root
    list ".param law = $law" ".include [file join $root tests cases expander_stub.sp]"
}

# ------------------------------------------------------------------------------
# The laws worked in Tcl
# ------------------------------------------------------------------------------

# Current and slope of each law of tests/cases/expander_stub.sp at x = v - 2 V
proc law {number x} {
    switch -- $number {
        1 {list [expr {1e-6 * (exp($x / 0.2) - exp(-$x / 0.08))}] \
                [expr {1e-6 * (exp($x / 0.2) / 0.2 + exp(-$x / 0.08) / 0.08)}]}
        2 {list [expr {1e-6 * (exp($x / 0.08) - exp(-$x / 0.2))}] \
                [expr {1e-6 * (exp($x / 0.08) / 0.08 + exp(-$x / 0.2) / 0.2)}]}
        3 {set t [expr {tanh(($x - 0.05) / 0.02)}]
           list [expr {25e-6 * $x + 2e-6 * $t}] [expr {25e-6 + 2e-6 * (1 - $t * $t) / 0.02}]}
    }
}

# x where the law's current is target, by bisection on the bench's sweep
proc crossing {number target} {
    set low -1.0
    set high 1.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [law $number $middle] 0] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Figures that the bench should print, with the largest slope from a dense
# scan between the two ends, the ends included
proc expected {number} {
    set figures [dict create]
    foreach {name multiple} {neg8 -8 neg4 -4 0 0 pos4 4 pos8 8} {
        set x($name) [crossing $number [expr {$multiple * 1e-6}]]
        set slope($name) [lindex [law $number $x($name)] 1]
        dict set figures [expr {$name eq "0" ? "fprime0_us" : "fprime_${name}_us"}] [expr {1e6 * $slope($name)}]
    }
    set largest [expr {max($slope(neg8), $slope(pos8))}]
    for {set step 0} {$step <= 20000} {incr step} {
        set at [expr {$x(neg8) + ($x(pos8) - $x(neg8)) * $step / 20000.0}]
        set largest [expr {max($largest, [lindex [law $number $at] 1])}]
    }
    dict set figures fprime_max_us [expr {1e6 * $largest}]
    dict set figures slope_ratio [expr {$largest / $slope(0)}]
    return $figures
}

proc compare {figures wanted tolerance} {
    set wrong {}
    dict for {name value} $wanted {
        if {![dict exists $figures $name]} {
            lappend wrong "$name missing"
        } elseif {abs([dict get $figures $name] / $value - 1.0) > $tolerance} {
            lappend wrong [format "%s %.5g against %.5g" $name [dict get $figures $name] $value]
        }
    }
    return $wrong
}

# ------------------------------------------------------------------------------
# Slopes and their ratio
# ------------------------------------------------------------------------------

foreach {number shape} {1 "steepest at -8 I_SB" 2 "steepest at +8 I_SB" 3 "steepest inside the range"} {
    test bench-law-$number "a law $shape gives the worked figures within 0.5 %" -constraints ngspice -body {
        compare [bench [stub $number]] [expected $number] 0.005
    } -result {}
}

test bench-law-order "the same law mirrored gives the same ratio from the other end" -constraints ngspice -body {
    set steep_low  [bench [stub 1]]
    set steep_high [bench [stub 2]]
    list [expr {abs([dict get $steep_low fprime_max_us] / [dict get $steep_low fprime_neg8_us] - 1) < 1e-4}] \
         [expr {abs([dict get $steep_high fprime_max_us] / [dict get $steep_high fprime_pos8_us] - 1) < 1e-4}] \
         [expr {abs([dict get $steep_low slope_ratio] / [dict get $steep_high slope_ratio] - 1) < 1e-4}]
} -result {1 1 1}

test bench-law-inside "a peak inside the range stands above both ends" -constraints ngspice -body {
    set figures [bench [stub 3]]
    expr {[dict get $figures fprime_max_us] > 1.2 * max([dict get $figures fprime_neg8_us], [dict get $figures fprime_pos8_us])}
} -result 1

test bench-capacitor-current "a capacitor port with no path reads zero current" -constraints ngspice -body {
    dict get [bench [stub 1]] icap_max_na
} -result 0.000000e+00

# ------------------------------------------------------------------------------
# Inputs that must void the run
# ------------------------------------------------------------------------------

test bench-short-law "a law that never reaches 8 I_SB prints no slope ratio" -constraints ngspice -body {
    set figures [bench [stub 4]]
    list [dict exists $figures slope_ratio] [dict exists $figures fprime_max_us] [dict exists $figures fprime_pos8_us]
} -result {0 0 0}

test bench-no-parameters "a bench without tresd's parameter file prints no slope ratio" -constraints ngspice -body {
    dict exists [bench [stub 1] ""] slope_ratio
} -result 0

# SPICE takes 1e-6x as 1e-6, so the garbled value is a word.
test bench-garbled-parameters "a garbled standby in the parameter file prints no slope ratio" -constraints ngspice -body {
    dict exists [bench [stub 1] "standby"] slope_ratio
} -result 0

# ------------------------------------------------------------------------------
# The drawn cell against a second simulation
# ------------------------------------------------------------------------------

# f' at +8 I_SB from the bench's swept derivative, against the small-signal
# transconductance of an AC run at the same vcap.
test bench-second-simulation "f' at +8 I_SB on the schematic within 3 % of an AC run" -constraints ngspice -body {
    set netlist [file join $root build netlist srd_expander.spice]
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set header [list ".lib $library tt" ".temp 27" ".include $netlist"]
    set swept [bench $header [read_param [file join $root build tresd srd_lpf1.param] isb]]

    set folder [file join [temporaryDirectory] bench-ac]
    file delete -force $folder
    file mkdir $folder
    set vcap [expr {[dict get $swept vcap_span_pos_v] + [dict get $swept v_vcap]}]
    write [file join $folder ac.sp] [join [list "* small-signal slope" {*}$header \
        "vdd  vdd   0 3.3" "ib   ibias 0 [read_param [file join $root build tresd srd_lpf1.param] isb]" \
        "vcap vcap  0 dc [format %.9f $vcap] ac 1" "vout out   0 1.65" \
        "vss  vss   0 0" "xdut vdd vss ibias vcap vin vg n5 gp out bn bp p6 nd pf srd_expander" \
        ".control" "set num_threads = 1" "ac lin 1 1 1" "let gm = mag(i(vout))" \
        "print gm" ".endc" ".end"] \n]\n
    set here [pwd]
    cd $folder
    set output [exec ngspice -b ac.sp 2>@1]
    cd $here
    regexp -line {^gm = (\S+)$} $output -> gm
    set error [expr {[dict get $swept fprime_pos8_us] / (1e6 * $gm) - 1.0}]
    puts [format "    f' at +8 I_SB: bench %.4f uS, AC %.4f uS, error %+.3f %%" \
              [dict get $swept fprime_pos8_us] [expr {1e6 * $gm}] [expr {100 * $error}]]
    expr {abs($error) < 0.03}
} -cleanup {removeDirectory bench-ac} -result 1

cleanupTests
