# verify/ledger.tcl -- the record of every check that make test runs, and the count that
# CI ends with.
#
# scripts/stages.sh gives each stage of make test its own ledger file (CHECKS_FILE =
# build/checks/<stage>.tsv, emptied before the stage starts). A check that ran writes one
# line there, as it decides:
#     kind <TAB> name <TAB> verdict <TAB> detail
#   kind     stage unit row drc lvs query pex fault handover flow
#   name     what was checked, unique enough to find it (e.g. "adimpa_b magic", "edge_5u adimpa_b@pex")
#   verdict  pass, fail, or listed (a miss that stands on the list of figures not yet met,
#            spec/unmet.tcl: printed there, counted apart, not failed)
#   detail   one line of why (may be empty)
# Without CHECKS_FILE (a target run alone) nothing is written.
#
#   tclsh verify/ledger.tcl record KIND NAME VERDICT ?DETAIL?
#   tclsh verify/ledger.tcl verdict-file KIND NAME FILE
#            record the verdict a make rule left in FILE (first word pass or fail, the rest
#            of the line the detail); a missing, empty or garbled FILE records a fail
#   tclsh verify/ledger.tcl tally DIR -stages "S1 S2 .." ?-checked "S1 .."?
#            per-stage counts, then the closing line "N passed, M failed"; exit 1 if any
#            check failed, a stage of -stages has no ledger (it never ran), a stage of
#            -checked recorded no check of its own, or a ledger line does not parse
#            (each of those is counted as a failed check, so the line stays a count)

namespace eval ledger {
    variable kinds {stage unit row drc lvs query pex fault handover flow}
    variable verdicts {pass fail listed}
    variable recorded {}     ;# names this process recorded (ledger::record_rest)
}

# One field: no tab or newline may break the line format
proc ledger::clean {s} { string trim [string map {\t " " \n " " \r " "} $s] }

# The line a check writes; an unknown kind or verdict, or an empty name, is an error
proc ledger::line {kind name verdict {detail ""}} {
    variable kinds; variable verdicts
    if {$kind ni $kinds} { error "verify/ledger.tcl: unknown kind '$kind' (kinds: $kinds)" }
    if {$verdict ni $verdicts} { error "verify/ledger.tcl: check '$name': verdict '$verdict' is not one of $verdicts" }
    if {[ledger::clean $name] eq ""} { error "verify/ledger.tcl: a $kind check without a name" }
    join [list $kind [ledger::clean $name] $verdict [ledger::clean $detail]] \t
}

# Record one check in the stage's ledger (CHECKS_FILE), if there is one
proc ledger::record {kind name verdict {detail ""}} {
    variable recorded
    set l [ledger::line $kind $name $verdict $detail]
    lappend recorded [ledger::clean $name]
    if {![info exists ::env(CHECKS_FILE)] || $::env(CHECKS_FILE) eq ""} { return $l }
    file mkdir [file dirname $::env(CHECKS_FILE)]
    # one write per line, in append mode: parallel recorders of a stage do not interleave
    set fh [open $::env(CHECKS_FILE) a]
    fconfigure $fh -buffering full
    puts $fh $l
    close $fh
    return $l
}

# Every check a run planned and has not recorded yet, as a fail: a script that stops
# before judging them calls this, so no planned check goes uncounted
proc ledger::record_rest {kind names why} {
    variable recorded
    foreach n $names {
        if {[ledger::clean $n] ni $recorded} { ledger::record $kind $n fail "not judged: $why" }
    }
}

# A verdict a make rule left in a file: first word pass or fail, the rest the detail
proc ledger::verdict_file {kind name file} {
    if {![file exists $file]} { return [ledger::record $kind $name fail "no verdict: $file missing (the check did not run)"] }
    set fh [open $file]; set t [string trim [::read $fh]]; close $fh
    set v [lindex [split $t] 0]
    if {$v ni {pass fail}} { return [ledger::record $kind $name fail "garbled verdict in $file: '[string range $t 0 60]'"] }
    ledger::record $kind $name $v [string trim [string range $t [string length $v] end]]
}

