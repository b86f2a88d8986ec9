# layout/lib/router.tcl -- rows of tiles, channel routing, pins and the guard ring.
#
#   layout::rows_build rows ?options?      draws everything; returns a dict (below)
#
# rows: list of rows, bottom to top; a row is a list of tiles (layout/lib/devices.tcl),
# placed left to right with bottoms aligned (or in aligned columns, -columns 1: the
# k-th tiles of all rows share one centre line, so equal finger patterns line up).
# Channels run below, between and above the rows: channel k lies below row k
# (channel N above the last row).  A terminal with dir "down" in row k goes to
# channel k, "up" to channel k+1.
#
# Routing model (one layer per direction, so crossings never short):
#   stubs   met2 vertical: terminal -> via1 -> met2 -> via1 -> the net's track
#   tracks  met1 horizontal, in channels; a track holds several nets whose x spans
#           are apart (left-edge packing)
#   risers  met2 vertical, one per net that is in several channels or has a top/
#           bottom pin; put in a free gap between tiles (clear of tiles, stubs and
#           other risers) as near as possible to the net's terminals, else in a riser
#           region left of the tiles; via1 on each of its tracks
#   pins    one per port, on met2 at the cell edge, labelled, port made: side right
#           (a met2 run from the track's end to the right edge) or top/bottom (the
#           net's riser carried to that edge)
#   ring    guard_<cell> (layout::guard_ring) round everything; the -ring_net's
#           tracks run onto its met1 on the left
# Nets with a single terminal that are no port (a diffusion shared inside a tile)
# are not routed.  In a channel, an up-stub and a down-stub of different nets closer
# than -stub_sep would overlap, so the up-stub's track goes below; a cycle is an error.
#
# Options: -ports {..} -pins {net side ..} (side right|top|bottom; default -pin_side)
#   -pin_side right -ring_net VSS -ring_kind p -gap 2.0 -columns 0 -pitch 0.6
#   -track_w 0.3 -margin 0.8 -ring_gap 1.5 -ring_w 0.5 -stub_sep 0.45 -riser_sep 0.6
#   -tile_clear 0.5 -span_sep 0.8 -pin_len 1.0 -name <cell>
#   -align left|center (center: every row centred on the widest row's centre line)
#   -min_width W (the tiles' region is at least W wide: room for risers beside short rows)
#   -ring 0 (no guard ring: for a region inside a ringed cell whose tiles carry their own
#   rings; the -ring_net is then routed like any net)
# Env LAYOUT_DEBUG=1: prints the tracks per channel, the rows' heights and the risers put
# left of the tiles; LAYOUT_DEBUG="<name> <channel>": that channel's tracks and spans.
# Returns: tiles (placed), tracks ("c net" -> y), risers (net -> x), pins, bbox, ring.
proc layout::rows_build {rows args} {
    variable top
    set o [dict merge [dict create -ports {} -pins {} -pin_side right -ring_net VSS \
        -ring_kind p -gap 2.0 -columns 0 -pitch 0.6 -track_w 0.3 -margin 0.8 \
        -ring_gap 1.5 -ring_w 0.5 -stub_sep 0.45 -riser_sep 0.6 -tile_clear 0.5 \
        -span_sep 0.8 -pin_len 1.0 -align left -min_width 0 -ring 1 -name $top] $args]
    foreach k {gap pitch track_w margin ring_gap ring_w stub_sep riser_sep tile_clear span_sep} {
        set $k [dict get $o -$k]
    }
    set nrows [llength $rows]
    set nch [expr {$nrows + 1}]
    set ports [dict get $o -ports]
    set ringnet [dict get $o -ring_net]
    # -ring 0: no ring (a region inside a ringed parent whose tiles carry their own taps);
    # its ring net is then routed like any other net
    if {![dict get $o -ring]} { set ringnet ""; set ring_w 0.0; set ring_gap 0.3 }
    set side [dict create]
    foreach p $ports { dict set side $p [dict get $o -pin_side] }
    dict for {p s} [dict get $o -pins] { dict set side $p $s }
    # ---- A. x placement (relative frame: tiles start at x = 0)
    set placed [place_x $rows $gap [dict get $o -columns] [dict get $o -align]]
    # -min_width: free room right of short rows (risers find gaps there)
    set xtiles [dict get $o -min_width]
    foreach t $placed { set xtiles [expr {max($xtiles, [lindex [dict get $t abs] 2])}] }
    set xp [grid [expr {$xtiles + $margin}]]
    # ---- B. terminals, routed nets
    set count [dict create]
    foreach t $placed { foreach term [dict get $t terms] { dict incr count [lindex $term 0] } }
    set routed [dict create]
    dict for {net n} $count { if {$n >= 2 || $net in $ports} { dict set routed $net 1 } }
    set stubs {}   ;# {net x channel dir tileindex termindex}
    set ti 0
    foreach t $placed {
        set k 0
        foreach term [dict get $t terms] {
            lassign $term net x - dir
            if {[dict exists $routed $net]} {
                set c [expr {$dir eq "up" ? [dict get $t row] + 1 : [dict get $t row]}]
                lappend stubs [list $net [expr {$x + [dict get $t ox]}] $c $dir $ti $k]
            }
            incr k
        }
        incr ti
    }
    # ---- C. nets per channel; D. pins
    set chnets [dict create]   ;# "c net" -> 1
    foreach s $stubs { dict set chnets "[lindex $s 2] [lindex $s 0]" 1 }
    foreach p $ports {
        set cs [net_channels $chnets $p]
        if {[llength $cs] == 0} {
            set c [expr {[dict get $side $p] eq "top" ? $nrows : 0}]
            dict set chnets "$c $p" 1
        }
    }
    # ---- E. risers
    set need {}
    dict for {net -} $routed {
        set cs [net_channels $chnets $net]
        set s [expr {[dict exists $side $net] ? [dict get $side $net] : ""}]
        # the ring net's tracks all run onto the ring's met1: no riser for it
        if {([llength $cs] > 1 && $net ne $ringnet) || $s in {top bottom}} { lappend need $net }
    }
    foreach p $ports { if {$p ni $need && [dict get $side $p] in {top bottom}} { lappend need $p } }
    set rlist {}
    foreach net $need {
        set cs [net_channels $chnets $net]
        set clo [lindex $cs 0]; set chi [lindex $cs end]
        set s [expr {[dict exists $side $net] ? [dict get $side $net] : ""}]
        if {$s eq "top"} { set chi $nrows }
        if {$s eq "bottom"} { set clo 0 }
        set xs {}
        foreach st $stubs { if {[lindex $st 0] eq $net} { lappend xs [lindex $st 1] } }
        set target [expr {[llength $xs] ? [tcl::mathop::+ {*}$xs] / double([llength $xs]) : $xtiles}]
        lappend rlist [list $net $clo $chi $target]
    }
    # longest risers first: they have the fewest places to go
    set rlist [lsort -command {apply {{a b} {
        expr {([lindex $b 2] - [lindex $b 1]) - ([lindex $a 2] - [lindex $a 1])}}}} $rlist]
    set risers [dict create]
    set rspan [dict create]
    set leftx [expr {-$margin}]
    foreach r $rlist {
        lassign $r net clo chi target
        set bad {}
        foreach t $placed {
            set row [dict get $t row]
            if {$row >= $clo && $row < $chi} {
                lassign [dict get $t abs] a - c -
                lappend bad [list [expr {$a - $tile_clear}] [expr {$c + $tile_clear}]]
            }
        }
        foreach st $stubs {
            lassign $st n x c
            if {$c >= $clo && $c <= $chi && $n ne $net} {
                lappend bad [list [expr {$x - $stub_sep - 0.05}] [expr {$x + $stub_sep + 0.05}]]
            } elseif {$c >= $clo && $c <= $chi} {
                # a stub of its own net: on it or clear of it (met2.2 holds between shapes of one net too)
                lappend bad [list [expr {$x - 0.41}] [expr {$x + 0.41}]]
            }
        }
        dict for {n x} $risers { lappend bad [list [expr {$x - $riser_sep}] [expr {$x + $riser_sep}]] }
        set x [free_point $bad 0 [expr {$xp - 0.6}] $target]
        if {$x eq ""} {
            if {[info exists ::env(LAYOUT_DEBUG)]} { puts "ROUTE [dict get $o -name]: riser $net (channels $clo..$chi) left of the tiles" }
            set x [grid $leftx]
            set leftx [expr {$leftx - $riser_sep}]
        }
        dict set risers $net $x
        dict set rspan $net [list $clo $chi]
    }
    set xleft [expr {min(0.0, $leftx + $riser_sep - $margin)}]
    # ---- F. track spans per channel
    set span [dict create]
    foreach st $stubs { span_add span "[lindex $st 2] [lindex $st 0]" [lindex $st 1] }
    dict for {net x} $risers {
        lassign [dict get $rspan $net] clo chi
        foreach c [net_channels $chnets $net] { span_add span "$c $net" $x }
    }
    foreach p $ports {
        if {[dict get $side $p] eq "right"} {
            dict set rightc $p [lindex [net_channels $chnets $p] 0]
            span_add span "[dict get $rightc $p] $p" $xp
        }
    }
    foreach key [dict keys $chnets] {
        if {![dict exists $span $key]} {
            # a pin-only net on a top/bottom riser
            span_add span $key [dict get $risers [lindex $key 1]]
        }
        if {[lindex $key 1] eq $ringnet} { span_add span $key [expr {$xleft - 1e6}] }
    }
    # ---- G. track assignment per channel
    set trackidx [dict create]
    set ntracks {}
    for {set c 0} {$c < $nch} {incr c} {
        set ups {}; set downs {}
        foreach st $stubs {
            lassign $st net x sc dir
            if {$sc != $c} continue
            if {$dir eq "up"} { lappend ups [list $net $x] } else { lappend downs [list $net $x] }
        }
        set below [dict create]
        foreach u $ups {
            foreach d $downs {
                if {[lindex $u 0] ne [lindex $d 0] && abs([lindex $u 1] - [lindex $d 1]) < $stub_sep} {
                    dict lappend below [lindex $u 0] [lindex $d 0]
                }
            }
        }
        set nets {}
        foreach key [dict keys $span] { if {[lindex $key 0] == $c} { lappend nets [lindex $key 1] } }
        set nets [lsort -command [list apply {{span c a b} {
            set d [expr {[lindex [dict get $span "$c $a"] 0] - [lindex [dict get $span "$c $b"] 0]}]
            expr {$d < 0 ? -1 : ($d > 0 ? 1 : [string compare $a $b])}}} $span $c] $nets]
        # below pitch 0.5 the via1 m2 pads (0.36 tall) of two close stubs on adjacent
        # tracks are nearer than met2's 0.14 spacing: keep one track between them
        set assign [assign_tracks $nets $span $c $below $span_sep [expr {$pitch < 0.5 ? 2 : 1}]]
        dict for {net idx} $assign { dict set trackidx "$c $net" $idx }
        if {[info exists ::env(LAYOUT_DEBUG)] && $::env(LAYOUT_DEBUG) eq "[dict get $o -name] $c"} {
            dict for {net idx} $assign { puts "ROUTE channel $c track $idx $net [lmap v [dict get $span "$c $net"] {format %.1f $v}]" }
        }
        set n 0
        dict for {net idx} $assign { set n [expr {max($n, $idx + 1)}] }
        lappend ntracks $n
    }
    # ---- H. y layout (relative: first channel starts at y = 0)
    set y 0.0
    set tracky [dict create]
    set rowy {}
    for {set c 0} {$c < $nch} {incr c} {
        set n [lindex $ntracks $c]
        set base [expr {$y + $margin}]
        dict for {key idx} $trackidx {
            if {[lindex $key 0] == $c} {
                dict set tracky $key [grid [expr {$base + $track_w / 2.0 + $idx * $pitch}]]
            }
        }
        if {$n > 0} {
            set y [expr {$base + ($n - 1) * $pitch + $track_w + $margin}]
        } elseif {$c > 0 && $c < $nrows} {
            set y [expr {$y + $margin}]
        }
        if {$c < $nrows} {
            set h 0
            foreach t $placed {
                if {[dict get $t row] == $c} {
                    lassign [dict get $t bbox] - b - d
                    set h [expr {max($h, $d - $b)}]
                }
            }
            lappend rowy $y
            set y [expr {$y + $h}]
        }
    }
    set ytop_rel $y
    if {[info exists ::env(LAYOUT_DEBUG)]} {
        puts "ROUTE [dict get $o -name]: tracks per channel $ntracks"
        set hs {}
        foreach r $rowy { lappend hs [format %.1f $r] }
        puts "ROUTE [dict get $o -name]: row y $hs top [format %.1f $y] xtiles [format %.1f $xtiles] left risers [format %.1f $xleft]"
    }
    # ---- I. draw, shifted so the ring's outer corner is at (0, 0)
    set dx [grid [expr {$ring_w + $ring_gap - $xleft}]]
    set dy [grid [expr {$ring_w + $ring_gap}]]
    set xright [grid [expr {$xp + $dx + 0.5 + $ring_gap + $ring_w}]]
    set ytop [grid [expr {$ytop_rel + $dy + $ring_gap + $ring_w}]]
    set tiles {}
    foreach t $placed {
        lassign [dict get $t bbox] - b - -
        set inst [expr {[dict exists $t inst] ? [dict get $t inst] : ""}]
        lappend tiles [place $t [expr {[dict get $t ox] + $dx}] \
                           [expr {[lindex $rowy [dict get $t row]] - $b + $dy}] $inst]
    }
    # stubs
    foreach st $stubs {
        lassign $st net x c dir ti k
        lassign [lindex [dict get [lindex $tiles $ti] terms] $k] - tx ty - layer
        set yt [expr {[dict get $tracky "$c $net"] + $dy}]
        if {$layer eq "m1"} { via1 $tx $ty }
        vwire m2 $tx $ty $yt 0.26
        via1 $tx $yt
        dict lappend stubx "$c $net" $tx
    }
    # stubs of one net landing on its track closer than a met2 space: fill the notch
    if {[info exists stubx]} {
        dict for {key xs} $stubx {
            set xs [lsort -real $xs]
            set yt [expr {[dict get $tracky $key] + $dy}]
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                if {$b - $a > 1e-6 && $b - $a < 0.26 + 0.14} {
                    rect m2 [expr {$a - 0.13}] [expr {$yt - 0.18}] [expr {$b + 0.13}] [expr {$yt + 0.18}]
                }
            }
        }
    }
    # tracks
    dict for {key ext} $span {
        lassign $ext a b
        set a [expr {max($a + $dx, $ring_w / 2.0)}]
        hwire m1 [expr {[dict get $tracky $key] + $dy}] $a [expr {$b + $dx}] $track_w
    }
    # risers (and top/bottom pins)
    set pins {}
    dict for {net x} $risers {
        set ys {}
        foreach c [net_channels $chnets $net] {
            set yt [expr {[dict get $tracky "$c $net"] + $dy}]
            lappend ys $yt
            via1 [expr {$x + $dx}] $yt
        }
        set s [expr {[dict exists $side $net] && $net in $ports ? [dict get $side $net] : ""}]
        if {$s eq "top"} { lappend ys $ytop }
        if {$s eq "bottom"} { lappend ys 0 }
        set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
        set xa [expr {$x + $dx}]
        rect m2 [expr {$xa - 0.13}] [expr {$s eq "bottom" ? 0 : $lo - 0.13}] \
                [expr {$xa + 0.13}] [expr {$s eq "top" ? $ytop : $hi + 0.13}]
        if {$s eq "top"} {
            pin $net m2 [expr {$xa - 0.15}] [expr {$ytop - [dict get $o -pin_len]}] [expr {$xa + 0.15}] $ytop inout [pin_use $net $ringnet]
            lappend pins [list $net top $xa $ytop]
        } elseif {$s eq "bottom"} {
            pin $net m2 [expr {$xa - 0.15}] 0 [expr {$xa + 0.15}] [dict get $o -pin_len] inout [pin_use $net $ringnet]
            lappend pins [list $net bottom $xa 0]
        }
    }
    # right-edge pins
    foreach p $ports {
        if {[dict get $side $p] ne "right"} continue
        set yt [expr {[dict get $tracky "[dict get $rightc $p] $p"] + $dy}]
        via1h [expr {$xp + $dx}] $yt
        # m2 runs of neighbouring tracks keep met2's 0.14 spacing at any pitch
        set hw [expr {min(0.15, [grid [expr {($pitch - 0.14) / 2.0}]])}]
        rect m2 [expr {$xp + $dx - 0.13}] [expr {$yt - $hw}] $xright [expr {$yt + $hw}]
        pin $p m2 [expr {$xright - [dict get $o -pin_len]}] [expr {$yt - $hw}] $xright [expr {$yt + $hw}] inout [pin_use $p $ringnet]
        lappend pins [list $p right $xright $yt]
    }
    set ring {}
    if {[dict get $o -ring]} { set ring [guard_ring [dict get $o -name] [dict get $o -ring_kind] 0 0 $xright $ytop $ring_w] }
    if {$ringnet ne ""} {
        # the ring's net, labelled on parent met1 joined to a track of that net
        set yl [expr {$ytop / 2.0}]
        dict for {key yt} $tracky { if {[lindex $key 1] eq $ringnet} { set yl [expr {$yt + $dy}]; break } }
        set h [expr {$track_w / 2.0}]
        rect m1 0 [expr {$yl - $h}] $ring_w [expr {$yl + $h}]
        textlabel $ringnet m1 0 [expr {$yl - $h}] $ring_w [expr {$yl + $h}]
    }
    set tr [dict create]
    dict for {key yt} $tracky { dict set tr $key [expr {$yt + $dy}] }
    set rs [dict create]
    dict for {net x} $risers { dict set rs $net [expr {$x + $dx}] }
    return [dict create tiles $tiles tracks $tr risers $rs pins $pins \
                bbox [list 0 0 $xright $ytop] ring $ring ntracks $ntracks]
}

