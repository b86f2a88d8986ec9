# Two runs of the benches compared figure by figure (verify/compare_results.tcl): what a cut
# of CI time did to the numbers. A figure moves within its tolerance (1 % of the larger of
# its row's limit and itself) or it fails; a figure dropped from the second run or without a
# number on one side fails; the largest move per bench is found whatever the order.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 none
source [file join $root verify compare_results.tcl]
set cli [file join $root verify compare_results.tcl]
set work [file join $root build tcltest-tmp compare]
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
# a run: dict {cell bench row cond} -> value
proc run_of {args} {
    set d [dict create]
    foreach {row cond v} $args { dict set d [list adimpa_b [spec::get $row bench] $row $cond] $v }
    return $d
}
proc verdicts {res} { lmap r [dict get $res rows] { list [lindex $r 0 2] [lindex $r 5] } }

test compare-1 {the tolerance is 1 % of the larger of the limit and the figure} -body {
    list [cmpres::tol edge_5u 40.0] [cmpres::tol edge_5u 800.0] [cmpres::tol rout 250.0] [cmpres::tol zout_re -5000.0] \
        [cmpres::tol psrr -30.0] [cmpres::tol info_fund 100.0]
} -result {0.5 8.0 2.5 50.0 0.3 1.0}

test compare-2 {a move just inside the tolerance passes, just past fails, either way} -body {
    set a [run_of edge_5u tt/3.3V/27C 40.0 rout tt/3.3V/27C 250.0]
    set r {}
    foreach {e r2} {40.49 250 39.51 250 40.51 250 39.49 250 40 252.4 40 247.4} {
        set v [verdicts [cmpres::compare $a [run_of edge_5u tt/3.3V/27C $e rout tt/3.3V/27C $r2]]]
        # the verdict of the figure that moved
        lappend r [lindex [lsearch -inline -index 0 $v [expr {$r2 == 250 ? "edge_5u" : "rout"}]] 1]
    }
    set r
} -result {ok ok past past ok past}

test compare-3 {the largest move of a bench is found in either order of the figures} -body {
    set a [run_of edge_5u tt/3.3V/27C 40.0 edge_100u tt/3.3V/27C 40.0]
    set b1 [run_of edge_5u tt/3.3V/27C 40.1 edge_100u tt/3.3V/27C 40.4]
    set b2 [run_of edge_5u tt/3.3V/27C 40.4 edge_100u tt/3.3V/27C 40.1]
    set w1 [dict get [cmpres::compare $a $b1] worst edge]
    set w2 [dict get [cmpres::compare $a $b2] worst edge]
    # the same runs with the rows' order turned
    set w3 [dict get [cmpres::compare [run_of edge_100u tt/3.3V/27C 40.0 edge_5u tt/3.3V/27C 40.0] \
                                      [run_of edge_100u tt/3.3V/27C 40.4 edge_5u tt/3.3V/27C 40.1]] worst edge]
    list [lindex $w1 0 2] [format %.2f [lindex $w1 1]] [lindex $w2 0 2] [format %.2f [lindex $w2 1]] [lindex $w3 0 2]
} -result {edge_100u 0.80 edge_5u 0.80 edge_100u}

test compare-4 {a figure dropped from B, or a number on one side only, fails; a new one in B is listed, not failed; NaN on both sides is the same} -body {
    set a [run_of edge_5u tt/3.3V/27C 40.0 edge_100u tt/3.3V/27C nan asym tt/3.3V/27C 0.1 range tt/3.3V/27C 0.1]
    set b [run_of edge_5u tt/3.3V/27C 40.0 edge_100u tt/3.3V/27C nan asym tt/3.3V/27C nan amp_err tt/3.3V/27C 0.2]
    set res [cmpres::compare $a $b]
    lassign [cmpres::report $res t] nbad text
    list [lsort [verdicts $res]] $nbad [string match "*1 figure(s) only run B gives (new): adimpa_b/dc/amp_err/tt/3.3V/27C*" $text]
} -result {{{amp_err new} {asym {no number}} {edge_100u ok} {edge_5u ok} {range dropped}} 2 1}

test compare-5 {the command line exits 1 past a tolerance, 0 within, 2 on a results line it cannot read or no figure} -body {
    file delete -force $work
    spit [file join $work a adimpa_b dc.tsv] "row\tcondition\tmeasured\tunit\nasym\ttt/3.3V/27C\t0.5\t%\n"
    spit [file join $work b adimpa_b dc.tsv] "row\tcondition\tmeasured\tunit\nasym\ttt/3.3V/27C\t0.509\t%\n"
    spit [file join $work c adimpa_b dc.tsv] "row\tcondition\tmeasured\tunit\nasym\ttt/3.3V/27C\t0.52\t%\n"
    spit [file join $work d adimpa_b dc.tsv] "row\tcondition\tmeasured\nasym\ttt/3.3V/27C\t0.5\n"
    set r {}
    foreach b {b c d e} {
        lappend r [catch {exec tclsh $cli -a [file join $work a] -b [file join $work $b] -cells adimpa_b 2>@1} out opt]
        lappend r [expr {[dict exists $opt -errorcode] && [lindex [dict get $opt -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opt -errorcode] 2] : 0}]
    }
    set r
} -result {0 0 1 1 1 2 1 2}

file delete -force $work
cleanupTests
