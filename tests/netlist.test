# The schematic netlists: no ideal element in a signed-off block, the agreed port
# order on every rival, sizes only from params.spice, and the resistor widths in
# the kit's fixed-width model names equal to the hand analysis's decisions.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set dir [file join $root netlist schematic]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set ports {VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I}

test netlist-1 {no E/F/G/H/B source, ideal switch, plain R, C, I or V in a block} -body {
    set bad {}
    foreach f [glob [file join $dir *.spice]] {
        foreach line [split [slurp $f] \n] {
            if {[regexp -nocase {^\s*[efghbrcivsw]\S*\s} $line]} { lappend bad "[file tail $f]: $line" }
        }
    }
    set bad
} -result {}

test netlist-2 {every rival has the agreed ports in order} -body {
    lmap r {adimpa_a adimpa_b adimpa_c adimpa_top} {
        regexp -line "^\\.subckt $r (.*)$" [slurp [file join $dir $r.spice]] -> p
        expr {[string trim $p] eq [join $ports]}
    }
} -result {1 1 1 1}

test netlist-3 {no device size typed in a netlist: every W and L is a params expression} -body {
    set bad {}
    foreach f [glob [file join $dir *.spice]] {
        if {[file tail $f] eq "params.spice"} continue
        foreach line [split [slurp $f] \n] {
            if {[regexp {^X} $line] && [regexp {\m[WLwl]=[0-9]} $line]} { lappend bad "[file tail $f]: $line" }
        }
    }
    set bad
} -result {}

test netlist-4 {resistor widths in the model names match the hand analysis} -body {
    set t [slurp [file join $root analysis hand.tcl]]
    regexp {dict set d r_w ([0-9.]+)} $t -> rw
    regexp {dict set d rf_w ([0-9.]+)} $t -> rfw
    set names [lsort -unique [regexp -all -inline {res_xhigh_po_\w+} [join [lmap f [glob [file join $dir *.spice]] {slurp $f}]]]]
    set widths [lmap n $names { string map {p .} [lindex [split $n _] end] }]
    list [expr {[format %g $rw] in [lmap w $widths {format %g $w}]}] [expr {[format %g $rfw] in [lmap w $widths {format %g $w}]}] [llength $widths]
} -result {1 1 2}

test netlist-5 {each rival names the bias it uses} -body {
    lmap r {adimpa_a adimpa_b adimpa_c} { regexp {\.include bias_vin\.spice} [slurp [file join $dir $r.spice]] }
} -result {1 1 1}

cleanupTests
