# ==============================================================================
# fit.test    The kit table reader and the table against ngspice (review R2)
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
file mkdir [file join $root build kit tests]
configure -tmpdir [file join $root build kit tests] {*}$argv
source [file join $root tresd kit.tcl]

set fixture [file join $root tests cases kit_interp.tsv]
set f [open $fixture]
set good [read $f]
close $f
set small [tresd::kit::load $fixture]

proc near {a b {tol 1e-9}} {expr {abs($a - $b) <= $tol * max(abs($a), abs($b))}}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {return "no error"}
    if {![string match $pattern $message]} {return "wrong message: $message"}
    return failed
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

test kit-load-1 {missing file} -body {
    set path [file join [temporaryDirectory] kit_none.tsv]
    fails {tresd::kit::load $path} "*$path*no such file*"
} -result failed

test kit-load-2 {garbled number} -body {
    set path [makeFile [string map {7.8000e-01 7.8O00e-01} $good] kit_garbled.tsv]
    fails {tresd::kit::load $path} "*$path:4: vth '7.8O00e-01'*"
} -cleanup {removeFile kit_garbled.tsv} -result failed

test kit-load-3 {short row} -body {
    set path [makeFile [string map {"\t1.0000e-05\t8.0000e-05\npair_n" "\t1.0000e-05\npair_n"} $good] kit_short.tsv]
    fails {tresd::kit::load $path} "*$path:4: 14 fields, expected 15*"
} -cleanup {removeFile kit_short.tsv} -result failed

test kit-load-4 {wrong column header} -body {
    set path [makeFile [string map {"\tvgs\t" "\tvsg\t"} $good] kit_header.tsv]
    fails {tresd::kit::load $path} "*$path: line 2 is not the column header*"
} -cleanup {removeFile kit_header.tsv} -result failed

test kit-load-5 {missing generator line} -body {
    set path [makeFile [join [lrange [split $good \n] 1 end] \n] kit_nofirst.tsv]
    fails {tresd::kit::load $path} "*$path: line 1 is not the kit/fit.tcl header*"
} -cleanup {removeFile kit_nofirst.tsv} -result failed

test kit-load-6 {roles and corners in table order} -body {
    list [tresd::kit::roles $small] [tresd::kit::corners $small]
} -result {{pair_n stack_p} {tt slow_hot}}

# ------------------------------------------------------------------------------
# Refusals and range
# ------------------------------------------------------------------------------

test kit-point-1 {unknown role} -body {
    fails {tresd::kit::point $small pair_x tt 2e-6 4 4} "*unknown role 'pair_x'*"
} -result failed

test kit-point-2 {unknown corner} -body {
    fails {tresd::kit::point $small pair_n typical 2e-6 4 4} "*unknown corner 'typical'*"
} -result failed

test kit-point-3 {length more than 1 % off the fitted l} -body {
    list [fails {tresd::kit::point $small pair_n tt 2e-6 4 4.05} "*length 4.05 um*"] \
         [dict exists [tresd::kit::point $small pair_n tt 2e-6 4 4.03] gm]
} -result {failed 1}

test kit-point-4 {density just below the fitted range} -body {
    fails {tresd::kit::point $small pair_n tt 0.999e-6 4 4} "*density 2.49?e-07 A/um (9.99e-07 A at W = 4 um) is outside*"
} -result failed

test kit-point-5 {density just above the fitted range} -body {
    fails {tresd::kit::point $small pair_n tt 1.001e-5 4 4} "*density 2.50?e-06 A/um (1.001e-05 A at W = 4 um) is outside*"
} -result failed

test kit-point-6 {density just inside both ends} -body {
    set lo [tresd::kit::point $small pair_n tt 1.001e-6 4 4]
    set hi [tresd::kit::point $small pair_n tt 0.999e-5 4 4]
    list [near [dict get $lo kp] 7.2e-5 1e-3] [near [dict get $hi kp] 8.0e-5 1e-3]
} -result {1 1}

test kit-point-7 {the ends themselves are inside} -body {
    list [near [dict get [tresd::kit::point $small pair_n tt 1e-6 4 4] vgs] 0.9] \
         [near [dict get [tresd::kit::point $small pair_n tt 1e-5 4 4] vgs] 1.2]
} -result {1 1}

