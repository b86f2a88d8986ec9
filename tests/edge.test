# The edge bench's reduction (bench/edge.tcl) on synthetic waveforms: edges are timed
# against the DC levels given, a wrong-polarity excursion and an overshoot past 110 %
# lengthen the edge, an edge that never settles counts its whole state, and the 1 MHz
# row is the worst half-period mean against its DC level after the first period.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root bench edge.tcl]

# samples {t i 0} every dt from ta to tb of a function of t
proc wave {ta tb dt f} {
    set pts {}
    for {set k 0} {$ta + $k * $dt <= $tb + 1e-15} {incr k} {
        set t [expr {$ta + $k * $dt}]
        lappend pts [list $t [apply [list t $f] $t] 0.0]
    }
    return $pts
}
proc ns {x} { format %.1f [expr {$x * 1e9}] }

test edge-1 {a linear ramp 0 -> 1 over 100 ns: 10-90 % is 80 ns} -body {
    set p [wave 0 1e-6 1e-9 {expr {min(1.0, max(0.0, ($t - 100e-9) / 100e-9))}}]
    lassign [edge::edge_time $p 0 1e-6 0.0 1.0] tm ok
    list [ns $tm] $ok
} -result {80.0 1}
test edge-2 {a falling exponential (tau 10 ns): 10-90 % is tau ln 9} -body {
    set p [wave 0 1e-6 0.1e-9 {expr {$t < 100e-9 ? 1.0 : exp(-($t - 100e-9) / 10e-9)}}]
    lassign [edge::edge_time $p 0 1e-6 1.0 0.0] tm ok
    list [ns $tm] $ok
} -result [list [format %.1f [expr {10 * log(9)}]] 1]
test edge-3 {an overshoot to 140 % that decays (tau 100 ns) counts until it is back under 110 %} -body {
    # 0 -> 1 at 100 ns in 1 ns, then 1 + 0.4 exp(-(t-101n)/100n): under 1.1 after 100 ln 4 = 138.6 ns
    set p [wave 0 2e-6 0.5e-9 {expr {$t < 100e-9 ? 0.0 : ($t < 101e-9 ? 1.4 * ($t - 100e-9) / 1e-9 : 1.0 + 0.4 * exp(-($t - 101e-9) / 100e-9))}}]
    lassign [edge::edge_time $p 0 2e-6 0.0 1.0] tm ok
    list [expr {$tm > 135e-9 && $tm < 145e-9}] $ok
} -result {1 1}
test edge-4 {a wrong-polarity spike before the edge starts the clock} -body {
    # -0.5 for 20 ns from 100 ns, then a 10 ns ramp to 1 at 200 ns: 100 ns .. ~209 ns
    set p [wave 0 1e-6 0.5e-9 {expr {$t >= 100e-9 && $t < 120e-9 ? -0.5 : ($t < 200e-9 ? 0.0 : min(1.0, ($t - 200e-9) / 10e-9))}}]
    lassign [edge::edge_time $p 0 1e-6 0.0 1.0] tm ok
    list [expr {$tm > 105e-9}] $ok
} -result {1 1}
test edge-5 {settling to the wrong level (outside 90..110 % of the DC step) is not settled: the whole state counts} -body {
    set p [wave 0 1e-6 1e-9 {expr {$t < 100e-9 ? 0.0 : 1.2}}]
    lassign [edge::edge_time $p 0 1e-6 0.0 1.0] tm ok
    list [expr {$tm > 890e-9}] $ok
} -result {1 0}
test edge-6 {an edge that never leaves the old level is not settled} -body {
    set p [wave 0 1e-6 1e-9 {expr {0.0}}]
    lassign [edge::edge_time $p 0 1e-6 0.0 1.0] tm ok
    list [ns $tm] $ok
} -result {1000.0 0}
test edge-7 {the same waveform timed against the level it reached at 250 ns passes, against its DC level fails} -body {
    # a slow tail: 0 -> 0.8 fast, then creeping to 1.0 with tau 1 us (the case the old bench hid)
    set p [wave 0 1e-6 1e-9 {expr {$t < 10e-9 ? 0.0 : 0.8 + 0.2 * (1 - exp(-($t - 10e-9) / 1e-6))}}]
    set at250 [lindex [lmap q $p { expr {abs([lindex $q 0] - 250e-9) < 0.5e-9 ? [lindex $q 1] : [continue]} }] 0]
    lassign [edge::edge_time $p 0 1e-6 0.0 $at250] t1 ok1
    lassign [edge::edge_time $p 0 1e-6 0.0 1.0] t2 ok2
    list [expr {$t1 < 50e-9}] [expr {$t2 > 50e-9}]
} -result {1 1}

test settle-1 {the 1 MHz row: the worst half-period mean after the first period, against the DC levels} -body {
    # a square wave +1/-1 (500 ns halves from t0) whose third half-period delivers 1.06
    set states [edge::states square 5]
    set t0 $edge::t0
    set p [wave 0 [expr {$t0 + 12 * 500e-9}] 1e-9 {
        set k [expr {int(floor(($t - $edge::t0) / 500e-9))}]
        expr {$t < $edge::t0 ? 0.0 : ($k % 2 ? -1.0 : ($k == 2 ? 1.06 : 1.0))}
    }]
    set e [edge::settle_1m $p $states {off 0.0 p 1.0 n -1.0}]
    expr {abs($e - 0.06) < 0.004}
} -result 1
test settle-2 {the first period is not held (it starts from the bridge-off state)} -body {
    set states [edge::states square 5]
    set p [wave 0 [expr {$edge::t0 + 12 * 500e-9}] 1e-9 {
        set k [expr {int(floor(($t - $edge::t0) / 500e-9))}]
        expr {$t < $edge::t0 ? 0.0 : ($k % 2 ? -1.0 : ($k == 0 ? 1.5 : 1.0))}
    }]
    expr {[edge::settle_1m $p $states {off 0.0 p 1.0 n -1.0}] < 0.004}
} -result 1
test states-1 {the square wave is 6 periods of +code/-code, 500 ns each; the step deck off/+/off/-/off of 1 us} -body {
    list [llength [edge::states square 5]] [lsort -unique [lmap s [edge::states square 5] { lindex $s 1 }]] \
         [lmap s [edge::states steps 100] { edge::state_name [lindex $s 0] }]
} -result {12 500e-9 {p off n off}}

cleanupTests
