#!/usr/bin/env tclsh
# handover/symbol/symbol_faults.tcl -- planted faults in copies of the symbol (under
# build/handover/symbol_faults/<fault>/); check_symbol.tcl must FAIL on each, in the parts
# named here (so each is caught for its own reason). A fault that passes is a defect.
# Usage: tclsh symbol_faults.tcl ?-out DIR?
# Ledger (verify/ledger.tcl, kind fault): "symbol fault <fault>" per planted fault, pass when
# caught as planted (a fault not planted, or not run because the script stopped: fail).
# check_symbol.tcl runs on the copies with CHECKS_FILE emptied (its verdicts are not the
# clean symbol's).
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root verify ledger.tcl]
proc frecord {name verdict detail} { ledger::record fault "symbol fault $name" $verdict $detail }
set out [file join $root build handover symbol_faults]
foreach {k v} $argv { if {$k eq "-out"} { set out $v } else { error "unknown option $k" } }
set f [open [file join $here adimpa_top.sym] r]; set good [read $f]; close $f
set f [open [file join $here adimpa_top_tb.sch] r]; set goodtb [read $f]; close $f

# the B 5 line of a pin
proc pinline {text name} {
    foreach line [split $text \n] {
        if {[string match "B 5 *name=$name dir=*" $line]} { return $line }
    }
    error "no pin $name in the symbol"
}
# fault name, which file (sym or tb), how the good text becomes the bad one, the check
# parts that must fail and a message that must appear (so each is caught for its reason)
set faults {
    names_swapped sym {
        # VREF and OFF keep their places, their names are exchanged
        set a [pinline $good VREF]; set b [pinline $good OFF]
        string map [list $a [string map {name=VREF name=OFF} $a] $b [string map {name=OFF name=VREF} $b]] $good
    } {symbol labels} {pin OFF is drawn with the name 'VREF'}
    pins_swapped sym {
        # the C4 and C4I pins (place and name) exchange their order in the file: @pinlist
        # then hands C4's net to the subckt's C4I
        set a [pinline $good C4]; set b [pinline $good C4I]
        string map [list $a $b $b $a] $good
    } {symbol netlist simulation} {I(pos) =}
    off_swapped sym {
        # OFF and C5 (not in the code) exchange order: the block is never switched off
        set a [pinline $good OFF]; set b [pinline $good C5]
        string map [list $a $b $b $a] $good
    } {symbol netlist simulation} {I(off) =}
    stub_subckt sym {
        # without spice_primitive xschem writes an empty .subckt adimpa_top of its own
        string map [list "spice_primitive=true\n" ""] $good
    } {symbol netlist} {a stub}
    pin_missing sym {
        string map [list "[pinline $good C6I]\n" ""] $good
    } {symbol netlist simulation} {pins in file order}
    tb_c1i_stuck tb {
        # a bench fault, for the simulation bounds: C1I's source stuck at 0 (neg loses 5 uA)
        string map [list "value=\\{vdd*b1*(1-pos)\\}" "value=0"] $goodtb
    } {simulation} {asymmetry}
}
set caught 0; set total 0
if {[catch {
foreach {name kind body parts want} $faults {
    incr total
    set dir [file join $out $name]
    file mkdir $dir
    set bad [eval $body]
    if {$bad eq $good || $bad eq $goodtb} { puts "SYMBOL fault $name: could not plant it"; frecord $name fail "could not plant it"; continue }
    set args [list -out [file join $dir run]]
    if {$kind eq "sym"} {
        set f [open [file join $dir adimpa_top.sym] w]; puts -nonewline $f $bad; close $f
        lappend args -symdir $dir
    } else {
        set f [open [file join $dir adimpa_top_tb.sch] w]; puts -nonewline $f $bad; close $f
        lappend args -tb [file join $dir adimpa_top_tb.sch] -netlists [file join $root netlist schematic]
    }
    set rc [catch {exec env CHECKS_FILE= tclsh [file join $here check_symbol.tcl] {*}$args} log]
    set failed [lmap l [regexp -all -inline -line {^  (\S+)\s+FAIL$} $log] { if {[string match "  *" $l]} continue; set l }]
    set missing [lmap p $parts { if {$p in $failed} continue; set p }]
    if {$rc && ![llength $missing] && [string first $want $log] >= 0} {
        incr caught; puts "SYMBOL fault $name: caught (failed: $failed)"
        frecord $name pass "caught: check parts failed: $failed; message '$want'"
    } else {
        puts "SYMBOL fault $name: NOT CAUGHT as planted (exit $rc, failed: '$failed', should also fail: '$missing', message '$want')"
        puts $log
        frecord $name fail "NOT CAUGHT as planted (exit $rc, failed: '$failed', should also fail: '$missing', message '$want')"
    }
}
} err]} {
    # the script stopped: every fault not judged is a fail, then the error as before
    ledger::record_rest fault [lmap {name kind body parts want} $faults { string cat "symbol fault " $name }] \
        "symbol_faults.tcl stopped: [lindex [split $err \n] 0]"
    error $err $::errorInfo
}
if {$caught == $total} { puts "SYMBOL faults: PASS ($caught of $total planted faults caught)"; exit 0 }
puts "SYMBOL faults: FAIL ([expr {$total - $caught}] of $total planted faults not caught)"
exit 1
