# verify/times.tcl -- where make test's time goes.
#
# Every ngspice, Magic, netgen, KLayout, xschem and OpenVAF run of make test passes through
# the timing shim (scripts/timed/_timed), which appends one line per run to its stage's
# file, build/times/<stage>.tsv:
#     tool <TAB> what <TAB> seconds <TAB> exit
# and scripts/stages.sh writes each stage's wall time to build/times/_stages.tsv:
#     stage <TAB> seconds <TAB> pass|fail
#
#   tclsh verify/times.tcl print DIR ?-n N?     the N (10) slowest runs with their share of
#            all runs' summed time, the run time per deck folder (bench and cell), and per
#            stage its wall time beside its runs' summed time; records the check "tool runs
#            timed" (verify/ledger.tcl) when CHECKS_FILE is set: it fails if no run was
#            timed or a line does not parse
#   tclsh verify/times.tcl readme DIR ?-n N?    the same as Markdown tables, for the README
#
# A run's share is of the summed wall time of every run (runs overlap on several cores, so
# the sum exceeds the stages' wall time; the ratio of the two is the parallelism).

namespace eval times {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# The runs of one file: a list of dicts {stage tool what secs rc}. A line that does not
# parse is an error naming the file and the line.
proc times::load_file {f} {
    set stage [file rootname [file tail $f]]
    set fh [open $f]; set text [read $fh]; close $fh
    set out {}; set n 0
    foreach line [split $text \n] {
        incr n
        if {$line eq ""} continue
        set fields [split $line \t]
        lassign $fields tool what secs rc
        if {[llength $fields] != 4 || $tool eq "" || ![string is double -strict $secs] || $secs < 0
            || ![string is integer -strict $rc]} {
            error "$f line $n does not parse (want tool<TAB>what<TAB>seconds<TAB>exit): '$line'"
        }
        lappend out [dict create stage $stage tool $tool what $what secs $secs rc $rc]
    }
    return $out
}

# Every run of a folder's stage files (not _stages.tsv)
proc times::load {dir} {
    if {![file isdirectory $dir]} { error "no folder $dir: make test (scripts/stages.sh) writes it" }
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir *.tsv]] {
        if {[file tail $f] eq "_stages.tsv"} continue
        lappend out {*}[times::load_file $f]
    }
    return $out
}

# The stage wall times: a list of {stage seconds verdict}, in run order
proc times::stages {dir} {
    set f [file join $dir _stages.tsv]
    if {![file exists $f]} { return {} }
    set fh [open $f]; set text [read $fh]; close $fh
    set out {}; set n 0
    foreach line [split $text \n] {
        incr n
        if {$line eq ""} continue
        lassign [split $line \t] s secs v
        if {[llength [split $line \t]] != 3 || ![string is integer -strict $secs] || $v ni {pass fail}} {
            error "$f line $n does not parse (want stage<TAB>seconds<TAB>pass|fail): '$line'"
        }
        lappend out [list $s $secs $v]
    }
    return $out
}

proc times::total {runs} {
    set t 0.0
    foreach r $runs { set t [expr {$t + [dict get $r secs]}] }
    return $t
}

# The n slowest runs, slowest first (ties: stage, then what, so the order is fixed)
proc times::slowest {runs n} {
    set s [lsort -command {apply {{a b} {
        set d [expr {[dict get $b secs] - [dict get $a secs]}]
        if {$d != 0} { return [expr {$d > 0 ? 1 : -1}] }
        string compare "[dict get $a stage] [dict get $a what]" "[dict get $b stage] [dict get $b what]"
    }}} $runs]
    lrange $s 0 [expr {$n - 1}]
}

# Where a run belongs: an ngspice deck's folder (build/bench/<bench>/<cell>, the extracted
# runs under build/pex/run/...), else the tool and the first word of what it ran
proc times::group {r} {
    set what [dict get $r what]
    if {[dict get $r tool] eq "ngspice" && [string first / $what] >= 0} {
        return "ngspice [file dirname [lindex $what 0]]"
    }
    return "[dict get $r tool] [file tail [lindex $what 0]]"
}

# Summed time and count per group, largest first: a list of {group secs count}
proc times::by_group {runs} {
    set g [dict create]
    foreach r $runs {
        set k [times::group $r]
        dict update g $k v {
            if {![info exists v]} { set v {0.0 0} }
            set v [list [expr {[lindex $v 0] + [dict get $r secs]}] [expr {[lindex $v 1] + 1}]]
        }
    }
    set out {}
    dict for {k v} $g { lappend out [list $k {*}$v] }
    lsort -real -decreasing -index 1 [lsort -index 0 $out]
}

