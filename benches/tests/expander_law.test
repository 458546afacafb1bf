# ==============================================================================
# expander_law.test    The law table generator on laws of known shape
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run the generator in a folder of its own. Each setting of inputs that is
# none leaves that file out; the others are the file's text. The models are
# an empty library unless library is none.
proc generate {inputs} {
    global root
    set name law-[incr ::law_run]
    file delete -force [file join [temporaryDirectory] $name]
    set folder [makeDirectory $name]
    set library [file join $root tests cases models_none.lib]
    if {[dict exists $inputs library]} {
        set library [file join $folder none.lib]
    }
    set arguments {}
    foreach {option name} {netlist cell.spice param srd_lpf1.param limits limits.toml} {
        set path [file join $folder $name]
        if {[dict get $inputs $option] ne "none"} {
            write $path [dict get $inputs $option]
        }
        lappend arguments -$option $path
    }
    set out [file join $folder law.tsv]
    set code [catch {exec tclsh [file join $root benches expander_law.tcl] {*}$arguments \
        -library $library \
        -out $out -build [file join $folder build] 2>@1} message]
    set rows {}
    if {[file exists $out]} {
        set channel [open $out]
        foreach line [split [read $channel] \n] {
            if {$line ne "" && ![string match #* $line]} {
                lappend rows [split $line \t]
            }
        }
        close $channel
    }
    removeDirectory $name
    list $code $rows $message
}

proc limits_text {} {
    global root
    set channel [open [file join $root signoff srd_lpf1.limits.toml]]
    set text [read $channel]
    close $channel
    return $text
}

proc inputs {law args} {
    global root
    dict merge [dict create \
        netlist ".param law = $law\n.include [file join $root tests cases expander_stub.sp]\n" \
        param   ".param isb        = 1.000000e-06\n" \
        limits  [limits_text]] $args
}

# Law 1 of the stand-in and its slope at x = v - 2 V
proc law_one {x} {
    list [expr {1e-6 * (exp($x / 0.2) - exp(-$x / 0.08))}] \
         [expr {1e-6 * (exp($x / 0.2) / 0.2 + exp(-$x / 0.08) / 0.08)}]
}

proc crossing {target} {
    set low -1.0
    set high 1.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [law_one $middle] 0] < $target} {set low $middle} else {set high $middle}
    }
    expr {($low + $high) / 2.0}
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

test law-table "41 points at each of five corners, tt first" -constraints ngspice -body {
    lassign [generate [inputs 1]] code rows
    set corners [lsort -unique [lmap row $rows {lindex $row 0}]]
    list $code [llength $rows] [lindex $rows 1 0] $corners
} -result {0 206 tt {corner fast_cold fast_hot slow_cold slow_hot tt}}

test law-points "points of law 1 lie within 0.5 mV and 0.5 % of the worked law" -constraints ngspice -body {
    lassign [generate [inputs 1]] code rows
    set wrong {}
    foreach row [lrange $rows 1 end] {
        lassign $row corner process temp vdd isb multiple vcap relative slope
        set x [crossing [expr {$multiple * 1e-6}]]
        set worked [lindex [law_one $x] 1]
        if {abs($vcap - 2.0 - $x) > 5e-4 || abs($slope / $worked - 1) > 0.005} {
            lappend wrong "$corner $multiple"
        }
    }
    set wrong
} -result {}

test law-relative "vcap_rel is vcap less vcap at zero output" -constraints ngspice -body {
    lassign [generate [inputs 2]] code rows
    set zero [lsearch -inline -index 5 [lrange $rows 1 end] 0]
    set ten  [lsearch -inline -index 5 [lrange $rows 1 end] 10]
    list [lindex $zero 7] [expr {abs([lindex $ten 7] - ([lindex $ten 6] - [lindex $zero 6])) < 2e-6}]
} -result {0.000000 1}

# ------------------------------------------------------------------------------
# Inputs that stop the generator with no table
# ------------------------------------------------------------------------------

foreach {name changes pattern} [list \
    short-law      {}                                                  "*corner tt: ngspice: *out of interval*" \
    no-netlist     {netlist none}                                      "*netlist * does not exist*" \
    no-standby     {param ".param cap = 1e-11\n"}                      "*no value of isb*" \
    garbled-standby {param ".param isb = 1.0e-06x\n"}                  "*no value of isb*" \
    no-corner      [list limits [regsub {\[\[corner\]\]\nname    = "slow_hot"} [limits_text] {[[corner]]
name    = "slow_hot_removed"}]]                                       "*has no corner slow_hot*" \
    no-vdd         [list limits [regsub {(name    = "fast_hot"\nprocess = "ff"\n)vdd     = 3.0\n} [limits_text] {\1}]] "*corner fast_hot has no vdd*" \
    no-library     {library none}                                      "*model library * does not exist*" \
] {
    test law-stop-$name "the generator stops with no table ($name)" -constraints ngspice -body {
        set law [expr {$name eq "short-law" ? 4 : 1}]
        lassign [generate [inputs $law {*}$changes]] code rows message
        list $code [llength $rows] [string match $pattern $message]
    } -result {1 0 1}
}

cleanupTests
