# verify/lvs_ref.tcl -- write the schematic side of LVS for one cell.
#
#   tclsh verify/lvs_ref.tcl CELL OUT.spice
# OUT = .include of netlist/schematic/params.spice (netgen evaluates the
# .param expressions) + the cell's subckt from netlist/schematic/CELL.spice, and,
# if that file includes other files, those includes (absolute paths).
#
# One rewrite, printed when it happens: a line of the generic
#   sky130_fd_pr__res_xhigh_po W=<w> L=<l>
# whose W (evaluated) is one of the kit's drawn widths 0.35 0.69 1.41 2.85 5.73 becomes
#   sky130_fd_pr__res_xhigh_po_<w> L=<l>
# The kit defines sky130_fd_pr__res_xhigh_po_1p41 as exactly the generic model with
# w=1.41 (combined/rescap/sky130_fd_pr__model__res.model.spice), and Magic extracts
# every drawn xhigh_po strip under the fixed-width name, so the two names are the
# same device; any other W is left alone and fails LVS (it cannot be drawn).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib common.tcl]
lassign $argv cell out
if {$out eq ""} { puts stderr "usage: tclsh verify/lvs_ref.tcl CELL OUT.spice"; exit 2 }
set file [file join $root netlist schematic $cell.spice]
set sub [layout::subckt $cell $file]
set fixed {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
set body {}
set inside 0
set mapped 0
set includes {}
foreach line [layout::spice_lines $file] {
    set toks [layout::spice_tokens $line]
    set key [string tolower [lindex $toks 0]]
    if {$key eq ".include" || $key eq ".inc"} {
        set inc [string trim [lindex $toks 1] {"'}]
        if {[file tail $inc] ne "params.spice"} {
            lappend includes [file normalize [file join [file dirname $file] $inc]]
        }
        continue
    }
    if {$key eq ".subckt" && [string equal -nocase [lindex $toks 1] $cell]} { set inside 1 }
    if {!$inside} continue
    if {$key eq ".ends"} { lappend body $line; break }
    if {[string match -nocase x* $key] && [string first = $line] > 0} {
        set d [layout::device $sub [lindex $toks 0]]
        if {[string equal -nocase [dict get $d model] sky130_fd_pr__res_xhigh_po]} {
            foreach {fw tag} $fixed {
                if {abs([dict get $d w] - $fw) < 1e-6} {
                    set new {}
                    foreach t $toks {
                        if {[string equal -nocase $t sky130_fd_pr__res_xhigh_po]} {
                            lappend new sky130_fd_pr__res_xhigh_po_$tag
                        } elseif {![string match -nocase w=* $t]} {
                            lappend new $t
                        }
                    }
                    set line [join $new " "]
                    incr mapped
                }
            }
        }
    }
    lappend body $line
}
set f [open $out w]
puts $f "* LVS reference for $cell, written by verify/lvs_ref.tcl from $file"
puts $f ".include [file join $root netlist schematic params.spice]"
foreach inc $includes { puts $f ".include $inc" }
puts $f [join $body \n]
close $f
if {$mapped} { puts "lvs_ref: $cell: $mapped res_xhigh_po line(s) written with the kit's fixed-width name" }
