# handover/lef/lef.tcl -- the LEF view of the handed-over top cell, written by Magic
# from the layout (so it can never say something the layout does not).
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc handover/lef/lef.tcl
# Reads build/layout/<cell>.mag (make build/layout/<cell>.gds), writes build/handover/<cell>.lef.
# Environment: LEF_CELL (default adimpa_top), LEF_OUT (default build/handover/<cell>.lef).
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
set cell [expr {[info exists ::env(LEF_CELL)] ? $::env(LEF_CELL) : "adimpa_top"}]
set out  [expr {[info exists ::env(LEF_OUT)] ? $::env(LEF_OUT) : [file join $root build handover $cell.lef]}]

source [file join [file dirname [file normalize [info script]]] .. lib subckt.tcl]

# LEF use and direction of a port: supplies are power/ground, the outputs drive the
# load both ways (inout), the reference and the logic inputs are inputs.
proc port_use {p} {
    switch -- $p { VDD { return power } VSS { return ground } default { return signal } }
}
proc port_class {p} {
    if {$p in {VDD VSS OUTP OUTN}} { return inout }
    return input
}

if {[catch {
    set mag [file join $root build layout $cell.mag]
    if {![file exists $mag]} { error "no $mag: run 'make build/layout/$cell.gds' first" }
    set ports [subckt_ports [file join $root netlist schematic $cell.spice] $cell]
    path search [concat [file join $root build layout] [path search]]
    load $cell
    select top cell
    # 'port' needs a box in a batch run
    box 0 0 0 0
    foreach p $ports {
        if {[catch {port $p index} idx] || $idx eq "" || $idx < 0} {
            error "$mag: subckt port $p of $cell is not a port of the layout (label it and 'port make')"
        }
        port $p use [port_use $p]
        port $p class [port_class $p]
    }
    file mkdir [file dirname $out]
    # -hide: one obstruction per layer over the whole cell except the pins; the block's
    # inside is not for the router
    lef write $out -hide
    puts "LEF $cell -> $out ([llength $ports] pins)"
} err]} {
    puts stderr "ERROR: lef $cell: $::errorInfo"
    exit 1
}
quit -noprompt
