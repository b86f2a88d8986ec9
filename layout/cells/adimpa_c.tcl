# adimpa_c: rival C (always-on sources steered by switch pairs into the bridge or a dump), laid out
# from netlist/schematic/adimpa_c.spice with the shared bridge floorplan of
# layout/lib/bridge.tcl (common-centroid NMOS source arrays about the reference pair,
# dummies at the row ends, PMOS sources and switches, bias_vin and adimpa_logic as
# subcells: build those two first).
# Run: magic -dnull -noconsole -rcfile <kit rc> layout/cells/adimpa_c.tcl
source [file join [file dirname [file normalize [info script]]] .. lib all.tcl]
layout::bridge_cell adimpa_c
quit -noprompt
