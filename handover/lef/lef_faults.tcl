#!/usr/bin/env tclsh
# handover/lef/lef_faults.tcl -- planted faults: each damaged copy of a good LEF must make
# check_lef.tcl (structure) or lef_compare.tcl (drift) FAIL; a fault that passes is a defect
# of the checks. Usage: tclsh lef_faults.tcl -lef GOOD -info FILE -spice FILE -out DIR
# Ledger (verify/ledger.tcl, kind fault): "lef fault <fault>" per planted fault, pass when
# caught as planted (not planted, or not run because the script stopped: fail). The checks
# run on the copies with CHECKS_FILE emptied (their verdicts are not the clean LEF's).
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] verify ledger.tcl]
proc frecord {name verdict detail} { ledger::record fault "lef fault $name" $verdict $detail }
foreach {k v} $argv { set opt($k) $v }

# each fault: name, a command turning the good text into the damaged one, and the
# message check_lef must give (so a fault is caught for its own reason)
set faults {
    pin_removed   {regsub {  PIN C3\n.*?  END C3\n} $good {} bad}
                  {port C3 has no PIN}
    size_changed  {regsub {SIZE (\S+) BY} $good {SIZE 300.000 BY} bad}
                  {SIZE '300.000 BY}
    vdd_signal    {regsub {(PIN VDD\n\s+DIRECTION \S+ ;\n\s+USE) POWER} $good {\1 SIGNAL} bad}
                  {PIN VDD: USE 'SIGNAL'}
    pin_inside    {regsub {(PIN OFF\n(?:[^\n]*\n)*?\s+RECT )[^;]*;} $good {\1200.000 200.000 202.000 200.300 ;} bad}
                  {PIN OFF: no metal PORT RECT on the cell boundary}
    no_obs        {regsub {  OBS\n.*?  END\n} $good {} bad}
                  {no OBS}
}
set caught 0; set total 0
if {[catch {
file mkdir $opt(-out)
set f [open $opt(-lef) r]; set good [read $f]; close $f
foreach {name cmd want} $faults {
    incr total
    if {[eval $cmd] == 0} { puts "LEF fault $name: could not plant it (pattern not found)"; frecord $name fail "could not plant it (pattern not found)"; continue }
    set file [file join $opt(-out) $name.lef]
    set f [open $file w]; puts -nonewline $f $bad; close $f
    set s [catch {exec env CHECKS_FILE= tclsh [file join $here check_lef.tcl] -lef $file -info $opt(-info) -spice $opt(-spice)} out1]
    set c [catch {exec env CHECKS_FILE= tclsh [file join $here lef_compare.tcl] $file $opt(-lef)} out2]
    if {$s && $c && [string first $want $out1] >= 0} { incr caught; puts "LEF fault $name: caught by check_lef and lef_compare"
        frecord $name pass "caught by check_lef ('$want') and lef_compare" } else {
        puts "LEF fault $name: NOT CAUGHT as planted (check_lef [expr {$s ? {FAIL} : {PASS}}] without '$want'?, lef_compare [expr {$c ? {FAIL} : {PASS}}])"
        puts $out1
        frecord $name fail "NOT CAUGHT as planted (check_lef [expr {$s ? {FAIL} : {PASS}}], message '$want' [expr {[string first $want $out1] >= 0 ? {given} : {not given}}], lef_compare [expr {$c ? {FAIL} : {PASS}}])"
    }
}
} err]} {
    # the script stopped: every fault not judged is a fail, then the error as before
    ledger::record_rest fault [lmap {name cmd want} $faults { string cat "lef fault " $name }] \
        "lef_faults.tcl stopped: [lindex [split $err \n] 0]"
    error $err $::errorInfo
}
if {$caught == $total} { puts "LEF faults: PASS ($caught of $total planted faults caught)"; exit 0 }
puts "LEF faults: FAIL ([expr {$total - $caught}] of $total planted faults not caught)"
exit 1
