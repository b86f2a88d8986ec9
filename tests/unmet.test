# The list of what is not yet met or built (spec/unmet.tcl, verify/unmet.tcl) and its use
# by the checker, the unit-test runner and make test's closing print: a listed miss is
# printed and passes, an unlisted miss fails, a listed row that meets its limit fails as
# stale, a listed row measured worse than listed fails; unmeasured rows, unbuilt cells and
# faults, and failing tests are listed until they are measured, built or pass, then stale;
# bad input stops with an error naming the entry; the committed list loads, holds the
# statement's five options, and the README and the datasheet show it as it is.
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
set entry {miss settle_1m_5u -cell adimpa_b -worst 6.0 -cond tt/3.3V/27C -target "make sim" -closes "a common-mode loop"}

test unmet-1 {a listed miss passes the checker and is printed in the list block} -body {
    lassign [check_with $entry {settle_1m_5u 6.0}] rc out
    list $rc [string match "*with 1 listed miss*settle_1m_5u*" $out] [regexp {\n\s+miss\s+settle_1m_5u\s+adimpa_b\s+<= 5.0 %\s+6.0 \(tt/3.3V/27C\)\s+this run 6\s+a common-mode loop\n\n1 listed \(1 miss, 0 unmeasured, 0 unbuilt, 0 failing\)} $out]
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
    set e {miss zout_100k -cell adimpa_b -worst 0.07 -cond tt/3.3V/27C -target "make sim" -closes "stiff bias lines"}
    # tolerance 0.1 x max(1, 0.93) = 0.1
    lassign [check_with $e {zout_100k 0.07}] r1
    lassign [check_with $e {zout_100k 1.01}] r2
    lassign [check_with $e {zout_100k -0.05}] r3
    list $r1 $r2 $r3
} -result {0 1 1}
test unmet-7 {bad input stops with an error that names the list, the entry and the fix} -body {
    set l {}
    foreach {bad want} {
        {miss nosuchrow -cell adimpa_b -worst 6 -cond c -target t -closes x}            {*nosuchrow*not a row*}
        {miss settle_1m_5u -cell adimpa_b -worst 6 -cond c -target t}                   {*settle_1m_5u*-closes is missing*}
        {miss settle_1m_5u -cell adimpa_b -worst 4 -cond c -target t -closes x}          {*settle_1m_5u*meets the limit*}
        {miss settle_1m_5u -cell adimpa_b -worst six -cond c -target t -closes x}        {*settle_1m_5u*not a number*}
        {miss settle_1m_5u -cell adimpa_b -worst NaN -cond c -target t -closes x}        {*settle_1m_5u*not a number*}
        {miss psrr -cell adimpa_b -worst 4 -cond c -target t -closes x}                  {*psrr*no limit*}
        {miss settle_1m_5u -cell adimpa_b -worst 6 -cond c -target t -closes "see Issue #14"} {*settle_1m_5u*issue number*}
        {miss settle_1m_5u -cell adimpa_b -worst 6 -cond c -target t -closes x -colour red} {*settle_1m_5u*unknown field '-colour'*}
        {miss settle_1m_5u -cell adimpa_b -worst 6 -cond c -target t -closes}            {*settle_1m_5u*pairs*}
        {miss settle_1m_5u -cell adimpa_b -worst 6 -cond c -target t -closes x
         miss settle_1m_5u -cell adimpa_b -worst 7 -cond c -target t -closes x}          {*settle_1m_5u*listed twice*}
        {entry settle_1m_5u -cell adimpa_b -worst 6 -cond c -target t -closes x}        {*unknown kind of entry 'entry'*kinds: miss unmeasured unbuilt failing*}
        {unmeasured u1 -rows {range bogus} -cell adimpa_b@pex -conds pex -target t -closes x} {*u1*bogus*}
        {unmeasured u1 -rows {range} -cell adimpa_b@pex -conds nosuchset -target t -closes x} {*u1*nosuchset*not a condition set*}
        {unmeasured u1 -rows {range} -conds pex -target t -closes x}                     {*u1*-cell is missing*}
        {unbuilt o1 -what "an option" -closes x}                                         {*o1*either*-cell*-fault*}
        {unbuilt o1 -what "an option" -cell c1 -fault f1 -closes x}                      {*o1*either*-cell*-fault*}
        {unbuilt o1 -cell c1 -closes x}                                                  {*o1*-what is missing*}
        {failing t-1 -file tests/nosuch.test -closes x}                                  {*t-1*does not exist*}
        {failing t-1 -file spec/spec.tcl -closes x}                                      {*t-1*tests/NAME.test*}
    } {
        set f [file join $::work bad.tcl]; spit $f $bad
        set rc [catch {unmet::load $f} msg]
        lappend l [expr {$rc && [string match "$f: entry*" $msg] || [string match "$f: unknown kind*" $msg] ? [string match $want $msg] : "loaded: $msg"}]
    }
    set l
} -result [lrepeat 19 1]

