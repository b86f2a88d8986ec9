# Edge bench: edges measured against the settled (DC) levels, and the 1 MHz square wave
# the statement's "so 1 MHz works" asks for. Per condition and code (5 uA, 100 uA):
#   levels  one deck of operating points: the load current with the bridge off and at
#           +code and -code (the DC levels every edge is measured against);
#   steps   from the settled bridge-off state (the transient's own operating point):
#           +code, off, -code, off, each held tstate (1 us);
#   square  from the settled bridge-off state: +code 500 ns, -code 500 ns for
#           `periods` periods (6 us, the statement's 1 MHz).
# Rows:
#   edge_5u, edge_100u (ns): worst over every edge of both decks (off<->+code,
#       off<->-code, +code<->-code) of the time from the current first leaving the old
#       level by 10 % of the step (either way: a wrong-polarity excursion starts the
#       clock) to the time after which it stays within 90..110 % of the step for the
#       rest of the state. An edge that has not settled when the state ends counts the
#       whole state (a lower bound; the summary says "not settled").
#   settle_1m_5u, settle_1m_100u (%): worst |half-period mean / DC level - 1| over every
#       half-period after the first period of the square wave.
#   info_cm_1m_<ua>u (V): how far the output common mode moves from the settled
#       bridge-off state to the end of the square wave (nothing else reports it).
# At an extra condition of the short form (spec::short_extra) only the decks of the rows it
# is run for: edge_<ua>u takes both decks of its code, settle_1m_<ua>u the square wave.
#   tclsh bench/edge.tcl ?-cells ..? ?-mode typ|short|full? ?-jobs N?
source [file join [file dirname [info script]] lib.tcl]
namespace eval edge {
    variable t0 200e-9      ;# hold in the settled bridge-off state before the first edge
    variable tstate 1e-6    ;# state length of the steps deck
    variable thalf 500e-9   ;# half-period of the 1 MHz square wave
    variable periods 6      ;# square-wave periods (the statement's "at least 5 us")
    variable tr 1e-9        ;# logic edge of the stimulus
    variable tstep 1e-9     ;# print step (the 100 uA edges take ~7 ns): the grid edges are timed on
    variable tmax 1e-9      ;# largest solver step (5 ns moved the 5 uA edge by 20 %: it creeps along the band)
    # Integration: Gear (bench::gear), as the electrode bench. With a small output capacitance
    # (rival B with its PMOS switches at the output end: tens of fF on each output, a
    # 102 Ohm load, a differential time constant of picoseconds) the trapezoidal rule at
    # 1 ns rang point to point after a 5 uA reversal (+12 / -1.5 uA on alternate samples
    # for 500 ns, every edge counted unsettled), while its half-period means stayed right.
    # Checked on adimpa_b at tt, 5 uA square wave: the trapezoidal rule at 0.1 ns and Gear
    # at 1 ns both settle within about 10 ns, half-period means 5.370 and 5.366 uA. Over the
    # short form (every deck, trapezoidal rule at a 0.1 ns largest step against Gear at 1 ns):
    # worst edge_5u 15.4 / 15.2 ns, edge_100u 19.5 / 19.0 ns, settle_1m_5u 2.0 / 1.1 %,
    # settle_1m_100u 1.35 / 1.43 %.
    variable codes {5 100}
}

# ------------------------------------------------------------------ stimulus
# A state is {pos neg off}: bit lists over C1..C6 and C1I..C6I, and the OFF flag (bench::pwl)
# The states of one deck kind for a code, with their lengths: list of {state tlen}
proc edge::states {kind ua} {
    variable tstate; variable thalf; variable periods
    set m [bench::bits [bench::level_mask $ua]]
    set z [bench::zeros]
    set off [list $z $z 1]; set pos [list $m $z 0]; set neg [list $z $m 0]
    switch $kind {
        steps  { return [list [list $pos $tstate] [list $off $tstate] [list $neg $tstate] [list $off $tstate]] }
        square {
            set l {}
            for {set k 0} {$k < $periods} {incr k} { lappend l [list $pos $thalf] [list $neg $thalf] }
            return $l
        }
    }
    error "edge::states: unknown deck kind '$kind' (steps or square)"
}
# The DC state name of a state (off, p, n): which operating point it settles to
proc edge::state_name {state} {
    lassign $state pos neg off
    if {$off} { return off }
    expr {[lsearch $pos 1] >= 0 ? "p" : "n"}
}
# PWL logic sources: the bridge-off state from time 0 (the operating point) to t0,
# then each state for its length
proc edge::pwl {vdd states} {
    set z [bench::zeros]
    bench::pwl $vdd $edge::t0 $edge::tr [list $z $z 1] $states
}
# Edge times (start of each state) and the end time of a state list
proc edge::times {states} {
    variable t0
    set t $t0; set l {}
    foreach st $states { lappend l $t; set t [expr {$t + [lindex $st 1]}] }
    list $l $t
}

