# Planted faults against the specification checker: each fault is a copy of the
# schematic netlists under build/faults/spec/<fault>/ with one edit; the DC
# bench runs on the copy and the checker (verify/check.tcl) must FAIL the named
# row. The clean netlists must pass the same rows. Prints a table and exits 1
# unless every fault is caught and the clean design passes.
#   tclsh verify/spec_faults.tcl ?-cell adimpa_b? ?-jobs N?
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec spec.tcl]

namespace eval sf {
    variable root $::root
    # fault -> {what the edit does; the row that must fail; the edit as a proc name}
    variable faults {
        c6_shrunk      {"c6 source fingers shrunk by a quarter (both polarities)" amp_err}
        finger_dropped {"one side's mirror finger dropped (C1I source: 1 of 2 fingers)" asym}
        pins_swapped   {"C1 and C1I swapped at the subckt's port list" amp_err}
        bias_r_wrong   {"bias resistor segments twice as long (vn_rl x 2)" gain_abs}
    }
    variable rows {range amp_err gain_abs asym}
}

proc sf::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc sf::spit {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# Apply one fault's edit to the copied netlist text of the cell; error if the edit found nothing
proc sf::edit {fault cell text} {
    set p [string index [string map {adimpa_ ""} $cell] 0]
    set n 0
    switch $fault {
        c6_shrunk {
            # every c6 source finger (NN6/NP6, both halves of the series pair) at 3/4 of its width
            set re "^(XMN\[NP\]6\[AB\] \[^\n\]* W=\\x7b${p}_wn\\*nfu\\*k6)"
            set n [regsub -all -line $re $text {\1*0.75} text]
        }
        finger_dropped {
            # the C1I source (NP1) keeps 1 of its 2 fingers: W and nf halved
            set re "^(XMNP1\[AB\] \[^\n\]* W=\\x7b${p}_wn\\*nfu\\*k1)(\\x7d \[^\n\]* nf=\\x7bnfu\\*k1)"
            set n [regsub -all -line $re $text {\1/2\2/2} text]
        }
        pins_swapped {
            set re "^(\\.subckt $cell \[^\n\]*) C1 (\[^\n\]*) C1I "
            set n [regsub -line $re $text {\1 C1TMP \2 C1 } text]
            set text [string map {" C1TMP " " C1I "} $text]
        }
    }
    if {$n == 0} { error "fault $fault: the edit matched nothing in $cell.spice (the netlist changed: update verify/spec_faults.tcl)" }
    return $text
}

# Copy the netlists, apply the fault, return the copy's folder
proc sf::make_copy {fault cell} {
    variable root
    set dir [file join $root build faults spec $fault netlists]
    file delete -force $dir; file mkdir $dir
    foreach f [glob [file join $root netlist schematic *.spice]] { file copy $f $dir }
    if {$fault eq "clean"} { return $dir }
    if {$fault eq "bias_r_wrong"} {
        set t [sf::slurp [file join $dir params.spice]]
        if {![regsub -line {vn_rl=([0-9.]+)} $t {vn_rl={\1*2}} t]} { error "fault bias_r_wrong: no vn_rl in params.spice" }
        sf::spit [file join $dir params.spice] $t
        return $dir
    }
    set f [file join $dir $cell.spice]
    sf::spit $f [sf::edit $fault $cell [sf::slurp $f]]
    return $dir
}

# Run the DC bench (typical condition) on the copy and the checker on its results; return row -> {value verdict}
proc sf::measure {fault cell jobs} {
    variable root; variable rows
    set dir [sf::make_copy $fault $cell]
    set out [file join $root build faults spec $fault]
    exec tclsh [file join $root bench dc.tcl] -cells $cell -mode typ -jobs $jobs -netlists $dir -out $out >@ stdout
    catch {exec tclsh [file join $root verify check.tcl] -results [file join $out results] -cells $cell -chosen $cell \
               -report [file join $out check.md] -title "fault $fault"} text
    set r [dict create]
    # the checker's table only: it ends at the first empty line (the list of figures not
    # yet met follows, whose lines also start with a row name)
    foreach line [split $text \n] {
        if {[string trim $line] eq "" && [dict size $r]} break
        set id [lindex $line 0]
        # row unit op limit value verdict ...
        if {$id in $rows && [llength $line] >= 6} {
            dict set r $id [list [lindex $line 4] [expr {[lindex $line 5] eq "FAIL" ? "FAIL" : "ok"}]]
        }
    }
    return $r
}

proc sf::main {argv} {
    variable faults; variable rows
    set o [dict create -cell adimpa_b -jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2}]]
    foreach {k v} $argv { dict set o $k $v }
    set cell [dict get $o -cell]
    set bad 0
    set t0 [clock seconds]
    set clean [sf::measure clean $cell [dict get $o -jobs]]
    set table [list [format "%-15s %-62s %-9s %-10s %s" fault edit expected "caught by" evidence]]
    foreach id $rows {
        if {[lindex [dict get $clean $id] 1] ne "ok"} { incr bad; lappend table "CLEAN DESIGN FAILS $id: [dict get $clean $id]" }
    }
    lappend table [format "%-15s %-62s %-9s %-10s %s" clean "none" "-" "-" "[join [lmap id $rows {string cat $id = [lindex [dict get $clean $id] 0]}] {, }] (all pass)"]
    foreach {fault spec} $faults {
        lassign $spec what row
        set r [sf::measure $fault $cell [dict get $o -jobs]]
        set caught [lmap id $rows { expr {[lindex [dict get $r $id] 1] eq "FAIL" ? $id : [continue]} }]
        if {$row ni $caught} { incr bad }
        lappend table [format "%-15s %-62s %-9s %-10s %s" $fault $what $row [expr {$row in $caught ? "checker" : "MISSED"}] \
            "$row = [lindex [dict get $r $row] 0] [spec::get $row unit] (limit [spec::get $row op] [spec::get $row limit]); also failing: [join [lsearch -all -inline -not -exact $caught $row] {, }]"]
    }
    puts "\nSpecification faults on $cell (verify/spec_faults.tcl), [expr {[clock seconds] - $t0}] s"
    puts [join $table \n]
    if {$bad} { puts "SPEC FAULTS: $bad not caught or clean design failing"; return 1 }
    puts "SPEC FAULTS: every fault caught by the checker; the clean design passes"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sf::main $argv} rc]} { puts stderr "verify/spec_faults.tcl: $rc"; exit 2 }
    exit $rc
}
