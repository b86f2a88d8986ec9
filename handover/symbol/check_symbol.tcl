#!/usr/bin/env tclsh
# handover/symbol/check_symbol.tcl -- does the xschem symbol of the handed-over block match
# its subckt, and does the block, placed through the symbol, work?
#   1. symbol: type=subcircuit, format "@name @pinlist @symname", its pins (in file order,
#      which is @pinlist's order) are the .subckt ports in order, each drawn name is its pin's
#   2. test schematic: the label on each pin of the instance is that pin's name
#   3. netlist the test schematic with the kit's xschemrc (xschem -n -s -q -x): the instance
#      line's nets are the .subckt ports in order and it calls the cell
#   4. ngspice on that netlist: the load current equals the code (weights from bench/lib.tcl)
#      within half the smallest weight, the opposite polarity gives the opposite current
#      (asymmetry within spec row asym), OFF gives less than a fifth of the smallest weight
# Usage: tclsh check_symbol.tcl ?-symdir DIR? ?-tb FILE? ?-out DIR? ?-cell adimpa_top?
#        ?-netlists DIR? (the folder the test schematic includes adimpa_top.spice from;
#        default: the schematic's own ../../netlist/schematic)
# Prints one line per check and "SYMBOL check <cell>: PASS|FAIL"; exit 1 on FAIL.
# Ledger (verify/ledger.tcl, kind handover): one record "symbol check <cell>", the verdict
# printed (an error that stops the check: fail).
set root [file normalize [file join [file dirname [file normalize [info script]]] .. ..]]
source [file join $root bench lib.tcl]   ;# bench::weights, bench::vref, spec::, ngspice::
source [file join $root verify ledger.tcl]
set ::problems {}

proc read_text {file} {
    if {![file exists $file]} { error "no file $file" }
    set f [open $file r]; set t [read $f]; close $f; return $t
}

source [file join [file dirname [file normalize [info script]]] .. lib subckt.tcl]

# xschem symbol: dict type, format, pins {name dir x y} in file order, texts {text x y}
proc parse_sym {file} {
    set text [read_text $file]
    set d [dict create type "" format "" primitive 0 pins {} texts {}]
    if {[regexp {\nK \{(.*?)\n\}} $text -> k]} {
        regexp {type=(\S+)} $k -> t; dict set d type $t
        regexp {format="([^"]*)"} $k -> fm; dict set d format $fm
        dict set d primitive [regexp {(^|\s)spice_primitive=true(\s|$)} $k]
    }
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> x1 y1 x2 y2 a]} {
            regexp {name=(\S+)} $a -> n
            set dir ""; regexp {dir=(\S+)} $a -> dir
            dict lappend d pins [list $n $dir [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        } elseif {[regexp {^T \{([^@][^\}]*)\} (\S+) (\S+) } $line -> t x y]} {
            dict lappend d texts [list $t $x $y]
        }
    }
    return $d
}

# problems of the symbol against the ports
proc symbol_problems {sym ports cell} {
    set errs {}
    set d [parse_sym $sym]
    if {[dict get $d type] ne "subcircuit"} { lappend errs "$sym: type '[dict get $d type]', want subcircuit" }
    if {[dict get $d format] ne "@name @pinlist @symname"} {
        lappend errs "$sym: format '[dict get $d format]', want '@name @pinlist @symname'"
    }
    # without it xschem looks for adimpa_top.sch and writes an empty .subckt stub
    if {![dict get $d primitive]} { lappend errs "$sym: no spice_primitive=true: xschem would netlist an empty .subckt $cell" }
    if {[file rootname [file tail $sym]] ne $cell} { lappend errs "$sym: @symname would be [file rootname [file tail $sym]], not $cell" }
    set names [lmap p [dict get $d pins] { lindex $p 0 }]
    if {$names ne $ports} {
        lappend errs "$sym: pins in file order (= @pinlist) are '$names', the .subckt $cell ports '$ports'"
    }
    # the name drawn next to a pin (the nearest plain text) must be the pin's own
    foreach p [dict get $d pins] {
        lassign $p n - x y
        set best ""; set bd 1e9
        foreach t [dict get $d texts] {
            lassign $t s tx ty
            set dd [expr {hypot($tx - $x, $ty - $y)}]
            if {$dd < $bd} { set bd $dd; set best $s }
        }
        if {$best ne $n} { lappend errs "$sym: pin $n is drawn with the name '$best'" }
    }
    return $errs
}

