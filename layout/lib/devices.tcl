# layout/lib/devices.tcl -- device "tiles" built from the kit's Magic generators.
#
# A tile is a dict describing one generated device cell, in the cell's own
# coordinates (origin = device centre):
#   cell    Magic cell name (kit gencell, renamed <prefix>__<kit name>)
#   bbox    {x1 y1 x2 y2} of all its paint (wells included)
#   terms   list of terminals {net x y dir layer}: the router connects (x, y) on
#           `layer` (m1 or m2) with a met2 stub going `dir` (up/down) to a track
#   extra   list of drawing ops run after placement, in tile coordinates:
#           {rect layer x1 y1 x2 y2} or {via1|via2|via3 x y}
#   devices names of the schematic devices the tile realises
#
#   layout::mos_tile sub pattern ?-gates up|down? ?-body 1? ?-name N? ?-split 0|1?
#        pattern: one schematic instance name per finger, e.g. {XOIA XOIB XOIB XOIA}
#        (common centroid) or {XNA1 XNB1 XNI1} (a gate's stack); finger width is the
#        device's total W divided by its number of fingers in the pattern (-split 1:
#        divided by the netlist's nf, for a device spread over several tiles; the
#        tile's `counts` then says how many fingers it holds).
#   layout::res_tile sub devs ?-ends top|bottom? ?-name N?
#        devs: resistors forming one series chain, one strip each, joined by met1.
#   layout::cap_tile sub dev ?-name N? ?-overlay 0|1?
#        -overlay 1: the tile's box is only its pad strip; the plates lie over the rows below
#   layout::orient_tile tile 90|v   the tile turned a quarter clockwise (new cell <cell>_cw;
#        terminals leave up from its upper half, down from its lower half) or mirrored
#        upside down (<cell>_v; up and down swap); layout::rotate_tile tile = orient 90
#   layout::place tile x y ?inst?   instance at (x, y) + extra ops; returns the tile
#        with absolute terms/bbox (keys x y inst added).
namespace eval layout {
    variable prefix "cell"      ;# set by layout::begin: names generated cells uniquely
    variable outdir ""
}

# Generate a kit device cell (no instance), check the kit did not clamp any size,
# rename it <prefix>__<kit name>, write it and read its paint back.
proc layout::gencell {device args} {
    variable prefix
    variable outdir
    variable gencache
    # one cell per distinct device: a second request returns the first cell
    set key [list $prefix $device {*}$args]
    if {[info exists gencache] && [dict exists $gencache $key]} { return [dict get $gencache $key] }
    set want [dict create {*}$args]
    set p [magic::gencell_defaults $device sky130 $want]
    if {[info commands sky130::${device}_check] ne ""} {
        set checked [sky130::${device}_check $p]
        foreach k {w l nf nx} {
            if {[dict exists $want $k] && [dict exists $checked $k] &&
                abs([dict get $checked $k] - [dict get $want $k]) > 1e-6} {
                error "kit generator $device changed $k [dict get $want $k] -> [dict get $checked $k]"
            }
        }
    }
    set kitname [magic::gencell_makecell sky130::$device {*}$args]
    set name ${prefix}__$kitname
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "gencell: $name exists already (two parameter sets with one hash?)"
    }
    cellname rename $kitname $name
    set save [pwd]
    cd $outdir
    writeall force $name
    cd $save
    set r [list $name [mag_rects [file join $outdir $name.mag]]]
    dict set gencache $key $r
    return $r
}

# Assign nets to the contacts of a multi-finger MOS: finger k lies between contacts
# k and k+1 and carries device pattern[k] (drain/source either way round).  Returns
# {gates contacts}; error if the pattern cannot share its diffusions.
proc layout::finger_nets {sub pattern} {
    set opts {}
    foreach name $pattern {
        set d [device $sub $name]
        lassign [dict get $d nets] dn gn sn
        lappend opts [list $gn [list $dn $sn] [list $sn $dn]]
    }
    set n [llength $pattern]
    # depth-first over the two orientations of each finger
    set stack [list [list 0 {}]]
    while {[llength $stack]} {
        lassign [lindex $stack end] k contacts
        set stack [lrange $stack 0 end-1]
        if {$k == $n} {
            return [list [lmap o $opts {lindex $o 0}] $contacts]
        }
        foreach ori [lrange [lindex $opts $k] 1 2] {
            lassign $ori left right
            if {$k == 0} {
                lappend stack [list 1 [list $left $right]]
            } elseif {[lindex $contacts end] eq $left} {
                lappend stack [list [expr {$k + 1}] [concat $contacts [list $right]]]
            }
        }
    }
    error "finger pattern {$pattern} cannot share diffusions (check the nets)"
}

