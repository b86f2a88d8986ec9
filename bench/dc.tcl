# DC bench: every one of the 63 weight sums in both polarities, the 20 levels,
# and the off state, by operating points. Rows: range, amp_err, amp_abs, gain_abs, asym,
# drift (from the 0/27/40 C runs of a corner and supply).
#   tclsh bench/dc.tcl ?-cells ..? ?-mode short|full? ?-jobs N?
source [file join [file dirname [info script]] lib.tcl]
namespace eval dc {}

# The weight masks: all 63 sums, or (for Monte Carlo) the 20 levels and the six single weights
proc dc::masks {which} {
    if {$which eq "all"} { for {set m 1} {$m < 64} {incr m} { lappend l $m }; return $l }
    set l {1 2 4 8 16 32}
    for {set ua 5} {$ua <= 100} {incr ua 5} { lappend l [bench::level_mask $ua] }
    return [lsort -integer -unique $l]
}

# The states of the deck, each printing its load current: every weight mask of 'which' in
# both polarities, then the off state (bench::op_sweep_sources)
proc dc::states {which} {
    set l {}
    foreach m [dc::masks $which] {
        foreach pol {p n} {
            set pos [expr {$pol eq "p" ? [bench::bits $m] : [bench::zeros]}]
            set neg [expr {$pol eq "n" ? [bench::bits $m] : [bench::zeros]}]
            lappend l [list [list $pos $neg 0] [list $pol$m i(vm)]]
        }
    }
    lappend l [list [list [bench::zeros] [bench::zeros] 1] {off i(vm)}]
}

# Control text: one DC sweep over the states, printing RESULT <state>=<load current> per
# state; prefix goes before each name (mc: r<k>_)
proc dc::control_ops {which {prefix ""}} { bench::op_sweep_ctl [dc::states $which] $prefix }

# The deck: the sweep's logic sources and a control text (default: every sum)
proc dc::deck {cell c {section ""} {ctl ""} {which all}} {
    if {$ctl eq ""} { set ctl [dc::control_ops $which] }
    set src [bench::op_sweep_sources [dict get $c vdd] [dc::states $which]]
    return "[bench::head $cell $c $section][bench::dut $cell][bench::load]$src.control\n$ctl.endc\n.end\n"
}

# From a dict state -> current (A), the per-condition figures (in row units);
# amp_err is over every sum that was run.
proc dc::reduce {r} {
    set g [expr {[dict get $r p63] / 100e-6}]    ;# one gain calibration at +100 uA
    # amp: relative to the calibrated gain (row amp_err); abs: to the nominal weights (amp_abs)
    set amp 0.0; set abs 0.0
    for {set m 1} {$m < 64} {incr m} {
        if {![dict exists $r p$m]} continue
        set nominal [expr {[bench::mask_ua $m] * 1e-6}]
        foreach pol {p n} sign {1 -1} {
            set i [expr {$sign * [dict get $r $pol$m]}]
            set amp [expr {max($amp, abs($i / ($g * $nominal) - 1.0) * 100)}]
            set abs [expr {max($abs, abs($i / $nominal - 1.0) * 100)}]
        }
    }
    set asym 0.0; set step 0.0
    set prev(p) 0.0; set prev(n) 0.0
    for {set ua 5} {$ua <= 100} {incr ua 5} {
        set m [bench::level_mask $ua]
        set ip [dict get $r p$m]; set in [expr {-[dict get $r n$m]}]
        set a [expr {abs($ip - $in) / (($ip + $in) / 2.0) * 100}]
        if {$a > $asym} { set asym $a }
        foreach pol {p n} i [list $ip $in] {
            set e [expr {abs(($i - $prev($pol)) / ($g * 5e-6) - 1.0)}]
            if {$e > $step} { set step $e }
            set prev($pol) $i
        }
    }
    return [dict create amp_err $amp amp_abs $abs asym $asym range $step gain_abs [expr {abs($g - 1) * 100}] gain $g \
                off_ua [expr {abs([dict get $r off]) * 1e6}]]
}

# Drift: full-scale change over 0..40 C against 27 C, per corner and supply
proc dc::drift_rows {gains} {
    set rows {}
    dict for {key g27} $gains {
        lassign $key corner vdd temp
        if {$temp != 27} continue
        set worst ""
        foreach t {0 40} {
            if {![dict exists $gains [list $corner $vdd $t]]} continue
            set d [expr {([dict get $gains [list $corner $vdd $t]] / $g27 - 1) * 100}]
            if {$worst eq "" || abs($d) > abs($worst)} { set worst $d }
        }
        if {$worst ne ""} { lappend rows [list drift "$corner/${vdd}V/0-40C" [bench::num [expr {abs($worst)}]] %] }
    }
    return $rows
}

proc dc::conditions {mode} {
    set cs [bench::conditions $mode dc]
    # the drift row needs 0 and 40 C beside 27 C: every form that runs tt/3.3V/27C (typ,
    # short, pex) runs tt/3.3V at 0 and 40 C too (the full form has them)
    foreach t {0 40} {
        set c [bench::cond tt 3.3 $t]
        if {[bench::cond tt 3.3 27] in $cs && $c ni $cs} { lappend cs $c }
    }
    return $cs
}

proc dc::main {argv} {
    set o [bench::options $argv]
    foreach cell [dict get $o -cells] {
        set jobs {}
        foreach c [dc::conditions [dict get $o -mode]] {
            lappend jobs [list [bench::cname $c] [bench::write_deck $o dc $cell [bench::cname $c] [dc::deck $cell $c]]]
        }
        puts "dc bench: $cell, [llength $jobs] conditions"
        set outs [bench::run_all $jobs [dict get $o -jobs] "dc $cell"]
        set rows {}; set gains [dict create]
        foreach c [dc::conditions [dict get $o -mode]] {
            set name [bench::cname $c]
            set f [dc::reduce [ngspice::results [dict get $outs $name]]]
            foreach row {range amp_err amp_abs gain_abs asym} {
                lappend rows [list $row $name [bench::num [dict get $f $row]] [spec::get $row unit]]
            }
            dict set gains [list [dict get $c corner] [dict get $c vdd] [dict get $c temp]] [dict get $f gain]
        }
        lappend rows {*}[dc::drift_rows $gains]
        bench::write_results $o $cell dc $rows
        bench::summary "dc $cell" $rows
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dc::main $argv} msg]} { puts stderr "bench/dc.tcl: $msg"; exit 1 }
}
