# Rout bench: at each of the 20 levels and both polarities, the load voltage is
# stepped +/-0.2 V by the series source VX; Rout = 0.4 V / |dI|. Row: rout (MOhm).
#   tclsh bench/rout.tcl ?-cells ..? ?-mode short|full? ?-jobs N?
source [file join [file dirname [info script]] lib.tcl]
namespace eval rout { variable dv 0.2 }

proc rout::deck {cell c} {
    variable dv
    set vdd [dict get $c vdd]
    set states {}; set labels {}
    for {set ua 5} {$ua <= 100} {incr ua 5} {
        set m [bench::bits [bench::level_mask $ua]]
        foreach pol {p n} {
            set pos [expr {$pol eq "p" ? $m : [bench::zeros]}]
            set neg [expr {$pol eq "n" ? $m : [bench::zeros]}]
            lappend states [list [list $pos $neg 0] {}]
            lappend labels $pol$ua
        }
    }
    # one nested DC sweep: VX over its two points inside each state of the select source
    # (bench::op_sweep_sources), so point 2k is state k at -dv and 2k+1 at +dv; the
    # difference is taken inside ngspice, at full precision
    set ctl "dc VX -$dv $dv [expr {2 * $dv}] VSEL 0 [expr {[llength $states] - 1}] 1\n"
    set k 0
    foreach lab $labels {
        append ctl "let di = abs(i(vm)\[[expr {2 * $k + 1}]\] - i(vm)\[[expr {2 * $k}]\])\necho RESULT $lab=\$&di\n"
        incr k
    }
    # reltol 1e-5: at 260 MOhm the 0.4 V step moves 100 uA by 1.5 nA (1.5e-5), below the
    # default convergence tolerance (1e-3): points converged 0.3-0.5 nA off the rest then set
    # the worst of the 40 settings (203 against 260 MOhm on the extracted netlist, hh/3.0V/40C,
    # with an op per setting as in one sweep); 1e-5 resolves every setting, in the same time
    return "[bench::head $cell $c].options reltol=1e-5\n[bench::dut $cell][bench::load][bench::op_sweep_sources $vdd $states].control\n$ctl.endc\n.end\n"
}

proc rout::reduce {r} {
    variable dv
    set worst ""
    for {set ua 5} {$ua <= 100} {incr ua 5} {
        foreach pol {p n} {
            set di [dict get $r ${pol}${ua}]
            set ro [expr {$di > 0 ? 2 * $dv / $di / 1e6 : 1e9}]
            if {$worst eq "" || $ro < $worst} { set worst $ro }
        }
    }
    return $worst
}

proc rout::main {argv} {
    set o [bench::options $argv]
    foreach cell [dict get $o -cells] {
        set conds [bench::conditions [dict get $o -mode] rout]
        set jobs [lmap c $conds { list [bench::cname $c] [bench::write_deck $o rout $cell [bench::cname $c] [rout::deck $cell $c]] }]
        puts "rout bench: $cell, [llength $jobs] conditions"
        set outs [bench::run_all $jobs [dict get $o -jobs] "rout $cell"]
        set rows [lmap c $conds { list rout [bench::cname $c] [bench::num [rout::reduce [ngspice::results [dict get $outs [bench::cname $c]]]]] MOhm }]
        bench::write_results $o $cell rout $rows
        bench::summary "rout $cell" $rows
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rout::main $argv} msg]} { puts stderr "bench/rout.tcl: $msg"; exit 1 }
}
