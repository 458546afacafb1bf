# ==============================================================================
# parameters.tcl    Reader of tresd's SPICE parameter file
# ==============================================================================

namespace eval parameters {}

# Value of one .param of the file at path
proc parameters::value {path name} {
    if {![file isfile $path]} {
        return -code error "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]
            || ![string is double -strict $value]} {
        return -code error "$path: no value of $name"
    }
    return $value
}
