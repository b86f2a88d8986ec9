# thesis.test -- checks tests/fixtures/thesis_tables.tsv and analysis/thesis.tcl
# Run stand-alone:  tclsh tests/thesis.test
# Source of the numbers: the thesis "Analog Front End Components for
# Bio-Impedance Measurement: Current Source Design and Implementation"
# (Argo Kasemaa, Tallinn University of Technology, 2011), Chapter 4,
# "Static values", Tables 4.1 to 4.5.  The comments below name the table,
# row and chip/column of each value.

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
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

# The fixture's data lines, counted from the file text without the loader:
# non-blank lines not starting with '#', minus the header line.
proc data_lines {path} {
    set fh [open $path r]
    fconfigure $fh -encoding utf-8
    set text [read $fh]
    close $fh
    set out {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lappend out $line
    }
    return [lrange $out 1 end]
}

test thesis-1.1 {loader returns one row per fixture data line, in order, tables 4.1..4.5 all present} -body {
    set lines [data_lines $fixture]
    set rows [thesis::load $fixture]
    set problems {}
    if {[llength $lines] == 0} {
        lappend problems "fixture has no data lines"
    }
    if {[llength $rows] != [llength $lines]} {
        lappend problems "loader returned [llength $rows] rows for [llength $lines] data lines"
    }
    foreach r $rows line $lines {
        if {$r eq "" || [join [dict values $r] \t] ne $line} {
            lappend problems "row differs from data line: {$line}"
            break
        }
    }
    foreach t {4.1 4.2 4.3 4.4 4.5} {
        if {[llength [thesis::select $rows $t]] == 0} {
            lappend problems "table $t missing"
        }
    }
    set problems
} -result {}

test thesis-1.1a {empty file is refused, error names the file} -setup {
    set f [scratch ""]
} -body {
    list [catch {thesis::load $f} msg opts] \
         [lrange [dict get $opts -errorcode] 0 1] \
         [string match "*$f*no header line*" $msg]
} -cleanup {
    file delete $f
} -result {1 {THESIS HEADER} 1}

test thesis-1.1b {comments and a header but no data line is refused, error names the file} -setup {
    set f [scratch "# only comments\n\ntable\tquantity\tcondition\tcode_or_setting\tchip\tvalue\tunit\n# more\n\n"]
} -body {
    list [catch {thesis::load $f} msg opts] \
         [lrange [dict get $opts -errorcode] 0 1] \
         [string match "*$f*header but no data line*" $msg]
} -cleanup {
    file delete $f
} -result {1 {THESIS NODATA} 1}

test thesis-1.1c {comments only (no header) is refused, error names the file} -setup {
    set f [scratch "# c1\n# c2\n"]
} -body {
    list [catch {thesis::load $f} msg opts] \
         [lrange [dict get $opts -errorcode] 0 1] \
         [string match "*$f*no header line*" $msg]
} -cleanup {
    file delete $f
} -result {1 {THESIS HEADER} 1}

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

# --- spot values: each as printed in the named cell of the thesis's table ---

