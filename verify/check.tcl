# The checker: holds every measured figure of every rival against spec/spec.tcl.
# Reads build/results/<cell>/<bench>.tsv (row, condition, measured, unit), takes
# the worst case over conditions (and, for Monte Carlo groups "mc:...", both the
# worst run and mean +/- 3 sigma), prints the rivals side by side beside the
# limit and the statement's figure, writes reports/rivals.md, and exits non-zero
# unless the chosen rival passes every row or misses it as spec/unmet.tcl lists (the
# list of what is not yet met or built, verify/unmet.tcl: listed misses are printed, unlisted
# misses, stale entries and misses worse than listed fail; an entry that says rows are not
# measured on a cell checked here fails as stale once they are). Each gated row of the
# chosen cell is a check in the run's ledger (verify/ledger.tcl: pass, fail or listed). A missing bench, missing
# value or NaN is a FAIL that names the bench, listed or not. The list is printed at
# the end of every run.
# Two scopes: -scope schematic (make check, CI) holds every row measured by the
# transistor-level benches and shows the layout rows (area) without gating them;
# -scope layout (make check-layout) gates every row, the layout's too, and the layout rows
# (area: "for each rival") on every rival checked, not only the chosen one.
# Extracted netlists (make pex-check): a cell named <rival>@pex is read from the same results
# folder; rows whose bench is not in -benches (e.g. Monte Carlo, schematic only) are shown as
# 'n/r' and not held for it. -gate 0 prints the verdict but exits 0 unless a bench that should
# have run gave no number (make test: the post-layout table is reported, see the README).
#   tclsh verify/check.tcl ?-results DIR? ?-report FILE? ?-cells {..}? ?-chosen CELL? ?-title T?
#       ?-scope schematic|layout? ?-benches {dc ..}? ?-gate 1|0? ?-unmet FILE (spec/unmet.tcl)?
# -chosen none: no column is judged (a table for comparison, e.g. rivals A and C after
# extraction); a row without a number still fails, recorded as "<row> <cell> measured".
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec spec.tcl]
source [file join $root handover chosen.tcl]
set unmet_root $root
source [file join $root verify unmet.tcl]
source [file join $root verify ledger.tcl]

namespace eval check {
    variable layout_benches {area}   ;# rows measured on the layout (issue: layout of every rival)
}

# All result lines of a cell: dict row -> list of {condition value}
proc check::load {dir cell} {
    set d [dict create]
    set files [glob -nocomplain -directory [file join $dir $cell] *.tsv]
    foreach f $files {
        set fh [open $f]
        foreach line [split [read $fh] \n] {
            if {$line eq "" || [string index $line 0] eq "#" || [string match row\t* $line]} continue
            set fields [split $line \t]
            if {[llength $fields] != 4} { error "$f: bad line '$line' (want row, condition, measured, unit)" }
            lassign $fields row cond v unit
            dict lappend d $row [list $cond $v [file rootname [file tail $f]]]
        }
        close $fh
    }
    return $d
}

proc check::isnum {v} { expr {[string is double -strict $v] && ![string match -nocase *nan* $v]} }

# Summarise one row's values: dict with worst, worst_cond, and for MC mean sigma n held
proc check::summarise {id vals} {
    set op [spec::get $id op]
    set bad {}
    set plain {}; set mc {}
    foreach cv $vals {
        lassign $cv cond v
        if {![check::isnum $v]} { lappend bad $cond; continue }
        if {[string match mc:* $cond]} { lappend mc $v } else { lappend plain [list $cond $v] }
    }
    set s [dict create bad $bad n [llength $vals]]
    set worse [expr {$op eq ">=" ? "-increasing" : "-decreasing"}]
    if {[llength $plain]} {
        set w [lindex [lsort -real -index 1 $worse $plain] 0]
        dict set s worst [lindex $w 1]; dict set s worst_cond [lindex $w 0]
    }
    if {[llength $mc] >= 2} {
        set n [llength $mc]
        set mean [expr {[tcl::mathop::+ {*}$mc] / double($n)}]
        set var 0.0
        foreach v $mc { set var [expr {$var + ($v - $mean) ** 2}] }
        set sig [expr {sqrt($var / ($n - 1))}]
        set mw [lindex [lsort -real $worse $mc] 0]
        set held [expr {$op eq ">=" ? $mean - 3 * $sig : $mean + 3 * $sig}]
        dict set s mc [dict create n $n mean $mean sigma $sig worst $mw held $held]
        # the figure held against the limit is the worse of the corner worst, the MC worst and mean+/-3 sigma
        foreach cand [list $mw $held] {
            if {![dict exists $s worst] || ($op eq ">=" ? $cand < [dict get $s worst] : $cand > [dict get $s worst])} {
                dict set s worst $cand; dict set s worst_cond "mc ([format %d $n] runs, mean+/-3s or worst)"
            }
        }
    }
    return $s
}

