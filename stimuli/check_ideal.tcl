#!/usr/bin/env tclsh
# check_ideal.tcl -- ideal spectra from the series vs FFT of generated stimuli.
#
#   tclsh stimuli/check_ideal.tcl ?casesdir?     (default tests/cases)
#
# 1. prints b_n (n=1..9, per unit level) of 18, 30, 42 and the sum from the
#    series 4/(n*pi)*sum sign*cos(n*beta), and the ideal zeros;
# 2. for every <case>.ideal.tsv (written by gen_cases.tcl) FFTs
#    a) the sampled ideal current in the .tsv, and
#    b) the current rebuilt from the 13 PWL logic sources in <case>.pwl.spice
#       (each net thresholded at vdd/2, OFF -> 0, else C code - CI code),
#    and compares harmonics 1..9 with the series.  Tolerance: |diff| < TOL *
#    fundamental (TOL = 1e-2); the residue comes from 1 ns edges and the
#    sample grid (1024 points/period), both far below 1 %.
# Exits 1 on any disagreement (or if no cases are found).

set here [file dirname [file normalize [info script]]]
source [file join $here waves.tcl]
source [file join $here fft.tcl]

namespace eval check {
    variable TOL 1e-2
    variable NMAX 9
    variable WAVES [list {18 +1} {30 +1} {42 +1} {18 +1 30 -1 42 +1}]
    variable ZEROS [list {{18 +1 30 -1 42 +1} 3} {{18 +1 30 -1 42 +1} 5} \
                        {{30 +1} 3} {{18 +1} 5}]
}

proc check::label {terms} {
    if {[llength $terms] == 2} { return "w[lindex $terms 0]" }
    return "sum"
}

proc check::series_table {} {
    variable WAVES; variable NMAX
    set hdr [format "%3s" n]
    foreach w $WAVES { append hdr [format " %12s" [label $w]] }
    puts "Ideal harmonic amplitudes per unit level (series):"
    puts $hdr
    for {set n 1} {$n <= $NMAX} {incr n} {
        set row [format "%3d" $n]
        foreach w $WAVES { append row [format " %12.6f" [waves::ideal_harmonic $w $n]] }
        puts $row
    }
}

proc check::series_zeros {} {
    variable ZEROS
    set bad 0
    puts "Ideal zeros:"
    foreach z $ZEROS {
        lassign $z terms n
        set b [waves::ideal_harmonic $terms $n]
        set ok [expr {abs($b) < 1e-12}]
        if {!$ok} { incr bad }
        puts [format "  %-4s n=%d  b=%+.3e  %s" [label $terms] $n $b [expr {$ok ? "zero" : "NOT ZERO"}]]
    }
    return $bad
}

# {meta dict} {times} {currents} from a .ideal.tsv
proc check::read_tsv {path} {
    set f [open $path r]
    set meta [dict create]
    set ts {}; set is {}
    while {[gets $f line] >= 0} {
        if {[regexp {^# (\w+): (.*)$} $line -> k v]} {
            dict set meta $k $v
        } elseif {[string index $line 0] ne "#" && [string trim $line] ne ""} {
            lassign [split $line \t] t i
            lappend ts $t; lappend is $i
        }
    }
    close $f
    return [list $meta $ts $is]
}

# dict net -> flat PWL {t v ...} with v in 0/1 ({vdd} -> 1)
proc check::read_spice_pwl {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set nets [dict create]
    foreach {-> name net body} [regexp -all -inline {(?:^|\n)(V\S+) (\S+) 0 PWL\(([^)]*)\)} $text] {
        set pts {}
        foreach {t v} [string map {+ " " \n " "} $body] {
            lappend pts $t [expr {$v eq "0" ? 0 : 1}]
        }
        dict set nets $net $pts
    }
    return $nets
}

# Output current (A) implied by the logic levels at the given times.
proc check::current_from_logic {nets times} {
    set bits [dict create]
    foreach net $waves::nets {
        if {![dict exists $nets $net]} { error "no PWL source for net $net" }
        dict set bits $net [waves::sample_pwl [dict get $nets $net] $times]
    }
    set out {}
    for {set k 0} {$k < [llength $times]} {incr k} {
        set b {}
        foreach net $waves::nets {
            lappend b [expr {[lindex [dict get $bits $net] $k] > 0.5}]
        }
        if {[lindex $b 12]} { lappend out 0.0; continue }
        set ua [expr {[waves::code_value [lrange $b 0 5]] - [waves::code_value [lrange $b 6 11]]}]
        lappend out [expr {$ua * 1e-6}]
    }
    return $out
}

# Compare measured harmonics with the series; prints one table, returns #fails.
proc check::compare {what terms unit meas} {
    variable TOL; variable NMAX
    set scale [expr {$unit * 1e-6}]
    set fund [expr {abs([waves::ideal_harmonic $terms 1]) * $scale}]
    set fails 0
    puts [format "  %-6s %3s %14s %14s %10s %9s" $what n series_A fft_A diff/fund dBc]
    for {set n 1} {$n <= $NMAX} {incr n} {
        set e [expr {abs([waves::ideal_harmonic $terms $n]) * $scale}]
        set m [lindex $meas [expr {$n - 1}]]
        set rel [expr {abs($m - $e) / $fund}]
        set ok [expr {$rel < $TOL}]
        if {!$ok} { incr fails }
        puts [format "  %-6s %3d %14.6e %14.6e %10.2e %9.1f %s" "" $n $e $m $rel \
                  [fft::dbc $m $fund] [expr {$ok ? "" : "FAIL"}]]
    }
    return $fails
}

proc check::check_case {tsv} {
    variable NMAX
    lassign [read_tsv $tsv] meta times cur
    set terms [dict get $meta terms]
    set unit [dict get $meta unit_uA]
    set periods [dict get $meta periods]
    puts "\n[dict get $meta case]: terms {$terms} f=[dict get $meta freq] unit=${unit}uA N=[llength $cur] periods=$periods"
    set fails [compare tsv $terms $unit [fft::harmonics $cur $periods $NMAX]]
    set spice [string map {.ideal.tsv .pwl.spice} $tsv]
    if {[file exists $spice]} {
        set lc [current_from_logic [read_spice_pwl $spice] $times]
        incr fails [compare logic $terms $unit [fft::harmonics $lc $periods $NMAX]]
    } else {
        puts "  missing $spice"
        incr fails
    }
    return $fails
}

proc check::main {argv} {
    set dir [expr {[llength $argv] ? [lindex $argv 0] : "tests/cases"}]
    series_table
    set fails [series_zeros]
    set files [lsort [glob -nocomplain -directory $dir *.ideal.tsv]]
    if {![llength $files]} {
        puts "no *.ideal.tsv in $dir (run stimuli/gen_cases.tcl first)"
        exit 1
    }
    foreach f $files { incr fails [check_case $f] }
    puts "\n[llength $files] cases, $fails disagreements (tolerance $check::TOL of fundamental)"
    exit [expr {$fails ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    check::main $argv
}
