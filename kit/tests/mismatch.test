# ==============================================================================
# mismatch.test    Mismatch fit of the roles and its table reader
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
file mkdir [file join $root build kit tests]
configure -tmpdir [file join $root build kit tests] {*}$argv
source [file join $root tresd mismatch.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint pdk [expr {[info exists env(PDK_ROOT)]
    && [file isdirectory [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]]}]

set fixture [file join $root tests cases kit_mismatch.tsv]
set f [open $fixture]
set good [read $f]
close $f
set small [tresd::mismatch::load $fixture]

# Matching constants of the kit's global model parameters, V um
set constant {nfet 8.2e-3 pfet 12e-3}

proc near {a b {tol 1e-9}} {expr {abs($a - $b) <= $tol * max(abs($a), abs($b))}}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {return "no error"}
    if {![string match $pattern $message]} {return "wrong message: $message"}
    return failed
}

# The fixture with one text replaced, read back
proc reading {from to} {
    global good
    set path [makeFile [string map [list $from $to] $good] kit_mismatch_case.tsv]
    set code [catch {tresd::mismatch::load $path} message]
    removeFile kit_mismatch_case.tsv
    list $code $message
}

# The fixture's lines in the order given, header lines first
proc reordered {order} {
    global good
    set lines [split [string trimright $good \n] \n]
    set text [join [lrange $lines 0 2] \n]\n
    foreach row $order {append text [lindex $lines $row+3] \n}
    set path [makeFile $text kit_mismatch_order.tsv]
    set table [tresd::mismatch::load $path]
    removeFile kit_mismatch_order.tsv
    return $table
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

test mismatch-load-1 {missing file} -body {
    set path [file join [temporaryDirectory] mismatch_none.tsv]
    fails {tresd::mismatch::load $path} "*$path*no such file*"
} -result failed

test mismatch-load-2 {roles in table order with their values} -body {
    list [tresd::mismatch::roles $small] [dict get $small roles stack_p]
} -result {{pair_n stack_p load_n} {device pfet l 16 w 6.16 id 1.0000e-06 samples 1000 seed 976682 sigma 1.3000e-03 area 1.2906e-02}}

foreach {name from to pattern} {
    garbled-number  1.3000e-03          1.3O00e-03          "*:5: sigma_vgs '1.3O00e-03' is not a positive number*"
    zero-sigma      "\t1.0500e-03\t"     "\t0\t"             "*:6: sigma_vgs '0' is not a positive number*"
    negative-area   8.0000e-03          -8.0000e-03         "*:4: area_constant '-8.0000e-03' is not a positive number*"
    nan-width       "\t6.16\t"           "\tnan\t"           "*:5: w 'nan' is not a positive number*"
    infinite-id     "\t1.0000e-06\t1000\t842945" "\tInf\t1000\t842945" "*:6: id 'Inf' is not a positive number*"
    short-line      "\t1.2906e-02"       ""                  "*:5: 11 fields, expected 12*"
    spaces          "load_n\tnfet\t8"    "load_n nfet 8"     "*:6: 10 fields, expected 12*"
    missing-column  "\tsigma_vgs\t"      "\tsigma\t"         "*no column sigma_vgs in the header*"
    no-header-line  "role\tdevice"       "# role\tdevice"    "*no column role in the header*"
    no-first-line   "# kit/fit.tcl format" "# fixture"       "*line 1 is not the kit/fit.tcl header*"
    role-twice      "load_n\tnfet"       "pair_n\tnfet"      "*:6: role 'pair_n' is given twice*"
    bad-device      "stack_p\tpfet"      "stack_p\tnokit"    "*:5: device 'nokit' is not nfet or pfet*"
    one-sample      "\t1000\t784237"     "\t1\t784237"       "*:4: samples '1' is not an integer of 2 or more*"
    zero-seed       "\t784237\t"         "\t0\t"             "*:4: seed '0' is not a positive integer*"
    area-off        8.4000e-03          8.4100e-03          "*:6: area_constant 8.4100e-03 is not sigma_vgs sqrt(w l) = 8.4000e-03*"
} {
    test mismatch-load-$name "a table with $name fails" -body {
        lassign [reading $from $to] code message
        list $code [string match $pattern $message] $message
    } -match glob -result {1 1 *}
}

test mismatch-load-two-samples {two samples and an area constant 0.09 % off both read} -body {
    lassign [reading "\t1000\t784237\t8.7984e-01\t1.6000e-03\t8.0000e-03" \
                     "\t2\t784237\t8.7984e-01\t1.6000e-03\t8.0072e-03"] code table
    list $code [dict get $table roles pair_n samples]
} -result {0 2}

test mismatch-load-no-rows {a table with its header only fails} -body {
    set path [makeFile [join [lrange [split $good \n] 0 2] \n] kit_mismatch_empty.tsv]
    fails {tresd::mismatch::load $path} "*$path: no rows*"
} -cleanup {removeFile kit_mismatch_empty.tsv} -result failed

test mismatch-load-extra-column {a column the reader does not need is passed over} -body {
    set lines [split [string trimright $good \n] \n]
    set text [join [lrange $lines 0 1] \n]\n
    foreach line [lrange $lines 2 end] {append text "$line\tx\n"}
    set path [makeFile $text kit_mismatch_extra.tsv]
    tresd::mismatch::roles [tresd::mismatch::load $path]
} -cleanup {removeFile kit_mismatch_extra.tsv} -result {pair_n stack_p load_n}

test mismatch-load-extra-field {a row longer than the header fails} -body {
    lassign [reading "\t8.0000e-03\n" "\t8.0000e-03\tx\n"] code message
    list $code [string match "*:4: 13 fields, expected 12*" $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Sigma at a width and length
# ------------------------------------------------------------------------------

test mismatch-sigma-1 {the fitted point gives the fitted sigma} -body {
    near [tresd::mismatch::sigma $small pair_n 6.25 4] 1.6e-3
} -result 1

test mismatch-sigma-2 {four times the area halves sigma, in W or in L} -body {
    list [near [tresd::mismatch::sigma $small pair_n 25 4] 0.8e-3] \
         [near [tresd::mismatch::sigma $small pair_n 12.5 8] 0.8e-3] \
         [near [tresd::mismatch::sigma $small stack_p 6.16 64] 0.65e-3]
} -result {1 1 1}

test mismatch-sigma-3 {sigma times sqrt(W L) is the area constant} -body {
    near [expr {[tresd::mismatch::sigma $small load_n 3 7] * sqrt(21)}] 8.4e-3
} -result 1

test mismatch-sigma-4 {unknown role} -body {
    fails {tresd::mismatch::sigma $small pair_x 4 4} "*unknown role 'pair_x' (table has pair_n stack_p load_n)*"
} -result failed

foreach {name width length pattern} {
    zero-width      0     4    "*width '0' is not a positive number*"
    negative-length 4     -4   "*length '-4' is not a positive number*"
    garbled-width   4u    4    "*width '4u' is not a positive number*"
    nan-length      4     nan  "*length 'nan' is not a positive number*"
} {
    test mismatch-sigma-$name "a size with $name fails" -body {
        fails {tresd::mismatch::sigma $small pair_n $width $length} $pattern
    } -result failed
}

# ------------------------------------------------------------------------------
# Worst role
# ------------------------------------------------------------------------------

test mismatch-worst-1 {greatest area constant in either order} -body {
    list [tresd::mismatch::worst [reordered {0 1 2}]] [tresd::mismatch::worst [reordered {2 1 0}]] \
         [tresd::mismatch::worst [reordered {1 0 2}]]
} -result {stack_p stack_p stack_p}

test mismatch-worst-2 {two nfet roles 5 % apart, in both orders} -body {
    list [tresd::mismatch::worst [reordered {0 2}]] [tresd::mismatch::worst [reordered {2 0}]]
} -result {load_n load_n}

test mismatch-worst-3 {equal area constants give the first in table order} -body {
    set path [makeFile [string map [list "1.0500e-03\t8.4000e-03" "1.0000e-03\t8.0000e-03"] $good] kit_mismatch_tie.tsv]
    set table [tresd::mismatch::load $path]
    dict unset table roles stack_p
    tresd::mismatch::worst $table
} -cleanup {removeFile kit_mismatch_tie.tsv} -result pair_n

# ------------------------------------------------------------------------------
# The committed table
# ------------------------------------------------------------------------------

test mismatch-table-1 {every role of roles.tcl, 100 copies or more} -body {
    set table [tresd::mismatch::load [file join $root kit mismatch.tsv]]
    set f [open [file join $root kit roles.tcl]]
    set defined [lmap line [split [read $f] \n] {
        if {![regexp {^role\s+(\S+)} $line -> name]} continue
        set name
    }]
    close $f
    list [expr {[tresd::mismatch::roles $table] eq $defined}] \
         [expr {[tcl::mathfunc::min {*}[lmap role $defined {dict get $table roles $role samples}]] >= 100}]
} -result {1 1}

test mismatch-table-2 {every role within 15 % of the kit's matching constant} -body {
    set table [tresd::mismatch::load [file join $root kit mismatch.tsv]]
    set off {}
    dict for {role entry} [dict get $table roles] {
        set ratio [expr {[dict get $entry area] / [dict get $constant [dict get $entry device]]}]
        if {abs($ratio - 1) > 0.15} {lappend off $role [format %.3f $ratio]}
    }
    set off
} -result {}

# ------------------------------------------------------------------------------
# Copies of one role read back (no ngspice run)
# ------------------------------------------------------------------------------

# A child interpreter holding kit/fit.tcl and the roles given, so that its
# spread reader can be run on a made-up print of all vectors
proc reader {roles} {
    global root
    set child [interp create]
    $child eval [list source [file join $root kit fit.tcl]]
    $child eval $roles
    return $child
}

# Folder with a clean log and, unless it is none, the print given
proc copies {name print {log "Note: Simulation executed from .control section"}} {
    file delete -force [file join [temporaryDirectory] $name]
    set dir [makeDirectory $name]
    set f [open [file join $dir ngspice.log] w]
    puts $f $log
    close $f
    if {$print ne "none"} {
        set f [open [file join $dir mismatch.out] w]
        puts -nonewline $f $print
        close $f
    }
    return $dir
}

# Three copies of pair_n at 1 uA, |V_DS| 1.5 V, gates 1 mV apart, 1 pA
# flowing out of the body
proc print {args} {
    set values [dict create g1 8.79e-01 d1 1.5 channel1 1e-6 vb1#branch 1e-12 \
                            g2 8.80e-01 d2 1.5 channel2 1e-6 vb2#branch 1e-12 \
                            g3 8.81e-01 d3 1.5 channel3 1e-6 vb3#branch 1e-12]
    set values [dict merge $values $args]
    set text ""
    dict for {key value} $values {
        if {$value ne "none"} {append text "$key = $value\n"}
    }
    return $text
}

set pair_n {fit::role pair_n nfet 4.0 6.25 1.5 0.0; fit::mismatch pair_n 1e-6}
set load_n {fit::role load_n nfet 8.0 8.0 diode 0.0; fit::mismatch load_n 1e-6}
set pair_p {fit::role pair_p pfet 4.0 15.39 1.5 0.0; fit::mismatch pair_p 1e-6}

proc spread {roles role print args} {
    set child [reader $roles]
    set dir [copies spread-[incr ::spread_case] $print {*}$args]
    set code [catch {$child eval [list fit::spread $role 3 17 $dir]} result]
    interp delete $child
    removeDirectory spread-$::spread_case
    list $code $result
}

test mismatch-spread-1 {mean and sample sigma of three gates} -body {
    lassign [spread $pair_n pair_n [print]] code row
    list $code [lrange $row 0 8] [near [lindex $row 9] 0.88 1e-4] [near [lindex $row 10] 1e-3 1e-4] \
         [near [lindex $row 11] 5e-3 1e-4]
} -result {0 {pair_n nfet 4 6.25 1.5 0 1.0000e-06 3 17} 1 1 1}

test mismatch-spread-2 {a diode reads its drain as the gate} -body {
    lassign [spread $load_n load_n [print d1 0.91 d2 0.92 d3 0.93 g1 none g2 none g3 none]] code row
    list $code [lindex $row 4] [near [lindex $row 10] 1e-2 1e-4]
} -result {0 diode 1}

foreach {name roles role text log pattern} [list \
    no-output    $pair_n pair_n none                        "" "*ngspice wrote no measurement*" \
    log-error    $pair_n pair_n [print]                     "Error: unknown subckt: x1 d1 g1 0 b1 nokit" "*ngspice: Error: unknown subckt*" \
    unparsed     $pair_n pair_n "[print]garbage here\n"     "" "*unparsed line 13 of *mismatch.out: garbage here*" \
    not-finite   $pair_n pair_n [print g2 nan]              "" "*copy 2: g2 is not a finite number (nan)*" \
    missing      $pair_n pair_n [print g3 none]             "" "*copy 3: missing vector g3 *" \
    missing-body $pair_n pair_n [print vb1#branch none]     "" "*copy 1: missing vector vb1#branch *" \
    missing-channel $pair_n pair_n [print channel2 none]    "" "*copy 2: missing vector channel2 *" \
    vds-off      $pair_n pair_n [print d2 1.5021]           "" "*copy 2: current not reached (|V_DS| 1.5021 V*" \
    short        $pair_n pair_n [print channel3 0.99899e-6 vb3#branch 0] "" "*copy 3: current not reached (channel 9.9899e-07 A and body 0 A*" \
    over         $pair_n pair_n [print channel1 1.00101e-6 vb1#branch 0] "" "*copy 1: current not reached (channel 1.00101e-06 A*" \
    body-out     $pair_n pair_n [print channel3 0.9899e-6 vb3#branch 1.01e-8] "" "*copy 3: body current 1.01e-08 A is 1.01 % of the drain current, past 1 %*" \
    body-back    $pair_n pair_n [print channel3 1.0101e-6 vb3#branch -1.01e-8] "" "*copy 3: body current -1.01e-08 A is 1.01 % of the drain current, past 1 %*" \
    body-pfet    $pair_p pair_p [print g2 -1.1 d2 -1.5 channel2 0.9899e-6 vb2#branch -1.01e-8] "" "*copy 2: body current 1.01e-08 A is 1.01 % *" \
    body-sign    $pair_p pair_p [print g2 -1.1 d2 -1.5 channel2 0.9899e-6 vb2#branch 1.01e-8] "" "*copy 2: current not reached (channel 9.899e-07 A and body -1.01e-08 A*" \
    vgs-high     $pair_n pair_n [print g1 5.01]             "" "*copy 1: current not reached*|V_GS| 5.01 V*" \
    no-spread    $pair_n pair_n [print g1 0.88 g3 0.88]     "" "*V_GS does not spread over 3 copies*" \
] {
    test mismatch-spread-$name "copies with $name fail" -body {
        set arguments [list $roles $role $text]
        if {$log ne ""} {lappend arguments $log}
        lassign [spread {*}$arguments] code message
        list $code [string match $pattern $message] $message
    } -match glob -result {1 1 *}
}

test mismatch-spread-inside {|V_DS| 1.9 mV off, a current 0.099 % short and a body current of 0.99 % read} -body {
    lassign [spread $pair_n pair_n [print d2 1.5019 channel1 0.99901e-6 vb1#branch 0 g1 4.99 \
                                          channel3 0.9901e-6 vb3#branch 0.99e-8]] code row
    list $code [lindex $row 0]
} -result {0 pair_n}

test mismatch-spread-inside-pfet {a pfet body current of 0.99 % into the body, and 0.99 % out of it, read} -body {
    lassign [spread $pair_p pair_p [print g1 -1.1 d1 -1.5 g2 -1.101 d2 -1.5 g3 -1.102 d3 -1.5 \
        channel1 0.9901e-6 vb1#branch -0.99e-8 channel3 1.0099e-6 vb3#branch 0.99e-8]] code row
    list $code [lindex $row 0]
} -result {0 pair_p}

# ------------------------------------------------------------------------------
# Role files and options that the generator refuses, and runs that fail
# ------------------------------------------------------------------------------

# Run the generator on a roles file with the options given. Returns the
# exit code, whether either table was written, and the message.
proc generate {roles args} {
    global root
    set name mismatch-roles-[incr ::roles_case]
    file delete -force [file join [temporaryDirectory] $name]
    set folder [makeDirectory $name]
    set path [file join $folder roles.tcl]
    set f [open $path w]
    puts $f $roles
    close $f
    set limits [file join $folder limits.toml]
    set f [open $limits w]
    puts $f "\[\[corner\]\]\nname    = \"tt\"\nprocess = \"tt\"\nvdd     = 3.3\ntemp    = 27"
    close $f
    set code [catch {exec tclsh [file join $root kit fit.tcl] -roles $path -limits $limits \
        -out [file join $folder fit.tsv] -mismatch [file join $folder mismatch.tsv] \
        -build [file join $folder build] {*}$args 2>@1} message]
    set written [expr {[file exists [file join $folder fit.tsv]] || [file exists [file join $folder mismatch.tsv]]}]
    set text ""
    if {[file exists [file join $folder mismatch.tsv]]} {
        set f [open [file join $folder mismatch.tsv]]
        set text [read $f]
        close $f
    }
    removeDirectory $name
    list $code $written $message $text
}

set roles_good {role pair_n nfet 4.0 6.25 1.5 0.0
role pair_p pfet 4.0 15.39 1.5 0.0
currents 1e-6 2e-6
mismatch pair_n 1e-6
mismatch pair_p 1e-6}

foreach {name text options pattern} [list \
    no-line   [string map {"mismatch pair_p 1e-6" ""} $roles_good]   {} "*role pair_p is given no mismatch current*" \
    twice     "$roles_good\nmismatch pair_p 2e-6"                    {} "*mismatch current of role pair_p is given twice*" \
    undefined "$roles_good\nmismatch stack_n 1e-6"                   {} "*mismatch current is given for role stack_n, which is not defined*" \
    zero      [string map {"pair_p 1e-6" "pair_p 0"} $roles_good]    {} "*mismatch current '0' of role pair_p is not a positive number*" \
    garbled   [string map {"pair_p 1e-6" "pair_p 1u"} $roles_good]   {} "*mismatch current '1u' of role pair_p is not a positive number*" \
    nokit     [string map {"pair_p pfet" "pair_p nokit"} $roles_good] {} "*role pair_p: device 'nokit' is not nfet or pfet*" \
    one-copy  $roles_good {-samples 1}                                  "*-samples '1' is not an integer of 2 or more*" \
    table     $roles_good {-tables {fit offset}}                        "*-tables: 'offset' is not fit or mismatch*" \
] {
    test mismatch-refuse-$name "a run with $name stops with no table" -body {
        lassign [generate $text {*}$options] code written message
        list $code $written [string match $pattern $message] $message
    } -match glob -result {1 0 1 *}
}

test mismatch-run-bias {a role forced to 1 A fails by name, and neither table is written} -constraints {ngspice pdk} -body {
    lassign [generate [string map {"pair_p 1e-6" "pair_p 1.0"} $roles_good] -samples 20] code written message
    list $code $written [string match "*role pair_p: copy 1: current not reached*" $message] $message
} -match glob -result {1 0 1 *}

# ------------------------------------------------------------------------------
# Hand check against the kit's matching constants
# ------------------------------------------------------------------------------

# 200 copies put the sampling error of sigma near 5 %, a third of the margin.
test mismatch-run-kit {pair_n and pair_p at 1 uA within 15 % of the kit's constant over sqrt(W L)} -constraints {ngspice pdk} -body {
    lassign [generate $roles_good -tables mismatch -samples 200] code written message text
    set found {}
    foreach line [split $text \n] {
        set fields [split $line \t]
        if {[lindex $fields 0] ni {pair_n pair_p}} continue
        lassign $fields role device l w
        set sigma [lindex $fields 10]
        set expected [expr {[dict get $constant $device] / sqrt($w * $l)}]
        set ratio [expr {$sigma / $expected}]
        puts [format "    %s: sigma %.3f mV, kit %.3f mV, ratio %.3f" $role [expr {1e3 * $sigma}] [expr {1e3 * $expected}] $ratio]
        lappend found $role [expr {abs($ratio - 1) <= 0.15 ? "within 15 %" : "ratio [format %.3f $ratio]"}]
    }
    list $code $written $found
} -result {0 1 {pair_n {within 15 %} pair_p {within 15 %}}}

cleanupTests
