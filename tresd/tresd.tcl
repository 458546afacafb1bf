# ==============================================================================
# tresd.tcl    Command line and outputs of the tresd sizing tool
# ==============================================================================

package require Tcl 8.6
package require tresd::units
package require tresd::kit
package require tresd::expander
package require tresd::schematic

namespace eval tresd {
    namespace export main size

    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable defaults {
        --cutoff      200k
        --tuning      100n:10u
        --cap         10p
        --vdd         3.0:3.6
        --standby     1u
        --kit         kit/fit.tsv
        --out         build/tresd
        --schematics  xschem
    }

    # Device rating of the 5 V devices and the specification's supply row.
    variable vdd_rating      5.5
    variable supply_limit    40e-6
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

proc tresd::main {arguments} {
    set command [lindex $arguments 0]
    switch -- $command {
        size {
            puts -nonewline [dict get [size {*}[lrange $arguments 1 end]] report]
        }
        "" - help - --help {
            puts "usage: tresd size \[--cutoff 200k\] \[--tuning 100n:10u\] \[--cap 10p\] \[--vdd 3.0:3.6\] \[--standby 1u\] \[--kit kit/fit.tsv\] \[--out build/tresd\] \[--schematics xschem\]"
        }
        default {
            return -code error "unknown command '$command', try 'tresd help'"
        }
    }
}

proc tresd::options {arguments} {
    variable defaults
    set options $defaults
    if {[llength $arguments] % 2} {
        return -code error "[lindex $arguments end]: no value given"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            return -code error "$name: unknown option"
        }
        if {$value eq "" || [string match --* $value]} {
            return -code error "$name: no value given"
        }
        dict set options $name $value
    }
    return $options
}

proc tresd::inputs {options} {
    variable vdd_rating
    dict with options {}
    set inputs [dict create \
        cutoff   [positive --cutoff  [tresd::units::number --cutoff ${--cutoff}]] \
        cap      [positive --cap     [tresd::units::number --cap ${--cap}]] \
        standby  [positive --standby [tresd::units::number --standby ${--standby}]] \
        tuning   [tresd::units::range --tuning ${--tuning}] \
        vdd      [tresd::units::range --vdd ${--vdd}]]
    positive --tuning [lindex [dict get $inputs tuning] 0]
    positive --vdd    [lindex [dict get $inputs vdd] 0]
    if {[lindex [dict get $inputs vdd] 1] > $vdd_rating} {
        return -code error "--vdd: ${--vdd} passes the 5 V devices' rating of $vdd_rating V"
    }
    return $inputs
}

proc tresd::positive {option value} {
    if {$value <= 0} {
        return -code error "$option: $value is not positive"
    }
    return $value
}

