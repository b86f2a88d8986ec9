# Operating points of many states in one DC sweep (bench/lib.tcl, bench::op_sweep_sources):
# the select source VSEL steps through the states and each logic input holds state k's
# level about VSEL = k. The dc, supply, edge-level and Monte Carlo benches read their
# operating points this way; the sweep must give the currents an 'op' per state gives,
# whatever state came before, and a state's levels must sit on the right inputs.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root bench lib.tcl]
set work [file join $root build tcltest-tmp sweep]

test sweep-1 {each input's pwl holds its bit of state k from k-0.4 to k+0.4, at VDD or 0; each state prints its vectors at its index, with the prefix} -body {
    set states [list [list {{1 0 0 0 0 0} {0 0 0 0 0 0} 0} {}] [list {{0 0 0 0 0 0} {0 0 0 0 0 1} 0} {}] \
                     [list {{0 0 0 0 0 0} {0 0 0 0 0 0} 1} {off i(VDD) l i(vm)}]]
    set s [bench::op_sweep_sources 3.3 $states]
    set lines [split [string trim $s] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 12] [lindex $lines 13] \
        [bench::op_sweep_ctl $states] [bench::op_sweep_ctl [lrange $states 2 2] r1_]
} -result [list 14 {VSEL sel 0 0} {BVC1 C1 0 V=pwl(V(sel), -0.4, 3.3, 0.4, 3.3, 0.6, 0, 1.4, 0, 1.6, 0, 2.4, 0)} \
    {BVC6I C6I 0 V=pwl(V(sel), -0.4, 0, 0.4, 0, 0.6, 3.3, 1.4, 3.3, 1.6, 0, 2.4, 0)} \
    {BVOFF OFF 0 V=pwl(V(sel), -0.4, 0, 0.4, 0, 0.6, 0, 1.4, 0, 1.6, 3.3, 2.4, 3.3)} \
    "dc VSEL 0 2 1\nlet opv = i(VDD)\[2\]\necho RESULT off=\$&opv\nlet opv = i(vm)\[2\]\necho RESULT l=\$&opv\n" \
    "dc VSEL 0 0 1\nlet opv = i(VDD)\[0\]\necho RESULT r1_off=\$&opv\nlet opv = i(vm)\[0\]\necho RESULT r1_l=\$&opv\n"]

# a deck head of rival B at tt/3.3V/27C that needs no kit measurement (bench::head reads
# build/kit/kit.tcl for the resistor tempco; at 27 C it is 1 within 0.5 %, set to 1 here)
proc head {} {
    return "* sweep.test: adimpa_b at tt/3.3V/27C\n[ngspice::libline tt]\n.include \"[file join $::root netlist schematic adimpa_b.spice]\"\n.param vdd=3.3\n.param rtc=1\n.temp 27\n.option savecurrents=0\n"
}
test sweep-2 {rival B at tt: the sweep's load and supply currents equal an op per state to 1e-4, a state after full scale and after off alike} -body {
    file delete -force $work
    set o [dict create -out $work]
    set z [bench::zeros]
    set m5 [bench::bits [bench::level_mask 5]]; set m100 [bench::bits 63]
    # 5 uA is visited after off and again after -100 uA: the sweep's path must not matter
    set states [list [list $z $z 1] [list $m5 $z 0] [list $z $m100 0] [list $m5 $z 0] [list $m100 $z 0]]
    set names {off p5a n100 p5b p100}
    set named [lmap n $names st $states { list $st [list $n i(vm) s$n i(VDD)] }]
    set sweep "[head][bench::dut adimpa_b][bench::load][bench::op_sweep_sources 3.3 $named].control\n[bench::op_sweep_ctl $named].endc\n.end\n"
    set ctl ""
    foreach n $names st $states { append ctl [bench::alter_state 3.3 {*}$st] "op\necho RESULT $n=\$&i(vm) s$n=\$&i(VDD)\n" }
    set ops "[head][bench::dut adimpa_b][bench::load][bench::logic_sources].control\n$ctl.endc\n.end\n"
    set outs [bench::run_all [list [list sweep [bench::write_deck $o sweep adimpa_b sweep $sweep]] \
                                   [list ops [bench::write_deck $o sweep adimpa_b ops $ops]]] 2 "sweep.test"]
    set a [ngspice::results [dict get $outs sweep]]
    set b [ngspice::results [dict get $outs ops]]
    set bad {}
    foreach n $names {
        foreach k [list $n s$n] {
            set x [dict get $a $k]; set y [dict get $b $k]
            # the off state's load current is leakage (1e-16 A): held in absolute terms
            if {abs($x - $y) > max(1e-4 * abs($y), 1e-12)} { lappend bad "$k: sweep $x, op $y" }
        }
    }
    list [dict size $a] [dict size $b] $bad [expr {abs([dict get $a p5a] - 5e-6) < 1e-6 && abs([dict get $a p100] - 100e-6) < 20e-6}] \
        [expr {[dict get $a n100] < 0}]
} -result {10 10 {} 1 1}

file delete -force $work
cleanupTests
