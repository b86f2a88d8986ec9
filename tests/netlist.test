# The schematic netlists: no ideal element in a signed-off block, the agreed port
# order on every rival, sizes only from params.spice, and the resistor widths in
# the kit's fixed-width model names equal to the hand analysis's decisions.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set dir [file join $root netlist schematic]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set ports {VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I}

# The cards of a SPICE text as ngspice reads them: blank lines and comment lines ('*'
# first, leading blanks allowed) dropped, leading blanks trimmed (a card may start after
# a space), and each '+' line joined to the card it continues (comment lines may sit in
# between). A '+' line with no card before it stays a card of its own, so it is seen.
proc nl_cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string trim [string range $t 1 end]]"
        } else {
            lappend cards $t
        }
    }
    return $cards
}
# The cards of ideal elements, which a signed-off block may not hold (its parts are
# the kit's, as X instances): E F G H controlled sources, B behavioural sources,
# R C L plain passives, I V sources, S W ideal switches, A XSPICE code models,
# K coupling, T ideal lines. SPICE reads the element from a card's first letter, in
# either case.
proc nl_ideal {text} {
    set bad {}
    foreach c [nl_cards $text] {
        if {[regexp -nocase {^[efghbrcivswlakt]} $c]} { lappend bad $c }
    }
    return $bad
}

test netlist-1 {no ideal element (E F G H B R C I V S W L A K T card, any case, continuations joined) in a block} -body {
    set bad {}
    foreach f [lsort [glob [file join $dir *.spice]]] {
        foreach c [nl_ideal [slurp $f]] { lappend bad "[file tail $f]: $c" }
    }
    set bad
} -result {}

test netlist-1a {the ideal-element check reports every ideal card: one per letter, one lower-case, one after a space, one whose nodes are on '+' lines} -body {
    set text [join {
        "* one card of each ideal element"
        ".subckt bad a b VX"
        "E1 a 0 b 0 2"
        "F1 a 0 VX 2"
        "G1 a 0 b 0 1m"
        "H1 a 0 VX 1k"
        "B1 a 0 V=v(b)"
        "R1"
        "* the resistor's nodes and value follow on continuation lines"
        "+ a b"
        "+ 1k"
        "c1 a b 1p"
        "I1 a 0 1u"
        "  V1 a 0 1"
        "S1 a b a 0 swm"
        "W1 a b VX wsw"
        "L1 a b 1u"
        "A1 a b dac1"
        "K1 L1 L2 0.9"
        "T1 a 0 b 0 Z0=50 TD=1n"
        ".ends bad"
    } \n]
    set bad [nl_ideal $text]
    list [lmap c $bad { lindex $c 0 }] [lsearch -inline $bad R1*]
} -result {{E1 F1 G1 H1 B1 R1 c1 I1 V1 S1 W1 L1 A1 K1 T1} {R1 a b 1k}}

test netlist-1b {the ideal-element check passes X cards, .param, comments and '+' continuations of X cards} -body {
    set text [join {
        "* a clean block: R1 and C1 in this comment are no cards"
        "   * nor in an indented comment: L1 a b 1u"
        ".subckt ok a b c"
        ".param w1=2 l1=1"
        ""
        "Xm1 a b c c sky130_fd_pr__nfet_g5v0d10v5"
        "* a comment between a card and its continuation"
        "+ L={l1} W={w1}"
        "+ nf=1"
        "xr1 a"
        "+ b sky130_fd_pr__res_xhigh_po_0p35 L=10"
        "  Xc1 a b sky130_fd_pr__cap_mim_m3_1 W=2 L=2"
        ".include bias_vin.spice"
        ".ends ok"
    } \n]
    list [nl_ideal $text] [llength [nl_cards $text]]
} -result {{} 7}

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
