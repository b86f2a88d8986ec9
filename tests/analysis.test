# Hand analysis: the formulas against closed-form cases (numbers chosen so the
# square law, ro, gm, fT, Pelgrom and triode formulas give round results), and bad input.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root analysis formulas.tcl]
source [file join $root analysis kit.tcl]
source [file join $root lib ngspice.tcl]
# the hand analysis itself, without running it (its main runs only as a script)
source [file join $root analysis hand.tcl]

proc near {a b {rel 1e-9}} { expr {abs($a - $b) <= $rel * abs($b)} }

# Closed form: KP = 100 uA/V2, W/L = 10/2, Vov = 0.3 V -> Id = KP/2 (W/L) Vov^2 = 0.5*1e-4*5*0.09 = 22.5 uA
test hand-1 {square-law drain current} -body {
    near [hand::id_sat 1e-4 10 2 0.3] 22.5e-6
} -result 1
test hand-2 {W/L for a current, and back} -body {
    list [near [hand::wl_for 1e-4 22.5e-6 0.3] 5.0] [near [hand::vov_for 1e-4 5.0 22.5e-6] 0.3]
} -result {1 1}
# ro = 1/(lambda I): lambda 0.01 /V at 100 uA -> 1 MOhm
test hand-3 {output resistance ro = 1/(lambda I)} -body {
    near [hand::ro 0.01 100e-6] 1e6
} -result 1
# gm = 2 I / Vov: 100 uA at 0.5 V -> 400 uS; fT with Cgs 100 fF -> 400u/(2 pi 100f) = 636.6 MHz
test hand-4 {gm and fT} -body {
    list [near [hand::gm 100e-6 0.5] 400e-6] [near [hand::ft 400e-6 100e-15] 636.6198e6 1e-6]
} -result {1 1}
# Pelgrom: avt 8 mV um, WL 16 um2 -> sVt 2 mV; at Vov 0.4 V: 2*2m/0.4 = 1 %, beta term 0
test hand-5 {Pelgrom current sigma} -body {
    near [hand::sigma_id 8e-9 0 16e-12 0.4] 0.01
} -result 1
test hand-6 {triode resistance 1/(KP W/L Vov)} -body {
    near [hand::r_triode 1e-4 0.5 2.0] 1e4
} -result 1
test hand-7 {sizes round up to the layout grid} -body {
    list [hand::grid 1.01] [hand::grid 1.0] [hand::grid 0.421 0.01]
} -result {1.05 1 0.43}

# Output impedance budget: 1 MOhm || C at 100 kHz; C = 1/(2 pi f R) puts the pole at f,
# so |Z| = R / sqrt(2) there; at C = 0 |Z| is R
test hand-8 {output capacitance budget and |Z| of R || C} -body {
    set c [hand::c_budget 1e6 1e5]
    list [near $c 1.5915494e-12 1e-6] [near [hand::zout_at 1e6 $c 1e5] [expr {1e6 / sqrt(2.0)}] 1e-9] \
         [near [hand::zout_at 1e6 0.0 1e5] 1e6] [near [hand::zout_at 1e6 [expr {10 * $c}] 1e5] [expr {1e6 / sqrt(101.0)}] 1e-9]
} -result {1 1 1 1}
test hand-9 {output capacitance: an unknown topology, or the output-end switch on a rival that does not draw it, is refused} -body {
    list [catch {hand::out_caps b nowhere} m1] $m1 [catch {hand::out_caps a output} m2] $m2
} -match glob -result {1 {*topology 'nowhere' (rail or output)*} 1 {*output-end switch is drawn for rival b only*}}
test hand-10 {the sum of a capacitance dict} -body {
    near [hand::csum {x 1e-15 y 2e-15 z 3e-15}] 6e-15
} -result 1