# problems of the test schematic's labels on the instance's pins
proc tb_label_problems {tb sym cell} {
    set errs {}
    set text [read_text $tb]
    if {![regexp "\nC \\{$cell.sym\\} (\\S+) (\\S+) (\\S+) (\\S+) " $text -> ix iy rot flip]} {
        return [list "$tb: no instance of $cell.sym"]
    }
    if {$rot != 0 || $flip != 0} { return [list "$tb: instance of $cell.sym rotated/flipped; the check places it unrotated"] }
    set labels [regexp -all -inline -line {^C \{lab_pin.sym\} (\S+) (\S+) [^\{]*\{.*lab=(\S+)\}} $text]
    foreach p [dict get [parse_sym $sym] pins] {
        lassign $p n - x y
        set at [list [expr {$ix + $x}] [expr {$iy + $y}]]
        set found ""
        foreach {- lx ly lab} $labels {
            if {abs($lx - [lindex $at 0]) < 0.01 && abs($ly - [lindex $at 1]) < 0.01} { set found $lab }
        }
        if {$found ne $n} { lappend errs "$tb: the label on pin $n of $cell (at $at) is '$found'" }
    }
    return $errs
}

# netlist the test schematic with the kit's xschemrc; returns the netlist file
proc netlist_tb {tb symdir out netlists} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file exists $rc]} { error "no $rc: set PDK_ROOT to the kit" }
    file mkdir $out
    set net [file join $out [file rootname [file tail $tb]].spice]
    file delete $net
    # the kit's xschemrc appends XSCHEM_USER_LIBRARY_PATH: the symbol's folder
    set ::env(XSCHEM_USER_LIBRARY_PATH) [file normalize $symdir]
    # the test schematic includes ADIMPA_NETLISTS/adimpa_top.spice, by default ../../netlist/schematic
    if {$netlists ne ""} { set ::env(ADIMPA_NETLISTS) [file normalize $netlists] } else { unset -nocomplain ::env(ADIMPA_NETLISTS) }
    catch {exec xschem -n -s -q -x --rcfile $rc -o [file normalize $out] [file normalize $tb] 2>@1} log
    if {![file exists $net]} { error "xschem wrote no $net from $tb:\n$log" }
    return $net
}

