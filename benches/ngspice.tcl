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

# Write the deck text as name.sp in folder, with init as the lines of the
# folder's .spiceinit where given, run ngspice there and return the text
# of name.log. A run that ends in error or logs a fault is an error that
# names the log.
proc ngspice::run {folder name text {init {}}} {
    file mkdir $folder
    set log [file join $folder $name.log]
    file delete $log
    set channel [open [file join $folder $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    if {[llength $init]} {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel [join $init \n]
        close $channel
    }

    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b -o $name.log $name.sp 2>@1} message]
    cd $here
    set output ""
    if {[file isfile $log]} {
        set channel [open $log]
        set output [read $channel]
        close $channel
    }
    set found [fault $output]
    if {$code} {
        set reason [expr {$found ne "" ? $found : [lindex [split [string trim $message] \n] end]}]
        return -code error "ngspice failed ($reason), see $log"
    }
    if {$found ne ""} {
        return -code error "ngspice: $found, see $log"
    }
    return $output
}