proc times::share {secs total} {
    expr {$total > 0 ? 100.0 * $secs / $total : 0.0}
}

# The report: plain text (print) or Markdown (readme)
proc times::report {dir n style} {
    set runs [times::load $dir]
    set stages [times::stages $dir]
    set total [times::total $runs]
    set L {}
    set md [expr {$style eq "readme"}]
    set wall 0
    foreach s $stages { incr wall [lindex $s 1] }
    set head [format "%d tool runs timed, %.0f s summed (runs overlap on the cores); the stages took %d s of wall time" \
                  [llength $runs] $total $wall]
    lappend L [expr {$md ? "$head." : "Where the time goes: $head"}] ""
    # the slowest runs
    if {$md} {
        lappend L "| rank | seconds | share | stage | tool | deck or cell |" "|---:|---:|---:|---|---|---|"
    } else {
        lappend L "The $n slowest runs (share of the summed run time):" [format "  %4s %9s %6s  %-14s %-8s %s" rank s share stage tool "deck or cell"]
    }
    set i 0
    foreach r [times::slowest $runs $n] {
        incr i
        set sh [times::share [dict get $r secs] $total]
        set what [dict get $r what][expr {[dict get $r rc] != 0 ? " (exit [dict get $r rc])" : ""}]
        if {$md} {
            lappend L [format "| %d | %.1f | %.1f %% | %s | %s | `%s` |" $i [dict get $r secs] $sh [dict get $r stage] [dict get $r tool] $what]
        } else {
            lappend L [format "  %4d %9.1f %5.1f%%  %-14s %-8s %s" $i [dict get $r secs] $sh [dict get $r stage] [dict get $r tool] $what]
        }
    }
    # by deck folder
    lappend L ""
    if {$md} {
        lappend L "| runs | seconds | share | deck folder (tool) |" "|---:|---:|---:|---|"
    } else {
        lappend L "The $n largest deck folders (bench and cell) by summed run time:" [format "  %5s %9s %6s  %s" runs s share "tool, folder or script"]
    }
    foreach g [lrange [times::by_group $runs] 0 [expr {$n - 1}]] {
        lassign $g k secs cnt
        if {$md} {
            lappend L [format "| %d | %.0f | %.1f %% | `%s` |" $cnt $secs [times::share $secs $total] $k]
        } else {
            lappend L [format "  %5d %9.0f %5.1f%%  %s" $cnt $secs [times::share $secs $total] $k]
        }
    }
    # per stage
    if {[llength $stages]} {
        lappend L ""
        if {$md} {
            lappend L "| stage | wall s | runs | summed run s |" "|---|---:|---:|---:|"
        } else {
            lappend L "Per stage: wall time, tool runs and their summed time:" [format "  %-16s %7s %6s %9s" stage wall runs "run s"]
        }
        foreach s $stages {
            lassign $s name secs
            set rs [lmap r $runs { expr {[dict get $r stage] eq $name ? $r : [continue]} }]
            if {$md} {
                lappend L [format "| %s | %d | %d | %.0f |" $name $secs [llength $rs] [times::total $rs]]
            } else {
                lappend L [format "  %-16s %7d %6d %9.0f" $name $secs [llength $rs] [times::total $rs]]
            }
        }
    }
    list [llength $runs] [join $L \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cmd [lindex $argv 0]
    set dir [lindex $argv 1]
    set n 10
    foreach {k v} [lrange $argv 2 end] {
        if {$k ne "-n" || ![string is integer -strict $v] || $v < 1} { puts stderr "usage: tclsh verify/times.tcl print|readme DIR ?-n N?"; exit 2 }
        set n $v
    }
    if {$cmd ni {print readme} || $dir eq ""} { puts stderr "usage: tclsh verify/times.tcl print|readme DIR ?-n N?"; exit 2 }
    set rc [catch {times::report $dir $n $cmd} res]
    if {!$rc} {
        lassign $res count text
        puts $text
        if {$count == 0} { set rc 1; set res "no tool run was timed in $dir (the timing shim scripts/timed/_timed was not on PATH, or RUNS_FILE was not set)" }
    }
    if {$rc} { puts stderr "verify/times.tcl: $res" }
    if {$cmd eq "print" && [info exists ::env(CHECKS_FILE)] && $::env(CHECKS_FILE) ne ""} {
        source [file join $times::root verify ledger.tcl]
        ledger::record flow "tool runs timed" [expr {$rc ? "fail" : "pass"}] \
            [expr {$rc ? $res : "[lindex $res 0] runs in $dir"}]
    }
    exit [expr {$rc ? 1 : 0}]
}
