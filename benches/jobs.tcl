# ==============================================================================
# jobs.tcl    Child processes of a bench, a few at a time
# ==============================================================================

namespace eval jobs {
    variable running 0
    variable broken  {}
    variable output
}

# Run a child for each item, at most count at once. start takes an item
# and returns the child's command line and the folder it runs in. failed
# takes the item, the child's output and the error of its exit, and
# returns the message of a child that failed. Once one has failed, launch
# no more and wait for those running.
proc jobs::execute {items count start failed} {
    variable running 0
    variable broken  {}
    set queue $items
    while {[llength $queue] || $running} {
        while {$running < $count && [llength $queue] && ![llength $broken]} {
            set queue [lassign $queue item]
            launch $item $start $failed
        }
        if {[llength $broken] && !$running} break
        vwait [namespace current]::running
    }
    if {[llength $broken]} {
        return -code error [lindex $broken 0]
    }
}

proc jobs::launch {item start failed} {
    variable running
    variable broken
    variable output
    lassign [{*}$start $item] command folder
    set here [pwd]
    if {$folder ne ""} {
        cd $folder
    }
    set code [catch {open |[list {*}$command 2>@1] r} channel]
    cd $here
    if {$code} {
        lappend broken "[file tail [lindex $command 0]] did not start in [expr {$folder eq "" ? $here : $folder}]: $channel"
        return
    }
    incr running
    set output($channel) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::finish $channel $item $failed]
}

proc jobs::finish {channel item failed} {
    variable running
    variable broken
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend broken [{*}$failed $item $output($channel) $message]
    }
    unset output($channel)
    incr running -1
}
