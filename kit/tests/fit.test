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

cleanupTests
