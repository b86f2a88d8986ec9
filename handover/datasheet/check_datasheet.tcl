# handover/datasheet/check_datasheet.tcl -- checks the generated datasheet and CACE export:
#  - every row of spec/spec.tcl is a row of the datasheet's table, and its schematic
#    worst holds a number or an explicit FAIL / "not run"; its extracted column too;
#  - every port of netlist/schematic/adimpa_top.spice is in the datasheet's pin table;
#  - the YAML has cace_format 5.2, every spec row as a parameter with a spec block,
#    every port as a pin with direction, type, Vmin and Vmax;
#  - every figure (image) in the datasheet is followed by the command that produced it,
#    every table row names its command, and every image file exists and is under 100 KB.
#   tclsh handover/datasheet/check_datasheet.tcl ?-md FILE? ?-yaml FILE? ?-spice FILE?
# Exit 0 and "DATASHEET-CHECK ok" when all hold; else exit 1 naming each fault.
# Ledger (verify/ledger.tcl, kind handover): one record "datasheet check <cell>", that
# verdict (an error that stops the check: fail).
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root spec spec.tcl]
source [file join $root verify ledger.tcl]

namespace eval dscheck { variable faults {} }
proc dscheck::fault {msg} { variable faults; lappend faults $msg }
proc dscheck::read {f} {
    if {![file exists $f]} { error "$f not found: run 'make datasheet'" }
    set fh [open $f]; set t [::read $fh]; close $fh; return $t
}
proc dscheck::cells {line} { lmap c [lrange [split $line |] 1 end-1] { string trim $c } }
proc dscheck::filled {v} {
    expr {[regexp {[-+]?\d+(\.\d+)?(e[-+]?\d+)?} $v] || [string match *FAIL* $v] || [string match -nocase "*not run*" $v]}
}
proc dscheck::ports {spice cell} {
    set t [dscheck::read $spice]
    regsub -all {\n\+} $t { } t
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $t -> rest]} { error "$spice: no .subckt $cell" }
    regexp -all -inline {\S+} $rest
}

proc dscheck::md {file ports} {
    set lines [split [dscheck::read $file] \n]
    # the characteristics table: header with 'schematic worst'
    set hdr [lsearch -glob $lines "| row | parameter |*"]
    if {$hdr < 0} { dscheck::fault "$file: no characteristics table (header '| row | parameter | ...')"; return }
    set cols [dscheck::cells [lindex $lines $hdr]]
    set isch [lsearch $cols "schematic worst"]; set ipex [lsearch $cols "extracted worst"]; set icmd [lsearch $cols command]
    foreach {n i} [list "schematic worst" $isch "extracted worst" $ipex command $icmd] {
        if {$i < 0} { dscheck::fault "$file: the table has no '$n' column" }
    }
    set table {}
    for {set k [expr {$hdr + 2}]} {$k < [llength $lines] && [string match |* [lindex $lines $k]]} {incr k} {
        set c [dscheck::cells [lindex $lines $k]]
        dict set table [lindex $c 0] $c
    }
    foreach id [spec::ids] {
        if {![dict exists $table $id]} { dscheck::fault "$file: spec row '$id' is missing from the table"; continue }
        set c [dict get $table $id]
        foreach {n i} [list "schematic worst" $isch "extracted worst" $ipex] {
            if {$i >= 0 && ![dscheck::filled [lindex $c $i]]} { dscheck::fault "$file: row '$id' has no number, FAIL or 'not run' in '$n' ('[lindex $c $i]')" }
        }
        if {$icmd >= 0 && ![regexp {`[^`]+`} [lindex $c $icmd]]} { dscheck::fault "$file: row '$id' names no producing command" }
    }
    # pins
    foreach p $ports {
        if {[lsearch -regexp $lines "^\\| \\d+ \\| [string map {* \\*} $p] \\|"] < 0} { dscheck::fault "$file: pin $p is missing from the pin table" }
    }
    # figures: each image followed (within 3 lines) by 'Command: `...`', the file present and small
    set nimg 0
    foreach k [lsearch -all -regexp $lines {!\[[^\]]*\]\([^)]+\)}] {
        incr nimg
        regexp {!\[[^\]]*\]\(([^)]+)\)} [lindex $lines $k] -> img
        set ok 0
        foreach l [lrange $lines [expr {$k + 1}] [expr {$k + 3}]] { if {[regexp {^Command: `[^`]+`} $l]} { set ok 1 } }
        if {!$ok} { dscheck::fault "$file: figure $img has no 'Command: `...`' line after it" }
        set f [file join [file dirname $file] $img]
        if {![file exists $f]} { dscheck::fault "$file: figure $img not found ($f)" } elseif {[file size $f] > 100000} {
            dscheck::fault "$file: figure $img is [file size $f] bytes, over 100 KB" }
    }
    if {$nimg == 0} { dscheck::fault "$file: no figure at all (run make datasheet)" }
}