test unmet-8 {each kind loads; the block prints each under its kind and ends with the count} -body {
    set f [file join $::work kinds.tcl]
    spit $f {
miss settle_1m_5u -cell adimpa_b -worst 6 -cond tt/3.3V/27C -target "make sim" -closes "a loop"
unmeasured u1 -rows {range asym} -cell adimpa_b@pex -conds pex -target "make pex-check" -closes "the dc bench extracted"
unbuilt o1 -cell adimpa_nosuchcell -what "an option" -closes "the cell"
unbuilt f1 -fault nosuchfault -what "a fault" -closes "the fault"
failing spec-1 -file tests/spec.test -closes "the fix"
}
    unmet::load $f
    set b [unmet::block]
    list [llength $unmet::entries] [llength [unmet::of unbuilt]] \
        [regexp {miss\s+settle_1m_5u} $b] [regexp {unmeasured\s+u1\s+adimpa_b@pex\s+set pex\s+rows range,asym} $b] \
        [regexp {unbuilt\s+o1\s+cell adimpa_nosuchcell} $b] [regexp {unbuilt\s+f1\s+fault nosuchfault} $b] \
        [regexp {failing\s+spec-1\s+tests/spec.test} $b] [lindex [split $b \n] end]
} -result {5 2 1 1 1 1 1 {5 listed (1 miss, 1 unmeasured, 2 unbuilt, 1 failing)}}

test unmet-9 {an empty list prints (none) and 0 listed} -body {
    set f [file join $::work none.tcl]; spit $f "# nothing"
    unmet::load $f
    lrange [split [unmet::block] \n] end-1 end
} -result {{  (none)} {0 listed}}

# unmeasured rows: the checker judges an entry whose cell it checks
proc results_at {dir cell conds {rows {range amp_err}}} {
    file delete -force [file join $dir $cell]; file mkdir [file join $dir $cell]
    foreach id [spec::ids] {
        set op [spec::get $id op]; set lim [spec::get $id limit]
        set v [expr {$op eq "<=" ? $lim - 0.1 * abs($lim) - 0.01 : ($op eq ">=" ? $lim + 0.1 * abs($lim) + 0.01 : 1.0)}]
        set fh [open [file join $dir $cell [spec::get $id bench].tsv] a]
        foreach c [expr {$id in $rows ? $conds : {tt/3.3V/27C}}] { puts $fh "$id\t$c\t$v\t[spec::get $id unit]" }
        close $fh
    }
}
test unmet-10 {unmeasured: listed while one condition of the set is missing, stale (and failed) once every one is measured} -body {
    set e {unmeasured u1 -rows {range amp_err} -cell adimpa_b -conds pex -target "make pex-check" -closes "the dc bench on the layout"}
    set f [file join $::work list.tcl]; spit $f $e
    set all {tt/3.3V/27C ll/5.0V/0C hh/3.0V/40C sf/5.0V/0C}
    set r {}
    foreach conds [list [lrange $all 0 2] $all [lrange $all 1 end]] {
        results_at $::work adimpa_b $conds
        set rc [catch {exec tclsh $::checker -results $::work -cells adimpa_b -chosen adimpa_b -unmet $f -report [file join $::work r.md] 2>@1} out]
        lappend r $rc [regexp {list entry u1 \(adimpa_b\): every row it names is now measured} $out]
    }
    set r
} -result {0 0 1 1 0 0}

