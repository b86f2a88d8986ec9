# The checker (verify/check.tcl) on results written here: a clean set passes, and a
# missing bench, a NaN, a value past its limit, and a Monte Carlo spread whose
# mean + 3 sigma passes the limit each make it fail, naming the row and the bench.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root spec spec.tcl]
set checker [file join $root verify check.tcl]
set work [file join $root build tcltest-tmp check]

# A value inside every limit (limit itself nudged to the passing side)
proc good_value {id} {
    set op [spec::get $id op]; set lim [spec::get $id limit]
    if {$op eq "<="} { return [expr {$lim - abs($lim) * 0.1 - 0.01}] }
    if {$op eq ">="} { return [expr {$lim + abs($lim) * 0.1 + 0.01}] }
    return 1.0
}
proc write_set {dir cell {override {}}} {
    file delete -force [file join $dir $cell]
    file mkdir [file join $dir $cell]
    foreach id [spec::ids] {
        set b [spec::get $id bench]
        if {[dict exists $override $id]} { set v [dict get $override $id] } else { set v [good_value $id] }
        if {$v eq "skip"} continue
        set fh [open [file join $dir $cell $b.tsv] a]
        puts $fh "$id\ttt/3.3V/27C\t$v\t[spec::get $id unit]"
        close $fh
    }
}
# These tests hold the checker's own logic: they run it against an empty list of figures
# not yet met (tests/unmet.test holds the list's rules)
file mkdir $work
set empty_unmet [file join $work unmet_empty.tcl]
set fh [open $empty_unmet w]; puts $fh "# no entries"; close $fh
proc run_check {dir {scope schematic} {unmet ""}} {
    if {$unmet eq ""} { set unmet $::empty_unmet }
    set rc [catch {exec tclsh $::checker -results $dir -cells adimpa_b -chosen adimpa_b -report [file join $dir r.md] -scope $scope -unmet $unmet 2>@1} out]
    list $rc $out
}

test check-1 {a clean set of results passes} -body {
    write_set $work adimpa_b
    lindex [run_check $work] 0
} -result 0
test check-2 {a bench that did not run fails, naming the bench} -body {
    write_set $work adimpa_b {noise_5u skip}
    lassign [run_check $work] rc out
    list $rc [string match "*noise_5u*bench 'noise'*" $out]
} -result {1 1}
test check-3 {a NaN fails} -body {
    write_set $work adimpa_b {asym nan}
    lassign [run_check $work] rc out
    list $rc [string match "*asym*NaN*" $out]
} -result {1 1}
test check-4 {a value past its limit fails} -body {
    write_set $work adimpa_b {rout 0.5}
    lassign [run_check $work] rc out
    list $rc [string match "*rout: worst 0.5*" $out]
} -result {1 1}
test check-5 {Monte Carlo: mean + 3 sigma past the limit fails although every run passes} -body {
    write_set $work adimpa_b
    set fh [open [file join $work adimpa_b mc.tsv] w]
    foreach v {0.3 0.9 0.4 0.95 0.2 0.85 0.3 0.9} k {0 1 2 3 4 5 6 7} { puts $fh "asym\tmc:tt_mm/3.3V/27C/1-$k\t$v\t%" }
    close $fh
    lassign [run_check $work] rc out
    list $rc [string match "*asym: worst*mc*" $out]
} -result {1 1}
test check-6 {the report names the decision: the column held, its verdict, and the reason of handover/chosen.tcl only for the rival handed over} -setup {
    source [file join $root handover chosen.tcl]
    proc report_for {chosen} {
        set rc [catch {exec tclsh $::checker -results $::work -cells "adimpa_a adimpa_b" -chosen $chosen \
                           -report [file join $::work r.md] -unmet $::empty_unmet 2>@1} out]
        set fh [open [file join $::work r.md]]; set t [read $fh]; close $fh
        list $rc $t
    }
} -body {
    # B passes every row; A misses one, so the two verdicts differ
    write_set $work adimpa_b
    write_set $work adimpa_a {asym 1.5}
    set reason [string map {"\n" " "} $::chosen_reason]
    lassign [report_for adimpa_b] rcb tb
    lassign [report_for adimpa_a] rca ta
    list $rcb [expr {[string first "Chosen rival: **adimpa_b**. $reason" $tb] >= 0}] \
         [string match "*The chosen rival passes every row*" $tb] \
         $rca [expr {[string first "Chosen rival: **adimpa_a**. (chosen for this check only" $ta] >= 0}] \
         [expr {[string first $reason $ta] < 0}] [string match "*The chosen rival FAILS:*asym: worst 1.5*" $ta] \
         [expr {$::chosen eq "adimpa_b"}]
} -cleanup {
    file delete -force [file join $work adimpa_a]
} -result {0 1 1 1 1 1 1 1}

