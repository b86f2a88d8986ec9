# Shared bench machinery: conditions, the DUT and its load, logic sources,
# a parallel ngspice job pool, and the results files the checker reads
# (build/results/<cell>/<bench>.tsv: row, condition, measured, unit).
# Each bench/<name>.tcl builds its decks with these procs, runs them, reduces
# the numbers, and writes its TSV. Ideal parts live only here: supply,
# VREF, logic sources, the load and the 0 V ammeter.
namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cells {adimpa_a adimpa_b adimpa_c}
    variable ports {VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I}
    variable weights {5 5 10 20 20 40}
    variable vref 1.2
    variable jobs ""
    variable netdir [file join $root netlist schematic]   ;# -netlists DIR: a faulty copy
}
source [file join $bench::root lib ngspice.tcl]
source [file join $bench::root spec spec.tcl]
source [file join $bench::root stimuli waves.tcl]
source [file join $bench::root analysis kit.tcl]

# ------------------------------------------------------------------ options
# Every bench takes: ?-cells {adimpa_a ...}? ?-mode typ|short|pex|full? ?-jobs N? ?-out DIR?
proc bench::options {argv {extra {}}} {
    set o [dict create -cells $bench::cells -mode short -jobs [bench::ncpu] -out [file join $bench::root build] -netlists $bench::netdir]
    foreach {k v} $extra { dict set o $k $v }
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (known: [dict keys $o])" }
        dict set o $k $v
    }
    set bench::netdir [file normalize [dict get $o -netlists]]
    return $o
}

# A path relative to the repository, for printing in reports and committed views
proc bench::rel {p} {
    set p [file normalize $p]
    if {[string first $bench::root/ $p] == 0} { return [string range $p [string length $bench::root/] end] }
    return $p
}

proc bench::ncpu {} {
    if {[info exists ::env(JOBS)]} { return $::env(JOBS) }
    if {[catch {exec nproc} n]} { return 2 }
    return $n
}

# ------------------------------------------------------------------ conditions
# A condition is a dict: corner vdd temp. Its name is corner/vddV/tempC.
proc bench::cond {corner vdd temp} { dict create corner $corner vdd $vdd temp $temp }
proc bench::cname {c} { return "[dict get $c corner]/[dict get $c vdd]V/[dict get $c temp]C" }

# The condition set of a bench form (-mode): the sets are written in spec/spec.tcl
# (typ, short = CI, pex), full is every corner x supply x temperature. The short form of
# a bench adds the conditions spec::short_extra gives it (the full sweep's worst of one of
# its rows that the common short set does not reach: reports/corners.md).
proc bench::conditions {mode {bench ""}} {
    set out {}
    if {$mode eq "full"} {
        foreach corner $spec::corners {
            foreach vdd $spec::vdd_range {
                foreach t $spec::temps { lappend out [bench::cond $corner $vdd $t] }
            }
        }
    } elseif {[dict exists $spec::sets $mode]} {
        set l [dict get $spec::sets $mode]
        if {$mode eq "short" && [dict exists $spec::short_extra $bench]} {
            foreach e [dict get $spec::short_extra $bench] { lappend l [lrange $e 0 2] }
        }
        foreach e $l {
            set c [bench::cond {*}$e]
            if {$c ni $out} { lappend out $c }
        }
    } else {
        error "mode '$mode' unknown: use full or a set of spec/spec.tcl ([dict keys $spec::sets])"
    }
    return $out
}

# The rows a bench runs at condition c of form mode: every row ("") at a condition of the
# form's set, only the rows of its spec::short_extra entry at an extra condition of the
# short form (a bench whose decks measure rows apart runs only those rows' decks there)
proc bench::rows_at {mode bench c} {
    if {$mode ne "short" || ![dict exists $spec::short_extra $bench]} { return "" }
    set key [list [dict get $c corner] [dict get $c vdd] [dict get $c temp]]
    foreach e [dict get $spec::short_extra $bench] {
        if {[lrange $e 0 2] eq $key && $key ni [dict get $spec::sets short]} { return [lindex $e 3] }
    }
    return ""
}

# The kit's body tempco of res_xhigh_po (ngspice drops it): the netlists scale
# every xhigh_po body by rtc, set here from tc1/tc2 about the model's tnom 25 C.
proc bench::rtc {temp} {
    bench::load_kit
    set dt [expr {$temp - 25.0}]
    expr {1.0 + [kit::get xhigh tc1] * $dt + [kit::get xhigh tc2] * $dt * $dt}
}
proc bench::load_kit {} {
    if {![info exists ::kit::kit]} { kit::load [file join $bench::root build kit kit.tcl] }
}

