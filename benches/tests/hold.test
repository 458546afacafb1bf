# ==============================================================================
# hold.test    Cutoff with the shared nodes held, and its 2 % check
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv
source [file join $root benches tests stub.tcl]
source [file join $root benches hold.tcl]

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set cases [file join $root tests cases]

# Made through tcltest, so that cleanupTests removes it
proc folder {name} {
    set name hold-$name-[incr ::hold_run]
    file delete -force [file join [temporaryDirectory] $name]
    return [makeDirectory $name]
}

# The stand-in in folder with each pair of texts replaced, each of which
# must occur
proc stand_in {folder name args} {
    global cases
    set text [stub_read [file join $cases $name]]
    foreach {old new} $args {
        if {[string first $old $text] < 0} {
            return -code error "$name holds no '$old'"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $folder $name]
    stub_write $path $text
    return $path
}

proc netlist {folder text} {
    set path [file join $folder netlist.spice]
    stub_write $path $text
    return $path
}

# Run the script with the options given over the defaults. Returns the
# exit code and the printed lines.
proc check {folder args} {
    global root cases
    set param [file join $folder srd_lpf1.param]
    if {![file exists $param]} {
        stub_write $param ".param isb          = 1.000000e-06\n.param ib_nom       = 1.000000e-06\n"
    }
    set options [dict create \
        -netlist [file join $cases hold_stub.sp] \
        -param   $param \
        -build   [file join $folder build]]
    set options [dict merge $options $args]
    set code [catch {exec tclsh [file join $root benches hold.tcl] {*}$options 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [split $output \n]
}

# Corner, drawn and held kHz and error of each row of the table
proc rows {lines} {
    lmap line $lines {
        expr {[regexp {^(tt|fast_cold)\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> corner drawn held error]
            ? [list $corner $drawn $held $error] : [continue]}
    }
}

# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

foreach {name drawn held holds} {
    inside-above  1.0199  1.0  1
    past-above    1.0201  1.0  0
    inside-below  0.9801  1.0  1
    past-below    0.9799  1.0  0
} {
    test hold-limit-$name "a drawn cutoff $drawn times the held one holds: $holds" -body {
        hold::holds [hold::shift $drawn $held]
    } -result $holds
}

test hold-shift-sign "a drawn cutoff over the held one gives a positive shift" -body {
    format %.4f [hold::shift 204e3 200e3]
} -result 0.0200

foreach {name drawn held} {
    zero      0       200e3
    negative  200e3   -1
    word      200e3   fast
    nan       nan     200e3
} {
    test hold-shift-$name "a cutoff that is $name fails" -body {
        hold::shift $drawn $held
    } -returnCodes error -match glob -result "cutoff '*' is not a positive frequency"
}

# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------

foreach {name results worst} {
    first       {{name tt error 0.015} {name fast_cold error 0.010}}    tt
    second      {{name tt error 0.010} {name fast_cold error 0.015}}    fast_cold
    below-first {{name tt error -0.015} {name fast_cold error 0.010}}   tt
    below-last  {{name tt error 0.010} {name fast_cold error -0.015}}   fast_cold
    tie         {{name tt error 0.010} {name fast_cold error -0.010}}   tt
} {
    test hold-worst-$name "the corner farthest either way is the worst, given $name" -body {
        dict get [hold::worst $results] name
    } -result $worst
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

test hold-netlist-missing "a netlist that does not exist fails" -body {
    hold::netlist [file join [folder netlist-missing] nonetlist.spice]
} -returnCodes error -match glob -result "netlist */nonetlist.spice does not exist"

foreach net {bn n5 bp p6} {
    test hold-netlist-no-$net "a netlist without the net $net fails" -body {
        set path [stand_in [folder no-$net] hold_stub.sp " $net " " ${net}_open "]
        hold::netlist $path
    } -returnCodes error -match glob -result "netlist */hold_stub.sp has no net $net in srd_lpf1"
}

test hold-netlist-no-nets "a netlist without any shared node names all four" -body {
    hold::netlist [netlist [folder no-nets] ".subckt srd_lpf1 vdd vss iin iout itune ibias\nr1 iin iout 1k\n.ends\n"]
} -returnCodes error -match glob -result "netlist * has no net bn, n5, bp, p6 in srd_lpf1"

test hold-netlist-elsewhere "a shared node outside srd_lpf1 is not found" -body {
    hold::netlist [netlist [folder elsewhere] [join {
        ".subckt srd_lpf1 vdd vss iin iout itune ibias"
        "rbn bn vss 1meg" "rn5 n5 vss 1meg" "rbp bp vdd 1meg" ".ends"
        ".subckt other p6 vdd" "rp6 p6 vdd 1meg" ".ends" ""} \n]]
} -returnCodes error -match glob -result "netlist * has no net p6 in srd_lpf1"

test hold-netlist-parameter "a shared node's name given as a value is not a net" -body {
    hold::netlist [netlist [folder parameter] [join {
        ".subckt srd_lpf1 vdd vss iin iout itune ibias"
        "rbn bn vss 1meg" "rn5 n5 vss 1meg" "rbp bp vdd 1meg" "x1 a b cell tag = p6" ".ends" ""} \n]]
} -returnCodes error -match glob -result "netlist * has no net p6 in srd_lpf1"

foreach {name text message} {
    empty    ""
             "netlist * holds no .subckt srd_lpf1"
    binary   "\x00\x01\x02\xff\xfe"
             "netlist * holds no .subckt srd_lpf1"
    other    ".subckt srd_lpf2 vdd vss iin iout itune ibias\nrbn bn vss 1\n.ends\n"
             "netlist * holds no .subckt srd_lpf1"
    twice    ".subckt srd_lpf1 vdd vss iin iout itune ibias\n.ends\n.subckt srd_lpf1 vdd vss iin iout itune ibias\n.ends\n"
             "netlist * defines srd_lpf1 2 times"
    ports    ".subckt srd_lpf1 vdd vss iout iin itune ibias\n.ends\n"
             "netlist * gives srd_lpf1 the ports 'vdd vss iout iin itune ibias', not 'vdd vss iin iout itune ibias'"
    short    ".subckt srd_lpf1 vdd vss iin iout itune\n.ends\n"
             "netlist * gives srd_lpf1 the ports 'vdd vss iin iout itune', not 'vdd vss iin iout itune ibias'"
    open     ".subckt srd_lpf1 vdd vss iin iout itune ibias\nrbn bn vss 1meg\n"
             "netlist * has no .ends of srd_lpf1"
    nested   ".subckt srd_lpf1 vdd vss iin iout itune ibias\n.subckt inner a b\n.ends\n.ends\n"
             "netlist *:2: a subcircuit inside srd_lpf1, whose nets are then not flat"
} {
    test hold-netlist-$name "a netlist that is $name fails" -body {
        hold::netlist [netlist [folder netlist-$name] $text]
    } -returnCodes error -match glob -result $message
}

test hold-netlist-case "the nets and ports are found in any case" -body {
    set found [hold::netlist [netlist [folder case] [join {
        ".SUBCKT SRD_LPF1 VDD VSS IIN IOUT ITUNE IBIAS"
        "X0 VDD BP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 w=16 l=20"
        "X1 VSS BN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 w=16 l=20"
        "X2 VSS N5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 w=16 l=20"
        "X3 VDD P6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.32 w=16 l=20"
        ".ENDS SRD_LPF1" ""} \n]]]
    dict get $found end
} -result 5

test hold-held "the capacitors go in before the end of srd_lpf1, each to its rail" -body {
    set path [netlist [folder held] [join {
        "* top" ".subckt srd_lpf1 vdd vss iin iout itune ibias"
        "rbn bn vss 1meg" "rn5 n5 vss 1meg" "rbp bp vdd 1meg" "rp6 p6 vdd 1meg" ".ends srd_lpf1"
        ".subckt other a b" ".ends" ""} \n]]
    lrange [split [hold::held [hold::netlist $path]] \n] 6 12
} -result [list \
    "* shared nodes held by 1e-09 F, put in by benches/hold.tcl" \
    "chold_bn   bn   vss  1e-09" \
    "chold_n5   n5   vss  1e-09" \
    "chold_bp   bp   vdd  1e-09" \
    "chold_p6   p6   vdd  1e-09" \
    ".ends srd_lpf1" \
    ".subckt other a b"]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

test hold-deck "the deck drives srd_lpf1 as the response bench, at the corner's supply" -body {
    set corner [dict create name fast_cold process ff temp -40 vdd 3.6 res low cap low]
    set deck [hold::deck title $corner {{.include models.spice}} top.spice {itune 1e-06 isb 2e-06}]
    list [regexp -line {^\.include models\.spice$} $deck] \
        [regexp -line {^\.temp -40$} $deck] \
        [regexp -line {^\.include top\.spice$} $deck] \
        [regexp -line {^vdd    vdd    0      3\.6$} $deck] \
        [regexp -line {^vload  iout   0      1\.8$} $deck] \
        [regexp -line {^iin    0      iin    dc 0 ac 1$} $deck] \
        [regexp -line {^itune  itune  0      1\.000000e-06$} $deck] \
        [regexp -line {^ibias  ibias  0      2\.000000e-06$} $deck] \
        [regexp -line {^ac dec 200 10 100meg$} $deck] \
        [regexp -line {^meas ac cutoff when response = threshold fall = 1$} $deck]
} -result {1 1 1 1 1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Whole script on the stand-ins
# ------------------------------------------------------------------------------

# Drawn, the stand-in's pole lies at 200 kHz. Held, 1 % more capacitance
# puts it at 200 / 1.01 = 198.020 kHz, a shift of +1.000 %.
test hold-run-pass "the stand-in reads its hand cutoffs and passes at +1 %" -constraints ngspice -body {
    lassign [check [folder pass]] code lines
    list $code [lmap row [rows $lines] {
        lassign $row corner drawn held error
        list $corner [near $drawn 200.000 0.002] [near $held 198.020 0.002] $error
    }] [lindex $lines end]
} -match glob -result {0 {{tt 1 1 +1.000} {fast_cold 1 1 +1.000}} {worst corner tt: drawn cutoff +1.000 % off the held one, within 2 %, ngspice ran * s}}

test hold-run-past "a stand-in whose held cutoff is 3 % lower fails at both corners" -constraints ngspice -body {
    set folder [folder past]
    set path [stand_in $folder hold_stub.sp {.param stub_share = 0.01} {.param stub_share = 0.03}]
    lassign [check $folder -netlist $path] code lines
    list $code [lsearch -all -inline -glob $lines "hold.tcl: *"]
} -result {1 {{hold.tcl: corner tt: drawn cutoff +3.000 % off the held one, past 2 %} {hold.tcl: corner fast_cold: drawn cutoff +3.000 % off the held one, past 2 %}}}

test hold-run-one-corner "a run of one corner prints one row" -constraints ngspice -body {
    lassign [check [folder one] -corners fast_cold] code lines
    list $code [llength [rows $lines]]
} -result {0 1}

test hold-run-flat "a response that never falls 3 dB fails" -constraints ngspice -body {
    lassign [check [folder flat] -netlist [file join $cases hold_flat_stub.sp]] code lines
    list $code [lindex $lines end]
} -match glob -result {1 {hold.tcl: corner tt, drawn: *drawn.log: no cutoff, the response stays within 3 dB of its 10 Hz level over the sweep}}

test hold-run-ngspice "a netlist that ngspice cannot read fails" -constraints ngspice -body {
    set folder [folder ngspice]
    set path [stand_in $folder hold_stub.sp "rtune  itune  vss    1meg" "xtune  itune  vss    nocell"]
    lassign [check $folder -netlist $path] code lines
    list $code [lindex $lines end]
} -match glob -result {1 {hold.tcl: corner tt, drawn: ngspice failed (*nocell*), see *drawn.log}}

test hold-run-held-netlist "the held netlist of the run holds the four capacitors" -constraints ngspice -body {
    set folder [folder written]
    check $folder -corners tt
    set text [stub_read [file join $folder build srd_lpf1_held.spice]]
    llength [regexp -all -inline -line {^chold_\S+ +\S+ +(vss|vdd) +1e-09$} $text]
} -result 8

# ------------------------------------------------------------------------------
# Inputs that stop the check
# ------------------------------------------------------------------------------

foreach {name options message} {
    netlist  {-netlist nonetlist.spice}    "hold.tcl: netlist */nonetlist.spice does not exist"
    param    {-param noparam.param}        "hold.tcl: noparam.param does not exist"
    limits   {-limits nolimits.toml}       "hold.tcl: limits file nolimits.toml does not exist"
    corner   {-corners {tt nocorner}}      "hold.tcl: the limits file * has no corner nocorner"
    corners  {-corners {}}                 "hold.tcl: no corner is named"
} {
    test hold-input-$name "the check stops on a bad $name" -body {
        lassign [check [folder input-$name] {*}$options] code lines
        list $code [lindex $lines end]
    } -match glob -result [list 1 $message]
}

test hold-input-argument "an argument past the options stops the check" -body {
    set code [catch {exec tclsh [file join $root benches hold.tcl] -corners tt extra 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {hold.tcl: unexpected argument extra}}

test hold-input-net "a netlist without p6 stops the check before any run" -body {
    set folder [folder input-net]
    set path [stand_in $folder hold_stub.sp " p6 " " p7 "]
    lassign [check $folder -netlist $path] code lines
    list $code $lines [file exists [file join $folder build]]
} -match glob -result {1 {{hold.tcl: netlist */hold_stub.sp has no net p6 in srd_lpf1}} 0}

foreach {name text message} {
    garbled   ".param isb = 1.000000e-06\n.param ib_nom = 1 uA\n"   "hold.tcl: */srd_lpf1.param: no value of ib_nom"
    missing   ".param isb = 1.000000e-06\n"                         "hold.tcl: */srd_lpf1.param: no value of ib_nom"
    standby   ".param ib_nom = 1.000000e-06\n"                      "hold.tcl: */srd_lpf1.param: no value of isb"
    negative  ".param isb = 1e-06\n.param ib_nom = -1e-06\n"        "hold.tcl: */srd_lpf1.param: ib_nom is -1e-06, not a positive current"
    binary    "\x00\x01\x02\xff\xfe"                                "hold.tcl: */srd_lpf1.param: no value of ib_nom"
} {
    test hold-input-param-$name "a parameter file that is $name stops the check" -body {
        set folder [folder param-$name]
        stub_write [file join $folder srd_lpf1.param] $text
        lassign [check $folder] code lines
        list $code [lindex $lines end]
    } -match glob -result [list 1 $message]
}

test hold-input-nokit "a kit root without the library stops the check" -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join [temporaryDirectory] nokit]
    try {
        lassign [check [folder input-nokit]] code lines
    } finally {
        set env(PDK_ROOT) $saved
    }
    list $code [lindex $lines end]
} -match glob -result {1 {hold.tcl: model library */nokit/sky130A/libs.tech/combined/sky130.lib.spice does not exist}}

cleanupTests
