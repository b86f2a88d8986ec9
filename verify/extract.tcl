# verify/extract.tcl -- extract one laid-out cell for LVS.
#
#   CELL=bias_vi magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       verify/extract.tcl </dev/null
# Env: CELL (required), LAYPATH (extra subcell folders, ':'-separated), LAYDIR (default build/layout), OUTDIR (default build/lvs).
# Writes the .ext files to OUTDIR/CELL.ext.d/ and the LVS netlist OUTDIR/CELL.spice
# (ext2spice lvs: no parasitics, hierarchy kept).  Prints
#   EXTRACT <cell> devices <n> time <s>
set root [file dirname [file dirname [file normalize [info script]]]]
set t0 [::tcl::clock::milliseconds]
if {[catch {
    set cell $env(CELL)
    set laydir [expr {[info exists env(LAYDIR)] ? $env(LAYDIR) : [file join $root build layout]}]
    set outdir [expr {[info exists env(OUTDIR)] ? $env(OUTDIR) : [file join $root build lvs]}]
    set laydir [file normalize $laydir]; set outdir [file normalize $outdir]
    set extdir [file join $outdir $cell.ext.d]
    file delete -force $extdir
    file mkdir $extdir
    if {![file exists [file join $laydir $cell.mag]]} { error "no layout $laydir/$cell.mag" }
    cd $laydir
    # LAYPATH: more folders with subcells (a planted-fault copy uses build/layout's)
    if {[info exists env(LAYPATH)]} { foreach d [split $env(LAYPATH) :] { addpath $d } }
    load $cell
    select top cell
    expand
    extract path $extdir
    extract all
    ext2spice lvs
    ext2spice -p $extdir -o [file join $outdir $cell.spice]
    set f [open [file join $outdir $cell.spice] r]
    set n [regexp -all -line {^[XMRCD]} [read $f]]
    close $f
    puts [format "EXTRACT %s devices %d time %.1f s (netlist %s)" $cell $n \
              [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}] [file join $outdir $cell.spice]]
} err]} {
    puts stderr "EXTRACT ERROR: $::errorInfo"
    exit 1
}
quit -noprompt
