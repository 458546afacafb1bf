# ==============================================================================
# prediction.test    tresd's expander figures against a second simulation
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
        "vfb  fb    0 [expr {$vdd / 2.0}]" \
        "xdut vdd vss ibias vcap vin gp out fb srd_expander" \
        ".control" \
        "set num_threads = 1" \
        "dc vcap 1.0 3.0 0.5m" \
        "let iout = -i(vout)" \
        "let slope = deriv(iout)" \
        "meas dc vcap0 when iout = 0" \
        "meas dc slope0 find slope at = vcap0" \
        "alter vcap dc = \$&vcap0" \
        "alter vfb dc = $vdd" \
        "op" \
        "let standby = -i(vfb)" \
        "let bn = v(xdut.bn)" \
        "let bp = v(xdut.bp)" \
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

# tresd's design and the figures of its schematic at one corner
proc simulated {corner temperature vdd} {
    set folder [scratch]
    set design [tresd_size $folder]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    exec xschem -n -s -q -x --rcfile $rcfile --tcl {set top_subckt 1; set lvs_netlist 1} \
        -o $folder [file join $folder xschem srd_expander.sch] 2>@1
    list $design [expander_deck $folder [file join $folder srd_expander.spice] $corner $temperature $vdd]
}

# ------------------------------------------------------------------------------
# Slope f'(0), standby and node voltages at tt and slow_cold
# ------------------------------------------------------------------------------

foreach {corner process temperature vdd} {tt tt 27 3.3 slow_cold ss -40 3.0} {
    lassign [simulated $process $temperature $vdd] design figures

    test prediction-slope-$corner "f'(0) within 3 % of ngspice at $corner" -constraints {ngspice xschem} -body {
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

cleanupTests