proc layout::pin_use {net ringnet} {
    if {$net eq $ringnet || $net in {VSS VGND GND}} { return ground }
    if {$net in {VDD VPWR}} { return power }
    return signal
}

# Tiles of all rows with their x origin (ox) and absolute x extent (abs), row index.
proc layout::place_x {rows gap columns {align left}} {
    set out {}
    if {$columns} {
        set widths {}
        foreach row $rows {
            set k 0
            foreach t $row {
                lassign [dict get $t bbox] a - c -
                set hw [expr {max(-$a, $c)}]
                if {$k >= [llength $widths]} { lappend widths $hw } else {
                    lset widths $k [expr {max([lindex $widths $k], $hw)}]
                }
                incr k
            }
        }
        set centres {}
        set cursor 0.0
        foreach hw $widths {
            lappend centres [expr {$cursor + $hw}]
            set cursor [expr {$cursor + 2 * $hw + $gap}]
        }
    }
    set r 0
    foreach row $rows {
        set cursor 0.0
        set k 0
        foreach t $row {
            lassign [dict get $t bbox] a - c -
            if {$columns} {
                set ox [grid [lindex $centres $k]]
            } else {
                set ox [grid [expr {$cursor - $a}]]
                set cursor [expr {$cursor + ($c - $a) + $gap}]
            }
            dict set t ox $ox
            dict set t row $r
            dict set t abs [list [expr {$a + $ox}] 0 [expr {$c + $ox}] 0]
            lappend out $t
            incr k
        }
        incr r
    }
    if {$align eq "center"} {
        # every row centred on the widest row's centre line (symmetric arrays)
        set lo [dict create]; set hi [dict create]
        foreach t $out {
            set r [dict get $t row]; lassign [dict get $t abs] a - c -
            dict set lo $r [expr {[dict exists $lo $r] ? min([dict get $lo $r], $a) : $a}]
            dict set hi $r [expr {[dict exists $hi $r] ? max([dict get $hi $r], $c) : $c}]
        }
        set wmax 0
        dict for {r a} $lo { set wmax [expr {max($wmax, [dict get $hi $r] - $a)}] }
        set res {}
        foreach t $out {
            set r [dict get $t row]
            set sh [grid [expr {($wmax - ([dict get $hi $r] - [dict get $lo $r])) / 2.0 - [dict get $lo $r]}]]
            dict set t ox [expr {[dict get $t ox] + $sh}]
            lassign [dict get $t abs] a - c -
            dict set t abs [list [expr {$a + $sh}] 0 [expr {$c + $sh}] 0]
            lappend res $t
        }
        set out $res
    }
    return $out
}

