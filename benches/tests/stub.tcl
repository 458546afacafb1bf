# ==============================================================================
# stub.tcl    Bench decks run on behavioural stand-ins
# ==============================================================================

proc stub_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc stub_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Include lines of stand-ins in tests/cases
proc stub_cases {args} {
    global root
    lmap name $args {format ".include %s" [file join $root tests cases $name]}
}

# Run the deck of benches/ in a fresh folder after the lines given, with
# the .param values after them so that they override a stand-in's own.
# tresd's parameter file is written from parameters, left out for none,
# or taken from the project's build for design. Edits are string map
# pairs for the deck's text, and post a script of benches/ run on the
# folder after ngspice. Returns the figures by name.
proc stub_bench {deck parameters lines values {post ""} {edits {}}} {
    global root
    set name [file rootname $deck]-[incr ::stub_run]
    file delete -force [file join [tcltest::temporaryDirectory] $name]
    set folder [tcltest::makeDirectory $name]
    set base $folder
    file mkdir [file join $folder build tresd]
    if {$parameters eq "design"} {
        set base $root
    } elseif {$parameters ne "none"} {
        set entries [lmap {key value} $parameters {format ".param %-12s = %s" $key $value}]
        stub_write [file join $folder build tresd srd_lpf1.param] "[join $entries \n]\n"
    }
    set text [stub_read [file join $root benches $deck]]
    set text [string map [list {$ROOT} $base] [join [lrange [split $text \n] 1 end] \n]]
    set text [string map $edits $text]
    set lines [linsert $lines 0 "* bench under test"]
    foreach {key value} $values {
        lappend lines ".param $key = $value"
    }
    stub_write [file join $folder run.sp] [join [concat $lines [list $text]] \n]
    stub_write [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n"
    set here [pwd]
    cd $folder
    catch {exec ngspice -b -o run.log run.sp 2>@1} output
    cd $here
    if {[file isfile [file join $folder run.log]]} {
        append output \n [stub_read [file join $folder run.log]]
    }
    if {$post ne ""} {
        set ::env(SIGNOFF_DIR) $folder
        set ::env(SIGNOFF_CORNER) tt
        catch {exec tclsh [file join $root benches $post] 2>@1} more
        unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_CORNER)
        append output \n $more
    }
    tcltest::removeDirectory $name
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
