# adimpa_logic: code gating for the four source groups, laid out from
# netlist/schematic/adimpa_logic.spice (74 HV devices).
# Run: magic -dnull -noconsole -rcfile <kit rc> layout/cells/adimpa_logic.tcl
# One column per gate, in aligned columns: the OFF inverter (XNOFF / XPOFF), then
# one column per code input X in C1..C6, C1I..C6I.  A column is an NMOS tile below
# (gates up) and a PMOS tile above (gates down), three fingers each, so both share
# the gate channel between them finger for finger:
#   NMOS  XNA XNB XNI : ENB | C | m | OFFB | VSS | ENB | EN   (NAND stack + inverter)
#   PMOS  XPA XPB XPI : VDD | C | ENB | OFFB | VDD | ENB | EN
# The columns are found from the netlist (a NAND pull-down pair XNA<k>/XNB<k> with
# its inverter XNI<k>), not typed.  Pins: inputs (OFF, C*) on the bottom edge,
# outputs (EN*, ENB*, ENI*, ENBI*) on the top edge, VDD and VSS on the right.
# Ring: guard_adimpa_logic (VSS).
source [file join [file dirname [file normalize [info script]]] .. lib all.tcl]
if {[catch {
    layout::begin adimpa_logic
    set sub [layout::subckt adimpa_logic]
    set names [lmap d [dict get $sub devices] {dict get $d name}]
    set nrow [list [layout::mos_tile $sub {XNOFF}]]
    set prow [list [layout::mos_tile $sub {XPOFF} -gates down]]
    foreach d [dict get $sub devices] {
        set n [dict get $d name]
        if {![regexp {^XNA(.+)$} $n -> k]} continue
        foreach need [list XNB$k XNI$k XPA$k XPB$k XPI$k] {
            if {$need ni $names} { error "code column $k: no $need in the netlist" }
        }
        lappend nrow [layout::mos_tile $sub [list XNA$k XNB$k XNI$k]]
        lappend prow [layout::mos_tile $sub [list XPA$k XPB$k XPI$k] -gates down]
    }
    set pins {}
    foreach p [dict get $sub ports] {
        if {$p in {VDD VSS}} { lappend pins $p right
        } elseif {[regexp {^(OFF|C\d+I?)$} $p]} { lappend pins $p bottom
        } else { lappend pins $p top }
    }
    set r [layout::rows_build [list $nrow $prow] -ports [dict get $sub ports] -pins $pins \
               -columns 1 -gap 3.0]
    layout::finish $sub $r
} err]} {
    puts stderr "ERROR: $::errorInfo"
    exit 1
}
quit -noprompt