test unmet-11 {unmeasured: the short set counts a bench's extra conditions for the rows they are run for, and -mc 1 wants Monte Carlo runs} -body {
    set e [dict create kind unmeasured id u cell x rows {edge_100u} conds short mc 0]
    set short [unmet::conds_of short edge_100u]
    set d [dict create edge_100u [lmap c $short {list $c 1.0 edge}]]
    set r [list [llength $short] [llength [unmet::conds_of short edge_5u]] [lindex [unmet::judge_unmeasured $e $d] 0]]
    dict set d edge_100u [lrange [dict get $d edge_100u] 0 end-1]
    lappend r [lindex [unmet::judge_unmeasured $e $d] 0]
    set e [dict create kind unmeasured id u cell x rows {asym} conds typ mc 1]
    set d [dict create asym {{tt/3.3V/27C 0.1 dc}}]
    lappend r [lindex [unmet::judge_unmeasured $e $d] 0]
    dict lappend d asym {mc:tt_mm/3.3V/27C/1-0 0.2 mc}
    lappend r [lindex [unmet::judge_unmeasured $e $d] 0]
} -result [list [expr {[llength [dict get $spec::sets short]] + 1}] [llength [dict get $spec::sets short]] stale listed listed stale]

test unmet-12 {unbuilt: a cell is listed until its schematic exists and every figure measured on it passes; a fault until the run holds it caught} -setup {
    set saved $::unmet_root
    set fake [file join $::work fakeroot]
    file delete -force $fake; file mkdir [file join $fake netlist sg]
} -body {
    set ::unmet_root $fake
    set e [dict create kind unbuilt id o cell adimpa_opt fault "" what x closes y]
    set res [file join $fake results]
    set r [list [lindex [unmet::judge_unbuilt $e $res] 0]]
    spit [file join $fake netlist sg adimpa_opt.spice] ".subckt adimpa_opt a b\n.ends\n"
    lappend r [lindex [unmet::judge_unbuilt $e $res] 0]
    file mkdir [file join $res adimpa_opt]
    spit [file join $res adimpa_opt dc.tsv] "asym\ttt/3.3V/27C\t1.2\t%\n"
    lappend r [lindex [unmet::judge_unbuilt $e $res] 0]
    spit [file join $res adimpa_opt dc.tsv] "asym\ttt/3.3V/27C\t0.2\t%\n"
    lappend r [lindex [unmet::judge_unbuilt $e $res] 0]
    set e [dict create kind unbuilt id f cell "" fault lvs_w_just_past what x closes y]
    lappend r [lindex [unmet::judge_unbuilt $e "" {{fault {layout fault lvs_w_just_past: lvs} fail {}}}] 0]
    lappend r [lindex [unmet::judge_unbuilt $e "" {{lvs {lvs_w_just_past} pass {}}}] 0]
    lappend r [lindex [unmet::judge_unbuilt $e "" {{fault {layout fault lvs_w_just_past: lvs} pass {}}}] 0]
} -cleanup {
    set ::unmet_root $saved
    file delete -force $fake
} -result {listed listed listed stale listed listed stale}

test unmet-13 {make test's closing print: a stale unbuilt fault fails it and is recorded as a failed check; listed ones pass} -setup {
    set saved $unmet::file
    set led [file join $::work ledger]; file delete -force $led; file mkdir $led
} -body {
    set f [file join $::work f.tcl]
    spit $f {unbuilt f1 -fault planted_x -what "a fault" -closes "the fault planted"}
    unmet::load $f
    spit [file join $led faults.tsv] "fault\tlayout fault planted_y: lvs\tpass\t\n"
    set r [list [lindex [unmet::print_run $led] 0]]
    spit [file join $led faults.tsv] "fault\tlayout fault planted_x: lvs\tpass\t\n"
    lassign [unmet::print_run $led] rc text
    lappend r $rc [regexp {\^ STALE: planted fault planted_x is built and caught} $text]
} -cleanup {
    unmet::load $saved
} -result {0 1 1}