# ------------------------------------------------------------------ decks
# The DC levels: operating points of off, +code and -code for every code, in one DC sweep
# (bench::op_sweep_sources)
proc edge::levels_deck {cell c} {
    variable codes
    set vdd [dict get $c vdd]
    set z [bench::zeros]
    set states [list [list [list $z $z 1] {off i(vm)}]]
    foreach ua $codes {
        set m [bench::bits [bench::level_mask $ua]]
        lappend states [list [list $m $z 0] [list p$ua i(vm)]] [list [list $z $m 0] [list n$ua i(vm)]]
    }
    return "[bench::head $cell $c][bench::dut $cell][bench::load][bench::op_sweep_sources $vdd $states].control\n[bench::op_sweep_ctl $states].endc\n.end\n"
}
# A transient deck: the transient starts from its own operating point (bridge off,
# settled), so no settling lead is needed; the load current and the output common mode
# are written on the print grid
proc edge::tran_deck {cell c kind ua dat} {
    variable tstep
    set states [edge::states $kind $ua]
    lassign [edge::times $states] - tend
    set ctl "tran [format %gn [expr {$tstep * 1e9}]] [format %.6g $tend] 0 [format %gn [expr {$edge::tmax * 1e9}]]\nlet cm = (v(OUTP) + v(OUTN)) / 2\nlinearize i(vm) cm\nwrdata $dat i(vm) cm\necho RESULT done=1\n"
    return "[bench::head $cell $c][bench::dut $cell][bench::load][edge::pwl [dict get $c vdd] $states][bench::gear].control\n$ctl.endc\n.end\n"
}

# ------------------------------------------------------------------ reduction
# Read wrdata output: list of {t i cm}
proc edge::load {file} {
    set fh [open $file]; set pts {}
    foreach line [split [read $fh] \n] {
        if {[llength $line] >= 4 && [string is double -strict [lindex $line 0]]} {
            lappend pts [list [lindex $line 0] [lindex $line 1] [lindex $line 3]]
        }
    }
    close $fh
    if {![llength $pts]} { error "$file: no samples (the transient wrote nothing: see the .log beside it)" }
    return $pts
}
# Linear interpolation of the time at which i crosses level between two points
proc edge::xtime {p0 p1 level} {
    lassign $p0 ta ia; lassign $p1 tb ib
    if {$ib == $ia} { return $tb }
    expr {$ta + ($level - $ia) / ($ib - $ia) * ($tb - $ta)}
}
# One edge from level a to level b (the DC levels) starting at te, the state ending at
# tend. Returns {time settled}: time from the current first leaving a by 10 % of the step
# (either direction) to the time after which it stays inside 90..110 % of the step; if
# it is outside that band when the state ends, settled is 0 and the time runs to tend.
proc edge::edge_time {pts te tend a b} {
    set step [expr {$b - $a}]
    if {$step == 0} { error "edge::edge_time: the two DC levels are equal ($a): no step to time" }
    set lo [expr {min($a + 0.9 * $step, $a + 1.1 * $step)}]
    set hi [expr {max($a + 0.9 * $step, $a + 1.1 * $step)}]
    set win [lmap p $pts { expr {[lindex $p 0] >= $te && [lindex $p 0] <= $tend ? $p : [continue]} }]
    if {[llength $win] < 2} { error "edge::edge_time: fewer than 2 samples between $te and $tend" }
    # start: first sample at least 10 % of the step away from a (either side)
    set tstart ""
    set prev [lindex $win 0]
    foreach p $win {
        set d [expr {[lindex $p 1] - $a}]
        if {abs($d) >= 0.1 * abs($step)} {
            set side [expr {$d > 0 ? $a + 0.1 * abs($step) : $a - 0.1 * abs($step)}]
            set tstart [expr {$p eq $prev ? [lindex $p 0] : [edge::xtime $prev $p $side]}]
            break
        }
        set prev $p
    }
    if {$tstart eq ""} { return [list [expr {$tend - $te}] 0] }
    # end: the last sample outside the band; the band is entered between it and the next
    set last [lindex $win end]
    if {[lindex $last 1] < $lo || [lindex $last 1] > $hi} { return [list [expr {$tend - $tstart}] 0] }
    set k [expr {[llength $win] - 1}]
    while {$k > 0} {
        set i [lindex $win [expr {$k - 1}] 1]
        if {$i < $lo || $i > $hi} break
        incr k -1
    }
    if {$k == 0} { set tin [lindex $win 0 0] } else {
        set p0 [lindex $win [expr {$k - 1}]]
        set edge [expr {[lindex $p0 1] < $lo ? $lo : $hi}]
        set tin [edge::xtime $p0 [lindex $win $k] $edge]
    }
    list [expr {max(0.0, $tin - $tstart)}] 1
}
# Mean of i over [ta, tb] by the trapezoid rule on the samples inside
proc edge::mean {pts ta tb} {
    set s 0.0; set prev ""
    foreach p $pts {
        lassign $p t i
        if {$t < $ta || $t > $tb} { continue }
        if {$prev ne ""} { set s [expr {$s + ([lindex $prev 1] + $i) / 2.0 * ($t - [lindex $prev 0])}] }
        set prev $p
    }
    if {$prev eq ""} { error "no samples between $ta and $tb" }
    expr {$s / ($tb - $ta)}
}
# Every edge of a deck: list of {time settled from to}; dc is a dict off/p/n -> current
proc edge::edges {pts states dc} {
    lassign [edge::times $states] starts tend
    set out {}
    set from off
    foreach st $states te $starts te2 [concat [lrange $starts 1 end] [list $tend]] {
        set to [edge::state_name [lindex $st 0]]
        lassign [edge::edge_time $pts $te $te2 [dict get $dc $from] [dict get $dc $to]] tm ok
        lappend out [list $tm $ok $from $to]
        set from $to
    }
    return $out
}
# The square wave's worst |half-period mean / DC level - 1| after the first period
proc edge::settle_1m {pts states dc} {
    lassign [edge::times $states] starts tend
    set worst 0.0
    foreach st $states te $starts te2 [concat [lrange $starts 1 end] [list $tend]] k [lsearch -all $states *] {
        if {$k < 2} continue
        set lev [dict get $dc [edge::state_name [lindex $st 0]]]
        set worst [expr {max($worst, abs([edge::mean $pts $te $te2] / $lev - 1.0))}]
    }
    return $worst
}
# Common-mode excursion: the largest |cm - cm(0)| over the run (V)
proc edge::cm_move {pts} {
    set c0 [lindex $pts 0 2]
    set w 0.0
    foreach p $pts { set w [expr {max($w, abs([lindex $p 2] - $c0))}] }
    return $w
}

