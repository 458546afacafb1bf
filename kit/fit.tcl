# ==============================================================================
# fit.tcl    Device fit of the tresd roles at every locked corner
# ==============================================================================

package require Tcl 8.6
package require cmdline
source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval fit {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable columns {role device corner process temp l w vds vsb id vgs vth gm gmb kp}
    variable model   {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5}
    variable roles   {}
    variable currents {}
    variable own_currents {}
}

proc fit::fail {message} {
    puts stderr "kit/fit.tcl: $message"
    exit 1
}

proc fit::finite {x} {
    expr {[string is double -strict $x] && $x == $x && abs($x) < 1e30}
}

# ------------------------------------------------------------------------------
# Roles and corners
# ------------------------------------------------------------------------------

proc fit::role {name device l w vds vsb} {
    variable roles
    set where "roles: role $name"
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {error "roles: bad role name '$name'"}
    if {[dict exists $roles $name]} {error "$where is defined twice"}
    if {$device ni {nfet pfet}} {error "$where: device '$device' is not nfet or pfet"}
    foreach {key value} [list l $l w_ref $w] {
        if {![finite $value] || $value <= 0} {error "$where: $key '$value' is not a positive number"}
    }
    if {$vds ne "diode" && (![finite $vds] || $vds <= 0)} {
        error "$where: vds '$vds' is not a positive number or diode"
    }
    if {![finite $vsb] || $vsb < 0} {error "$where: vsb '$vsb' is not a number >= 0"}
    dict set roles $name [dict create device $device l $l w $w vds $vds vsb $vsb]
}

proc fit::rising {values} {
    set last 0
    foreach current $values {
        if {![finite $current] || $current <= $last} {error "roles: currents must be positive and rising, not '$current'"}
        set last $current
    }
    return $values
}

proc fit::currents {args} {
    variable currents
    set currents [rising $args]
}

proc fit::role_currents {name args} {
    variable own_currents
    if {[dict exists $own_currents $name]} {error "roles: currents of role $name are given twice"}
    if {![llength $args]} {error "roles: role $name is given no currents"}
    dict set own_currents $name [rising $args]
}

# The role's own list where roles.tcl gives one, the common list otherwise
proc fit::currents_of {name} {
    variable own_currents
    variable currents
    if {[dict exists $own_currents $name]} {
        return [dict get $own_currents $name]
    }
    return $currents
}

proc fit::read_roles {path} {
    variable roles
    variable currents
    if {![file isfile $path]} {fail "roles file $path does not exist"}
    set safe [interp create -safe]
    interp alias $safe role {} fit::role
    interp alias $safe currents {} fit::currents
    interp alias $safe role_currents {} fit::role_currents
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {$safe eval $text} message]} {fail "$path: $message"}
    interp delete $safe
    if {![dict size $roles]} {fail "$path defines no role"}
    if {![llength $currents]} {fail "$path defines no currents"}
    dict for {name -} $fit::own_currents {
        if {![dict exists $roles $name]} {fail "$path: currents are given for role $name, which is not defined"}
    }
}

