# ==============================================================================
# jobs.test    Child processes run a few at a time
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches jobs.tcl]

proc folder {name} {
    set name jobs-$name-[incr ::jobs_run]
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

# A child that writes its name into the folder, waits, and exits with code
proc child {folder name code} {
    set script [format {set channel [open %s w]; close $channel; after 200; exit %d} [list [file join $folder $name]] $code]
    list [info nameofexecutable] << $script
}

proc start {folder item} {
    lassign $item name code
    list [child $folder $name $code] ""
}

proc failed {item output message} {
    return "[lindex $item 0] failed"
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

test jobs-all "every child runs when none fails" -body {
    set folder [folder all]
    jobs::execute {{a 0} {b 0} {c 0}} 2 [list start $folder] failed
    lsort [glob -directory $folder -tails *]
} -result {a b c}

test jobs-failed "a failing child stops the run with the message of failed" -body {
    set folder [folder failed]
    list [catch {jobs::execute {{a 0} {b 3} {c 0}} 1 [list start $folder] failed} message] $message \
        [lsort [glob -nocomplain -directory $folder -tails *]]
} -result {1 {b failed} {a b}}

# Each child marks itself running, counts the marks, waits and unmarks
# itself, so that the most marks seen is the most children at once.
test jobs-count "no more than two children run at once, and two do" -body {
    set folder [folder count]
    set script {
        set mark [file join [lindex $argv 0] running-[lindex $argv 1]]
        close [open $mark w]
        set seen [llength [glob -directory [lindex $argv 0] running-*]]
        set channel [open [file join [lindex $argv 0] seen-[lindex $argv 1]] w]
        puts $channel $seen
        close $channel
        after 300
        file delete $mark
    }
    set path [file join $folder child.tcl]
    set channel [open $path w]
    puts $channel $script
    close $channel
    jobs::execute {a b c d} 2 [list apply {{path folder item} {list [list [info nameofexecutable] $path $folder $item] ""}} $path $folder] failed
    set most 0
    foreach file [glob -directory $folder seen-*] {
        set channel [open $file]
        set most [expr {max($most, [string trim [read $channel]])}]
        close $channel
    }
    set most
} -result 2

test jobs-no-start "a command that does not start fails" -body {
    catch {jobs::execute {{a 0}} 1 {apply {{item} {list {/nonexistent/nokit-tool -b} ""}}} failed} message
    string match "nokit-tool did not start in *" $message
} -result 1

test jobs-folder "a child runs in the folder that start names" -body {
    set folder [folder where]
    set script {set channel [open here w]; close $channel}
    jobs::execute {one} 1 [list apply {{folder script item} {list [list [info nameofexecutable] << $script] $folder}} $folder $script] failed
    file exists [file join $folder here]
} -result 1

cleanupTests