# Deck head: title, kit section, the cell, supply, reference, temperature.
proc bench::head {cell c {section ""}} {
    if {$section eq ""} { set section [dict get $c corner] }
    set netlist [file join $bench::netdir $cell.spice]
    if {![file exists $netlist]} { error "cell $cell: no netlist $netlist (cells live in netlist/schematic/<cell>.spice)" }
    set t [dict get $c temp]
    return [join [list "* bench deck: $cell at [bench::cname $c] (generated by bench/*.tcl)" \
        [ngspice::libline $section] \
        ".include \"$netlist\"" \
        ".param vdd=[dict get $c vdd]" \
        ".param rtc=[format %.6f [bench::rtc $t]]" \
        ".temp $t" \
        ".option savecurrents=0"] \n]\n
}

# The DUT with its ports on nets of the same names, and VDD/VREF sources.
proc bench::dut {cell {vddsrc "VDD VDD 0 {vdd}"} {vrefac ""}} {
    return "$vddsrc\nVREF VREF 0 $bench::vref $vrefac\nVSS VSS 0 0\nXDUT [join $bench::ports] $cell\n"
}

# The statement's load: 100 Ohm plus two 1 Ohm pads; VM reads the load current
# (positive = out of OUTP through the load into OUTN); VX is a series
# voltage for the Rout and compliance benches.
proc bench::load {{rl 100}} {
    return "RP1 OUTP la 1\nRL la lb $rl\nVX lb lc 0\nVM lc ld 0\nRP2 ld OUTN 1\n"
}

# Logic sources for a state: pos/neg bit lists over C1..C6 and an off flag.
proc bench::logic_sources {} {
    set s ""
    foreach p [lrange $bench::ports 5 end] { append s "V$p $p 0 0\n" }
    return $s
}
# PWL logic sources over C1..C6, C1I..C6I and OFF for a sequence of states. A state is
# {pos neg off}: bit lists over C1..C6 and C1I..C6I, and the OFF flag. The state first
# holds from time 0 (the transient's own operating point) to t0; then each {state tlen}
# of the list follows, its logic edge tr long.
proc bench::pwl {vdd t0 tr first states} {
    set names {C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I OFF}
    set level {{vdd state idx} {
        lassign $state pos neg off
        expr {[lindex [concat $pos $neg [list $off]] $idx] ? $vdd : 0}
    }}
    set src ""
    foreach n $names idx [lsearch -all $names *] {
        set pts "0 [apply $level $vdd $first $idx]"
        set t $t0; set p $first
        foreach st $states {
            lassign $st s tlen
            append pts " [format %.10g $t] [apply $level $vdd $p $idx] [format %.10g [expr {$t + $tr}]] [apply $level $vdd $s $idx]"
            set t [expr {$t + $tlen}]; set p $s
        }
        append src "V$n $n 0 PWL($pts)\n"
    }
    return $src
}
# The KLU sparse solver's option line, for the decks it runs faster with the same waveform:
# the transients of fft, tissue and electrode (0.70-0.91x the wall time, currents equal to
# 1e-4 of their peak); not the DC decks (2x slower on the extracted netlist) nor the edge
# and zout decks (no faster)
proc bench::klu {} { return ".options klu\n" }
# Gear (order 2) for the transient decks that time edges (edge, electrode, the model's edge
# decks). With tens of fF on an output and a 102 Ohm load the trapezoidal rule at a 1 to 10 ns
# step rings point to point after an edge (alternate samples +12 / -1.5 uA at 5 uA), which the
# reductions count as unsettled or ringing; Gear does not, and a real ring still shows as a
# truncation error and in the zout bench's Re(Zout). Each bench says how it was checked.
proc bench::gear {} { return ".option method=gear\n" }
# 'alter' lines that set the logic sources to a state
proc bench::alter_state {vdd pos neg off} {
    set s ""
    foreach b $pos n {C1 C2 C3 C4 C5 C6} { append s "alter V$n dc=[expr {$b ? $vdd : 0}]\n" }
    foreach b $neg n {C1I C2I C3I C4I C5I C6I} { append s "alter V$n dc=[expr {$b ? $vdd : 0}]\n" }
    append s "alter VOFF dc=[expr {$off ? $vdd : 0}]\n"
    return $s
}
# Operating points of a list of states in one DC sweep. Each state is {state pairs}: the
# state {pos neg off} (bit lists over C1..C6 and C1I..C6I, the OFF flag) and the pairs
# {name vector ..} printed at it as RESULT <name>=<vector's value>. The select source VSEL
# steps 0, 1, .. n-1; every logic input is a pwl of V(sel) that holds state k's level from
# k-0.4 to k+0.4. Why: each point of a sweep starts from the last one's solution, where an
# 'op' per state starts from scratch; rival B's 127 states take 8.7 s this way against
# 40 s, with the load currents equal to 1e-5 (tests/sweep.test holds the sweep to an op
# per state). bench::op_sweep_sources gives the sources, bench::op_sweep_ctl the analysis
# and the RESULT lines (prefix before every name: Monte Carlo's r<k>_).
proc bench::op_sweep_sources {vdd states} {
    set names {C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I OFF}
    set src "VSEL sel 0 0\n"
    foreach n $names idx [lsearch -all $names *] {
        set pts {}
        set k 0
        foreach st $states {
            lassign [lindex $st 0] pos neg off
            set v [expr {[lindex [concat $pos $neg [list $off]] $idx] ? $vdd : 0}]
            lappend pts [format %g [expr {$k - 0.4}]] $v [format %g [expr {$k + 0.4}]] $v
            incr k
        }
        append src "BV$n $n 0 V=pwl(V(sel), [join $pts {, }])\n"
    }
    return $src
}
proc bench::op_sweep_ctl {states {prefix ""}} {
    set s "dc VSEL 0 [expr {[llength $states] - 1}] 1\n"
    set k 0
    foreach st $states {
        foreach {name vec} [lindex $st 1] { append s "let opv = $vec\[$k\]\necho RESULT $prefix$name=\$&opv\n" }
        incr k
    }
    return $s
}

