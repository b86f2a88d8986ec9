# bias_beta: beta-multiplier (constant-gm) bias with start-up (rival bias 3), laid
# out from netlist/schematic/bias_beta.spice.
# Run: magic -dnull -noconsole -rcfile <kit rc> layout/cells/bias_beta.tcl
# Floorplan, bottom to top: degeneration resistor (2 strips in series) beside the
# NMOS: the N1/NO mirror pair sharing VSS (XN1 XNO), the K-times device XN2 (its
# nf fingers), the start-up NMOS; above them the PMOS: the P1/P2 mirror
# common-centroid (A B B A: XP1 XP2 XP2 XP1, shared VDD) and the weak start-up
# PMOS.  VREF is a port the circuit does not use: it
# gets a pin and no wire.
# Ring: guard_bias_beta (VSS).
source [file join [file dirname [file normalize [info script]]] .. lib all.tcl]
if {[catch {
    layout::begin bias_beta
    set sub [layout::subckt bias_beta]
    set xn2 [dict get [layout::device $sub XN2] nf]
    set res  [layout::res_tile $sub {XR1 XR2} -ends top]
    set nmir [layout::mos_tile $sub {XN1 XNO}]
    set nk   [layout::mos_tile $sub [lrepeat [expr {int($xn2)}] XN2]]
    set s2   [layout::mos_tile $sub {XS2}]
    set s3   [layout::mos_tile $sub {XS3}]
    set pmir [layout::mos_tile $sub {XP1 XP2 XP2 XP1}]
    set s1   [layout::mos_tile $sub {XS1}]
    set r [layout::rows_build [list [list $res $nmir $nk $s2 $s3] [list $pmir $s1]] \
               -ports [dict get $sub ports]]
    layout::finish $sub $r
} err]} {
    puts stderr "ERROR: $::errorInfo"
    exit 1
}
quit -noprompt
