# ==============================================================================
# tresd.tcl    Command line and outputs of the tresd sizing tool
# ==============================================================================

package require Tcl 8.6
package require tresd::units
package require tresd::kit
package require tresd::expander
package require tresd::transconductor
package require tresd::transresistor
package require tresd::bias
package require tresd::capacitor
package require tresd::filter
package require tresd::area
package require tresd::matching
package require tresd::mismatch
package require tresd::schematic
source [file join [file dirname [file dirname [file normalize [info script]]]] kit corners.tcl]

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
        --mismatch    kit/mismatch.tsv
        --sensitivity benches/sensitivity.tsv
        --limits      signoff/srd_lpf1.limits.toml
        --well        source
        --tail        auto
        --series      auto
        --out         build/tresd
        --schematics  xschem
    }

    # Device rating of the 5 V devices and the specification's supply and
    # area rows
    variable vdd_rating      5.5
    variable supply_limit    40e-6
    variable area_limit      50000.0

    # GM1's tail ratio m stays 1 while gm1 / (m I_B) at tt lies in this
    # band in 1/V, about the default design's 14.2 /V. Past its top the
    # corner spread closes the window of plan section 7.3 (review R29), and
    # under its bottom the pair loses headroom at the top of the tuning
    # range. Outside it m puts the pair at the band's top, which for a
    # given gm1 takes the least current and the widest gate.
    variable density_band    {14.0 15.0}

    # The followers' pole stays five times above the top cutoff at every
    # corner (review R28), and the window of section 7.3 holds tresd's own
    # error of 5 % either way.
    variable pole_ratio      5.0
    variable error_allowance 0.05

    # Steps of the band's top when the corner spread closes the window
    variable band_steps      8
    variable band_factor     0.96

    # Order of the steps of a design, for the refusal that came furthest
    variable ranks {
        {device limits}    1
        {fit range}        1
        {weak inversion}   1
        {pair saturation}  2
        headroom           2
        {corner spread}    3
        {follower pole}    4
        supply             5
        area               6
        matching           7
    }

    # GM2 is a diode-connected replica, so the loop's DC gain is 1 / k and
    # k stays at 1. The cutoff is reached through GM1's width alone.
    variable replica_ratio   1.0

    # MIM area capacitance of the kit's cap_high and cap_low parameter
    # files against cap_nom (2.0 fF/um2)
    variable mim_factor      {nominal 1.0  high 1.115  low 0.89}

    # Capacitor-node loading besides the MIM. The follower's gate counts
    # about a quarter of its W L Cox, since its source follows the gate.
    variable follower_capacitance  0.75e-15

    # Wiring on the capacitor node outside the array, from the extracted
    # default top: the expander's 46 fF, GM1's output 29 fF and the top's
    # own routes 6 fF
    variable route_capacitance     80e-15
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
            puts "usage: tresd size \[--cutoff 200k\] \[--tuning 100n:10u\] \[--cap 10p\] \[--vdd 3.0:3.6\] \[--standby 1u\] \[--well source\] \[--tail auto\] \[--series auto\] \[--kit kit/fit.tsv\] \[--mismatch kit/mismatch.tsv\] \[--sensitivity benches/sensitivity.tsv\] \[--limits signoff/srd_lpf1.limits.toml\] \[--out build/tresd\] \[--schematics xschem\]"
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
    if {${--well} ni {source vdd}} {
        return -code error "--well: '${--well}' is not source or vdd"
    }
    dict set inputs well ${--well}
    if {${--tail} ne "auto"} {
        set tail [tresd::units::number --tail ${--tail}]
        if {$tail < 0.05 || $tail > 20} {
            return -code error "--tail: ${--tail} is not auto or a ratio from 0.05 to 20"
        }
        dict set inputs tail $tail
    } else {
        dict set inputs tail auto
    }
    if {${--series} ne "auto"} {
        if {![string is integer -strict ${--series}] || ${--series} < 1 || ${--series} > $tresd::expander::series_max} {
            return -code error "--series: ${--series} is not auto or a count from 1 to $tresd::expander::series_max"
        }
    }
    dict set inputs series ${--series}
    return $inputs
}

