# verify/pex.tcl -- parasitic extraction of one laid-out cell, for simulation.
#
#   CELL=adimpa_b magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       verify/pex.tcl </dev/null
# Env: CELL (required), LAYDIR (default build/layout), OUTDIR (default build/pex),
#      PEX_RC (default 1: also the R+C netlist; 0: C only).
# Writes
#   OUTDIR/CELL.spice     parasitic C (ext2spice cthresh 0 rthresh 0, not lvs mode) of a
#                         flattened copy CELL_flat (not written to disk)
#   OUTDIR/CELL.rc.spice  R+C: the same flat copy, extract with resistance,
#                         extresist all, ext2spice extresist on (the bridge/output nets
#                         and every other net get their wire R)
# Every res_xhigh_po length is written l={<drawn>*rtc}: the body tempco as in the schematic.
# Both files end with a wrapper `.subckt CELL <ports in the schematic's order>` round the
# extracted subckt (renamed CELL__pex / CELL__pexrc), so a bench can use the extracted
# netlist in place of netlist/schematic/CELL.spice.  Sizes are in microns like the kit's
# models: include after the kit's .lib line.  Prints
#   PEX <cell> c <file> rc <file> devices <n> caps <n> res <n> time <s>
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib common.tcl]
set t0 [::tcl::clock::milliseconds]

# the flat copy's subckt is named after it: give it the cell's name
proc pex_rename {file flat cell} {
    set f [open $file r]; set t [read $f]; close $f
    regsub -all -line "^(\\.subckt|\\.ends)\\s+$flat\\M" $t "\\1 $cell" t
    set f [open $file w]; puts -nonewline $f $t; close $f
}

# rename the extracted top subckt and append a wrapper with the schematic's port order
proc pex_wrap {file cell newname} {
    set f [open $file r]; set text [read $f]; close $f
    set lines [split $text \n]
    set out {}; set ports {}; set inside 0
    foreach l $lines {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $l -> rest]} {
            set inside 1
            set ports [regexp -all -inline {\S+} $rest]
            lappend out ".subckt $newname $rest"
            continue
        }
        if {$inside && [string match +* $l]} {
            lappend ports {*}[regexp -all -inline {\S+} [string range $l 1 end]]
        } elseif {$inside} { set inside 0 }
        if {[regexp -nocase "^\\.ends\\s+$cell\\s*$" $l]} { set l ".ends $newname" }
        # the body tempco of xhigh_po, which ngspice drops, rides on the drawn length as in
        # the schematic (L={..*rtc}; benches set rtc per temperature, params.spice has 1)
        if {[regexp -nocase {^(X\S+ .* sky130_fd_pr__res_xhigh_po\S*) l=(\S+)(.*)$} $l -> head len tail]} {
            set l "$head l=\{$len*rtc\}$tail"
        }
        lappend out $l
    }
    if {![llength $ports]} { error "$file: no .subckt $cell" }
    set sch [dict get [layout::subckt $cell] ports]
    foreach p $sch { if {$p ni $ports} { error "$file: port $p of the schematic is not extracted" } }
    set extra [lmap p $ports { if {$p in $sch} continue; set p }]
    if {[llength $extra]} { error "$file: extracted ports not in the schematic: $extra" }
    lappend out "* wrapper: the schematic's port order" ".subckt $cell [join $sch]" \
        "X1 [join $ports] $newname" ".ends $cell"
    set f [open $file w]; puts $f [join $out \n]; close $f
    set n [regexp -all -line {^[XM]} $text]
    set c [regexp -all -line {^C} $text]
    set r [regexp -all -line {^R} $text]
    return [list $n $c $r]
}

if {[catch {
    set cell $env(CELL)
    set laydir [expr {[info exists env(LAYDIR)] ? $env(LAYDIR) : [file join $root build layout]}]
    set outdir [expr {[info exists env(OUTDIR)] ? $env(OUTDIR) : [file join $root build pex]}]
    set dorc [expr {[info exists env(PEX_RC)] ? $env(PEX_RC) : 1}]
    set laydir [file normalize $laydir]; set outdir [file normalize $outdir]
    set extdir [file join $outdir $cell.ext.d]
    file delete -force $extdir
    file mkdir $extdir
    if {![file exists [file join $laydir $cell.mag]]} { error "no layout $laydir/$cell.mag" }
    cd $laydir
    load $cell
    select top cell
    expand
    # Both variants from a flattened copy: a hierarchical non-LVS netlist names some
    # subcell ports after wires and leaves their supply labels local (it does not
    # simulate); the flat one does.
    set flat ${cell}_flat
    flatten $flat
    load $flat
    cellname writeable $flat false
    select top cell
    extract path $extdir
    # ---- C: every coupling and ground cap kept
    extract all
    ext2spice format ngspice
    ext2spice cthresh 0.05
    ext2spice rthresh 0
    ext2spice subcircuit top on
    ext2spice extresist off
    # parallel fingers (same nets) become one device with m=: the netlist simulates ~4x faster
    ext2spice merge aggressive
    set cfile [file join $outdir $cell.spice]
    ext2spice -p $extdir -o $cfile
    pex_rename $cfile $flat $cell
    lassign [pex_wrap $cfile $cell ${cell}__pex] n c r
    set msg "c $cfile devices $n caps $c"
    # ---- R+C: resistance extraction on the same flat copy
    if {$dorc} {
        extract do resistance
        extract all
        extresist tolerance 10
        extresist all
        ext2spice extresist on
        set rcfile [file join $outdir $cell.rc.spice]
        ext2spice -p $extdir -o $rcfile
        pex_rename $rcfile $flat $cell
        lassign [pex_wrap $rcfile $cell ${cell}__pexrc] n2 c2 r2
        append msg " rc $rcfile devices $n2 caps $c2 res $r2"
    }
    puts [format "PEX %s %s time %.1f s" $cell $msg [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]
} err]} {
    puts stderr "PEX ERROR: $::errorInfo"
    exit 1
}
quit -noprompt
