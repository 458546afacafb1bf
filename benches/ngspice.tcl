# ==============================================================================
# ngspice.tcl    Lines that void an ngspice run's log
# ==============================================================================

namespace eval ngspice {
    variable faults {Error|error:|[Nn]o convergence|[Ss]ingular matrix|[Tt]imestep too small}
}

# First line of text that voids the run, trimmed, or nothing
proc ngspice::fault {text} {
    variable faults
    foreach line [split $text \n] {
        if {[regexp $faults $line]} {
            return [string trim $line]
        }
    }
    return ""
}
