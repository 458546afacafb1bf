# ==============================================================================
# prediction.test    tresd's expander figures against a second simulation
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

test prediction-tool "ngspice is installed" -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

proc expander_deck {folder netlist corner temperature} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [file join $folder expander.sp]
    set channel [open $deck w]
    puts $channel [join [list \
        "* expander slope and standby" \
        ".lib $library $corner" \
        ".include $netlist" \
        ".temp $temperature" \
        "vdd  vdd   0 3.3" \
        "vss  vss   0 0" \
        "ib   ibias 0 1u" \
        "vcap vcap  0 2.0" \
        "vout out   0 1.65" \
        "vfb  fb    0 1.65" \
        "xdut vdd vss ibias vcap vin gp out fb srd_expander" \
        ".control" \
        "set num_threads = 1" \
        "dc vcap 1.0 3.0 0.5m" \
        "let iout = -i(vout)" \
        "let slope = deriv(iout)" \
        "meas dc vcap0 when iout = 0" \
        "meas dc slope0 find slope at = vcap0" \
        "alter vcap dc = \$&vcap0" \
        "alter vfb dc = 3.3" \
        "op" \
        "let standby = -i(vfb)" \
        "print standby" \
        ".endc" \
        ".end"] \n]
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    foreach name {slope0 standby} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value($name)]} {
            error "ngspice gave no $name:\n$output"
        }
    }
    return [list $value(slope0) $value(standby)]
}

proc simulated {corner temperature} {
    set folder [scratch]
    set design [tresd_size $folder]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    exec xschem -n -s -q -x --rcfile $rcfile --tcl {set top_subckt 1; set lvs_netlist 1} \
        -o $folder [file join $folder xschem srd_expander.sch] 2>@1
    lassign [expander_deck $folder [file join $folder srd_expander.spice] $corner $temperature] slope standby
    return [list $design $slope $standby]
}

# ------------------------------------------------------------------------------
# Slope f'(0) and standby at tt and at slow_cold's process and temperature
# ------------------------------------------------------------------------------

foreach {corner process temperature} {tt tt 27 slow_cold ss -40} {
    test prediction-slope-$corner "f'(0) within 3 % of ngspice at $corner" -constraints {ngspice xschem} -body {
        lassign [simulated $process $temperature] design slope
        set predicted [dict get $design corners $corner slope]
        set error [expr {$predicted / $slope - 1.0}]
        if {abs($error) > 0.03} {
            format "tresd %.4g S, ngspice %.4g S, error %.1f %%" $predicted $slope [expr {100 * $error}]
        } else {
            concat within
        }
    } -result within

    test prediction-standby-$corner "standby within 5 % of ngspice at $corner" -constraints {ngspice xschem} -body {
        lassign [simulated $process $temperature] design slope standby
        set error [expr {[dict get $design inputs standby] / $standby - 1.0}]
        if {abs($error) > 0.05} {
            format "tresd %.4g A, ngspice %.4g A, error %.1f %%" [dict get $design inputs standby] $standby [expr {100 * $error}]
        } else {
            concat within
        }
    } -result within
}

cleanupTests