proc layout::mos_tile {sub pattern args} {
    set o [dict merge {-gates up -body 1 -name "" -split 0} $args]
    set counts [dict create]
    foreach name $pattern { dict incr counts $name }
    set fw ""; set l ""; set model ""
    set bulk ""
    dict for {name cnt} $counts {
        set d [device $sub $name]
        if {[dict get $d m] != 1} { error "$name: m=[dict get $d m]; list its fingers in the pattern instead" }
        set b [lindex [dict get $d nets] 3]
        if {$bulk eq ""} { set bulk $b }
        if {$b ne $bulk} { error "pattern {$pattern}: bulk $b of $name differs from $bulk (one ring per tile)" }
        # -split 1: the device is spread over several tiles; a finger is W/nf of the netlist
        set nfd [expr {[dict get $o -split] ? [dict get $d nf] : $cnt}]
        if {[dict get $o -split] && $cnt > $nfd} { error "$name: $cnt fingers in {$pattern}, nf=$nfd" }
        set w1 [grid [expr {[dict get $d w] / $nfd}]]
        if {abs($w1 * $nfd - [dict get $d w]) > 1e-6} {
            error "$name: W=[dict get $d w] over $cnt fingers is off the 5 nm grid"
        }
        if {$fw eq ""} { set fw $w1; set l [dict get $d l]; set model [dict get $d model] }
        if {abs($w1 - $fw) > 1e-6 || abs([dict get $d l] - $l) > 1e-6 || [dict get $d model] ne $model} {
            error "pattern {$pattern}: $name has W/finger $w1 L [dict get $d l] $model, others $fw $l $model"
        }
    }
    lassign [finger_nets $sub $pattern] gnets cnets
    set up [expr {[dict get $o -gates] eq "up"}]
    set nf [llength $pattern]
    lassign [gencell $model w $fw l $l nf $nf guard 1 topc $up botc [expr {!$up}] \
                 viagl [expr {[dict get $o -body] ? 100 : 0}]] cell r
    set pol [expr {[string match *pfet* $model] ? "p" : "n"}]
    # the generator may round W (a half-width off the 5 nm grid): catch it here, not in LVS
    foreach g [dict get $r [expr {$pol eq "p" ? "mvpmos" : "mvnmos"}]] {
        lassign $g gx1 gy1 gx2 gy2
        if {abs(($gy2 - $gy1) - $fw) > 1e-6} {
            puts stderr "WARNING: $cell: kit drew W/finger [format %.3f [expr {$gy2 - $gy1}]] for $fw ({$pattern})"
        }
    }
    set dcont [expr {$pol eq "p" ? "mvpdiffc" : "mvndiffc"}]
    set tcont [expr {$pol eq "p" ? "mvnsubdiffcont" : "mvpsubdiffcont"}]
    set sddir [expr {$up ? "down" : "up"}]
    set gdir  [expr {$up ? "up" : "down"}]
    set terms {}
    # source/drain columns, left to right; via1 at the column end facing the stub
    set cols [lsort -real -index 0 [dict get $r $dcont]]
    if {[llength $cols] != $nf + 1} { error "$cell: [llength $cols] diffusion contacts for nf=$nf" }
    foreach c $cols net $cnets {
        lassign $c x1 y1 x2 y2
        set y [expr {$up ? $y1 + 0.07 : $y2 - 0.07}]
        lappend terms [list $net [expr {($x1 + $x2) / 2.0}] $y $sddir m1]
    }
    # gate contacts, one per finger, on the side the gates leave
    set gc {}
    foreach c [dict get $r polycont] {
        lassign [rect_center $c] x y
        if {($y > 0) == $up} { lappend gc [list $x $y] }
    }
    set gc [lsort -real -index 0 $gc]
    if {[llength $gc] != $nf} { error "$cell: [llength $gc] gate contacts for nf=$nf" }
    foreach g $gc net $gnets { lappend terms [list $net {*}$g $gdir m1] }
    # body: the guard ring's left side carries mcon+met1 (viagl); via1 at its end
    set d0 [device $sub [lindex $pattern 0]]
    set ring [bbox_of [dict get $r $tcont]]
    if {[dict get $o -body]} {
        set left [lindex [lsort -real -index 0 [dict get $r viali]] 0]
        lassign $left x1 y1 x2 y2
        set y [expr {$up ? $y1 + 0.07 : $y2 - 0.07}]
        lappend terms [list [lindex [dict get $d0 nets] 3] [expr {($x1 + $x2) / 2.0}] $y $sddir m1]
    }
    set all {}
    dict for {layer rs} $r { if {$layer ne "checkpaint"} { lappend all {*}$rs } }
    return [dict create cell $cell bbox [bbox_of $all] terms $terms extra {} \
                devices [dict keys $counts] counts $counts split [dict get $o -split] \
                ring $ring kind mos pol $pol \
                fingers [dict create w $fw l $l nf $nf gates $gnets contacts $cnets]]
}

