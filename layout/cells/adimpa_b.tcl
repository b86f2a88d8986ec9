# adimpa_b: rival B (cascoded switched mirrors and bridge), laid out from
# netlist/schematic/adimpa_b.spice.  Run: magic -dnull -noconsole -rcfile <kit rc> this.tcl
# Needs build/layout/adimpa_logic.* and bias_vin.* (their own scripts) as subcells.
#
# Floorplan: one cell adimpa_b__bridge (ring guard_adimpa_b__bridge, VSS) built by
# layout::rows_build, bottom to top:
#   the NMOS source array: stacked units (layout/lib/stack.tcl: the lower L=b_lnl finger,
#       a tap strip, the upper L=b_lnu finger, no ring per finger), 9 x 9 common centroid
#       about the reference pair XMND2/XMND, NNk and NPk halves point-symmetric about it
#       and interleaved in runs of 4, a dummy pair (XDUMLk/XDUMUk, both at b_lnu) at each
#       row end;
#   adimpa_b__bias (own ring guard_adimpa_b__bias, VSS): bias_vin (own ring), the RC filter
#       resistors lying down, the cascode-bias diodes and their feeds;   beside it
#   adimpa_b__sw (no ring: its tiles carry theirs): the NMOS cascodes (XCNN*, XCNP*: one
#       tile per output, shared OUTN / OUTP), per weight the cascode-gate switches (XTD
#       pair, XTP pair: the PMOS long, L b_ltg) and the charge-balance MOS caps (XDMN*),
#       and adimpa_logic upside down on top (its code inputs face up, its enables down);
#   adimpa_b__pmos (no ring): PP sources round XMPD, the rail switches and cascodes, PN
#       sources round XMPC, at the array's width;
#   the MiM caps XCFN, XCFP, XCVN as overlay tiles: their pads take the top row, their
#       plates (met3/met4) lie over the PMOS region, which routes on met1/met2.
# A sub-region's pin faces the rows that use its net; the bridge's pins are on its right
# edge, and the top cell adimpa_b is the bridge with those pins labelled.
source [file join [file dirname [file normalize [info script]]] .. lib all.tcl]

# A region: rows built into their own cell NAME (ring guard_NAME unless -ring 0); a
# port's pin on the side `sides` gives (top when absent); right pins become no terminal.
proc region {name rows ports sides args} {
    set save $layout::top
    cellname create $name
    load $name
    set layout::top $name
    set pins {}
    foreach p $ports { lappend pins $p [expr {[dict exists $sides $p] ? [dict get $sides $p] : "top"}] }
    set r [layout::rows_build $rows -ports $ports -pins $pins -name $name {*}$args]
    load $save
    set layout::top $save
    set terms {}
    foreach p [dict get $r pins] {
        lassign $p net side x y
        switch -- $side {
            top    { lappend terms [list $net $x [expr {$y - 0.5}] up m2] }
            bottom { lappend terms [list $net $x [expr {$y + 0.5}] down m2] }
            default { # a right pin: the parent carries it from the edge
            }
        }
    }
    return [dict create built $r tile [dict create cell $name bbox [dict get $r bbox] \
        terms $terms extra {} devices {} kind sub]]
}

