# ==============================================================================
# fit.tcl    Device fit of the tresd roles at every locked corner
# ==============================================================================

package require Tcl 8.6
package require cmdline
package require crc32
source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval fit {
    variable root     [file dirname [file dirname [file normalize [info script]]]]
    variable columns  {role device corner process temp l w vds vsb id vgs vth gm gmb kp}
    variable spread_columns {role device l w vds vsb id samples seed vgs sigma_vgs area_constant}
    variable model    {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5}
    variable roles    {}
    variable currents {}
    variable own_currents {}
    variable working  {}

    # Share of the forced current by which channel plus body may miss it,
    # and the largest share the body may take. The solver's gmin puts about
    # 1 pA a volt into the body, 0.38 % of the lowest current of 1 nA at
    # most (follow_n at fast_cold), and a 2 um pfet at 1.0 V took up to
    # 0.39 % at the slow corners. A 1 % body moves gm by 1 % at most, half
    # of the table's 2 % check against ngspice.
    variable balance  1e-3
    variable body     1e-2

    # tt model files of the sign-off's mismatch decks, in its order
    variable continuous {
        continuous/parameters_fet_tt.spice
        continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice
        continuous/models_global.spice
        continuous/models_fet.spice
        continuous/models_bjt.spice
        continuous/models_diodes.spice
        continuous/models_resistors.spice
        continuous/models_capacitors.spice
        corners/tt.spice
        corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice
        rescap/res_typical__cap_typical__lin.spice
    }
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

proc fit::mismatch {name current} {
    variable working
    if {[dict exists $working $name]} {error "roles: mismatch current of role $name is given twice"}
    if {![finite $current] || $current <= 0} {
        error "roles: mismatch current '$current' of role $name is not a positive number"
    }
    dict set working $name $current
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
    interp alias $safe mismatch {} fit::mismatch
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
    dict for {name -} $fit::working {
        if {![dict exists $roles $name]} {fail "$path: a mismatch current is given for role $name, which is not defined"}
    }
    dict for {name -} $roles {
        if {![dict exists $fit::working $name]} {fail "$path: role $name is given no mismatch current"}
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
                lappend net [amplifier $index $sign]
                lappend net "x$index d$index g$index 0 b$index $subckt w=$w l=$l"
                lappend nodeset "v(d$index)=[expr {$sign * $vds}] v(g$index)=[expr {$sign * 1.0}]"
                set gate g$index
            }
            lappend net "Vb$index b$index 0 DC [expr {-$sign * $vsb}]"
            set at "@m.x$index.m$subckt"
            lappend probe "let vg_$index = v($gate)" "let vd_$index = v(d$index)" \
                "let gm_$index = $at\[gm\]" "let gb_$index = $at\[gmbs\]" "let vt_$index = $at\[vth\]" \
                "let id_$index = $at\[id\]" "let ib_$index = vb$index#branch" \
                "print vg_$index vd_$index gm_$index gb_$index vt_$index id_$index ib_$index >> fit.out"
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

# Gain of 1e4 from drain to gate, the gate kept within 3 V off. Without
# the limit the solver may settle with the gate tens of volts off, the
# kit's GIDL carrying the forced current into the body.
proc fit::amplifier {index sign} {
    set gain "1e4 * (v(d$index) - v(r$index))"
    if {$sign > 0} {
        return "B$index g$index 0 V = max(-3, $gain)"
    }
    return "B$index g$index 0 V = min(3, $gain)"
}

# Seed each role's run from the CRC-32 of its name, so that a role added,
# moved or resized leaves the other roles' draws alone.
proc fit::seed {name} {
    expr {[crc::crc32 -- $name] % 1000000 + 1}
}

# One deck per role at tt, copy k being one device at the role's working
# current. Each instance of the kit's subcircuit draws its own AGAUSS, so
# the copies are independent samples.
proc fit::mismatch_deck {name models samples seed} {
    variable roles
    variable working
    variable model
    variable continuous
    set entry [dict get $roles $name]
    dict with entry {}
    set id [dict get $working $name]
    set subckt [dict get $model $device]
    set sign [expr {$device eq "nfet" ? 1 : -1}]
    set lines [list \
        "* kit/fit.tcl: mismatch of role $name, $samples copies at [num $id] A, seed $seed" \
        ".param MC_MM_SWITCH=1" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach file $continuous {
        lappend lines ".include [file join $models $file]"
    }
    lappend lines ".option seed=$seed" ".temp 27" ".options reltol=1e-5"

    for {set copy 1} {$copy <= $samples} {incr copy} {
        if {$sign > 0} {lappend lines "I$copy 0 d$copy DC $id"} else {lappend lines "I$copy d$copy 0 DC $id"}
        if {$vds eq "diode"} {
            lappend lines "x$copy d$copy d$copy 0 b$copy $subckt w=$w l=$l" \
                ".nodeset v(d$copy)=[expr {$sign * 1.0}]"
        } else {
            lappend lines "Vr$copy r$copy 0 DC [expr {$sign * $vds}]" \
                [amplifier $copy $sign] \
                "x$copy d$copy g$copy 0 b$copy $subckt w=$w l=$l" \
                ".nodeset v(d$copy)=[expr {$sign * $vds}] v(g$copy)=[expr {$sign * 1.0}]"
        }
        lappend lines "Vb$copy b$copy 0 DC [expr {-$sign * $vsb}]"
    }
    set channels {}
    for {set copy 1} {$copy <= $samples} {incr copy} {
        lappend channels "let channel$copy = @m.x$copy.m$subckt\[id\]"
    }
    join [list {*}$lines ".control" "set numdgt=12" "op" {*}$channels "print all > mismatch.out" ".endc" ".end" ""] \n
}

# ------------------------------------------------------------------------------
# Runs, parallel up to -jobs
# ------------------------------------------------------------------------------

# A job is a dict of label, dir, deck and collect, a command that takes
# the job's folder and returns its rows.
proc fit::run_all {jobs width} {
    variable queue $jobs
    variable running 0
    variable failed {}
    variable results {}
    set ::env(OMP_NUM_THREADS) 1
    foreach job $jobs {
        set dir [dict get $job dir]
        file delete -force $dir
        file mkdir $dir
        write [file join $dir .spiceinit] \
            "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        write [file join $dir fit.spice] [dict get $job deck]
    }
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $width && ![llength $failed]} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            launch $job
        }
        if {$running} {vwait ::fit::running}
        if {[llength $failed] && !$running} break
    }
    if {[llength $failed]} {fail [join $failed \n]}
    return $results
}