# Order resistors into a series chain: returns {{name a b} ...}, a-b shared in turn.
proc layout::res_chain {sub devs} {
    set left $devs
    set nt [net_terms $sub]
    # start: a device with an end net that no other device of the chain uses
    foreach name $devs {
        lassign [dict get [device $sub $name] nets] a b
        set others [lsearch -all -inline -not -exact $devs $name]
        set used {}
        foreach x $others { lappend used {*}[lrange [dict get [device $sub $x] nets] 0 1] }
        if {[lsearch -exact $used $a] < 0} { set start [list $name $a $b]; break }
        if {[lsearch -exact $used $b] < 0} { set start [list $name $b $a]; break }
    }
    if {![info exists start]} { error "resistors {$devs} do not form a chain" }
    set chain [list $start]
    set left [lsearch -all -inline -not -exact $devs [lindex $start 0]]
    while {[llength $left]} {
        set tail [lindex $chain end 2]
        set found 0
        foreach name $left {
            lassign [dict get [device $sub $name] nets] a b
            if {$a eq $tail} { lappend chain [list $name $a $b]; set found 1 }
            if {!$found && $b eq $tail} { lappend chain [list $name $b $a]; set found 1 }
            if {$found} { set left [lsearch -all -inline -not -exact $left $name]; break }
        }
        if {!$found} { error "resistors {$devs}: no resistor continues the chain at $tail" }
    }
    return $chain
}

# Width of a res_xhigh_po device: its W=, or the kit's fixed-width model name
# (sky130_fd_pr__res_xhigh_po_0p35 -> 0.35) when the line gives no W.
proc layout::res_width {d} {
    if {[dict get $d w] ne ""} { return [dict get $d w] }
    if {[regexp {_(\d+)p(\d+)$} [dict get $d model] -> a b]} { return [expr {double("$a.$b")}] }
    error "[dict get $d name]: no W= and no fixed-width model name"
}

