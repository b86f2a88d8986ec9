# bias_vin: op-amp V-to-I on res_xhigh_po with the linear-region series NMOS
# (rival bias 2), laid out from netlist/schematic/bias_vin.spice.
# Run: magic -dnull -noconsole -rcfile <kit rc> layout/cells/bias_vin.tcl
# Floorplan, bottom to top: resistor chain (4 strips in series, X to Y) and the
# MiM compensation cap; then the transistors: tail, input pair common-centroid
# (A B B A: XOIA XOIB XOIB XOIA, shared tail), V-to-I device, linear NMOS, PMOS
# mirror load common-centroid (A B B A).  Ring: guard_bias_vin (VSS).
source [file join [file dirname [file normalize [info script]]] .. lib all.tcl]
if {[catch {
    layout::begin bias_vin
    set sub [layout::subckt bias_vin]
    set res  [layout::rotate_tile [layout::res_tile $sub {XR1 XR2 XR3 XR4} -ends top]]
    set cap  [layout::cap_tile $sub XOCC -overlay 1]
    set tail [layout::mos_tile $sub {XOT}]
    set pair [layout::mos_tile $sub {XOIA XOIB XOIB XOIA}]
    set m1   [layout::mos_tile $sub {XM1}]
    set lin  [layout::mos_tile $sub {XMLIN}]
    set load [layout::mos_tile $sub {XOLA XOLB XOLB XOLA}]
    set r [layout::rows_build [list [list $res] [list $tail $pair $m1 $lin $load] [list $cap]] \
               -ports [dict get $sub ports]]
    layout::finish $sub $r
} err]} {
    puts stderr "ERROR: $::errorInfo"
    exit 1
}
quit -noprompt
