# The zout bench's reduction (bench/zout.tcl), without ngspice: from a synthetic
# set of RESULT values it must take the smallest |Zd| and the lowest Re(Zd) over
# the 40 settings, naming the setting; a NaN must give nan; the loop current
# must turn into Zd = -1/I - 102 Ohm with the right sign; a wrong frequency
# index and a deck/Tcl formula mismatch must stop it. The bench's self-test also
# measures known impedances in its place with ngspice (those tests fail, saying so,
# where ngspice is not on PATH), and must report a deck and reduction that agree with
# each other but carry the wrong sign.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# lib/ngspice.tcl reads PDK_ROOT when it is sourced; nothing here uses the kit
# (the self-test's decks have no kit parts), so a missing one is stood in for
# while sourcing and removed again, for the test files that follow.
set zt_pdk_set [expr {![info exists ::env(PDK_ROOT)]}]
if {$zt_pdk_set} { set ::env(PDK_ROOT) [file join $root build nokit] }
source [file join $root bench zout.tcl]
if {$zt_pdk_set} { unset ::env(PDK_ROOT) }

# The self-test runs ngspice: without it the test fails with this message (a check
# that cannot run is no pass, and no silent skip either)
proc zt_need_ngspice {} {
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH: the zout self-test cannot run (install it; make setup checks the tools)" }
}

# The loop current ngspice would print for a block impedance Zd = re + j im:
# I = -1 / (Zd + 102), as {real imag}
proc zt_current {re im} {
    set a [expr {$re + 102.0}]
    set d [expr {$a * $a + $im * $im}]
    list [expr {-$a / $d}] [expr {$im / $d}]
}
# A RESULT dict for every setting: Zd (re im) per point from zfun (a command
# called with the label, the point and the setting's index), the lowest Re and
# its frequency from refun; numbers printed as ngspice does (%g-like)
proc zt_results {zfun refun} {
    set r [dict create]
    set i 0
    foreach {label -} [zout::settings] {
        dict set r ${label}_np 41
        foreach {pt f} {dc 1E+03 100k 1E+05 1m 1E+06 lf 1E-03} {
            lassign [{*}$zfun $label $pt $i] re im
            lassign [zt_current $re $im] ir ii
            dict set r ${label}_f_$pt $f
            dict set r ${label}_ir_$pt [format %.6e $ir]
            dict set r ${label}_ii_$pt [format %.6e $ii]
            if {$pt eq "100k"} { dict set r ${label}_chk [format %.6e [expr {hypot($re, $im)}]] }
        }
        lassign [{*}$refun $label $i] re f
        dict set r ${label}_remin $re
        dict set r ${label}_fremin $f
        incr i
    }
    return $r
}
# |Zd| rises with the setting's index, except one planted minimum per point
proc zt_z {label pt i} {
    switch -- $pt/$label {
        100k/n35 { return {50e3 -20e3} }
        1m/p100  { return {30e3 0} }
        dc/p15   { return {100e3 -400e3} }
    }
    switch -- $pt {
        dc   { return [list [expr {1e6 + 1e3 * $i}] -2e6] }
        100k { return [list [expr {3e5 + 1e3 * $i}] -1e5] }
        1m   { return [list [expr {4e4 + 10 * $i}] -3e4] }
        lf   { return [list [expr {4e8 + 1e6 * $i}] 0] }
    }
}
proc zt_re {label i} {
    if {$label eq "p10"} { return {-5E+04 3.16228E+03} }
    return [list [expr {1e3 + $i}] 1E+07]
}

test zout-1 {the rows take the smallest |Zd| and the lowest Re over the settings, with the setting} -body {
    set rows [zout::reduce [zt_results zt_z zt_re]]
    list [dict get $rows zout_100k] [dict get $rows zout_re] [dict get $rows info_zout_1m] [dict get $rows info_zout_dc]
} -result {{0.0538516 n35 {}} {-50 p10 3162.28} {0.03 p100 {}} {0.412311 p15 {}}}

test zout-2 {a NaN in one setting makes its row nan, and only that row} -body {
    set r [zt_results zt_z zt_re]
    dict set r n20_remin nan
    dict set r p40_ir_1m -nan
    set rows [zout::reduce $r]
    list [lindex [dict get $rows zout_re] 0] [lindex [dict get $rows info_zout_1m] 0] \
        [lindex [dict get $rows zout_100k] 0] [lindex [dict get $rows info_zout_dc] 0]
} -result {nan nan 0.0538516 0.412311}

test zout-3 {the loop current becomes Zd = -1/I - 102 Ohm: sign and load subtraction} -body {
    # 1 MOhm - j 300 kOhm, and a pure 1 kOhm (the loop then carries -1/1102 A)
    lassign [zt_current 1e6 -3e5] ir ii
    lassign [zout::z $ir $ii] re im
    lassign [zout::z [expr {-1.0 / 1102}] 0] re2 im2
    # 1/I - 102 (the other sign) would give -Zd - 204: negative here
    list [format %.6g $re] [format %.6g $im] [format %.6g $re2] [format %.3g $im2] [zout::z 0 0] [zout::mag [zout::z nan 1e-9]]
} -result {1e+06 -300000 1000 0 {nan nan} nan}

