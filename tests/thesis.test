# thesis.test -- checks tests/fixtures/thesis_tables.tsv and analysis/thesis.tcl
# Run stand-alone:  tclsh tests/thesis.test
# Source of the numbers: the thesis text, shared/references/kasemaa2011_thesis_current_source.txt
# in the team's shared folder beside the repository
# (line numbers quoted below refer to that file).

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. analysis thesis.tcl]
set fixture [file join $here fixtures thesis_tables.tsv]

# value of exactly one row, error if zero or several match
proc one {rows table args} {
    set m [thesis::select $rows $table {*}$args]
    if {[llength $m] != 1} {
        error "expected 1 row for $table $args, got [llength $m]"
    }
    return [dict get [lindex $m 0] value]
}

# write a scratch file, return its path
proc scratch {text} {
    set fh [file tempfile path thesis_test.tsv]
    puts -nonewline $fh $text
    close $fh
    return $path
}

test thesis-1.1 {fixture loads and has data} -body {
    set rows [thesis::load $fixture]
    expr {[llength $rows] > 0}
} -result 1

set rows [thesis::load $fixture]

test thesis-1.2 {header keys} -body {
    dict keys [lindex $rows 0]
} -result {table quantity condition code_or_setting chip value unit}

test thesis-1.3 {every table 4.1..4.5 present} -body {
    set missing {}
    foreach t {4.1 4.2 4.3 4.4 4.5} {
        if {[llength [thesis::select $rows $t]] == 0} { lappend missing $t }
    }
    set missing
} -result {}

test thesis-1.4 {no other tables} -body {
    lsort -unique [lmap r $rows {dict get $r table}]
} -result {4.1 4.2 4.3 4.4 4.5}

test thesis-1.5 {row counts per table} -body {
    lmap t {4.1 4.2 4.3 4.4 4.5} {llength [thesis::select $rows $t]}
} -result {30 11 22 182 187}

test thesis-1.6 {every value is a plain positive decimal number} -body {
    set bad {}
    foreach r $rows {
        set v [dict get $r value]
        if {![regexp {^[0-9]+\.[0-9]+$} $v] || ![string is double -strict $v]} {
            lappend bad $r
        }
    }
    set bad
} -result {}

test thesis-1.7 {units per table} -body {
    lmap t {4.1 4.2 4.3 4.4 4.5} {
        lsort -unique [lmap r [thesis::select $rows $t] {dict get $r unit}]
    }
} -result {uA MOhm uA uA uA}

test thesis-1.8 {no duplicate keys} -body {
    set keys [lmap r $rows {dict remove $r value}]
    expr {[llength $keys] - [llength [lsort -unique $keys]]}
} -result 0

# --- spot values checked by eye against the thesis text ---

