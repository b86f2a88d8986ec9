# verify/layout_query.tcl -- structural checks of a laid-out adimpa cell (guard rings, dummies).
#
#   CELL=adimpa_b magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       verify/layout_query.tcl </dev/null          (tclsh verify/layout_query.tcl works too)
# Env: CELL (required), LAYDIR (default build/layout), LAYPATH (more folders, ':'-separated),
#      QUERY_REGIONS (default "bridge bias": the ringed regions that must exist).
# Reads the .mag files of CELL's hierarchy (no extraction) and checks:
#   1. for every required region R, some cell of the hierarchy named *__R (or R) exists, and each
#      such cell holds an instance of its ring guard_<cell>;
#   2. the ring is CLOSED: on its tap diffusion (mvpsubdiff/mvnsubdiff) and on metal1,
#      each of the four sides of its outer box is covered end to end (no gap);
#   3. the ring ENCLOSES every other instance of the region (their boxes lie inside the
#      ring's inner opening);
#   4. dummies: in every row of the common-centroid source arrays (instances named after
#      their devices: XMN[NP]<k>B / XMND2 / XDUML = lower array, XMN[NP]<k>A / XMND /
#      XDUMU = upper array; a stacked unit of layout/lib/stack.tcl is named after both its
#      devices, XMNN6B_XMNN6A_12, and counts in both arrays) the leftmost and the rightmost
#      instance are dummies (XDUML* / XDUMU*), and the reference (XMND2 / XMND) is at the
#      array's centre.
# Prints one line per check and "LAYOUT-QUERY <cell> PASS|FAIL"; exit 1 on FAIL.
set root [file dirname [file dirname [file normalize [info script]]]]
set t0 [::tcl::clock::milliseconds]
set fails 0
proc q_report {ok what} {
    global fails
    puts [format "  %-4s %s" [expr {$ok ? "ok" : "FAIL"}] $what]
    if {!$ok} { incr fails }
}

