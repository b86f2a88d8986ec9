# Planted faults against the specification checker: each fault is a copy of the
# schematic netlists under build/faults/spec/<fault>/ with one edit; the DC
# bench runs on the copy and the checker (verify/check.tcl) must FAIL the named
# row. The clean netlists must pass the same rows, or miss them as the list of what is
# not yet met or built lists (spec/unmet.tcl): a fault on a listed row is caught when the
# checker fails it, i.e. it measures worse than listed. Prints a table and exits 1
# unless every fault is caught and the clean design passes.
#   tclsh verify/spec_faults.tcl ?-cell adimpa_b? ?-jobs N?
# Ledger (verify/ledger.tcl, kind fault): "spec clean" (the clean netlists pass every row, or
# miss it as listed)
# and "spec fault <fault>: <row>" per fault (pass: the row it must fail failed); a fault
# or the clean run that could not be judged (an error) records fail. The bench and the
# checker run on the copies with CHECKS_FILE emptied: their rows are not this run's checks.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spec spec.tcl]
source [file join $root verify ledger.tcl]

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

# Run the DC bench (typical condition) on the copy and the checker on its results; return
# row -> {value verdict}. The verdict is the checker's own, as it records it in a ledger of
# this run (verify/ledger.tcl): ok (passes, or misses as the list of what is not yet met
# lists it) or FAIL (misses and is not listed, or misses worse than listed)
proc sf::measure {fault cell jobs} {
    variable root; variable rows
    set dir [sf::make_copy $fault $cell]
    set out [file join $root build faults spec $fault]
    exec env CHECKS_FILE= tclsh [file join $root bench dc.tcl] -cells $cell -mode typ -jobs $jobs -netlists $dir -out $out >@ stdout
    set led [file join $out check.tsv]
    file delete $led
    catch {exec env CHECKS_FILE=$led tclsh [file join $root verify check.tcl] -results [file join $out results] -cells $cell -chosen $cell \
               -report [file join $out check.md] -title "fault $fault"} text
    set verdict [dict create]
    if {[file exists $led]} {
        foreach rec [ledger::load_file $led] {
            lassign $rec kind name v
            if {$kind eq "row" && [lindex $name 1] eq $cell} { dict set verdict [lindex $name 0] $v }
        }
    }
    set r [dict create]
    # the value from the checker's table: it ends at the first empty line (the list of what
    # is not yet met or built follows)
    foreach line [split $text \n] {
        if {[string trim $line] eq "" && [dict size $r]} break
        set id [lindex $line 0]
        # row unit op limit value verdict ...
        if {$id in $rows && [llength $line] >= 6} { dict set r $id [list [lindex $line 4] FAIL] }
    }
    foreach id $rows {
        if {![dict exists $r $id] || ![dict exists $verdict $id]} { dict set r $id [list "no number" FAIL]; continue }
        dict set r $id [list [lindex [dict get $r $id] 0] [expr {[dict get $verdict $id] in {pass listed} ? "ok" : "FAIL"}]]
    }
    return $r
}

# The ledger's records of this run: each check once; sf::unrecorded fails the rest
proc sf::record {name verdict detail} { ledger::record fault $name $verdict $detail }
proc sf::names {} {
    variable faults
    set n [list "spec clean"]
    foreach {fault spec} $faults { lappend n "spec fault $fault: [lindex $spec 1]" }
    return $n
}
proc sf::unrecorded {why} { ledger::record_rest fault [sf::names] $why }

proc sf::main {argv} {
    variable faults; variable rows
    set o [dict create -cell adimpa_b -jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2}]]
    foreach {k v} $argv { dict set o $k $v }
    set cell [dict get $o -cell]
    set bad 0
    set t0 [clock seconds]
    set clean [sf::measure clean $cell [dict get $o -jobs]]
    set table [list [format "%-15s %-62s %-9s %-10s %s" fault edit expected "caught by" evidence]]
    set cbad {}
    foreach id $rows {
        if {[lindex [dict get $clean $id] 1] ne "ok"} { incr bad; lappend cbad $id; lappend table "CLEAN DESIGN FAILS $id: [dict get $clean $id]" }
    }
    set cvals [join [lmap id $rows {string cat $id = [lindex [dict get $clean $id] 0]}] {, }]
    sf::record "spec clean" [expr {[llength $cbad] ? "fail" : "pass"}] \
        "$cell clean netlists: $cvals[expr {[llength $cbad] ? "; failing: [join $cbad {, }]" : " (all pass or listed)"}]"
    lappend table [format "%-15s %-62s %-9s %-10s %s" clean "none" "-" "-" "$cvals ([expr {[llength $cbad] ? "failing: [join $cbad {, }]" : "all pass or listed"}])"]
    foreach {fault spec} $faults {
        lassign $spec what row
        set r [sf::measure $fault $cell [dict get $o -jobs]]
        set caught [lmap id $rows { expr {[lindex [dict get $r $id] 1] eq "FAIL" ? $id : [continue]} }]
        if {$row ni $caught} { incr bad }
        set ev "$row = [lindex [dict get $r $row] 0] [spec::get $row unit] (limit [spec::get $row op] [spec::get $row limit]); also failing: [join [lsearch -all -inline -not -exact $caught $row] {, }]"
        sf::record "spec fault $fault: $row" [expr {$row in $caught ? "pass" : "fail"}] \
            "[expr {$row in $caught ? "caught by the checker" : "MISSED"}] ($what): $ev"
        lappend table [format "%-15s %-62s %-9s %-10s %s" $fault $what $row [expr {$row in $caught ? "checker" : "MISSED"}] $ev]
    }
    puts "\nSpecification faults on $cell (verify/spec_faults.tcl), [expr {[clock seconds] - $t0}] s"
    puts [join $table \n]
    if {$bad} { puts "SPEC FAULTS: $bad not caught or clean design failing"; return 1 }
    puts "SPEC FAULTS: every fault caught by the checker; the clean design passes"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sf::main $argv} rc]} {
        puts stderr "verify/spec_faults.tcl: $rc"
        sf::unrecorded "verify/spec_faults.tcl stopped: [lindex [split $rc \n] 0]"
        exit 2
    }
    exit $rc
}
