# Area bench: the bounding box of each rival's layout, read from the .info file
# that its layout script writes (build/layout/<cell>.info, 'make layout').
# Row: area (mm2). A cell not laid out gives NaN, which the checker fails.
#   tclsh bench/area.tcl ?-cells ..?
source [file join [file dirname [info script]] lib.tcl]
namespace eval area {}

proc area::of {o cell} {
    set f [file join [dict get $o -out] layout $cell.info]
    if {![file exists $f]} {
        puts "  area $cell: no layout ($f): run 'make layout' first"
        return nan
    }
    set fh [open $f]; set text [read $fh]; close $fh
    if {![regexp -line {^area\s+(\S+)} $text -> um2]} { error "$f has no 'area' line (rebuild the layout)" }
    expr {$um2 * 1e-6}
}

proc area::main {argv} {
    set o [bench::options $argv]
    foreach cell [dict get $o -cells] {
        set rows [list [list area layout [bench::num [area::of $o $cell]] mm2]]
        bench::write_results $o $cell area $rows
        bench::summary "area $cell" $rows
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {area::main $argv} msg]} { puts stderr "bench/area.tcl: $msg"; exit 1 }
}