# ------------------------------------------------------------------------------
# Interpolation, linear in log(density), rows in either order
# ------------------------------------------------------------------------------

test kit-interp-1 {geometric middle gives the mean, beta and gm follow} -body {
    set p [tresd::kit::point $small pair_n tt [expr {sqrt(1e-6 * 1e-5)}] 4 4]
    set i [expr {sqrt(1e-6 * 1e-5)}]
    list [near [dict get $p vgs] 1.05] [near [dict get $p vth] 0.79] \
         [near [dict get $p kp] 7.6e-5] [near [dict get $p beta] 7.6e-5] \
         [near [dict get $p gm] [expr {sqrt(2 * 7.6e-5 * $i)}]] [near [dict get $p density] [expr {$i / 4}]]
} -result {1 1 1 1 1 1}

test kit-interp-2 {a quarter of the log step at twice the width} -body {
    set i [expr {2 * 1e-6 * 10 ** 0.25}]
    set p [tresd::kit::point $small pair_n tt $i 8 4]
    list [near [dict get $p kp] 7.4e-5] [near [dict get $p beta] 1.48e-4] \
         [near [dict get $p gm] [expr {sqrt(2 * 1.48e-4 * $i)}]] [near [dict get $p vgs] 0.975]
} -result {1 1 1 1}

test kit-interp-3 {rows in reverse order give the same point} -body {
    set same {}
    foreach i {1e-6 1.7e-6 3.3e-6 9.9e-6 1e-5} {
        lappend same [expr {[tresd::kit::point $small pair_n tt $i 4 4]
                         eq [tresd::kit::point $small pair_n slow_hot $i 4 4]}]
    }
    set same
} -result {1 1 1 1 1}

test kit-interp-4 {diode role of a pfet} -body {
    set p [tresd::kit::point $small stack_p tt [expr {sqrt(1e-6 * 1e-5)}] 12 4]
    list [near [dict get $p vgs] 1.3] [near [dict get $p kp] 2.53335e-5]
} -result {1 1}

# ------------------------------------------------------------------------------
# The committed table against a one-device ngspice operating point
# ------------------------------------------------------------------------------

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

test kit-ngspice-0 {ngspice is on PATH} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

# V_GS from a 1 mV DC sweep at the role's |V_DS| and |V_SB| (interpolated in
# log I_D), then gm from an operating point at that V_GS.
proc spice {dir name deck} {
    set f [open [file join $dir $name.spice] w]
    puts $f $deck
    close $f
    set here [pwd]
    cd $dir
    try {
        exec ngspice -b -o $name.log $name.spice
    } finally {
        cd $here
    }
}