proc layout::net_channels {chnets net} {
    set cs {}
    foreach key [dict keys $chnets] { if {[lindex $key 1] eq $net} { lappend cs [lindex $key 0] } }
    return [lsort -integer $cs]
}

proc layout::span_add {varname key x} {
    upvar 1 $varname span
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] a b
        dict set span $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set span $key [list $x $x]
    }
}

# The point of [lo, hi] outside every interval of `bad` nearest to target ("" if none).
proc layout::free_point {bad lo hi target} {
    set bad [lsort -real -index 0 $bad]
    set free {}
    set cur $lo
    foreach iv $bad {
        lassign $iv a b
        if {$a > $cur} { lappend free [list $cur [expr {min($a, $hi)}]] }
        set cur [expr {max($cur, $b)}]
        if {$cur >= $hi} break
    }
    if {$cur < $hi} { lappend free [list $cur $hi] }
    set best ""; set bestd 1e99
    foreach iv $free {
        lassign $iv a b
        if {$b - $a < 0.1} continue
        set a [expr {$a + 0.05}]; set b [expr {$b - 0.05}]
        set x [expr {min(max($target, $a), $b)}]
        if {abs($x - $target) < $bestd} { set bestd [expr {abs($x - $target)}]; set best [grid $x] }
    }
    return $best
}