# Read one ledger file: list of {kind name verdict detail}; a line that does not parse
# comes back as a failed check that names the file and line
proc ledger::load_file {file} {
    variable kinds; variable verdicts
    set out {}
    set fh [open $file]; set lines [split [::read $fh] \n]; close $fh
    set n 0
    foreach l $lines {
        incr n
        if {$l eq ""} continue
        set f [split $l \t]
        if {[llength $f] != 4 || [lindex $f 0] ni $kinds || [lindex $f 2] ni $verdicts || [lindex $f 1] eq ""} {
            lappend out [list flow "ledger [file tail $file] line $n" fail "unparsed line '[string range $l 0 80]'"]
            continue
        }
        lappend out $f
    }
    return $out
}

# Count the ledgers of a run. Returns {passed failed listed lines}; lines is the printout.
proc ledger::tally {dir stages {checked {}}} {
    set P 0; set F 0; set K 0
    set L [list [format "%-16s %7s %7s %7s  %s" stage passed failed listed "failed checks"]]
    foreach s $stages {
        set f [file join $dir $s.tsv]
        set recs {}
        if {![file exists $f]} {
            set recs [list [list stage $s fail "not run (no ledger $f): an earlier stage failed, or the stage was left out"]]
        } else {
            set recs [ledger::load_file $f]
            set own [llength [lsearch -all -inline -not -index 0 $recs stage]]
            if {$s in $checked && $own == 0} {
                lappend recs [list flow "$s checks" fail "the stage recorded no check of its own (its checks must write to CHECKS_FILE)"]
            }
            if {![llength [lsearch -all -inline -index 0 $recs stage]]} {
                lappend recs [list stage $s fail "no stage verdict in $f (scripts/stages.sh writes it when the stage ends)"]
            }
        }
        set p 0; set fl 0; set k 0; set bad {}
        foreach r $recs {
            switch [lindex $r 2] {
                pass { incr p }
                fail { incr fl; lappend bad "[lindex $r 0] [lindex $r 1]: [lindex $r 3]" }
                listed { incr k }
            }
        }
        incr P $p; incr F $fl; incr K $k
        lappend L [format "%-16s %7d %7d %7d  %s" $s $p $fl $k [lindex $bad 0]]
        foreach b [lrange $bad 1 end] { lappend L [format "%-16s %7s %7s %7s  %s" "" "" "" "" $b] }
    }
    lappend L [format "%-16s %7d %7d %7d" total $P $F $K]
    list $P $F $K $L
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set rc 0
    if {[catch {
        switch -- [lindex $argv 0] {
            record {
                if {[llength $argv] < 4 || [llength $argv] > 5} { error "usage: record KIND NAME VERDICT ?DETAIL?" }
                ledger::record {*}[lrange $argv 1 end]
            }
            verdict-file {
                if {[llength $argv] != 4} { error "usage: verdict-file KIND NAME FILE" }
                ledger::verdict_file {*}[lrange $argv 1 end]
            }
            tally {
                set o [dict create -stages {} -checked {}]
                foreach {k v} [lrange $argv 2 end] {
                    if {![dict exists $o $k]} { error "tally: unknown option '$k' (known: [dict keys $o])" }
                    dict set o $k $v
                }
                if {![llength [dict get $o -stages]]} { error "tally: no stages named (-stages)" }
                lassign [ledger::tally [lindex $argv 1] [dict get $o -stages] [dict get $o -checked]] P F K L
                puts "\nChecks run (verify/ledger.tcl; listed: misses that stand on the list above, not failed)"
                puts [join $L \n]
                puts "$P passed, $F failed"
                set rc [expr {$F > 0}]
            }
            default { error "usage: tclsh verify/ledger.tcl record|verdict-file|tally ..." }
        }
    } msg]} {
        puts stderr "verify/ledger.tcl: $msg"
        # a tally that cannot run still ends with a count: one failed check, itself
        if {[lindex $argv 0] eq "tally"} { puts "0 passed, 1 failed" }
        exit 2
    }
    exit $rc
}
