# handover/datasheet/faults.tcl -- planted faults: copies of the generated datasheet and
# CACE YAML under build/datasheet/faults/, each with one fault, must each make
# check_datasheet.tcl fail with the fault named; the unchanged copies must pass.
#   tclsh handover/datasheet/faults.tcl ?-md FILE? ?-yaml FILE?
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root spec spec.tcl]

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
    set check [list tclsh [file join $here check_datasheet.tcl]]
    # the clean copies pass
    spit [file join $dir clean.md] $md0; spit [file join $dir clean.yaml] $y0
    foreach f [glob -nocomplain -directory [file dirname [dict get $o -md]] *.png] { file copy -force $f $dir }
    if {[catch {exec {*}$check -md [file join $dir clean.md] -yaml [file join $dir clean.yaml]} out]} {
        puts "FAULTS: the unchanged copies already fail:\n$out"; return 1
    }
    foreach {name which change expect} $faults {
        set text [expr {$which eq "md" ? $md0 : $y0}]
        set n [eval $change]
        if {$n == 0} { puts "FAULT $name: NOT PLANTED (the pattern found nothing to change)"; incr bad; continue }
        set md [file join $dir clean.md]; set y [file join $dir clean.yaml]
        set f [file join $dir $name.$which]
        spit $f $text
        if {$which eq "md"} { set md $f } else { set y $f }
        set rc [catch {exec {*}$check -md $md -yaml $y} out]
        if {$rc && [string match "*$expect*" $out]} {
            puts "FAULT $name: caught ([lindex [split [string trim $out] \n] 0])"
        } else {
            puts "FAULT $name: NOT CAUGHT (expected '$expect'; check said: [string trim $out])"; incr bad
        }
    }
    if {$bad} { puts "DATASHEET-FAULTS FAILED: $bad fault(s) not caught"; return 1 }
    puts "DATASHEET-FAULTS ok: [expr {[llength $faults] / 4}] planted faults, each caught"
    return 0
}
exit [main $argv]
