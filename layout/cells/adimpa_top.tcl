# adimpa_top: the handed-over top cell: one instance of adimpa_b (rival B), laid out
# from netlist/schematic/adimpa_top.spice.  Needs build/layout/adimpa_b.* (its script).
# Run: magic -dnull -noconsole -rcfile <kit rc> layout/cells/adimpa_top.tcl
# The instance sits at the origin; each port gets a met2 pin of its own cell, drawn over
# adimpa_b's pin at the same edge (the bounding box is adimpa_b's), labelled and made a port.
source [file join [file dirname [file normalize [info script]]] .. lib all.tcl]
if {[catch {
    layout::begin adimpa_top
    set sub [layout::subckt adimpa_top]
    set xb [layout::device $sub XB]
    set child [dict get $xb model]
    set info [file join $layout::outdir $child.info]
    if {![file exists $info]} { error "no $info: build layout/cells/$child.tcl first" }
    set f [open $info r]; set text [read $f]; close $f
    regexp -line {^bbox \{([^\}]*)\}} $text -> bb
    lassign $bb x1 y1 x2 y2
    getcell $child child 0 0 parent 0 0
    identify XB
    select clear
    # the child's port names -> the instance's nets (same names here, mapped anyway);
    # right-edge pins 0.26 tall: the child's tracks may be 0.4 apart
    set map [dict create]
    foreach p [dict get [layout::subckt $child] ports] n [dict get $xb nets] { dict set map $p $n }
    set pins {}
    foreach line [split $text \n] {
        if {![regexp {^pin (\S+) (\S+) (\S+) (\S+)} $line -> n s x y]} continue
        set net [dict get $map $n]
        switch -- $s {
            right  { set r [list [expr {$x - 1.0}] [expr {$y - 0.13}] $x [expr {$y + 0.13}]] }
            top    { set r [list [expr {$x - 0.15}] [expr {$y - 1.0}] [expr {$x + 0.15}] $y] }
            bottom { set r [list [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 1.0}]] }
            default { error "pin $n on side $s" }
        }
        layout::pin $net m2 {*}$r inout [layout::pin_use $net VSS]
        lappend pins [list $net $s $x $y]
    }
    foreach p [dict get $sub ports] {
        if {[lsearch -index 0 $pins $p] < 0} { error "port $p has no pin on $child" }
    }
    layout::finish $sub [dict create tiles [list [dict create devices XB]] pins $pins]
} err]} {
    puts stderr "ERROR: $::errorInfo"
    exit 1
}
quit -noprompt