# Verdict of one row for one cell: PASS / FAIL / REPORT with a reason
proc check::verdict {id s} {
    set bench [spec::get $id bench]
    if {[dict get $s n] == 0} { return [list FAIL "bench '$bench' did not run or wrote no '$id' line"] }
    if {[llength [dict get $s bad]]} { return [list FAIL "bench '$bench' gave no number (NaN/missing) at [join [dict get $s bad] {, }]"] }
    if {![dict exists $s worst]} { return [list FAIL "bench '$bench': too few Monte Carlo runs for '$id'"] }
    if {[spec::get $id op] eq "report"} { return [list REPORT ""] }
    if {[spec::passes $id [dict get $s worst]]} { return [list PASS ""] }
    return [list FAIL "worst [format %.4g [dict get $s worst]] [spec::get $id unit] at [dict get $s worst_cond]"]
}

proc check::fmt {v} { expr {[check::isnum $v] ? [format %.4g $v] : $v} }

proc check::run {argv} {
    global root
    set o [dict create -results [file join $root build results] -report [file join $root reports rivals.md] \
               -cells {adimpa_a adimpa_b adimpa_c} -chosen $::chosen -title "Rival comparison" -scope schematic -benches all -gate 1 -unmet $unmet::file]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (known: [dict keys $o])" }
        dict set o $k $v
    }
    set cells [dict get $o -cells]
    set chosen [dict get $o -chosen]
    set scope [dict get $o -scope]
    if {$scope ni {schematic layout}} { error "-scope must be schematic or layout, not '$scope'" }
    # -chosen none: a table for comparison (rivals A and C after extraction); no column is
    # held against a limit or the list, but a row a bench of -benches should have measured
    # and did not is a failed check ("<row> <cell> measured"), as everywhere
    set judged [expr {$chosen ne "none"}]
    if {$judged && $chosen ni $cells} { error "chosen rival '$chosen' (handover/chosen.tcl) is not among the cells checked: $cells" }
    set unmeasured_rows {}
    foreach c $cells { set data($c) [check::load [dict get $o -results] $c] }
    unmet::load [dict get $o -unmet]
    set failed_chosen {}; set listed {}; set now [dict create]
    # rows the list says are not measured on a cell checked here: stale once they are
    set uverdicts [check::unmeasured $cells [array get data]]
    dict for {k v} $uverdicts {
        if {[lindex $v 0] eq "stale"} { lappend failed_chosen "list entry [lindex $k 1] ([lindex $k 2]): [lindex $v 1]" }
    }
    set hdr [format "%-13s %-9s %-8s" row unit limit]
    foreach c $cells { append hdr [format " %-16s" $c] }
    append hdr "  statement of work"
    puts $hdr
    puts [string repeat - [string length $hdr]]
    set md {}
    foreach id [spec::ids] {
        set lim "[spec::get $id op] [spec::get $id limit]"
        if {[spec::get $id op] eq "report"} { set lim report }
        set line [format "%-13s %-9s %-8s" $id [spec::get $id unit] $lim]
        set mdl "| $id | [spec::get $id sow] | $lim [spec::get $id unit] |"
        foreach c $cells {
            set vals [expr {[dict exists $data($c) $id] ? [dict get $data($c) $id] : {}}]
            # an extracted column holds only the benches run on the extracted netlist
            if {[string match *@pex $c] && [dict get $o -benches] ne "all" && [spec::get $id bench] ni [dict get $o -benches]} {
                append line [format " %-16s" "n/r"]; append mdl " n/r |"; continue
            }
            set s [check::summarise $id $vals]
            lassign [check::verdict $id $s] v why
            set w [expr {[dict exists $s worst] ? [check::fmt [dict get $s worst]] : "-"}]
            append line [format " %-16s" "$w [string map {PASS ok REPORT {} FAIL FAIL} $v]"]
            set m [expr {[dict exists $s worst] ? [spec::margin $id [dict get $s worst]] : ""}]
            append mdl " $w [expr {$v eq "REPORT" ? "" : $v}] |"
            set gated [expr {$scope eq "layout" || [spec::get $id bench] ni $check::layout_benches}]
            if {!$judged && $gated} {
                set miss [expr {$v eq "FAIL" && [string match "bench*" $why]}]
                if {$miss} { lappend unmeasured_rows "$id ($c): $why" }
                ledger::record row "$id $c measured" [expr {$miss ? "fail" : "pass"}] [expr {$miss ? $why : "worst $w (not judged: a table for comparison)"}]
            }
            if {$c eq $chosen && $gated} {
                set f [check::judge $id $c $v $why $s]
                if {$f ne ""} { lappend failed_chosen "$id: $f" }
                if {[dict exists $s worst]} { dict set now [list $id $c] [dict get $s worst] }
                if {$v eq "FAIL" && $f eq ""} { lappend listed $id }
                if {$v ne "REPORT"} {
                    ledger::record row "$id $c" [expr {$f ne "" ? "fail" : ($v eq "FAIL" ? "listed" : "pass")}] \
                        [expr {$f ne "" ? $f : "[spec::get $id op] [spec::get $id limit]: worst $w"}]
                }
            }
            # the layout rows hold every rival ("<= 0.06 mm2 for each rival"): in the layout
            # scope a rival that is not the chosen one is held on them too (no list entry)
            if {$judged && $c ne $chosen && $scope eq "layout" && [spec::get $id bench] in $check::layout_benches && $v ne "REPORT"} {
                set f [expr {$v eq "FAIL" ? $why : ""}]
                if {$f ne ""} { lappend failed_chosen "$id ($c): $f" }
                ledger::record row "$id $c" [expr {$f ne "" ? "fail" : "pass"}] \
                    [expr {$f ne "" ? $f : "[spec::get $id op] [spec::get $id limit]: worst $w"}]
            }
            if {$c eq $chosen && $v eq "FAIL" && !$gated} { lappend ungated "$id ($c): $why" }
            if {$v eq "FAIL" && $why ne "" && [string match "bench*" $why]} { lappend notes "$c $id: $why" }
            if {$c eq $chosen && [dict exists $s mc]} {
                set mc [dict get $s mc]
                lappend mcl [format "  %-10s %s: n %d, mean %.4g, sigma %.4g, worst %.4g, mean+/-3s %.4g" $id $c \
                    [dict get $mc n] [dict get $mc mean] [dict get $mc sigma] [dict get $mc worst] [dict get $mc held]]
            }
            if {$c eq $chosen && $m ne ""} { set marg($id) [format %.4g $m] }
        }
        append line "  [spec::get $id sow]"
        puts $line
        lappend md $mdl
    }
    if {[info exists mcl]} { puts "\nMonte Carlo ($chosen):"; puts [join $mcl \n] }
    if {[info exists notes]} { puts "\nMissing results:"; puts [join [lsort -unique $notes] \n] }
    if {[info exists ungated]} {
        puts "\nLayout rows, shown but not gated in the schematic scope (make check-layout gates them):"
        foreach u $ungated { puts "  FAIL $u" }
    } else { set ungated {} }
    check::write_report [dict get $o -report] [dict get $o -title] $cells $chosen $md $failed_chosen [array get marg] $scope $ungated $listed
    puts "\n[unmet::block $now $uverdicts]"
    if {!$judged} {
        if {[llength $unmeasured_rows]} {
            puts "\nCHECK FAILED: [llength $unmeasured_rows] row(s) have no number (no column is judged here, -chosen none):"
            foreach f $unmeasured_rows { puts "  $f" }
            return 1
        }
        puts "\nTABLE COMPLETE: every row of [join $cells {, }] has a number (no column is judged here, -chosen none)"
        return 0
    }
    if {[llength $failed_chosen] && ![dict get $o -gate]} {
        set missing [lsearch -all -inline $failed_chosen "*: bench*"]
        puts "\nNOT GATED (-gate 0): the chosen column $chosen fails [llength $failed_chosen] row(s):"
        foreach f $failed_chosen { puts "  $f" }
        if {[llength $missing]} { puts "CHECK FAILED: [llength $missing] row(s) have no number (above)"; return 1 }
        return 0
    }
    if {[llength $failed_chosen]} {
        puts "\nCHECK FAILED ($scope scope): the chosen rival $chosen fails [llength $failed_chosen] row(s):"
        foreach f $failed_chosen { puts "  $f" }
        return 1
    }
    if {[llength $listed]} {
        puts "\nCHECK PASSED ($scope scope) with [llength $listed] listed miss(es): the chosen rival $chosen meets every other [expr {$scope eq "layout" ? "" : "transistor-level "}]row of spec/spec.tcl; it misses [join $listed {, }] as spec/unmet.tcl lists (above)"
    } else {
        puts "\nCHECK PASSED ($scope scope): the chosen rival $chosen meets every [expr {$scope eq "layout" ? "" : "transistor-level "}]row of spec/spec.tcl"
    }
    return 0
}

