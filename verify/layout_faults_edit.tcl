# verify/layout_faults_edit.tcl -- build ONE planted-fault copy of adimpa_b (Magic side of
# verify/layout_faults.tcl; not meant to be run by hand, but it can be):
#
#   FAULT=<name> FAULTDIR=build/faults/<name> [LAYDIR=build/layout] \
#       magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       verify/layout_faults_edit.tcl </dev/null
#
# Magic runs in FAULTDIR with LAYDIR on its search path: the original cells are read from
# LAYDIR and only the edited cell is saved, into FAULTDIR (never into LAYDIR; the driver
# checks LAYDIR's checksums before and after).  The edited cell's ancestors (adimpa_b,
# and the bridge when the edit is in a sub-region) are copied unchanged to FAULTDIR: Magic looks for a child in its
# parent's folder first, so the checks (LAYDIR=FAULTDIR, LAYPATH=LAYDIR) see the copy.
# Every location is found from the layout, nothing is typed in as a coordinate:
#   the NMOS cascode tile XCNN* = the nfet instance holding most OUTN drain contacts, in the
#   bridge or one of its sub-regions (TC; the tile faults edit that cell); nets are traced
#   with Magic's own "select net" (through the hierarchy).
# Faults (all edits in adimpa_b__bridge unless said):
#   gate_drain   met3 jumper + via2 from the gate stub of the tile's rightmost finger
#                (XCNN6) to the nearest OUTN (its drain) met2 stub
#   poly_diff    0.15 x 0.3 um poly sliver under the S/D between the tile's two rightmost
#                gates: 0.04 um from the diffusion (poly.4 0.075), 0.07 um from the gates'
#                end caps (poly.2 0.21: the kit's KLayout deck has no poly.4 check)
#   poly_diff_only  the same sliver 0.04 um left of the diffusion, clear of other poly:
#                poly.4 alone (Magic only can see it)
#   no_ring      the bridge ring instance guard_adimpa_b__bridge deleted
#   mis_size     the tile's cell copied to <cell>_f4 in FAULTDIR with the rightmost gate's
#                channel narrowed by 40 % (diffusion cut from below, gate poly kept);
#                only the XCNN tile's use points to the copy (text edit of the bridge .mag)
#   short_out    met3 jumper + via2 between the nearest OUTP and OUTN met2 stubs
#   open_outn    a 0.5 um slice of an OUTN met1 track erased (checked: net splits)
#   m1_space     a met1 tab grown from a track to 0.07 um of the track above (m1.2 0.14)
#   no_dummy     one end dummy of the lower source array (XDUML*) deleted
# Prints "FAULT-EDIT <fault> <what was done>"; exit 1 on error.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib geom.tcl]
set BR adimpa_b__bridge
set u 0.005    ;# microns per internal unit (magscale 1 2)