# Bits of a 6-bit weight mask (bit i = weight i), and its current in uA
proc bench::bits {mask} { lmap i {0 1 2 3 4 5} { expr {($mask >> $i) & 1} } }
proc bench::mask_ua {mask} {
    set s 0
    foreach b [bench::bits $mask] w $bench::weights { incr s [expr {$b * $w}] }
    return $s
}
# The mask the waveform generator uses for a level (one mapping, stimuli/waves.tcl)
proc bench::level_mask {ua} {
    set m 0
    foreach b [waves::code_for $ua] i {0 1 2 3 4 5} { if {$b} { set m [expr {$m | (1 << $i)}] } }
    return $m
}
proc bench::zeros {} { return {0 0 0 0 0 0} }

# ------------------------------------------------------------------ job pool
# Run decks in parallel (at most n at once), printing progress. Each job is
# {label deckpath}; returns a dict label -> ngspice output. A failed deck stops
# the bench with the deck's path.
proc bench::run_all {jobs n {what ""}} {
    set total [llength $jobs]
    set pending $jobs
    set running [dict create]
    set out [dict create]
    set done 0
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $n} {
            lassign [lindex $pending 0] label deck
            set pending [lrange $pending 1 end]
            set dir [file dirname $deck]
            ngspice::prepare_dir $dir
            set log [file join $dir [file rootname [file tail $deck]].log]
            set pid [exec sh -c "cd '$dir' && ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1; echo \$? > '[file tail $log].rc'" &]
            file delete -force $log.rc
            dict set running $label [list $deck $log]
        }
        after 100
        dict for {label dl} $running {
            lassign $dl deck log
            if {![file exists $log.rc]} continue
            set fh [open $log.rc]; set rc [string trim [read $fh]]; close $fh
            if {$rc eq ""} continue
            set fh [open $log]; set text [read $fh]; close $fh
            dict unset running $label
            incr done
            if {[catch {ngspice::check $deck [file dirname $deck] $text $rc} msg]} {
                error "$what $label: $msg\n(log: $log)"
            }
            dict set out $label $text
            puts "  $what $label done ($done/$total, [expr {$total - $done}] left)"
            flush stdout
        }
    }
    return $out
}

# Write one deck file under build/bench/<bench>/<cell>/<label>.sp
proc bench::write_deck {o bench cell label text} {
    set dir [file join [dict get $o -out] bench $bench $cell]
    file mkdir $dir
    set f [file join $dir [string map {/ _} $label].sp]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}

# ------------------------------------------------------------------ results
# rows: list of {row condition value unit}
proc bench::write_results {o cell bench rows} {
    set dir [file join [dict get $o -out] results $cell]
    file mkdir $dir
    set f [file join $dir $bench.tsv]
    set fh [open $f w]
    puts $fh "# $bench bench on $cell, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, mode [dict get $o -mode]"
    puts $fh "row\tcondition\tmeasured\tunit"
    foreach r $rows { puts $fh [join $r \t] }
    close $fh
    return $f
}

# RESULT lines of one run in order: list of {name value}
proc bench::result_list {text} {
    set l {}
    foreach line [split $text \n] {
        if {[regexp {^RESULT\s+(\S+?)=(\S+)} $line -> k v]} { lappend l $k $v }
    }
    return $l
}

# The value of a float; NaN text stays as is so the checker fails it
proc bench::num {v} {
    # Tcl reads 'nan' as a double but cannot format it: test for it first
    if {[string match -nocase *nan* $v] || ![string is double -strict $v]} { return nan }
    return [format %.6g $v]
}

# Worst-case summary line for the console
proc bench::summary {bench rows} {
    puts "\n$bench summary"
    puts [format "  %-14s %-22s %12s %s" row condition measured unit]
    foreach r $rows { puts [format "  %-14s %-22s %12s %s" {*}$r] }
}
