#!/usr/bin/env tclsh
# handover/lef/lef_compare.tcl -- is the committed LEF view the one Magic writes now?
# Usage: tclsh lef_compare.tcl COMMITTED GENERATED
# Compares after normalising only what may legitimately vary between two writes of the
# same layout: comment lines (a date or tool banner), blank lines and trailing blanks.
# On a difference prints the first differing lines and what to do; exit 1.
# Ledger (verify/ledger.tcl, kind handover): one record "lef compare <committed's name>"
# (e.g. lef compare adimpa_top), that verdict (an error that stops it: fail).
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] verify ledger.tcl]

proc normalised_lines {file} {
    if {![file exists $file]} { error "no file $file" }
    set f [open $file r]; set text [read $f]; close $f
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set l [string trimright $line]
        if {$l eq "" || [string match "#*" [string trimleft $l]]} continue
        lappend out [list $n $l]
    }
    return $out
}

proc main {committed generated} {
    set a [normalised_lines $committed]
    set b [normalised_lines $generated]
    set diffs {}
    set n [expr {max([llength $a], [llength $b])}]
    for {set i 0} {$i < $n && [llength $diffs] < 8} {incr i} {
        lassign [lindex $a $i] la ta
        lassign [lindex $b $i] lb tb
        if {$ta ne $tb} {
            lappend diffs "  $committed:[expr {$la eq {} ? {end} : $la}]: [expr {$ta eq {} ? {(nothing)} : $ta}]"
            lappend diffs "  $generated:[expr {$lb eq {} ? {end} : $lb}]: [expr {$tb eq {} ? {(nothing)} : $tb}]"
        }
    }
    if {[llength $diffs]} {
        puts [join $diffs \n]
        puts "LEF compare: FAIL: $committed is not the LEF of the current layout ($generated);\
              if the layout change is intended run 'make lef-update' and commit $committed"
        ledger::record handover "lef compare [file rootname [file tail $committed]]" fail \
            "$committed is not the LEF of the current layout ($generated): first difference [string trim [lindex $diffs 0]] / [string trim [lindex $diffs 1]]"
        return 1
    }
    puts "LEF compare: PASS: $committed equals the LEF written from the current layout ([llength $a] lines)"
    ledger::record handover "lef compare [file rootname [file tail $committed]]" pass \
        "$committed equals the LEF written from the current layout ([llength $a] lines)"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts "usage: tclsh lef_compare.tcl COMMITTED GENERATED"
        ledger::record handover "lef compare [expr {[llength $argv] ? [file rootname [file tail [lindex $argv 0]]] : "?"}]" fail "usage error: $argv"
        exit 2
    }
    if {[catch {main {*}$argv} rc]} {
        puts "LEF compare: FAIL ($rc)"
        ledger::record handover "lef compare [file rootname [file tail [lindex $argv 0]]]" fail "the compare stopped: [lindex [split $rc \n] 0]"
        exit 1
    }
    exit $rc
}