# thesis, Table 4.1, row "All current sources switched OFF": 8.0 / 9.6 / 11.9 uA at 2.4 / 3 / 5 V
test thesis-2.1 {T4.1 all off at 2.4 V} -body {
    one $rows 4.1 condition VDD=2.4V code_or_setting {all OFF}
} -result 8.0
# thesis, Table 4.1, row SUM C1 to C6 (100uA): 144.3 / 153.6 / 163.5 uA at 2.4 / 3 / 5 V
test thesis-2.2 {T4.1 100 uA at 5 V} -body {
    one $rows 4.1 condition VDD=5V code_or_setting {SUM C1 to C6 (100uA)}
} -result 163.5
# thesis, Table 4.2, row C1 (5uA): 6.09 MOhm; row SUM C1 to 6 (100uA): 0.39 MOhm
test thesis-2.3 {T4.2 r_out C1 and 100 uA} -body {
    list [one $rows 4.2 code_or_setting {C1 (5uA)}] \
         [one $rows 4.2 code_or_setting {SUM C1 to 6 (100uA)}]
} -result {6.09 0.39}
# thesis, Table 4.3, row C1 (5uA), chip IC5: Pos. 5.15, Neg. 5.11
test thesis-2.4 {T4.3 IC5 C1 at 2.4 V} -body {
    list [one $rows 4.3 chip IC5 code_or_setting {C1 (5uA)} quantity Iout_pos] \
         [one $rows 4.3 chip IC5 code_or_setting {C1 (5uA)} quantity Iout_neg]
} -result {5.15 5.11}
# thesis, Table 4.3, row SUM C1 to 6 (100uA), chip IC5: Pos. 101.08, Neg. 101.18
test thesis-2.5 {T4.3 IC5 100 uA} -body {
    one $rows 4.3 chip IC5 code_or_setting {SUM C1 to 6 (100uA)} quantity Iout_neg
} -result 101.18
# thesis, Table 4.4, row C1 (5uA), chip IC1: Pos. 5.90, Neg. 5.74
test thesis-2.6 {T4.4 IC1 C1 pos at 3 V} -body {
    one $rows 4.4 chip IC1 code_or_setting {C1 (5uA)} quantity Iout_pos
} -result 5.90
# thesis, Table 4.4, row C6 (40uA), chip IC5: Pos. 43.23, Neg. 43.16
test thesis-2.7 {T4.4 IC5 C6 neg} -body {
    one $rows 4.4 chip IC5 code_or_setting {C6 (40uA)} quantity Iout_neg
} -result 43.16
# thesis, Table 4.4, row SUM C1 to 6 (100uA), chip IC1, Pos.: the cell wraps,
# "110.0" with "4" below it (see the fixture's readability notes)
test thesis-2.8 {T4.4 IC1 100 uA pos (wrapped cell)} -body {
    one $rows 4.4 chip IC1 code_or_setting {SUM C1 to 6 (100uA)} quantity Iout_pos
} -result 110.04
# thesis, Table 4.4, chip IC7, Pos.: row SUM C1,2,3,4,6 (80uA) 82.65, row SUM C1 to 6 (100uA) 103.3
test thesis-2.9 {T4.4 IC7 100 uA pos} -body {
    one $rows 4.4 chip IC7 code_or_setting {SUM C1 to 6 (100uA)} quantity Iout_pos
} -result 103.3
# thesis, Table 4.4, row C5 (20uA), chip IC6: left out on purpose (see the
# fixture's readability notes: every copy repeats the C4 value there)
test thesis-2.10 {T4.4 IC6 C5 left out} -body {
    llength [thesis::select $rows 4.4 chip IC6 code_or_setting {C5 (20uA)}]
} -result 0
# thesis, Table 4.5, row C1 (5uA), chip IC4: Pos. "3.21*", Neg. "4.27*" (starred,
# see the footnote under Table 4.5)
test thesis-2.11 {T4.5 IC4 C1 at 5 V (starred)} -body {
    list [one $rows 4.5 chip IC4 code_or_setting {C1 (5uA)} quantity Iout_pos] \
         [one $rows 4.5 chip IC4 code_or_setting {C1 (5uA)} quantity Iout_neg]
} -result {3.21 4.27}
# thesis, Table 4.5, row C6 (40uA), chip IC1: Pos. 46.71, Neg. 47.64
test thesis-2.12 {T4.5 IC1 C6 pos} -body {
    one $rows 4.5 chip IC1 code_or_setting {C6 (40uA)} quantity Iout_pos
} -result 46.71
# thesis, Table 4.5, chip IC10, Neg.: row SUM C1,2,3,4,6 (80uA) 86.95, row SUM C1 to 6 (100uA) 108.5
test thesis-2.13 {T4.5 IC10 100 uA neg} -body {
    one $rows 4.5 chip IC10 code_or_setting {SUM C1 to 6 (100uA)} quantity Iout_neg
} -result 108.5

# --- loader / selector behaviour ---

test thesis-3.1 {missing file gives a clear error} -body {
    # a path under a made-up kit name; it must not exist
    set p [file join $root build nokit thesis_tables.tsv]
    if {[file exists $p]} { error "test path $p exists" }
    thesis::load $p
} -returnCodes error -match glob -result {*nokit*thesis_tables.tsv*does not exist*}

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