test zout-4 {a negative block resistance comes out negative} -body {
    lassign [zt_current -2e5 1e4] ir ii
    format %.6g [lindex [zout::z $ir $ii] 0]
} -result -200000

test zout-5 {a point read at the wrong frequency stops the reduction, naming it} -body {
    set r [zt_results zt_z zt_re]
    dict set r p55_f_100k 1.25893E+05
    zout::reduce $r " test"
} -returnCodes error -match glob -result "*setting p55: point '100k' read at 1.25893E+05 Hz, not 1e5*"

test zout-6 {a setting without results stops the reduction, naming it} -body {
    set r [zt_results zt_z zt_re]
    dict unset r n75_remin
    zout::reduce $r
} -returnCodes error -match glob -result "*setting 75 uA neg: ngspice printed no n75_remin*"

test zout-7 {the deck's |Zd| and the Tcl one must agree: a deck with the other sign fails} -body {
    set r [zt_results zt_z zt_re]
    # what a deck computing 1/i(vm) - 102 would print for 100 uA pos
    lassign [zt_z p100 100k 39] re im
    dict set r p100_chk [expr {hypot(-$re - 204, -$im)}]
    zout::reduce $r
} -returnCodes error -match glob -result "*setting p100: |Zd(100 kHz)| from the deck's expression*"

test zout-8 {the deck drives VX with ac 1 and measures with the same formula} -body {
    set m [zout::measure p5 x.curves]
    list [string match "*VX lb lc 0 ac 1\n*" [zout::load]] [string match "*let z = -1/i(vm) - 102.0\n*" $m] \
        [string match "*ac dec 10 1e3 1e7\n*" $m] [string match "*ac lin 1 1e-3 1e-3\n*" $m]
} -result {1 1 1 1}

test zout-9 {self-test: known impedances in place of the block are measured as built} -body {
    zt_need_ngspice
    zout::selftest [dict create -out [file join [temporaryDirectory] zout]]
} -cleanup {
    file delete -force [file join [temporaryDirectory] zout]
} -result {}

# The fault the self-test is there for: the deck and the reduction both take the other
# sign, Zd = 1/i(vm) - 102 (i.e. -Zd - 204), so they agree with each other and the
# deck/Tcl cross-check of zout::per_setting passes; only the known impedances show it.
# Every Z moves by 204 Ohm along the real axis (about 2e-4 of |Z| at each point, past the
# self-test's 1e-4 tolerance) and the sign of Re
# flips: the lowest Re of 1 MOhm || 5 pF comes out near -1 MOhm at 1 kHz, that of
# -1 MOhm || 5 pF near -0.2 kOhm at 10 MHz.
# Every figure the self-test holds of both impedances must be reported (its own words:
# "<impedance>: <figure> = <got>, want <want>", or "... at <f> Hz, want ..." for where
# the lowest Re lies).
test zout-10 {self-test: a deck and reduction that agree on the wrong sign are reported, naming the impedance and the figure} -setup {
    rename ::zout::measure ::zout::measure_ok
    proc ::zout::measure {label curvedir} {
        set m [zout::measure_ok $label $curvedir]
        set w [string map {"let z = -1/i(vm)" "let z = 1/i(vm)"} $m]
        if {$w eq $m} { error "zout-10: zout::measure no longer has 'let z = -1/i(vm)': update the fault this test plants" }
        return $w
    }
    rename ::zout::z ::zout::z_ok
    proc ::zout::z {ir ii} {
        lassign [zout::z_ok $ir $ii] re im
        if {$re eq "nan"} { return {nan nan} }
        list [expr {-$re - 2 * $zout::rloop}] [expr {-$im}]
    }
} -cleanup {
    rename ::zout::measure {}; rename ::zout::measure_ok ::zout::measure
    rename ::zout::z {}; rename ::zout::z_ok ::zout::z
    file delete -force [file join [temporaryDirectory] zout-fault]
} -body {
    zt_need_ngspice
    set fails [zout::selftest [dict create -out [file join [temporaryDirectory] zout-fault]]]
    lmap f $fails { expr {[regexp {^(\w+: .*?) (=|at) .*, want } $f -> what op] ? "$what $op" : "unparsed: $f"} }
} -result {{pos: |Z(1e3 Hz)| =} {pos: |Z(1e5 Hz)| =} {pos: |Z(1e6 Hz)| =} {pos: |Z(1e-3 Hz)| =} {pos: lowest Re =} {pos: lowest Re at} {pos: row zout_re =} {neg: |Z(1e3 Hz)| =} {neg: |Z(1e5 Hz)| =} {neg: |Z(1e6 Hz)| =} {neg: |Z(1e-3 Hz)| =} {neg: lowest Re =} {neg: lowest Re at} {neg: row zout_re =}}

cleanupTests
