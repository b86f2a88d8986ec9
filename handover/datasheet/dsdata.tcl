# handover/datasheet/dsdata.tcl -- the data the datasheet, the CACE export, the plots
# and the comparison report share: results reduced the checker's way (verify/check.tcl
# is sourced, not copied), min/typ/max over the conditions run, the extracted-layout
# results if any, the pin table, and the command that produced each bench's figures.
# Nothing here types a limit or a measured number.
set ds_here [file dirname [file normalize [info script]]]
set root [file normalize [file join $ds_here .. ..]]
# check.tcl sources spec/spec.tcl and handover/chosen.tcl; bench/lib.tcl gives the
# ports, the weights, VREF and the statement's load (the one place each is written)
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root verify check.tcl]
source [file join $root bench lib.tcl]
source [file join $ds_here pins.tcl]

namespace eval ds {
    variable root $::root
    variable top adimpa_top
    # where the benches on the extracted netlist may have written (first found wins):
    # make pex-sim (verify/pex.mk) writes them here
    variable pex_candidates {build/pex/run/results}
}

# The nominal condition's name, as the benches write it (tt/3.3V/27C)
proc ds::nominal {} {
    set n $spec::nominal
    return "[dict get $n corner]/[dict get $n vdd]V/[dict get $n temp]C"
}

