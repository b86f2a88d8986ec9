# Monte Carlo bench: mismatch only (the kit's tt_mm section), fixed seeds. Each
# run draws new mismatch (mc_source) and repeats the DC bench's operating points
# (the 20 levels and the six single weights in both polarities, or with -sums all
# every one of the 63 sums); the amplitude-error, asymmetry and step rows are
# computed per run.
# Runs are split over parallel jobs, job j seeded SEED+j, so the set is the same
# on any machine. Rows: amp_err, asym, range with condition mc:tt_mm/3.3V/27C/<seed>-<run>.
#   tclsh bench/mc.tcl ?-cells ..? ?-runs N? ?-jobs N? ?-seed S?
source [file join [file dirname [info script]] dc.tcl]
namespace eval mc { variable opts }

proc mc::deck {cell c seed runs} {
    set ctl "setseed $seed\n"
    set ops [dc::control_ops [dict get $c vdd] [dict get $mc::opts -sums]]
    for {set r 0} {$r < $runs} {incr r} {
        # each op's RESULT line gets this run's prefix
        append ctl "mc_source\n" [string map [list "echo RESULT " "echo RESULT r${r}_"] $ops]
    }
    return [dc::deck $cell $c tt_mm $ctl]
}

proc mc::main {argv} {
    # -sums levels: the 20 levels and the single weights (CI); -sums all: every one of the 63
    set o [bench::options $argv {-runs 30 -seed 1000 -sums levels}]
    set mc::opts $o
    set c [bench::cond tt 3.3 27]
    set runs [dict get $o -runs]
    set nj [expr {min([dict get $o -jobs], $runs)}]
    foreach cell [dict get $o -cells] {
        set jobs {}; set split {}
        for {set j 0} {$j < $nj} {incr j} {
            set n [expr {$runs / $nj + ($j < $runs % $nj)}]
            set seed [expr {[dict get $o -seed] + $j}]
            lappend split $seed $n
            lappend jobs [list seed$seed [bench::write_deck $o mc $cell seed$seed [mc::deck $cell $c $seed $n]]]
        }
        puts "mc bench: $cell, $runs runs in [llength $jobs] jobs"
        set outs [bench::run_all $jobs [dict get $o -jobs] "mc $cell"]
        set rows {}
        foreach {seed n} $split {
            set r [ngspice::results [dict get $outs seed$seed]]
            for {set k 0} {$k < $n} {incr k} {
                set one [dict create]
                dict for {key v} $r { if {[regexp "^r${k}_(.*)" $key -> s]} { dict set one $s $v } }
                set f [dc::reduce $one]
                foreach row {amp_err asym range} {
                    lappend rows [list $row "mc:tt_mm/3.3V/27C/$seed-$k" [bench::num [dict get $f $row]] [spec::get $row unit]]
                }
            }
        }
        bench::write_results $o $cell mc $rows
        foreach row {amp_err asym} {
            set v [lmap x $rows { if {[lindex $x 0] ne $row} continue; lindex $x 2 }]
            set mean [expr {[tcl::mathop::+ {*}$v] / [llength $v]}]
            set sd [expr {sqrt([tcl::mathop::+ {*}[lmap x $v {expr {($x - $mean) ** 2}}]] / ([llength $v] - 1))}]
            puts [format "  mc %s %-8s n %d mean %.4g sigma %.4g worst %.4g" $cell $row [llength $v] $mean $sd [tcl::mathfunc::max {*}$v]]
        }
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mc::main $argv} msg]} { puts stderr "bench/mc.tcl: $msg"; exit 1 }
}
