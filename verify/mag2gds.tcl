# verify/mag2gds.tcl -- write the GDS of a .mag cell (used for planted-fault copies).
#   CELL=x LAYDIR=dir [LAYPATH=dirs] magic -dnull -noconsole -rcfile <kit rc> verify/mag2gds.tcl
# Writes LAYDIR/CELL.gds.
if {[catch {
    cd $env(LAYDIR)
    if {[info exists env(LAYPATH)]} { foreach d [split $env(LAYPATH) :] { addpath $d } }
    load $env(CELL)
    gds write $env(CELL).gds
} err]} {
    puts stderr "MAG2GDS ERROR: $::errorInfo"
    exit 1
}
quit -noprompt
