# The list of figures not yet met (spec/unmet.tcl, verify/unmet.tcl) and the checker's use
# of it: a listed miss is printed and passes, an unlisted miss fails, a listed row that
# meets its limit fails as stale, a listed row measured worse than listed fails; the
# committed list loads, names real rows, and the README shows it as it is.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set unmet_root $root
source [file join $root verify unmet.tcl]
set checker [file join $root verify check.tcl]
set work [file join $root build tcltest-tmp unmet]
file mkdir $work

proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# A result set of cell adimpa_b: every row at a passing value, some overridden
proc results {dir over} {
    file delete -force [file join $dir adimpa_b]; file mkdir [file join $dir adimpa_b]
    foreach id [spec::ids] {
        set op [spec::get $id op]; set lim [spec::get $id limit]
        set v [expr {$op eq "<=" ? $lim - 0.1 * abs($lim) - 0.01 : ($op eq ">=" ? $lim + 0.1 * abs($lim) + 0.01 : 1.0)}]
        if {[dict exists $over $id]} { set v [dict get $over $id] }
        set fh [open [file join $dir adimpa_b [spec::get $id bench].tsv] a]
        puts $fh "$id\ttt/3.3V/27C\t$v\t[spec::get $id unit]"; close $fh
    }
}
proc check_with {list over} {
    set f [file join $::work list.tcl]; spit $f $list
    results $::work $over
    set rc [catch {exec tclsh $::checker -results $::work -cells adimpa_b -chosen adimpa_b -unmet $f \
                       -report [file join $::work r.md] 2>@1} out]
    list $rc $out
}
set entry {entry settle_1m_5u -cell adimpa_b -worst 6.0 -cond tt/3.3V/27C -target "make sim" -closes "issue 14"}

test unmet-1 {a listed miss passes the checker and is printed in the list block} -body {
    lassign [check_with $entry {settle_1m_5u 6.0}] rc out
    list $rc [string match "*with 1 listed miss*settle_1m_5u*" $out] [regexp {Figures not yet met.*1 row.*\n.*\n\s+settle_1m_5u\s+adimpa_b\s+<= 5.0 %\s+6.0 \(tt/3.3V/27C\)\s+6\s+issue 14} $out]
} -result {0 1 1}
test unmet-2 {the same miss, not listed, fails} -body {
    lassign [check_with "" {settle_1m_5u 6.0}] rc out
    list $rc [string match "*settle_1m_5u: worst 6*not on the list*" $out]
} -result {1 1}
test unmet-3 {a listed row that meets its limit fails: stale, remove it} -body {
    lassign [check_with $entry {settle_1m_5u 4.9}] rc out
    list $rc [string match "*settle_1m_5u: listed in spec/unmet.tcl but meets the limit now*stale*" $out]
} -result {1 1}
test unmet-4 {a listed miss measured worse than listed (past the tolerance) fails; within it passes} -body {
    # tolerance 0.1 x max(|5|, |6 - 5|) = 0.5
    lassign [check_with $entry {settle_1m_5u 6.6}] rc1 out1
    lassign [check_with $entry {settle_1m_5u 6.4}] rc2 out2
    list $rc1 [string match "*worse than the 6 listed*" $out1] $rc2
} -result {1 1 0}
test unmet-5 {a listed row with no number still fails} -body {
    lassign [check_with $entry {settle_1m_5u nan}] rc out
    list $rc [string match "*settle_1m_5u: bench 'edge' gave no number*" $out]
} -result {1 1}
test unmet-6 {a >= row: listed, stale and worse the other way round} -body {
    set e {entry zout_100k -cell adimpa_b -worst 0.07 -cond tt/3.3V/27C -target "make sim" -closes "issue 14"}
    # tolerance 0.1 x max(1, 0.93) = 0.1
    lassign [check_with $e {zout_100k 0.07}] r1
    lassign [check_with $e {zout_100k 1.01}] r2
    lassign [check_with $e {zout_100k -0.05}] r3
    list $r1 $r2 $r3
} -result {0 1 1}
test unmet-7 {an entry must name a row, every field, a figure that misses, once} -body {
    set l {}
    foreach bad {
        {entry nosuchrow -cell adimpa_b -worst 6 -cond c -target t -closes x}
        {entry settle_1m_5u -cell adimpa_b -worst 6 -cond c -target t}
        {entry settle_1m_5u -cell adimpa_b -worst 4 -cond c -target t -closes x}
        {entry psrr -cell adimpa_b -worst 4 -cond c -target t -closes x}
        {entry settle_1m_5u -cell adimpa_b -worst 6 -cond c -target t -closes x
         entry settle_1m_5u -cell adimpa_b -worst 7 -cond c -target t -closes x}
    } {
        set f [file join $::work bad.tcl]; spit $f $bad
        lappend l [expr {[catch {unmet::load $f} msg] ? [lindex [split $msg :] 0] : "loaded"}]
    }
    set l
} -result {spec/unmet.tcl spec/unmet.tcl spec/unmet.tcl spec/unmet.tcl spec/unmet.tcl}

# The CI wall time (project row ci_time, 60 min on 2 cores), judged by verify/unmet.tcl
proc ci {list seconds cores} {
    set f [file join $::work ci.tcl]; spit $f $list
    unmet::load $f
    lindex [unmet::ci_time $seconds $cores] 0
}
set ci_entry {entry ci_time -cell flow -worst 70 -cond "2 cores" -target ".ci/run" -closes "issue 12"}
# listed at 70 min: tolerance 0.1 x max(60, 10) = 6 min, so 4700 s (78.3 min) is worse than listed
test unmet-ci-1 {ci_time: just past 60 min on 2 cores fails unless listed; just inside passes; listed and met is stale} -body {
    list [ci "" 3601 2] [ci "" 3599 2] [ci $ci_entry 4100 2] [ci $ci_entry 3599 2] [ci $ci_entry 4700 2]
} -result {1 0 0 1 1}
test unmet-ci-2 {ci_time is judged on 2 cores only: another core count prints and passes} -body {
    set f [file join $::work ci.tcl]; spit $f ""
    unmet::load $f
    lassign [unmet::ci_time 9000 8] rc msg
    list $rc [string match "*not judged here*" $msg]
} -result {0 1}

test unmet-list-1 {the committed list loads and names rows and cells that exist} -body {
    set bad {}
    foreach e [unmet::load] {
        if {[dict get $e cell] ni {adimpa_b adimpa_b@pex flow}} { lappend bad "[dict get $e row]: cell [dict get $e cell]" }
        if {([dict get $e cell] eq "flow") != ([spec::get [dict get $e row] kind] eq "project")} { lappend bad "[dict get $e row]: cell/kind" }
    }
    set bad
} -result {}
test unmet-list-2 {the README's status shows the list as it is (tclsh verify/unmet.tcl readme)} -body {
    unmet::load
    set readme [slurp [file join $::root README.md]]
    set want [unmet::readme]
    expr {[string first $want $readme] >= 0 ? "current" : "README.md's block differs: paste the output of 'tclsh verify/unmet.tcl readme'"}
} -result current

test unmet-list-3 {the datasheet shows the list as it is (make datasheet)} -body {
    unmet::load
    set ds [slurp [file join $::root docs datasheet.md]]
    set want [join [lrange [split [unmet::readme] \n] 1 end-1] \n]
    expr {[string first $want $ds] >= 0 ? "current" : "docs/datasheet.md's list of figures not yet met differs: run make datasheet"}
} -result current

file delete -force $work
cleanupTests