# Nets of a set of devices that are also used outside it (or are ports of the cell).
proc outer_nets {sub names} {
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

# the switch region's packing width: the array's width less the bias region's and this (um)
set SW_SLACK 8
if {[catch {
    layout::begin adimpa_b
    foreach f [glob -nocomplain guard_adimpa_b__*.mag] { file delete $f }
    set sub [layout::subckt adimpa_b]
    set roles [layout::bridge_devices $sub]
    set ks {}
    foreach d [dict get $sub devices] {
        if {[regexp {^XMNN(\d+)A$} [dict get $d name] -> k]} { lappend ks $k }
    }
    set nf {apply {{sub n} {expr {int(round([dict get [layout::device $sub $n] nf]))}}}}
    # ---------------- source array: stacked units (layout/lib/stack.tcl), 9 x 9 common
    # centroid about the reference pair XMND2/XMND, a dummy pair at each row end
    set pairs [lmap n [layout::bridge_order [dict get $roles lower]] { list $n [string range $n 0 end-1]A }]
    set dl [lsort -dictionary [dict get $roles dummies_l]]
    set du [lsort -dictionary [dict get $roles dummies_u]]
    if {[llength $dl] != [llength $du]} { error "adimpa_b: [llength $dl] XDUML but [llength $du] XDUMU (one pair per row end)" }
    set low [layout::stack_array $sub $pairs {XMND2 XMND} 9 9 [lmap a $dl b $du {list $a $b}] 4]
    # array tiles get instance names after their devices (XDUML3_XDUMU3_1, XMNN6B_XMNN6A_12):
    # verify/layout_query.tcl finds the dummies and the reference by them
    set i 0
    set low [lmap row $low { lmap t $row { dict set t inst "[join [dict get $t devices] _]_[incr i]"; set t } }]
    set awidth 0.0
    foreach row $low { set awidth [expr {max($awidth, [layout::row_width $row 2.0])}] }
    # ---------------- switch region (own ring): the logic, the NMOS cascodes (split in
    # tiles of one output each), the cascode-gate switches and the charge-balance caps
    set cnn {}; set cnp {}; set tg {}; set dmn {}
    foreach k $ks {
        lappend cnn {*}[lrepeat [{*}$nf $sub XCNN$k] XCNN$k]
        lappend cnp {*}[lrepeat [{*}$nf $sub XCNP$k] XCNP$k]
        # per weight: the short pull-downs g -XTD- VSS -XTD- g', the long PMOS switches g -XTP- VCN -XTP- g'
        # one weight's tiles together: its enables stay within a row or two
        lappend tg [layout::mos_tile $sub [list XTDNN$k XTDNP$k]] [layout::mos_tile $sub [list XTPNN$k XTPNP$k]] \
            [layout::mos_tile $sub [list XDMNN$k]] [layout::mos_tile $sub [list XDMNP$k]]
    }
    # the logic upside down on top: its code inputs face the region's top edge (pins to the
    # bridge's right edge), its enables face the switches below
    set logic [layout::orient_tile [layout::subcell_tile adimpa_logic] v]
    dict set logic devices XLOG
    set swtiles [concat [list [layout::mos_tile $sub $cnn] [layout::mos_tile $sub $cnp]] $tg $dmn]
    set swrows [concat [list $swtiles] [list [list $logic]]]   ;# packed below, once the bias region's width is known
    # ---------------- bias region (own ring): bias_vin, the RC filter resistors (lying
    # down), the cascode-bias diodes and their feeds
    set vin [layout::subcell_tile bias_vin]
    dict set vin devices XBIAS
    # the subcell's pin names -> the instance's nets (bias_vin ISNK is VBP here)
    set map [dict create]
    foreach p [dict get [layout::subckt bias_vin] ports] n [dict get [layout::device $sub XBIAS] nets] {
        dict set map $p $n
    }
    dict set vin terms [lmap t [dict get $vin terms] {lreplace $t 0 0 [dict get $map [lindex $t 0]]}]
    # XMPV: W = b_wpd*b_cfrac is not on the 5 nm grid: drawn at the nearest grid W
    set sub2 $sub
    set devs {}
    foreach d [dict get $sub devices] {
        if {[dict get $d name] eq "XMPV"} {
            set w [dict get $d w]
            dict set d w [layout::grid $w]
            puts "adimpa_b: XMPV W=$w drawn as [dict get $d w] (5 nm grid; netgen tolerance 1 %)"
        }
        lappend devs $d
    }
    dict set sub2 devices $devs
    set bitiles [list [layout::rotate_tile [layout::res_tile $sub {XRFN} -ends bottom]] \
                     [layout::rotate_tile [layout::res_tile $sub {XRFP} -ends bottom]] \
                     [layout::mos_tile $sub {XMCN XMCN2}] [layout::mos_tile $sub {XMNV2}] \
                     [layout::mos_tile $sub {XMNV}] [layout::mos_tile $sub2 {XMPV}] \
                     [layout::mos_tile $sub {XSPV}] [layout::mos_tile $sub {XMCP}]]
    set birows [concat [list [list $vin]] [layout::pack_rows $bitiles [layout::tile_width $vin]]]
    # ---------------- PMOS region (own ring): sources round their references, cascodes,
    # rail and reference switches, packed to the array's width
    set pprow {}; set pnrow {}
    set left {}; set right {}; set i 0
    foreach k [lsort -integer -decreasing $ks] { if {$i % 2 == 0} { lappend left $k } else { set right [linsert $right 0 $k] }; incr i }
    set mk {apply {{sub p g} {layout::mos_tile $sub [lrepeat [expr {int(round([dict get [layout::device $sub $p] nf]))}] $p] -gates $g}}}
    foreach k $left  { lappend pprow [{*}$mk $sub XMPP$k down]; lappend pnrow [{*}$mk $sub XMPN$k down] }
    lappend pprow [layout::mos_tile $sub XMPD -gates down]
    lappend pnrow [layout::mos_tile $sub XMPC -gates down]
    foreach k [lreverse $right] { lappend pprow [{*}$mk $sub XMPP$k down]; lappend pnrow [{*}$mk $sub XMPN$k down] }
    set cpp {}; set cpn {}; set swp {}; set swn {}
    foreach k $ks {
        lappend cpp {*}[lrepeat [{*}$nf $sub XCPP$k] XCPP$k]
        lappend cpn {*}[lrepeat [{*}$nf $sub XCPN$k] XCPN$k]
    }
    # one rail-switch finger = the reference switch XSPD's W: W(XSPPk) / W(XSPD) fingers
    set wu [dict get [layout::device $sub XSPD] w]
    foreach k $ks {
        lappend swp {*}[lrepeat [expr {int(round([dict get [layout::device $sub XSPP$k] w] / $wu))}] XSPP$k]
        lappend swn {*}[lrepeat [expr {int(round([dict get [layout::device $sub XSPN$k] w] / $wu))}] XSPN$k]
    }
    # rows: PP sources, the switches and cascodes, PN sources, all with their gates down
    # (a channel then holds one row's contacts and the next row's gates: no stub cycles);
    # the region is the array's width, so the rows' free ends carry the risers
    set mid [list [layout::mos_tile $sub $swp -gates down] [layout::mos_tile $sub $cpp -gates down] \
                 [layout::mos_tile $sub {XSPD XSPC} -gates down] \
                 [layout::mos_tile $sub $cpn -gates down] [layout::mos_tile $sub $swn -gates down]]
    set prows [list $pprow $mid $pnrow]
    foreach row $prows {
        if {[layout::row_width $row] > $awidth} { error "adimpa_b: a PMOS row is [format %.1f [layout::row_width $row]] um, the array [format %.1f $awidth]" }
    }
    # ---------------- the regions; a region's pin faces the rows that use its net
    set names {}
    foreach reg {sw bi p} rows [list $swrows $birows $prows] {
        set n {}
        foreach row $rows { foreach t $row { lappend n {*}[dict get $t devices] } }
        dict set names $reg $n
    }
    set lownames {}
    foreach row $low { foreach t $row { lappend lownames {*}[dict get $t devices] } }
    set below [outer_nets $sub $lownames]
    # (VSS: the rings join every channel's VSS tracks, so any side will do: top keeps it
    # out of the crowded channel above the array)
    set side {apply {{nets below} { set d [dict create]; foreach n $nets { dict set d $n [expr {$n in $below && $n ne "VSS" ? "bottom" : "top"}] }; set d }}}
    set bin [outer_nets $sub [dict get $names bi]]
    set bias [region adimpa_b__bias $birows $bin [{*}$side $bin $below] -pitch 0.4 -track_w 0.26 -margin 0.4]
    # the switch region takes the array's width left beside the bias region (less its
    # ring, margins and a riser allowance)
    set swrows [concat [layout::pack_rows $swtiles [expr {$awidth - [lindex [dict get $bias tile bbox] 2] - $::SW_SLACK}]] [list [list $logic]]]
    set swn [outer_nets $sub [dict get $names sw]]
    set swr [region adimpa_b__sw $swrows $swn [{*}$side $swn $below] -pitch 0.4 -track_w 0.26 -margin 0.4 -ring 0]
    set pn [outer_nets $sub [dict get $names p]]
    set pblk [region adimpa_b__pmos $prows $pn [{*}$side $pn $pn] -pitch 0.4 -track_w 0.26 -margin 0.4 -min_width [expr {$awidth - 1.0}] -ring 0]
    # ---------------- bridge region: the array, switches + bias, the PMOS region, and over
    # it the three MiM caps (overlay tiles: only their pad strip takes a row, the plates
    # lie on met3/met4 over the PMOS region, which routes on met1/met2); pins on the right
    set caps [lmap c {XCFN XCFP XCVN} { layout::cap_tile $sub $c -overlay 1 }]
    set brows [concat $low [list [list [dict get $bias tile] [dict get $swr tile]] [list [dict get $pblk tile]] $caps]]
    set bnames [concat $lownames {*}[dict values $names] XCFN XCFP XCVN]
    set bports [outer_nets $sub $bnames]
    set bpins {}
    foreach n $bports { lappend bpins $n right }
    set bridge [region adimpa_b__bridge $brows $bports $bpins -align center -pitch 0.4 -track_w 0.26 -margin 0.4]
    set pcap [lindex [dict get $pblk tile bbox] 3]
    foreach c $caps {
        lassign [dict get $c bbox] - cy1 - cy2
        if {$cy2 - $cy1 > $pcap} { error "adimpa_b: the MiM caps ([format %.1f [expr {$cy2 - $cy1}]] um) hang below the PMOS region ([format %.1f $pcap] um)" }
    }
    # ---------------- top: the bridge; its right-edge pins are the cell's
    getcell adimpa_b__bridge child 0 0 parent 0 0
    identify bridge
    select clear
    lassign [dict get $bridge tile bbox] - - bw ytop
    set pins {}
    foreach p [dict get $bridge built pins] {
        lassign $p net side x y
        if {$net ni [dict get $sub ports]} { error "adimpa_b__bridge pin $net is no port of adimpa_b" }
        layout::pin $net m2 [expr {$bw - 1.0}] [expr {$y - 0.13}] $bw [expr {$y + 0.13}] inout [layout::pin_use $net VSS]
        lappend pins [list $net right $bw $y]
    }
    set r [dict create pins $pins bbox [list 0 0 $bw $ytop]]
    foreach c {guard_adimpa_b__bridge guard_adimpa_b__bias } { writeall force $c }
    set tiles {}
    foreach row [concat $low $swrows $birows $prows] { lappend tiles {*}$row }
    lappend tiles {*}$caps
    dict set r tiles $tiles
    layout::bridge_finish $sub $r
} err]} {
    puts stderr "ERROR: $::errorInfo"
    exit 1
}
quit -noprompt
