# adimpa_a: rival A (simple switched mirrors into a single-transistor bridge), laid out
# from netlist/schematic/adimpa_a.spice with the shared bridge floorplan of
# layout/lib/bridge.tcl (common-centroid NMOS source arrays about the reference pair,
# dummies at the row ends, PMOS sources and switches, bias_vin and adimpa_logic as
# subcells: build those two first).
# Run: magic -dnull -noconsole -rcfile <kit rc> layout/cells/adimpa_a.tcl
source [file join [file dirname [file normalize [info script]]] .. lib all.tcl]
layout::bridge_cell adimpa_a
quit -noprompt
