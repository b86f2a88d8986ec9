# adimpa_a: rival A (simple switched mirrors into a single-transistor bridge), laid out
# from netlist/schematic/adimpa_a.spice with the rivals' shared floorplan
# (layout/lib/bridge.tcl, layout::bridge_cell: stacked common-centroid source array about
# the reference pair, dummy pairs at the row ends, bias region (own ring) beside the switch
# region, PMOS region, MiM caps over it; bias_vin and adimpa_logic as subcells: build
# those two first).
# Run: magic -dnull -noconsole -rcfile <kit rc> layout/cells/adimpa_a.tcl
source [file join [file dirname [file normalize [info script]]] .. lib all.tcl]
layout::bridge_cell adimpa_a
quit -noprompt
