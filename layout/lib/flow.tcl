# layout/lib/flow.tcl -- start and finish a cell script (Magic batch).
#
#   layout::begin cell       check the grid, cd to build/layout (env LAYOUT_OUTDIR
#                            overrides), create the cell
#   layout::finish sub built check every schematic device is laid out once (built:
#                            what layout::rows_build returned), write
#                            build/layout/<cell>.mag (+ its subcells), <cell>.gds and
#                            <cell>.info (bbox, area, pins: name side x y), print
#                            "LAYOUT <cell> bbox ... area ... um^2"
namespace eval layout {
    variable top ""
    variable t0 0
}

proc layout::begin {cell} {
    variable top
    variable prefix
    variable outdir
    variable t0
    set t0 [::tcl::clock::milliseconds]
    init
    set top $cell
    set prefix $cell
    set outdir [file join [root] build layout]
    if {[info exists ::env(LAYOUT_OUTDIR)] && $::env(LAYOUT_OUTDIR) ne ""} {
        set outdir [file normalize $::env(LAYOUT_OUTDIR)]   ;# fault tests write elsewhere
    }
    file mkdir $outdir
    # stale copies on disk would be loaded instead of the cells made here
    foreach f [glob -nocomplain -directory $outdir $cell.mag guard_$cell.mag ${cell}__*.mag] {
        file delete $f
    }
    cd $outdir
    cellname create $cell
    load $cell
    select clear
}

proc layout::finish {sub built} {
    variable top
    variable outdir
    variable t0
    # every schematic device exactly once
    set done [dict create]
    foreach t [dict get $built tiles] {
        foreach d [dict get $t devices] {
            if {[dict exists $done $d]} { error "device $d laid out twice" }
            dict set done $d 1
        }
    }
    foreach d [dict get $sub devices] {
        set n [dict get $d name]
        if {![dict exists $done $n]} { error "schematic device $n is not laid out" }
        dict unset done $n
    }
    if {[dict size $done]} { error "laid out devices not in the schematic: [dict keys $done]" }
    load $top
    select top cell
    set bb [lmap v [box values] {format %.3f [u $v]}]
    lassign $bb x1 y1 x2 y2
    set area [expr {($x2 - $x1) * ($y2 - $y1)}]
    foreach c [cellname list allcells] {
        if {$c eq $top || $c eq "guard_$top" || [string match ${top}__* $c]} { writeall force $c }
    }
    gds write [file join $outdir $top.gds]
    set f [open [file join $outdir $top.info] w]
    puts $f "cell $top\nbbox {$bb}\narea [format %.1f $area]"
    foreach p [dict get $built pins] { puts $f "pin $p" }
    close $f
    puts [format "LAYOUT %s bbox %.2f x %.2f um area %.1f um^2 devices %d time %.1f s" \
              $top [expr {$x2 - $x1}] [expr {$y2 - $y1}] $area [llength [dict get $sub devices]] \
              [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]
}
