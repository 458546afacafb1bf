# ==============================================================================
# size.test    tresd size on the committed kit fit
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

proc cases {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cases {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} {
            continue
        }
        if {[llength $line] != 3 || [lindex $line 0] ni {pass stop}} {
            error "$path: garbled case '$line'"
        }
        lappend cases $line
    }
    return $cases
}

# ------------------------------------------------------------------------------
# Command lines from the case file
# ------------------------------------------------------------------------------

set number 0
foreach case [cases tests/cases/tresd_size.cases] {
    lassign $case outcome pattern arguments
    test size-case-[incr number] "tresd size $arguments ($outcome)" -body {
        set folder [scratch]
        set code [catch {tresd_size $folder {*}$arguments} message]
        set written [glob -nocomplain -directory $folder -tails */*]
        if {$outcome eq "pass"} {
            list $code [lsort $written]
        } else {
            list $code [string match *$pattern* $message] $written
        }
    } -result [expr {$outcome eq "pass"
        ? {0 {out/report.txt out/srd_bias.devices out/srd_bias.dict out/srd_capacitor.devices out/srd_capacitor.dict out/srd_expander.devices out/srd_expander.dict out/srd_lpf1.param out/srd_transconductor.devices out/srd_transconductor.dict out/srd_transresistor.devices out/srd_transresistor.dict xschem/srd_bias.sch xschem/srd_bias.sym xschem/srd_capacitor.sch xschem/srd_capacitor.sym xschem/srd_expander.sch xschem/srd_expander.sym xschem/srd_lpf1.sch xschem/srd_transconductor.sch xschem/srd_transconductor.sym xschem/srd_transresistor.sch xschem/srd_transresistor.sym}}
        : {1 1 {}}}]
}

test size-case-file-garbled "a garbled case file fails" -body {
    set folder [scratch]
    set path [file join $folder bad.cases]
    set channel [open $path w]
    puts $channel "maybe {} {--vdd 3.0:3.6}"
    close $channel
    cases $path
} -returnCodes error -match glob -result "*garbled case*"

# ------------------------------------------------------------------------------
# Headroom at the lowest supply
# ------------------------------------------------------------------------------

test size-supply-at-need "the lowest supply that keeps every device saturated passes" -body {
    set needed [dict get [tresd_size [scratch]] needed]
    set low [expr {ceil($needed * 1000) / 1000.0}]
    catch {tresd_size [scratch] --vdd $low:3.6}
} -result 0

test size-supply-under-need "5 mV under the need stops, naming the device, role and corner" -body {
    set needed [dict get [tresd_size [scratch]] needed]
    set low [format %.3f [expr {$needed - 0.005}]]
    set code [catch {tresd_size [scratch] --vdd $low:3.6} message]
    list $code [string match "headroom bound: at $low V XPC (output_p of srd_transconductor) is * mV short of saturation at slow_cold*" $message]
} -result {1 1}

test size-least-corner "GM1's XIA1 at fast_hot holds the least margin at 3.0 V" -body {
    lrange [dict get [tresd_size [scratch]] least] 0 3
} -result {fast_hot XIA1 srd_transconductor input_p}

test size-least-order "the corner with the smaller margin wins in either order" -body {
    list [tresd::expander::least {{slow_cold XNS mirror_n 0.110} {tt XPS mirror_p 0.330}}] \
         [tresd::expander::least {{tt XPS mirror_p 0.330} {slow_cold XNS mirror_n 0.110}}]
} -result {{slow_cold XNS mirror_n 0.110} {slow_cold XNS mirror_n 0.110}}

test size-least-negative "a negative margin is less than a small positive one" -body {
    tresd::expander::least {{tt XPS mirror_p 0.002} {fast_cold XM3 shift_n -0.002}}
} -result {fast_cold XM3 shift_n -0.002}

test size-least-garbled "a garbled margin fails" -body {
    tresd::expander::least {{tt XPS mirror_p 0.33} {slow_cold XNS mirror_n 0.1x}}
} -returnCodes error -match glob -result "garbled margin entry*"

test size-device-least-order "the device with the smaller margin wins in either order" -body {
    list [tresd::expander::least {{XNS mirror_n 0.11} {XPS mirror_p 0.36}}] \
         [tresd::expander::least {{XPS mirror_p 0.36} {XNS mirror_n 0.11}}]
} -result {{XNS mirror_n 0.11} {XNS mirror_n 0.11}}

test size-device-least-empty "no device at all fails" -body {
    tresd::expander::least {}
} -returnCodes error -result "no margin to compare"

test size-margins-missing-net "a node voltage missing from the set fails" -body {
    set design [tresd_size [scratch]]
    set table  [tresd::kit::load kit/fit.tsv]
    set voltages [tresd::expander::voltages $table [dict get $design sizes] tt 1e-6 3.3]
    tresd::expander::margins $table [dict get $design sizes] tt 1e-6 [dict remove $voltages bp]
} -returnCodes error -result "no voltage of net bp"

test size-headroom-capacitor "GM1's output pfet holds the capacitor node's top, one follower V_GS over vin at +8 I_SB" -body {
    set design [tresd_size [scratch]]
    set table  [tresd::kit::load kit/fit.tsv]
    set sizes  [dict get $design sizes]
    set gm1    [dict get $design gm1_sizes]
    set span   [tresd::span $table $sizes slow_cold 1e-6]
    set follower [tresd::expander::point $table $sizes follow_n slow_cold 1e-6]
    set nfet     [dict get $sizes pair_n]
    set high     [tresd::kit::point $table pair_n slow_cold 8e-6 [dict get $nfet w] [dict get $nfet l]]
    set drive    [tresd::transconductor::point $table $gm1 output_p slow_cold 1e-5]
    set entry    [lsearch -inline -index 0 [tresd::transconductor::margins $table $gm1 slow_cold 1e-5 3.0 $span source] XPO]
    list [expr {abs([lindex $span 3] - [dict get $high vgs] - [dict get $follower vgs]) < 1e-9}] \
         [expr {abs([lindex $entry 2] - (3.0 - [lindex $span 3] - [dict get $drive saturation])) < 1e-9}]
} -result {1 1}

test size-supply-needed-fixed "a negative margin that the supply cannot move needs an infinite supply" -setup {
    rename tresd::headroom headroom_kept
    proc tresd::headroom {table parts corner vdd} {
        list {XNB1 srd_expander mirror_n -0.01} [list XNS srd_expander mirror_n [expr {$vdd - 2.9}]]
    }
} -body {
    tresd::supply_needed {} {} tt 3.0
} -cleanup {
    rename tresd::headroom {}
    rename headroom_kept tresd::headroom
} -result Inf

# Stand-ins give tt the least margin and each corner a need of its own, so
# that the greatest need is found whichever corner holds it.
foreach {order tt_need cold_need} {first 2.95 2.90 second 2.90 2.95} {
    test size-supply-needed-$order "the greatest need over the corners is reported, here at the $order corner" -setup {
        rename tresd::headroom headroom_kept
        rename tresd::supply_needed needed_kept
        proc tresd::headroom {table parts corner vdd} {
            list [list XM1 srd_expander pair_n [expr {$corner eq "tt" ? 0.05 : 0.10}]]
        }
        proc tresd::supply_needed {table parts corner vdd} [list \
            expr "\$corner eq {tt} ? $tt_need : \$corner eq {slow_cold} ? $cold_need : 2.5"]
    } -body {
        set design [tresd_size [scratch]]
        list [lindex [dict get $design least] 0] [dict get $design needed]
    } -cleanup {
        rename tresd::headroom {}
        rename tresd::supply_needed {}
        rename headroom_kept tresd::headroom
        rename needed_kept tresd::supply_needed
    } -result [list tt 2.95]
}

# ------------------------------------------------------------------------------
# Device limits
# ------------------------------------------------------------------------------

test size-length-layout "tresd's shortest gate is the layout generator's" -body {
    set layout [interp create]
    $layout eval [list source [file join $::root layout common.tcl]]
    set drawn [$layout eval {layout::rule length_min}]
    interp delete $layout
    expr {$drawn == $tresd::expander::length_min}
} -result 1

foreach {length outcome} {0.69 1 0.70 0} {
    test size-length-$length "a gate of $length um against the layout's 0.7 um" -body {
        set sizes [dict create shift_n [dict create device nfet w 2.0 l $length]]
        set code [catch {tresd::expander::check_limits $sizes} message]
        list $code [expr {!$code || [string match "shift_n length 0.69 um is under the 0.70 um*" $message]}]
    } -result [list $outcome 1]
}

foreach {width outcome} {0.83 1 0.84 0} {
    test size-shift-width-$width "a level-shift width of $width um against 0.84 um" -body {
        set sizes [dict create shift_p [dict create device pfet w $width l 16.0]]
        set code [catch {tresd::expander::check_limits $sizes} message]
        list $code [expr {!$code || [string match "shift_p width 0.83 um is under 0.84 um*" $message]}]
    } -result [list $outcome 1]
}

test size-stack-width "a reference diode of 0.83 um is no level-shift device" -body {
    tresd::expander::check_limits [dict create stack_n [dict create device nfet w 0.83 l 16.0]]
} -result {}

# ------------------------------------------------------------------------------
# Fit entries of the level-shift and follower roles
# ------------------------------------------------------------------------------

# Copy the committed fit with the rows of role left out, or with the first
# V_GS of role garbled
proc fit_copy {folder role change} {
    set channel [open kit/fit.tsv]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set kept {}
    set garbled 0
    foreach line $lines {
        set fields [split $line \t]
        if {[lindex $fields 0] eq $role} {
            if {$change eq "drop"} {
                continue
            }
            if {!$garbled} {
                set line [join [lreplace $fields 10 10 "[lindex $fields 10]x"] \t]
                set garbled 1
            }
        }
        lappend kept $line
    }
    set path [file join $folder fit.tsv]
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
    return $path
}

foreach role {shift_n shift_p stack_n stack_p follow_n sink_n} {
    test size-fit-missing-$role "a fit without role $role stops with nothing written" -body {
        set folder [scratch]
        set code [catch {tresd_size $folder --kit [fit_copy $folder $role drop]} message]
        list $code [string match "*unknown role '$role'*" $message] [glob -nocomplain -directory $folder out/* xschem/*]
    } -result {1 1 {}}

    test size-fit-garbled-$role "a garbled V_GS of role $role stops with nothing written" -body {
        set folder [scratch]
        set code [catch {tresd_size $folder --kit [fit_copy $folder $role garble]} message]
        list $code [string match "*vgs '*x' is not a valid number*" $message] [glob -nocomplain -directory $folder out/* xschem/*]
    } -result {1 1 {}}
}

# ------------------------------------------------------------------------------
# Sizes and predictions
# ------------------------------------------------------------------------------

test size-pair-beta "the pfet pair matches the nfet pair's beta at tt within 1 %" -body {
    set design [tresd_size [scratch]]
    set table  [tresd::kit::load kit/fit.tsv]
    set n [dict get $design sizes pair_n]
    set p [dict get $design sizes pair_p]
    set beta_n [dict get [tresd::kit::point $table pair_n tt 1e-6 [dict get $n w] [dict get $n l]] beta]
    set beta_p [dict get [tresd::kit::point $table pair_p tt 1e-6 [dict get $p w] [dict get $p l]] beta]
    expr {abs($beta_p / $beta_n - 1.0) < 0.01}
} -result 1

test size-level-shift-roles "the level-shift pair keeps roles of its own" -body {
    set sizes [dict get [tresd_size [scratch]] sizes]
    list [dict exists $sizes shift_n] [dict exists $sizes shift_p] \
        [lsort -unique [lmap {name role pins} $tresd::expander::devices {
            expr {$name in {XM3 XM4} ? $role : [continue]}}]]
} -result {1 1 {shift_n shift_p}}

test size-supply-estimate "branches on vdd of each cell at its own current" -body {
    set supply [dict get [tresd_size [scratch] --standby 1.05u] supply]
    lmap {block unit} {srd_expander 1.05e-6 srd_transresistor 1.05e-6 srd_transconductor 1e-6 srd_bias 1.05e-6} {
        format %.3f [expr {[dict get $supply $block] / $unit}]
    }
} -result {10.000 5.000 5.000 2.000}

test size-level-shift-ratio "the level shift and its diodes take a tenth of their pair's W/L" -body {
    set sizes [dict get [tresd_size [scratch]] sizes]
    lmap {role base} {shift_n pair_n stack_n pair_n shift_p pair_p stack_p pair_p} {
        set ratio [expr {([dict get $sizes $role w] / [dict get $sizes $role l])
                         / ([dict get $sizes $base w] / [dict get $sizes $base l])}]
        expr {abs($ratio - 0.1) < 0.002}
    }
} -result {1 1 1 1}

# Each group shares a gate voltage or closes a translinear loop, so its
# devices must sit in one model bin (review R26). The follower sinks XNF and
# XNG, 16 um long on XM5's 4 um gate, only bias the followers, match each
# other in both cells and are left out.
test size-one-length "every translinear pair and standby mirror of the expander sits at one length" -body {
    set sizes [dict get [tresd_size [scratch]] sizes]
    set roles [dict create]
    foreach {name role pins} $tresd::expander::devices {
        dict set roles $name $role
    }
    lmap group {{XM1 XM5} {XM2 XM6} {XM3 XM7} {XM4 XM8} {XPB XPS} {XM6 XPN} {XPD XPT1 XPT2}
                {XND XNP XNB1 XNB2} {XM5 XNS}} {
        llength [lsort -unique [lmap name $group {dict get $sizes [dict get $roles $name] l}]]
    }
} -result {1 1 1 1 1 1 1 1 1}

test size-one-length-feed "the level-shift feed copies its own diodes, not XM6 or XM5" -body {
    lmap {name role pins} $tresd::expander::devices {
        if {$name ni {XPT1 XPT2 XNB1 XNB2}} continue
        list $name [lindex $pins 1]
    }
} -result {{XPT1 pf} {XPT2 pf} {XNB1 nd} {XNB2 nd}}

test size-follower-area "the follower and its sink hold at least 16 by 16 um of gate each" -body {
    set sizes [dict get [tresd_size [scratch]] sizes]
    lmap role {follow_n sink_n} {
        expr {[dict get $sizes $role w] * [dict get $sizes $role l] >= 256.0}
    }
} -result {1 1}

test size-parameters "the parameter file carries the standby and the nominal tuning current" -body {
    set folder [scratch]
    tresd_size $folder --standby 1.05u --tuning 100n:10u
    set channel [open [file join $folder out srd_lpf1.param]]
    set text [read $channel]
    close $channel
    regexp -line {^\.param isb\s+=\s+(\S+)$} $text -> isb
    regexp -line {^\.param ib_nom\s+=\s+(\S+)$} $text -> nominal
    list [format %.3g $isb] [format %.3g $nominal]
} -result {1.05e-06 1e-06}

# XPM leaves XPC's drain at inn plus its own V_SG where that lies over XPC's
# gate dc, and at dc where XPM falls into triode
test size-xpc-drain "XPC's drain is the greater of dc and inn plus XPM's V_SG, either way round" -body {
    set table [tresd::kit::load kit/fit.tsv]
    set gm1 [dict get [tresd_size [scratch]] gm1_sizes]
    set voltages [tresd::transconductor::voltages $table $gm1 tt 1e-5 3.3 {0.1 1.25 1.6 2.7} source]
    set match [dict get [tresd::transconductor::point $table $gm1 match_p tt [tresd::transconductor::side $gm1 1e-5]] vgs]
    list [expr {abs([dict get $voltages top x] - (1.25 + $match)) < 1e-12}] [expr {1.25 + $match > [dict get $voltages top dc]}] \
         [expr {[dict get $voltages bottom x] == [dict get $voltages bottom dc]}] [expr {0.1 + $match < [dict get $voltages bottom dc]}]
} -result {1 1 1 1}

test size-xpc-margin "XPC's margin is vdd less its drain less 2 I / gm, and a drain 1 mV past its edge is negative" -body {
    set table [tresd::kit::load kit/fit.tsv]
    set gm1 [dict get [tresd_size [scratch]] gm1_sizes]
    set voltages [tresd::transconductor::voltages $table $gm1 tt 1e-5 3.3 {0.6 1.25 1.6 2.7} source]
    set saturation [dict get [tresd::transconductor::point $table $gm1 output_p tt [tresd::transconductor::side $gm1 1e-5]] saturation]
    set margin [lindex [lsearch -inline -index 0 [tresd::transconductor::drops $table $gm1 tt 1e-5 $voltages] XPC] 2]
    dict set voltages top x [expr {3.3 - $saturation + 0.001}]
    set past [lindex [lsearch -inline -index 0 [tresd::transconductor::drops $table $gm1 tt 1e-5 $voltages] XPC] 2]
    list [expr {abs($margin - (3.3 - [dict get [tresd::transconductor::voltages $table $gm1 tt 1e-5 3.3 {0.6 1.25 1.6 2.7} source] top x] - $saturation)) < 1e-12}] \
         [format %.4f $past]
} -result {1 -0.0010}

test size-xpc-missing "a drain voltage missing from the set fails" -body {
    set table [tresd::kit::load kit/fit.tsv]
    set gm1 [dict get [tresd_size [scratch]] gm1_sizes]
    set voltages [tresd::transconductor::voltages $table $gm1 tt 1e-5 3.3 {0.6 1.25 1.6 2.7} source]
    dict unset voltages bottom x
    tresd::transconductor::drops $table $gm1 tt 1e-5 $voltages
} -returnCodes error -result "no voltage of net x at the bottom"

test size-report-tuning-top "the report marks the cutoff at the top of the tuning range as not held, and no other" -body {
    set report [dict get [tresd_size [scratch] --tuning 100n:8u] report]
    set lines [regexp -all -inline -line {^  I_B .* kHz.*$} $report]
    lmap line $lines {string match "*(not held: the extracted filter reads higher, see stretch row tuning_cutoff_high_error)" $line}
} -result {0 0 1}

# ------------------------------------------------------------------------------
# Stacks of the level shift's feed
# ------------------------------------------------------------------------------

proc feed_devices {series} {
    set sizes [tresd::expander::size [tresd::kit::load kit/fit.tsv] 1e-6 $series]
    lmap {name role pins} [tresd::expander::drawn $tresd::expander::devices $sizes] {
        expr {$role eq "feed_p" ? [list $name {*}$pins] : [continue]}
    }
}

test size-stack-one "a stack of one draws the feed as it stands" -body {
    feed_devices 1
} -result {{XPD pf pf vdd vdd} {XPT1 gp pf vdd vdd} {XPT2 gp pf vdd vdd}}

test size-stack-two "a stack of two runs from each drain to vdd through a net of its own" -body {
    feed_devices 2
} -result {{XPD pf pf xpd_1 vdd} {XPDB xpd_1 pf vdd vdd} {XPT1 gp pf xpt1_1 vdd} {XPT1B xpt1_1 pf vdd vdd} {XPT2 gp pf xpt2_1 vdd} {XPT2B xpt2_1 pf vdd vdd}}

test size-stack-three "a stack of three takes B and C and two nets" -body {
    lrange [feed_devices 3] 0 2
} -result {{XPD pf pf xpd_1 vdd} {XPDB xpd_1 pf xpd_2 vdd} {XPDC xpd_2 pf vdd vdd}}

test size-stack-others "the devices of other roles stay as they are" -body {
    set sizes [tresd::expander::size [tresd::kit::load kit/fit.tsv] 1e-6 2]
    set drawn [tresd::expander::drawn $tresd::expander::devices $sizes]
    set others [lmap {name role pins} $drawn {expr {$role eq "feed_p" ? [continue] : [list $name $role $pins]}}]
    set plan [lmap {name role pins} $tresd::expander::devices {expr {$role eq "feed_p" ? [continue] : [list $name $role $pins]}}]
    expr {$others eq $plan}
} -result 1

test size-stack-size "each device of a stack of two is twice as wide at one length, and stands for one device of the single width" -body {
    set table [tresd::kit::load kit/fit.tsv]
    set one [dict get [tresd::expander::size $table 1e-6 1] feed_p]
    set two [dict get [tresd::expander::size $table 1e-6 2] feed_p]
    list [format %.2f [expr {[dict get $two w] / [dict get $one w]}]] [expr {[dict get $two l] == [dict get $one l]}] \
         [dict get $two series] [format %.2f [tresd::expander::width $two]] [format %.2f [dict get $one w]]
} -result {2.00 1 2 4.00 4.00}

test size-stack-count "a count of 0, 4 or two fails" -body {
    set table [tresd::kit::load kit/fit.tsv]
    lmap count {0 4 two} {catch {tresd::expander::size $table 1e-6 $count} message; set message}
} -result {{series count '0' is not an integer from 1 to 3} {series count '4' is not an integer from 1 to 3} {series count 'two' is not an integer from 1 to 3}}

test size-stack-replica "GM2's feed keeps the expander's count" -body {
    set design [tresd_size [scratch]]
    list [dict get $design sizes feed_p series] [dict get $design replica replica_feed_p series] \
         [dict get $design replica replica_feed_p w] [dict get $design sizes feed_p w]
} -result {2 2 8.0 8.0}

test size-series-option "--series takes auto or a count from 1 to 3" -body {
    lmap value {0 4 x} {catch {tresd_size [scratch] --series $value} message; set message}
} -result {{--series: 0 is not auto or a count from 1 to 3} {--series: 4 is not auto or a count from 1 to 3} {--series: x is not auto or a count from 1 to 3}}

# The default design's DC gain at slow_cold passes the budget with a stack
# of one, so tresd takes two, the least count that keeps it.
test size-series-least "the default design takes the least stack that keeps the DC-gain budget" -body {
    set folder [scratch]
    set refused [catch {tresd_size $folder --series 1} message]
    list $refused [string match "matching bound: predicted DC gain at slow_cold, *" $message] \
         [file exists [file join $folder out srd_lpf1.param]] [dict get [tresd_size [scratch]] sizes feed_p series]
} -result {1 1 0 2}

# ------------------------------------------------------------------------------
# GM1 and GM2
# ------------------------------------------------------------------------------

foreach {top outcome} {2.75e-7 1 2.875e-7 0} {
    test size-gm1-width-$top "GM1's loads at a tuning top of $top A against the kit's 0.42 um" -body {
        set code [catch {tresd::expander::check_limits [tresd::transconductor::fixed $top 1.0]} message]
        list $code [expr {!$code || [string match "load_n width 0.41 um is under the kit's 0.42 um" $message]}]
    } -result [list $outcome 1]
}

test size-gm1-length "a GM1 pair under the layout's 0.7 um stops" -body {
    tresd::expander::check_limits [dict create input_p [dict create device pfet w 16.0 l 0.69]]
} -returnCodes error -result "input_p length 0.69 um is under the 0.70 um that the layout draws"

test size-replica-devices "GM2 holds the expander's signal path alone, each device on a replica role" -body {
    set replica [lmap {name role pins} [tresd::transresistor::devices] {set name}]
    set roles   [lsort -unique [lmap {name role pins} [tresd::transresistor::devices] {set role}]]
    list $replica [lsearch -all -inline -not -glob $roles replica_*]
} -result {{XMF XNF XMG XNG XPT1 XPT2 XM3 XM4 XNB1 XNB2 XM1 XM2} {}}

test size-replica-no-chain "GM2 has no reference device of its own, no diode and no role of the chain" -body {
    set found {}
    foreach {name role pins} [tresd::transresistor::devices] {
        lassign $pins drain gate
        if {$name in $tresd::expander::chain || $drain eq $gate} {
            lappend found $name
        }
    }
    set design [tresd_size [scratch]]
    list $found [lsort [dict keys [dict get $design replica]]]
} -result {{} {replica_feed_n replica_feed_p replica_follow_n replica_pair_n replica_pair_p replica_shift_n replica_shift_p replica_sink_n}}

test size-replica-chain-gates "every gate of GM2 that is no signal node lies on a node of the expander's chain" -body {
    set gates {}
    foreach {name role pins} [tresd::transresistor::devices] {
        set gate [lindex $pins 1]
        if {$gate ni {vx vxs gp}} {
            lappend gates $gate
        }
    }
    set outside [lmap gate [lsort -unique $gates] {expr {$gate in $tresd::expander::chain_nodes ? [continue] : $gate}}]
    list [lsort -unique $gates] $outside [lsort $tresd::expander::chain_nodes]
} -result {{bn bp n5 nd pf} {} {bn bp n5 nd p6 pf}}

test size-shared-headroom "the chain's current sources and the decoupling gates are checked at the lowest supply" -body {
    set design [tresd_size [scratch]]
    set table  [tresd::kit::load kit/fit.tsv]
    set parts [dict create sizes [dict get $design sizes] replica [dict get $design replica] gm1 [dict get $design gm1_sizes] \
                   bias [dict get $design bias] standby 1e-6 replica_standby 1e-6 tune 1e-5 well source]
    set names [lmap entry [tresd::headroom $table $parts slow_cold 3.0] {lindex $entry 0}]
    lmap name {XPS XNS XDN XDP} {expr {$name in $names}}
} -result {1 1 1 1}

test size-replica-apart "GM2's roles are written apart from the expander's, at the same sizes" -body {
    set folder [scratch]
    set design [tresd_size $folder]
    set channel [open [file join $folder out srd_transresistor.dict]]
    set text [read $channel]
    close $channel
    list [regexp -line {^shift_n\s} $text] [regexp -line {^replica_shift_n\s+\{w 3.13  l 20.00  nf 1\}$} $text] \
         [expr {[dict get $design replica replica_shift_p] eq [dict get $design sizes shift_p]}]
} -result {0 1 1}

test size-replica-sink "GM2's second follower sinks from the expander's n5" -body {
    lindex [lmap {name role pins} [tresd::transresistor::devices] {
        expr {$name eq "XNG" ? $pins : [continue]}
    }] 0
} -result {vxg n5 vss vss}

test size-replica-ratio "k is the replica ratio, 1" -body {
    dict get [tresd_size [scratch]] ratio
} -result 1.0

# For a small r, sin(x r) is x r, so x = 1 / sqrt(1 - 2 r): 1.05409 at
# r = 0.05 and 1.00504 at r = 0.005
test size-raise-hand "the delay raises the cutoff by 5.41 % at r = 0.05 and 0.50 % at r = 0.005" -body {
    list [format %.4f [tresd::raise 0.05]] [format %.5f [tresd::raise 0.005]] [tresd::raise 0.0]
} -result {1.0541 1.00504 1.0}

# At r = 0.2, x = 1.2863 gives 1.6546 - 2.5726 sin(0.25726) = 1.0000
test size-raise-large "the delay raises the cutoff by 28.63 % at r = 0.2" -body {
    format %.4f [tresd::raise 0.2]
} -result 1.2863

foreach {name value} {negative -0.1  text garbled  infinite Inf} {
    test size-raise-$name "a delay ratio of $value stops the solution" -body {
        tresd::raise $value
    } -returnCodes error -match glob -result "delay ratio '$value' is not a number*"
}

# Two corners that each set one edge of the window, given in both orders
foreach order {first second} {
    test size-window-$order "the window takes its edges from the fastest and slowest corners, $order order" -body {
        set corners [dict create tt {cutoff 100.0}]
        set pair [list fast {cutoff 130.0} slow {cutoff 75.0}]
        if {$order eq "second"} {
            set pair [list slow {cutoff 75.0} fast {cutoff 130.0}]
        }
        dict for {name figures} $pair {
            dict set corners $name $figures
        }
        lmap edge [tresd::window $corners] {format %.4f $edge}
    } -result {-0.2000 0.0769}
}

cleanupTests
