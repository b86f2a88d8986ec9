# layout/lib/bridge.tcl -- the switched-source bridge of the adimpa rivals (A and C share it).
#
#   layout::subcell_tile cell ?map?     a laid-out cell of ours (build/layout/<cell>.mag +
#                                       .info) as a router tile: its top/bottom pins become
#                                       m2 terminals; right-edge pins are carried out on m2
#                                       stubs just right of the cell (lowest pin innermost);
#                                       map: pin -> parent net (layout::instance_map)
#   layout::instance_map sub inst        pin -> net dict of a subckt instance line
#   layout::cc_array sub ref devs rows cols dummies ?chunk? ?unit?
#                                       common-centroid array of one finger length: the
#                                       reference `ref` (1 finger) in the centre, every
#                                       device of `devs` split into point-symmetric halves
#                                       (position p and N-1-p), the halves interleaved in
#                                       runs of `chunk` fingers in the order given, at most
#                                       `unit` fingers per tile (1: every finger its own
#                                       tile, so all rows line up and leave riser gaps); a dummy
#                                       tile (names from `dummies`, 2 per row) at each row end.
#                                       Returns a list of rows (bottom to top) of tiles.
#   layout::pack_rows tiles width       tiles into rows no wider than width (in order)
#   layout::row_width row ?gap?         width of a row of tiles placed gap apart
#   layout::bridge_devices sub          the rival's devices by role (dict): lower upper
#                                       (NMOS source halves, by weight), pmos, switches,
#                                       refs, res, caps, subckts
#   layout::bridge_build sub ?opts?     the whole rival cell (floorplan below); returns the
#                                       rows_build result
#   layout::bridge_finish sub built     layout::finish, after checking that every split
#                                       device's fingers add up to its nf
#
# Floorplan (bottom to top): the tall row (bias_vin, the two filter resistors, the two
# filter MiM caps, the NMOS switches), the lower (L = *_lnl) NMOS array, 9 x 9 fingers,
# the upper (L = *_lnu) array, 3 x 27, then the PMOS rows (sources, references, rail
# switches) with adimpa_logic.  NN (OUTN) and NP (OUTP) halves are interleaved; the
# reference pair XMND / XMND2 sits in the centre of its array.  The outer ring
# (guard_<cell>, VSS) is the bridge's; bias_vin and adimpa_logic keep their own rings.

# A cell of ours as a tile (origin = the cell's origin).
proc layout::subcell_tile {cell {map {}}} {
    variable outdir
    set info [file join $outdir $cell.info]
    if {![file exists $info]} { error "subcell $cell: no $info (build layout/cells/$cell.tcl first)" }
    set f [open $info r]; set text [read $f]; close $f
    regexp -line {^bbox \{([^\}]*)\}} $text -> bb
    lassign $bb x1 y1 x2 y2
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^pin (\S+) (\S+) (\S+) (\S+)} $line -> n s x y]} {
            if {[dict exists $map $n]} { set n [dict get $map $n] }   ;# pin -> the parent's net
            lappend pins [list $n $s $x $y]
        }
    }
    set terms {}; set extra {}
    set right [lsort -real -index 3 [lsearch -all -inline -index 1 $pins right]]
    set k 0
    foreach p $pins {
        lassign $p n s x y
        switch -- $s {
            top    { lappend terms [list $n $x $y up m2] }
            bottom { lappend terms [list $n $x $y down m2] }
            left   { error "subcell $cell: left pin $n not supported" }
        }
    }
    # right pins: m2 out to a stub column each; lowest pin on the innermost column so no
    # stub going down crosses another pin's run
    foreach p $right {
        lassign $p n s x y
        set xs [grid [expr {$x2 + 0.6 + 0.6 * $k}]]
        lappend extra [list rect m2 $x2 [expr {$y - 0.15}] [expr {$xs + 0.13}] [expr {$y + 0.15}]]
        lappend terms [list $n $xs $y down m2]
        incr k
    }
    set xr [expr {$x2 + 0.6 * $k + 0.4}]
    if {[file exists [file join $outdir $cell.mag]] == 0} { error "subcell $cell: no $cell.mag" }
    return [dict create cell $cell bbox [list $x1 $y1 $xr $y2] terms $terms extra $extra \
                devices {} kind sub]
}

proc layout::instance_map {sub inst} {
    set d [device $sub $inst]
    set cell [dict get $d model]
    set ports [dict get [subckt $cell] ports]
    set nets [dict get $d nets]
    if {[llength $ports] != [llength $nets]} { error "$inst: [llength $nets] nets for $cell's [llength $ports] ports" }
    set m [dict create]
    foreach p $ports n $nets { dict set m $p $n }
    return $m
}

