# layout/lib/stack.tcl -- stacked NMOS source units: the long lower device and the short
# upper device of one switched source, one finger each, in one tile.
#
#   layout::stack_tile sub lower upper    a tile holding one finger of `lower` (gates down)
#                                         under one finger of `upper` (gates up), with a
#                                         tap strip between them; the shared node
#                                         (lower drain = upper source) is joined inside
#                                         the tile on met1 and brought up on one stub
#   layout::stack_array sub pairs ref rows cols dummies ?chunk?
#                                         common-centroid array of stack tiles: `ref`
#                                         (a {lower upper} pair) in the centre, every pair
#                                         of `pairs` split into point-symmetric halves,
#                                         a dummy pair at each row end; rows bottom to top
#
# Why: the lower (L = *_lnl) and upper (L = *_lnu) fingers of a source carry W = 0.9 um;
# a generated guard ring round each finger and a routing channel for every internal
# node made the two separate arrays three times their devices' area.  Here the fingers
# are generated without rings (guard 0) and each tile carries its own substrate tap
# (between the two fingers, so every diffusion is within ~1.5 um of it: latch-up rule
# LU.2), tied on li to the lower device's source when that is its bulk, else brought out
# on a terminal of its own (a third of the way in from the left, stub down).
#
# Tile frame (y up): lower finger, its gate contact at the bottom; tap strip; upper
# finger, its gate contact at the top.  Terminals: lower gate and lower source (down),
# upper gate, upper drain and the shared node (up: the fingers of one device are in
# parallel, so their shared nodes are one net, as in the schematic).  Left contact of the lower finger = its source,
# right = its drain; left contact of the upper finger = its drain, right = its source.

namespace eval layout {
    variable stack_cache [dict create]
    variable stack_dt 0.6     ;# HV diffusion to tap strip (mvdiff to mvtap, with margin)
    variable stack_tap 0.41   ;# tap strip height: licon 0.17 + 0.12 enclosure each side
}

# Rects of one layer in a y window of a gencell's rect dict (shifted by dy).
proc layout::stack_rects {r layer {dy 0}} {
    set out {}
    if {![dict exists $r $layer]} { return {} }
    foreach q [dict get $r $layer] {
        lassign $q a b c d
        lappend out [list $a [expr {$b + $dy}] $c [expr {$d + $dy}]]
    }
    return $out
}

