# The ledger of checks (verify/ledger.tcl): what a check records, and the count CI ends
# with. A check that did not run, a stage that never ran or recorded nothing, and a line
# that does not parse are each a failed check; listed misses are counted apart.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root verify ledger.tcl]
set ledger_cli [file join $root verify ledger.tcl]
set work [file join $root build tcltest-tmp ledger]

proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc fresh {} { file delete -force $::work; file mkdir $::work; return $::work }
proc line {args} { join $args \t }
# run the command line tool with a ledger file; returns {exit-code output}
proc cli {ledger args} {
    set rc [catch {exec env CHECKS_FILE=$ledger tclsh $::ledger_cli {*}$args 2>@1} out opt]
    if {$rc} {
        set ec [dict get $opt -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\nchild process exited abnormally$} $out "" out
    }
    list $rc $out
}

test ledger-1 {a record is one tab-separated line in CHECKS_FILE; without CHECKS_FILE nothing is written} -body {
    set d [fresh]
    lassign [cli [file join $d a.tsv] record drc "bias_vi magic" pass "0 errors"] rc1
    lassign [cli [file join $d a.tsv] record lvs "bias_vi lvs" fail "one\ttab and\na newline"] rc2
    set fh [open [file join $d a.tsv]]; set t [read $fh]; close $fh
    unset -nocomplain ::env(CHECKS_FILE)
    ledger::record row "x y" pass
    list $rc1 $rc2 $t [glob -nocomplain -directory $d *]
} -result [list 0 0 "drc\tbias_vi magic\tpass\t0 errors\nlvs\tbias_vi lvs\tfail\tone tab and a newline\n" [list [file join $work a.tsv]]]

test ledger-2 {an unknown kind or verdict, or a check without a name, is refused} -body {
    list [catch {ledger::line drcx a pass} m1] [string match "*unknown kind 'drcx'*" $m1] \
         [catch {ledger::line drc a ok} m2] [string match "*verdict 'ok'*" $m2] \
         [catch {ledger::line drc " " pass} m3] [string match "*without a name*" $m3]
} -result {1 1 1 1 1 1}

test ledger-3 {a verdict file: pass and fail as written; missing, empty or garbled is a failed check} -body {
    set d [fresh]
    spit [file join $d p.verdict] "pass 0 errors\n"
    spit [file join $d f.verdict] "fail 3 errors\n"
    spit [file join $d g.verdict] "PASSED maybe\n"
    spit [file join $d e.verdict] ""
    set l {}
    foreach v {p f g e m} { lappend l [lrange [split [ledger::verdict_file drc $v [file join $d $v.verdict]] \t] 2 end] }
    set l
} -result [list {pass {0 errors}} {fail {3 errors}} [list fail "garbled verdict in [file join $work g.verdict]: 'PASSED maybe'"] \
               [list fail "garbled verdict in [file join $work e.verdict]: ''"] [list fail "no verdict: [file join $work m.verdict] missing (the check did not run)"]]

test ledger-3.1 {record_rest: every planned check not recorded yet is recorded as a fail, the recorded ones are left alone} -body {
    set d [fresh]
    set ::env(CHECKS_FILE) [file join $d r.tsv]
    ledger::record fault "lef fault a" pass "caught"
    ledger::record_rest fault {{lef fault a} {lef fault b}} "the script stopped"
    unset ::env(CHECKS_FILE)
    set fh [open [file join $d r.tsv]]; set t [read $fh]; close $fh
    set t
} -result "fault\tlef fault a\tpass\tcaught\nfault\tlef fault b\tfail\tnot judged: the script stopped\n"

test ledger-4 {tally: passes, fails and listed per stage and in total, in either order of the stages} -body {
    set d [fresh]
    spit [file join $d a.tsv] [join [list [line drc c1 pass ""] [line drc c2 fail "3 errors"] [line row r1 listed ""] [line stage a pass ""]] \n]\n
    spit [file join $d b.tsv] [join [list [line lvs c1 pass ""] [line stage b pass ""]] \n]\n
    lassign [ledger::tally $d {a b}] p1 f1 k1
    lassign [ledger::tally $d {b a}] p2 f2 k2
    list $p1 $f1 $k1 $p2 $f2 $k2
} -result {4 1 1 4 1 1}

test ledger-5 {tally: a stage with no ledger, a checked stage with no check of its own, a ledger without its stage line, and a garbled line each count as failed} -body {
    set d [fresh]
    spit [file join $d a.tsv] [line stage a pass ""]\n
    spit [file join $d c.tsv] [line drc c1 pass ""]\n
    spit [file join $d g.tsv] [join [list [line stage g pass ""] "drc only two"] \n]\n
    set r {}
    foreach {stages checked} {{a} {} {a} {a} {b} {} {c} {} {g} {}} {
        lassign [ledger::tally $d $stages $checked] p f
        lappend r "$p/$f"
    }
    set r
} -result {1/0 1/1 0/1 1/1 1/1}

test ledger-6 {the command: the closing line counts every check; exit 1 on a failure, 0 on passes and listed alone} -body {
    set d [fresh]
    spit [file join $d a.tsv] [join [list [line row r1 listed ""] [line row r2 pass ""] [line stage a pass ""]] \n]\n
    lassign [cli "" tally $d -stages a -checked a] rc1 out1
    spit [file join $d b.tsv] [join [list [line fault f1 fail "missed"] [line stage b pass ""]] \n]\n
    lassign [cli "" tally $d -stages "a b"] rc2 out2
    list $rc1 [lindex [split $out1 \n] end] $rc2 [lindex [split $out2 \n] end] [string match "*fault f1: missed*" $out2]
} -result {0 {2 passed, 0 failed} 1 {3 passed, 1 failed} 1}

test ledger-7 {the command: a tally that cannot run still ends with a count, and fails} -body {
    set d [fresh]
    lassign [cli "" tally $d] rc1 out1
    lassign [cli "" tally $d -stages a -bogus 1] rc2 out2
    list $rc1 [lindex [split $out1 \n] end] $rc2 [lindex [split $out2 \n] end]
} -result {2 {0 passed, 1 failed} 2 {0 passed, 1 failed}}

test ledger-8 {make test's stages and the checked stages are one list in the Makefile; .ci/run ends with the count} -body {
    set fh [open [file join $root Makefile]]; set mk [read $fh]; close $fh
    set fh [open [file join $root .ci run]]; set ci [read $fh]; close $fh
    regexp -line {^TEST_STAGES := (.*)$} $mk -> stages
    regexp -line {^CHECKED_STAGES := (.*)$} $mk -> checked
    list [lindex $stages 0] [expr {[llength [lmap s $checked { expr {$s in $stages || $s in {times list} ? [continue] : $s}}]] == 0}] \
        [regexp {tally \$\(CHECKS_DIR\) -stages "\$\(TEST_STAGES\) times list \$\(EXTRA_STAGES\)"} $mk] \
        [regexp {make --no-print-directory test-summary EXTRA_STAGES=ci \|\| rc=1\nexit \$rc\n$} $ci]
} -result {setup 1 1 1}

file delete -force $work
cleanupTests
