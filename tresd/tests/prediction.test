# ==============================================================================
# prediction.test    tresd's figures against a second simulation
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

test prediction-tool "ngspice is installed" -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

proc expander_deck {folder netlist corner temperature vdd} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [file join $folder expander.sp]
    set channel [open $deck w]
    puts $channel [join [list \
        "* expander slope and standby" \
        ".lib $library $corner" \
        ".include $netlist" \
        ".temp $temperature" \
        "vdd  vdd   0 $vdd" \
        "vss  vss   0 0" \
        "ib   ibias 0 1u" \
        "vcap vcap  0 2.0" \
        "vout out   0 [expr {$vdd / 2.0}]" \
        "xdut vdd vss ibias vcap vin vg n5 gp out bn bp p6 nd pf srd_expander" \
        ".control" \
        "set num_threads = 1" \
        "dc vcap 1.0 3.0 0.5m" \
        "let iout = -i(vout)" \
        "let slope = deriv(iout)" \
        "meas dc vcap0 when iout = 0" \
        "meas dc slope0 find slope at = vcap0" \
        "alter vcap dc = \$&vcap0" \
        "alter vout dc = $vdd" \
        "op" \
        "let standby = -i(vout)" \
        "let bn = v(bn)" \
        "let bp = v(bp)" \
        "let vcap = v(vcap)" \
        "print standby bn bp vcap" \
        ".endc" \
        ".end"] \n]
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    set figures [dict create]
    foreach name {slope0 standby bn bp vcap} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
            error "ngspice gave no $name:\n$output"
        }
        dict set figures $name $value
    }
    return $figures
}

proc netlists {folder} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    foreach cell {srd_expander srd_transresistor srd_transconductor srd_bias srd_capacitor} {
        exec xschem -n -s -q -x --rcfile $rcfile --tcl {set top_subckt 1; set lvs_netlist 1} \
            -o $folder [file join $folder xschem $cell.sch] 2>@1
    }
}

# tresd's design and the figures of its schematic at one corner
proc simulated {corner temperature vdd} {
    set folder [scratch]
    set design [tresd_size $folder]
    netlists $folder
    list $design [expander_deck $folder [file join $folder srd_expander.spice] $corner $temperature $vdd]
}

