# verify/layout_lib.test -- tcltest of the pure-Tcl parts of layout/lib (no Magic):
# netlist/params reading, finger and resistor-chain net assignment, track packing, the
# common-centroid placement of the source arrays.
#   tclsh verify/layout_lib.test
# (Named *.test so tests/all.tcl can run it if it is moved to tests/.)
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach f {common.tcl devices.tcl router.tcl bridge.tcl stack.tcl} { source [file join $root layout lib $f] }

test evalexpr-1 {plain numbers and spice suffixes} -body {
    list [layout::evalexpr 2 {}] [layout::evalexpr 1.5u {}] [layout::evalexpr 3meg {}] [layout::evalexpr 1e-3 {}]
} -result {2.0 1.5e-6 3000000.0 0.001}
test evalexpr-2 {brace expression, names case-insensitive, functions kept} -body {
    layout::evalexpr {{A_wn*nfu + sqrt(k4)}} {a_wn 2 nfu 3 k4 4}
} -result 8.0
test evalexpr-3 {exponent is not a name} -body {
    layout::evalexpr {{2e-3*k}} {k 1000}
} -result 2.0
test evalexpr-4 {unknown parameter is an error} -body {
    layout::evalexpr {{nosuch*2}} {}
} -returnCodes error -match glob -result {*nosuch*not defined*}
test tokens-1 {braces with spaces stay one token} -body {
    layout::spice_tokens {X1 a b c d model W = {a * b} L=2}
} -result {X1 a b c d model {W={a * b}} L=2}
test params-1 {every parameter of params.spice evaluates to a number} -body {
    set p [layout::params]
    set bad {}
    dict for {k v} $p { if {![string is double -strict $v]} { lappend bad $k } }
    list [expr {[dict size $p] > 10}] $bad
} -result {1 {}}
test subckt-1 {bias_vi: ports, devices, sizes evaluated from params.spice} -body {
    set p [layout::params]
    set s [layout::subckt bias_vi]
    set d [layout::device $s XOIA]
    list [dict get $s ports] [expr {[dict get $d w] == [dict get $p oa_wi]}] \
        [dict get $d nets] [dict get $d nf]
} -result {{VDD VSS VREF ISNK} 1 {da VREF tail VSS} 1}
test subckt-2 {adimpa_logic: continuation lines, 40 ports (OFFB the last), 74 devices} -body {
    set s [layout::subckt adimpa_logic]
    list [llength [dict get $s ports]] [lindex [dict get $s ports] end] [llength [dict get $s devices]]
} -result {40 OFFB 74}
test fingers-1 {ABBA input pair shares the tail} -body {
    layout::finger_nets [layout::subckt bias_vi] {XOIA XOIB XOIB XOIA}
} -result {{VREF X X VREF} {da tail og tail da}}
test fingers-2 {NAND stack + inverter in one diffusion} -body {
    layout::finger_nets [layout::subckt adimpa_logic] {XNA1 XNB1 XNI1}
} -result {{C1 OFFB ENB1} {ENB1 m1 VSS EN1}}
test fingers-3 {a pattern that cannot share is an error} -body {
    layout::finger_nets [layout::subckt bias_vi] {XOT XOLA}
} -returnCodes error -match glob -result {*cannot share*}
test reschain-1 {bias_vi resistors in series order} -body {
    layout::res_chain [layout::subckt bias_vi] {XR3 XR1 XR4 XR2}
} -result {{XR1 X r1} {XR2 r1 r2} {XR3 r2 r3} {XR4 r3 VSS}}
test tracks-1 {disjoint spans share a track, overlapping ones do not} -body {
    set span {{0 A} {0 1} {0 B} {5 6} {0 C} {0.5 2}}
    layout::assign_tracks {A C B} $span 0 {} 0.8
} -result {A 0 C 1 B 0}
test tracks-2 {an up-stub net goes below a conflicting down-stub net} -body {
    set span {{0 A} {0 1} {0 B} {5 6}}
    layout::assign_tracks {A B} $span 0 {B A} 0.8
} -result {B 0 A 1}
test tracks-3 {a constraint cycle is an error} -body {
    set span {{0 A} {0 1} {0 B} {5 6}}
    layout::assign_tracks {A B} $span 0 {A B B A} 0.8
} -returnCodes error -match glob -result {*cycle*}
test tracks-4 {at a pitch under 0.5 an ordered pair keeps a free track between them} -body {
    set span {{0 A} {0 1} {0 B} {5 6}}
    layout::assign_tracks {A B} $span 0 {B A} 0.8 2
} -result {B 0 A 2}
# the NMOS source array of rival B: 80 fingers of 12 devices and the reference, 9 x 9
proc cc_b {{chunk 4}} {
    set sub [layout::subckt adimpa_b]
    set lower {}
    foreach d [dict get $sub devices] { if {[regexp {^XMN[NP]\d+B$} [dict get $d name]]} { lappend lower [dict get $d name] } }
    list $sub [layout::cc_positions $sub XMND2 [layout::bridge_order $lower] 9 9 $chunk]
}
test cc-1 {reference in the centre, every position point-symmetric} -body {
    lassign [cc_b] sub rows
    set pos [concat {*}$rows]
    set bad 0
    for {set p 0} {$p < 81} {incr p} { if {[lindex $pos $p] ne [lindex $pos [expr {80 - $p}]]} { incr bad } }
    list [lindex $pos 40] $bad [llength $pos]
} -result {XMND2 0 81}
test cc-2 {each device gets exactly its nf fingers} -body {
    lassign [cc_b 1] sub rows
    set n [dict create]
    foreach x [concat {*}$rows] { dict incr n $x }
    set bad {}
    dict for {d c} $n { if {$d ne "XMND2" && $c != [dict get [layout::device $sub $d] nf]} { lappend bad $d } }
    list $bad [dict get $n XMND2]
} -result {{} 1}
test cc-3 {fingers that do not fill the grid are an error} -body {
    set sub [layout::subckt adimpa_b]
    layout::cc_positions $sub XMND2 {XMNN6B XMNP6B} 9 9
} -returnCodes error -match glob -result {*fingers + reference != 9 x 9*}
test free-1 {nearest free point outside blocked intervals} -body {
    list [layout::free_point {{1 3}} 0 10 1.5] [layout::free_point {{1 3} {3.05 9}} 0 10 6] \
         [layout::free_point {{0 10}} 0 10 5]
} -result {0.95 9.05 {}}
cleanupTests