test check-7 {a layout row past its limit: shown in the schematic scope, gated in the layout scope} -body {
    write_set $work adimpa_b {area 0.1}
    lassign [run_check $work schematic] rc1 out1
    lassign [run_check $work layout] rc2 out2
    list $rc1 [string match "*FAIL area (adimpa_b)*" $out1] $rc2 [string match "*area: worst 0.1*" $out2]
} -result {0 1 1 1}

# the layout rows hold every rival: one rival just past the area limit while the others pass
proc run_three {dir scope} {
    set ck [file join $dir three.tsv]; file delete -force $ck
    set rc [catch {exec env CHECKS_FILE=$ck tclsh $::checker -results $dir -cells "adimpa_a adimpa_b adimpa_c" -chosen adimpa_b \
        -report [file join $dir r.md] -scope $scope -unmet $::empty_unmet 2>@1} out]
    set fh [open $ck]; set recs [split [string trim [read $fh]] \n]; close $fh
    list $rc [lmap r $recs { expr {[string match "area *" [lindex [split $r \t] 1]] ? [lrange [split $r \t] 1 2] : [continue]} }]
}
test check-7.1 {area holds each rival in the layout scope: any one rival just past 0.06 mm2, or without a number, fails, all just inside pass; the schematic scope does not gate it} -body {
    set r {}
    foreach past {adimpa_a adimpa_b adimpa_c none} {
        foreach c {adimpa_a adimpa_b adimpa_c} { write_set $work $c [list area [expr {$c eq $past ? 0.0601 : 0.0599}]] }
        lappend r [run_three $work layout]
    }
    foreach c {adimpa_a adimpa_b adimpa_c} { write_set $work $c [list area [expr {$c eq "adimpa_c" ? 0.0601 : 0.0599}]] }
    lappend r [lindex [run_three $work schematic] 0]
    # a rival without its area (no layout) or with NaN fails in the layout scope
    foreach bad {skip nan} {
        foreach c {adimpa_a adimpa_b adimpa_c} { if {$c eq "adimpa_a"} { write_set $work $c [list area $bad] } else { write_set $work $c {area 0.0599} } }
        lappend r [run_three $work layout]
    }
    set r
} -cleanup {
    file delete -force [file join $work adimpa_a] [file join $work adimpa_c]
} -result {{1 {{{area adimpa_a} fail} {{area adimpa_b} pass} {{area adimpa_c} pass}}} {1 {{{area adimpa_a} pass} {{area adimpa_b} fail} {{area adimpa_c} pass}}} {1 {{{area adimpa_a} pass} {{area adimpa_b} pass} {{area adimpa_c} fail}}} {0 {{{area adimpa_a} pass} {{area adimpa_b} pass} {{area adimpa_c} pass}}} 0 {1 {{{area adimpa_a} fail} {{area adimpa_b} pass} {{area adimpa_c} pass}}} {1 {{{area adimpa_a} fail} {{area adimpa_b} pass} {{area adimpa_c} pass}}}}

# A cell with no result (no layout, a failed run) must reach the checker as
# the text nan, not crash the bench: CI once died here on 'format %g nan'.
# the post-layout table (make pex-check): <cell>@pex beside the schematic, only the benches run
proc run_pex {dir gate benches} {
    set rc [catch {exec tclsh $::checker -results $dir -cells "adimpa_b adimpa_b@pex" -chosen adimpa_b@pex \
        -benches $benches -gate $gate -report [file join $dir r.md] -unmet $::empty_unmet 2>@1} out]
    list $rc $out
}
test pex-1 {extracted column: rows of benches not run show n/r and are not held; a clean set passes} -body {
    write_set $work adimpa_b
    write_set $work adimpa_b@pex {noise_5u skip noise_100u skip}
    lassign [run_pex $work 1 {dc rout compliance supply edge fft startup psrr tissue mc area}] rc out
    list $rc [regexp {noise_5u\s.*n/r} $out]
} -result {0 1}
test pex-2 {extracted column past a limit: fails when gated, reported (exit 0) with -gate 0} -body {
    write_set $work adimpa_b
    write_set $work adimpa_b@pex {fft_h3 -30}
    lassign [run_pex $work 1 all] rc1 out1
    lassign [run_pex $work 0 all] rc0 out0
    list $rc1 $rc0 [string match "*NOT GATED*fft_h3: worst -30*" $out0]
} -result {1 0 1}
test pex-3 {-gate 0 still fails when an extracted bench gave no number} -body {
    write_set $work adimpa_b
    write_set $work adimpa_b@pex {edge_5u nan}
    lassign [run_pex $work 0 all] rc out
    list $rc [string match "*CHECK FAILED: 1 row(s) have no number*" $out]
} -result {1 1}

