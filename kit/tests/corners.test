# ==============================================================================
# corners.test    Reader of the [[corner]] tables of a limits file
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root kit corners.tcl]

set good {kind = "analog"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name = "x"

[[corner]]
name    = "slow_cold"   # comment
process = "ss"
vdd     = 3.0
temp    = -40
res     = "high"
}

proc reading {text} {
    set path [makeFile $text corners.toml]
    set code [catch {corners::read $path} result]
    removeFile corners.toml
    list $code $result
}

test corners-order "corners in the file's order, other tables skipped" -body {
    lassign [reading $good] code corners
    list $code [lmap corner $corners {dict get $corner name}] [dict get [lindex $corners 1] vdd] [dict get [lindex $corners 1] temp]
} -result {0 {tt slow_cold} 3.0 -40}

test corners-no-vdd "a corner without vdd reads with an empty vdd" -body {
    lassign [reading [string map {"vdd     = 3.3\n" ""} $good]] code corners
    list $code [dict get [lindex $corners 0] vdd]
} -result {0 {}}

proc selecting {text names} {
    set path [makeFile $text corners.toml]
    set code [catch {corners::select $path $names} result]
    removeFile corners.toml
    list $code $result
}

test corners-select-order "selected corners come in the order named" -body {
    lassign [selecting $good {slow_cold tt}] code corners
    list $code [lmap corner $corners {dict get $corner name}]
} -result {0 {slow_cold tt}}

test corners-select-unknown "a corner the file lacks fails" -body {
    selecting $good {tt fast_cold}
} -match glob -result {1 {the limits file * has no corner fast_cold}}

test corners-select-no-vdd "a selected corner without vdd fails" -body {
    selecting [string map {"vdd     = 3.3\n" ""} $good] {slow_cold tt}
} -match glob -result {1 {corner tt has no vdd in *}}

test corners-select-none "no corner named fails" -body {
    selecting $good {}
} -result {1 {no corner is named}}

test corners-missing-file "a missing file fails" -body {
    corners::read [file join [temporaryDirectory] none.toml]
} -returnCodes error -match glob -result "*none.toml does not exist"

foreach {name text pattern} [list \
    garbled-line   [string map {"temp    = 27" "temp 27"} $good]             "*garbled line*" \
    garbled-value  [string map {"\"tt\"\nvdd" "\"tt\nvdd"} $good]            "*garbled value for process*" \
    twice-key      [string map {"temp    = 27" "temp    = 27\ntemp    = 28"} $good] "*temp given twice*" \
    twice-corner   [string map {"\"slow_cold\"" "\"tt\""} $good]              "*corner tt is given twice*" \
    no-temp        [string map {"temp    = -40\n" ""} $good]                  "*has no temp*" \
    bad-process    [string map {"\"ss\"" "\"nokit\""} $good]                  "*process 'nokit' is not tt ss ff sf fs*" \
    bad-vdd        [string map {"vdd     = 3.0" "vdd     = -3.0"} $good]      "*vdd '-3.0' is not a positive number*" \
    bad-temp       [string map {"temp    = -40" "temp    = cold"} $good]      "*temp 'cold' is not a temperature*" \
    no-corner      "kind = \"analog\"\n"                                     "*has no \\\[\\\[corner\\\]\\\] table*" \
] {
    test corners-$name "a limits file with $name fails" -body {
        lassign [reading $text] code message
        list $code [string match $pattern $message]
    } -result {1 1}
}

cleanupTests