# The unmeasured entries of the list whose cell is checked here, judged against its
# results: dict {unmeasured id cell} -> {verdict why}; a stale one is a failed check
proc check::unmeasured {cells data} {
    set out [dict create]
    foreach e [unmet::of unmeasured] {
        set c [dict get $e cell]
        if {$c ni $cells} continue
        set v [unmet::judge_unmeasured $e [dict get $data $c]]
        dict set out [list unmeasured [dict get $e id] $c] $v
        ledger::record flow "list entry [dict get $e id] ($c)" [expr {[lindex $v 0] eq "stale" ? "fail" : "listed"}] [lindex $v 1]
    }
    return $out
}

# The chosen cell's verdict on a row held against the list of figures not yet met:
# "" when it passes or misses as listed, else why it fails. A row without a number
# fails whatever the list says.
proc check::judge {id cell v why s} {
    if {$v eq "REPORT"} { return "" }
    if {$v eq "FAIL" && ![dict exists $s worst] || [string match "bench*" $why]} { return $why }
    lassign [unmet::judge $id $cell [dict get $s worst]] uv uwhy
    switch $uv {
        ok - listed { return "" }
        fail { return "$why; $uwhy" }
        default { return $uwhy }
    }
}

proc check::write_report {file title cells chosen md failed margins scope ungated listed} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts $fh "# $title\n"
    puts $fh "Generated by `tclsh verify/check.tcl` (run by `make check`) from build/results; do not edit.\n"
    puts $fh "Worst case over the conditions run (and Monte Carlo mean +/- 3 sigma where it ran); limits from spec/spec.tcl.\n"
    set h "| row | statement | limit |"; set sep "|---|---|---|"
    foreach c $cells { append h " $c |"; append sep "---|" }
    puts $fh $h; puts $fh $sep
    foreach l $md { puts $fh $l }
    # the reason of handover/chosen.tcl is the decision's; a column chosen for this check
    # only (another rival, -chosen) gets no reason that is not its own
    set why [expr {[lindex [split $chosen @] 0] eq $::chosen ? " [string map {"\n" " "} $::chosen_reason]" : " (chosen for this check only: handover/chosen.tcl hands over $::chosen)"}]
    if {$chosen eq "none"} {
        puts $fh "\nNo column is judged here: a table for comparison (handover/chosen.tcl hands over $::chosen, whose tables are held against the limits)."
        close $fh
        return
    }
    puts $fh "\nChosen rival: **$chosen**.$why"
    if {[llength $failed]} {
        puts $fh "\nThe chosen rival FAILS:"; foreach f $failed { puts $fh "- $f" }
    } elseif {[llength $listed]} {
        puts $fh "\nThe chosen rival passes every row held in the $scope scope except those on the list of figures not yet met (spec/unmet.tcl): [join $listed {, }]. Margins (row unit, negative: missed): [join [lmap {k v} $margins {string cat $k " " $v}] {; }]"
    } else {
        puts $fh "\nThe chosen rival passes every row held in the $scope scope. Margins (row unit): [join [lmap {k v} $margins {string cat $k " " $v}] {; }]"
    }
    if {[llength $ungated]} {
        puts $fh "\nLayout rows not gated in the schematic scope, and failing:"; foreach u $ungated { puts $fh "- $u" }
    }
    close $fh
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {check::run $argv} rc]} { puts stderr "verify/check.tcl: $rc"; exit 2 }
    exit $rc
}
