# Where make test's time goes: the timing shim (scripts/timed/_timed) that every tool run
# passes through, and its reader (verify/times.tcl) that prints the slowest runs. The shim
# must hand the tool's output and exit code through unchanged; the reader must rank by
# time whatever order the runs came in, and fail on a line it cannot parse or no runs.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root verify times.tcl]
set times_cli [file join $root verify times.tcl]
set shims [file join $root scripts timed]
set work [file join $root build tcltest-tmp times]

proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc fresh {} { file delete -force $::work; file mkdir $::work; return $::work }
proc line {args} { join $args \t }
# run a command; returns {exit-code output}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opt]
    if {$rc} {
        set ec [dict get $opt -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
        regsub {\nchild process exited abnormally$} $out "" out
    }
    list $rc $out
}
# a stand-in 'ngspice' behind the shim: prints its arguments, exits with $FAKE_RC
proc fake_tool {d} {
    set f [file join $d fake ngspice]
    spit $f "#!/bin/sh\necho \"fake ngspice \$*\"\nexit \${FAKE_RC:-0}\n"
    file attributes $f -permissions 0755
    file join $d fake
}
proc r {stage tool what secs} { dict create stage $stage tool $tool what $what secs $secs rc 0 }

test times-1 {the shim runs the next tool on PATH, hands its output and exit code through and records one line} -body {
    set d [fresh]
    set fake [fake_tool $d]
    set runs [file join $d t sim.tsv]
    lassign [run env PATH=$shims:$fake:/usr/bin:/bin RUNS_FILE=$runs ADIMPA_ROOT=$d FAKE_RC=0 \
                 sh -c "cd $d && ngspice -b deck.sp"] rc1 out1
    lassign [run env PATH=$shims:$fake:/usr/bin:/bin RUNS_FILE=$runs ADIMPA_ROOT=$d FAKE_RC=3 \
                 sh -c "cd $d && ngspice -b other.sp"] rc2 out2
    set recs [times::load_file $runs]
    list $rc1 $out1 $rc2 $out2 [llength $recs] \
        [dict get [lindex $recs 0] tool] [dict get [lindex $recs 0] what] [dict get [lindex $recs 0] rc] \
        [dict get [lindex $recs 1] rc] [dict get [lindex $recs 0] stage] [string is double [dict get [lindex $recs 0] secs]]
} -result {0 {fake ngspice -b deck.sp} 3 {fake ngspice -b other.sp} 2 ngspice deck.sp 0 3 sim 1}

test times-2 {without RUNS_FILE the shim records nothing; without the real tool it fails with 127 and names it} -body {
    set d [fresh]
    set fake [fake_tool $d]
    lassign [run env -u RUNS_FILE PATH=$shims:$fake:/usr/bin:/bin sh -c "cd $d && ngspice -b deck.sp"] rc1 out1
    lassign [run env PATH=$shims:/usr/bin:/bin RUNS_FILE=[file join $d x.tsv] sh -c "cd $d && magic -dnull"] rc2 out2
    list $rc1 [glob -nocomplain -directory $d *.tsv] $rc2 [string match "*magic is not on PATH*" $out2]
} -result {0 {} 127 1}

test times-3 {a line that does not parse, in a stage file or the stage table, is an error naming the file and line} -body {
    set d [fresh]
    spit [file join $d sim.tsv] "[line ngspice a.sp 1.5 0]\n[line ngspice b.sp fast 0]\n"
    set e1 [catch {times::load $d} m1]
    spit [file join $d sim.tsv] "[line ngspice a.sp 1.5 0]\n[line ngspice b.sp 2.0]\n"
    set e2 [catch {times::load $d} m2]
    spit [file join $d sim.tsv] "[line ngspice a.sp 1.5 0]\n"
    spit [file join $d _stages.tsv] "[line sim 12 pass]\n[line pex 3 maybe]\n"
    set e3 [catch {times::stages $d} m3]
    set e4 [catch {times::load [file join $d none]} m4]
    list $e1 [string match "*sim.tsv line 2 does not parse*" $m1] $e2 [string match "*line 2*" $m2] \
        $e3 [string match "*_stages.tsv line 2*" $m3] $e4 [string match "*no folder*" $m4]
} -result {1 1 1 1 1 1 1 1}

