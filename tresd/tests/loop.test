# ==============================================================================
# loop.test    tresd's cutoff against the ideal loop deck
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join $root benches loop_study.tcl]

test loop-tool "ngspice is installed" -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

# Cutoff of the loop deck on a parameter file, with the law given
proc loop_cutoff {param law} {
    set folder [scratch]
    loop::write_laws [file join $::root benches expander_law.tsv] [file join $folder laws]
    set predicted [parameters::value $param fc_tt]
    set run [loop::case cutoff ac $law tt 1 0 [expr {$predicted / 10.0}] $loop::cap_x]
    set found [loop::cutoffs [list $run] $param [file join $folder laws] [file join $folder runs] 1 $predicted]
    dict get $found cutoff
}

proc param_copy {param name scale} {
    set channel [open $param]
    set text [read $channel]
    close $channel
    set value [parameters::value $param $name]
    set text [regsub -line "^(\\.param\\s+$name\\s*=\\s*)\\S+" $text "\\1[expr {$scale * $value}]"]
    set path [file join [scratch] srd_lpf1.param]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set folder [scratch]
tresd_size $folder
set param [file join $folder out srd_lpf1.param]

# ------------------------------------------------------------------------------
# Cutoff of the default design at tt
# ------------------------------------------------------------------------------

foreach {law name} {0 "square law" 1 "measured law at tt"} {
    test loop-cutoff-$law "the loop's cutoff with the $name is within 2 % of tresd's fc_tt" -constraints ngspice -body {
        set figures [loop_cutoff $param $law]
        puts [format "    loop %.3f kHz, tresd %.3f kHz, error %+.3f %%" [expr {1e-3 * [dict get $figures fc]}] \
                  [expr {1e-3 * [parameters::value $param fc_tt]}] [dict get $figures error]]
        list [dict get $figures holds] [format %.4f [dict get $figures dc_gain]]
    } -result {1 1.0000}
}

# R1 moved the prediction by a factor of 2.
test loop-cutoff-half "a prediction at half the cutoff fails the check" -constraints ngspice -body {
    dict get [loop_cutoff [param_copy $param fc_tt 0.5] 0] holds
} -result 0

# ------------------------------------------------------------------------------
# The check
# ------------------------------------------------------------------------------

test loop-check-limits "1.9 % holds and 2.1 % does not, in both directions" -body {
    lmap measured {101.9 102.1 98.1 97.9} {lindex [loop::cutoff_check $measured 100.0] 1}
} -result {1 0 1 0}

foreach {name measured predicted} {word 2e5x 2e5 zero 2e5 0 negative -2e5 2e5 empty "" 2e5} {
    test loop-check-$name "a cutoff that is not a positive frequency ($name) fails" -body {
        list [catch {loop::cutoff_check $measured $predicted} message] [string match "*is not a positive frequency*" $message]
    } -result {1 1}
}

# ------------------------------------------------------------------------------
# Standby-ratio sweep on both laws
# ------------------------------------------------------------------------------

# The sweep is printed for the record. At r = 1 both laws meet row thd, and
# far from 1 the measured law does not, which the level-shift fault relies
# on (finding P7).
test loop-ratio-sweep "the standby-ratio sweep runs on both laws and is printed" -constraints ngspice -body {
    set folder [scratch]
    set runs {}
    foreach law {0 1} {
        foreach ratio $loop::ratios {
            lappend runs [loop::case ratio_${law}_$ratio tran $law tt $ratio 0 [expr {[parameters::value $param fc_tt] / 10.0}] $loop::cap_x]
        }
    }
    loop::write_laws [file join $::root benches expander_law.tsv] [file join $folder laws]
    set found [loop::distortion $runs $param [file join $folder laws] [file join $folder runs] 4]
    puts [format "    %-6s %12s %12s" r "square (dB)" "table (dB)"]
    foreach ratio $loop::ratios {
        puts [format "    %-6s %12.1f %12.1f" $ratio [dict get $found ratio_0_$ratio thd_db] [dict get $found ratio_1_$ratio thd_db]]
    }
    list [expr {[dict get $found ratio_0_1 thd_db] < -30}] [expr {[dict get $found ratio_1_1 thd_db] < -30}] \
         [expr {[dict get $found ratio_1_0.1 thd_db] > -30}]
} -result {1 1 1}

cleanupTests
