# ==============================================================================
# runlog.tcl    Figures printed in an ngspice run's log
# ==============================================================================

namespace eval runlog {}

proc runlog::text {log} {
    if {![file isfile $log]} {
        return -code error "$log does not exist"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# Values of the environment variables named, each of which must be set
proc runlog::settings {names} {
    global env
    set values [dict create]
    foreach name $names {
        if {![info exists env($name)]} {
            return -code error "$name is not set"
        }
        dict set values $name $env($name)
    }
    return $values
}

# The one finite value printed as "name = number" in text read from log
proc runlog::value {text log name} {
    set found [regexp -all -inline -line "^$name\[ \t\]*=\[ \t\]*(\\S+)\[ \t\]*\$" $text]
    if {[llength $found] == 0} {
        return -code error "$log: no value of $name"
    }
    if {[llength $found] > 2} {
        return -code error "$log: [expr {[llength $found] / 2}] values of $name"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value != $value || abs($value) >= 1e300} {
        return -code error "$log: $name is '$value', not a finite number"
    }
    return $value
}