test times-4 {the slowest runs come first whatever order they were recorded in} -body {
    set a [r sim ngspice x/a.sp 3.0]
    set b [r sim ngspice x/b.sp 7.5]
    set c [r pex ngspice y/c.sp 1.0]
    list [lmap x [times::slowest [list $a $b $c] 2] { dict get $x what }] \
         [lmap x [times::slowest [list $c $b $a] 2] { dict get $x what }] \
         [lmap x [times::slowest [list $c $a $b] 5] { dict get $x what }]
} -result {{x/b.sp x/a.sp} {x/b.sp x/a.sp} {x/b.sp x/a.sp y/c.sp}}

test times-5 {deck folders are summed and the largest comes first, in either order of the runs} -body {
    set runs [list [r sim ngspice build/bench/fft/adimpa_b/tt.sp 5.0] [r sim ngspice build/bench/dc/adimpa_b/tt.sp 4.0] \
                   [r sim ngspice build/bench/dc/adimpa_b/ll.sp 3.0] [r layout-check magic "verify/drc_magic.tcl CELL=x" 2.0]]
    set g1 [times::by_group $runs]
    set g2 [times::by_group [lreverse $runs]]
    list [expr {$g1 eq $g2}] [lindex $g1 0] [lindex $g1 1] [lindex $g1 2]
} -result {1 {{ngspice build/bench/dc/adimpa_b} 7.0 2} {{ngspice build/bench/fft/adimpa_b} 5.0 1} {{magic drc_magic.tcl} 2.0 1}}

test times-6 {the report gives each run its share of the summed time and each stage its wall time} -body {
    set d [fresh]
    spit [file join $d sim.tsv] "[line ngspice build/bench/fft/b/tt.sp 30.0 0]\n[line ngspice build/bench/dc/b/tt.sp 10.0 0]\n"
    spit [file join $d pex-test.tsv] "[line magic {verify/pex.tcl CELL=adimpa_b} 60.0 0]\n"
    spit [file join $d _stages.tsv] "[line sim 25 pass]\n[line pex-test 61 pass]\n"
    lassign [times::report $d 2 print] n text
    set lines [split $text \n]
    list $n [string match "*3 tool runs timed, 100 s summed*86 s of wall time*" [lindex $lines 0]] \
        [regexp {^\s+1\s+60\.0\s+60\.0%\s+pex-test\s+magic\s+verify/pex.tcl CELL=adimpa_b$} [lindex $lines 4]] \
        [regexp {^\s+2\s+30\.0\s+30\.0%\s+sim\s+ngspice\s+build/bench/fft/b/tt.sp$} [lindex $lines 5]] \
        [llength [lsearch -all -regexp $lines {build/bench/dc/b/tt.sp}]] \
        [llength [lsearch -all -regexp $lines {^\s+sim\s+25\s+2\s+40$}]]
} -result {3 1 1 1 0 1}

test times-7 {make test's closing print fails its check when no run was timed or a line is garbled} -body {
    set d [fresh]
    file mkdir [file join $d runs]
    set ck [file join $d checks.tsv]
    lassign [run env CHECKS_FILE=$ck tclsh $times_cli print [file join $d runs]] rc1
    spit [file join $d runs sim.tsv] "[line ngspice a.sp 1.5]\n"
    lassign [run env CHECKS_FILE=$ck tclsh $times_cli print [file join $d runs]] rc2
    spit [file join $d runs sim.tsv] "[line ngspice a.sp 1.5 0]\n"
    lassign [run env CHECKS_FILE=$ck tclsh $times_cli print [file join $d runs]] rc3
    lassign [run tclsh $times_cli print] rc4
    list $rc1 $rc2 $rc3 $rc4 [lmap l [split [string trim [slurp $ck]] \n] { lindex [split $l \t] 2 }]
} -result {1 1 0 2 {fail fail pass}}

