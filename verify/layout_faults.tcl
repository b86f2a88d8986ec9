#!/usr/bin/env tclsh
# verify/layout_faults.tcl -- planted layout faults in adimpa_b: every check must catch
# the fault it is there for, and the clean layout must pass every check.
#
#   tclsh verify/layout_faults.tcl ?-jobs N? ?FAULT ...?      (from anywhere; run after
#                                            'make layout-adimpa_b'; make faults-layout)
# Env: PDK_ROOT (/opt/pdk), JOBS (default 2: jobs in parallel), DRC_THREADS (KLayout
#      threads per job, default 1), FAULTS_FRESH=1 (re-extract the clean layout even if
#      build/lvs/adimpa_b.spice is newer than every build/layout/*.mag).
#
# Jobs ("clean" and one per fault), each in build/faults/<job>/ (deleted first):
#   edit    verify/layout_faults_edit.tcl in Magic: the faulty cell copy is saved in the
#           job folder; the originals in build/layout are only read (their md5 sums are
#           compared before and after the run; a change fails the run)
#   gds     verify/mag2gds.tcl (LAYDIR = job folder, LAYPATH = build/layout)
#   drc-m   verify/drc_magic.tcl (drc(full))               -> <job>/drc/adimpa_b.magic.txt
#   drc-k   KLayout, the kit's sky130A_mr.drc with feol, beol, offgrid on (the same call
#           as verify/drc_klayout.sh, which writes to build/drc/<cell>: not usable for a
#           copy of the same cell name)                   -> <job>/drc/adimpa_b.klayout.lyrdb
#   extract verify/extract.tcl (ext2spice lvs)             -> <job>/lvs/adimpa_b.spice
#   lvs     verify/lvs.sh adimpa_b <job>/lvs (PASS: "Circuits match uniquely." and no
#           "Property errors were found"; netgen's exit code means nothing)
#   query   verify/layout_query.tcl (guard rings closed round bridge and bias, dummies)
# Every check runs on every job; "caught by" lists all that failed.  A fault is caught
# when all its expected checks failed (mis_size: LVS with a property error).
# Prints the table and the stage times; exit 0 only if every fault was caught, the clean
# layout passed every check and build/layout is unchanged.
# Ledger (verify/ledger.tcl, kind fault), as the table decides: "layout clean adimpa_b:
# <check>" per check of the clean layout (magic drc, klayout drc, extraction, lvs, query;
# pass when it passed), "layout fault <fault>: <check>" per fault and expected catcher
# (pass when that checker failed the faulty copy, after an edit that was done; lvs
# property: LVS failed with a property error), and "layout faults adimpa_b: build/layout
# unchanged". A run that stops before judging records every check it would have made as fail.
set script [file normalize [info script]]
set root [file dirname [file dirname $script]]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set RC [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set DECK [file join $env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
set CELL adimpa_b
set LAY [file join $root build layout]
set FROOT [file join $root build faults]
set MAGIC [list magic -dnull -noconsole -rcfile $RC]

# name  number  expected catchers  what
set FAULTS {
    gate_drain 1 {lvs}             "bridge MOS gate shorted to its drain (XCNN tile, last finger; met3+via2)"
    poly_diff  2 {drc-m drc-k}     "poly sliver 0.04 um from a bridge device's diffusion (and 0.07 um from its gates)"
    poly_diff_only 2b {drc-m}      "poly sliver 0.04 um from the diffusion, nothing else near (KLayout deck: no poly.4)"
    no_ring    3 {query}           "bridge guard ring instance deleted"
    mis_size   4 {lvs-prop}        "one XCNN6 finger's channel W -40 % (copied device cell)"
    short_out  5 {lvs}             "OUTP-OUTN met3+via2 bridge"
    open_outn  6 {lvs}             "a 0.5 um slice of an OUTN met1 track erased"
    m1_space   7 {drc-m drc-k}     "met1 tab 0.07 um from another net's track"
    no_dummy   8 {query lvs}       "lower-array end dummy XDUML* deleted"
}
set STAGES {edit gds drc-m drc-k extract lvs query}
source [file join $root verify ledger.tcl]
# ledger names of the checks (the clean layout's stages, a fault's expected catchers)
set LNAME {drc-m "magic drc" drc-k "klayout drc" extract "extraction" lvs "lvs" lvs-prop "lvs property" query "query"}
proc lrecord {name verdict detail} {
    ledger::record fault $name $verdict $detail
}
# every check of the run not recorded yet, as a fail (the run stopped before judging it)
proc lrecord_rest {faults why} {
    global CELL LNAME FAULTS
    set names [lmap s {drc-m drc-k extract lvs query} { string cat "layout clean $CELL: " [dict get $LNAME $s] }]
    foreach {n k exp what} $FAULTS {
        if {$n ni $faults} continue
        foreach e $exp { lappend names "layout fault $n: [dict get $LNAME $e]" }
    }
    lappend names "layout faults $CELL: build/layout unchanged"
    ledger::record_rest fault $names $why
}

proc now {} { ::tcl::clock::milliseconds }
proc readf {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc writef {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
# run a command line, output to log; returns the exit code
proc run {log args} {
    if {[catch {exec {*}$args </dev/null >$log 2>@1} e opt]} {
        set ec [dict get $opt -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
        writef $log "[expr {[file exists $log] ? [readf $log] : ""}]\n$e"
        return 127
    }
    return 0
}
proc grepline {text re} {
    foreach l [split $text \n] { if {[regexp -- $re $l]} { return [string trim $l] } }
    return ""
}

# the .mag files of cell's hierarchy in build/layout
proc hier_files {cell {seen {}}} {
    global LAY
    set f [file join $LAY $cell.mag]
    if {![file exists $f]} { return {} }
    set out [list $f]
    foreach {- c} [regexp -all -inline -line {^use\s+(\S+)} [readf $f]] {
        if {[lsearch $seen $c] >= 0} continue
        lappend seen $c
        foreach g [hier_files $c $seen] { if {$g ni $out} { lappend out $g } }
    }
    return $out
}

# ================================================================ worker: one job
proc worker {job} {
    global root CELL LAY FROOT MAGIC DECK env
    set fd [file join $FROOT $job]
    file mkdir [file join $fd drc] [file join $fd lvs]
    set res [dict create]
    set st [dict create]   ;# stage -> {status PASS|FAIL|ERROR|- time s evidence ..}
    set clean [expr {$job eq "clean"}]
    if {$clean} {
        set laydir $LAY; set lenv [list LAYDIR=$LAY]; set gds [file join $LAY $CELL.gds]
        dict set st edit {status - time 0 evidence "original build/layout"}
        dict set st gds {status - time 0 evidence "build/layout/adimpa_b.gds"}
    } else {
        set laydir $fd; set lenv [list LAYDIR=$fd LAYPATH=$LAY]; set gds [file join $fd $CELL.gds]
        set t0 [now]
        set rc [run [file join $fd edit.log] env FAULT=$job FAULTDIR=$fd LAYDIR=$LAY \
                    {*}$MAGIC [file join $root verify layout_faults_edit.tcl]]
        set log [readf [file join $fd edit.log]]
        set line [grepline $log {^FAULT-EDIT}]
        dict set st edit [list status [expr {$rc == 0 && ![string match "*ERROR*" $line] ? "done" : "ERROR"}] \
            time [expr {([now] - $t0) / 1000.0}] evidence [regsub {^FAULT-EDIT \S+ } $line ""]]
        if {[dict get $st edit status] eq "ERROR"} {
            dict set res stages $st
            writef [file join $fd result.tcl] $res
            return
        }
        set t0 [now]
        set rc [run [file join $fd gds.log] env CELL=$CELL {*}$lenv {*}$MAGIC [file join $root verify mag2gds.tcl]]
        dict set st gds [list status [expr {$rc == 0 && [file exists $gds] ? "done" : "ERROR"}] \
            time [expr {([now] - $t0) / 1000.0}] evidence [file tail $gds]]
    }
    # ---- Magic DRC
    set t0 [now]
    set rc [run [file join $fd drc magic.log] env CELL=$CELL {*}$lenv OUTDIR=[file join $fd drc] \
                {*}$MAGIC [file join $root verify drc_magic.tcl]]
    set log [readf [file join $fd drc magic.log]]
    set n ""; regexp {DRC-MAGIC \S+ (PASS|FAIL) errors (\d+)} $log -> s n
    set ev "errors [expr {$n eq "" ? "?" : $n}]"
    set rep [file join $fd drc $CELL.magic.txt]
    if {[file exists $rep]} {
        set l2 [lindex [split [readf $rep] \n] 1]
        if {[regexp {^\d+ x (.*)$} $l2 -> msg]} { append ev ", first: $msg" }
    }
    dict set st drc-m [list status [expr {$n eq "" ? "ERROR" : ($rc == 0 && $n == 0 ? "PASS" : "FAIL")}] \
        time [expr {([now] - $t0) / 1000.0}] evidence $ev]
    # ---- KLayout DRC
    set t0 [now]
    set rep [file join $fd drc $CELL.klayout.lyrdb]
    file delete $rep
    set thr [expr {[info exists env(DRC_THREADS)] ? $env(DRC_THREADS) : 1}]
    set rc [run [file join $fd drc klayout.log] klayout -b -r $DECK -rd input=$gds -rd topcell=$CELL \
                -rd report=$rep -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=$thr]
    if {$rc != 0 || ![file exists $rep]} {
        dict set st drc-k [list status ERROR time [expr {([now] - $t0) / 1000.0}] evidence "klayout exit $rc, no report"]
    } else {
        set x [readf $rep]
        set n [regexp -all {<item>} $x]
        set ev "items $n"
        if {$n} {
            regexp {<item>.*?<category>'?([^<']*)'?</category>} $x -> first
            set desc ""
            regexp "<category>\\s*<name>'?[string map {. \\.} $first]'?</name>\\s*<description>(\[^<\]*)</description>" $x -> desc
            set cnt [dict create]
            foreach {- cn} [regexp -all -inline {<category>'?([^<']*)'?</category>} [regsub {^.*?<items>} $x ""]] { dict incr cnt $cn }
            set top [lmap {k v} [lsort -stride 2 -index 1 -integer -decreasing $cnt] {format "%s:%d" $k $v}]
            append ev ", first: $first[expr {$desc ne "" ? " ($desc)" : ""}]; rules [join [lrange $top 0 3] " "]"
        }
        dict set st drc-k [list status [expr {$n == 0 ? "PASS" : "FAIL"}] time [expr {([now] - $t0) / 1000.0}] evidence $ev]
    }
    # ---- extraction (the clean one reused when newer than every layout file)
    set t0 [now]
    set net [file join $fd lvs $CELL.spice]
    set ref [file join $root build lvs $CELL.spice]
    set reuse 0
    if {$clean && ![info exists env(FAULTS_FRESH)] && [file exists $ref]} {
        set reuse 1
        foreach f [concat [hier_files $CELL] [list [file join $root verify extract.tcl]]] {
            if {[file mtime $f] > [file mtime $ref]} { set reuse 0; break }
        }
    }
    if {$reuse} {
        file copy -force $ref $net
        dict set st extract [list status done time [expr {([now] - $t0) / 1000.0}] evidence "reused build/lvs/$CELL.spice"]
    } else {
        set rc [run [file join $fd lvs extract.log] env CELL=$CELL {*}$lenv OUTDIR=[file join $fd lvs] \
                    {*}$MAGIC [file join $root verify extract.tcl]]
        set line [grepline [readf [file join $fd lvs extract.log]] {^EXTRACT }]
        dict set st extract [list status [expr {$rc == 0 && [file exists $net] ? "done" : "ERROR"}] \
            time [expr {([now] - $t0) / 1000.0}] evidence [regsub { \(netlist.*} $line ""]]
    }
    # ---- LVS
    set t0 [now]
    set rc [run [file join $fd lvs lvs.out] sh [file join $root verify lvs.sh] $CELL [file join $fd lvs]]
    set rep [file join $fd lvs $CELL.lvs.txt]
    set out [readf [file join $fd lvs lvs.out]]
    set ev ""
    set prop 0
    if {[file exists $rep]} {
        set x [readf $rep]
        foreach k {devices nets} {
            set ls [regexp -all -inline -line "^Number of $k: *(\\d+).*\\|Number of $k: *(\\d+).*$" $x]
            if {[llength $ls]} { append ev "$k [lindex $ls end-1]/[lindex $ls end] " }
        }
        set fin [grepline $x {Final result}]
        append ev [expr {$fin ne "" ? "'$fin'" : "no 'Final result' line"}]
        if {[string match "*Property errors were found*" $x]} {
            set prop 1
            append ev "; 'Property errors were found'"
            # the first device with a property error and its first differing property
            if {[regexp {with property errors\.\s*\n([^\n]*)\n([^\n]*)} $x -> d1 d2]} {
                regexp {:([^/:]+)/[^/]* vs\. [^:]+:(\S+?):?$} [string trim $d1] -> linst sdev
                append ev ": schematic [expr {[info exists sdev] ? $sdev : "?"}] (layout [expr {[info exists linst] ? $linst : "?"}]) [string trim [regsub -all {\s+} $d2 " "]]"
            }
        }
    }
    dict set st lvs [list status [expr {[grepline $out {^LVS }] eq "" ? "ERROR" : ($rc == 0 ? "PASS" : "FAIL")}] \
        time [expr {([now] - $t0) / 1000.0}] evidence $ev prop $prop]
    # ---- layout query
    set t0 [now]
    set rc [run [file join $fd query.log] env CELL=$CELL {*}$lenv tclsh [file join $root verify layout_query.tcl]]
    set x [readf [file join $fd query.log]]
    set fl [grepline $x {^  FAIL}]
    set ql [regsub { time .*} [grepline $x {^LAYOUT-QUERY}] ""]
    dict set st query [list status [expr {$ql eq "" ? "ERROR" : ($rc == 0 ? "PASS" : "FAIL")}] \
        time [expr {([now] - $t0) / 1000.0}] evidence [expr {$fl ne "" ? "$ql: [string trim $fl]" : $ql}]]
    dict set res stages $st
    writef [file join $fd result.tcl] $res
}

if {[lindex $argv 0] eq "-worker"} {
    if {[catch {worker [lindex $argv 1]} e]} { puts stderr $::errorInfo; exit 1 }
    exit 0
}

# ================================================================ driver
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
set want {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-jobs"} { set jobs [lindex $argv [incr i]] } else { lappend want $a }
}
set names {}
foreach {n k e w} $FAULTS { lappend names $n }
if {![llength $want]} { set want $names }
foreach w $want { if {$w ni $names} {
    puts stderr "unknown fault $w (known: $names)"
    lrecord "layout fault $w" fail "unknown fault (known: $names)"
    lrecord_rest [lmap x $want { if {$x ni $names} continue; set x }] "the run stopped: unknown fault $w"
    exit 2 } }
foreach f [list $CELL.mag $CELL.gds] {
    if {![file exists [file join $LAY $f]]} {
        puts stderr "no build/layout/$f (make layout-$CELL)"
        lrecord_rest $want "no build/layout/$f (make layout-$CELL)"
        exit 2
    }
}
proc md5s {} {
    global LAY
    return [exec md5sum {*}[lsort [glob [file join $LAY *]]]]
}
set sum0 [md5s]
set T0 [now]
file mkdir $FROOT
set queue [concat clean $want]
foreach j $queue { file delete -force [file join $FROOT $j] }
set running 0
set finished 0
proc launch {} {
    global queue running jobs script FROOT
    while {$running < $jobs && [llength $queue]} {
        set j [lindex $queue 0]; set queue [lrange $queue 1 end]
        file mkdir [file join $FROOT $j]
        set p [open "|[list [info nameofexecutable] $script -worker $j] 2>@1" r]
        fconfigure $p -blocking 0
        set ::start($j) [now]
        fileevent $p readable [list done $p $j]
        incr running
    }
}
proc done {p j} {
    global running finished FROOT
    append ::wout($j) [read $p]
    if {![eof $p]} return
    fconfigure $p -blocking 1
    catch {close $p}
    set ::wall($j) [expr {([now] - $::start($j)) / 1000.0}]
    if {[string trim $::wout($j)] ne ""} { writef [file join $FROOT $j worker.log] $::wout($j) }
    puts [format "  job %-15s finished in %5.1f s" $j $::wall($j)]
    incr running -1
    incr finished
    launch
}
puts "layout faults of $CELL: [llength $want] faults + clean, $jobs jobs in parallel (build/faults/)"
launch
while {$finished < [llength $want] + 1} { vwait finished }
set total [expr {([now] - $T0) / 1000.0}]
set sum1 [md5s]

# ---- results
proc result {j} {
    global FROOT
    set f [file join $FROOT $j result.tcl]
    if {![file exists $f]} { return [dict create stages {}] }
    return [readf $f]
}
proc stage {r s key} {
    if {[dict exists $r stages $s $key]} { return [dict get $r stages $s $key] }
    return [expr {$key eq "status" ? "ERROR" : ($key eq "time" ? 0 : "")}]
}
set fails {}
set cr [result clean]
puts "\nClean adimpa_b (all checks must PASS):"
foreach s {drc-m drc-k extract lvs query} {
    set stt [stage $cr $s status]
    puts [format "  %-8s %-5s %s" $s $stt [stage $cr $s evidence]]
    if {$stt ni {PASS done}} { lappend fails "clean $s $stt" }
    lrecord "layout clean $CELL: [dict get $LNAME $s]" [expr {$stt in {PASS done} ? "pass" : "fail"}] "$stt: [stage $cr $s evidence]"
}
set checks {drc-m drc-k lvs query}
set cname {drc-m "DRC-Magic" drc-k "DRC-KLayout" lvs "LVS" lvs-prop "LVS(property)" query "query"}
puts "\n| # | fault | expected catcher | caught by | evidence |"
puts "|---|---|---|---|---|"
foreach {n k exp what} $FAULTS {
    if {$n ni $want} continue
    set r [result $n]
    set caught {}
    foreach c $checks { if {[stage $r $c status] eq "FAIL"} { lappend caught $c } }
    set ok [expr {[stage $r edit status] eq "done"}]
    set ev {}
    set edited [expr {[stage $r edit status] eq "done"}]
    foreach e $exp {
        if {$e eq "lvs-prop"} {
            set hit [expr {"lvs" in $caught && [stage $r lvs prop]}]
            set evl "LVS: [stage $r lvs evidence]"
        } else {
            set hit [expr {$e in $caught}]
            set evl "[dict get $cname $e]: [stage $r $e evidence]"
        }
        if {!$hit} { set ok 0 }
        lappend ev $evl
        lrecord "layout fault $n: [dict get $LNAME $e]" [expr {$edited && $hit ? "pass" : "fail"}] \
            "[expr {!$edited ? "EDIT FAILED: [stage $r edit evidence]" : ($hit ? "caught" : "MISSED")}] ($what): $evl"
    }
    set expn [join [lmap e $exp {dict get $cname $e}] " + "]
    set cb [join [lmap c $caught {dict get $cname $c}] ", "]
    if {[stage $r edit status] ne "done"} { set cb "EDIT FAILED: [stage $r edit evidence]" }
    if {!$ok} { lappend fails "fault $k $n not caught" }
    puts "| $k | $n: $what | $expn | [expr {$cb eq "" ? "nothing" : $cb}][expr {$ok ? "" : " **MISSED**"}] | [join $ev {; }] |"
}
puts "\nEdits:"
foreach {n k exp what} $FAULTS {
    if {$n ni $want} continue
    puts "  $k $n: [stage [result $n] edit evidence]"
}
puts "\nStage times (s):"
puts [format "  %-15s %6s %6s %6s %6s %7s %6s %6s %7s" job edit gds drc-m drc-k extract lvs query job]
foreach j [concat clean $want] {
    set r [result $j]
    set row [lmap s $::STAGES {format %.1f [stage $r $s time]}]
    puts [format "  %-15s %6s %6s %6s %6s %7s %6s %6s %7.1f" $j {*}$row $::wall($j)]
}
if {$sum0 ne $sum1} { lappend fails "build/layout changed during the run" } else { puts "\nbuild/layout unchanged (md5sum of every file before = after)" }
lrecord "layout faults $CELL: build/layout unchanged" [expr {$sum0 eq $sum1 ? "pass" : "fail"}] \
    [expr {$sum0 eq $sum1 ? "md5sum of every file before = after" : "build/layout changed during the run"}]
puts [format "total %.1f s wall (%d jobs in parallel)" $total $jobs]
if {[llength $fails]} {
    puts "LAYOUT-FAULTS $CELL FAIL: [join $fails {; }]"
    exit 1
}
puts "LAYOUT-FAULTS $CELL PASS: all [llength $want] faults caught, clean design passes DRC (Magic, KLayout), LVS and the layout query"
exit 0
