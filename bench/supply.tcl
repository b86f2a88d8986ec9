# Supply bench: I(VDD) with the bridge off (standby, bias running) and at the
# 5, 50 and 100 uA codes. Rows: standby (uA), supply_ratio = (I(VDD) - bias)/|Iload|,
# bias = the standby current, but no more than the standby row's limit: current a
# rival burns with the bridge off beyond what the statement of work allows the bias is not bias.
#   tclsh bench/supply.tcl ?-cells ..? ?-mode short|full? ?-jobs N?
source [file join [file dirname [info script]] lib.tcl]
namespace eval supply { variable codes {5 50 100} }

proc supply::deck {cell c} {
    variable codes
    set vdd [dict get $c vdd]
    # the states in one DC sweep (bench::op_sweep_sources): off, then each code both ways
    set states [list [list [list [bench::zeros] [bench::zeros] 1] {off i(VDD)}]]
    foreach ua $codes {
        foreach pol {p n} {
            set m [bench::bits [bench::level_mask $ua]]
            set pos [expr {$pol eq "p" ? $m : [bench::zeros]}]
            set neg [expr {$pol eq "n" ? $m : [bench::zeros]}]
            lappend states [list [list $pos $neg 0] [list s$pol$ua i(VDD) l$pol$ua i(vm)]]
        }
    }
    return "[bench::head $cell $c][bench::dut $cell][bench::load][bench::op_sweep_sources $vdd $states].control\n[bench::op_sweep_ctl $states].endc\n.end\n"
}

proc supply::reduce {r} {
    variable codes
    # ngspice gives the current into the source's + node: the supply delivers -i(VDD)
    set stb [expr {-[dict get $r off]}]
    set bias [expr {min($stb, [spec::get standby limit] * 1e-6)}]
    set ratio 0.0
    foreach ua $codes {
        foreach pol {p n} {
            set x [expr {(-[dict get $r s$pol$ua] - $bias) / abs([dict get $r l$pol$ua])}]
            if {$x > $ratio} { set ratio $x }
        }
    }
    return [list [expr {$stb * 1e6}] $ratio]
}

proc supply::main {argv} {
    set o [bench::options $argv]
    foreach cell [dict get $o -cells] {
        set conds [bench::conditions [dict get $o -mode] supply]
        set jobs [lmap c $conds { list [bench::cname $c] [bench::write_deck $o supply $cell [bench::cname $c] [supply::deck $cell $c]] }]
        puts "supply bench: $cell, [llength $jobs] conditions"
        set outs [bench::run_all $jobs [dict get $o -jobs] "supply $cell"]
        set rows {}
        foreach c $conds {
            lassign [supply::reduce [ngspice::results [dict get $outs [bench::cname $c]]]] stb ratio
            lappend rows [list standby [bench::cname $c] [bench::num $stb] uA] [list supply_ratio [bench::cname $c] [bench::num $ratio] x]
        }
        bench::write_results $o $cell supply $rows
        bench::summary "supply $cell" $rows
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {supply::main $argv} msg]} { puts stderr "bench/supply.tcl: $msg"; exit 1 }
}
