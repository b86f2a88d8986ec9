# Compliance bench: 100 uA code at 3.0 V; the series source VX raises the load
# voltage until the current falls 1 % below its value into 102 Ohm. Row:
# compliance = largest load voltage within 1 % (mV); also the load it allows.
#   tclsh bench/compliance.tcl ?-cells ..? ?-mode short|full? ?-jobs N?
source [file join [file dirname [info script]] lib.tcl]
namespace eval compliance { variable step 0.01 }

proc compliance::deck {cell c} {
    variable step
    set vdd [dict get $c vdd]
    set ctl [bench::alter_state $vdd [bench::bits 63] [bench::zeros] 0]
    append ctl "dc VX 0 $vdd $step\n"
    append ctl "let i0 = i(vm)\[0\]\nlet vx = v(lb) - v(lc)\n"
    # first VX where the current has fallen below 99 % of its VX = 0 value
    append ctl "meas dc vlim when i(vm)=\{0.99*i(vm)\[0\]\} fall=1\n"
    append ctl "echo RESULT i0=\$&i0 vlim=\$&vlim\n"
    return "[bench::head $cell $c][bench::dut $cell][bench::load][bench::logic_sources].control\n$ctl.endc\n.end\n"
}


proc compliance::main {argv} {
    set o [bench::options $argv]
    set vmin [lindex [lsort -real $spec::vdd_range] 0]
    foreach cell [dict get $o -cells] {
        set conds [lmap c [bench::conditions [dict get $o -mode] compliance] { dict set c vdd $vmin; set c }]
        set conds [lsort -unique $conds]
        set jobs [lmap c $conds { list [bench::cname $c] [bench::write_deck $o compliance $cell [bench::cname $c] [compliance::deck $cell $c]] }]
        puts "compliance bench: $cell, [llength $jobs] conditions"
        set outs [bench::run_all $jobs [dict get $o -jobs] "compliance $cell"]
        set rows {}
        foreach c $conds {
            set r [ngspice::results [dict get $outs [bench::cname $c]]]
            set i0 [dict get $r i0]
            # load voltage = VX + I*102 Ohm; if the current never fell 1 %, the sweep end is a lower bound
            set vx [expr {[dict exists $r vlim] && [string is double -strict [dict get $r vlim]] ? [dict get $r vlim] : [dict get $c vdd]}]
            set vl [expr {($vx + $i0 * 102.0) * 1000}]
            lappend rows [list compliance [bench::cname $c] [bench::num $vl] mV]
            lappend rows [list info_rload_max [bench::cname $c] [bench::num [expr {$vl / 1000.0 / $i0 / 1000.0}]] kOhm]
        }
        bench::write_results $o $cell compliance $rows
        bench::summary "compliance $cell" $rows
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compliance::main $argv} msg]} { puts stderr "bench/compliance.tcl: $msg"; exit 1 }
}
