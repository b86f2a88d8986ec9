# bench/out_caps.tcl: its two checks on made-up numbers (no ngspice run). The budget is
# the largest pulled-output capacitance that leaves |Z| >= 1 MOhm at 100 kHz (1.5915 pF);
# the hand analysis is held to the simulation within 2x either way.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench out_caps.tcl]

set B [hand::c_budget 1e6 1e5]
test ocap-1 {the budget is 1 / (2 pi 100 kHz 1 MOhm)} -body {
    expr {abs($B / 1.5915494e-12 - 1) < 1e-6}
} -result 1
# just past the budget on one item while the rest pass, in either order; at the budget passes
test ocap-2 {one pulled output just past the budget fails, whichever place it takes} -body {
    set past [expr {$B * 1.001}]
    list [lindex [ocap::budget_verdict [list [list 20e-15 p5 OUTN] [list $past p100 OUTN] [list 30e-15 n5 OUTP]] $B] 0] \
         [lindex [ocap::budget_verdict [list [list $past p100 OUTN] [list 20e-15 p5 OUTN]] $B] 0] \
         [lindex [ocap::budget_verdict [list [list 20e-15 p5 OUTN] [list $B p100 OUTN]] $B] 0]
} -result {0 0 1}
test ocap-3 {the verdict names the largest pulled output, in either order (max, not min)} -body {
    list [lindex [ocap::budget_verdict {{20e-15 p5 OUTN} {30e-15 n100 OUTP}} $B] 1] \
         [lindex [ocap::budget_verdict {{30e-15 n100 OUTP} {20e-15 p5 OUTN}} $B] 1]
} -match glob -result {{largest 30 fF (n100, OUTP)*} {largest 30 fF (n100, OUTP)*}}
test ocap-4 {no pulled output, a NaN, a zero or a negative capacitance fails} -body {
    list [lindex [ocap::budget_verdict {} $B] 0] [lindex [ocap::budget_verdict {{nan p5 OUTN}} $B] 0] \
         [lindex [ocap::budget_verdict {{0 p5 OUTN}} $B] 0] [lindex [ocap::budget_verdict {{-1e-15 p5 OUTN}} $B] 0] \
         [lindex [ocap::budget_verdict {{20e-15 p5 OUTN} {garbled p100 OUTN}} $B] 0]
} -result {0 0 0 0 0}
# ratio: hand 20 fF; 2x either way is the edge
test ocap-5 {sim against hand: just inside 2x passes, just past fails, on each side} -body {
    list [lindex [ocap::ratio_verdict {40e-15} 20e-15 2.0] 0] [lindex [ocap::ratio_verdict {40.1e-15} 20e-15 2.0] 0] \
         [lindex [ocap::ratio_verdict {10e-15} 20e-15 2.0] 0] [lindex [ocap::ratio_verdict {9.9e-15} 20e-15 2.0] 0]
} -result {1 0 1 0}
test ocap-6 {the ratio takes the largest pulled output, in either order: one past 2x among passing ones fails} -body {
    list [lindex [ocap::ratio_verdict {20e-15 41e-15} 20e-15 2.0] 0] [lindex [ocap::ratio_verdict {41e-15 20e-15} 20e-15 2.0] 0] \
         [lindex [ocap::ratio_verdict {25e-15 30e-15} 20e-15 2.0] 1] [lindex [ocap::ratio_verdict {30e-15 25e-15} 20e-15 2.0] 1]
} -match glob -result {0 0 {*simulated 30 fF*} {*simulated 30 fF*}}
test ocap-7 {an empty or garbled list fails the ratio check} -body {
    list [lindex [ocap::ratio_verdict {} 20e-15 2.0] 0] [lindex [ocap::ratio_verdict {nan} 20e-15 2.0] 0] \
         [lindex [ocap::ratio_verdict {0} 20e-15 2.0] 0]
} -result {0 0 0}
test ocap-8 {the pulled output is OUTN at a + code and OUTP at a - code} -body {
    list [ocap::pulled p100] [ocap::pulled n5]
} -result {OUTN OUTP}
test ocap-9 {a missing or garbled ngspice figure stops the bench, naming it} -body {
    list [catch {ocap::need {p5_vp 3.2} p5_vn "adimpa_b tt op"} m1] [string match "*printed no p5_vn*" $m1] \
         [catch {ocap::need {p5_vp garbled} p5_vp "adimpa_b tt op"} m2] [string match "*p5_vp is not a number*" $m2] \
         [ocap::need {p5_vp 3.2} p5_vp "adimpa_b tt op"]
} -result {1 1 1 1 3.2}
cleanupTests
