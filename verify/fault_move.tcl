# verify/fault_move.tcl -- plant a spacing fault: copy a .mag, moving one metal1 shape.
#
#   tclsh verify/fault_move.tcl IN.mag OUT.mag ?space_um?
# Among the top cell's own metal1 shapes (metal1 and via1 tiles), take the pair one
# above the other (x overlap >= 0.3 um; the lower one a wire >= 1 x 0.25 um) with the smallest vertical gap, and move the
# lower one up until the gap is `space` (default 0.07 um, half the met1 spacing rule
# m1.2 = 0.14 um).  Prints what it moved.  The copy references the same subcells.
lassign $argv in out space
if {$out eq ""} { puts stderr "usage: tclsh verify/fault_move.tcl IN.mag OUT.mag ?space_um?"; exit 2 }
if {$space eq ""} { set space 0.07 }
set f [open $in r]; set lines [split [read $f] \n]; close $f
set scale 0.005
set layer ""
set rects {}   ;# {lineindex layer x1 y1 x2 y2}
set i 0
foreach line $lines {
    if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> a b]} { set scale [expr {0.01 * $a / double($b)}] }
    if {[regexp {^<< (\S+) >>} $line -> layer]} {}
    if {$layer in {metal1 via1} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
        lappend rects [list $i $layer $x1 $y1 $x2 $y2]
    }
    incr i
}
set best ""; set bestg 1e9
set minov [expr {int(0.3 / $scale)}]
foreach a $rects {
    lassign $a ia la ax1 ay1 ax2 ay2
    # a whole wire, not a sliver of a merged shape
    if {$la ne "metal1" || ($ay2 - $ay1) * $scale < 0.25 || ($ax2 - $ax1) * $scale < 1.0} continue
    foreach b $rects {
        lassign $b ib lb bx1 by1 bx2 by2
        set ov [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
        set g [expr {$by1 - $ay2}]
        if {($by2 - $by1) * $scale < 0.2} continue
        if {$ov >= $minov && $g > 0 && $g < $bestg} { set bestg $g; set best [list $a $b] }
    }
}
if {$best eq ""} { puts stderr "fault_move: no metal1 pair found in $in"; exit 1 }
lassign $best a b
lassign $a ia - ax1 ay1 ax2 ay2
set d [expr {$bestg - int(round($space / $scale))}]
lset lines $ia "rect $ax1 [expr {$ay1 + $d}] $ax2 [expr {$ay2 + $d}]"
set f [open $out w]; puts -nonewline $f [join $lines \n]; close $f
puts [format "fault_move: metal1 (%.3f %.3f %.3f %.3f) moved up %.3f um: gap %.3f -> %.3f um to the %s above" \
          [expr {$ax1*$scale}] [expr {$ay1*$scale}] [expr {$ax2*$scale}] [expr {$ay2*$scale}] \
          [expr {$d*$scale}] [expr {$bestg*$scale}] $space [lindex $b 1]]