# failing tests: tests/all.tcl in a scratch tree with a test file of its own
proc scratch_tree {listtext testtext} {
    set d [file join $::work tree]
    file delete -force $d
    foreach sub {tests spec verify} { file mkdir [file join $d $sub] }
    file copy [file join $::root tests all.tcl] [file join $d tests]
    file copy [file join $::root spec spec.tcl] [file join $d spec]
    file copy [file join $::root verify unmet.tcl] [file join $::root verify ledger.tcl] [file join $d verify]
    spit [file join $d spec unmet.tcl] $listtext
    spit [file join $d tests x.test] "package require tcltest 2.5\nnamespace import ::tcltest::*\n$testtext\ncleanupTests\n"
    return $d
}
proc run_tree {d} {
    set led [file join $d ledger.tsv]
    set rc [catch {exec env CHECKS_FILE=$led tclsh [file join $d tests all.tcl] 2>@1} out]
    set fh [open $led]; set l [read $fh]; close $fh
    set recs {}
    foreach line [split [string trim $l] \n] { lappend recs {*}[lrange [split $line \t] 1 2] }
    list $rc $recs
}
test unmet-13.1 {the closing print as make test runs it: its checks land in CHECKS_FILE, a stale entry as a failed one} -body {
    set r {}
    foreach caught {planted_y planted_x} {
        set d [scratch_tree {unbuilt f1 -fault planted_x -what "a fault" -closes "the fault planted"} ""]
        file mkdir [file join $d led]
        spit [file join $d led faults.tsv] "fault\tlayout fault $caught: lvs\tpass\t\n"
        set rc [catch {exec env CHECKS_FILE=[file join $d led list.tsv] tclsh [file join $d verify unmet.tcl] print -ledger [file join $d led] 2>@1} out]
        set fh [open [file join $d led list.tsv]]; set recs [split [string trim [read $fh]] \n]; close $fh
        lappend r $rc [lmap l $recs { lrange [split $l \t] 0 2 }]
    }
    set r
} -result {0 {{flow {the list loads and no unbuilt entry is stale} pass}} 1 {{flow {list entry f1} fail} {flow {the list loads and no unbuilt entry is stale} fail}}}

set two_tests {
test x-1 {passes} -body { expr 1 } -result 1
test x-2 {fails} -body { expr 1 } -result 2
}
test unmet-14 {a failing test on the list: listed, and the run passes; not on the list: failed} -body {
    set r [run_tree [scratch_tree {failing x-2 -file tests/x.test -closes "the fix"} $two_tests]]
    lappend r {*}[run_tree [scratch_tree "" $two_tests]]
} -result {0 {{x.test: x-1} pass {x.test: x-2} listed} 1 {{x.test: x-1} pass {x.test: x-2} fail}}

test unmet-15 {a listed test that passes, or that never ran, fails as stale; a skipped test fails; a file that dies fails} -body {
    set r [lindex [run_tree [scratch_tree {failing x-1 -file tests/x.test -closes "the fix"} {test x-1 {passes} -body { expr 1 } -result 1}]] 0]
    lappend r [lindex [run_tree [scratch_tree {failing x-9 -file tests/x.test -closes "the fix"} {test x-1 {passes} -body { expr 1 } -result 1}]] 0]
    lappend r {*}[run_tree [scratch_tree "" {test x-1 {skipped} -constraints nosuchconstraint -body { expr 1 } -result 1}]]
    lappend r [lindex [run_tree [scratch_tree "" "test x-1 {passes} -body { expr 1 } -result 1\nerror boom"]] 0]
} -result {1 1 1 {{x.test: x-1} fail} 1}

