# adimpa_b: rival B (cascoded switched mirrors and bridge), laid out from
# netlist/schematic/adimpa_b.spice.  Run: magic -dnull -noconsole -rcfile <kit rc> this.tcl
# Needs build/layout/adimpa_logic.* and bias_vin.* (their own scripts) as subcells.
#
# The rivals' shared floorplan (layout/lib/bridge.tcl, layout::bridge_layout: stacked
# source array, bias region beside the switch region, PMOS region, MiM caps over it),
# with B's own devices passed in: the NMOS cascodes, the cascode-gate switches and the
# charge-balance MOS caps in the switch region, the cascode-bias diodes and their feeds in
# the bias region, the PMOS cascodes in the PMOS region's middle row.
source [file join [file dirname [file normalize [info script]]] .. lib all.tcl]

if {[catch {
    layout::begin adimpa_b
    foreach f [glob -nocomplain guard_adimpa_b__*.mag] { file delete $f }
    set sub [layout::subckt adimpa_b]
    set ks {}
    foreach d [dict get $sub devices] {
        if {[regexp {^XMNN(\d+)A$} [dict get $d name] -> k]} { lappend ks $k }
    }
    set nf {apply {{sub n} {expr {int(round([dict get [layout::device $sub $n] nf]))}}}}
    # switch region: the NMOS cascodes (one tile per output, shared OUTN / OUTP), then per
    # weight its gate switches and charge-balance caps together (its enables stay within a
    # row or two): the short pull-downs g -XTD- VSS -XTD- g', the long PMOS switches
    # g -XTP- VCN -XTP- g', the MOS caps XDMNNk, XDMNPk
    set cnn {}; set cnp {}; set tg {}
    foreach k $ks {
        lappend cnn {*}[lrepeat [{*}$nf $sub XCNN$k] XCNN$k]
        lappend cnp {*}[lrepeat [{*}$nf $sub XCNP$k] XCNP$k]
        lappend tg [layout::mos_tile $sub [list XTDNN$k XTDNP$k]] [layout::mos_tile $sub [list XTPNN$k XTPNP$k]] \
            [layout::mos_tile $sub [list XDMNN$k]] [layout::mos_tile $sub [list XDMNP$k]]
    }
    set swtiles [concat [list [layout::mos_tile $sub $cnn] [layout::mos_tile $sub $cnp]] $tg \
                     [list [layout::mos_tile $sub {XKP XKN}]]]
    # bias region: the cascode-bias diodes and their feeds, VCN's buffer (XMF1, XMF2, the sink
    # XMIB beside the diode XMCN it copies)
    # (XMPV: W = b_wpd*b_vcn_frac, if off the 5 nm grid, is drawn at the nearest grid W)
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
    set bitiles [list [layout::mos_tile $sub {XMCN XMIB}] [layout::mos_tile $sub {XMNV2}] \
                     [layout::mos_tile $sub {XMNV}] [layout::mos_tile $sub2 {XMPV}] \
                     [layout::mos_tile $sub {XSPV}] [layout::mos_tile $sub {XMCP}] \
                     [layout::mos_tile $sub {XMF1}] [layout::mos_tile $sub {XMF2}]]
    # PMOS region, middle row: the cascodes, one tile per weight and output (each has its
    # own nets on both sides: its source device's drain and its output switch's source).
    # Twelve tiles and their rings take more width than the two shared tiles they replace,
    # so the output switches are drawn in fingers of twice the reference switch's W
    # (-psw_finger 2): the row keeps the array's width and the region its height.
    set pmid {}
    foreach k $ks { lappend pmid [layout::mos_tile $sub [lrepeat [{*}$nf $sub XCPP$k] XCPP$k] -gates down] }
    foreach k $ks { lappend pmid [layout::mos_tile $sub [lrepeat [{*}$nf $sub XCPN$k] XCPN$k] -gates down] }
    set r [layout::bridge_layout adimpa_b $sub -nswitch {} -swtiles $swtiles -biastiles $bitiles \
               -pmid $pmid -psw_finger 2]
    layout::bridge_finish $sub $r
} err]} {
    puts stderr "ERROR: $::errorInfo"
    exit 1
}
quit -noprompt