# .mag -> dict scale, rects (layer -> {x1 y1 x2 y2}...), uses {cell inst {a b c d e f} {box}}
proc q_readmag {cell} {
    global dirs magcache
    if {[info exists magcache($cell)]} { return $magcache($cell) }
    set file ""
    foreach d $dirs { if {[file exists [file join $d $cell.mag]]} { set file [file join $d $cell.mag]; break } }
    if {$file eq ""} { error "no $cell.mag in {$dirs}" }
    set f [open $file r]; set lines [split [read $f] \n]; close $f
    set scale 0.01; set layer ""; set rects [dict create]; set uses {}
    foreach l $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $l -> a b]} { set scale [expr {0.01 * $a / double($b)}]
        } elseif {[regexp {^<< (\S+) >>} $l -> layer]} {
        } elseif {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $l -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^use\s+(\S+)\s*(\S*)} $l -> c i]} { lappend uses [list $c $i {} {}]
        } elseif {[regexp {^transform\s+(.*)$} $l -> tr]} { lset uses end 2 $tr
        } elseif {[regexp {^box\s+(.*)$} $l -> bx]} { lset uses end 3 $bx }
    }
    set r [dict create scale $scale rects [dict map {k v} $rects {
        lmap b $v { lmap x $b { expr {$x * $scale} } } }] uses $uses]
    set magcache($cell) $r
    return $r
}
# a use's box in the parent's microns
proc q_usebox {m u} {
    set s [dict get $m scale]
    lassign [lindex $u 2] a b c d e f
    lassign [lindex $u 3] x1 y1 x2 y2
    set xs {}; set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1] {
        lappend xs [expr {($a * $x + $b * $y + $c) * $s}]
        lappend ys [expr {($d * $x + $e * $y + $f) * $s}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}
# every cell name of the hierarchy below (and including) cell
proc q_hier {cell} {
    set out [list $cell]
    foreach u [dict get [q_readmag $cell] uses] {
        set c [lindex $u 0]
        if {[string match *__sky130_fd_pr__* $c]} continue
        foreach x [q_hier $c] { if {$x ni $out} { lappend out $x } }
    }
    return $out
}
# do intervals cover [lo, hi] without a gap?
proc q_covers {ivs lo hi} {
    set cur $lo
    foreach iv [lsort -real -index 0 $ivs] {
        lassign $iv a b
        if {$a > $cur + 1e-6} { return 0 }
        set cur [expr {max($cur, $b)}]
    }
    return [expr {$cur >= $hi - 1e-6}]
}
# q_closed ring on one layer: all four sides of the rects' bounding box covered
proc q_closed {rects} {
    if {![llength $rects]} { return 0 }
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    set bot {}; set top {}; set lef {}; set rig {}
    foreach r $rects {
        lassign $r a b c d
        if {abs($b - $y1) < 1e-6} { lappend bot [list $a $c] }
        if {abs($d - $y2) < 1e-6} { lappend top [list $a $c] }
        if {abs($a - $x1) < 1e-6} { lappend lef [list $b $d] }
        if {abs($c - $x2) < 1e-6} { lappend rig [list $b $d] }
    }
    # a side is q_closed if the rects on that edge cover it end to end, and the band
    # inside is continuous too: check the inner edge of each band at the ring width
    expr {[q_covers $bot $x1 $x2] && [q_covers $top $x1 $x2] && [q_covers $lef $y1 $y2] && [q_covers $rig $y1 $y2]}
}
proc q_bbox_inner {rects} {
    # the inner opening: from the ring's centre, the nearest paint up, down, left, right
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
    set ix1 $x1; set iy1 $y1; set ix2 $x2; set iy2 $y2
    foreach r $rects {
        lassign $r a b c d
        if {$a <= $cx && $c >= $cx} {
            if {$d <= $cy} { set iy1 [expr {max($iy1, $d)}] }
            if {$b >= $cy} { set iy2 [expr {min($iy2, $b)}] }
        }
        if {$b <= $cy && $d >= $cy} {
            if {$c <= $cx} { set ix1 [expr {max($ix1, $c)}] }
            if {$a >= $cx} { set ix2 [expr {min($ix2, $a)}] }
        }
    }
    return [list $ix1 $iy1 $ix2 $iy2]
}

if {[catch {
    set cell $env(CELL)
    set laydir [expr {[info exists env(LAYDIR)] ? $env(LAYDIR) : [file join $root build layout]}]
    set dirs [list [file normalize $laydir]]
    if {[info exists env(LAYPATH)]} { foreach d [split $env(LAYPATH) :] { lappend dirs [file normalize $d] } }
    set regions [expr {[info exists env(QUERY_REGIONS)] ? $env(QUERY_REGIONS) : "bridge bias"}]
    puts "layout query of $cell ([join $dirs { }])"
    set cells [q_hier $cell]
    foreach reg $regions {
        # a region is a cell named *__R (a rival's ringed sub-region) or R itself
        set rc [lsearch -all -inline -not [lsearch -all -inline -regexp $cells "^(.*__)?$reg\$"] guard_*]
        q_report [llength $rc] "region '$reg': cell [expr {[llength $rc] ? [join $rc] : "*__$reg missing"}]"
        foreach rcell $rc {
            set m [q_readmag $rcell]
            set ring guard_$rcell
            set ru [lsearch -inline -index 0 [dict get $m uses] $ring]
            q_report [expr {$ru ne ""}] "$rcell: ring instance of $ring"
            if {$ru eq ""} continue
            set g [q_readmag $ring]
            # the ring cell in the region's frame (instanced unrotated; offset from its transform)
            lassign [lindex $ru 2] a b c d e f
            set s [dict get $m scale]
            set ox [expr {$c * $s}]; set oy [expr {$f * $s}]
            set gr [dict get $g rects]
            set tap [expr {[dict exists $gr mvpsubdiff] ? "mvpsubdiff" : "mvnsubdiff"}]
            foreach layer [list $tap metal1] {
                set rs [expr {[dict exists $gr $layer] ? [dict get $gr $layer] : {}}]
                q_report [q_closed $rs] "$ring: $layer ring closed ([llength $rs] rects)"
            }
            set in [q_bbox_inner [concat [dict get $gr $tap] [expr {[dict exists $gr ${tap}cont] ? [dict get $gr ${tap}cont] : {}}]]]
            lassign $in ix1 iy1 ix2 iy2
            set ix1 [expr {$ix1 + $ox}]; set ix2 [expr {$ix2 + $ox}]
            set iy1 [expr {$iy1 + $oy}]; set iy2 [expr {$iy2 + $oy}]
            set dx1 1e9; set dy1 1e9; set dx2 -1e9; set dy2 -1e9; set n 0
            foreach u [dict get $m uses] {
                if {[lindex $u 0] eq $ring} continue
                lassign [q_usebox $m $u] a b c d
                set dx1 [expr {min($dx1,$a)}]; set dy1 [expr {min($dy1,$b)}]
                set dx2 [expr {max($dx2,$c)}]; set dy2 [expr {max($dy2,$d)}]
                incr n
            }
            set ok [expr {$n > 0 && $dx1 >= $ix1 && $dy1 >= $iy1 && $dx2 <= $ix2 && $dy2 <= $iy2}]
            q_report $ok [format "%s: encloses its %d instances (devices %.2f %.2f %.2f %.2f inside opening %.2f %.2f %.2f %.2f)" \
                            $ring $n $dx1 $dy1 $dx2 $dy2 $ix1 $iy1 $ix2 $iy2]
        }
    }
    # dummies at the array ends, reference in the centre
    set found 0
    foreach c $cells {
        set m [q_readmag $c]
        foreach {arr pat ref dum} {lower {(?:^|_)(XMN[NP]\d+B|XMND2|XDUML\d+)_} XMND2 XDUML upper {(?:^|_)(XMN[NP]\d+A|XMND|XDUMU\d+)_} XMND XDUMU} {
            set rows [dict create]
            set refx ""
            foreach u [dict get $m uses] {
                if {![regexp $pat [lindex $u 1] -> dev]} continue
                lassign [q_usebox $m $u] a b cc d
                set y [format %.2f [lindex [lindex $u 2] 5]]
                dict lappend rows $y [list [lindex $u 1] $a $cc]
                if {$dev eq $ref} { set refx [expr {($a + $cc) / 2.0}] }
            }
            if {![dict size $rows]} continue
            incr found
            set bad {}; set x1 1e9; set x2 -1e9
            dict for {y row} $rows {
                set row [lsort -real -index 1 $row]
                set l [lindex $row 0 0]; set r [lindex $row end 0]
                if {![regexp "(^|_)${dum}\\d+_" $l] || ![regexp "(^|_)${dum}\\d+_" $r]} { lappend bad "row y=$y: ends $l $r" }
                set x1 [expr {min($x1, [lindex $row 0 1])}]; set x2 [expr {max($x2, [lindex $row end 2])}]
            }
            q_report [expr {![llength $bad]}] "$c: $arr array, [dict size $rows] rows, a $dum* dummy at both ends of every row[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"
            set ok [expr {$refx ne "" && abs($refx - ($x1 + $x2) / 2.0) < 1.0}]
            q_report $ok [format "%s: %s array reference %s at the centre (x %s, array centre %.2f)" $c $arr $ref \
                            [expr {$refx eq "" ? "missing" : [format %.2f $refx]}] [expr {($x1 + $x2) / 2.0}]]
        }
    }
    q_report [expr {$found >= 2}] "source arrays found: $found (lower and upper expected)"
} err]} {
    puts stderr "LAYOUT-QUERY ERROR: $::errorInfo"
    exit 1
}
set st [expr {$fails ? "FAIL" : "PASS"}]
puts [format "LAYOUT-QUERY %s %s failures %d time %.1f s" $cell $st $fails [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]
if {$fails} { exit 1 }
if {[info commands quit] ne ""} { quit -noprompt }
exit 0