# Left-edge track packing with order constraints: every net below its `below` list.
proc layout::assign_tracks {nets span c below sep {step 1}} {
    set indeg [dict create]
    foreach n $nets { dict set indeg $n 0 }
    set above [dict create]
    dict for {n ups} $below {
        foreach u [lsort -unique $ups] {
            if {[dict exists $indeg $u]} { dict incr indeg $u; dict lappend above $u $n }
        }
    }
    set used [dict create]   ;# track -> list of spans
    set assign [dict create]
    set left $nets
    while {[llength $left]} {
        set pick ""
        foreach n $left { if {[dict get $indeg $n] == 0} { set pick $n; break } }
        if {$pick eq ""} { error "channel $c: stub conflicts form a cycle among {$left}; move tiles apart" }
        set left [lsearch -all -inline -not -exact $left $pick]
        set min 0
        if {[dict exists $above $pick]} {
            foreach n [dict get $above $pick] { set min [expr {max($min, [dict get $assign $n] + $step)}] }
        }
        lassign [dict get $span "$c $pick"] a b
        for {set t $min} {1} {incr t} {
            set ok 1
            if {[dict exists $used $t]} {
                foreach s [dict get $used $t] {
                    lassign $s sa sb
                    if {$a < $sb + $sep && $sa < $b + $sep} { set ok 0; break }
                }
            }
            if {$ok} break
        }
        dict set assign $pick $t
        dict lappend used $t [list $a $b]
        foreach n $left {
            if {[dict exists $below $pick] && $n in [dict get $below $pick]} { dict incr indeg $n -1 }
        }
    }
    return $assign
}
