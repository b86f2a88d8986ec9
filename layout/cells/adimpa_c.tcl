# adimpa_c: rival C (always-on sources steered by switch pairs into the bridge or a dump), laid out
# from netlist/schematic/adimpa_c.spice with the rivals' shared floorplan
# (layout/lib/bridge.tcl, layout::bridge_cell: stacked common-centroid source array about
# the reference pair, dummy pairs at the row ends, bias region (own ring) beside the switch
# region, PMOS region, MiM caps over it; bias_vin and adimpa_logic as subcells: build
# those two first).
# Run: magic -dnull -noconsole -rcfile <kit rc> layout/cells/adimpa_c.tcl
source [file join [file dirname [file normalize [info script]]] .. lib all.tcl]
layout::bridge_cell adimpa_c
quit -noprompt
