# Tissue bench (extra, from the reference thesis): the 18(+1) 30(-1) 42(+1) sum at
# 100 kHz into 100 Ohm in parallel with 100 Ohm + 10 nF, with the two 1 Ohm pads.
# Rows (informational, no limit): info_tissue_fund (uA), info_tissue_h3 and
# info_tissue_h5 (dBc) of the current through the load.
#   tclsh bench/tissue.tcl ?-cells ..? ?-mode short|full? ?-jobs N?
source [file join [file dirname [info script]] fft.tcl]
namespace eval tissue {}

proc tissue::deck {cell c case dat} {
    set d [fftb::deck $cell $c $case $dat]
    # swap the statement's resistive load for the tissue model (the ammeter VM stays in series)
    set load "RP1 OUTP la 1\nRL1 la lb 100\nRL2 la lm 100\nCL lm lb 10n\nVX lb lc 0\nVM lc ld 0\nRP2 ld OUTN 1\n"
    return [string map [list [bench::load] $load] $d]
}

proc tissue::main {argv} {
    set o [bench::options $argv {-case sum18_30_42_100k_100u}]
    set case [dict get $o -case]
    set h [fftb::header [file join $bench::root tests cases $case.pwl.spice]]
    foreach cell [dict get $o -cells] {
        set c [bench::cond tt 3.3 27]
        set lab [bench::cname $c]
        set dat [file join [dict get $o -out] bench tissue $cell [string map {/ _} $lab].dat]
        bench::run_all [list [list $lab [bench::write_deck $o tissue $cell $lab [tissue::deck $cell $c $case $dat]]]] [dict get $o -jobs] "tissue $cell"
        lassign [fftb::analyse [fftb::samples $dat [dict get $h npoints]] [dict get $h periods]] f h3 h5
        set rows [list [list info_tissue_fund $lab [bench::num [expr {$f * 1e6}]] uA] \
                      [list info_tissue_h3 $lab [bench::num $h3] dBc] [list info_tissue_h5 $lab [bench::num $h5] dBc]]
        bench::write_results $o $cell tissue $rows
        bench::summary "tissue $cell" $rows
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tissue::main $argv} msg]} { puts stderr "bench/tissue.tcl: $msg"; exit 1 }
}
