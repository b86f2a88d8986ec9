# layout/lib/bridge.tcl -- the switched-source bridge of the adimpa rivals: one floorplan
# that all three share (A and C call layout::bridge_cell; B adds its cascodes and gate
# switches through layout::bridge_layout's options).
#
#   layout::subcell_tile cell ?map?     a laid-out cell of ours (build/layout/<cell>.mag +
#                                       .info) as a router tile: its top/bottom pins become
#                                       m2 terminals; right-edge pins are carried out on m2
#                                       stubs just right of the cell (lowest pin innermost);
#                                       map: pin -> parent net (layout::instance_map)
#   layout::instance_map sub inst        pin -> net dict of a subckt instance line
#   layout::pack_rows tiles width       tiles into rows no wider than width (in order)
#   layout::row_width row ?gap?         width of a row of tiles placed gap apart
#   layout::region name rows ports sides ?rows_build options?
#                                       rows built into a cell of their own (its ring
#                                       guard_<name> unless -ring 0); returns {built tile}:
#                                       the cell as a tile whose terminals are its top and
#                                       bottom pins (sides: net -> top|bottom|right)
#   layout::outer_nets sub names        nets of those devices also used outside them
#   layout::bridge_devices sub          the rival's devices by role (dict): lower upper
#                                       (NMOS source halves, by weight), pmos, switches,
#                                       refs, res, caps, subckts
#   layout::bridge_order names          NMOS source halves in interleave order
#   layout::bridge_layout cell sub ?opts?  the whole rival (floorplan below)
#   layout::bridge_finish sub built     layout::finish, after checking that every split
#                                       device's fingers add up to its nf
#   layout::bridge_cell cell            A and C: bridge_layout with the default tiles
#
# Floorplan: one cell <cell>__bridge (ring guard_<cell>__bridge, VSS), bottom to top:
#   the NMOS source array: stacked units (layout/lib/stack.tcl: lower L=*_lnl finger, tap
#       strip, upper L=*_lnu finger), 9 x 9 common centroid about the reference pair
#       XMND2/XMND, NNk and NPk halves point-symmetric about it and interleaved in runs of
#       4, a dummy pair (XDUMLk/XDUMUk, both at the upper length) at each row end (a
#       dummy gives the end unit the neighbour every inner unit has, a diffusion and gate
#       edge 2 um away; its length beyond that edge does not matter);
#   <cell>__bias (ring guard_<cell>__bias, VSS): bias_vin (own ring), the RC filter
#       resistors lying down (and -biastiles);   beside it
#   <cell>__sw (no ring: its tiles carry theirs): the NMOS switches (and -swtiles), with
#       adimpa_logic upside down on top (its code inputs face up, its enables down);
#   <cell>__pmos (no ring): PP sources round XMPD; the PMOS switches (A, C: at the rail,
#       B: at the output end), the reference switches and -pmid (B's cascodes); PN sources
#       round XMPC; at the array's width;
#   the MiM caps as overlay tiles: their pads take the top row, their plates (met3/met4)
#       lie over the PMOS region, which routes on met1/met2.
# A sub-region's pin faces the rows that use its net; the bridge's pins are on its right
# edge, and the top cell <cell> is the bridge with those pins labelled.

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

# Width of a row of tiles placed with `gap` between them.
proc layout::row_width {row {gap 2.0}} {
    set w 0.0
    foreach t $row { set w [expr {$w + [tile_width $t]}] }
    return [expr {$w + $gap * max(0, [llength $row] - 1)}]
}

# A region: rows built into their own cell `name` (ring guard_<name> unless -ring 0); a
# port's pin on the side `sides` gives (top when absent); right pins become no terminal.
proc layout::region {name rows ports sides args} {
    variable top
    set save $top
    cellname create $name
    load $name
    set top $name
    set pins {}
    foreach p $ports { lappend pins $p [expr {[dict exists $sides $p] ? [dict get $sides $p] : "top"}] }
    set r [rows_build $rows -ports $ports -pins $pins -name $name {*}$args]
    load $save
    set top $save
    set terms {}
    foreach p [dict get $r pins] {
        lassign $p net side x y
        if {$side eq "top"} { lappend terms [list $net $x [expr {$y - 0.5}] up m2] }
        if {$side eq "bottom"} { lappend terms [list $net $x [expr {$y + 0.5}] down m2] }
    }
    return [dict create built $r tile [dict create cell $name bbox [dict get $r bbox] \
        terms $terms extra {} devices {} kind sub]]
}