proc layout::res_tile {sub devs args} {
    set o [dict merge {-ends top -name ""} $args]
    set chain [res_chain $sub $devs]
    set d0 [device $sub [lindex $devs 0]]
    set w [res_width $d0]; set l [dict get $d0 l]
    foreach name $devs {
        set d [device $sub $name]
        if {abs([res_width $d] - $w) > 1e-6 || abs([dict get $d l] - $l) > 1e-6} {
            error "resistor tile: $name is W=[dict get $d w] L=[dict get $d l], not $w/$l"
        }
    }
    # the kit draws xhigh_po only in its fixed widths
    set fixed {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    set kitw ""
    foreach {fw tag} $fixed { if {abs($w - $fw) < 1e-6} { set kitw $tag } }
    if {$kitw eq ""} { error "res_xhigh_po W=$w is not a kit width (0.35 0.69 1.41 2.85 5.73)" }
    set n [llength $chain]
    lassign [gencell sky130_fd_pr__res_xhigh_po_$kitw l $l nx $n guard 1 hv_guard 1 \
                 viagl 100] cell r
    # heads: xpolycontact pairs per strip, strips left to right
    set heads [lsort -real -index 0 [dict get $r xpolycontact]]
    set strips {}
    for {set k 0} {$k < $n} {incr k} {
        set pair [lsort -real -index 1 [lrange $heads [expr {2*$k}] [expr {2*$k + 1}]]]
        lappend strips $pair   ;# {bottom top}
    }
    set nt [net_terms $sub]
    set top [expr {[dict get $o -ends] eq "top"}]
    set terms {}; set extra {}
    # strip k: first net on the 'ends' side for k even, the other side for k odd
    set k 0
    foreach link $chain pair $strips {
        lassign $link name a b
        lassign $pair bot tp
        if {(($k % 2) == 0) == $top} {
            set first $tp; set second $bot
        } else {
            set first $bot; set second $tp
        }
        foreach {net h} [list $a $first $b $second] {
            lassign [rect_center $h] x y
            set inner [expr {[llength [dict get $nt $net]] == 2 && $net ni [dict get $sub ports]}]
            set shared [expr {($net eq $a && $k > 0) || ($net eq $b && $k < $n - 1)}]
            if {$inner && $shared} continue
            lappend terms [list $net $x $y [expr {$y > 0 ? "up" : "down"}] m1]
        }
        # jumper to the next strip on the side of the shared net
        if {$k < $n - 1} {
            set nxt [lindex $strips [expr {$k + 1}]]
            set j [expr {$second eq $tp ? 1 : 0}]
            set h1 [lindex $pair $j]; set h2 [lindex $nxt $j]
            lappend extra [list rect m1 [lindex $h1 0] [lindex $h1 1] [lindex $h2 2] [lindex $h2 3]]
        }
        incr k
    }
    set body [lindex [dict get $d0 nets] 2]
    set left [lindex [lsort -real -index 0 [dict get $r viali]] 0]
    lassign $left x1 y1 x2 y2
    set y [expr {$top ? $y2 - 0.07 : $y1 + 0.07}]
    lappend terms [list $body [expr {($x1 + $x2) / 2.0}] $y [expr {$top ? "up" : "down"}] m1]
    set all {}
    dict for {layer rs} $r { if {$layer ne "checkpaint"} { lappend all {*}$rs } }
    return [dict create cell $cell bbox [bbox_of $all] terms $terms extra $extra \
                devices $devs kind res]
}

# MiM capacitor: top plate (first net) and bottom plate (second net) brought to met2
# pads above the cap (via3+via2 stack for the top plate, via2 on the bottom-plate strip).
proc layout::cap_tile {sub name args} {
    set o [dict merge {-name "" -overlay 0} $args]
    set d [device $sub $name]
    set w [dict get $d w]; set l [dict get $d l]
    # the kit's dialog limit (30 um) is not a design rule; pass the size as the limit
    lassign [gencell sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax $w lmax $l] cell r
    lassign [dict get $d nets] ntop nbot
    set cap [lindex [dict get $r mimcap] 0]
    lassign $cap cx1 cy1 cx2 cy2
    set plate [bbox_of [dict get $r metal3]]
    # top plate: met4 finger up out of the cap, via stack 1.2 um + clear of the plate
    set xt [expr {$cx1 + 1.0}]
    set yv [grid [expr {[lindex $plate 3] + 1.8}]]
    set extra [list [list rect m4 [expr {$xt - 0.3}] [expr {$cy2 - 1.0}] [expr {$xt + 0.3}] [expr {$yv + 0.3}]] \
                   [list rect m3 [expr {$xt - 0.3}] [expr {$yv - 0.3}] [expr {$xt + 0.3}] [expr {$yv + 0.3}]] \
                   [list via3 $xt $yv] [list via2 $xt $yv]]
    set terms [list [list $ntop $xt $yv up m2]]
    # bottom plate: via2 on the plate's right contact strip, near its top
    set right [lindex [lsort -real -index 0 [dict get $r via3]] end]
    lassign $right vx1 vy1 vx2 vy2
    set xb [expr {($vx1 + $vx2) / 2.0}]
    set yb [expr {$vy2 - 0.3}]
    lappend extra [list via2 $xb $yb]
    lappend terms [list $nbot $xb $yb up m2]
    set all {}
    dict for {layer rs} $r { if {$layer ne "checkpaint"} { lappend all {*}$rs } }
    set bb [bbox_of $all]
    lset bb 3 [expr {$yv + 0.5}]
    # -overlay 1: the tile claims only the strip of its two pads; the plates hang down over
    # the rows below, whose wiring is li/met1/met2 (MiM over devices is legal, and the
    # bottom plate sits between them and the top plate)
    if {[dict get $o -overlay]} { lset bb 1 [expr {min($yb, $yv) - 0.6}] }
    return [dict create cell $cell bbox $bb terms $terms extra $extra devices [list $name] kind cap]
}

# A tile turned a quarter clockwise (orient 90: (x, y) -> (y, -x)) or mirrored upside
# down (orient v: (x, y) -> (x, -y)), as a new cell <cell>_cw / <cell>_v holding the
# turned instance and the tile's extra ops.  Turned: a terminal in the upper half leaves
# upwards, one in the lower half downwards (its m2 stub crosses the tile, whose own
# wiring is li/met1), for long thin devices (resistor strips) that are shorter lying
# down.  Mirrored: up and down swap (a subcell whose inputs should face the other way).
proc layout::orient_tile {tile orient} {
    variable top
    variable outdir
    switch -- $orient {
        90 { set name [dict get $tile cell]_cw; set xf {apply {{x y} {list $y [expr {-$x}]}}} }
        v  { set name [dict get $tile cell]_v;  set xf {apply {{x y} {list $x [expr {-$y}]}}} }
        default { error "orient_tile: orientation $orient (90 or v)" }
    }
    set rxf [list apply [list {xf x1 y1 x2 y2} {
        lassign [{*}$xf $x1 $y1] a b; lassign [{*}$xf $x2 $y2] c d
        list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]
    }] $xf]
    set save $top
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
        load $name
        getcell [dict get $tile cell] $orient child 0 0 parent 0 0
        select clear
        foreach op [dict get $tile extra] {
            switch -- [lindex $op 0] {
                rect { lassign $op - layer x1 y1 x2 y2; rect $layer {*}[{*}$rxf $x1 $y1 $x2 $y2] }
                via1 - via2 - via3 - mcon { lassign $op v vx vy; $v {*}[{*}$xf $vx $vy] }
                default { error "orient_tile: unknown tile op $op" }
            }
        }
        load $save
        set sv [pwd]; cd $outdir; writeall force $name; cd $sv
    }
    set bb [{*}$rxf {*}[dict get $tile bbox]]
    dict set tile cell $name
    dict set tile extra {}
    dict set tile bbox $bb
    set ym [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    set terms [lmap t [dict get $tile terms] {
        lassign $t net x y dir layer
        lassign [{*}$xf $x $y] x2 y2
        if {$orient eq "v"} {
            set dir [expr {$dir eq "up" ? "down" : "up"}]
        } else {
            set dir [expr {$y2 > $ym ? "up" : "down"}]
        }
        list $net $x2 $y2 $dir $layer
    }]
    # two terminals on one column would cross: one must go up, the other down
    foreach t $terms {
        foreach u $terms {
            if {$t ne $u && [lindex $t 3] eq [lindex $u 3] && abs([lindex $t 1] - [lindex $u 1]) < 0.5} {
                error "orient_tile [dict get $tile cell]: terminals [lindex $t 0] and [lindex $u 0] share a column and a side"
            }
        }
    }
    dict set tile terms $terms
    return $tile
}
proc layout::rotate_tile {tile} { return [orient_tile $tile 90] }

# Place a tile with its origin at (x, y); draw its extra ops; return it in absolute terms.
proc layout::place {tile x y {inst ""}} {
    set x [grid $x]; set y [grid $y]
    set name [getcell [dict get $tile cell] child 0 0 parent [i $x] [i $y]]
    if {$inst ne ""} { identify $inst; set name $inst }
    select clear
    foreach op [dict get $tile extra] {
        switch -- [lindex $op 0] {
            rect {
                lassign $op - layer x1 y1 x2 y2
                rect $layer [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
            }
            via1 - via2 - via3 - mcon {
                lassign $op v vx vy
                $v [expr {$vx + $x}] [expr {$vy + $y}]
            }
            default { error "unknown tile op $op" }
        }
    }
    set terms {}
    foreach t [dict get $tile terms] {
        lassign $t net tx ty dir layer
        lappend terms [list $net [expr {$tx + $x}] [expr {$ty + $y}] $dir $layer]
    }
    lassign [dict get $tile bbox] a b c d
    dict set tile terms $terms
    dict set tile bbox [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
    dict set tile x $x
    dict set tile y $y
    dict set tile inst $name
    return $tile
}
