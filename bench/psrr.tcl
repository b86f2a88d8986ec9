# PSRR bench: .ac with 1 V on the supply, the +100 uA code tied to VDD (logic
# high follows the supply, as it would on chip). Row: psrr = 20 log10(|dIload/dVDD|
# x 1 V / 100 uA) at 1 kHz (dB; more negative is better; reported, no limit).
#   tclsh bench/psrr.tcl ?-cells ..? ?-mode short|full? ?-jobs N?
source [file join [file dirname [info script]] lib.tcl]
namespace eval psrr { variable f 1e3 }

proc psrr::deck {cell c} {
    variable f
    set src ""
    foreach n {C1 C2 C3 C4 C5 C6} { append src "V$n $n VDD 0\n" }
    foreach n {C1I C2I C3I C4I C5I C6I OFF} { append src "V$n $n 0 0\n" }
    set ctl "op\nlet idc = i(vm)\necho RESULT idc=\$&idc\nac lin 1 $f $f\nlet g = mag(i(vm))\necho RESULT gac=\$&g\n"
    return "[bench::head $cell $c][bench::dut $cell "VDD VDD 0 {vdd} ac 1"][bench::load]$src.control\n$ctl.endc\n.end\n"
}

proc psrr::main {argv} {
    set o [bench::options $argv]
    foreach cell [dict get $o -cells] {
        set conds [bench::conditions [dict get $o -mode] psrr]
        set jobs [lmap c $conds { list [bench::cname $c] [bench::write_deck $o psrr $cell [bench::cname $c] [psrr::deck $cell $c]] }]
        puts "psrr bench: $cell, [llength $jobs] conditions"
        set outs [bench::run_all $jobs [dict get $o -jobs] "psrr $cell"]
        set rows {}
        foreach c $conds {
            set r [ngspice::results [dict get $outs [bench::cname $c]]]
            set db [expr {20 * log10(max(1e-30, [dict get $r gac]) / 100e-6)}]
            lappend rows [list psrr [bench::cname $c] [bench::num $db] dB]
        }
        bench::write_results $o $cell psrr $rows
        bench::summary "psrr $cell" $rows
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {psrr::main $argv} msg]} { puts stderr "bench/psrr.tcl: $msg"; exit 1 }
}