# Nets of a set of devices that are also used outside it (or are ports of the cell).
proc layout::outer_nets {sub names} {
    set in [dict create]; set out [dict create]
    foreach d [dict get $sub devices] {
        set n [dict get $d name]
        set nets [dict get $d nets]
        if {[string match *res_xhigh* [dict get $d model]]} { set nets [lrange $nets 0 1] }
        foreach net $nets {
            if {$n in $names} { dict set in $net 1 } else { dict set out $net 1 }
        }
    }
    set r {}
    foreach net [dict keys $in] {
        if {[dict exists $out $net] || $net in [dict get $sub ports] || $net in {VDD VSS}} { lappend r $net }
    }
    return [lsort $r]
}

proc layout::tiles_devices {rows} {
    set n {}
    foreach row $rows { foreach t $row { lappend n {*}[dict get $t devices] } }
    return $n
}

# A subcell instance (bias_vin, adimpa_logic) as a tile, its pins renamed to the nets of
# the instance line.
proc layout::instance_tile {sub inst} {
    set d [device $sub $inst]
    set t [subcell_tile [dict get $d model] [instance_map $sub $inst]]
    dict set t devices [list $inst]
    return $t
}

# The shared floorplan (see the header).  Options (tiles made by the caller):
#   -nswitch   the NMOS switches tiled by default (all of role nswitch when absent)
#   -swtiles   more tiles for the switch region (packed after the NMOS switches)
#   -biastiles more tiles for the bias region
#   -pmid      more tiles for the PMOS region's middle row (after the PMOS switches)
#   -psw_finger a PMOS switch finger is this many times the reference switch XSPD's W
#              (default 1; every switch's W must be a whole number of fingers)
#   -caps      MiM caps over the PMOS region (default: every cap_mim of the netlist)
#   -sw_slack  the switch region packs to the array's width less the bias region's and
#              this (um; default 8)
proc layout::bridge_layout {cell sub args} {
    set o [dict merge [dict create -swtiles {} -biastiles {} -pmid {} -psw_finger 1 -caps "" -sw_slack 8] $args]
    set roles [bridge_devices $sub]
    if {[dict exists $o -nswitch]} { dict set roles nswitch [dict get $o -nswitch] }
    set rt {-pitch 0.4 -track_w 0.26 -margin 0.4}
    set ks {}
    foreach d [dict get $sub devices] {
        if {[regexp {^XMNN(\d+)A$} [dict get $d name] -> k]} { lappend ks $k }
    }
    set nf {apply {{sub n} {expr {int(round([dict get [layout::device $sub $n] nf]))}}}}
    # ---- source array
    set pairs [lmap n [bridge_order [dict get $roles lower]] { list $n [string range $n 0 end-1]A }]
    set dl [lsort -dictionary [dict get $roles dummies_l]]
    set du [lsort -dictionary [dict get $roles dummies_u]]
    if {[llength $dl] != [llength $du]} { error "$cell: [llength $dl] XDUML but [llength $du] XDUMU (one pair per row end)" }
    set low [stack_array $sub $pairs {XMND2 XMND} 9 9 [lmap a $dl b $du {list $a $b}] 4]
    # array tiles are named after their devices (XDUML3_XDUMU3_1, XMNN6B_XMNN6A_12):
    # verify/layout_query.tcl finds the dummies and the reference by them
    set i 0
    set low [lmap row $low { lmap t $row { dict set t inst "[join [dict get $t devices] _]_[incr i]"; set t } }]
    set awidth 0.0
    foreach row $low { set awidth [expr {max($awidth, [row_width $row 2.0])}] }
    set lownames [tiles_devices $low]
    set below [outer_nets $sub $lownames]
    # VSS: the rings join every channel's VSS tracks, so any side will do: top keeps it out
    # of the crowded channel above the array
    set side {apply {{nets below} { set d [dict create]; foreach n $nets { dict set d $n [expr {$n in $below && $n ne "VSS" ? "bottom" : "top"}] }; set d }}}
    # ---- bias region
    set bi {}
    set logic ""
    foreach s [dict get $roles subckts] {
        switch -- [dict get [device $sub $s] model] {
            bias_vin     { set vin [instance_tile $sub $s] }
            adimpa_logic { set logic [orient_tile [instance_tile $sub $s] v] }
            default      { error "$cell: subckt instance $s: no place in the floorplan" }
        }
    }
    foreach r [lsort [dict get $roles res]] { lappend bi [rotate_tile [res_tile $sub [list $r] -ends bottom]] }
    set birows [concat [list [list $vin]] [pack_rows [concat $bi [dict get $o -biastiles]] [tile_width $vin]]]
    set bin [outer_nets $sub [tiles_devices $birows]]
    set bias [region ${cell}__bias $birows $bin [{*}$side $bin $below] {*}$rt]
    # ---- switch region: NMOS switches (a steering pair sharing its node in one tile)
    set nsw {}
    set done {}
    foreach n [lsort -dictionary [dict get $roles nswitch]] {
        if {$n in $done} continue
        if {[regexp {^XDN([NP]\d+)$} $n -> g] && [lsearch -exact [dict get $roles nswitch] XSN$g] >= 0} {
            set n XSN$g
        }
        if {[regexp {^XSN([NP]\d+)$} $n -> g] && [lsearch -exact [dict get $roles nswitch] XDN$g] >= 0} {
            lappend nsw [mos_tile $sub [list $n XDN$g]]; lappend done $n XDN$g
        } else {
            lappend nsw [mos_tile $sub [list $n]]; lappend done $n
        }
    }
    set swtiles [concat $nsw [dict get $o -swtiles]]
    set swrows [pack_rows $swtiles [expr {$awidth - [lindex [dict get $bias tile bbox] 2] - [dict get $o -sw_slack]}]]
    if {$logic ne ""} { lappend swrows [list $logic] }
    set swn [outer_nets $sub [tiles_devices $swrows]]
    set swr [region ${cell}__sw $swrows $swn [{*}$side $swn $below] {*}$rt -ring 0]
    # ---- PMOS region: PP sources round XMPD, switches, PN sources round XMPC (heaviest
    # outermost), all gates down (a channel holds one row's contacts and the next row's
    # gates: no stub cycles); at the array's width, so the rows' free ends carry risers
    set pprow {}; set pnrow {}
    set left {}; set right {}; set i 0
    foreach k [lsort -integer -decreasing $ks] { if {$i % 2 == 0} { lappend left $k } else { set right [linsert $right 0 $k] }; incr i }
    set mk {apply {{sub p} {layout::mos_tile $sub [lrepeat [expr {int(round([dict get [layout::device $sub $p] nf]))}] $p] -gates down}}}
    foreach k $left  { lappend pprow [{*}$mk $sub XMPP$k]; lappend pnrow [{*}$mk $sub XMPN$k] }
    lappend pprow [mos_tile $sub XMPD -gates down]
    lappend pnrow [mos_tile $sub XMPC -gates down]
    foreach k [lreverse $right] { lappend pprow [{*}$mk $sub XMPP$k]; lappend pnrow [{*}$mk $sub XMPN$k] }
    # PMOS switches: one finger = -psw_finger times the reference switch XSPD's W
    set wu [expr {[dict get $o -psw_finger] * [dict get [device $sub XSPD] w]}]
    set nsw [dict create]
    foreach k $ks {
        foreach s [list XSPP$k XSPN$k] {
            set n [expr {[dict get [device $sub $s] w] / $wu}]
            if {abs($n - round($n)) > 1e-6} { error "$cell: $s W=[dict get [device $sub $s] w] is no whole number of [format %g $wu] um switch fingers (-psw_finger)" }
            dict set nsw $s [expr {int(round($n))}]
        }
    }
    # one tile per side: neighbouring fingers share a contact (VDD for A and C, the output
    # for B), so a switch of an odd number of fingers has to sit at one end of the tile
    # (at most two of them)
    foreach pre {XSPP XSPN} {
        set odd {}; set even {}
        foreach k $ks {
            set n [dict get $nsw $pre$k]
            if {$n % 2} { lappend odd $pre$k } else { lappend even $pre$k }
        }
        if {[llength $odd] > 2} { error "$cell: $odd: more than two ${pre}* switches of an odd finger count (-psw_finger)" }
        set fingers {}
        foreach s [concat [lrange $odd 0 0] $even [lrange $odd 1 1]] { lappend fingers {*}[lrepeat [dict get $nsw $s] $s] }
        if {$pre eq "XSPP"} { set swp $fingers } else { set swn2 $fingers }
    }
    set mid [concat [list [mos_tile $sub $swp -gates down] [mos_tile $sub {XSPD XSPC} -gates down]] \
                 [dict get $o -pmid] [list [mos_tile $sub $swn2 -gates down]]]
    set prows [list $pprow $mid $pnrow]
    foreach row $prows {
        if {[row_width $row] > $awidth} { error "$cell: a PMOS row is [format %.1f [row_width $row]] um, the array [format %.1f $awidth]" }
    }
    set pn [outer_nets $sub [tiles_devices $prows]]
    set pblk [region ${cell}__pmos $prows $pn [{*}$side $pn $pn] {*}$rt -min_width [expr {$awidth - 1.0}] -ring 0]
    # ---- caps over the PMOS region
    set capn [dict get $o -caps]
    if {$capn eq ""} { set capn [lsort [dict get $roles caps]] }
    set caps [lmap c $capn { cap_tile $sub $c -overlay 1 }]
    set pcap [lindex [dict get $pblk tile bbox] 3]
    set cw -2.0
    foreach c $caps {
        lassign [dict get $c bbox] cx1 cy1 cx2 cy2
        if {$cy2 - $cy1 > $pcap} { error "$cell: a MiM cap ([format %.1f [expr {$cy2 - $cy1}]] um) hangs below the PMOS region ([format %.1f $pcap] um)" }
        set cw [expr {$cw + $cx2 - $cx1 + 2.0}]
    }
    if {$cw > [lindex [dict get $pblk tile bbox] 2]} { error "$cell: the MiM caps ([format %.1f $cw] um) are wider than the PMOS region" }
    # ---- bridge
    set brows [concat $low [list [list [dict get $bias tile] [dict get $swr tile]] [list [dict get $pblk tile]] $caps]]
    set bnames [concat $lownames [tiles_devices $birows] [tiles_devices $swrows] [tiles_devices $prows] $capn]
    set bports [outer_nets $sub $bnames]
    set bpins {}
    foreach n $bports { lappend bpins $n right }
    set bridge [region ${cell}__bridge $brows $bports $bpins -align center {*}$rt]
    # ---- top: the bridge; its right-edge pins are the cell's
    getcell ${cell}__bridge child 0 0 parent 0 0
    identify bridge
    select clear
    lassign [dict get $bridge tile bbox] - - bw ytop
    set pins {}
    foreach p [dict get $bridge built pins] {
        lassign $p net side x y
        if {$net ni [dict get $sub ports]} { error "${cell}__bridge pin $net is no port of $cell" }
        pin $net m2 [expr {$bw - 1.0}] [expr {$y - 0.13}] $bw [expr {$y + 0.13}] inout [pin_use $net VSS]
        lappend pins [list $net right $bw $y]
    }
    foreach c [list guard_${cell}__bridge guard_${cell}__bias] { writeall force $c }
    set tiles {}
    foreach row [concat $low $swrows $birows $prows] { lappend tiles {*}$row }
    lappend tiles {*}$caps
    return [dict create pins $pins bbox [list 0 0 $bw $ytop] tiles $tiles]
}

# A and C: the shared floorplan with its default tiles.  An error anywhere is printed with
# its trace and Magic exits 1 (the Makefile names the cell).
proc layout::bridge_cell {cell} {
    if {[catch {
        layout::begin $cell
        foreach f [glob -nocomplain guard_${cell}__*.mag] { file delete $f }
        set sub [layout::subckt $cell]
        layout::bridge_finish $sub [layout::bridge_layout $cell $sub]
    } err]} {
        puts stderr "ERROR: $cell: $::errorInfo"
        exit 1
    }
}