proc fit::launch {job} {
    variable running
    set here [pwd]
    cd [dict get $job dir]
    set channel [open [list | ngspice -b -o ngspice.log fit.spice 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list fit::finish $job $channel]
    incr running
}

proc fit::finish {job channel} {
    variable running
    variable failed
    variable results
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    dict with job {}
    if {[catch {close $channel} message]} {
        if {[catch {{*}$collect $dir} why]} {
            set message $why
        } else {
            append message ", see $dir/ngspice.log"
        }
        lappend failed "$label: ngspice failed: $message"
    } elseif {[catch {{*}$collect $dir} rows]} {
        lappend failed "$label: $rows"
    } else {
        dict set results $label $rows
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

# First line of the run's log that voids it, raised as an error
proc fit::check_log {dir} {
    set log [file join $dir ngspice.log]
    if {![file isfile $log]} {error "ngspice wrote no log in $dir"}
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {Error|ERROR|error:|[Nn]o convergence|[Ss]ingular matrix|[Tt]imestep too small} $line]} {
            error "ngspice: [string trim $line] (see $log)"
        }
    }
    return $log
}

# Share of the forced current id that the body takes, from the channel
# current and the body source's branch current. The body current adds to
# the drain current when it flows out of an nfet's body or into a pfet's.
# Channel and body must make the forced current within the balance.
proc fit::body_share {id sign channel branch} {
    variable balance
    variable body
    set into [expr {$sign * $branch}]
    set total [expr {abs($channel) + $into}]
    if {abs($total - $id) > $balance * $id} {
        error "current not reached (channel [num [expr {abs($channel)}]] A and body [num $into] A make [num $total] A)"
    }
    set share [expr {abs($into) / $id}]
    if {$share > $body} {
        error "body current [num $into] A is [format %.3g [expr {100 * $share}]] % of the drain current, past [num [expr {100 * $body}]] %"
    }
    return $share
}

