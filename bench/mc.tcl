# Monte Carlo bench: mismatch only (the kit's tt_mm section), fixed seeds. Each
# run draws new mismatch (mc_source) and repeats the DC bench's operating points
# (the 20 levels and the six single weights in both polarities, or with -sums all
# every one of the 63 sums); the amplitude-error, asymmetry and step rows are
# computed per run, and the absolute gain and amplitude rows (the gain's spread is the
# bias resistor's and the mirrors' mismatch).
# Run k (0 .. N-1) is seeded SEED+k before its mc_source, whichever job runs it, so
# the set of runs is the same for any -jobs and on any machine (it was per job before,
# and the figures moved with the core count). Rows: amp_err, amp_abs, gain_abs, asym, range with
# condition mc:tt_mm/3.3V/27C/<seed of the run>.
#   tclsh bench/mc.tcl ?-cells ..? ?-runs N? ?-jobs N? ?-seed S?
source [file join [file dirname [info script]] dc.tcl]
namespace eval mc { variable opts }

# One job's deck: the runs with the given seeds, each reseeded before its mismatch draw
proc mc::deck {cell c seeds} {
    set ctl ""
    set which [dict get $mc::opts -sums]
    set r 0
    foreach seed $seeds {
        # each state's RESULT line gets this run's prefix
        append ctl "setseed $seed\nmc_source\n" [dc::control_ops $which r${r}_]
        incr r
    }
    return [dc::deck $cell $c tt_mm $ctl $which]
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
        # run k goes to job k mod nj; its seed is SEED+k
        for {set j 0} {$j < $nj} {incr j} {
            set seeds {}
            for {set k $j} {$k < $runs} {incr k $nj} { lappend seeds [expr {[dict get $o -seed] + $k}] }
            lappend split job$j $seeds
            lappend jobs [list job$j [bench::write_deck $o mc $cell job$j [mc::deck $cell $c $seeds]]]
        }
        puts "mc bench: $cell, $runs runs in [llength $jobs] jobs"
        set outs [bench::run_all $jobs [dict get $o -jobs] "mc $cell"]
        set rows {}
        foreach {job seeds} $split {
            set r [ngspice::results [dict get $outs $job]]
            for {set k 0} {$k < [llength $seeds]} {incr k} {
                set seed [lindex $seeds $k]
                set one [dict create]
                dict for {key v} $r { if {[regexp "^r${k}_(.*)" $key -> s]} { dict set one $s $v } }
                set f [dc::reduce $one]
                foreach row {amp_err amp_abs gain_abs asym range} {
                    lappend rows [list $row "mc:tt_mm/3.3V/27C/$seed" [bench::num [dict get $f $row]] [spec::get $row unit]]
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
