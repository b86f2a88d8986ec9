# layout/lib/guard.tcl -- guard rings drawn by us (not the kit generators).
#
#   layout::guard_ring name kind x1 y1 x2 y2 ?bw?
#
# A closed ring of HV diffusion tap + licon + li + mcon + met1, band width bw
# (default 0.5 um), outer edge (x1 y1 x2 y2).  kind p: mvpsd tap in the substrate
# (ties it to the net of its metal); kind n: mvnsd tap, and nwell over the whole
# ring and its inside, 0.33 um beyond the tap (the HV nwell enclosure of tap).
# The ring is its own cell, guard_<name>, instanced at the origin with instance
# name guard_<name>: a query finds it with [cellname list children] or
# [instance list exists guard_<name>].  Returns {outer {..} inner {..} cell ..}.
proc layout::guard_ring {name kind x1 y1 x2 y2 {bw 0.5}} {
    variable top
    set parent $top
    set cell guard_$name
    switch -- $kind {
        p { set diff mvpsd; set cont mvpsc }
        n { set diff mvnsd; set cont mvnsc }
        default { error "guard ring kind must be p or n, not $kind" }
    }
    cellname create $cell
    load $cell
    set ix1 [expr {$x1 + $bw}]; set iy1 [expr {$y1 + $bw}]
    set ix2 [expr {$x2 - $bw}]; set iy2 [expr {$y2 - $bw}]
    set bands [list [list $x1 $y1 $x2 $iy1] [list $x1 $iy2 $x2 $y2] \
                   [list $x1 $iy1 $ix1 $iy2] [list $ix2 $iy1 $x2 $iy2]]
    if {$kind eq "n"} { rect nwell [expr {$x1 - 0.33}] [expr {$y1 - 0.33}] [expr {$x2 + 0.33}] [expr {$y2 + 0.33}] }
    foreach layer [list $diff li m1] {
        foreach b $bands { rect $layer {*}$b }
    }
    # contact lines (licon + mcon stacked) in the middle of each side, clear of corners
    set h 0.085
    set cxl [expr {$x1 + $bw / 2.0}]; set cxr [expr {$x2 - $bw / 2.0}]
    set cyb [expr {$y1 + $bw / 2.0}]; set cyt [expr {$y2 - $bw / 2.0}]
    set ex1 [expr {$ix1 + 0.1}]; set ex2 [expr {$ix2 - 0.1}]
    set ey1 [expr {$iy1 + 0.1}]; set ey2 [expr {$iy2 - 0.1}]
    set lines [list [list $ex1 [expr {$cyb - $h}] $ex2 [expr {$cyb + $h}]] \
                   [list $ex1 [expr {$cyt - $h}] $ex2 [expr {$cyt + $h}]] \
                   [list [expr {$cxl - $h}] $ey1 [expr {$cxl + $h}] $ey2] \
                   [list [expr {$cxr - $h}] $ey1 [expr {$cxr + $h}] $ey2]]
    foreach layer [list $cont mcon] {
        foreach b $lines { rect $layer {*}$b }
    }
    load $parent
    getcell $cell child 0 0 parent 0 0
    identify $cell
    select clear
    return [dict create cell $cell outer [list $x1 $y1 $x2 $y2] inner [list $ix1 $iy1 $ix2 $iy2] bw $bw]
}