# Off-state keepers on made-up kit numbers (every corner and L: kp 50 uA/V2, |Vth| 1.0 V): at
# W 0.42 and 5.0 V Ron = L / (0.42 x 50e-6 x 4.0) = 11905 Ohm per um of L; rmin = 5 us /
# (0.01 x 5 nF) / 2 = 50 kOhm needs L >= 4.2 um: 4.5 on the 0.5 um grid (4.0 gives 47.6 kOhm);
# at ss, 3.0 V the same L gives 4.5 / (0.42 x 50e-6 x 2.0) = 107.1 kOhm
proc keeper_kit {} {
    set k [dict create]
    foreach c {tt ff ss} { foreach t {0 27 40} { foreach l {1 2 4 8} {
        dict set k pfet $c $t $l kp 50e-6; dict set k pfet $c $t $l vth 1.0 } } }
    return $k
}
test hand-11 {the keeper: the shortest L on the 0.5 um grid whose Ron at the strongest corner meets rmin} -setup {
    set savekit [expr {[info exists ::kit::kit] ? $::kit::kit : ""}]
    set saved $::hand::d
    set ::kit::kit [keeper_kit]
    foreach {k v} {k_thalf 5e-6 k_zero_frac 0.01 k_cdl 5e-9 vdd_max 5.0 vdd_min 3.0 vdd_nom 3.3} { dict set ::hand::d $k $v }
} -body {
    hand::size_keeper
    set d $::hand::d
    list [dict get $d k_w] [dict get $d k_l] [near [dict get $d k_rmin] 5e4] \
        [near [dict get $d k_ron_strong] [expr {4.5 / (0.42 * 50e-6 * 4.0)}]] \
        [near [dict get $d k_ron_weak] [expr {4.5 / (0.42 * 50e-6 * 2.0)}]] \
        [expr {[hand::r_triode 50e-6 [expr {0.42 / 4.0}] 4.0] < [dict get $d k_rmin]}]
} -cleanup {
    set ::hand::d $saved; set ::kit::kit $savekit
} -result {0.42 4.5 1 1 1 1}
test hand-12 {the keeper: a zero-level limit no L up to 20 um meets is refused, naming what to change} -setup {
    set savekit [expr {[info exists ::kit::kit] ? $::kit::kit : ""}]
    set saved $::hand::d
    set ::kit::kit [keeper_kit]
    foreach {k v} {k_thalf 5e-6 k_zero_frac 0.0001 k_cdl 5e-9 vdd_max 5.0 vdd_min 3.0 vdd_nom 3.3} { dict set ::hand::d $k $v }
} -body {
    hand::size_keeper
} -cleanup {
    set ::hand::d $saved; set ::kit::kit $savekit
} -returnCodes error -match glob -result {*keeper needs L > 20 um*widen k_zero_frac or shorten k_thalf*}

# a made-up kit, nokit, stands for a kit that was never measured or installed
test bad-1 {a missing kit file names the file and the make target} -body {
    kit::load [file join $root build nokit kit.tcl]
} -returnCodes error -match glob -result "*kit file [file join $root build nokit kit.tcl] missing: run 'make kit'*"

test bad-2 {a missing model file is an error naming it} -setup {
    set saved $::ngspice::kitlib
    set ::ngspice::kitlib [file join $root build nokit sky130A libs.tech combined sky130.lib.spice]
} -body {
    ngspice::libline tt
} -cleanup {
    set ::ngspice::kitlib $saved
} -returnCodes error -match glob -result "*model file [file join $root build nokit sky130A libs.tech combined sky130.lib.spice] not found*"

# The rivals are chosen inside the hand analysis (hand::rivals, every one predicted by
# hand::table); its command line takes no rival. The one check is in hand::predict, so
# bad-3 and bad-4 call it: an unknown rival must stop it with its name, not run on into
# the sizing dict (which, without the check, stops on a missing key instead).
test bad-3 {an unknown rival is refused by the hand analysis, naming it: rival names are case-sensitive (the table's column A is rival a)} -body {
    hand::predict A
} -returnCodes error -match glob -result {*unknown rival 'A': the rivals are a b c*}

test bad-4 {hand::predict names the unknown rival} -body {
    hand::predict d
} -returnCodes error -match glob -result {*unknown rival 'd'*}

test bad-5 {an unknown bias rival is refused, naming it and the bias rivals} -body {
    hand::predict_bias bias_x
} -returnCodes error -match glob -result {*unknown bias rival 'bias_x': the bias rivals are bias_vi bias_vin bias_beta*}

# the command line: an option it does not know (there is no -rival) is refused before the
# kit is read; the kit and the parameter file are a made-up kit and a scratch file, so even
# without the option check the run would stop on the missing kit and write nothing
test bad-6 {hand.tcl has no rival option: an unknown option is refused, naming it and the known ones} -body {
    exec tclsh [file join $root analysis hand.tcl] -kit [file join $root build nokit kit.tcl] \
        -params [file join [temporaryDirectory] nokit_params.spice] -rival z 2>@1
} -returnCodes error -match glob -result {*unknown option '-rival' (use -kit, -params, -table)*}

test ngspice-1 {an Error line fails a run, with the deck named} -body {
    ngspice::check d.sp /tmp "Error: no such vector i(vm)"
} -returnCodes error -match glob -result {*ngspice failed on d.sp: Error: no such vector*}
test ngspice-2 {a gmin-stepping overflow that ngspice recovers from does not fail the run} -body {
    ngspice::check d.sp /tmp "Error: 2.29501e+159, 2 out of range for ^\nRESULT p1=1e-6"
} -result "Error: 2.29501e+159, 2 out of range for ^\nRESULT p1=1e-6"
test ngspice-3 {the same overflow with an aborted analysis fails} -body {
    ngspice::check d.sp /tmp "Error: 2.3e+159, 2 out of range for ^\nop simulation(s) aborted"
} -returnCodes error -match glob -result {*ngspice failed*}

cleanupTests