# Header of a results file: dict bench cell mode date (from its first '#' line)
proc ds::tsv_header {file} {
    set h [dict create mode ? date ?]
    if {![file exists $file]} { return $h }
    set fh [open $file]; gets $fh line; close $fh
    if {[regexp {^#\s*(\S+) bench on (\S+), (.*) UTC, mode (\S+)} $line -> b c d m]} {
        dict set h mode $m; dict set h date "$d UTC"
    }
    return $h
}

# Statistics of one row for one cell, from the checker's reduction plus min/typ/max
# over the plain (non Monte Carlo) conditions. Returns a dict:
#   n verdict why worst worst_cond min max typ typ_cond [mc {n mean sigma worst held}]
proc ds::stats {data id} {
    set vals [expr {[dict exists $data $id] ? [dict get $data $id] : {}}]
    set s [check::summarise $id $vals]
    lassign [check::verdict $id $s] v why
    dict set s verdict $v
    dict set s why $why
    set plain {}
    foreach cv $vals {
        lassign $cv cond x
        if {[string match mc:* $cond] || ![check::isnum $x]} continue
        lappend plain [list $cond $x]
    }
    if {[llength $plain]} {
        set sorted [lsort -real -index 1 $plain]
        dict set s min [lindex $sorted 0 1]
        dict set s max [lindex $sorted end 1]
        # typical: the nominal condition if it ran, else the only/first condition
        set nom [lsearch -inline -index 0 $plain [ds::nominal]*]
        if {$nom eq ""} { set nom [lsearch -inline -index 0 $plain tt/*] }
        if {$nom eq ""} { set nom [lindex $plain 0] }
        dict set s typ [lindex $nom 1]
        dict set s typ_cond [lindex $nom 0]
    }
    return $s
}

# Results of a cell in a results folder (dict row -> {cond value bench} ...)
proc ds::load {dir cell} {
    if {![file isdirectory [file join $dir $cell]]} { return [dict create] }
    check::load $dir $cell
}

# Folder of the extracted-layout results of cell, or "" if none ran
proc ds::pexdir {cell {given ""}} {
    variable pex_candidates; variable root
    set cands [expr {$given ne "" ? [list $given] : [lmap c $pex_candidates { file join $root $c }]}]
    foreach d $cands {
        if {[llength [glob -nocomplain -directory [file join $d $cell] *.tsv]]} { return $d }
    }
    return ""
}

# The command that produced a bench's results file (mode read from the file itself)
proc ds::bench_cmd {resdir cell bench {netlists ""}} {
    set f [file join $resdir $cell $bench.tsv]
    set mode [dict get [ds::tsv_header $f] mode]
    set extra ""
    if {$netlists ne ""} { set extra " -netlists $netlists -out [ds::rel [file dirname $resdir]]" }
    switch $bench {
        area { return "tclsh bench/area.tcl -cells $cell (make area)" }
        mc   {
            # the number of runs, counted in the results file itself
            set n 0
            if {[file exists $f]} { set fh [open $f]; set n [llength [regexp -all -line -inline {^amp_err\t} [read $fh]]]; close $fh }
            return "tclsh bench/mc.tcl -cells $cell -runs $n$extra"
        }
        default { return "tclsh bench/$bench.tcl -cells $cell -mode $mode$extra" }
    }
}

# Ports of a subckt, in order, read from its netlist
proc ds::ports {spice cell} {
    if {![file exists $spice]} { error "$spice: not found (the handed-over cell $cell lives there)" }
    set fh [open $spice]; set text [read $fh]; close $fh
    # join continuation lines
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> rest]} {
        error "$spice: no '.subckt $cell' line"
    }
    return [regexp -all -inline {\S+} $rest]
}

# The statement's load, read from the bench's load netlist text: pads and load resistor (Ohm)
proc ds::load_ohms {} {
    set t [bench::load]
    regexp -line {^RP1 \S+ \S+ (\S+)} $t -> rp
    regexp -line {^RL \S+ \S+ (\S+)} $t -> rl
    list $rl $rp
}

# A path relative to the repository, for printing
proc ds::rel {p} { bench::rel $p }

# Per-code values printed by a bench's ngspice run (RESULT lines of its log), or {} if absent
proc ds::log_results {bench cell cond} {
    variable root
    set f [file join $root build bench $bench $cell [string map {/ _} $cond].log]
    if {![file exists $f]} { return {} }
    set fh [open $f]; set t [read $fh]; close $fh
    ngspice::results $t
}

# Number formatting for tables: 4 significant digits, text kept
proc ds::fmt {v} {
    if {$v eq ""} { return "" }
    if {[check::isnum $v]} { return [format %.4g $v] }
    return $v
}

# Model-versus-layout comparison written by the model part (handover/model/compare.tcl),
# if it ran: {notes header rows} of build/handover/model/compare.tsv ('#' lines are notes),
# or {} when it was not run
proc ds::model_compare {} {
    variable root
    set f [file join $root build handover model compare.tsv]
    if {![file exists $f]} { return {} }
    set fh [open $f]; set lines {}; set notes {}
    foreach l [split [read $fh] \n] {
        if {$l eq ""} continue
        if {[string index $l 0] eq "#"} { lappend notes [string trim [string range $l 1 end]]; continue }
        lappend lines [split $l \t]
    }
    close $fh
    if {![llength $lines]} { return {} }
    list $notes [lindex $lines 0] [lrange $lines 1 end]
}

# The datasheet's plots: name, file under docs/, caption, and the bench whose data it shows
# (plots.tcl draws them; datasheet.tcl lists them with their commands)
set ds::figures {
    wave     ds_wave.png     "Load current of the fft bench's multilevel sum (stimulus tests/cases/sum18_30_42_100k_100u) beside the ideal stimulus, two periods" fft
    spectrum ds_spectrum.png "Spectrum of that load current (dBc) with the ideal series' lines (cos(n beta)/n sum; 3rd and 5th are ideal zeros)" fft
    rout     ds_rout.png     "Output resistance at every level, both polarities" rout
    error    ds_error.png    "Current error per level after the one-point gain calibration (row amp_err), both polarities" dc
    mc       ds_mc.png       "Monte Carlo (mismatch, tt_mm): amplitude error and asymmetry per run" mc
    startup  ds_startup.png  "Start-up from the zero state: the start-up bench's shortest supply ramp, full-scale code held" startup
    layout   ds_layout.png   "Layout of adimpa_top (KLayout view of build/layout/adimpa_top.gds)" layout
}

# The command that draws one figure
proc ds::figure_cmd {name} { return "tclsh handover/datasheet/plots.tcl -only $name" }