proc fit::collect {corner dir} {
    variable roles
    set log [check_log $dir]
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
        set sign [expr {$device eq "nfet" ? 1 : -1}]
        foreach id [currents_of $role] {
            incr index
            set what "role $role at [format %g $id] A"
            foreach key {vg vd gm gb vt id ib} {
                if {![dict exists $values ${key}_$index]} {error "$what: missing measurement $key"}
                set measured($key) [dict get $values ${key}_$index]
                if {![finite $measured($key)]} {error "$what: $key is not a finite number ($measured($key))"}
            }
            set vgs [expr {abs($measured(vg))}]
            set sim [expr {abs($measured(id))}]
            set want [expr {$vds eq "diode" ? $vgs : $vds}]
            if {abs(abs($measured(vd)) - $want) > 2e-3 || $vgs > 5.0} {
                error "$what: current not reached (|V_DS| [expr {abs($measured(vd))}] V, |V_GS| $vgs V)"
            }
            if {[catch {body_share $id $sign $measured(id) $measured(ib)} message]} {error "$what: $message"}
            if {$measured(gm) <= 0} {error "$what: gm $measured(gm) is not positive"}
            set kp [expr {$measured(gm) ** 2 / (2.0 * $sim) * $l / $w}]
            lappend rows [list $role $device $name $process [num $temp] [num $l] [num $w] \
                [expr {$vds eq "diode" ? "diode" : [num $vds]}] [num $vsb] \
                [sci $id] [sci $vgs] [sci [expr {abs($measured(vt))}]] [sci $measured(gm)] [sci [expr {abs($measured(gb))}]] [sci $kp]]
        }
    }
    return $rows
}

# Every line of the run's print of all vectors, as a dict of name and value
proc fit::vectors {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            error "unparsed line $number of $path: [string trim $line]"
        }
        dict set values $key $value
    }
    return $values
}