# a table for comparison (make pex-test: rivals A and C after extraction): -chosen none judges
# no column, but a row without a number in any column still fails
proc run_none {dir benches} {
    set ck [file join $dir none.tsv]
    file delete -force $ck
    set rc [catch {exec env CHECKS_FILE=$ck tclsh $::checker -results $dir -cells "adimpa_a adimpa_a@pex adimpa_c adimpa_c@pex" -chosen none \
        -benches $benches -gate 0 -report [file join $dir r.md] -unmet $::empty_unmet 2>@1} out]
    set fh [open $ck]; set recs [split [string trim [read $fh]] \n]; close $fh
    list $rc $out [lmap r $recs { lindex [split $r \t] 2 }] [lmap r $recs { expr {[lindex [split $r \t] 2] eq "fail" ? [lindex [split $r \t] 1] : [continue]} }]
}
test none-1 {-chosen none: rows past their limits are shown, not judged; every row with a number passes as measured} -body {
    foreach c {adimpa_a adimpa_a@pex adimpa_c adimpa_c@pex} { write_set $work $c {rout 0.5 fft_h3 -10} }
    lassign [run_none $work all] rc out verdicts fails
    list $rc [string match "*TABLE COMPLETE*" $out] [lsort -unique $verdicts] [expr {[llength $verdicts] == 4 * ([llength [spec::ids]] - 1)}] $fails
} -result {0 1 pass 1 {}}
test none-2 {-chosen none: one row of one column without a number (missing or NaN) fails, naming it; the rest pass} -body {
    foreach c {adimpa_a adimpa_a@pex adimpa_c} { write_set $work $c }
    write_set $work adimpa_c@pex {noise_5u skip}
    lassign [run_none $work all] rc1 out1 v1 f1
    write_set $work adimpa_c@pex
    write_set $work adimpa_a {edge_100u nan}
    lassign [run_none $work all] rc2 out2 v2 f2
    list $rc1 [string match "*CHECK FAILED: 1 row(s)*noise_5u (adimpa_c@pex)*" $out1] $f1 $rc2 $f2
} -result {1 1 {{noise_5u adimpa_c@pex measured}} 1 {{edge_100u adimpa_a measured}}}
test none-3 {-chosen none: the extracted columns hold only the benches run; a report of its own names no rival as chosen} -body {
    foreach c {adimpa_a adimpa_a@pex adimpa_c adimpa_c@pex} { write_set $work $c {noise_5u skip noise_100u skip} }
    foreach c {adimpa_a adimpa_c} { write_set $work $c }
    lassign [run_none $work {dc rout zout compliance supply edge electrode fft startup psrr tissue}] rc out v f
    set fh [open [file join $work r.md]]; set md [read $fh]; close $fh
    list $rc $f [regexp {noise_5u\s.*n/r} $out] [string match "*No column is judged here*" $md] [string match "*Chosen rival:*" $md]
} -result {0 {} 1 1 0}

# Every gated row, each side of its limit: a value just inside passes (all at once), a
# value just past fails (one row at a time), and the message names the row. "Just":
# a thousandth of the limit (or 0.001 where the limit is 0 or small).
proc just {id side} {
    set op [spec::get $id op]; set lim [spec::get $id limit]
    set eps [expr {0.001 * max(abs($lim), 1.0)}]
    set past [expr {$op eq "<=" ? 1 : -1}]
    if {$side eq "inside"} { set past [expr {-$past}] }
    expr {$lim + $past * $eps}
}
set gated_rows [lmap id [spec::ids] { expr {[spec::get $id op] in {<= >=} ? $id : [continue]} }]
test limits-1 {every gated row just inside its limit: the checker passes (layout scope, every row held)} -body {
    set ov [dict create]
    foreach id $gated_rows { dict set ov $id [just $id inside] }
    write_set $work adimpa_b $ov
    lindex [run_check $work layout] 0
} -result 0
foreach id $gated_rows {
    test limits-past-$id "row $id just past its limit ([spec::get $id op] [spec::get $id limit]) fails, naming the row" -body {
        write_set $work adimpa_b [dict create $id [just $id past]]
        lassign [run_check $work layout] rc out
        list $rc [string match "*  $id: worst*" $out]
    } -result {1 1}
}
test limits-2 {the rows the issues added are gated rows with a limit} -body {
    lmap id {zout_100k zout_re settle_1m_5u settle_1m_100u amp_abs gain_abs edge_5u edge_100u} { expr {$id in $gated_rows} }
} -result {1 1 1 1 1 1 1 1}

test num-1 {bench::num passes numbers and turns nan or text into nan} -body {
    uplevel #0 [list source [file join $::root bench lib.tcl]]
    list [bench::num 1.5] [bench::num nan] [bench::num NaN] [bench::num abc]
} -result {1.5 nan nan nan}

cleanupTests