# ---- .mag reading (internal units): dict rects (layer -> rects), uses, labels
proc readmag {file} {
    set f [open $file r]; set lines [split [read $f] \n]; close $f
    set layer ""; set rects [dict create]; set uses {}; set labels {}
    foreach l $lines {
        if {[regexp {^<< (\S+) >>} $l -> layer]} {
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $l -> a b c d]} {
            dict lappend rects $layer [list $a $b $c $d]
        } elseif {[regexp {^use\s+(\S+)\s+(\S+)} $l -> c i]} { lappend uses [list $c $i {1 0 0 0 1 0} {}]
        } elseif {[regexp {^transform\s+(.*)$} $l -> tr]} { lset uses end 2 $tr
        } elseif {[regexp {^box\s+(.*)$} $l -> bx]} { lset uses end 3 $bx
        } elseif {[regexp {^[rf]label\s+(\S+)\s+(?:s\s+)?(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+.*\s(\S+)$} $l -> ly a b c d t]} {
            lappend labels [list $t $ly $a $b $c $d]
        }
    }
    return [dict create rects $rects uses $uses labels $labels]
}
proc layer_rects {m args} {
    set r {}
    foreach l $args { if {[dict exists $m rects $l]} { lappend r {*}[dict get $m rects $l] } }
    return $r
}
proc xform {tr r} {
    lassign $tr a b c d e f
    lassign $r x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]; set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]; set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa,$xb)}] [expr {min($ya,$yb)}] [expr {max($xa,$xb)}] [expr {max($ya,$yb)}]]
}
proc bbox {rects} {
    set x1 1e12; set y1 1e12; set x2 -1e12; set y2 -1e12
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
proc ctr {r} { lassign $r a b c d; list [expr {($a + $c) / 2}] [expr {($b + $d) / 2}] }
proc inside {x y r} { lassign $r a b c d; expr {$x >= $a && $x <= $c && $y >= $b && $y <= $d} }
proc overlap {r s} {   ;# strict area overlap
    lassign $r a b c d; lassign $s e f g h
    expr {$a < $g && $e < $c && $b < $h && $f < $d}
}
proc um {v} { format %.3f [expr {$v * $::u}] }
proc umr {r} { join [lmap v $r {um $v}] " " }

# ---- net tracing: every shape of the net of `layer` under internal point (x, y),
# flattened (the start layer matters: a pin's met2 may lie over the ring's met1)
set nsel 0
proc netshapes {layer x y} {
    global fd nsel
    box values $x $y [expr {$x + 1}] [expr {$y + 1}]
    select clear
    select net $layer
    set n sel[incr nsel]
    file mkdir [file join $fd tmp]
    select save [file join $fd tmp $n]
    select clear
    return [readmag [file join $fd tmp $n.mag]]
}
proc label_point {m name} {
    set l [lsearch -inline -index 0 [dict get $m labels] $name]
    if {$l eq ""} { error "no label $name" }
    return [ctr [lrange $l 2 5]]
}
# vertical met2 pieces of a net (stubs are 0.26 um; the kit's via2 adds its pad), with a via point each
proc via2_spots {net ylim} {
    set out {}
    foreach r [layer_rects $net metal2] {
        lassign $r a b c d
        if {$c - $a < 52 || $d - $b < 120 || $d - $b <= $c - $a} continue
        lassign [ctr $r] x y
        if {$y > $ylim} continue
        lappend out [list $x $y $r]
    }
    return $out
}
# met3 L-jumper with a via2 at each end (kit via procedure: its own m2/m3 enclosures)
proc jumper {p q} {
    lassign $p x1 y1; lassign $q x2 y2
    set X1 [expr {$x1 * $::u}]; set Y1 [expr {$y1 * $::u}]
    set X2 [expr {$x2 * $::u}]; set Y2 [expr {$y2 * $::u}]
    layout::via2 $X1 $Y1
    layout::via2 $X2 $Y2
    layout::hwire m3 $Y1 $X1 $X2 0.3
    layout::vwire m3 $X2 $Y1 $Y2 0.3
}
# tile faults in a sub-region: work in that cell's frame (its OUTN shapes; no PMOS there)
proc tc_load {} {
    global TC tcm N ylim outn_pt
    load $TC
    layout::init
    select top cell
    expand
    select clear
    set outn_pt [label_point $tcm OUTN]
    set N [netshapes metal2 {*}$outn_pt]
    set ylim 1e12
}
proc dist {p q} { expr {hypot([lindex $p 0] - [lindex $q 0], [lindex $p 1] - [lindex $q 1])} }

if {[catch {
    set fault $env(FAULT)
    set fd [file normalize $env(FAULTDIR)]
    set lay [file normalize [expr {[info exists env(LAYDIR)] ? $env(LAYDIR) : [file join $root build layout]}]]
    file mkdir $fd
    cd $fd
    addpath $lay
    # other Magic runs (the clean job's checks) may hold locks on the originals: without
    # this the cells would open read-only and every edit would be refused
    locking off
    # Magic looks for a child first in its parent's folder: copy every ancestor of the
    # edited cell (adimpa_b -> adimpa_b__bridge) into FAULTDIR
    proc ancestors {cell target} {
        global lay
        foreach us [dict get [readmag [file join $lay $cell.mag]] uses] {
            set c [lindex $us 0]
            if {$c eq $target} { return [list $cell] }
            if {[string match *__sky130_fd_pr__* $c] || ![file exists [file join $lay $c.mag]]} continue
            set p [ancestors $c $target]
            if {[llength $p]} { return [concat [list $cell] $p] }
        }
        return {}
    }
    set anc [ancestors adimpa_b $BR]
    if {![llength $anc]} { error "$BR is not in adimpa_b's hierarchy" }
    foreach c $anc { file copy -force [file join $lay $c.mag] [file join $fd $c.mag] }
    set brm [readmag [file join $lay $BR.mag]]
    # ---- the NMOS cascode tile: the nfet instance with most OUTN drain contacts, in the
    # bridge or in one of its sub-regions (TC: the cell that holds it; tile faults edit TC)
    set TC ""
    set subs [list $BR]
    foreach us [dict get $brm uses] {
        set c [lindex $us 0]
        if {[string match ${BR}* $c] || [string match *__sky130_fd_pr__* $c] || [string match guard_* $c]} continue
        if {[string match adimpa_b__* $c]} { lappend subs $c }
    }
    foreach cand $subs {
        set cm [readmag [file join $lay $cand.mag]]
        if {[lsearch -index 0 [dict get $cm labels] OUTN] < 0} continue
        load $cand
        layout::init
        select top cell
        expand
        select clear
        set N [netshapes metal2 {*}[label_point $cm OUTN]]
        set ndc [layer_rects $N mvndiffc]
        set best ""; set bestn 0
        foreach us [dict get $cm uses] {
            lassign $us c i tr bx
            if {![string match *nfet* $c]} continue
            set ub [xform $tr $bx]
            set k 0
            foreach r $ndc { lassign [ctr $r] x y; if {[inside $x $y $ub]} { incr k } }
            if {$k > $bestn} { set bestn $k; set best $us }
        }
        if {$best ne ""} { set TC $cand; set tcm $cm; break }
    }
    if {$TC eq ""} { error "no nfet tile with OUTN drains in $subs" }
    if {$TC ne $BR} {
        # the sub-region's ancestors (adimpa_b, the bridge) go to FAULTDIR with it
        foreach c [concat $anc [list $BR]] { file copy -force [file join $lay $c.mag] [file join $fd $c.mag] }
    }
    lassign $best tcell tinst ttr
    set tm [readmag [file join $lay $tcell.mag]]
    set tx {{m tr layers} { lmap r [layer_rects $m {*}$layers] { xform $tr $r } }}
    # ---- the bridge: OUTN / OUTP, the PMOS block's bottom
    load $BR
    layout::init
    select top cell
    expand
    select clear
    set outn_pt [label_point $brm OUTN]
    set outp_pt [label_point $brm OUTP]
    set N [netshapes metal2 {*}$outn_pt]
    set pmos [lsearch -inline -index 0 [dict get $brm uses] adimpa_b__pmos]
    set ylim [lindex [xform [lindex $pmos 2] [lindex $pmos 3]] 1]
    set what ""
    switch -- $fault {
        gate_drain {
            # rightmost gate contact of the tile (its last finger: XCNN6 in the script's order)
            if {$TC ne $BR} { tc_load }
            set pcs [apply $tx $tm $ttr polycont]
            set pc [lindex [lsort -integer -index 2 $pcs] end]
            set gpt [ctr $pc]
            set G [netshapes polycont {*}$gpt]
            set Gm2 [layer_rects $G metal2]
            foreach r $Gm2 { if {[inside {*}$outn_pt $r]} { error "gate net already is OUTN" } }
            set gs [via2_spots $G $ylim]
            if {![llength $gs]} { error "no met2 stub on the gate net" }
            set gs [lsort -real -index 0 [lmap s $gs { list [dist $s $gpt] {*}$s }]]
            set gsp [lrange [lindex $gs 0] 1 2]
            set ns [via2_spots $N $ylim]
            set ns [lsort -real -index 0 [lmap s $ns { list [dist $s $gsp] {*}$s }]]
            set nsp [lrange [lindex $ns 0] 1 2]
            jumper $gsp $nsp
            set after [netshapes polycont {*}$gpt]
            set ok 0
            foreach r [layer_rects $after metal2] { if {[inside {*}$outn_pt $r]} { set ok 1 } }
            if {!$ok} { error "jumper did not join the gate net to OUTN" }
            set what "tile $tinst ($tcell, in $TC): rightmost gate contact at [umr $pc] joined to OUTN by met3+via2 from ([um [lindex $gsp 0]], [um [lindex $gsp 1]]) to ([um [lindex $nsp 0]], [um [lindex $nsp 1]])"
            save $TC
        }
        poly_diff - poly_diff_only {
            if {$TC ne $BR} { tc_load }
            set diff [bbox [apply $tx $tm $ttr {mvndiff mvnmos mvndiffc}]]
            lassign $diff dx1 dy1 dx2 dy2
            if {$fault eq "poly_diff"} {
                # under the S/D between the tile's two rightmost gates: 0.04 um below the
                # diffusion (poly.4 0.075 um) and 0.07 um from both gates' poly end caps
                # (poly.2 0.21 um; the kit's KLayout deck has no poly.4 check)
                set ch [lsort -integer -index 0 [apply $tx $tm $ttr mvnmos]]
                set g1 [lindex $ch end-1]; set g2 [lindex $ch end]
                set xc [expr {([lindex $g1 2] + [lindex $g2 0]) / 2}]
                set x1 [expr {$xc - 15}]; set x2 [expr {$xc + 15}]
                set y2 [expr {$dy1 - 8}]; set y1 [expr {$y2 - 60}]
                set where "between the gates [umr $g1] and [umr $g2], 0.040 um below the diffusion edge y=[um $dy1]"
            } else {
                # left of the diffusion, clear of every other shape's rule: poly.4 only
                set tapx -1e12
                foreach r [apply $tx $tm $ttr {mvpsubdiff mvpsubdiffcont}] {
                    lassign $r a b c d
                    if {$c <= $dx1 && $b < $dy2 && $d > $dy1} { set tapx [expr {max($tapx, $c)}] }
                }
                set x2 [expr {$dx1 - 8}]; set x1 [expr {$x2 - 30}]
                set y1 $dy1; set y2 $dy2
                if {$x1 < $tapx} { error "no room between diffusion [um $dx1] and tap [um $tapx]" }
                set where "0.040 um left of the diffusion edge x=[um $dx1] (tap ring at [um $tapx])"
            }
            box values $x1 $y1 $x2 $y2
            paint poly
            set what "tile $tinst (in $TC): poly [umr [list $x1 $y1 $x2 $y2]] $where"
            save $TC
        }
        no_ring {
            select clear
            select cell guard_$BR
            if {[llength [lindex [what -list] 2]] != 1} { error "ring instance guard_$BR not selected" }
            delete
            if {[lsearch [cellname list childinst $BR] guard_$BR] >= 0} { error "ring not deleted" }
            set what "instance guard_$BR deleted from $BR"
            save $BR
        }
        no_dummy {
            set dums [lsort -dictionary [lsearch -all -inline -regexp [lmap us [dict get $brm uses] {lindex $us 1}] {^XDUML\d+_}]]
            if {![llength $dums]} { error "no XDUML* instance" }
            # the leftmost dummy of the lowest row
            set cand {}
            foreach us [dict get $brm uses] {
                if {[lindex $us 1] in $dums} { lappend cand [list [lindex $us 1] {*}[xform [lindex $us 2] [lindex $us 3]]] }
            }
            set cand [lsort -integer -index 2 [lsort -integer -index 1 $cand]]
            set d [lindex $cand 0]
            select clear
            select cell [lindex $d 0]
            if {[llength [lindex [what -list] 2]] != 1} { error "[lindex $d 0] not selected" }
            delete
            set what "end dummy [lindex $d 0] at [umr [lrange $d 1 4]] deleted from $BR"
            save $BR
        }
        short_out {
            set P [netshapes metal2 {*}$outp_pt]
            set ps [via2_spots $P $ylim]; set ns [via2_spots $N $ylim]
            set bestd 1e12
            foreach p $ps { foreach q $ns {
                set dd [dist $p $q]
                if {$dd < $bestd} { set bestd $dd; set pair [list $p $q] }
            } }
            if {$bestd > 1e11} { error "no OUTP/OUTN met2 stubs" }
            lassign $pair p q
            jumper $p $q
            set after [netshapes metal2 {*}$outp_pt]
            set ok 0
            foreach r [layer_rects $after metal2] { if {[inside {*}$outn_pt $r]} { set ok 1 } }
            if {!$ok} { error "jumper did not join OUTP and OUTN" }
            set what "OUTP met2 at ([um [lindex $p 0]], [um [lindex $p 1]]) joined to OUTN met2 at ([um [lindex $q 0]], [um [lindex $q 1]]) by met3+via2"
            save $BR
        }
        open_outn {
            set k0 [llength [layer_rects $N mvndiffc mvpdiffc]]
            set own [layer_rects $brm metal1]
            set vias [layer_rects $N via1]
            set tracks {}
            foreach r [layer_rects $N metal1] {
                lassign $r a b c d
                if {$c - $a >= 800 && $d - $b <= 100} { lappend tracks $r }
            }
            set tracks [lsort -integer -decreasing -command {apply {{r s} {
                expr {([lindex $r 2] - [lindex $r 0]) - ([lindex $s 2] - [lindex $s 0])}}}} $tracks]
            set done 0
            foreach r $tracks {
                lassign $r a b c d
                # slice positions along the track, away from its via1s (0.2 um)
                for {set x [expr {($a + $c) / 2}]} {$x + 100 < $c && !$done} {incr x 200} {
                    set s [list $x $b [expr {$x + 100}] $d]
                    set bad 0
                    foreach v $vias { if {[overlap [list [expr {$x - 40}] $b [expr {$x + 140}] $d] $v]} { set bad 1 } }
                    # the slice must be the bridge's own met1 (union of its rects covers it)
                    set area 0
                    foreach o $own {
                        lassign $o e f g h
                        set w [expr {min($g, $x + 100) - max($e, $x)}]; set hh [expr {min($h, $d) - max($f, $b)}]
                        if {$w > 0 && $hh > 0} { incr area [expr {$w * $hh}] }
                    }
                    set mine [expr {$area == 100 * ($d - $b)}]
                    if {$bad || !$mine} continue
                    box values {*}$s
                    erase m1
                    set N2 [netshapes metal2 {*}$outn_pt]
                    set k1 [llength [layer_rects $N2 mvndiffc mvpdiffc]]
                    if {$k1 < $k0} {
                        set done 1
                        set what "OUTN met1 track [umr $r]: slice [umr $s] erased; OUTN pin now reaches $k1 of $k0 drain contacts"
                    } else {
                        box values {*}$s
                        paint m1
                    }
                }
                if {$done} break
            }
            if {!$done} { error "no OUTN met1 slice opens the net" }
            save $BR
        }
        m1_space {
            set own [layer_rects $brm metal1]
            set vias [layer_rects $brm via1]
            # long wires only, sorted by their bottom edge
            set long {}
            foreach r $own { lassign $r x1 y1 x2 y2; if {$y2 - $y1 >= 50 && $x2 - $x1 >= 400} { lappend long $r } }
            set long [lsort -integer -index 1 $long]
            set ys [lmap r $long {lindex $r 1}]
            # per wire a: the nearest wire b above it (gap >= 0.14 um, x overlap >= 1 um)
            # with room for a 0.5 um tab clear of every other shape
            set cands {}
            foreach a $long {
                lassign $a ax1 ay1 ax2 ay2
                set i [lsearch -sorted -integer -bisect $ys [expr {$ay2 + 27}]]
                set found 0
                for {incr i} {$i < [llength $long] && !$found} {incr i} {
                    set b [lindex $long $i]
                    lassign $b bx1 by1 bx2 by2
                    if {$by1 - $ay2 > 400} break
                    if {min($ax2,$bx2) - max($ax1,$bx1) < 200} continue
                    set lo [expr {max($ax1,$bx1) + 20}]; set hi [expr {min($ax2,$bx2) - 120}]
                    for {set x $lo} {$x <= $hi} {incr x 20} {
                        set tab [list $x $ay2 [expr {$x + 100}] [expr {$by1 - 14}]]
                        set chk [list [expr {$x - 30}] [expr {$ay2 + 1}] [expr {$x + 130}] [expr {$by1 - 1}]]
                        set clear 1
                        foreach o [concat $own $vias] { if {[overlap $chk $o]} { set clear 0; break } }
                        if {$clear} { lappend cands [list [expr {$by1 - $ay2}] $a $b $tab]; set found 1; break }
                    }
                }
            }
            # the narrowest pair whose two wires are different nets
            set best ""
            foreach c [lsort -integer -index 0 $cands] {
                lassign $c g a b tab
                set A [netshapes metal1 {*}[ctr $a]]
                lassign [ctr $b] bx by
                set same 0
                foreach r [layer_rects $A metal1] { if {[inside $bx $by $r]} { set same 1; break } }
                if {!$same} { set best $c; break }
            }
            if {$best eq ""} { error "no met1 pair of two nets for a spacing fault" }
            lassign $best bestg a b tab
            box values {*}$tab
            paint m1
            set what "met1 tab [umr $tab] on [umr $a]: 0.070 um from another net's [umr $b] (was [um $bestg] um)"
            save $BR
        }
        mis_size {
            # copy the tile's cell; narrow the rightmost channel from below by 40 %
            set new ${tcell}_f4
            file copy -force [file join $lay $tcell.mag] [file join $fd $new.mag]
            load $new
            set m [readmag [file join $fd $new.mag]]
            set ch [lsort -integer -index 2 [layer_rects $m mvnmos]]
            set g [lindex $ch end]
            lassign $g gx1 gy1 gx2 gy2
            set dw [expr {int(round(($gy2 - $gy1) * 0.4 / 2.0)) * 2}]
            # the strip: from the middle of the S/D left of this gate to the diffusion's end
            set prev [lindex $ch end-1]
            set sx1 [expr {([lindex $prev 2] + $gx1) / 2}]
            set sx2 [lindex [bbox [layer_rects $m mvndiff mvnmos]] 2]
            box values $sx1 $gy1 $sx2 [expr {$gy1 + $dw}]
            erase mvndiff
            erase mvnmos
            erase mvndiffc
            box values $gx1 $gy1 $gx2 [expr {$gy1 + $dw}]
            paint poly
            save $new
            # only the tile's own use points at the copy
            set f [open [file join $lay $TC.mag] r]; set t [read $f]; close $f
            set n [regsub -line "^use $tcell +$tinst\$" $t "use $new  $tinst" t]
            if {$n != 1} { error "use $tcell $tinst not found in $TC.mag" }
            set f [open [file join $fd $TC.mag] w]; puts -nonewline $f $t; close $f
            set what "tile $tinst: cell copied to $new, rightmost channel [umr $g] narrowed by [um $dw] um (W [um [expr {$gy2 - $gy1}]] -> [um [expr {$gy2 - $gy1 - $dw}]])"
        }
        default { error "unknown fault $fault" }
    }
    file delete -force [file join $fd tmp]
    puts "FAULT-EDIT $fault $what"
} err]} {
    puts stderr "FAULT-EDIT ERROR: $::errorInfo"
    exit 1
}
quit -noprompt