test times-8 {make test and every stage run with the shims first on PATH, each stage writing its own file} -body {
    set mk [slurp [file join $root Makefile]]
    set st [slurp [file join $root scripts stages.sh]]
    list [regexp {export PATH := \$\(CURDIR\)/scripts/timed:\$\(PATH\)} $mk] \
         [regexp {export RUNS_FILE="\$PWD/\$RUNS_DIR/\$t.tsv"} $st] \
         [lsort [lmap f [glob -directory $shims -tails *] { expr {$f eq "_timed" ? [continue] : $f} }]]
} -result {1 1 {klayout magic netgen ngspice openvaf xschem}}

test times-9 {ADIMPA_SLOTS caps the tool runs at once over separate processes; a run that holds a slot starts its own tools freely} -body {
    set d [fresh]
    set f [file join $d fake ngspice]
    # the stand-in notes when it starts and ends, and sleeps 0.3 s
    spit $f "#!/bin/bash\necho \"s \$EPOCHREALTIME\" >> $d/log\nsleep 0.3\necho \"e \$EPOCHREALTIME\" >> $d/log\n"
    file attributes $f -permissions 0755
    set envs "PATH=$shims:[file join $d fake]:/usr/bin:/bin ADIMPA_SLOTS=2 ADIMPA_SLOT_DIR=[file join $d slots]"
    set t0 [clock milliseconds]
    exec bash -c "for i in 1 2 3 4 5 6; do env $envs ngspice & done; wait"
    set t1 [clock milliseconds]
    set ev {}
    set fh [open $d/log]; foreach l [split [string trim [read $fh]] \n] { lappend ev [list [lindex $l 1] [expr {[lindex $l 0] eq "s" ? 1 : -1}]] }; close $fh
    set n 0; set most 0
    foreach e [lsort -real -index 0 $ev] { incr n [lindex $e 1]; set most [expr {max($most, $n)}] }
    # held: the same six runs from inside a run that holds a slot are not held back
    file delete $d/log
    exec bash -c "for i in 1 2 3 4 5 6; do env $envs ADIMPA_SLOT_HELD=0 ngspice & done; wait"
    set ev {}
    set fh [open $d/log]; foreach l [split [string trim [read $fh]] \n] { lappend ev [list [lindex $l 1] [expr {[lindex $l 0] eq "s" ? 1 : -1}]] }; close $fh
    set n 0; set most2 0
    foreach e [lsort -real -index 0 $ev] { incr n [lindex $e 1]; set most2 [expr {max($most2, $n)}] }
    list [llength $ev] $most [expr {$t1 - $t0 >= 850}] $most2
} -result {12 2 1 6}

test times-10 {with slots asked for and no flock on PATH, the shim stops with 127 and names flock, rather than wait for ever} -body {
    set d [fresh]
    set fake [fake_tool $d]
    # a PATH with the stand-in tool and the shell's basics but no flock
    file mkdir [file join $d bin]
    foreach t {bash sh env mkdir basename dirname} { if {[set p [auto_execok $t]] ne ""} { file link -symbolic [file join $d bin $t] [lindex $p 0] } }
    lassign [run env PATH=$shims:$fake:[file join $d bin] ADIMPA_SLOTS=2 ADIMPA_SLOT_DIR=[file join $d slots] \
                 [file join $d bin bash] -c "cd $d && ngspice -b deck.sp"] rc out
    list $rc [string match "*flock is not on PATH*" $out]
} -result {127 1}

file delete -force $work
cleanupTests
