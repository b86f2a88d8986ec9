# The section files of the kit's library (lib/ngspice.tcl, ngspice::section_lib): one
# section of the kit's combined library, line for line, with its includes pointed where the
# kit's files lie. They must hold exactly the kit's section, copy no model file, and give
# ngspice the same numbers as the kit's own library (nominal, and with mismatch drawn from
# one seed); an unknown section is an error.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib ngspice.tcl]
set work [file join $root build tcltest-tmp models]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }

test models-1 {a section file is the kit's section line for line, its includes absolute, existing and inside the kit} -body {
    set kit [slurp $ngspice::kitlib]
    set kitdir [file dirname $ngspice::kitlib]
    set out {}
    foreach sec {tt ll tt_mm mc} {
        regexp "\n(\\.lib $sec\n.*?\n\\.endl $sec)\n" $kit -> want
        set have [slurp [ngspice::section_lib $sec]]
        set lines [lrange [split [string trimright $have \n] \n] 1 end]
        set incs [lmap l $lines { expr {[regexp {^\.include "([^"]+)"$} $l -> p] ? $p : [continue]} }]
        set bad [lmap p $incs { expr {[file exists $p] && [string first $kitdir/ $p] == 0 ? [continue] : $p} }]
        # the kit's lines, once the include paths are written back as the kit has them
        set back [join [lmap l $lines { regsub {^\.include "[^"]*/combined/([^"]+)"$} $l {.include \1} }] \n]
        lappend out [list $sec [expr {$back eq $want}] [expr {[llength $incs] >= 10}] $bad \
            [llength [regexp -all -line -inline {^\.lib } $have]]]
    }
    set out
} -result {{tt 1 1 {} 1} {ll 1 1 {} 1} {tt_mm 1 1 {} 1} {mc 1 1 {} 1}}

test models-2 {an unknown section is an error naming the kit's sections; a file is rewritten only when its text changes} -body {
    set e [catch {ngspice::libline nosuch} m]
    set f [ngspice::section_lib tt]
    spit $f "* damaged\n"
    set f2 [ngspice::section_lib tt]
    list $e [string match "*no section 'nosuch'*sections: tt *" $m] [expr {$f eq $f2}] \
        [expr {[slurp $f] eq [ngspice::section_text tt]}]
} -result {1 1 1 1}

# a small deck of the two transistors and the xhigh_po resistor our cells use, with one
# mismatch (or process) draw
proc models_deck {libline} {
    return [join [list "* models.test" $libline \
        "Vdd vdd 0 3.3" "Vg g 0 1.2" \
        "XN dn g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1" "Vn vdd dn 0" \
        "XP dp g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1" "Vp dp 0 0" \
        "XR vdd r 0 sky130_fd_pr__res_xhigh_po_1p41 L=10 mult=1" "Vr r 0 0" \
        ".control" "setseed 4242" "mc_source" "op" \
        "echo RESULT in=\$&i(vn) ip=\$&i(vp) ir=\$&i(vr)" ".endc" ".end"] \n]\n
}

test models-3 {ngspice gives the same numbers from a section file as from the kit's own library (mismatch and process draws, one seed)} -body {
    file delete -force $work
    set out {}
    foreach sec {tt_mm mc} {
        set ours [ngspice::libline $sec]
        set ::env(ADIMPA_FULL_KIT_LIB) 1
        set full [ngspice::libline $sec]
        unset ::env(ADIMPA_FULL_KIT_LIB)
        spit [file join $work $sec ours.sp] [models_deck $ours]
        spit [file join $work $sec kit.sp] [models_deck $full]
        set a [ngspice::results [ngspice::run [file join $work $sec ours.sp]]]
        set b [ngspice::results [ngspice::run [file join $work $sec kit.sp]]]
        lappend out [list $sec [expr {$ours ne $full}] [dict size $a] [expr {$a eq $b}] \
            [expr {abs([dict get $a in]) > 1e-6 && abs([dict get $a ip]) > 1e-6 && abs([dict get $a ir]) > 1e-7}]]
    }
    set out
} -result {{tt_mm 1 3 1 1} {mc 1 3 1 1}}

file delete -force $work
cleanupTests
