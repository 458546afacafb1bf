# ==============================================================================
# tail.test    GM1's tail ratio against ngspice
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set table   [tresd::kit::load kit/fit.tsv]
set model   {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5}

# SPICE lines of GM1's devices at their sizes, as tresd writes them
proc devices {sizes} {
    set lines {}
    foreach {name role pins} $tresd::transconductor::devices {
        set size [dict get $sizes $role]
        lappend lines [format "%s %s %s L=%g W=%g nf=%d" $name [join $pins] \
                           [dict get $::model [dict get $size device]] [dict get $size l] [dict get $size w] [dict get $size nf]]
    }
    return $lines
}

proc run {name lines figures} {
    set folder [scratch]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    set values {}
    foreach figure $figures {
        if {![regexp -line "^$figure\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            error "ngspice gave no $figure:\n$output"
        }
        lappend values $value
    }
    return $values
}

# GM1 at m = 2 for twice the default's gm1 at 1 uA, its pair at 8 um
set sizes [tresd::transconductor::size $table 28.4e-6 1e-6 {1e-7 1e-5} 2.0 8.0]

# ------------------------------------------------------------------------------
# Supply and tail copy
# ------------------------------------------------------------------------------

# Both inputs at 0.9 V and the output held at 2.1 V, so that each branch
# on vdd carries its share and the output source takes no signal.
test tail-supply "GM1's supply at m = 2 within 3 % of an operating point at tt (review R31)" -constraints ngspice -body {
    lassign [run supply [list \
        "* GM1 supply at m = 2" ".lib $library tt" \
        ".subckt gm1 vdd vss itune inp inn out" {*}[devices $sizes] ".ends" \
        "vdd vdd 0 3.3" "vss vss 0 0" "it itune 0 1u" \
        "vp inp 0 0.9" "vn inn 0 0.9" "vo out 0 2.1" \
        "x1 vdd vss itune inp inn out gm1" \
        ".control" "set num_threads = 1" "op" "let supply = -i(vdd)" "print supply" ".endc" ".end"] {supply}] measured
    set predicted [tresd::transconductor::supply_current $sizes 1e-6]
    set error [expr {$predicted / $measured - 1.0}]
    puts [format "    supply: tresd %.4g A, ngspice %.4g A, error %+.2f %%" $predicted $measured [expr {100 * $error}]]
    if {abs($error) > 0.03} {
        format "tresd %.4g A, ngspice %.4g A, error %.1f %%" $predicted $measured [expr {100 * $error}]
    } else {
        concat within
    }
} -result within

test tail-supply-estimate "the estimate at m = 2 is I_B + 4 m I_B" -body {
    format %.3f [expr {1e6 * [tresd::transconductor::supply_current $sizes 1e-6]}]
} -result 9.000

# The copy's drain at 1.3 V under vdd, about where the common source sits
# at 1 uA and tt
test tail-copy "the tail copy carries m I_B within 3 % in a mirror with the itune diode" -constraints ngspice -body {
    set diode [dict get $sizes tail_p]
    set copy  [dict get $sizes tail_copy_p]
    lassign [run copy [list \
        "* tail copy at m = 2" ".lib $library tt" \
        [format "xtb itune itune vdd vdd %s L=%g W=%g nf=%d" [dict get $model pfet] [dict get $diode l] [dict get $diode w] [dict get $diode nf]] \
        [format "xt1 cs itune vdd vdd %s L=%g W=%g nf=%d" [dict get $model pfet] [dict get $copy l] [dict get $copy w] [dict get $copy nf]] \
        "vdd vdd 0 3.3" "it itune 0 1u" "vcs cs 0 2.0" \
        ".control" "set num_threads = 1" "op" "let copy = i(vcs)" "print copy" ".endc" ".end"] {copy}] measured
    set expected [expr {[tresd::transconductor::ratio $sizes] * 1e-6}]
    set error [expr {$measured / $expected - 1.0}]
    puts [format "    copy: %.4g A against m I_B of %.4g A, error %+.2f %%" $measured $expected [expr {100 * $error}]]
    list [dict get $copy w] [expr {abs($error) < 0.03 ? "within" : [format "copy %.4g A against %.4g A" $measured $expected]}]
} -result {80.0 within}

cleanupTests