# The CI wall time: rows ci_time (60 min, every run) and ci_margin (45 min, on 2 cores),
# judged by verify/unmet.tcl. ci ROW ...: that row's rc (or its verdict none where not judged)
proc ci {list row seconds cores} {
    set f [file join $::work ci.tcl]; spit $f $list
    unmet::load $f
    foreach r [unmet::ci_rows $seconds $cores] {
        lassign $r id rc msg v
        if {$id eq $row} { return [expr {$v eq "none" ? "none" : $rc}] }
    }
    return "no row $row"
}
set ci_entry {miss ci_time -cell flow -worst 70 -cond "2 cores" -target ".ci/run" -closes "a faster flow"}
# listed at 70 min: tolerance 0.1 x max(60, 10) = 6 min, so 4700 s (78.3 min) is worse than listed
test unmet-fault-1 {fault-listed: exit 0 only for the exact name of a planted fault an unbuilt entry holds; no name or an empty list is 1 or an error} -body {
    set cli [file join $::root verify unmet.tcl]
    set l [file join $::work fault_list.tcl]
    spit $l {unbuilt kq -fault "model fault kqp5 2.5: fft h3" -what "a fault" -closes "caught"}
    set empty [file join $::work fault_empty.tcl]; spit $empty ""
    set r1 [catch {exec tclsh $cli fault-listed "model fault kqp5 2.5: fft h3" -unmet $l} o1]
    set r2 [catch {exec tclsh $cli fault-listed "model fault kqp5 2.5: fft h5" -unmet $l} o2]
    set r3 [catch {exec tclsh $cli fault-listed "model fault kqp5 2.5" -unmet $l} o3]
    set r4 [catch {exec tclsh $cli fault-listed "model fault kqp5 2.5: fft h3" -unmet $empty} o4]
    set r5 [catch {exec tclsh $cli fault-listed -unmet $l} o5]
    list $r1 $r2 $r3 $r4 $r5 [string match "*usage: fault-listed NAME*" $o5]
} -result {0 1 1 1 1 1}
test unmet-ci-1 {ci_time: just past 60 min fails unless listed, on 2 cores and on 8; just inside passes; listed and met is stale} -body {
    list [ci "" ci_time 3601 2] [ci "" ci_time 3599 2] [ci "" ci_time 3601 8] [ci "" ci_time 3599 8] \
        [ci $ci_entry ci_time 4100 2] [ci $ci_entry ci_time 3599 2] [ci $ci_entry ci_time 4700 2]
} -result {1 0 1 0 0 1 1}
test unmet-ci-2 {ci_margin: just past 45 min on 2 cores fails, just inside passes; on 8 cores it is not judged} -body {
    list [ci "" ci_margin 2701 2] [ci "" ci_margin 2699 2] [ci "" ci_margin 2701 8] [ci "" ci_margin 9000 8]
} -result {1 0 none none}
test unmet-ci-3 {the command line records each row judged, and a garbled time or a missing row fails} -body {
    set ck [file join $::work ci_checks.tsv]
    file delete -force $ck
    set cli [file join $::root verify unmet.tcl]
    set empty [file join $::work ci_empty.tcl]; spit $empty ""
    set r1 [catch {exec env CHECKS_FILE=$ck tclsh $cli ci-time 2701 2 -unmet $empty} out1]
    set recs [split [string trim [slurp $ck]] \n]
    file delete -force $ck
    set r2 [catch {exec env CHECKS_FILE=$ck tclsh $cli ci-time 1200 8 -unmet $empty} out2]
    set recs2 [split [string trim [slurp $ck]] \n]
    set r3 [catch {exec tclsh $cli ci-time 12min 2 -unmet $empty} out3]
    list $r1 [lmap l $recs { lrange [split $l \t] 1 2 }] $r2 [lmap l $recs2 { lrange [split $l \t] 1 2 }] $r3 [string match "*not a number*" $out3]
} -result {1 {{ci_time pass} {ci_margin fail}} 0 {{ci_time pass}} 1 1}

test unmet-list-1 {the committed list loads, names rows and cells that exist, and holds the statement's five options as unbuilt} -body {
    set bad {}
    set es [unmet::load]
    foreach e [unmet::of miss] {
        if {[dict get $e cell] ni {adimpa_b adimpa_b@pex flow}} { lappend bad "[dict get $e id]: cell [dict get $e cell]" }
        if {([dict get $e cell] eq "flow") != ([spec::get [dict get $e id] kind] eq "project")} { lappend bad "[dict get $e id]: cell/kind" }
    }
    foreach opt {buffer demodulator {XSPICE sequencer} {trim of the 40 uA} SG13G2} {
        set n 0
        foreach e [unmet::of unbuilt] { if {[string match -nocase "*$opt*" [dict get $e what]] && [dict get $e cell] ne ""} { incr n } }
        if {$n != 1} { lappend bad "option '$opt': $n unbuilt entries" }
    }
    foreach e [unmet::of unbuilt] {
        if {[dict get $e cell] ne "" && [llength [glob -nocomplain [file join $::root netlist * [dict get $e cell].spice]]]} {
            lappend bad "[dict get $e id]: cell [dict get $e cell] exists: is it still unbuilt?"
        }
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