# problems of the netlisted instance line; also returns the code params
proc netlist_problems {net ports cell} {
    set text [read_text $net]
    regsub -all {\n\+} $text { } text
    if {[string match "*IS MISSING*" $text]} { return [list "$net: xschem did not find $cell.sym (IS MISSING)"] }
    if {[regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
        return [list "$net: xschem wrote its own .subckt $cell (a stub that would shadow the block's)"]
    }
    foreach line [split $text \n] {
        if {[string match -nocase "x*" $line] && [lindex $line end] eq $cell} {
            set nets [lrange $line 1 end-1]
            if {$nets ne $ports} { return [list "$net: instance line nets '$nets', the .subckt $cell ports '$ports'"] }
            return {}
        }
    }
    return [list "$net: no instance line calling $cell"]
}

# .param values of the netlist (name -> value)
proc netlist_params {net} {
    set p [dict create]
    foreach {- k v} [regexp -all -inline -line {(\w+)=(\S+)} [join [regexp -all -inline -line {^\.param .*$} [read_text $net]] \n]] {
        dict set p $k $v
    }
    return $p
}

# simulate; problems of the three currents against the code
proc sim_problems {net} {
    set errs {}
    set p [netlist_params $net]
    foreach k {vdd vref b1 b2 b3 b4 b5 b6 pos off} {
        if {![dict exists $p $k]} { return [list "$net: no .param $k (the test schematic's BENCH block)"] }
    }
    # the bench's conditions are the project's nominal ones, not a second copy of them
    if {[dict get $p vdd] != [dict get $spec::nominal vdd]} { lappend errs "$net: vdd=[dict get $p vdd], spec nominal [dict get $spec::nominal vdd]" }
    if {[dict get $p vref] != $bench::vref} { lappend errs "$net: vref=[dict get $p vref], bench::vref $bench::vref" }
    set code 0
    foreach k {1 2 3 4 5 6} w $bench::weights { set code [expr {$code + [dict get $p b$k] * $w}] }
    if {$code == 0} { lappend errs "$net: code b1..b6 is zero: nothing to check"; return $errs }
    set out [ngspice::run $net]
    set r [ngspice::results $out]
    foreach k {ipos ineg ioff} { if {![dict exists $r $k]} { return [list "$net: ngspice printed no $k"] } }
    set ipos [expr {[dict get $r ipos] * 1e6}]
    set ineg [expr {[dict get $r ineg] * 1e6}]
    set ioff [expr {[dict get $r ioff] * 1e6}]
    set wmin [tcl::mathfunc::min {*}$bench::weights]
    # a wrong or missing weight moves the current by at least wmin: half of it is the bound
    set tol [expr {$wmin / 2.0}]
    set asym_lim [spec::get asym limit]
    set asym [expr {abs($ipos + $ineg) / max(1e-9, (abs($ipos) + abs($ineg)) / 2.0) * 100}]
    set ::simline [format "code %g uA: I(pos) %.3f uA (%+.1f %%), I(neg) %.3f uA, asymmetry %.2f %% (<= %g), I(off) %.3g uA" \
        $code $ipos [expr {($ipos / $code - 1) * 100}] $ineg $asym $asym_lim $ioff]
    if {abs($ipos - $code) > $tol} { lappend errs "$net: I(pos) = [format %.3f $ipos] uA, want $code +/- $tol uA" }
    if {!($ineg < 0) || abs(-$ineg - $code) > $tol} { lappend errs "$net: I(neg) = [format %.3f $ineg] uA, want -$code +/- $tol uA" }
    if {$asym > $asym_lim} { lappend errs "$net: asymmetry [format %.2f $asym] % over spec asym $asym_lim %" }
    if {abs($ioff) >= $wmin / 5.0} { lappend errs "$net: I(off) = [format %.3g $ioff] uA, want |I| < [expr {$wmin / 5.0}] uA" }
    return $errs
}

# a path as seen from the repository root (shorter messages)
proc rel {path} {
    set p [file normalize $path]
    set r $::root/
    if {[string first $r $p] == 0} { return [string range $p [string length $r] end] }
    return $p
}

proc report {what errs} {
    foreach e $errs { puts "  $e" }
    foreach e $errs { lappend ::problems "$what: $e" }
    puts [format "  %-10s %s" $what [expr {[llength $errs] ? "FAIL" : "pass"}]]
    return [llength $errs]
}

proc main {argv} {
    global root
    set o [dict create -cell adimpa_top -symdir [file join $root handover symbol] \
               -tb [file join $root handover symbol adimpa_top_tb.sch] -netlists "" -out [file join $root build handover symbol]]
    foreach {k v} $argv { if {![dict exists $o $k]} { error "unknown option $k" }; dict set o $k $v }
    dict with o {}
    set spice [file join $root netlist schematic ${-cell}.spice]
    set sym [file join ${-symdir} ${-cell}.sym]
    set ports [subckt_ports $spice ${-cell}]
    set bad 0
    incr bad [report symbol [symbol_problems $sym $ports ${-cell}]]
    incr bad [report labels [tb_label_problems ${-tb} $sym ${-cell}]]
    set net [netlist_tb ${-tb} ${-symdir} ${-out} ${-netlists}]
    set nerr [netlist_problems $net $ports ${-cell}]
    incr bad [report netlist $nerr]
    set ::simline ""
    if {[catch {sim_problems $net} serr]} { set serr [list $serr] }
    if {$::simline ne ""} { puts "  $::simline" }
    incr bad [report simulation $serr]
    set what "[rel $sym] against .subckt ${-cell} ([rel $spice]), test [rel $net]"
    if {$bad} {
        puts "SYMBOL check ${-cell}: FAIL ($bad problems; $what)"
        ledger::record handover "symbol check ${-cell}" fail "$bad problems, first: [lindex $::problems 0]"
        return 1
    }
    puts "SYMBOL check ${-cell}: PASS ($what)"
    ledger::record handover "symbol check ${-cell}" pass "symbol, labels, netlist, simulation: $::simline"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} rc]} {
        puts "SYMBOL check: FAIL ($rc)"
        set c adimpa_top; set i [lsearch -exact $argv -cell]; if {$i >= 0} { set c [lindex $argv $i+1] }
        ledger::record handover "symbol check $c" fail "the check stopped: [lindex [split $rc \n] 0]"
        exit 1
    }
    exit $rc
}