# Common-centroid array (see the header).
proc layout::cc_array {sub ref devs rows cols dummies {chunk 1} {unit 1} {opts {}}} {
    set fingers [dict create]
    set total 0
    foreach d $devs {
        set nf [expr {int(round([dict get [device $sub $d] nf]))}]
        if {$nf % 2} { error "cc_array: $d has nf=$nf, not even (no point-symmetric halves)" }
        dict set fingers $d [expr {$nf / 2}]
        incr total $nf
    }
    set n [expr {$rows * $cols}]
    if {$total + 1 != $n} { error "cc_array: $total fingers + reference != $rows x $cols" }
    if {[llength $dummies] < 2 * $rows} { error "cc_array: [llength $dummies] dummies for $rows rows" }
    # the first half: runs of `chunk` fingers, device by device in turn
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
    # rows: position row 0 is the top row; the result goes bottom to top
    set out {}
    set di 0
    for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
        set cells [lrange $pos [expr {$r * $cols}] [expr {($r + 1) * $cols - 1}]]
        set row [list [mos_tile $sub [list [lindex $dummies $di]] {*}$opts]]
        incr di
        set run {}
        foreach c [concat $cells [list ""]] {
            if {[llength $run] && ($c ne [lindex $run 0] || [llength $run] >= $unit)} {
                set split [expr {[lindex $run 0] ne $ref}]
                lappend row [mos_tile $sub $run -split $split {*}$opts]
                set run {}
            }
            if {$c ne ""} { lappend run $c }
        }
        lappend row [mos_tile $sub [list [lindex $dummies $di]] {*}$opts]
        incr di
        lappend out $row
    }
    return $out
}

proc layout::tile_width {t} {
    lassign [dict get $t bbox] a - c -
    return [expr {$c - $a}]
}

proc layout::pack_rows {tiles width {gap 2.0}} {
    set rows {}; set row {}; set w 0.0
    foreach t $tiles {
        set tw [tile_width $t]
        if {[llength $row] && $w + $tw > $width} { lappend rows $row; set row {}; set w 0.0 }
        lappend row $t
        set w [expr {$w + $tw + $gap}]
    }
    if {[llength $row]} { lappend rows $row }
    return $rows
}

# Devices of a rival by role, found from the names in its netlist.
proc layout::bridge_devices {sub} {
    set r [dict create lower {} upper {} pmos {} pswitch {} nswitch {} refs {} res {} caps {} \
               subckts {} dummies_l {} dummies_u {} other {}]
    foreach d [dict get $sub devices] {
        set n [dict get $d name]
        set model [dict get $d model]
        if {[regexp {^XMN([NP])(\d+)B$} $n]}        { dict lappend r lower $n
        } elseif {[regexp {^XMN([NP])(\d+)A$} $n]}  { dict lappend r upper $n
        } elseif {[regexp {^XMP[PN]\d+$} $n]}       { dict lappend r pmos $n
        } elseif {[regexp {^XDUML\d+$} $n]}         { dict lappend r dummies_l $n
        } elseif {[regexp {^XDUMU\d+$} $n]}         { dict lappend r dummies_u $n
        } elseif {$n in {XMND XMND2 XMPD XMPC}}      { dict lappend r refs $n
        } elseif {[string match *res_xhigh_po* $model]} { dict lappend r res $n
        } elseif {[string match *cap_mim* $model]}  { dict lappend r caps $n
        } elseif {[string match *pfet* $model]}     { dict lappend r pswitch $n
        } elseif {[string match *nfet* $model]}     { dict lappend r nswitch $n
        } elseif {[dict get $d w] eq ""}            { dict lappend r subckts $n
        } else                                      { dict lappend r other $n }
    }
    if {[llength [dict get $r other]]} { error "bridge: devices of no role: [dict get $r other]" }
    return $r
}

# NMOS source halves in interleave order: NN6 NP6 NN5 NP5 ... (heaviest first)
proc layout::bridge_order {names} {
    set keyed {}
    foreach n $names {
        regexp {^XMN([NP])(\d+)[AB]$} $n -> g k
        lappend keyed [list $n $k $g]
    }
    set keyed [lsort -index 2 $keyed]
    set keyed [lsort -integer -decreasing -index 1 $keyed]
    return [lmap x $keyed {lindex $x 0}]
}

