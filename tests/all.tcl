#!/usr/bin/env tclsh
# all.tcl -- run every tests/*.test with tcltest in one process.
#
#   tclsh tests/all.tcl ?tcltest options, e.g. -match pattern -verbose bpe?
#
# runAllTests does not set the process exit code, so the counters are
# captured in cleanupTestsHook (the final call from runAllTests still holds
# the totals of all files) and a test file that dies while being sourced is
# counted through runAllTests' return value.  Exit 1 if anything failed.

package require Tcl 8.6
package require tcltest 2.5

namespace eval ::alltests {
    variable totals {Total 0 Passed 0 Skipped 0 Failed 0}
}

proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::alltests::totals [array get numTests]
}

set testdir [file dirname [file normalize [info script]]]
# scratch files of makeFile/makeDirectory go to build/ (git-ignored)
set tmpdir [file join [file dirname $testdir] build tcltest-tmp]
file mkdir $tmpdir
tcltest::configure -testdir $testdir -tmpdir $tmpdir \
    -file *.test -singleproc 1 {*}$argv

set rc [tcltest::runAllTests]
set t [dict create {*}$::alltests::totals]
puts [format "\nALL: total %d  passed %d  skipped %d  failed %d%s" \
          [dict get $t Total] [dict get $t Passed] [dict get $t Skipped] \
          [dict get $t Failed] [expr {$rc ? "  (errors/failures reported above)" : ""}]]
exit [expr {([dict get $t Failed] > 0 || $rc) ? 1 : 0}]