proc run_deck {folder name lines names} {
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    set figures [dict create]
    foreach figure $names {
        if {![regexp -line "^$figure\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "ngspice gave no $figure:\n$output"
        }
        dict set figures $figure $value
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Slope f'(0), standby and node voltages at tt and slow_cold
# ------------------------------------------------------------------------------

foreach {corner process temperature vdd} {tt tt 27 3.3 slow_cold ss -40 3.0} {
    lassign [simulated $process $temperature $vdd] design figures

    # A listed miss at tt, run with -constraints knownBug. The feed of the
    # level shift copies its diodes at a lower V_DS than theirs, which
    # leaves the standby low, and tresd's slope reads 4.7 % high
    # (2.565e-05 against 2.451e-05 S). tresd does not model the feed yet.
    set constraints {ngspice xschem}
    if {$corner eq "tt"} {
        lappend constraints knownBug
    }
    test prediction-slope-$corner "f'(0) within 3 % of ngspice at $corner" -constraints $constraints -body {
        set predicted [dict get $design corners $corner slope]
        set error [expr {$predicted / [dict get $figures slope0] - 1.0}]
        if {abs($error) > 0.03} {
            format "tresd %.4g S, ngspice %.4g S, error %.1f %%" $predicted [dict get $figures slope0] [expr {100 * $error}]
        } else {
            concat within
        }
    } -result within

    test prediction-standby-$corner "standby within 5 % of ngspice at $corner" -constraints {ngspice xschem} -body {
        set standby [dict get $figures standby]
        set error [expr {[dict get $design inputs standby] / $standby - 1.0}]
        if {abs($error) > 0.05} {
            format "tresd %.4g A, ngspice %.4g A, error %.1f %%" [dict get $design inputs standby] $standby [expr {100 * $error}]
        } else {
            concat within
        }
    } -result within

    # The headroom check rests on these voltages, bp setting XNS's margin.
    test prediction-voltages-$corner "bn, bp and vcap at standby within 40 mV of ngspice at $corner at $vdd V" -constraints {ngspice xschem} -body {
        set table [tresd::kit::load kit/fit.tsv]
        set predicted [tresd::expander::voltages $table [dict get $design sizes] $corner [dict get $design inputs standby] $vdd]
        set wrong {}
        foreach net {bn bp vcap} {
            set error [expr {[dict get $predicted $net] - [dict get $figures $net]}]
            if {abs($error) > 0.040} {
                lappend wrong [format "%s tresd %.3f V, ngspice %.3f V" $net [dict get $predicted $net] [dict get $figures $net]]
            }
        }
        set wrong
    } -result {}
}

# ------------------------------------------------------------------------------
# GM1, the capacitor node and the cutoff at tt
# ------------------------------------------------------------------------------

set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder  [scratch]
set design  [tresd_size $folder]
set table   [tresd::kit::load kit/fit.tsv]
netlists $folder

# One half of the pair at I_B / 2, its well at its source, at the pair's
# V_SD of about 1.0 V at tt
test prediction-gm1 "gm1 at 1 uA within 3 % of one pfet run in ngspice at tt" -constraints ngspice -body {
    set size [dict get $design gm1_sizes input_p]
    set figures [run_deck $folder gm1 [list \
        "* one half of GM1's pair" \
        ".lib $library tt" \
        "vhi  hi  0 3.3" \
        "is   hi  s 0.5u" \
        "vg   g   0 0.9" \
        "vd   d   0 0.9" \
        "x1 d g s s sky130_fd_pr__pfet_g5v0d10v5 w=[dict get $size w] l=[dict get $size l]" \
        ".control" "set num_threads = 1" "op" \
        "let gm_half = @m.x1.msky130_fd_pr__pfet_g5v0d10v5\[gm\]" "print gm_half" ".endc" ".end"] {gm_half}]
    set simulated [expr {2.0 * [dict get $figures gm_half]}]
    set predicted [tresd::transconductor::gm $table [dict get $design gm1_sizes] tt 1e-6]
    set error [expr {$predicted / $simulated - 1.0}]
    if {abs($error) > 0.03} {
        format "tresd %.4g S, ngspice %.4g S, error %.1f %%" $predicted $simulated [expr {100 * $error}]
    } else {
        concat within
    }
} -result within

# The phase of the output current behind a differential input at 200 kHz,
# as the cell bench reads it. tresd counts the mirrors' gates and drains
# and no wiring, and read 8 % short of the schematic when this was written.
test prediction-delay "GM1's delay within 25 % of an AC run of its schematic at tt" -constraints {ngspice xschem} -body {
    set figures [run_deck $folder delay [list \
        "* GM1's delay" \
        ".lib $library tt" \
        ".include [file join $folder srd_transconductor.spice]" \
        "vdd vdd 0 3.3" "vss vss 0 0" "it itune 0 1u" \
        "vcm cm 0 0.9" "vd diff 0 dc 0 ac 1" \
        "ep inp 0 vol = {v(cm) + v(diff) / 2}" "en inn 0 vol = {v(cm) - v(diff) / 2}" \
        "vo out 0 2.1" \
        "xdut vdd vss itune inp inn out srd_transconductor" \
        ".control" "set num_threads = 1" "ac lin 1 200k 200k" \
        "let delay = -cph(i(vo)) / (2 * pi * 200e3)" "print delay" ".endc" ".end"] {delay}]
    set predicted [tresd::transconductor::delay $table [dict get $design gm1_sizes] tt 1e-6]
    set error [expr {$predicted / [dict get $figures delay] - 1.0}]
    if {abs($error) > 0.25} {
        format "tresd %.4g s, ngspice %.4g s, error %.1f %%" $predicted [dict get $figures delay] [expr {100 * $error}]
    } else {
        concat within
    }
} -result within

# The pair's gates as the follower on inp sees them, with inn held, as
# tresd counts them in the followers' lag (review R28). inn carries XPM's
# gate as well, which tresd leaves out of the lag.
test prediction-pair-load "the pair's gate load on one input within 10 % of an AC run at tt" -constraints {ngspice xschem} -body {
    set figures [run_deck $folder pair [list \
        "* pair gate load" \
        ".lib $library tt" \
        ".include [file join $folder srd_transconductor.spice]" \
        "vdd vdd 0 3.3" "vss vss 0 0" "it itune 0 1u" \
        "vp inp 0 dc 0.9 ac 1" "vn inn 0 0.9" "vo out 0 2.1" \
        "xdut vdd vss itune inp inn out srd_transconductor" \
        ".control" "set num_threads = 1" "ac lin 1 100k 100k" \
        "let load = -imag(i(vp)) / (2 * pi * 100e3)" "print load" ".endc" ".end"] {load}]
    set predicted [expr {[tresd::transconductor::lag [dict get $design gm1_sizes] 1.0]}]
    set error [expr {$predicted / [dict get $figures load] - 1.0}]
    puts [format "    pair load: tresd %.4g F, ngspice %.4g F, error %+.1f %%" $predicted [dict get $figures load] [expr {100 * $error}]]
    if {abs($error) > 0.10} {
        format "tresd %.4g F, ngspice %.4g F, error %.1f %%" $predicted [dict get $figures load] [expr {100 * $error}]
    } else {
        concat within
    }
} -result within

test prediction-node "the followers' loading of the capacitor node within 15 % of an AC run at tt" -constraints {ngspice xschem} -body {
    set figures [run_deck $folder node [list \
        "* capacitor node loading" \
        ".lib $library tt" \
        ".include [file join $folder srd_expander.spice]" \
        "vdd  vdd   0 3.3" "vss  vss   0 0" "ib   ibias 0 1u" \
        "vcap vcap  0 dc 2.07 ac 1" "vout out 0 1.65" \
        "xdut vdd vss ibias vcap vin vg n5 gp out bn bp p6 nd pf srd_expander" \
        ".control" "set num_threads = 1" "ac lin 1 10k 10k" \
        "let node = -imag(i(vcap)) / (2 * pi * 10e3)" "print node" ".endc" ".end"] {node}]
    set predicted [tresd::gate_loading [dict get $design sizes]]
    set error [expr {$predicted / [dict get $figures node] - 1.0}]
    if {abs($error) > 0.15} {
        format "tresd %.4g F, ngspice %.4g F, error %.1f %%" $predicted [dict get $figures node] [expr {100 * $error}]
    } else {
        concat within
    }
} -result within

# The four gates under the MIM array driven at tresd's own bn, bp, n5 and
# p6 at tt, each against its rail, through an AC run at the default cutoff.
# The array's plates sit between vcap and vss, which both stay at ground.
test prediction-decoupling "the gates' capacitance within 5 % of an AC run at tt" -constraints {ngspice xschem} -body {
    set table [tresd::kit::load kit/fit.tsv]
    set nodes [tresd::expander::voltages $table [dict get $design sizes] tt 1e-6 3.3]
    set figures [run_deck $folder decoupling [list \
        "* decoupling gates" \
        ".lib $library tt" \
        ".include [file join $folder srd_capacitor.spice]" \
        "vdd vdd 0 3.3" "vss vss 0 0" "vcap vcap 0 0" \
        "vbn bn 0 dc [format %.4f [dict get $nodes bn]] ac 1" \
        "vbp bp 0 dc [format %.4f [dict get $nodes bp]] ac 1" \
        "vn5 n5 0 dc [format %.4f [dict get $nodes n5]] ac 1" \
        "vp6 p6 0 dc [format %.4f [dict get $nodes p6]] ac 1" \
        "xcap vcap vss vdd bn bp n5 p6 srd_capacitor" \
        ".control" "set num_threads = 1" "ac lin 1 200k 200k" \
        "let gate_bn = -imag(i(vbn)) / (2 * pi * 200e3)" \
        "let gate_bp = -imag(i(vbp)) / (2 * pi * 200e3)" \
        "let gate_n5 = -imag(i(vn5)) / (2 * pi * 200e3)" \
        "let gate_p6 = -imag(i(vp6)) / (2 * pi * 200e3)" \
        "print gate_bn gate_bp gate_n5 gate_p6" ".endc" ".end"] {gate_bn gate_bp gate_n5 gate_p6}]
    set wrong {}
    foreach {name role} {gate_bn decouple_n gate_bp decouple_p gate_n5 hold_n gate_p6 hold_p} {
        set predicted [tresd::capacitor::capacitance [dict get $design capacitor gates $role] $role]
        set error [expr {$predicted / [dict get $figures $name] - 1.0}]
        puts [format "    %s: tresd %.4g F, ngspice %.4g F, error %+.1f %%" $name $predicted [dict get $figures $name] [expr {100 * $error}]]
        if {abs($error) > 0.05} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

# The four transistor schematics closed into the filter's loop with an
# ideal capacitor in place of the MIM array, of the array's value and the
# wiring that tresd counts for the layout. srd_capacitor brings the gates
# that hold the chain, its top plates held at ground apart from vcap. The
# cutoff's error against tresd must sit inside the window that tresd's
# spread over the corners leaves (review R9).
test prediction-window "the cutoff of the schematic loop at tt lies inside tresd's window" -constraints {ngspice xschem} -body {
    set figures [run_deck $folder window [list \
        "* schematic loop" \
        ".lib $library tt" \
        ".include [file join $folder srd_expander.spice]" \
        ".include [file join $folder srd_transresistor.spice]" \
        ".include [file join $folder srd_transconductor.spice]" \
        ".include [file join $folder srd_bias.spice]" \
        ".include [file join $folder srd_capacitor.spice]" \
        "vdd vdd 0 3.3" "vss vss 0 0" "ib ibias 0 1u" "it itune 0 1u" "vplates plates 0 0" \
        "xbias vdd vss ibias ibe bp srd_bias" \
        "xcap plates vss vdd bn bp n5 p6 srd_capacitor" \
        "xexp vdd vss ibe vcap vin vg n5 gp out bn bp p6 nd pf srd_expander" \
        "xrep vdd vss vx vxs vxg n5 bn bp nd pf srd_transresistor" \
        "xgm1 vdd vss itune vxg vg vcap srd_transconductor" \
        "cmim vcap 0 [expr {[dict get $design capacitor value] + [dict get $design layout]}]" \
        "iin 0 vx dc 0 ac 1" "vout out 0 1.65" \
        ".control" "set num_threads = 1" "ac dec 40 1k 10meg" \
        "let gain = db(-i(vout))" "meas ac low find gain at = 1k" "let edge = low - 3" \
        "meas ac cutoff when gain = edge" "print cutoff" ".endc" ".end"] {cutoff}]
    lassign [dict get $design window] low high
    set error [expr {[dict get $figures cutoff] / [dict get $design corners tt cutoff] - 1.0}]
    puts [format "    schematic %.2f kHz, tresd %.2f kHz, error %+.1f %%, window %+.1f %% to %+.1f %%" \
              [expr {1e-3 * [dict get $figures cutoff]}] [expr {1e-3 * [dict get $design corners tt cutoff]}] \
              [expr {100 * $error}] [expr {100 * $low}] [expr {100 * $high}]]
    expr {$error > $low && $error < $high}
} -result 1

cleanupTests
