# ==============================================================================
# generator.test    Layout generator inputs, good and broken
# ==============================================================================

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
configure {*}$argv

testConstraint magic [expr {[auto_execok magic] ne ""}]

test generator-tool "magic is installed" -body {
    expr {[auto_execok magic] ne ""}
} -result 1

# Runs the generator on a sizes file and its devices file, and gives the
# exit code, whether a GDS was written and the generator's own message.
proc generate {sizes devices} {
    global root
    set folder [file join [temporaryDirectory] case-[incr ::case]]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} [list srd_expander.dict $sizes srd_expander.devices $devices] {
        if {$text ne "none"} {
            set channel [open [file join $folder $name] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set code [catch {
        exec env LAYOUT_SIZES=[file join $folder srd_expander.dict] LAYOUT_GDS=$folder \
            LAYOUT_MAG=[file join $folder mag] \
            magic -dnull -noconsole -rcfile $rcfile [file join $root layout srd_expander.tcl] < /dev/null 2>@1
    } output]
    set message ""
    regexp -line {^srd_expander: .*$} $output message
    return [list $code [file exists [file join $folder srd_expander.gds]] $message]
}

set sizes {pair_n    {w 6.25  l 4.00  nf 1}
pair_p    {w 16.04  l 4.00  nf 1}
shift_n   {w 2.50  l 16.00  nf 1}
shift_p   {w 6.42  l 16.00  nf 1}
stack_n   {w 2.50  l 16.00  nf 1}
stack_p   {w 6.42  l 16.00  nf 1}
mirror_n  {w 6.25  l 4.00  nf 1}
mirror_p  {w 16.04  l 4.00  nf 1}
follow_n  {w 25.00  l 16.00  nf 2}
sink_n    {w 25.00  l 16.00  nf 2}
}

set devices {XPB   mirror_p  pfet  ibias ibias vdd vdd
XPS   mirror_p  pfet  bn ibias vdd vdd
XM7   stack_n   nfet  bn bn n5 vss
XM5   pair_n    nfet  n5 n5 vss vss
XM6   pair_p    pfet  p6 p6 vdd vdd
XM8   stack_p   pfet  bp bp p6 p6
XNS   mirror_n  nfet  bp n5 vss vss
XMF   follow_n  nfet  vdd vcap vin vss
XNF   sink_n    nfet  vin n5 vss vss
XPT1  mirror_p  pfet  gp p6 vdd vdd
XPT2  mirror_p  pfet  gp p6 vdd vdd
XM3   shift_n   nfet  gp bn vin vss
XM4   shift_p   pfet  vin bp gp gp
XNB1  mirror_n  nfet  vin n5 vss vss
XNB2  mirror_n  nfet  vin n5 vss vss
XM1   pair_n    nfet  out vin vss vss
XM2   pair_p    pfet  out gp vdd vdd
XF1   pair_n    nfet  fb vin vss vss
XF2   pair_p    pfet  fb gp vdd vdd
}

test generator-good "the default sizes draw" -constraints magic -body {
    lrange [generate $sizes $devices] 0 1
} -result {0 1}

foreach {name broken_sizes broken_devices pattern} [list \
    sizes-missing    none                                           $devices  "*sizes file*missing*" \
    devices-missing  $sizes                                         none      "*devices file*missing*" \
    role-missing     [string map {"stack_p   \{w 6.42  l 16.00  nf 1\}\n" ""} $sizes] $devices "*has no role stack_p*" \
    width-garbled    [string map {"w 6.25  l 4.00  nf 1\}\npair_p" "w 6.2x  l 4.00  nf 1\}\npair_p"} $sizes] $devices "*bad w*" \
    line-garbled     "$sizes\nshift_n w 4\n"                        $devices  "*garbled*" \
    fingers-missing  [string map {"shift_p   \{w 6.42  l 16.00  nf 1\}" "shift_p   \{w 6.42  l 16.00\}"} $sizes] $devices "*has no nf*" \
    fingers-zero     [string map {"shift_p   \{w 6.42  l 16.00  nf 1\}" "shift_p   \{w 6.42  l 16.00  nf 0\}"} $sizes] $devices "*bad nf*" \
    device-kind      $sizes  [string map {"XM1   pair_n    nfet" "XM1   pair_n    nmos"} $devices] "*bad device kind*" \
    device-extra     $sizes  "$devices\nXM9   pair_n    nfet  out vin vss vss\n" "*the rows place*" \
    device-short     $sizes  "$devices\nXM9   pair_n    nfet  out vin vss\n"     "*garbled*" \
    vdd-unfed        $sizes  [string map {"vdd vdd\n" "well well\n"} $devices] "*channel needs vdd*" \
] {
    test generator-$name "a broken input ($name) stops with no GDS" -constraints magic -body {
        lassign [generate $broken_sizes $broken_devices] code written message
        list $code $written [string match $pattern $message]
    } -result {1 0 1}
}

cleanupTests