# The shared stack cell for one geometry (W, L lower, L upper, model): built once.
proc layout::stack_cell {model w ll lu {tie 1}} {
    variable prefix
    variable outdir
    variable top
    variable stack_cache
    variable stack_dt
    variable stack_tap
    set key [list $prefix $model $w $ll $lu $tie]
    if {[dict exists $stack_cache $key]} { return [dict get $stack_cache $key] }
    if {![string match *nfet* $model]} { error "stack_cell: $model: only NMOS stacks (substrate tap)" }
    lassign [gencell $model w $w l $ll nf 1 guard 0 topc 0 botc 1] lcell lr
    lassign [gencell $model w $w l $lu nf 1 guard 0 topc 1 botc 0] ucell ur
    # lower finger: diffusion top, gate bar (m1 below the diffusion), contact columns
    set ldiff [bbox_of [concat [stack_rects $lr mvnmos] [stack_rects $lr mvndiff]]]
    lassign $ldiff lx1 ly1 lx2 ly2
    set lcols [lsort -real -index 0 [dict get $lr mvndiffc]]
    set lbar -1e9
    foreach q [stack_rects $lr metal1] { if {[lindex $q 3] <= $ly1 + 1e-6} { set lbar [expr {max($lbar, [lindex $q 3])}] } }
    # upper finger shifted so its diffusion sits dt above the tap strip
    set udiff0 [bbox_of [concat [stack_rects $ur mvnmos] [stack_rects $ur mvndiff]]]
    set t1 [grid [expr {$ly2 + $stack_dt}]]
    set t2 [grid [expr {$t1 + $stack_tap}]]
    set dy [grid [expr {$t2 + $stack_dt - [lindex $udiff0 1]}]]
    set ucols [lsort -real -index 0 [stack_rects $ur mvndiffc $dy]]
    set ubar 1e9
    foreach q [stack_rects $ur metal1 $dy] { if {[lindex $q 1] >= [lindex $udiff0 3] + $dy - 1e-6} { set ubar [expr {min($ubar, [lindex $q 1])}] } }
    set name ${prefix}__stack_[string map {. p} "${w}_${ll}_${lu}"][expr {$tie ? "" : "_b"}]
    set save $top
    cellname create $name
    load $name
    getcell $lcell child 0 0 parent 0 0
    getcell $ucell child 0 0 parent 0 [i $dy]
    select clear
    # tap strip across the lower finger's width, li on it (tied to the lower source column
    # when that is the bulk)
    set xa [lindex $ldiff 0]; set xb [lindex $ldiff 2]
    rect mvpsubdiff $xa $t1 $xb $t2
    rect mvpsubdiffcont [expr {$xa + 0.13}] [expr {$t1 + 0.12}] [expr {$xb - 0.13}] [expr {$t2 - 0.12}]
    rect li [expr {$xa + 0.05}] [expr {$t1 + 0.04}] [expr {$xb - 0.05}] [expr {$t2 - 0.04}]
    lassign [lindex $lcols 0] sx1 - sx2 sy2
    if {$tie} {
        rect li $sx1 [expr {$sy2 - 0.1}] $sx2 [expr {$t1 + 0.1}]
    } else {
        # the source is a net of its own (a switch below it): the tap gets its own
        # contact, mcon + via1 a third of the way in from the left, and a stub down
        set xbody [grid [expr {$xa + ($xb - $xa) / 3.0}]]
        set ybody [grid [expr {($t1 + $t2) / 2.0}]]
        mcon $xbody $ybody
        via1 $xbody $ybody
    }
    # shared node: upper right column down, along the tap strip (m1 over its li), lower right column
    lassign [lindex $lcols end] dx1 dy1 dx2 dy2
    lassign [lindex $ucols end] ex1 ey1 ex2 ey2
    set xl [expr {($dx1 + $dx2) / 2.0}]; set xu [expr {($ex1 + $ex2) / 2.0}]
    set yj [expr {($t1 + $t2) / 2.0}]
    vwire m1 $xu [expr {$ey1 + 0.1}] $yj 0.23
    hwire m1 $yj $xu $xl 0.23
    vwire m1 $xl [expr {$dy2 - 0.1}] $yj 0.23
    load $save
    set sv [pwd]; cd $outdir; writeall force $name; cd $sv
    # terminals (net roles, filled per tile): via1 0.13 clear of its own pad to the gate bar
    lassign [lindex $lcols 0] sx1 sy1 sx2 -
    set ysrc [expr {max($sy1 + 0.07, $lbar + 0.14 + 0.13)}]
    lassign [lindex $ucols 0] cx1 - cx2 cy2
    set ydrn [expr {min($cy2 - 0.07, $ubar - 0.14 - 0.13)}]
    lassign [rect_center [lindex [dict get $lr polycont] 0]] gx gy
    lassign [rect_center [lindex [stack_rects $ur polycont $dy] 0]] hx hy
    set terms [list [list lg $gx $gy down m1] [list ls [expr {($sx1 + $sx2) / 2.0}] $ysrc down m1] \
                   [list ug $hx $hy up m1] [list ud [expr {($cx1 + $cx2) / 2.0}] $ydrn up m1] \
                   [list mid $xu $yj up m1]]
    if {!$tie} { lappend terms [list lb $xbody $ybody down m2] }
    set all {}
    dict for {layer rs} $lr { if {$layer ne "checkpaint"} { lappend all {*}$rs } }
    dict for {layer rs} $ur { if {$layer ne "checkpaint"} { lappend all {*}[stack_rects $ur $layer $dy] } }
    lappend all [list $xa $t1 $xb $t2]
    set r [dict create cell $name bbox [bbox_of $all] terms $terms]
    dict set stack_cache $key $r
    return $r
}

