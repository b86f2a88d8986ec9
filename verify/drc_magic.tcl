# verify/drc_magic.tcl -- full Magic DRC of one laid-out cell.
#
#   CELL=bias_vi magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       verify/drc_magic.tcl </dev/null
# Env: CELL (required), LAYPATH (extra subcell folders, ':'-separated), LAYDIR (default build/layout), OUTDIR (default build/drc).
# Reads LAYDIR/CELL.mag, runs drc(full) over the whole hierarchy, writes
# OUTDIR/CELL.magic.txt (every message with its boxes in microns) and prints
#   DRC-MAGIC <cell> PASS|FAIL errors <n> time <s>
# Exit code 0 on PASS, 1 on FAIL or error.
set root [file dirname [file dirname [file normalize [info script]]]]
set t0 [::tcl::clock::milliseconds]
if {[catch {
    set cell $env(CELL)
    set laydir [expr {[info exists env(LAYDIR)] ? $env(LAYDIR) : [file join $root build layout]}]
    set outdir [expr {[info exists env(OUTDIR)] ? $env(OUTDIR) : [file join $root build drc]}]
    set laydir [file normalize $laydir]; set outdir [file normalize $outdir]
    file mkdir $outdir
    if {![file exists [file join $laydir $cell.mag]]} { error "no layout $laydir/$cell.mag" }
    cd $laydir
    # LAYPATH: more folders with subcells (a planted-fault copy uses build/layout's)
    if {[info exists env(LAYPATH)]} { foreach d [split $env(LAYPATH) :] { addpath $d } }
    load $cell
    select top cell
    expand
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set total [drc list count total]
    if {$total eq ""} { set total 0 }
    # 'drc list count total' gives {cell count ...} pairs in some versions
    if {[llength $total] > 1} {
        set n 0
        foreach {c k} $total { incr n $k }
        set total $n
    }
    set why [drc listall why]
    set f [open [file join $outdir $cell.magic.txt] w]
    puts $f "Magic DRC drc(full) of $cell: $total errors"
    set shown 0
    foreach {msg boxes} $why {
        puts $f "[llength $boxes] x $msg"
        foreach b [lrange $boxes 0 9] {
            puts $f "    [lmap v $b {format %.3f [expr {$v * 0.005}]}]"
        }
        if {$shown < 10} { puts "  [llength $boxes] x $msg"; incr shown }
    }
    close $f
    set dt [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]
    set status [expr {$total == 0 ? "PASS" : "FAIL"}]
    puts "DRC-MAGIC $cell $status errors $total time $dt s (report $outdir/$cell.magic.txt)"
} err]} {
    puts stderr "DRC-MAGIC ERROR: $::errorInfo"
    exit 1
}
if {$status ne "PASS"} { exit 1 }
quit -noprompt
