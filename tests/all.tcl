#!/usr/bin/env tclsh
# all.tcl -- run every tests/*.test with tcltest in one process.
#
#   tclsh tests/all.tcl ?tcltest options, e.g. -match pattern -verbose bpe?
#
# Every test that runs is a check: passed, failed, or skipped. A test skipped by a
# constraint counts as failed (a check that cannot run is never a pass); one left out
# by -match or -skip is not counted. A failed test that the list of what is not yet met
# or built names (spec/unmet.tcl, kind failing) is 'listed': it stays in the suite, is
# printed, and does not fail the run; a listed test that passes, or that never ran in a
# full run, fails ("stale"). With CHECKS_FILE set (make test) each test is recorded in
# the run's ledger (verify/ledger.tcl). Exit 1 if anything failed.
#
# runAllTests does not set the process exit code, and a test file that dies while being
# sourced is counted through runAllTests' return value.

package require Tcl 8.6
# The tests run checkers on made-up results: those must not write into the run's ledger.
# (Before tcltest loads: it restores the environment it found after every test file.)
set ledger_file [expr {[info exists env(CHECKS_FILE)] ? $env(CHECKS_FILE) : ""}]
unset -nocomplain env(CHECKS_FILE)
package require tcltest 2.5

namespace eval ::alltests {
    variable results {}      ;# {file name verdict} per test that ran
    variable completed {}    ;# test files that ran to their closing cleanupTests
}
# every test file ends with cleanupTests: one that died while being sourced never gets there
proc ::tcltest::cleanupTestsHook {} {
    set f [info script]
    if {$f ne "" && [file extension $f] eq ".test"} { lappend ::alltests::completed [file tail $f] }
}

set testdir [file dirname [file normalize [info script]]]
set root [file dirname $testdir]
# scratch files of makeFile/makeDirectory go to build/ (git-ignored)
set tmpdir [file join $root build tcltest-tmp]
file mkdir $tmpdir
tcltest::configure -testdir $testdir -tmpdir $tmpdir \
    -file *.test -singleproc 1 {*}$argv

# Each test's verdict, from tcltest's own counters around the call. The test files
# 'namespace import ::tcltest::*' after this, so they import this wrapper.
rename ::tcltest::test ::tcltest::TestOne
proc ::tcltest::test {name args} {
    variable numTests
    set chosen 0
    foreach p [::tcltest::match] { if {[string match $p $name]} { set chosen 1 } }
    foreach p [::tcltest::skip] { if {[string match $p $name]} { set chosen 0 } }
    if {!$chosen} { return [uplevel 1 [list ::tcltest::TestOne $name {*}$args]] }
    lassign [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)] p f s
    set rc [catch {uplevel 1 [list ::tcltest::TestOne $name {*}$args]} res opt]
    set v [expr {$numTests(Failed) > $f ? "fail" : ($numTests(Passed) > $p ? "pass" : ($numTests(Skipped) > $s ? "skip" : "fail"))}]
    lappend ::alltests::results [list [file tail [info script]] $name $v]
    return -options $opt $res
}

# (its return value is 1 whenever a test failed, listed or not: the files are counted here)
tcltest::runAllTests
if {$ledger_file ne ""} { set env(CHECKS_FILE) $ledger_file }
set rc 0
set died {}
foreach f [lsort [glob -nocomplain -directory $testdir -tails {*}[::tcltest::configure -file]]] {
    set skipped 0
    foreach p [::tcltest::configure -notfile] { if {[string match $p $f]} { set skipped 1 } }
    if {$skipped} continue
    if {$f ni $::alltests::completed} { lappend died $f }
}

# The list's failing tests, and the verdict of each test against it
set unmet_root $root
source [file join $root verify unmet.tcl]
source [file join $root verify ledger.tcl]
if {[catch {unmet::load} msg]} {
    puts "tests/all.tcl: $msg"
    ledger::record unit "the list of what is not yet met or built loads" fail $msg
    set listfail 1
}
set listed [dict create]
foreach e [unmet::of failing] { dict set listed [dict get $e id] [file tail [dict get $e file]] }
set full [expr {[::tcltest::match] eq "*" && [::tcltest::skip] eq ""}]
set n [dict create pass 0 fail 0 listed 0]
set seen {}
foreach r $::alltests::results {
    lassign $r file name v
    lappend seen $name
    set why ""
    if {$v eq "skip"} { set v fail; set why "skipped: a check that cannot run fails (constraints of $name)" }
    if {[dict exists $listed $name]} {
        if {[dict get $listed $name] ne $file} {
            set v fail; set why "listed as failing in [dict get $listed $name], but it is in $file: fix spec/unmet.tcl"
        } elseif {$v eq "fail"} {
            set v listed; set why "a failing test on the list of what is not yet met or built"
        } else {
            set v fail; set why "listed as failing in spec/unmet.tcl but passes now: stale, remove the entry"
        }
    }
    if {$why ne "" && $v eq "fail"} { puts "==== $name: $why" }
    dict incr n $v
    ledger::record unit "$file: $name" $v $why
}
if {$full} {
    dict for {name file} $listed {
        if {$name ni $seen} {
            puts "==== $name: listed as failing in spec/unmet.tcl, but no test of that name ran"
            dict incr n fail
            ledger::record unit "$file: $name" fail "listed as failing, but no test of that name ran"
        }
    }
}
if {[llength $died]} {
    set rc 1
    puts "==== test file(s) that died before their end (see 'Test file error' above): $died"
    ledger::record unit "every test file runs to its end" fail "died: $died"
}
puts [format "\nALL: %d tests: passed %d  failed %d  listed %d (failing tests on the list, not failed)%s" \
          [llength $::alltests::results] [dict get $n pass] [dict get $n fail] [dict get $n listed] \
          [expr {$rc ? "  (a test file died: see above)" : ""}]]
exit [expr {([dict get $n fail] > 0 || $rc || [info exists listfail]) ? 1 : 0}]
