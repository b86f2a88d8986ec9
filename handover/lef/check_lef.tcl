#!/usr/bin/env tclsh
# handover/lef/check_lef.tcl -- structural check of a block's LEF against its layout and
# its subckt: every subckt port is a PIN whose PORT has a metal RECT on the cell boundary,
# SIZE (and ORIGIN) equal the layout's bounding box from build/layout/<cell>.info, VDD is
# USE POWER, VSS USE GROUND, every other pin USE SIGNAL, and there is an OBS section.
# Usage: tclsh check_lef.tcl -lef FILE -info FILE -spice FILE [-cell adimpa_top]
# Prints one "LEF check ... PASS|FAIL" line (plus one line per problem); exit 1 on FAIL.
# Ledger (verify/ledger.tcl, kind handover): one record "lef check <cell>", that verdict
# (an error that stops the check: fail).
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] verify ledger.tcl]

proc read_text {file} {
    if {![file exists $file]} { error "no file $file" }
    set f [open $file r]; set t [read $f]; close $f; return $t
}

source [file join [file dirname [file normalize [info script]]] .. lib subckt.tcl]

# bounding box {x1 y1 x2 y2} (um) from the layout script's .info file
proc info_bbox {file} {
    if {![regexp -line {^bbox \{([^\}]*)\}} [read_text $file] -> bb]} { error "$file: no bbox line" }
    return $bb
}

# parse the macro CELL: dict with size, origin, obs (0/1), pins -> {use dir rects}
# rects: list of {layer x1 y1 x2 y2}
proc parse_lef {file cell} {
    set text [read_text $file]
    set m [dict create size {} origin {} obs 0 pins [dict create] found 0]
    set inmacro 0; set pin ""; set layer ""; set inport 0
    foreach line [split $text \n] {
        set w [string map {; ""} [string trim $line]]
        set k [lindex $w 0]
        if {$k eq "MACRO"} { set inmacro [expr {[lindex $w 1] eq $cell}]; if {$inmacro} { dict set m found 1 }; continue }
        if {!$inmacro} continue
        if {$pin eq ""} {
            switch -- $k {
                SIZE   { dict set m size [list [lindex $w 1] [lindex $w 3]] }
                ORIGIN { dict set m origin [lrange $w 1 2] }
                OBS    { dict set m obs 1 }
                PIN    { set pin [lindex $w 1]; dict set m pins $pin [dict create use "" dir "" rects {}] }
                END    { if {[lindex $w 1] eq $cell} { set inmacro 0 } }
            }
            continue
        }
        switch -- $k {
            USE       { dict set m pins $pin use [lindex $w 1] }
            DIRECTION { dict set m pins $pin dir [lindex $w 1] }
            PORT      { set inport 1 }
            LAYER     { set layer [lindex $w 1] }
            RECT      { if {$inport} {
                            set rs [dict get $m pins $pin rects]
                            lappend rs [list $layer {*}[lrange $w 1 4]]
                            dict set m pins $pin rects $rs } }
            END       { if {[llength $w] == 1} { set inport 0 } elseif {[lindex $w 1] eq $pin} { set pin "" } }
        }
    }
    return $m
}

proc close_to {a b} { expr {abs($a - $b) < 0.0015} }

# the problems found, one string each (empty: the LEF is good)
proc lef_problems {lef info spice cell} {
    set errs {}
    set ports [subckt_ports $spice $cell]
    lassign [info_bbox $info] bx1 by1 bx2 by2
    set m [parse_lef $lef $cell]
    if {![dict get $m found]} { return [list "no MACRO $cell"] }
    set w [expr {$bx2 - $bx1}]; set h [expr {$by2 - $by1}]
    lassign [dict get $m size] sw sh
    if {$sw eq "" || ![close_to $sw $w] || ![close_to $sh $h]} {
        lappend errs "SIZE '$sw BY $sh' is not the layout bbox $w BY $h ($info)"
    }
    lassign [dict get $m origin] ox oy
    if {$ox eq "" || ![close_to $ox [expr {-$bx1}]] || ![close_to $oy [expr {-$by1}]]} {
        lappend errs "ORIGIN '$ox $oy' does not put the layout bbox corner at 0 0"
    }
    if {![dict get $m obs]} { lappend errs "no OBS (obstruction) section" }
    # in LEF coordinates the cell spans 0..w, 0..h
    foreach p $ports {
        if {![dict exists $m pins $p]} { lappend errs "subckt port $p has no PIN"; continue }
        set want [expr {$p eq "VDD" ? "POWER" : $p eq "VSS" ? "GROUND" : "SIGNAL"}]
        set use [dict get $m pins $p use]
        if {$use ne $want} { lappend errs "PIN $p: USE '$use', want $want" }
        set onedge 0
        foreach r [dict get $m pins $p rects] {
            lassign $r layer x1 y1 x2 y2
            if {![regexp {^met\d$} $layer]} continue
            if {[close_to $x1 0] || [close_to $y1 0] || [close_to $x2 $w] || [close_to $y2 $h]} { set onedge 1 }
        }
        if {!$onedge} { lappend errs "PIN $p: no metal PORT RECT on the cell boundary" }
    }
    foreach p [dict keys [dict get $m pins]] {
        if {$p ni $ports} { lappend errs "PIN $p is not a port of .subckt $cell ($spice)" }
    }
    return $errs
}

proc main {argv} {
    set o [dict create -cell adimpa_top -lef "" -info "" -spice ""]
    foreach {k v} $argv { if {![dict exists $o $k]} { error "unknown option $k" }; dict set o $k $v }
    dict with o {}
    set errs [lef_problems ${-lef} ${-info} ${-spice} ${-cell}]
    foreach e $errs { puts "  ${-lef}: $e" }
    if {[llength $errs]} {
        puts "LEF check ${-cell} ${-lef}: FAIL ([llength $errs] problems)"
        ledger::record handover "lef check ${-cell}" fail "${-lef}: [llength $errs] problems, first: [lindex $errs 0]"
        return 1
    }
    puts "LEF check ${-cell} ${-lef}: PASS (pins, use, boundary, size [join [dict get [parse_lef ${-lef} ${-cell}] size] { x }] um)"
    ledger::record handover "lef check ${-cell}" pass "${-lef}: pins, use, boundary, size [join [dict get [parse_lef ${-lef} ${-cell}] size] { x }] um"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} rc]} {
        puts "LEF check: FAIL ($rc)"
        set c adimpa_top; set i [lsearch -exact $argv -cell]; if {$i >= 0} { set c [lindex $argv $i+1] }
        ledger::record handover "lef check $c" fail "the check stopped: [lindex [split $rc \n] 0]"
        exit 1
    }
    exit $rc
}