# A small reader for the YAML we write: top-level sections and the keys two spaces in
proc dscheck::yaml {file ports} {
    set lines [split [dscheck::read $file] \n]
    if {[lsearch -regexp $lines {^cace_format:\s*5\.2\s*$}] < 0} { dscheck::fault "$file: no 'cace_format: 5.2'" }
    foreach k {name description PDK authorship paths pins default_conditions parameters} {
        if {[lsearch -regexp $lines "^${k}:"] < 0} { dscheck::fault "$file: no top-level '$k'" }
    }
    set sec ""; set key ""
    set pins [dict create]; set pars [dict create]
    foreach l $lines {
        if {[regexp {^(\w+):} $l -> s]} { set sec $s; set key ""; continue }
        if {[regexp {^  ([^\s:]+):\s*$} $l -> k]} { set key $k; if {$sec eq "pins"} { dict set pins $k {} } elseif {$sec eq "parameters"} { dict set pars $k {} }; continue }
        if {$key ne "" && [regexp {^    (\w+):} $l -> f]} {
            if {$sec eq "pins"} { dict lappend pins $key $f } elseif {$sec eq "parameters"} { dict lappend pars $key $f }
        }
        if {$key ne "" && $sec eq "parameters" && [regexp {^        (minimum|typical|maximum):} $l -> f]} { dict lappend pars $key $f }
    }
    foreach p $ports {
        if {![dict exists $pins $p]} { dscheck::fault "$file: pin $p is missing"; continue }
        foreach f {direction type Vmin Vmax} { if {$f ni [dict get $pins $p]} { dscheck::fault "$file: pin $p has no $f" } }
    }
    foreach id [spec::ids] {
        if {![dict exists $pars $id]} { dscheck::fault "$file: spec row '$id' is not a parameter"; continue }
        foreach f {spec minimum typical maximum results} { if {$f ni [dict get $pars $id]} { dscheck::fault "$file: parameter '$id' has no $f" } }
    }
}

proc dscheck::main {argv} {
    global root
    set o [dict create -md [file join $root docs datasheet.md] -yaml [file join $root docs adimpa_top.yaml] \
               -spice [file join $root netlist schematic adimpa_top.spice] -cell adimpa_top]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (known: [dict keys $o])" }
        dict set o $k $v
    }
    set ports [dscheck::ports [dict get $o -spice] [dict get $o -cell]]
    dscheck::md [dict get $o -md] $ports
    dscheck::yaml [dict get $o -yaml] $ports
    variable faults
    if {[llength $faults]} {
        foreach f $faults { puts "DATASHEET-CHECK FAIL $f" }
        ledger::record handover "datasheet check [dict get $o -cell]" fail "[llength $faults] faults, first: [lindex $faults 0]"
        return 1
    }
    puts "DATASHEET-CHECK ok: [llength [spec::ids]] spec rows and [llength $ports] pins in [file tail [dict get $o -md]] and [file tail [dict get $o -yaml]], every figure with its command"
    ledger::record handover "datasheet check [dict get $o -cell]" pass \
        "[llength [spec::ids]] spec rows and [llength $ports] pins in [dict get $o -md] and [dict get $o -yaml], every figure with its command"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dscheck::main $argv} rc]} {
        puts stderr "handover/datasheet/check_datasheet.tcl: $rc"
        set c adimpa_top; set i [lsearch -exact $argv -cell]; if {$i >= 0} { set c [lindex $argv $i+1] }
        ledger::record handover "datasheet check $c" fail "the check stopped: [lindex [split $rc \n] 0]"
        exit 2
    }
    exit $rc
}