proc layout::bridge_build {sub args} {
    set o [dict merge {-lower {9 9} -upper {3 27} -width 0 -gap 2.6} $args]
    set roles [bridge_devices $sub]
    set rows {}
    # tall row: bias, filter resistors and caps, NMOS switches
    set tall {}
    foreach s [dict get $roles subckts] {
        set d [device $sub $s]
        if {[dict get $d model] eq "bias_vin"} { set t [subcell_tile bias_vin [instance_map $sub $s]]; dict set t devices [list $s]; lappend tall $t }
    }
    foreach r [dict get $roles res] { lappend tall [res_tile $sub [list $r]] }
    foreach c [dict get $roles caps] { lappend tall [cap_tile $sub $c] }
    set nsw {}
    foreach s [lsort -dictionary [dict get $roles nswitch]] { lappend nsw [mos_tile $sub [list $s]] }
    # arrays
    lassign [dict get $o -lower] lr lc
    lassign [dict get $o -upper] ur uc
    set low [cc_array $sub XMND2 [bridge_order [dict get $roles lower]] $lr $lc \
                 [lsort -dictionary [dict get $roles dummies_l]]]
    set upp [cc_array $sub XMND [bridge_order [dict get $roles upper]] $ur $uc \
                 [lsort -dictionary [dict get $roles dummies_u]]]
    # array tiles get instance names after their devices (XDUML3_0, XMNN6B_12, ...):
    # verify/layout_query.tcl finds the dummies and the reference by them
    set i 0
    foreach arr {low upp} {
        set named {}
        foreach row [set $arr] {
            lappend named [lmap t $row { dict set t inst "[join [dict get $t devices] _]_[incr i]"; set t }]
        }
        set $arr $named
    }
    set width [dict get $o -width]
    if {$width == 0} {
        foreach row [concat $low $upp] {
            set w 0.0
            foreach t $row { set w [expr {$w + [tile_width $t] + [dict get $o -gap]}] }
            set width [expr {max($width, $w)}]
        }
    }
    set tallrows [pack_rows [concat $tall $nsw] $width [dict get $o -gap]]
    # PMOS: sources (one tile per device, all fingers), references, rail switches, logic
    set ptiles {}
    foreach s [dict get $roles subckts] {
        if {[dict get [device $sub $s] model] eq "adimpa_logic"} {
            set t [subcell_tile adimpa_logic [instance_map $sub $s]]; dict set t devices [list $s]; lappend ptiles $t
        }
    }
    foreach p [lsort -dictionary [dict get $roles pmos]] {
        set nf [expr {int(round([dict get [device $sub $p] nf]))}]
        lappend ptiles [mos_tile $sub [lrepeat $nf $p] -gates down]
    }
    foreach p {XMPD XMPC} { lappend ptiles [mos_tile $sub [list $p] -gates down] }
    foreach p [lsort -dictionary [dict get $roles pswitch]] { lappend ptiles [mos_tile $sub [list $p] -gates down] }
    set prows [pack_rows $ptiles $width [dict get $o -gap]]
    set rows [concat $tallrows $low $upp $prows]
    return [rows_build $rows -ports [dict get $sub ports] -gap [dict get $o -gap]]
}

proc layout::bridge_finish {sub built} {
    # split devices: fingers over all tiles must add up to nf; then one entry each
    set got [dict create]
    set tiles {}
    set seen [dict create]
    foreach t [dict get $built tiles] {
        if {[dict exists $t split] && [dict get $t split]} {
            dict for {d c} [dict get $t counts] { dict incr got $d $c }
            set keep {}
            foreach d [dict get $t devices] {
                if {![dict exists $seen $d]} { dict set seen $d 1; lappend keep $d }
            }
            dict set t devices $keep
        }
        lappend tiles $t
    }
    dict for {d c} $got {
        set nf [dict get [device $sub $d] nf]
        if {$c != $nf} { error "split device $d: $c fingers laid out, nf=$nf" }
    }
    dict set built tiles $tiles
    finish $sub $built
}

# A whole rival on the shared floorplan (adimpa_a, adimpa_c): the cell script is one call.
# An error anywhere is printed with its trace and Magic exits 1 (the Makefile names the cell).
proc layout::bridge_cell {cell} {
    if {[catch {
        layout::begin $cell
        set sub [layout::subckt $cell]
        layout::bridge_finish $sub [layout::bridge_build $sub]
    } err]} {
        puts stderr "ERROR: $cell: $::errorInfo"
        exit 1
    }
}

# Width of a row of tiles placed with `gap` between them.
proc layout::row_width {row {gap 2.0}} {
    set w 0.0
    foreach t $row { set w [expr {$w + [tile_width $t]}] }
    return [expr {$w + $gap * max(0, [llength $row] - 1)}]
}