proc layout::stack_tile {sub lower upper} {
    set dl [device $sub $lower]; set du [device $sub $upper]
    lassign [dict get $dl nets] ld lg ls lb
    lassign [dict get $du nets] ud ug us ub
    if {$ub ne $lb} { error "stack $lower/$upper: bulks $lb and $ub differ" }
    if {$us ne $ld} { error "stack $lower/$upper: upper source $us is not the lower drain $ld" }
    if {[dict get $dl model] ne [dict get $du model]} { error "stack $lower/$upper: models differ" }
    set wl [grid [expr {[dict get $dl w] / [dict get $dl nf]}]]
    set wu [grid [expr {[dict get $du w] / [dict get $du nf]}]]
    if {abs($wl - $wu) > 1e-6} { error "stack $lower/$upper: finger widths $wl and $wu differ" }
    if {abs($wl * [dict get $dl nf] - [dict get $dl w]) > 1e-6} { error "$lower: W/nf off the 5 nm grid" }
    set c [stack_cell [dict get $dl model] $wl [dict get $dl l] [dict get $du l] [expr {$ls eq $lb}]]
    set map [dict create lg $lg ls $ls ug $ug ud $ud mid $ld lb $lb]
    set terms [lmap t [dict get $c terms] { lreplace $t 0 0 [dict get $map [lindex $t 0]] }]
    return [dict create cell [dict get $c cell] bbox [dict get $c bbox] terms $terms extra {} \
                devices [list $lower $upper] counts [dict create $lower 1 $upper 1] split 1 kind mos pol n]
}

# Common-centroid positions: ref in the centre, each device's halves at p and N-1-p, the
# first half in runs of `chunk` fingers device by device.  Returns rows (top row first).
proc layout::cc_positions {sub ref devs rows cols {chunk 1}} {
    set fingers [dict create]
    set total 0
    foreach d $devs {
        set nf [expr {int(round([dict get [device $sub $d] nf]))}]
        if {$nf % 2} { error "cc_positions: $d has nf=$nf, not even (no point-symmetric halves)" }
        dict set fingers $d [expr {$nf / 2}]
        incr total $nf
    }
    set n [expr {$rows * $cols}]
    if {$total + 1 != $n} { error "cc_positions: $total fingers + reference != $rows x $cols" }
    set seq {}
    while {[llength $seq] < ($n - 1) / 2} {
        foreach d $devs {
            set left [dict get $fingers $d]
            set take [expr {min($chunk, $left)}]
            for {set i 0} {$i < $take} {incr i} { lappend seq $d }
            dict set fingers $d [expr {$left - $take}]
        }
    }
    set pos [lrepeat $n ""]
    set m [expr {($n - 1) / 2}]
    for {set p 0} {$p < $m} {incr p} {
        lset pos $p [lindex $seq $p]
        lset pos [expr {$n - 1 - $p}] [lindex $seq $p]
    }
    lset pos $m $ref
    set out {}
    for {set r 0} {$r < $rows} {incr r} { lappend out [lrange $pos [expr {$r * $cols}] [expr {($r + 1) * $cols - 1}]] }
    return $out
}

# pairs: list of {lower upper}; ref: {lower upper}; dummies: list of {lower upper}, 2 per row.
proc layout::stack_array {sub pairs ref rows cols dummies {chunk 1}} {
    set upper [dict create]
    foreach p [concat $pairs [list $ref]] { dict set upper [lindex $p 0] [lindex $p 1] }
    set pos [cc_positions $sub [lindex $ref 0] [lmap p $pairs {lindex $p 0}] $rows $cols $chunk]
    if {[llength $dummies] < 2 * $rows} { error "stack_array: [llength $dummies] dummy pairs for $rows rows" }
    set out {}
    set di 0
    foreach cells [lreverse $pos] {
        set row [list [stack_tile $sub {*}[lindex $dummies $di]]]
        incr di
        foreach c $cells { lappend row [stack_tile $sub $c [dict get $upper $c]] }
        lappend row [stack_tile $sub {*}[lindex $dummies $di]]
        incr di
        lappend out $row
    }
    return $out
}