# line 676: "All current sources switched OFF  8.0 uA  9.6 uA  11.9 uA"
test thesis-2.1 {T4.1 all off at 2.4 V} -body {
    one $rows 4.1 condition VDD=2.4V code_or_setting {all OFF}
} -result 8.0
# line 685: "sum C1 to C6 (100 uA)  144.3  153.6  163.5 uA"
test thesis-2.2 {T4.1 100 uA at 5 V} -body {
    one $rows 4.1 condition VDD=5V code_or_setting {SUM C1 to C6 (100uA)}
} -result 163.5
# line 697: "C1 (5 uA)  6.09";  line 707: "sum C1 to 6 (100 uA)  0.39"
test thesis-2.3 {T4.2 r_out C1 and 100 uA} -body {
    list [one $rows 4.2 code_or_setting {C1 (5uA)}] \
         [one $rows 4.2 code_or_setting {SUM C1 to 6 (100uA)}]
} -result {6.09 0.39}
# line 715: "C1 (5 uA)  5.15  5.11"
test thesis-2.4 {T4.3 IC5 C1 at 2.4 V} -body {
    list [one $rows 4.3 chip IC5 code_or_setting {C1 (5uA)} quantity Iout_pos] \
         [one $rows 4.3 chip IC5 code_or_setting {C1 (5uA)} quantity Iout_neg]
} -result {5.15 5.11}
# line 725: "sum C1 to 6 (100 uA)  101.08  101.18"
test thesis-2.5 {T4.3 IC5 100 uA} -body {
    one $rows 4.3 chip IC5 code_or_setting {SUM C1 to 6 (100uA)} quantity Iout_neg
} -result 101.18
# line 733 (Table 4.4 body; its caption is line 770): "C1 (5uA)  5.90  5.74 ..."
test thesis-2.6 {T4.4 IC1 C1 pos at 3 V} -body {
    one $rows 4.4 chip IC1 code_or_setting {C1 (5uA)} quantity Iout_pos
} -result 5.90
# line 738: last column of "C6 (40uA) ... 43.23  43.16"
test thesis-2.7 {T4.4 IC5 C6 neg} -body {
    one $rows 4.4 chip IC5 code_or_setting {C6 (40uA)} quantity Iout_neg
} -result 43.16
# lines 747-748: "110.0" wrapped with "4" below
test thesis-2.8 {T4.4 IC1 100 uA pos (wrapped cell)} -body {
    one $rows 4.4 chip IC1 code_or_setting {SUM C1 to 6 (100uA)} quantity Iout_pos
} -result 110.04
# line 768: IC7 Pos. column ends "... 82.65 103.3"
test thesis-2.9 {T4.4 IC7 100 uA pos} -body {
    one $rows 4.4 chip IC7 code_or_setting {SUM C1 to 6 (100uA)} quantity Iout_pos
} -result 103.3
# Table 4.4 IC6 C5 left out on purpose (see fixture comments, lines 757-768)
test thesis-2.10 {T4.4 IC6 C5 left out} -body {
    llength [thesis::select $rows 4.4 chip IC6 code_or_setting {C5 (20uA)}]
} -result 0
# line 776 (Table 4.5 body; caption line 813): IC4 "3.21*  4.27*"
test thesis-2.11 {T4.5 IC4 C1 at 5 V (starred)} -body {
    list [one $rows 4.5 chip IC4 code_or_setting {C1 (5uA)} quantity Iout_pos] \
         [one $rows 4.5 chip IC4 code_or_setting {C1 (5uA)} quantity Iout_neg]
} -result {3.21 4.27}
# line 781: "C6 (40uA)  46.71  47.64 ..."
test thesis-2.12 {T4.5 IC1 C6 pos} -body {
    one $rows 4.5 chip IC1 code_or_setting {C6 (40uA)} quantity Iout_pos
} -result 46.71
# line 811: IC10 Neg. column ends "... 86.95 108.5"
test thesis-2.13 {T4.5 IC10 100 uA neg} -body {
    one $rows 4.5 chip IC10 code_or_setting {SUM C1 to 6 (100uA)} quantity Iout_neg
} -result 108.5

# --- loader / selector behaviour ---

test thesis-3.1 {missing file gives a clear error} -body {
    thesis::load /nonexistent/thesis_tables.tsv
} -returnCodes error -match glob -result {*does not exist*}

test thesis-3.2 {wrong field count names the line} -setup {
    set f [scratch "# c\na\tb\tc\n1\t2\t3\n1\t2\n"]
} -body {
    thesis::load $f
} -cleanup {
    file delete $f
} -returnCodes error -match glob -result {*line 4: expected 3*got 2*}

test thesis-3.3 {comments and blank lines skipped} -setup {
    set f [scratch "# c\n\na\tb\n# mid\n1\t2\n"]
} -body {
    thesis::load $f
} -cleanup {
    file delete $f
} -result {{a 1 b 2}}

test thesis-3.4 {select with odd key/value args} -body {
    thesis::select $rows 4.1 chip
} -returnCodes error -match glob -result {*pairs*}

test thesis-3.5 {select with unknown key} -body {
    thesis::select $rows 4.1 nosuchkey x
} -returnCodes error -match glob -result {*no column*}

test thesis-3.6 {select * matches all tables} -body {
    expr {[llength [thesis::select $rows *]] == [llength $rows]}
} -result 1

cleanupTests