proc ngspice_gm {table role corner current width length} {
    dict with table roles $role {}
    dict with table corners $corner {}
    set dir [makeDirectory check-$role-$corner]
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    set model sky130_fd_pr__${device}_g5v0d10v5
    # pfet: sources turned round, so every swept value is a magnitude
    set to [expr {$device eq "nfet" ? {g 0} : {0 g}}]
    set net [list ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process" \
        ".temp $temp" ".options reltol=1e-5" \
        "Vb [expr {$device eq "nfet" ? {0 b} : {b 0}}] DC $vsb"]
    if {$vds eq "diode"} {
        lappend net "x1 g g 0 b $model w=$width l=$length"
    } else {
        lappend net "Vd [expr {$device eq "nfet" ? {d 0} : {0 d}}] DC $vds" \
            "x1 d g 0 b $model w=$width l=$length"
    }
    set at "@m.x1.m$model"
    spice $dir sweep [join [list "* sweep" {*}$net "Vg $to DC 0" ".control" "save $at\[id\]" \
        "dc Vg 0 3 1m" "let iabs = abs($at\[id\])" "set wr_singlescale" "wrdata sweep.txt iabs" \
        ".endc" ".end"] \n]
    set f [open [file join $dir sweep.txt]]
    set rows [split [string trim [read $f]] \n]
    close $f
    set vgs {}
    foreach row $rows {
        lassign $row v i
        if {$i >= $current && [info exists v0]} {
            set vgs [expr {$v0 + ($v - $v0) * log($current / $i0) / log($i / $i0)}]
            break
        }
        if {$i > 0} {lassign [list $v $i] v0 i0}
    }
    if {$vgs eq ""} {error "ngspice: $current A not reached at $role, $corner"}
    spice $dir op [join [list "* op" {*}$net "Vg $to DC [format %.9f $vgs]" ".control" "set numdgt=12" \
        "op" "let gm = $at\[gm\]" "let id = abs($at\[id\])" "print gm id > op.txt" ".endc" ".end"] \n]
    set f [open [file join $dir op.txt]]
    foreach line [split [read $f] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {set op($key) $value}
    }
    close $f
    if {abs($op(id) - $current) > 1e-3 * $current} {error "ngspice: I_D $op(id) A, not $current A"}
    return $op(gm)
}

proc gm_check {role corner current width length} {
    global root
    set table [tresd::kit::load [file join $root kit fit.tsv]]
    set table_gm [dict get [tresd::kit::point $table $role $corner $current $width $length] gm]
    set spice_gm [ngspice_gm $table $role $corner $current $width $length]
    set error [expr {($table_gm - $spice_gm) / $spice_gm}]
    puts [format "    %s at %s, %g A, W = %g um, L = %g um: gm table %.5e S, ngspice %.5e S, error %+.3f %%" \
        $role $corner $current $width $length $table_gm $spice_gm [expr {100 * $error}]]
    expr {abs($error) < 0.02 ? "within 2 %" : "gm error [format %+.2f [expr {100 * $error}]] %"}
}

test kit-ngspice-1 {pair_p at tt, 1.3 uA, W = 12, L = 4: table gm within 2 %} -constraints ngspice -body {
    gm_check pair_p tt 1.3e-6 12 4
} -result {within 2 %}

test kit-ngspice-2 {pair_n at slow_cold, 1.3 uA, W = 4, L = 4: table gm within 2 %} -constraints ngspice -body {
    gm_check pair_n slow_cold 1.3e-6 4 4
} -result {within 2 %}

test kit-ngspice-3 {shift_p at slow_cold, 0.7 uA, W = 6.16, L = 16: table gm within 2 %} -constraints ngspice -body {
    gm_check shift_p slow_cold 0.7e-6 6.16 16
} -result {within 2 %}

test kit-ngspice-4 {follow_n at fast_hot, 1.3 uA, W = 25, L = 16: table gm within 2 %} -constraints ngspice -body {
    gm_check follow_n fast_hot 1.3e-6 25 16
} -result {within 2 %}

# ------------------------------------------------------------------------------
# Role files that the generator refuses
# ------------------------------------------------------------------------------

# Run the generator on a roles file; it must stop before any ngspice run.
proc generate {roles} {
    global root
    set name roles-[incr ::roles_case]
    file delete -force [file join [temporaryDirectory] $name]
    set folder [makeDirectory $name]
    set path [file join $folder roles.tcl]
    set f [open $path w]
    puts $f $roles
    close $f
    set code [catch {exec tclsh [file join $root kit fit.tcl] -roles $path \
        -out [file join $folder fit.tsv] -mismatch [file join $folder mismatch.tsv] \
        -build [file join $folder build] 2>@1} message]
    set written [expr {[file exists [file join $folder fit.tsv]] || [file exists [file join $folder mismatch.tsv]]}]
    removeDirectory $name
    list $code $written $message
}

set roles_good {role pair_n nfet 4.0 4.0 1.5 0.0
role shift_n nfet 16.0 1.6 0.7 1.0
currents 25e-9 1e-6 50e-6
mismatch pair_n 1e-6
mismatch shift_n 1e-6}

foreach {name text pattern} [list \
    unknown  "$roles_good\nrole_currents stack_n 1e-8 1e-6"                              "*currents are given for role stack_n, which is not defined*" \
    twice    "$roles_good\nrole_currents shift_n 1e-8 1e-6\nrole_currents shift_n 1e-8 2e-6" "*currents of role shift_n are given twice*" \
    empty    "$roles_good\nrole_currents shift_n"                                        "*role shift_n is given no currents*" \
    falling  "$roles_good\nrole_currents shift_n 1e-6 1e-8"                              "*positive and rising, not '1e-8'*" \
    garbled  "$roles_good\nrole_currents shift_n 1e-8 1u"                                "*positive and rising, not '1u'*" \
] {
    test kit-roles-$name "a roles file with $name currents of a role stops with no table" -body {
        lassign [generate $text] code written message
        list $code $written [string match $pattern $message]
    } -result {1 0 1}
}

test kit-roles-own-currents "a role's own currents replace the common list in the table" -constraints ngspice -body {
    set folder [file join [temporaryDirectory] roles-own]
    file delete -force $folder
    file mkdir $folder
    set limits [file join $folder limits.toml]
    set f [open $limits w]
    puts $f "\[\[corner\]\]\nname    = \"tt\"\nprocess = \"tt\"\nvdd     = 3.3\ntemp    = 27"
    close $f
    set roles [file join $folder roles.tcl]
    set f [open $roles w]
    puts $f "$roles_good\nrole_currents shift_n 1e-8 1e-6"
    close $f
    exec tclsh [file join $root kit fit.tcl] -roles $roles -limits $limits -tables fit \
        -out [file join $folder fit.tsv] -mismatch [file join $folder mismatch.tsv] -build [file join $folder build]
    if {[file exists [file join $folder mismatch.tsv]]} {error "-tables fit wrote a mismatch table"}
    set table [tresd::kit::load [file join $folder fit.tsv]]
    lmap role {pair_n shift_n} {
        lmap row [dict get $table grid $role tt] {format %.3g [expr {[lindex $row 0] * [dict get $table roles $role w]}]}
    }
} -cleanup {removeDirectory roles-own} -result {{2.5e-08 1e-06 5e-05} {1e-08 1e-06}}

# ------------------------------------------------------------------------------
# Operating points read back (no ngspice run)
# ------------------------------------------------------------------------------

# A child interpreter holding kit/fit.tcl with the 8 um pair at 1.0 V as
# instance 1 and pair_n as instance 2, each at 1 uA
proc reader {} {
    global root
    set child [interp create]
    $child eval [list source [file join $root kit fit.tcl]]
    $child eval {
        fit::role input_p pfet 8.0 32.0 1.0 0.0
        fit::role pair_n nfet 4.0 6.25 1.5 0.0
        fit::currents 1e-6
    }
    return $child
}

# The print of both instances, 1 pA of gmin current in each body. A value
# of none leaves its line out.
proc operating {args} {
    set values [dict create \
        vg_1 -1.1243 vd_1 -1.0001 gm_1 1.3682e-05 gb_1 -4.5246e-06 vt_1 -1.0161 id_1 1e-6 ib_1 -1e-12 \
        vg_2 0.8798  vd_2 1.5001  gm_2 1.6e-05    gb_2 5.1e-06     vt_2 0.8006  id_2 1e-6 ib_2 1e-12]
    set values [dict merge $values $args]
    set text ""
    dict for {key value} $values {
        if {$value ne "none"} {append text "$key = $value\n"}
    }
    return $text
}

proc collect {text} {
    set child [reader]
    file delete -force [file join [temporaryDirectory] collect-[incr ::collect_case]]
    set dir [makeDirectory collect-$::collect_case]
    set f [open [file join $dir ngspice.log] w]
    puts $f "Note: Simulation executed from .control section"
    close $f
    set f [open [file join $dir fit.out] w]
    puts -nonewline $f $text
    close $f
    set code [catch {$child eval [list fit::collect {name tt process tt temp 27} $dir]} result]
    interp delete $child
    removeDirectory collect-$::collect_case
    list $code $result
}

test kit-collect-1 {the pair's row at 1.0 V, kp from the channel current} -body {
    lassign [collect [operating]] code rows
    set row [lindex $rows 0]
    list $code [llength $rows] [lrange $row 0 11] [near [lindex $row 14] [expr {1.3682e-05 ** 2 / 2e-6 * 8 / 32}] 1e-4]
} -result {0 2 {input_p pfet tt tt 27 8 32 1 0 1.0000e-06 1.1243e+00 1.0161e+00} 1}

foreach {name text pattern} [list \
    missing-body [operating ib_1 none]                  "role input_p at 1e-06 A: missing measurement ib" \
    garbled-body [operating ib_2 nan]                   "role pair_n at 1e-06 A: ib is not a finite number (nan)" \
    short        [operating id_1 0.99899e-6 ib_1 0]     "role input_p at 1e-06 A: current not reached (channel 9.9899e-07 A and body 0 A*" \
    over         [operating id_2 1.00101e-6 ib_2 0]     "role pair_n at 1e-06 A: current not reached (channel 1.00101e-06 A*" \
    body-pfet    [operating id_1 0.9899e-6 ib_1 -1.01e-8] "role input_p at 1e-06 A: body current 1.01e-08 A is 1.01 % of the drain current, past 1 %" \
    body-nfet    [operating id_2 0.9899e-6 ib_2 1.01e-8]  "role pair_n at 1e-06 A: body current 1.01e-08 A is 1.01 % of the drain current, past 1 %" \
    body-back    [operating id_2 1.0101e-6 ib_2 -1.01e-8] "role pair_n at 1e-06 A: body current -1.01e-08 A is 1.01 % *" \
    body-sign    [operating id_1 0.9899e-6 ib_1 1.01e-8]  "role input_p at 1e-06 A: current not reached (channel 9.899e-07 A and body -1.01e-08 A*" \
    gate-off     [operating vg_1 16.92 vd_1 -0.9983 id_1 1.1e-37 ib_1 -1e-6] "role input_p at 1e-06 A: current not reached (|V_DS| 0.9983 V, |V_GS| 16.92 V)" \
] {
    test kit-collect-$name "an operating point with $name fails" -body {
        lassign [collect $text] code message
        list $code [string match $pattern $message] $message
    } -match glob -result {1 1 *}
}

test kit-collect-inside {a body current of 0.99 % either way and a current 0.099 % short read} -body {
    set rows {}
    foreach text [list [operating id_1 0.9901e-6 ib_1 -0.99e-8 id_2 0.9901e-6 ib_2 0.99e-8] \
                       [operating id_1 1.0099e-6 ib_1 0.99e-8 id_2 1.0099e-6 ib_2 -0.99e-8] \
                       [operating id_1 0.99901e-6 ib_1 0 id_2 1.00099e-6 ib_2 0]] {
        lassign [collect $text] code result
        lappend rows $code [llength $result]
    }
    set rows
} -result {0 2 0 2 0 2}

test kit-deck-gate {each gate is held within 3 V off and each body current is printed} -body {
    set child [reader]
    set deck [$child eval {fit::deck {name tt process tt temp 27} nokit.lib}]
    interp delete $child
    list [regexp -line {^B1 g1 0 V = min\(3, 1e4 \* \(v\(d1\) - v\(r1\)\)\)$} $deck] \
         [regexp -line {^B2 g2 0 V = max\(-3, 1e4 \* \(v\(d2\) - v\(r2\)\)\)$} $deck] \
         [regexp -line {^let ib_2 = vb2#branch$} $deck] [regexp -line {^print .* ib_1 >> fit.out$} $deck]
} -result {1 1 1 1}

# With the gain alone ngspice left the gate of this pair 17 V off at 5 nA
# and 99 V off in the first copy, GIDL carrying the current.
test kit-run-pair {the 8 um pair at 1.0 V, 5 nA and 500 nA, with 20 copies, gives both tables} -constraints ngspice -body {
    set folder [file join [temporaryDirectory] run-pair]
    file delete -force $folder
    file mkdir $folder
    set limits [file join $folder limits.toml]
    set f [open $limits w]
    puts $f "\[\[corner\]\]\nname    = \"tt\"\nprocess = \"tt\"\nvdd     = 3.3\ntemp    = 27"
    close $f
    set roles [file join $folder roles.tcl]
    set f [open $roles w]
    puts $f "role input_p pfet 8.0 32.0 1.0 0.0\ncurrents 5e-9 5e-7\nmismatch input_p 0.5e-6"
    close $f
    exec tclsh [file join $root kit fit.tcl] -roles $roles -limits $limits -samples 20 \
        -out [file join $folder fit.tsv] -mismatch [file join $folder mismatch.tsv] -build [file join $folder build]
    set table [tresd::kit::load [file join $folder fit.tsv]]
    set f [open [file join $folder mismatch.tsv]]
    set spread [lindex [split [string trim [read $f]] \n] end]
    close $f
    list [llength [dict get $table grid input_p tt]] [dict get $table roles input_p vds] [lrange [split $spread \t] 0 7]
} -cleanup {removeDirectory run-pair} -result {2 1 {input_p pfet 8 32 1 0 5.0000e-07 20}}

cleanupTests
