# verify/compare_results.tcl -- two runs of the benches, figure by figure: what a change to
# a bench's decks (a faster solver, a shared deck, a shorter transient) did to its numbers.
#
#   tclsh verify/compare_results.tcl -a DIR -b DIR ?-cells {adimpa_b ..}? ?-benches {dc ..}?
#       ?-md FILE? ?-title T?
#
# DIR is a results folder (build/results, or a copy of it): DIR/<cell>/<bench>.tsv. Every
# (cell, bench, row, condition) of run A must be in run B (one only B gives is new, and
# listed). A figure moves within its tolerance when
#     |B - A| <= 1 % of max(|limit|, |A|)
# with the row's limit from spec/spec.tcl (a report row or an info_ figure: 1 % of |A|): near
# the limit the verdict can move by no more than 1 % of the limit, and a figure far from it
# (rout 250 MOhm against 1 MOhm) by no more than 1 % of itself. Monte Carlo figures (mc:*)
# are compared run by run, as the seeds are fixed.
# Prints the largest move per bench (as a fraction of the figure's tolerance) and every
# figure past its tolerance; exits 1 if one is past it, dropped from B, or a number on one
# side only; 2 if a run cannot be read.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec spec.tcl]

namespace eval cmpres {}

# One run: dict {cell bench row cond} -> value. A malformed line is an error naming the file.
proc cmpres::load {dir cells benches} {
    set d [dict create]
    if {![file isdirectory $dir]} { error "no results folder $dir" }
    foreach cell $cells {
        foreach b $benches {
            set f [file join $dir $cell $b.tsv]
            if {![file exists $f]} continue
            set fh [open $f]; set text [read $fh]; close $fh
            foreach line [split $text \n] {
                if {$line eq "" || [string index $line 0] eq "#" || [string match row\t* $line]} continue
                set fields [split $line \t]
                if {[llength $fields] != 4} { error "$f: bad line '$line' (want row, condition, measured, unit)" }
                lassign $fields row cond v
                dict set d [list $cell $b $row $cond] $v
            }
        }
    }
    return $d
}

# The tolerance of a figure: 1 % of the larger of |limit| and |a|
proc cmpres::tol {row a} {
    set lim 0.0
    if {![catch {spec::get $row op} op] && $op ne "report"} { set lim [spec::get $row limit] }
    expr {0.01 * max(abs($lim), abs($a))}
}

proc cmpres::isnum {v} { expr {[string is double -strict $v] && ![string match -nocase *nan* $v]} }

# Compare two runs: returns a dict with
#   rows   list of {key a b delta tol verdict}: verdict ok | past | new | dropped | no number
#   worst  dict bench -> {key relative-move} (the largest |B-A|/tol of the bench)
proc cmpres::compare {ra rb} {
    set rows {}; set worst [dict create]
    set keys [lsort -unique [concat [dict keys $ra] [dict keys $rb]]]
    foreach k $keys {
        # (not expr: a NaN figure read through expr is a domain error)
        set a ""; set b ""
        if {[dict exists $ra $k]} { set a [dict get $ra $k] }
        if {[dict exists $rb $k]} { set b [dict get $rb $k] }
        lassign $k cell bench row cond
        if {$a eq "" || $b eq ""} {
            # a figure only one run gives: new in B, or dropped from it
            lappend rows [list $k $a $b "" "" [expr {$a eq "" ? "new" : "dropped"}]]
            continue
        }
        if {![cmpres::isnum $a] || ![cmpres::isnum $b]} {
            # a figure both runs give as NaN (e.g. a row that never settles) is the same figure
            if {$a eq $b} { lappend rows [list $k $a $b 0 0 ok]; continue }
            lappend rows [list $k $a $b "" "" "no number"]
            continue
        }
        set t [cmpres::tol $row $a]
        set delta [expr {$b - $a}]
        set rel [expr {$t > 0 ? abs($delta) / $t : (abs($delta) > 0 ? 1e9 : 0.0)}]
        set v [expr {$rel <= 1.0 ? "ok" : "past"}]
        lappend rows [list $k $a $b $delta $t $v]
        if {![dict exists $worst $bench] || $rel > [lindex [dict get $worst $bench] 1]} {
            dict set worst $bench [list $k $rel]
        }
    }
    dict create rows $rows worst $worst
}

proc cmpres::report {res title} {
    set L [list "# $title" "" "Each figure of run B against run A: tolerance 1 % of the larger of the row's limit and the figure (verify/compare_results.tcl)." ""]
    lappend L "| bench | figures | largest move (of its tolerance) | at |" "|---|---:|---:|---|"
    set count [dict create]
    foreach r [dict get $res rows] { dict incr count [lindex $r 0 1] }
    foreach b [lsort [dict keys $count]] {
        if {[dict exists $res worst $b]} {
            lassign [dict get $res worst $b] k rel
            lappend L [format "| %s | %d | %.3f | %s %s %s |" $b [dict get $count $b] $rel [lindex $k 0] [lindex $k 2] [lindex $k 3]]
        } else {
            lappend L [format "| %s | %d | - | no figure on both sides |" $b [dict get $count $b]]
        }
    }
    set bad [lmap r [dict get $res rows] { expr {[lindex $r 5] in {ok new} ? [continue] : $r} }]
    set new [lmap r [dict get $res rows] { expr {[lindex $r 5] eq "new" ? $r : [continue]} }]
    lappend L ""
    if {![llength $bad]} {
        lappend L "Every figure of run A is in run B within its tolerance."
    } else {
        lappend L "Past the tolerance, dropped from run B, or without a number on one side:" "" "| cell | bench | row | condition | A | B | tolerance |" "|---|---|---|---|---:|---:|---:|"
        foreach r $bad {
            lassign $r k a b d t v
            if {$b eq ""} { set b "(dropped)" }
            if {$t eq ""} { set t $v } else { set t [format %.4g $t] }
            lappend L "| [join $k { | }] | $a | $b | $t |"
        }
    }
    if {[llength $new]} {
        lappend L "" "[llength $new] figure(s) only run B gives (new): [join [lmap r [lrange $new 0 7] { join [lindex $r 0] / }] {, }][expr {[llength $new] > 8 ? ", ..." : ""}]."
    }
    list [llength $bad] [join $L \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set o [dict create -a "" -b "" -cells {adimpa_a adimpa_b adimpa_c} \
               -benches {dc rout zout compliance supply noise edge electrode fft startup psrr tissue mc} -md "" -title "Results compared"]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { puts stderr "verify/compare_results.tcl: unknown option '$k' (known: [dict keys $o])"; exit 2 }
        dict set o $k $v
    }
    if {[catch {
        set ra [cmpres::load [dict get $o -a] [dict get $o -cells] [dict get $o -benches]]
        set rb [cmpres::load [dict get $o -b] [dict get $o -cells] [dict get $o -benches]]
        if {![dict size $ra] || ![dict size $rb]} { error "no figure in [expr {[dict size $ra] ? [dict get $o -b] : [dict get $o -a]}] for cells [dict get $o -cells]" }
        lassign [cmpres::report [cmpres::compare $ra $rb] [dict get $o -title]] nbad text
    } msg]} { puts stderr "verify/compare_results.tcl: $msg"; exit 2 }
    puts $text
    if {[dict get $o -md] ne ""} { set fh [open [dict get $o -md] w]; puts $fh $text; close $fh }
    exit [expr {$nbad ? 1 : 0}]
}