# tt at 27 C is always fitted, first
proc fit::read_corners {path} {
    if {[catch {corners::read $path} found]} {fail $found}
    set corners [lmap corner $found {dict remove $corner vdd}]
    set names [lmap corner $corners {dict get $corner name}]
    set typical [lsearch -exact $names tt]
    if {$typical < 0} {
        set corners [linsert $corners 0 {name tt process tt temp 27}]
    } elseif {[dict get [lindex $corners $typical] process] ne "tt"
              || [dict get [lindex $corners $typical] temp] != 27} {
        fail "$path: corner tt is not process tt at 27 C"
    } else {
        set corners [linsert [lreplace $corners $typical $typical] 0 [lindex $corners $typical]]
    }
    return $corners
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# One deck per corner, instance k being one role at one current. A gain of
# 1e4 on each gate holds the drain, fed by its current, at the role's V_DS.
proc fit::deck {corner lib} {
    variable roles
    variable model
    set net {}
    set probe {}
    set nodeset {}
    set index 0
    dict for {name entry} $roles {
        dict with entry {}
        set subckt [dict get $model $device]
        set sign [expr {$device eq "nfet" ? 1 : -1}]
        foreach id [currents_of $name] {
            incr index
            if {$sign > 0} {lappend net "I$index 0 d$index DC $id"} else {lappend net "I$index d$index 0 DC $id"}
            if {$vds eq "diode"} {
                lappend net "x$index d$index d$index 0 b$index $subckt w=$w l=$l"
                lappend nodeset "v(d$index)=[expr {$sign * 1.0}]"
                set gate d$index
            } else {
                lappend net "Vr$index r$index 0 DC [expr {$sign * $vds}]"
                lappend net "E$index g$index 0 d$index r$index 1e4"
                lappend net "x$index d$index g$index 0 b$index $subckt w=$w l=$l"
                lappend nodeset "v(d$index)=[expr {$sign * $vds}] v(g$index)=[expr {$sign * 1.0}]"
                set gate g$index
            }
            lappend net "Vb$index b$index 0 DC [expr {-$sign * $vsb}]"
            set at "@m.x$index.m$subckt"
            lappend probe "let vg_$index = v($gate)" "let vd_$index = v(d$index)" \
                "let gm_$index = $at\[gm\]" "let gb_$index = $at\[gmbs\]" "let vt_$index = $at\[vth\]" \
                "let id_$index = $at\[id\]" "print vg_$index vd_$index gm_$index gb_$index vt_$index id_$index >> fit.out"
        }
    }
    dict with corner {}
    return [join [list \
        "* kit/fit.tcl: corner $name, process $process, $temp C" \
        ".lib $lib $process" \
        ".temp $temp" \
        ".options reltol=1e-5" \
        {*}$net \
        ".nodeset [join $nodeset]" \
        ".control" "set numdgt=12" "op" {*}$probe ".endc" ".end" ""] \n]
}

# ------------------------------------------------------------------------------
# Runs, parallel up to -jobs
# ------------------------------------------------------------------------------

proc fit::run_all {corners lib build jobs} {
    variable queue $corners
    variable running 0
    variable failed {}
    variable results {}
    set ::env(OMP_NUM_THREADS) 1
    foreach corner $corners {
        set dir [file join $build [dict get $corner name]]
        file delete -force $dir
        file mkdir $dir
        write [file join $dir .spiceinit] \
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        write [file join $dir fit.spice] [deck $corner $lib]
    }
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs && ![llength $failed]} {
            set corner [lindex $queue 0]
            set queue [lrange $queue 1 end]
            launch $corner [file join $build [dict get $corner name]]
        }
        if {$running} {vwait ::fit::running}
        if {[llength $failed] && !$running} break
    }
    if {[llength $failed]} {fail [join $failed \n]}
    return $results
}

