# handover/datasheet/faults.tcl -- planted faults: copies of the generated datasheet and
# CACE YAML under build/datasheet/faults/, each with one fault, must each make
# check_datasheet.tcl fail with the fault named; the unchanged copies must pass.
#   tclsh handover/datasheet/faults.tcl ?-md FILE? ?-yaml FILE?
# Ledger (verify/ledger.tcl, kind fault): "datasheet fault clean copies" (the unchanged
# copies pass) and "datasheet fault <fault>" per planted fault, pass when caught with the
# fault named (not planted, or not judged because the copies fail or the script stopped:
# fail). check_datasheet.tcl runs on the copies with CHECKS_FILE emptied.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root spec spec.tcl]
source [file join $root verify ledger.tcl]
proc frecord {name verdict detail} { ledger::record fault "datasheet fault $name" $verdict $detail }
# every check of the run not recorded yet, as a fail
proc frecord_rest {why} {
    global faults
    ledger::record_rest fault [lmap n [concat {{clean copies}} [lmap {n w c e} $faults { set n }]] { string cat "datasheet fault " $n }] $why
}

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# Each fault: name, which file, how to change its text (a proc body over 'text'), what the check must say
set faults {
    row_removed      md   {regsub -line {^\| amp_err \|.*\n} $text {} text}            {spec row 'amp_err' is missing}
    number_blanked   md   {regsub -line {^(\| rout \|(?:[^|]*\|){8})[^|]*\|} $text {\1  |} text} {row 'rout' has no number}
    command_removed  md   {regsub -line {^Command: `[^`]*`.*\n} $text {} text}          {has no 'Command:}
    row_cmd_removed  md   {regsub -line {^(\| startup \|.*\|)[^|]*\|$} $text {\1 |} text}  {row 'startup' names no producing command}
    pin_removed_md   md   {regsub -line {^\| \d+ \| VREF \|.*\n} $text {} text}         {pin VREF is missing from the pin table}
    pin_removed      yaml {regsub {\n  C3I:\n(    [^\n]*\n)*} $text "\n" text}           {pin C3I is missing}
    pin_no_vmax      yaml {regsub {(\n  OUTP:\n(?:    [^\n]*\n)*?)    Vmax:[^\n]*\n} $text {\1} text} {pin OUTP has no Vmax}
    param_removed    yaml {regsub {\n  fft_h3:\n(    [^\n]*\n)*} $text "\n" text}        {spec row 'fft_h3' is not a parameter}
    format_changed   yaml {regsub -line {^cace_format: .*$} $text {cace_format: 4.0} text}   {no 'cace_format: 5.2'}
}

proc main {argv} {
    global root here faults
    set o [dict create -md [file join $root docs datasheet.md] -yaml [file join $root docs adimpa_top.yaml]]
    foreach {k v} $argv { dict set o $k $v }
    set dir [file join $root build datasheet faults]
    file mkdir $dir
    set md0 [slurp [dict get $o -md]]; set y0 [slurp [dict get $o -yaml]]
    # the figures are found beside the datasheet: check copies where the real ones are
    set bad 0
    set check [list env CHECKS_FILE= tclsh [file join $here check_datasheet.tcl]]
    # the clean copies pass
    spit [file join $dir clean.md] $md0; spit [file join $dir clean.yaml] $y0
    foreach f [glob -nocomplain -directory [file dirname [dict get $o -md]] *.png] { file copy -force $f $dir }
    if {[catch {exec {*}$check -md [file join $dir clean.md] -yaml [file join $dir clean.yaml]} out]} {
        puts "FAULTS: the unchanged copies already fail:\n$out"
        frecord "clean copies" fail "the unchanged copies fail: [lindex [split [string trim $out] \n] 0]"
        frecord_rest "the unchanged copies already fail"
        return 1
    }
    frecord "clean copies" pass "the unchanged copies of [dict get $o -md] and [dict get $o -yaml] pass"
    foreach {name which change expect} $faults {
        set text [expr {$which eq "md" ? $md0 : $y0}]
        set n [eval $change]
        if {$n == 0} { puts "FAULT $name: NOT PLANTED (the pattern found nothing to change)"; frecord $name fail "NOT PLANTED (the pattern found nothing to change)"; incr bad; continue }
        set md [file join $dir clean.md]; set y [file join $dir clean.yaml]
        set f [file join $dir $name.$which]
        spit $f $text
        if {$which eq "md"} { set md $f } else { set y $f }
        set rc [catch {exec {*}$check -md $md -yaml $y} out]
        if {$rc && [string match "*$expect*" $out]} {
            puts "FAULT $name: caught ([lindex [split [string trim $out] \n] 0])"
            frecord $name pass "caught ($which: $expect)"
        } else {
            puts "FAULT $name: NOT CAUGHT (expected '$expect'; check said: [string trim $out])"; incr bad
            frecord $name fail "NOT CAUGHT (expected '$expect'; check said: [lindex [split [string trim $out] \n] 0])"
        }
    }
    if {$bad} { puts "DATASHEET-FAULTS FAILED: $bad fault(s) not caught"; return 1 }
    puts "DATASHEET-FAULTS ok: [expr {[llength $faults] / 4}] planted faults, each caught"
    return 0
}
if {[catch {main $argv} rc]} {
    # the script stopped: every check not judged is a fail, then the error as before
    frecord_rest "handover/datasheet/faults.tcl stopped: [lindex [split $rc \n] 0]"
    error $rc $::errorInfo
}
exit $rc
