# Edge bench: the 5 uA and 100 uA codes switched at a 1 MHz rhythm (250 ns per
# state: +I, zero, -I, zero) into 100 Ohm + 2 x 1 Ohm, after 2 us of settling.
# The load current is written out and the 10-90 % times of all four edges are
# measured here. Rows: edge_5u, edge_100u (ns, worst edge).
#   tclsh bench/edge.tcl ?-cells ..? ?-mode short|full? ?-jobs N?
source [file join [file dirname [info script]] lib.tcl]
namespace eval edge {
    variable t0 2e-6      ;# settling before the first edge
    variable tstate 250e-9
    variable tr 1e-9      ;# logic edge of the stimulus
}

# PWL logic sources for a list of states {pos neg off} of length tstate each,
# starting at t0 (state 0 also holds from time 0).
proc edge::pwl {vdd states} {
    variable t0; variable tstate; variable tr
    set names {C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I OFF}
    set src ""
    foreach n $names idx [lsearch -all $names *] {
        set pts "0 [edge::level $vdd [lindex $states 0] $idx]"
        set t $t0
        foreach s [lrange $states 1 end] prev [lrange $states 0 end-1] {
            append pts " [format %.4g $t] [edge::level $vdd $prev $idx] [format %.4g [expr {$t + $tr}]] [edge::level $vdd $s $idx]"
            set t [expr {$t + $tstate}]
        }
        append src "V$n $n 0 PWL($pts)\n"
    }
    return $src
}
proc edge::level {vdd state idx} {
    lassign $state pos neg off
    set bits [concat $pos $neg [list $off]]
    expr {[lindex $bits $idx] ? $vdd : 0}
}

proc edge::deck {cell c ua dat} {
    variable t0; variable tstate
    set m [bench::bits [bench::level_mask $ua]]
    set z [bench::zeros]
    set states [list [list $z $z 1] [list $m $z 0] [list $z $z 1] [list $z $m 0] [list $z $z 1]]
    set tend [expr {$t0 + 4 * $tstate}]
    set ctl "tran 1n $tend 1.9u\nlinearize i(vm)\nwrdata $dat i(vm)\necho RESULT done=1\n"
    return "[bench::head $cell $c][bench::dut $cell][bench::load][edge::pwl [dict get $c vdd] $states].control\n$ctl.endc\n.end\n"
}

# Read wrdata output: list of {t i}
proc edge::load {file} {
    set fh [open $file]; set pts {}
    foreach line [split [read $fh] \n] {
        if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]} { lappend pts [lrange $line 0 1] }
    }
    close $fh
    return $pts
}
# Mean of i over [ta, tb]
proc edge::mean {pts ta tb} {
    set s 0.0; set n 0
    foreach p $pts { lassign $p t i; if {$t >= $ta && $t <= $tb} { set s [expr {$s + $i}]; incr n } }
    if {$n == 0} { error "no samples between $ta and $tb" }
    expr {$s / $n}
}
# First time after ta at which i crosses level (either direction), interpolated
proc edge::cross {pts ta level} {
    set prev ""
    foreach p $pts {
        lassign $p t i
        if {$t < $ta} { set prev $p; continue }
        if {$prev ne ""} {
            lassign $prev t0 i0
            if {($i0 - $level) * ($i - $level) <= 0 && $i != $i0} {
                return [expr {$t0 + ($level - $i0) / ($i - $i0) * ($t - $t0)}]
            }
        }
        set prev $p
    }
    error "the load current never crossed [format %.3g $level] A after [format %.3g $ta] s"
}
# Worst 10-90 % time of the four edges (s)
proc edge::worst {pts} {
    variable t0; variable tstate
    set worst 0.0
    set lev {}
    for {set k 0} {$k < 5} {incr k} {
        set te [expr {$t0 + $k * $tstate}]
        lappend lev [edge::mean $pts [expr {$te - 50e-9}] $te]
    }
    for {set k 1} {$k < 5} {incr k} {
        set a [lindex $lev [expr {$k - 1}]]; set b [lindex $lev $k]
        set te [expr {$t0 + ($k - 1) * $tstate}]
        set t10 [edge::cross $pts $te [expr {$a + 0.1 * ($b - $a)}]]
        set t90 [edge::cross $pts $te [expr {$a + 0.9 * ($b - $a)}]]
        set worst [expr {max($worst, $t90 - $t10)}]
    }
    return $worst
}

proc edge::main {argv} {
    set o [bench::options $argv]
    foreach cell [dict get $o -cells] {
        set conds [bench::conditions [dict get $o -mode]]
        set jobs {}
        foreach c $conds { foreach ua {5 100} {
            set lab "[bench::cname $c]/${ua}u"
            set dat [file join [dict get $o -out] bench edge $cell [string map {/ _} $lab].dat]
            lappend jobs [list $lab [bench::write_deck $o edge $cell $lab [edge::deck $cell $c $ua $dat]]]
        } }
        puts "edge bench: $cell, [llength $jobs] runs"
        bench::run_all $jobs [dict get $o -jobs] "edge $cell"
        set rows {}
        foreach c $conds { foreach ua {5 100} {
            set lab "[bench::cname $c]/${ua}u"
            set pts [edge::load [file join [dict get $o -out] bench edge $cell [string map {/ _} $lab].dat]]
            lappend rows [list edge_${ua}u [bench::cname $c] [bench::num [expr {[edge::worst $pts] * 1e9}]] ns]
        } }
        bench::write_results $o $cell edge $rows
        bench::summary "edge $cell" $rows
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {edge::main $argv} msg]} { puts stderr "bench/edge.tcl: $msg"; exit 1 }
}
