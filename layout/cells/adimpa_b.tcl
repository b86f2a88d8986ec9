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

# the switch region's packing width: the array's width less the bias region's and this (um)
set SW_SLACK 8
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
    set swtiles [concat [list [layout::mos_tile $sub $cnn] [layout::mos_tile $sub $cnp]] $tg]
    # bias region: the cascode-bias diodes and their feeds
    # (XMPV: W = b_wpd*b_cfrac is not on the 5 nm grid: drawn at the nearest grid W)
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
    set bitiles [list [layout::mos_tile $sub {XMCN XMCN2}] [layout::mos_tile $sub {XMNV2}] \
                     [layout::mos_tile $sub {XMNV}] [layout::mos_tile $sub2 {XMPV}] \
                     [layout::mos_tile $sub {XSPV}] [layout::mos_tile $sub {XMCP}]]
    # PMOS region, middle row: the cascodes (shared OUTP / OUTN)
    set cpp {}; set cpn {}
    foreach k $ks {
        lappend cpp {*}[lrepeat [{*}$nf $sub XCPP$k] XCPP$k]
        lappend cpn {*}[lrepeat [{*}$nf $sub XCPN$k] XCPN$k]
    }
    set pmid [list [layout::mos_tile $sub $cpp -gates down] [layout::mos_tile $sub $cpn -gates down]]
    set r [layout::bridge_layout adimpa_b $sub -nswitch {} -swtiles $swtiles -biastiles $bitiles \
               -pmid $pmid -sw_slack $SW_SLACK]
    layout::bridge_finish $sub $r
} err]} {
    puts stderr "ERROR: $::errorInfo"
    exit 1
}
quit -noprompt