# Mean and spread of V_GS over the copies of a role. Each copy must hold
# its role's |V_DS| and pass the current checks of body_share.
proc fit::spread {name samples seed dir} {
    variable roles
    variable working
    set log [check_log $dir]
    set out [file join $dir mismatch.out]
    if {![file isfile $out]} {error "ngspice wrote no measurement, see $log"}
    set values [vectors $out]
    set entry [dict get $roles $name]
    dict with entry {}
    set id [dict get $working $name]
    set sign [expr {$device eq "nfet" ? 1 : -1}]
    set gates {}
    for {set copy 1} {$copy <= $samples} {incr copy} {
        set gate [expr {$vds eq "diode" ? "d$copy" : "g$copy"}]
        foreach {key vector} [list vg $gate vd d$copy channel channel$copy ib vb$copy#branch] {
            if {![dict exists $values $vector]} {error "copy $copy: missing vector $vector in $out"}
            set measured($key) [dict get $values $vector]
            if {![finite $measured($key)]} {error "copy $copy: $vector is not a finite number ($measured($key))"}
        }
        set vgs [expr {abs($measured(vg))}]
        set want [expr {$vds eq "diode" ? $vgs : $vds}]
        if {abs(abs($measured(vd)) - $want) > 2e-3 || $vgs > 5.0} {
            error "copy $copy: current not reached (|V_DS| [expr {abs($measured(vd))}] V, |V_GS| $vgs V)"
        }
        if {[catch {body_share $id $sign $measured(channel) $measured(ib)} message]} {
            error "copy $copy: $message"
        }
        lappend gates $vgs
    }
    set mean [expr {[tcl::mathop::+ {*}$gates] / double($samples)}]
    set sum 0.0
    foreach vgs $gates {set sum [expr {$sum + ($vgs - $mean) ** 2}]}
    set sigma [expr {sqrt($sum / ($samples - 1))}]
    if {!($sigma > 0)} {error "V_GS does not spread over $samples copies, the kit's mismatch section is off"}
    list $name $device [num $l] [num $w] [expr {$vds eq "diode" ? "diode" : [num $vds]}] [num $vsb] \
        [sci $id] $samples $seed [sci $mean] [sci $sigma] [sci [expr {$sigma * sqrt($w * $l)}]]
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
# Options and jobs
# ------------------------------------------------------------------------------

proc fit::options {argv} {
    variable root
    set options [list \
        [list jobs.arg     2 "ngspice runs at a time"] \
        [list tables.arg   "fit mismatch" "tables written, fit and mismatch or either"] \
        [list out.arg      [file join $root kit fit.tsv] "fit table written"] \
        [list mismatch.arg [file join $root kit mismatch.tsv] "mismatch table written"] \
        [list samples.arg  1000 "device copies a role in the mismatch fit"] \
        [list roles.arg    [file join $root kit roles.tcl] "role definitions"] \
        [list limits.arg   [file join $root signoff srd_lpf1.limits.toml] "locked limits, corners"] \
        [list build.arg    [file join $root build kit] "run folders"]]
    if {[catch {cmdline::getoptions argv $options "tclsh kit/fit.tcl ?options?"} opts]} {
        fail $opts
    }
    if {[llength $argv]} {fail "unexpected argument [lindex $argv 0]"}
    set jobs [dict get $opts jobs]
    set samples [dict get $opts samples]
    set tables [dict get $opts tables]
    if {![string is integer -strict $jobs] || $jobs < 1} {fail "-jobs '$jobs' is not a positive integer"}
    if {![string is integer -strict $samples] || $samples < 2} {fail "-samples '$samples' is not an integer of 2 or more"}
    if {![string is list $tables] || ![llength $tables] || [llength [lsort -unique $tables]] != [llength $tables]} {
        fail "-tables '$tables' is not a list of fit and mismatch"
    }
    foreach table $tables {
        if {$table ni {fit mismatch}} {fail "-tables: '$table' is not fit or mismatch"}
    }
    foreach key {out mismatch build} {
        dict set opts $key [file normalize [dict get $opts $key]]
    }
    if {[dict get $opts out] eq [dict get $opts mismatch]} {
        fail "-out and -mismatch name the same file [dict get $opts out]"
    }
    set build [dict get $opts build]
    if {$build eq [file join $root kit] || [string match $root/kit/* $build]} {
        fail "-build must not be inside kit/"
    }
    return $opts
}

# Model files of the fit and of the mismatch runs, each checked
proc fit::models {tables} {
    variable continuous
    if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set"}
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lib [file join $combined sky130.lib.spice]
    if {"fit" in $tables && ![file isfile $lib]} {fail "model library $lib does not exist"}
    if {"mismatch" in $tables} {
        foreach file $continuous {
            set path [file join $combined $file]
            if {![file isfile $path]} {fail "model file $path does not exist"}
        }
    }
    list $lib $combined
}

proc fit::jobs {tables corners lib combined build samples} {
    variable roles
    set jobs {}
    if {"fit" in $tables} {
        foreach corner $corners {
            set name [dict get $corner name]
            lappend jobs [dict create label "corner $name" dir [file join $build $name] \
                deck [deck $corner $lib] collect [list fit::collect $corner]]
        }
    }
    if {"mismatch" in $tables} {
        foreach name [dict keys $roles] {
            set seed [seed $name]
            lappend jobs [dict create label "role $name" dir [file join $build mismatch-$name] \
                deck [mismatch_deck $name $combined $samples $seed] \
                collect [list fit::spread $name $samples $seed]]
        }
    }
    return $jobs
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

proc fit::fit_table {opts corners results} {
    variable columns
    variable roles
    set text "# kit/fit.tcl wrote this table from [relative [dict get $opts roles]] and"
    append text " [relative [dict get $opts limits]]; do not edit it, regenerate it with make fit\n"
    append text [join $columns \t] \n
    foreach role [dict keys $roles] {
        foreach corner $corners {
            foreach row [dict get $results "corner [dict get $corner name]"] {
                if {[lindex $row 0] eq $role} {append text [join $row \t] \n}
            }
        }
    }
    return $text
}

proc fit::spread_table {opts results} {
    variable spread_columns
    variable roles
    set text "# kit/fit.tcl wrote this table from [relative [dict get $opts roles]] and the tt models"
    append text " with mismatch on; do not edit it, regenerate it with make fit or make mismatch\n"
    append text "# l and w in um, id in A, vds, vsb, vgs and sigma_vgs in V, area_constant in V um\n"
    append text [join $spread_columns \t] \n
    foreach role [dict keys $roles] {
        append text [join [dict get $results "role $role"] \t] \n
    }
    return $text
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc fit::main {argv} {
    variable roles
    set opts [options $argv]
    set tables [dict get $opts tables]
    lassign [models $tables] lib combined
    if {[auto_execok ngspice] eq ""} {fail "ngspice is not on PATH"}
    read_roles [dict get $opts roles]
    set corners {}
    if {"fit" in $tables} {set corners [read_corners [dict get $opts limits]]}
    set started [clock milliseconds]
    set jobs [jobs $tables $corners $lib $combined [dict get $opts build] [dict get $opts samples]]
    set results [run_all $jobs [dict get $opts jobs]]

    # Both tables or neither
    set written {}
    if {"fit" in $tables} {lappend written [dict get $opts out] [fit_table $opts $corners $results]}
    if {"mismatch" in $tables} {lappend written [dict get $opts mismatch] [spread_table $opts $results]}
    foreach {out text} $written {
        file mkdir [file dirname $out]
        write $out.tmp $text
    }
    foreach {out text} $written {
        file rename -force $out.tmp $out
    }
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1e3}]]
    if {"fit" in $tables} {
        puts "kit/fit.tcl: wrote [relative [dict get $opts out]]: [dict size $roles] roles, [llength $corners] corners"
    }
    if {"mismatch" in $tables} {
        puts "kit/fit.tcl: wrote [relative [dict get $opts mismatch]]: [dict size $roles] roles,\
            [dict get $opts samples] copies a role"
    }
    puts "kit/fit.tcl: $seconds s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fit::main $argv
}