proc fit::launch {corner dir} {
    variable running
    set here [pwd]
    cd $dir
    set channel [open [list | ngspice -b -o ngspice.log fit.spice 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list fit::finish $corner $dir $channel]
    incr running
}

proc fit::finish {corner dir channel} {
    variable running
    variable failed
    variable results
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set name [dict get $corner name]
    if {[catch {close $channel} message]} {
        if {[catch {collect $corner $dir} why]} {
            set message $why
        } else {
            append message ", see $dir/ngspice.log"
        }
        lappend failed "corner $name: ngspice failed: $message"
    } elseif {[catch {collect $corner $dir} rows]} {
        lappend failed "corner $name: $rows"
    } else {
        dict set results $name $rows
    }
    incr running -1
}

proc fit::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

proc fit::collect {corner dir} {
    variable roles
    set log [file join $dir ngspice.log]
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {Error|ERROR|error:|[Nn]o convergence|[Ss]ingular matrix|[Tt]imestep too small} $line]} {
            error "ngspice: [string trim $line] (see $log)"
        }
    }
    set out [file join $dir fit.out]
    if {![file isfile $out]} {error "ngspice wrote no measurement, see $log"}
    set channel [open $out]
    set values {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {dict set values $key $value}
    }
    close $channel
    set rows {}
    set index 0
    dict with corner {}
    dict for {role entry} $roles {
        dict with entry {}
        foreach id [currents_of $role] {
            incr index
            set what "role $role at [format %g $id] A"
            foreach key {vg vd gm gb vt id} {
                if {![dict exists $values ${key}_$index]} {error "$what: missing measurement $key"}
                set measured($key) [dict get $values ${key}_$index]
                if {![finite $measured($key)]} {error "$what: $key is not a finite number ($measured($key))"}
            }
            set vgs [expr {abs($measured(vg))}]
            set sim [expr {abs($measured(id))}]
            set want [expr {$vds eq "diode" ? $vgs : $vds}]
            if {abs($sim - $id) > 1e-3 * $id || abs(abs($measured(vd)) - $want) > 2e-3 || $vgs > 5.0} {
                error "$what: current not reached (I_D $sim A, |V_DS| [expr {abs($measured(vd))}] V, |V_GS| $vgs V)"
            }
            if {$measured(gm) <= 0} {error "$what: gm $measured(gm) is not positive"}
            set kp [expr {$measured(gm) ** 2 / (2.0 * $sim) * $l / $w}]
            lappend rows [list $role $device $name $process [num $temp] [num $l] [num $w] \
                [expr {$vds eq "diode" ? "diode" : [num $vds]}] [num $vsb] \
                [sci $id] [sci $vgs] [sci [expr {abs($measured(vt))}]] [sci $measured(gm)] [sci [expr {abs($measured(gb))}]] [sci $kp]]
        }
    }
    return $rows
}

proc fit::num {x} {format %g $x}
proc fit::sci {x} {format %.4e $x}

proc fit::relative {path} {
    variable root
    set path [file normalize $path]
    set length [string length $root/]
    expr {[string equal -length $length $root/ $path] ? [string range $path $length end] : $path}
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc fit::main {argv} {
    variable root
    variable columns
    set options [list \
        [list jobs.arg   2 "ngspice runs at a time"] \
        [list out.arg    [file join $root kit fit.tsv] "table written"] \
        [list roles.arg  [file join $root kit roles.tcl] "role definitions"] \
        [list limits.arg [file join $root signoff srd_lpf1.limits.toml] "locked limits, corners"] \
        [list build.arg  [file join $root build kit] "run folders"]]
    if {[catch {cmdline::getoptions argv $options "tclsh kit/fit.tcl ?options?"} opts]} {
        fail $opts
    }
    if {[llength $argv]} {fail "unexpected argument [lindex $argv 0]"}
    set jobs [dict get $opts jobs]
    set out  [file normalize [dict get $opts out]]
    set build [file normalize [dict get $opts build]]
    if {![string is integer -strict $jobs] || $jobs < 1} {fail "-jobs '$jobs' is not a positive integer"}
    if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $lib]} {fail "model library $lib does not exist"}
    if {[auto_execok ngspice] eq ""} {fail "ngspice is not on PATH"}
    if {$build eq [file join $root kit] || [string match $root/kit/* $build]} {
        fail "-build must not be inside kit/"
    }
    read_roles [dict get $opts roles]
    set corners [read_corners [dict get $opts limits]]
    set started [clock milliseconds]
    set results [run_all $corners $lib $build $jobs]

    set text "# kit/fit.tcl wrote this table from [relative [dict get $opts roles]] and"
    append text " [relative [dict get $opts limits]]; do not edit it, regenerate it with make fit\n"
    append text [join $columns \t] \n
    foreach role [dict keys $fit::roles] {
        foreach corner $corners {
            foreach row [dict get $results [dict get $corner name]] {
                if {[lindex $row 0] eq $role} {append text [join $row \t] \n}
            }
        }
    }
    file mkdir [file dirname $out]
    write $out.tmp $text
    file rename -force $out.tmp $out
    puts "kit/fit.tcl: wrote [relative $out]: [dict size $fit::roles] roles,\
        [llength $corners] corners, [format %.1f [expr {([clock milliseconds] - $started) / 1e3}]] s"
}

fit::main $argv