# Capacitor corner of each kit corner, from the specification's table
proc tresd::capacitor_corners {path table} {
    if {[catch {corners::read $path} found]} {
        return -code error "--limits: $found"
    }
    set caps [dict create]
    foreach corner $found {
        dict set caps [dict get $corner name] [dict get $corner cap]
    }
    foreach corner [tresd::kit::corners $table] {
        if {![dict exists $caps $corner]} {
            return -code error "--limits: $path has no corner $corner of the kit table"
        }
    }
    return $caps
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

proc tresd::design {inputs table caps mismatch sensitivities} {
    set refusals {}

    # The feed's stacks grow while the DC-gain budget refuses the design,
    # from one device to series_max, unless --series holds them. Without a
    # sensitivity table nothing is predicted, and an automatic stack stays
    # at one device.
    set series_low  1
    set series_high [expr {$sensitivities eq "none" ? 1 : $tresd::expander::series_max}]
    if {[dict get $inputs series] ne "auto"} {
        set series_low  [dict get $inputs series]
        set series_high [dict get $inputs series]
    }
    for {set series $series_low} {$series <= $series_high} {incr series} {
        try {
            return [design_series $inputs $table $caps $mismatch $sensitivities $series]
        } trap {TRESD BOUND} {message options} {
            lappend refusals [list [rank $message] $message]
            if {![string match "matching bound: predicted DC gain *" $message]} {
                break
            }
        }
    }

    # lsort keeps equals in their order, so a tie goes to the last stack
    # tried, whose figure is the nearest to the budget
    set furthest [lindex [lsort -integer -decreasing -index 0 [lreverse $refusals]] 0 1]
    return -code error -errorcode {TRESD BOUND -} $furthest
}

# The design with the feed's stacks at series devices
proc tresd::design_series {inputs table caps mismatch sensitivities series} {
    variable replica_ratio
    variable density_band
    variable band_steps
    variable band_factor
    set standby [dict get $inputs standby]

    # Expander and its replica
    try {
        set sizes [tresd::expander::size $table $standby $series]
    } on error message {
        return -code error -errorcode {TRESD BOUND -} "device limits bound: --standby [tresd::units::format $standby A]: $message"
    }
    set replica [tresd::transresistor::size $sizes $replica_ratio]

    # MIM array over the gates that hold the shared chain. Its value
    # replaces the input in the prediction.
    set needs [tresd::capacitor::needs $table $sizes $replica $standby [dict get $inputs cutoff]]
    try {
        set capacitor [tresd::capacitor::size [dict get $inputs cap] $needs]
    } on error message {
        return -code error -errorcode {TRESD BOUND -} "device limits bound: --cap [tresd::units::format [dict get $inputs cap] F]: $message"
    }

    # GM1's pair at the plan's length first. Its length moves only for the
    # two bounds that length mends, longer for the matching budgets, since a
    # longer pair holds more gate area at the same W/L, and shorter for the
    # followers' pole. With the tail ratio free, a corner spread past the
    # window's top lowers the band's top, so that more gm1 comes from m. A
    # refusal names the attempt that came furthest.
    set lengths [tresd::transconductor::lengths $table]
    set own     [tresd::transconductor::own_length]
    set length  $own
    set refusals {}
    while {$length ne ""} {
        set top [lindex $density_band 1]
        for {set attempt 0} {$attempt < $band_steps} {incr attempt} {
            try {
                return [fitted [list design_at $inputs $table $caps $mismatch $sensitivities $sizes $replica $capacitor $length $top]]
            } trap {TRESD BOUND} {message options} {
                set refusal $message
                lappend refusals [list [rank $message] $message]
                if {[dict get $inputs tail] ne "auto" || ![string match "corner spread bound: *" $message]
                        || [lindex [dict get $options -errorcode] 2] ne "high"} {
                    break
                }
                set top [expr {$top * $band_factor}]
            }
        }
        set index [lsearch -real $lengths $length]
        if {[string match "matching bound: *" $refusal] && $length >= $own} {
            set length [lindex $lengths $index+1]
        } elseif {[string match "follower pole bound: *" $refusal] && $length <= $own} {
            set length [expr {$index > 0 ? [lindex $lengths $index-1] : ""}]
        } else {
            set length ""
        }
    }

    # lsort keeps equals in their order, so a tie goes to the first tried
    set furthest [lindex [lsort -integer -decreasing -index 0 $refusals] 0 1]
    return -code error -errorcode {TRESD BOUND -} $furthest
}

# Refusal of a design at a bound, from a format and its values
proc tresd::bound {text args} {
    return -code error -errorcode {TRESD BOUND -} [format $text {*}$args]
}

# Rank of a refusal by the step of the design that made it, so that the
# attempt that came furthest is the one reported
proc tresd::rank {message} {
    variable ranks
    foreach {bound rank} $ranks {
        if {[string match "$bound bound: *" $message]} {
            return $rank
        }
    }
    return 0
}

# One attempt at a design with GM1's pair at length and the top of the
# density band at top
proc tresd::design_at {inputs table caps mismatch sensitivities sizes replica capacitor length top} {
    variable supply_limit
    variable area_limit
    variable replica_ratio
    variable mim_factor
    variable vdd_rating
    variable pole_ratio
    variable error_allowance
    set standby [dict get $inputs standby]
    lassign [dict get $inputs vdd] vdd_min vdd_max
    lassign [dict get $inputs tuning] tune_min tune_max
    set tune_nominal [expr {sqrt($tune_min * $tune_max)}]
    set replica_standby [expr {$replica_ratio * $standby}]
    set mim [dict get $capacitor value]

    # GM1
    set found [size_transconductor $table $inputs $caps $sizes $standby $capacitor $length $top]
    dict with found {}
    set ratio [tresd::transconductor::ratio $gm1]
    set bias [tresd::bias::size [dict create srd_expander $sizes]]
    lassign [tresd::transresistor::cell $replica] gm2_devices gm2_sizes
    set bias [dict merge $bias [bias_decoupling $bias $replica $gm2_devices $gm2_sizes $capacitor]]

    # Headroom of all four transistor cells at the lowest supply and every
    # corner
    set parts [dict create sizes $sizes replica $replica gm1 $gm1 bias $bias standby $standby \
                   replica_standby $replica_standby tune $tune_max well [dict get $inputs well]]
    set corners [dict create]
    set margins {}
    foreach corner [tresd::kit::corners $table] {
        set least [tresd::expander::least [headroom $table $parts $corner $vdd_min]]
        lappend margins [list $corner {*}$least]
        dict set corners $corner [dict create \
            least   $least \
            span    [span $table $sizes $corner $standby] \
            needed  [supply_needed $table $parts $corner $vdd_min] \
            slope   [tresd::expander::slope $table $sizes $corner $standby] \
            gain    [tresd::expander::follower_gain $table $sizes $corner $standby] \
            gm1     [tresd::transconductor::gm $table $gm1 $corner $tune_nominal] \
            cutoff  [cutoff $table $sizes $gm1 $corner $tune_nominal $standby $mim [dict get $caps $corner] $node]]
    }

    # A margin that no supply mends, such as the pair's, names no supply
    lassign [tresd::expander::least $margins] corner device cell role margin
    set needed [tcl::mathfunc::max {*}[lmap {name figures} $corners {dict get $figures needed}]]
    if {$margin < 0} {
        set bound [expr {$role eq "input_p" ? "pair saturation" : "headroom"}]
        set text [format "%s bound: at %g V %s (%s of %s) is %.1f mV short of saturation at %s with I_B at %s" \
                      $bound $vdd_min $device $role $cell [expr {-1e3 * $margin}] $corner [tresd::units::format $tune_max A]]
        set corner_needed [dict get $corners $corner needed]
        if {$corner_needed < $vdd_rating} {
            append text [format ", the filter needs %.3f V" $corner_needed]
        } else {
            append text ", and no supply within the devices' rating mends it"
        }
        bound %s $text
    }

    # Corner spread against the window of plan section 7.3, which must hold
    # tresd's own error either way
    set window [window $corners]
    lassign $window window_low window_high
    if {$window_low > -$error_allowance || $window_high < $error_allowance} {
        set edge [expr {$window_high < $error_allowance ? "high" : "low"}]
        lassign [spread $corners [expr {$edge eq "high" ? "greatest" : "least"}]] spread_corner spread
        return -code error -errorcode [list TRESD BOUND $edge] [format "corner spread bound: %s reads %.3f times tt with gm1 / (m I_B) of %.2f /V at tt, which leaves a window of %+.1f %% to %+.1f %% for tresd's error, narrower than %.0f %% either way" \
                                $spread_corner $spread \
                                [expr {[dict get $corners tt gm1] / ($ratio * $tune_nominal)}] \
                                [expr {100 * $window_low}] [expr {100 * $window_high}] [expr {100 * $error_allowance}]]
    }

    # The followers' pole against the top cutoff
    set pole [follower_pole $table $sizes $gm1 $caps $standby $mim $node $tune_max]
    lassign $pole pole_corner pole_least pole_frequency pole_top
    if {$pole_least < $pole_ratio} {
        bound "follower pole bound: GM1's pair of %.2f/%.2f um halves puts the followers' pole at %.2f MHz at %s, %.2f times the top cutoff of %.3f MHz, short of %g" \
            [dict get $gm1 input_p w] $length [expr {1e-6 * $pole_frequency}] $pole_corner $pole_least [expr {1e-6 * $pole_top}] $pole_ratio
    }

    # Supply current at I_B nominal and area, against the rows
    set supply [dict create \
        srd_expander        [tresd::expander::supply_current $standby] \
        srd_transresistor   [tresd::transresistor::supply_current $standby $replica_ratio] \
        srd_transconductor  [tresd::transconductor::supply_current $gm1 $tune_nominal] \
        srd_bias            [tresd::bias::supply_current $standby]]
    set supply_total [tcl::mathop::+ {*}[dict values $supply]]
    if {$supply_total > $supply_limit} {
        bound "supply bound: the estimate of %.2f uA at I_B %s with m = %.2f passes the limit of %.2f uA" \
            [expr {1e6 * $supply_total}] [tresd::units::format $tune_nominal A] $ratio [expr {1e6 * $supply_limit}]
    }
    set area [tresd::area::estimate [list srd_expander [tresd::expander::drawn $tresd::expander::devices $sizes] $sizes \
                                          srd_transresistor $gm2_devices $gm2_sizes \
                                          srd_transconductor $tresd::transconductor::devices $gm1 \
                                          srd_bias $tresd::bias::devices $bias] \
                                    [dict get $capacitor footprint]]
    set area_total [dict get $area total]
    if {$area_total > $area_limit} {
        bound "area bound: the estimate of %.0f um2 with %s of MIM, m = %.2f and GM1's pair at %g um passes the limit of %.0f um2" \
            $area_total [tresd::units::format [dict get $capacitor value] F] $ratio $length $area_limit
    }

    # Capacitance that stands for the array and the wiring that layout adds,
    # for loops closed on the schematic
    set loop [dict create]
    foreach name [dict keys $corners] {
        dict set loop $name [expr {$mim * [dict get $mim_factor [dict get $caps $name]] + $layout}]
    }

    # Prediction over the tuning range at tt, and the window of R9
    set tuning {}
    foreach tune [list $tune_min $tune_nominal $tune_max] {
        lappend tuning $tune [cutoff $table $sizes $gm1 tt $tune $standby $mim [dict get $caps tt] $node]
    }
    set result [dict create inputs $inputs sizes $sizes replica $replica gm2_sizes $gm2_sizes gm1_sizes $gm1 corners $corners \
                    bias $bias capacitor $capacitor \
                    least [list $corner $device $cell $role $margin] needed $needed \
                    supply $supply supply_total $supply_total area $area \
                    ratio $replica_ratio node $node layout $layout gm_needed $gm_needed tuning $tuning \
                    delay [tresd::transconductor::delay $table $gm1 tt $tune_nominal] \
                    lag [tresd::transconductor::lag $gm1 [follower_conductance $table $sizes tt $standby]] \
                    tail_ratio $ratio pole $pole loop_capacitance $loop \
                    window $window tuning_nominal $tune_nominal]

    # Spread under mismatch at tt and slow_cold, against the budgets of plan
    # section 1.3. A new device list has no sensitivity table yet, so the
    # bench's first run on it takes a design sized with --sensitivity none.
    if {$sensitivities eq "none"} {
        return [dict replace $result matching none]
    }
    set cells [dict create \
        srd_expander        [dict create devices $tresd::expander::devices        sizes $sizes] \
        srd_transresistor   [dict create devices [concat [tresd::transresistor::devices] $tresd::transresistor::gates] sizes $gm2_sizes] \
        srd_transconductor  [dict create devices $tresd::transconductor::devices  sizes $gm1] \
        srd_bias            [dict create devices $tresd::bias::devices            sizes $bias] \
        srd_capacitor       [dict create devices [tresd::capacitor::devices $capacitor] sizes [tresd::capacitor::sizes $capacitor]]]
    set gains [tresd::matching::gains $sensitivities $mismatch $cells]
    set matching [dict create \
        gain      [dict get $gains tt sigma] \
        gains     $gains \
        offset    [tresd::matching::offset $sensitivities $mismatch $cells] \
        follower  [tresd::matching::follower $table $mismatch $sizes tt $standby]]
    dict set matching spread [tresd::matching::combined [dict get $matching offset] [dict get $matching follower]]
    set refusal [tresd::matching::check $gains [dict get $matching spread]]
    if {$refusal ne ""} {
        bound "matching bound: %s" $refusal
    }
    return [dict replace $result matching $matching]
}

# srd_bias's share of bp's hold, what the array's XDP and GM2's XDG leave
# of bp_ratio times GM2's XM4 gate, in fingers that keep srd_bias within
# GM2's height
proc tresd::bias_decoupling {bias replica gm2_devices gm2_sizes capacitor} {
    set target [expr {$tresd::bias::bp_ratio * [tresd::capacitor::capacitance [dict get $replica replica_shift_p]]}]
    set need [expr {$target - [tresd::capacitor::capacitance [dict get $capacitor gates decouple_p]]
                            - [tresd::capacitor::capacitance [dict get $gm2_sizes decouple_p]]}]
    set devices [lmap {name role pins} $tresd::bias::devices {expr {$role eq "decouple_p" ? [continue] : [list $name $role $pins]}}]
    lassign [tresd::area::box srd_bias [concat {*}$devices] $bias] - height pfets
    lassign [tresd::area::box srd_transresistor $gm2_devices $gm2_sizes] - gm2_height
    set width [expr {$gm2_height - ($height - $pfets) - [dict get $tresd::area::ring_rise pfet]}]
    tresd::bias::decoupling [expr {max($need, 0.0)}] $width
}

# GM1 for the cutoff at tt with its pair at length, w_c = g_f gm1 / (k C)
# less the rise that the delay of GM1's mirrors and the followers' lag
# give. The pair's drains load the mirrors and its gates the followers, so
# size four times, the first with no pair.
proc tresd::size_transconductor {table inputs caps sizes standby capacitor length top} {
    variable replica_ratio
    variable mim_factor
    lassign [dict get $inputs tuning] tune_min tune_max
    set tune_nominal [expr {sqrt($tune_min * $tune_max)}]
    set tail    [dict get $inputs tail]
    set ratio   [expr {$tail eq "auto" ? 1.0 : $tail}]
    set mim     [dict get $capacitor value]
    set layout  [layout_capacitance $capacitor]
    set gain    [tresd::expander::follower_gain $table $sizes tt $standby]
    set follow  [follower_conductance $table $sizes tt $standby]
    set target  [expr {2 * acos(-1) * [dict get $inputs cutoff]}]

    set gm1 [dict replace [tresd::transconductor::fixed $tune_max $ratio] input_p [dict create device pfet w 0.0 l $length]]
    for {set pass 0} {$pass < 4} {incr pass} {
        set node  [expr {[node_capacitance $sizes $gm1] + $layout}]
        set total [expr {$mim * [dict get $mim_factor [dict get $caps tt]] + $node}]
        set delay [expr {[tresd::transconductor::delay $table $gm1 tt $tune_nominal] + [tresd::transconductor::lag $gm1 $follow]}]
        set ideal $target
        for {set step 0} {$step < 20} {incr step} {
            set ideal [expr {$target / [raise [expr {$ideal * $delay}]]}]
        }
        set gm_needed [expr {$ideal * $replica_ratio * $total / $gain}]
        if {$tail eq "auto"} {
            set ratio [tail_ratio [expr {$gm_needed / $tune_nominal}] $top]
        }
        try {
            set gm1 [tresd::transconductor::size $table $gm_needed $tune_nominal [list $tune_min $tune_max] $ratio $length]
        } on error {message} {
            if {![rank $message] && ![string match "kit: *" $message]} {
                set message "device limits bound: $message"
            }
            return -code error -errorcode {TRESD BOUND -} $message
        }
    }
    set node [expr {[node_capacitance $sizes $gm1] + $layout}]
    dict create gm1 $gm1 gm_needed $gm_needed node $node layout $layout
}

# Tail ratio m that brings gm1 / (m I_B) at tt inside the band of the
# default design's density, with its top at high. m stays 1 inside it.
proc tresd::tail_ratio {slope {high ""}} {
    variable density_band
    lassign $density_band low top
    if {$high eq ""} {
        set high $top
    }
    if {$slope > $high} {
        return [expr {$slope / $high}]
    }
    if {$slope < $low} {
        return [expr {$slope / $high}]
    }
    return 1.0
}

# gm + gmb of the follower that drives one input of GM1
proc tresd::follower_conductance {table sizes corner standby} {
    set follower [tresd::expander::point $table $sizes follow_n $corner $standby]
    expr {[dict get $follower gm] + [dict get $follower gmb]}
}

# Least ratio over the corners of the followers' pole to the cutoff at the
# top of the tuning range, as corner, ratio, pole and cutoff in Hz
proc tresd::follower_pole {table sizes gm1 caps standby mim node tune_max} {
    set least {}
    foreach corner [tresd::kit::corners $table] {
        set lag   [tresd::transconductor::lag $gm1 [follower_conductance $table $sizes $corner $standby]]
        set pole  [expr {1.0 / (2 * acos(-1) * $lag)}]
        set top   [cutoff $table $sizes $gm1 $corner $tune_max $standby $mim [dict get $caps $corner] $node]
        set ratio [expr {$pole / $top}]
        if {![llength $least] || $ratio < [lindex $least 1]} {
            set least [list $corner $ratio $pole $top]
        }
    }
    return $least
}

# Margins of every device that is not a diode in the four cells, as
# device, cell, role and margin, GM1 at the top of the tuning range
proc tresd::headroom {table parts corner vdd} {
    dict with parts {}
    set span [span $table $sizes $corner $standby]
    concat \
        [lmap entry [tresd::expander::headroom $table $sizes $corner $standby $vdd] {linsert $entry 1 srd_expander}] \
        [lmap entry [tresd::transresistor::margins $table $replica $sizes $corner $replica_standby $vdd] {linsert $entry 1 srd_transresistor}] \
        [lmap entry [tresd::transconductor::margins $table $gm1 $corner $tune $vdd $span $well] {linsert $entry 1 srd_transconductor}] \
        [lmap entry [tresd::bias::margins $table $bias $corner $standby $vdd] {linsert $entry 1 srd_bias}] \
        [lmap entry [tresd::capacitor::margins $table $sizes $corner $standby $vdd] {linsert $entry 1 srd_capacitor}]
}

# Lowest supply at which every margin at corner is zero or more. A margin
# that does not move with the supply and is negative needs an infinite one.
proc tresd::supply_needed {table parts corner vdd} {
    set low  [headroom $table $parts $corner $vdd]
    set high [headroom $table $parts $corner [expr {$vdd + 1.0}]]
    set needed 0.0
    foreach first $low second $high {
        set margin [lindex $first end]
        set rate   [expr {[lindex $second end] - $margin}]
        if {$rate > 1e-6} {
            set needed [expr {max($needed, $vdd - $margin / $rate)}]
        } elseif {$margin < 0} {
            return Inf
        }
    }
    return $needed
}

# Capacitance on the capacitor node besides the MIM: the expander's
# follower gates and GM1's output drains
proc tresd::node_capacitance {sizes gm1} {
    expr {[gate_loading $sizes] + [drain_loading $gm1]}
}

# Wiring that the layout adds to the capacitor node, from the extraction
# of the default top
proc tresd::layout_capacitance {capacitor} {
    variable route_capacitance
    expr {[dict get $capacitor wiring] + $route_capacitance}
}

proc tresd::gate_loading {sizes} {
    variable follower_capacitance
    set gates 0.0
    foreach {name role pins} $tresd::expander::devices {
        if {[lindex $pins 1] eq "vcap"} {
            set size [dict get $sizes $role]
            set gates [expr {$gates + [dict get $size w] * [dict get $size l] * $follower_capacitance}]
        }
    }
    return $gates
}

proc tresd::drain_loading {gm1} {
    set drains 0.0
    foreach {name role pins} $tresd::transconductor::devices {
        if {[lindex $pins 0] eq "out"} {
            set drains [expr {$drains + $tresd::transconductor::drain_capacitance * [dict get $gm1 $role w]}]
        }
    }
    return $drains
}

# w_c = g_f gm1 / (k C) at corner, in Hz, raised by the delay of GM1's
# mirrors. GM1's phase follows a delay up to the cutoff while its
# magnitude stays within 2 %, so the loop is w_c exp(-s tau) / s. A pole
# in place of the delay read 4.3 % low on the schematic loop at tt.
proc tresd::cutoff {table sizes gm1 corner tune standby cap cap_corner node} {
    variable replica_ratio
    variable mim_factor
    set gain  [tresd::expander::follower_gain $table $sizes $corner $standby]
    set gm    [tresd::transconductor::gm $table $gm1 $corner $tune]
    set total [expr {$cap * [dict get $mim_factor $cap_corner] + $node}]
    set ideal [expr {$gain * $gm / ($replica_ratio * $total)}]
    set lag   [tresd::transconductor::lag $gm1 [follower_conductance $table $sizes $corner $standby]]
    set r     [expr {$ideal * ([tresd::transconductor::delay $table $gm1 $corner $tune] + $lag)}]
    return [expr {$ideal * [raise $r] / (2 * acos(-1))}]
}

# The closed loop falls by 3 dB where x = w / w_c first solves
# x^2 - 2 x sin(x r) = 1 with r = w_c tau. The root lies between 1 and
# 1 + sqrt(2), where x^2 - 2 x - 1 turns positive.
proc tresd::raise {r} {
    if {![string is double -strict $r] || $r < 0 || $r > 1e3} {
        return -code error "delay ratio '$r' is not a number from 0 to 1000"
    }
    set step 1e-3
    set low  1.0
    set high 1.0
    while {$high * $high - 2.0 * $high * sin($high * $r) - 1.0 < 0} {
        set low  $high
        set high [expr {$high + $step}]
    }
    for {set pass 0} {$pass < 40} {incr pass} {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle * $middle - 2.0 * $middle * sin($middle * $r) - 1.0 < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# Span of the expander's vin and of the capacitor node over -8 to +8 I_SB.
# At +8 I_SB the nfet of the pair carries about 8 I_SB. At -8 I_SB it
# carries 0.15 to 0.2 I_SB on the schematic, and I_SB / 8 bounds vin from
# below.
proc tresd::span {table sizes corner standby} {
    set follower [dict get [tresd::expander::point $table $sizes follow_n $corner $standby] vgs]
    set size [dict get $sizes pair_n]
    foreach {name current} [list low [expr {$standby / 8.0}] high [expr {8.0 * $standby}]] {
        set vin($name) [dict get [tresd::kit::point $table pair_n $corner $current [dict get $size w] [dict get $size l]] vgs]
    }
    return [list $vin(low) $vin(high) [expr {$vin(low) + $follower}] [expr {$vin(high) + $follower}]]
}

# Window of tresd's typical error that keeps every corner inside the
# +-40 % of cutoff_corners, from the predicted spread over the corners
# (review R9)
# Corner whose predicted cutoff over tt's is the greatest or the least, and
# that ratio
proc tresd::spread {corners which} {
    set typical [dict get $corners tt cutoff]
    set found {}
    dict for {corner figures} $corners {
        set ratio [expr {[dict get $figures cutoff] / $typical}]
        if {![llength $found] || ($which eq "greatest" ? $ratio > [lindex $found 1] : $ratio < [lindex $found 1])} {
            set found [list $corner $ratio]
        }
    }
    return $found
}

proc tresd::window {corners} {
    set typical [dict get $corners tt cutoff]
    set low -1.0
    set high Inf
    dict for {corner figures} $corners {
        set spread [expr {[dict get $figures cutoff] / $typical}]
        set low  [expr {max($low, 0.6 / $spread - 1.0)}]
        set high [expr {min($high, 1.4 / $spread - 1.0)}]
    }
    return [list $low $high]
}

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

proc tresd::report {design} {
    variable supply_limit
    variable area_limit
    set inputs [dict get $design inputs]
    lassign [dict get $inputs vdd] vdd_min vdd_max
    lassign [dict get $inputs tuning] tune_min tune_max
    lassign [dict get $design least] corner device cell role margin
    lassign [dict get $design window] window_low window_high
    set line {format "  %-30s %s"}

    lappend lines "tresd size: srd_lpf1 with srd_expander, srd_transresistor, srd_transconductor, srd_bias, srd_capacitor" ""
    lappend lines [{*}$line "cutoff target" [tresd::units::format [dict get $inputs cutoff] Hz]]
    lappend lines [{*}$line "capacitor" [tresd::units::format [dict get $inputs cap] F]]
    lappend lines [{*}$line "MIM array" [format "%d units of %.2f um square, %s" [dict get $design capacitor units] \
                       [dict get $design capacitor side] [tresd::units::format [dict get $design capacitor value] F]]]
    lappend lines [{*}$line "units over the gates" [format "%d columns, %d and %d units a finger, fingers %.2f and %.2f um" \
                       [dict get $design capacitor columns] {*}[dict get $design capacitor stacks] {*}[dict get $design capacitor widths]]]
    lappend lines [{*}$line "capacitor node loading" [format "%s, of which layout %s" \
                       [tresd::units::format [dict get $design node] F] [tresd::units::format [dict get $design layout] F]]]
    set bp [lmap part [list [dict get $design capacitor gates decouple_p] [dict get $design gm2_sizes decouple_p] \
                           [dict get $design bias decouple_p]] {tresd::capacitor::capacitance $part}]
    lappend lines [{*}$line "decoupling of bn" [tresd::units::format [tresd::capacitor::capacitance [dict get $design capacitor gates decouple_n]] F]]
    lappend lines [{*}$line "decoupling of bp" [format "%s, the array %s, GM2 %s, srd_bias %s" \
                       [tresd::units::format [tcl::mathop::+ {*}$bp] F] {*}[lmap value $bp {tresd::units::format $value F}]]]
    lappend lines [{*}$line "hold of n5 and p6" [format "%s and %s" \
                       [tresd::units::format [tresd::capacitor::capacitance [dict get $design capacitor gates hold_n] hold_n] F] \
                       [tresd::units::format [tresd::capacitor::capacitance [dict get $design capacitor gates hold_p] hold_p] F]]]
    lappend lines [{*}$line "feed of the level shift" [format "stacks of %d devices of %.2f/%.2f um" \
                       [dict get $design sizes feed_p series] [dict get $design sizes feed_p w] [dict get $design sizes feed_p l]]]
    lappend lines [{*}$line "standby current" [tresd::units::format [dict get $inputs standby] A]]
    lappend lines [{*}$line "tuning current, nominal" [tresd::units::format [dict get $design tuning_nominal] A]]
    lappend lines [{*}$line "replica ratio k" [format %.3f [dict get $design ratio]]]
    lappend lines [{*}$line "gm1 needed at tt" [format "%.3f uS" [expr {1e6 * [dict get $design gm_needed]}]]]
    lappend lines [{*}$line "GM1 tail ratio m" [format "%.3f, pair %.2f/%.2f um a half" [dict get $design tail_ratio] \
                       [dict get $design gm1_sizes input_p w] [dict get $design gm1_sizes input_p l]]]
    lappend lines [{*}$line "gm1 / (m I_B) at tt" [format "%.2f /V" [expr {[dict get $design corners tt gm1] \
                       / ([dict get $design tail_ratio] * [dict get $design tuning_nominal])}]]]
    lassign [dict get $design pole] pole_corner pole_ratio pole_frequency pole_top
    lappend lines [{*}$line "followers' pole" [format "%.2f MHz at %s, %.2f times the top cutoff" \
                       [expr {1e-6 * $pole_frequency}] $pole_corner $pole_ratio]]
    lappend lines [{*}$line "followers' lag at tt" [format "%.1f ns, GM1's delay %.1f ns" \
                       [expr {1e9 * [dict get $design lag]}] [expr {1e9 * [dict get $design delay]}]]]
    lappend lines [{*}$line "GM1 well" [dict get $inputs well]]
    lappend lines [{*}$line "supply needed" [format "%.3f V, against %.2f V" [dict get $design needed] $vdd_min]]
    lappend lines [{*}$line "least saturation margin" [format "%.1f mV at %s (%s of %s), %s, I_B %s" \
                       [expr {1e3 * $margin}] $device $role $cell $corner [tresd::units::format $tune_max A]]]
    if {[dict get $design matching] eq "none"} {
        lappend lines [{*}$line "DC gain, predicted" "not predicted, sized with --sensitivity none"]
    } else {
        dict for {corner gain} [dict get $design matching gains] {
            lappend lines [{*}$line "DC gain at $corner, predicted" [format "mean %+.3f dB, sigma %.3f dB, together %.3f dB against %.1f dB" \
                               [dict get $gain mean] [dict get $gain sigma] \
                               [expr {abs([dict get $gain mean]) + $tresd::matching::sigmas * [dict get $gain sigma]}] $tresd::matching::gain_limit]]
        }
        lappend lines [{*}$line "GM1 offset sigma, predicted" [format "%.2f mV, followers %.2f mV" \
                           [expr {1e3 * [dict get $design matching offset]}] [expr {1e3 * [dict get $design matching follower]}]]]
        lappend lines [{*}$line "both as 3 sigma, predicted" [format "%.2f mV, against %.1f mV" \
                           [expr {1e3 * [dict get $design matching spread]}] [expr {1e3 * $tresd::matching::spread_budget}]]]
    }
    lappend lines [{*}$line "window of the typical error" [format "%+.1f %% to %+.1f %%" [expr {100 * $window_low}] [expr {100 * $window_high}]]]
    lappend lines ""

    lappend lines "  Supply current at I_B nominal, against [tresd::units::format $supply_limit A]" ""
    dict for {block current} [dict get $design supply] {
        lappend lines [format "  %-22s %8.2f uA" $block [expr {1e6 * $current}]]
    }
    lappend lines [format "  %-22s %8.2f uA" total [expr {1e6 * [dict get $design supply_total]}]] ""

    lappend lines [format "  Area, against %.0f um2" $area_limit] ""
    dict for {block figure} [dict get $design area] {
        lappend lines [format "  %-22s %8.0f um2" $block $figure]
    }
    lappend lines ""

    # The delay fit is taken at the nominal tuning current and does not
    # follow GM1 at the top of the range, where the extracted filter reads
    # about a quarter higher.
    lappend lines "  Predicted cutoff at tt over the tuning range" ""
    foreach {tune cutoff} [dict get $design tuning] {
        set line [format "  I_B %-8s %10.2f kHz" [tresd::units::format $tune A] [expr {1e-3 * $cutoff}]]
        if {$tune == $tune_max} {
            append line "  (not held: the extracted filter reads higher, see stretch row tuning_cutoff_high_error)"
        }
        lappend lines $line
    }
    lappend lines ""

    dict set design holds [dict get $design capacitor gates]
    foreach {title key} {"Expander roles" sizes "GM2 roles" gm2_sizes "GM1 roles" gm1_sizes "Bias roles" bias "Holding gates" holds} {
        lappend lines "  $title" ""
        lappend lines [format "  %-18s %8s %8s %4s" role "W (um)" "L (um)" nf]
        dict for {name size} [dict get $design $key] {
            lappend lines [format "  %-18s %8.2f %8.2f %4d" $name [dict get $size w] [dict get $size l] [dict get $size nf]]
        }
        lappend lines ""
    }

    lappend lines "  Least saturation margin at [format %g $vdd_min] V and I_B [tresd::units::format $tune_max A], f'(v), follower gain, gm1 and cutoff at I_B nominal" ""
    lappend lines [format "  %-10s %-6s %-19s %8s %9s %9s %7s %9s %10s" corner device cell "margin" "needs (V)" "f' (uS)" gain "gm1 (uS)" "fc (kHz)"]
    dict for {corner figures} [dict get $design corners] {
        lassign [dict get $figures least] device cell role margin
        lappend lines [format "  %-10s %-6s %-19s %5.1f mV %9.3f %9.2f %7.3f %9.3f %10.2f" $corner $device $cell [expr {1e3 * $margin}] \
                           [dict get $figures needed] [expr {1e6 * [dict get $figures slope]}] [dict get $figures gain] \
                           [expr {1e6 * [dict get $figures gm1]}] [expr {1e-3 * [dict get $figures cutoff]}]]
    }
    return "[join $lines \n]\n"
}

proc tresd::parameters {design} {
    set inputs [dict get $design inputs]
    lassign [dict get $inputs vdd] vdd_min vdd_max
    lassign [dict get $inputs tuning] tune_min tune_max
    lassign [dict get $design window] window_low window_high
    set values [list \
        isb         [dict get $inputs standby] \
        ib_nom      [dict get $design tuning_nominal] \
        ib_min      $tune_min \
        ib_max      $tune_max \
        cap         [dict get $inputs cap] \
        cap_mim     [dict get $design capacitor value] \
        fc_target   [dict get $inputs cutoff] \
        vdd_min     $vdd_min \
        vdd_max     $vdd_max \
        fprime_tt   [dict get $design corners tt slope] \
        gm1_tt      [dict get $design corners tt gm1] \
        gain_tt     [dict get $design corners tt gain] \
        ratio       [dict get $design ratio] \
        cap_node    [dict get $design node] \
        cap_layout  [dict get $design layout] \
        gm1_delay   [dict get $design delay] \
        gm1_ratio   [dict get $design tail_ratio] \
        follow_lag  [dict get $design lag] \
        fc_tt       [dict get $design corners tt cutoff]]
    dict for {corner figures} [dict get $design corners] {
        if {$corner ne "tt"} {
            lappend values fc_$corner [dict get $figures cutoff]
        }
    }
    foreach corner [dict keys [dict get $design corners]] {
        lappend values cap_loop_$corner [dict get $design loop_capacitance $corner]
    }
    lappend values \
        window_low  $window_low \
        window_high $window_high \
        fc_ib_min   [lindex [dict get $design tuning] 1] \
        fc_ib_max   [lindex [dict get $design tuning] 5] \
        idd_tresd   [dict get $design supply_total] \
        area_tresd  [dict get $design area total]
    if {[dict get $design matching] ne "none"} {
        lappend values \
            sigma_gain            [dict get $design matching gain] \
            sigma_gain_slow_cold  [dict get $design matching gains slow_cold sigma] \
            gain_mean_tt          [dict get $design matching gains tt mean] \
            gain_mean_slow_cold   [dict get $design matching gains slow_cold mean] \
            sigma_gm1             [dict get $design matching offset] \
            sigma_follow          [dict get $design matching follower] \
            spread_gm1            [dict get $design matching spread]
    }
    set lines [list "* srd_lpf1.param    Design values written by tresd size, do not edit"]
    foreach {name value} $values {
        lappend lines [format ".param %-20s = %.6e" $name $value]
    }
    return "[join $lines \n]\n"
}

proc tresd::sizes_text {cell sizes} {
    set lines [list "# $cell.dict    Role sizes in um written by tresd size, do not edit"]
    dict for {role size} $sizes {
        lappend lines [format "%-17s {w %.2f  l %.2f  nf %d}" $role [dict get $size w] [dict get $size l] [dict get $size nf]]
    }
    return "[join $lines \n]\n"
}

proc tresd::devices_text {cell devices sizes} {
    set lines [list "# $cell.devices    Devices and nets, as drain gate source body or top and bottom plate, written by tresd size, do not edit"]
    foreach {name role pins} $devices {
        lappend lines [format "%-5s %-17s %-5s %s" $name $role [dict get $sizes $role device] [join $pins]]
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

# Run a sizing step, and give a device pushed out of the kit's fit as
# tresd's own refusal
proc tresd::fitted {command} {
    try {
        return [uplevel 1 $command]
    } on error {message options} {
        set pattern {^kit: density (\S+) A/um \((\S+) A at W = (\S+) um\) is outside role (\S+)'s fitted range (\S+) to (\S+) A/um at corner (\S+)$}
        if {![regexp $pattern $message -> density current width role low high corner]} {
            return -options $options $message
        }
        return -code error -errorcode {TRESD BOUND -} \
            [format "fit range bound: role %s would run at %.3g A/um (%s in %.2f um) at %s, outside its fit of %.3g to %.3g A/um" \
                 $role $density [tresd::units::format $current A] $width $corner $low $high]
    }
}

# Finish every check before the first file is opened, so that a refused
# design leaves nothing behind.
proc tresd::size {args} {
    set options [options $args]
    set inputs  [inputs $options]
    set table   [tresd::kit::load [path [dict get $options --kit]]]
    set caps    [capacitor_corners [path [dict get $options --limits]] $table]
    set mismatch      [tresd::mismatch::load [path [dict get $options --mismatch]]]
    set sensitivities none
    if {[dict get $options --sensitivity] ne "none"} {
        set sensitivities [tresd::matching::load [path [dict get $options --sensitivity]]]
    }
    set design  [design $inputs $table $caps $mismatch $sensitivities]
    set report  [report $design]

    set out        [dict get $options --out]
    set schematics [dict get $options --schematics]
    set capacitor [dict get $design capacitor]
    set cells [list \
        srd_expander        $tresd::expander::ports        [tresd::expander::drawn $tresd::expander::devices [dict get $design sizes]] [dict get $design sizes] \
        srd_transresistor   $tresd::transresistor::ports   {*}[tresd::transresistor::cell [dict get $design replica]] \
        srd_transconductor  $tresd::transconductor::ports  $tresd::transconductor::devices  [dict get $design gm1_sizes] \
        srd_bias            $tresd::bias::ports            $tresd::bias::devices            [dict get $design bias] \
        srd_capacitor       $tresd::capacitor::ports       [tresd::capacitor::devices $capacitor]  [tresd::capacitor::sizes $capacitor]]
    set symbols [dict create]
    foreach {cell ports devices sizes} $cells {
        dict set symbols $cell $ports
    }
    set top [tresd::schematic::top_text srd_lpf1 $tresd::filter::ports $tresd::filter::instances $symbols]

    file mkdir $out $schematics
    write [file join $out srd_lpf1.param]  [parameters $design]
    write [file join $out report.txt]      $report
    foreach {cell ports devices sizes} $cells {
        write [file join $out $cell.dict]     [sizes_text $cell $sizes]
        write [file join $out $cell.devices]  [devices_text $cell $devices $sizes]
        tresd::schematic::write [file join $schematics $cell.sch] $cell $ports $devices $sizes
        write [file join $schematics $cell.sym] [tresd::schematic::symbol_text $cell $ports]
    }
    write [file join $schematics srd_lpf1.sch] $top
    return [dict replace $design report $report]
}

package provide tresd 0.1