# ------------------------------------------------------------------ main
proc edge::datfile {o cell lab} { file join [dict get $o -out] bench edge $cell [string map {/ _} $lab].dat }

# The decks {ua kind} a list of rows needs ("" : every row, so every deck): edge_<ua>u
# is timed over both decks of its code, settle_1m_<ua>u on the square wave alone
proc edge::decks_for {rows} {
    variable codes
    set all {}
    foreach ua $codes { foreach kind {steps square} { lappend all [list $ua $kind] } }
    if {$rows eq ""} { return $all }
    set out {}
    foreach d $all {
        lassign $d ua kind
        if {"edge_${ua}u" in $rows || ($kind eq "square" && "settle_1m_${ua}u" in $rows)} { lappend out $d }
    }
    return $out
}

proc edge::main {argv} {
    variable codes
    set o [bench::options $argv]
    foreach cell [dict get $o -cells] {
        set conds [bench::conditions [dict get $o -mode] edge]
        set jobs {}
        foreach c $conds {
            set cn [bench::cname $c]
            lappend jobs [list $cn/levels [bench::write_deck $o edge $cell $cn/levels [edge::levels_deck $cell $c]]]
            foreach d [edge::decks_for [bench::rows_at [dict get $o -mode] edge $c]] {
                lassign $d ua kind
                set lab "$cn/${ua}u/$kind"
                lappend jobs [list $lab [bench::write_deck $o edge $cell $lab [edge::tran_deck $cell $c $kind $ua [edge::datfile $o $cell $lab]]]]
            }
        }
        puts "edge bench: $cell, [llength $jobs] runs ([llength $conds] conditions)"
        set outs [bench::run_all $jobs [dict get $o -jobs] "edge $cell"]
        set rows {}; set notes {}
        foreach c $conds {
            set cn [bench::cname $c]
            set want [bench::rows_at [dict get $o -mode] edge $c]
            set decks [edge::decks_for $want]
            set r [ngspice::results [dict get $outs $cn/levels]]
            foreach ua $codes {
                set dc [dict create off [dict get $r off] p [dict get $r p$ua] n [dict get $r n$ua]]
                set worst 0.0
                foreach kind {steps square} {
                    if {[list $ua $kind] ni $decks} continue
                    set pts [edge::load [edge::datfile $o $cell "$cn/${ua}u/$kind"]]
                    set states [edge::states $kind $ua]
                    foreach e [edge::edges $pts $states $dc] {
                        lassign $e tm ok from to
                        set worst [expr {max($worst, $tm)}]
                        if {!$ok} { lappend notes "$cn ${ua}u $kind $from->$to: not settled within its state (counted as [format %.0f [expr {$tm * 1e9}]] ns)" }
                    }
                    if {$kind eq "square" && ($want eq "" || "settle_1m_${ua}u" in $want)} {
                        lappend rows [list settle_1m_${ua}u $cn [bench::num [expr {100 * [edge::settle_1m $pts $states $dc]}]] %]
                        lappend rows [list info_cm_1m_${ua}u $cn [bench::num [edge::cm_move $pts]] V]
                    }
                }
                # the edge row only where both decks of the code ran
                if {$want eq "" || "edge_${ua}u" in $want} {
                    lappend rows [list edge_${ua}u $cn [bench::num [expr {$worst * 1e9}]] ns]
                }
            }
        }
        bench::write_results $o $cell edge $rows
        bench::summary "edge $cell" $rows
        if {[llength $notes]} { puts "  edges not settled within their state:\n    [join $notes "\n    "]" }
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {edge::main $argv} msg]} { puts stderr "bench/edge.tcl: $msg"; exit 1 }
}
