# ==============================================================================
# corners.tcl    Reader of the [[corner]] tables of a limits file
# ==============================================================================

package require Tcl 8.6

namespace eval corners {
    namespace export read select models
    variable processes {tt ss ff sf fs}
}

# The corners of the file named in names, in that order, each with a vdd
proc corners::select {path names} {
    set found [read $path]
    if {![llength $names]} {
        return -code error "no corner is named"
    }
    lmap name $names {
        set matches [lmap corner $found {expr {[dict get $corner name] eq $name ? $corner : [continue]}}]
        if {![llength $matches]} {
            return -code error "the limits file $path has no corner $name"
        }
        if {[dict get [lindex $matches 0] vdd] eq ""} {
            return -code error "corner $name has no vdd in $path"
        }
        lindex $matches 0
    }
}

proc corners::finite {x} {
    expr {[string is double -strict $x] && $x == $x && abs($x) < 1e30}
}

# Each corner as a dict of name, process, temp and vdd, in the file's order.
# Only the [[corner]] tables are read.
proc corners::read {path} {
    if {![file isfile $path]} {error "limits file $path does not exist"}
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel
    set corners {}
    set current {}
    set in 0
    set number 0
    foreach line [concat $lines [list {[end]}]] {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} continue
        if {[regexp {^\s*\[} $line]} {
            if {$in} {lappend corners [check $path $start $current]}
            set in [regexp {^\s*\[\[\s*corner\s*\]\]\s*(#.*)?$} $line]
            set current {}
            set start $number
            continue
        }
        if {!$in} continue
        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            error "$path:$number: garbled line in a \[\[corner\]\] table: $line"
        }
        if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $value -> text]} {
            set value $text
        } elseif {[regexp {^([^\s#"]+)\s*(#.*)?$} $value -> text]} {
            set value $text
        } else {
            error "$path:$number: garbled value for $key: $value"
        }
        if {[dict exists $current $key]} {error "$path:$number: $key given twice in one corner"}
        dict set current $key $value
    }
    if {![llength $corners]} {error "$path has no \[\[corner\]\] table"}
    set names {}
    foreach corner $corners {
        if {[dict get $corner name] in $names} {error "$path: corner [dict get $corner name] is given twice"}
        lappend names [dict get $corner name]
    }
    return $corners
}

proc corners::check {path line table} {
    variable processes
    set where "$path:$line: \[\[corner\]\]"
    foreach key {name process temp} {
        if {![dict exists $table $key]} {error "$where has no $key"}
    }
    set vdd ""
    set res nominal
    set cap nominal
    dict with table {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {error "$where: bad name '$name'"}
        if {$process ni $processes} {error "$where $name: process '$process' is not [join $processes]"}
        if {![finite $temp] || $temp < -273.15 || $temp > 300} {error "$where $name: temp '$temp' is not a temperature"}
        if {$vdd ne "" && (![finite $vdd] || $vdd <= 0)} {error "$where $name: vdd '$vdd' is not a positive number"}
        foreach {key value} [list res $res cap $cap] {
            if {$value ni {nominal low high}} {error "$where $name: $key '$value' is not low or high"}
        }
    }
    return [dict create name $name process $process temp $temp vdd $vdd res $res cap $cap]
}

# ------------------------------------------------------------------------------
# Model cards
# ------------------------------------------------------------------------------

# Dot cards of one section of the model library, each include with its
# whole path
proc corners::section {library name} {
    if {![file isfile $library]} {
        return -code error "model library $library does not exist"
    }
    set channel [open $library]
    set lines [split [::read $channel] \n]
    close $channel
    set first [lsearch -regexp $lines "^\\.lib\\s+$name\\s*\$"]
    if {$first < 0} {
        return -code error "model library $library has no section $name"
    }
    set folder [file dirname $library]
    set cards {}
    foreach line [lrange $lines [expr {$first + 1}] end] {
        if {[regexp {^\.endl} $line]} {
            return $cards
        }
        if {[regexp {^\.lib\s} $line]} {
            return -code error "section $name of $library calls another section, which the benches do not read"
        }
        if {[regexp {^\.include\s+["']?([^"'\s]+)} $line -> file]} {
            lappend cards ".include [file join $folder $file]"
        } elseif {[string match .* $line]} {
            lappend cards [string trim $line]
        }
    }
    return -code error "section $name of $library has no .endl"
}

# Model cards of a corner. The kit's sections pair every process with the
# typical passives, so swap in the corner's, as the sign-off does, for the
# schematic's MIM units to follow cap low or high.
proc corners::models {library corner} {
    dict with corner {}
    if {($res eq "nominal") != ($cap eq "nominal")} {
        return -code error "corner $name: the kit moves res and cap together, so give each as low or high"
    }
    set cards [section $library $process]
    if {$cap ne "nominal"} {
        set typical {res_nom cap_nom res_typical__cap_typical}
        if {![llength [lsearch -all -regexp $cards [join $typical |]]]} {
            return -code error "section $process of $library names no passive corner to replace"
        }
        set cards [lmap card $cards {
            string map [list res_nom res_$res cap_nom cap_$cap \
                res_typical__cap_typical res_${res}__cap_$cap] $card
        }]
    }
    foreach card $cards {
        if {[regexp {^\.include (.*)$} $card -> file] && ![file isfile $file]} {
            return -code error "corner $name: model file $file does not exist"
        }
    }
    return $cards
}

package provide corners 0.1