proc tresd::path {name} {
    variable root
    if {[file pathtype $name] eq "relative" && ![file exists $name]} {
        return [file join $root $name]
    }
    return $name
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

proc tresd::design {inputs table} {
    variable supply_limit
    set standby [dict get $inputs standby]
    lassign [dict get $inputs vdd] vdd_min vdd_max

    try {
        set sizes [tresd::expander::size $table $standby]
    } on error message {
        return -code error "--standby [tresd::units::format $standby A]: $message"
    }

    set corners [dict create]
    set margins {}
    foreach corner [tresd::kit::corners $table] {
        set least [tresd::expander::least [tresd::expander::headroom $table $sizes $corner $standby $vdd_min]]
        lappend margins [list $corner {*}$least]
        dict set corners $corner [dict create \
            least   $least \
            needed  [tresd::expander::supply_needed $table $sizes $corner $standby $vdd_min] \
            slope   [tresd::expander::slope $table $sizes $corner $standby] \
            gain    [tresd::expander::follower_gain $table $sizes $corner $standby]]
    }

    lassign [tresd::expander::least $margins] corner device role margin
    set needed [tcl::mathfunc::max {*}[lmap {name figures} $corners {dict get $figures needed}]]
    if {$margin < 0} {
        return -code error [format "--vdd: at %g V %s (%s) is %.0f mV short of saturation at %s, the expander needs %.3f V" \
                                $vdd_min $device $role [expr {-1e3 * $margin}] $corner $needed]
    }

    set supply [tresd::expander::supply_current $standby]
    if {$supply > $supply_limit} {
        return -code error "--standby [tresd::units::format $standby A]: supply current estimate [tresd::units::format $supply A] passes the limit of [tresd::units::format $supply_limit A]"
    }

    lassign [dict get $inputs tuning] tune_min tune_max
    return [dict create inputs $inputs sizes $sizes corners $corners \
                least [list $corner $device $role $margin] needed $needed supply $supply \
                tuning_nominal [expr {sqrt($tune_min * $tune_max)}]]
}

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

proc tresd::report {design} {
    set inputs [dict get $design inputs]
    lassign [dict get $inputs vdd] vdd_min vdd_max
    lassign [dict get $design least] corner device role margin
    lappend lines "tresd size: srd_expander" ""
    lappend lines [format "  %-28s %s" "standby current" [tresd::units::format [dict get $inputs standby] A]]
    lappend lines [format "  %-28s %s" "tuning current, nominal" [tresd::units::format [dict get $design tuning_nominal] A]]
    lappend lines [format "  %-28s %.3f V, against %.2f V" "supply needed" [dict get $design needed] $vdd_min]
    lappend lines [format "  %-28s %.1f mV at %s (%s), %s" "least saturation margin" \
                       [expr {1e3 * $margin}] $device $role $corner]
    lappend lines [format "  %-28s %s, limit 40 uA" "supply current, expander" [tresd::units::format [dict get $design supply] A]] ""
    lappend lines [format "  %-10s %8s %8s %4s" role "W (um)" "L (um)" nf]
    dict for {role size} [dict get $design sizes] {
        lappend lines [format "  %-10s %8.2f %8.2f %4d" $role [dict get $size w] [dict get $size l] [dict get $size nf]]
    }
    lappend lines "" "  Least saturation margin at [format %g $vdd_min] V, f'(v) at the capacitor node and follower gain" ""
    lappend lines [format "  %-10s %-6s %12s %12s %9s %8s" corner device "margin (mV)" "needs (V)" "f' (uS)" "gain"]
    dict for {corner figures} [dict get $design corners] {
        lassign [dict get $figures least] device role margin
        lappend lines [format "  %-10s %-6s %12.1f %12.3f %9.2f %8.3f" $corner $device [expr {1e3 * $margin}] \
                           [dict get $figures needed] [expr {1e6 * [dict get $figures slope]}] [dict get $figures gain]]
    }
    return "[join $lines \n]\n"
}

proc tresd::parameters {design} {
    set inputs [dict get $design inputs]
    lassign [dict get $inputs vdd] vdd_min vdd_max
    lassign [dict get $inputs tuning] tune_min tune_max
    set values [list \
        isb        [dict get $inputs standby] \
        ib_nom     [dict get $design tuning_nominal] \
        ib_min     $tune_min \
        ib_max     $tune_max \
        cap        [dict get $inputs cap] \
        fc_target  [dict get $inputs cutoff] \
        vdd_min    $vdd_min \
        vdd_max    $vdd_max \
        fprime_tt  [dict get $design corners tt slope]]
    set lines [list "* srd_lpf1.param    Design values written by tresd size, do not edit"]
    foreach {name value} $values {
        lappend lines [format ".param %-10s = %.6e" $name $value]
    }
    return "[join $lines \n]\n"
}

proc tresd::sizes_text {sizes} {
    set lines [list "# srd_expander.dict    Role sizes in um written by tresd size, do not edit"]
    dict for {role size} $sizes {
        lappend lines [format "%-9s {w %.2f  l %.2f  nf %d}" $role [dict get $size w] [dict get $size l] [dict get $size nf]]
    }
    return "[join $lines \n]\n"
}

proc tresd::devices_text {devices sizes} {
    set lines [list "# srd_expander.devices    Devices as drain gate source body, written by tresd size, do not edit"]
    foreach {name role pins} $devices {
        lappend lines [format "%-5s %-9s %-5s %s" $name $role [dict get $sizes $role device] [join $pins]]
    }
    return "[join $lines \n]\n"
}

proc tresd::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# tresd size
# ------------------------------------------------------------------------------

# Finish every check before the first file is opened, so that a refused
# design leaves nothing behind.
proc tresd::size {args} {
    set options [options $args]
    set inputs  [inputs $options]
    set table   [tresd::kit::load [path [dict get $options --kit]]]
    set design  [design $inputs $table]
    set report  [report $design]

    set out        [dict get $options --out]
    set schematics [dict get $options --schematics]
    file mkdir $out $schematics
    write [file join $out srd_lpf1.param]        [parameters $design]
    write [file join $out srd_expander.dict]     [sizes_text [dict get $design sizes]]
    write [file join $out srd_expander.devices]  [devices_text $tresd::expander::devices [dict get $design sizes]]
    write [file join $out report.txt]            $report
    tresd::schematic::write [file join $schematics srd_expander.sch] srd_expander \
        $tresd::expander::ports $tresd::expander::devices [dict get $design sizes]
    return [dict replace $design report $report]
}

package provide tresd 0.1
