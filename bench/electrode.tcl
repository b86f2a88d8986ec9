# Electrode bench: is the block stable into realistic electrode loads? A 100 kHz
# bipolar square wave of a code (+code 5 us, -code 5 us) drives three electrode
# models; after every edge but the first the ringing of the tissue current must die
# out, and the time it takes is reported.
#   e1  electrodes:          OUTP - 1 Ohm - (10 nF || 100 kOhm) - 100 Ohm tissue - (10 nF || 100 kOhm) - 1 Ohm - OUTN
#   e2  electrodes + cable:  e1 plus 1 nF from OUTP and from OUTN to VSS
#   e3  small electrodes on long leads: 1 Ohm + (1 nF || 1 MOhm) each side, 1 kOhm
#       tissue, 100 pF cable per side. It stresses the other corner from e2: the
#       highest load impedance (|Z| about 3.3 kOhm at 100 kHz against 0.33 kOhm for e1),
#       so the output nodes are high-impedance nodes whose own pole sits closest to the
#       block's internal poles (where a local loop would lose its phase margin), and the
#       largest swing: the 1 nF electrodes charge by 0.5 V a half-period at 100 uA, so the
#       bridge runs through about 1.1 V of differential output each period, nearer the
#       edge of its compliance, where the output devices' impedance and damping change.
# The transient starts from the settled bridge-off state (its operating point is
# solved with OFF high and every code low: the PWL sources' values at t = 0), holds it
# for t0, then runs `halves` half-periods: +code, -code, ... at the 5 uA and 100 uA
# codes. The ammeter VM sits in series with the tissue resistor, so i(vm) is the
# current through the tissue, not the current the cable capacitances take.
# Definitions (procs electrode::levels, electrode::edge_metrics, pure Tcl on {t i}
# lists so tests/electrode.test can feed them synthetic waveforms):
#   late level  L_k  mean of i over the last 20 % of half-period k (time-weighted)
#   step             L_k - L_(k-1) at the edge that starts half-period k
#   decay            time from the edge until i stays within +/-5 % of |step| about L_k
#                    for the rest of the half-period; the half-period length if it never
#                    does before the late-level window (not settled: inside that window
#                    the reference is no settled level, and an oscillation passing through
#                    it at the very end would otherwise count as settled)
#   zc               zero crossings of i - L_k in the second half of the half-period,
#                    counted with a hysteresis of 1 % of |step| (so the simulator's
#                    noise and a slow drift through the level do not count; a sustained
#                    oscillation counts twice a cycle)
#   tail             peak |i - L_k| in the last quarter over the peak in the first
#                    quarter, the first quarter counted from the first time i comes
#                    within 1 % of |step| of L_k (the edge itself is not ringing; from the
#                    edge if it never does); near 1 means a sustained oscillation, near 0
#                    a decaying one or none
#   osc              sustained oscillation: zc >= 3 and tail >= 0.5
#   nring            reversals of i about L_k past the 5 % band on both sides between the
#                    edge and the decay time: 0 for a monotonic settle or a drift, 1 for an
#                    overshoot, 2 or more for a ring (whose frequency the console prints).
#                    It tells whether a long decay is a ring or a slow settle of the level
# Rows: ring_decay (ns), the worst decay over models, codes and edges at a condition;
# ring_sustained (edges), how many edges do not die out: osc, or not settled within
# their half-period; information rows info_ring_<model>_<ua>u (ns, worst edge) and
# info_amp_<model>_<ua>u (%, largest error of |step|/2 against the code's nominal
# current: the decay is measured about the late levels, so a level the common mode
# drags away, current going into the cables, shows only here). zc, tail, nring, the
# ring frequency and the common mode are printed per edge.
#   tclsh bench/electrode.tcl ?-cells ..? ?-mode typ|short|pex|full? ?-jobs N? ?-out DIR?
source [file join [file dirname [info script]] lib.tcl]
namespace eval electrode {
    variable t0 1e-6      ;# hold in the settled bridge-off state before the first edge
    variable thalf 5e-6   ;# half-period of the 100 kHz square wave
    variable halves 5     ;# 2.5 periods: the edges after the first one are two of each direction
    variable tr 1e-9      ;# logic edge of the stimulus (as the edge bench)
    # Largest solver step and method. The block's edges take 5..40 ns and the cable and
    # tissue poles sit at 50 ns and slower; the PWL corners force short steps at every
    # edge and the truncation-error control keeps them short while the current moves.
    # With 10 ns steps the trapezoidal rule rang numerically (a 50 MHz point-to-point
    # ripple after some 5 uA edges into e1, counted as an oscillation), so the deck
    # integrates with Gear (bench::gear), which does not. Checked on adimpa_b at tt against
    # the trapezoidal rule at 1 ns: e1 and e3 at 5 and 100 uA, every decay within 0.7 ns,
    # no crossing counted, 6 times faster (10 s against 60 s a deck). A real ring shows
    # as a truncation error, which shortens the step, and in the zout bench's Re(Zout).
    variable tmax 10e-9
    variable codes {5 100}
    variable band 0.05    ;# settled: within +/-5 % of the step
    variable late 0.2     ;# late level: mean over the last 20 % of a half-period
    variable hyst 0.01    ;# zero-crossing hysteresis, fraction of the step
    # load netlists; VM in series with the tissue resistor (current positive from OUTP to OUTN)
    variable models [dict create \
        e1 "RP1 OUTP ea 1\nRE1 ea la 100k\nCE1 ea la 10n\nRT la lb 100\nVM lb lc 0\nRE2 lc ld 100k\nCE2 lc ld 10n\nRP2 ld OUTN 1\n" \
        e2 "RP1 OUTP ea 1\nRE1 ea la 100k\nCE1 ea la 10n\nRT la lb 100\nVM lb lc 0\nRE2 lc ld 100k\nCE2 lc ld 10n\nRP2 ld OUTN 1\nCCP OUTP VSS 1n\nCCN OUTN VSS 1n\n" \
        e3 "RP1 OUTP ea 1\nRE1 ea la 1Meg\nCE1 ea la 1n\nRT la lb 1k\nVM lb lc 0\nRE2 lc ld 1Meg\nCE2 lc ld 1n\nRP2 ld OUTN 1\nCCP OUTP VSS 100p\nCCN OUTN VSS 100p\n"]
}

# ------------------------------------------------------------------ stimulus and deck
# PWL logic sources: OFF high and every code low up to t0 (so the transient's operating
# point is the bridge-off state), then +mask, -mask, ... one half-period each.
proc electrode::pwl {vdd mask} {
    variable t0; variable tr; variable thalf; variable halves
    set m [bench::bits $mask]
    set z [bench::zeros]
    set states {}
    for {set k 0} {$k < $halves} {incr k} {
        lappend states [list [expr {$k % 2 ? [list $z $m 0] : [list $m $z 0]}] $thalf]
    }
    bench::pwl $vdd $t0 $tr [list $z $z 1] $states
}

proc electrode::deck {cell c model ua dat} {
    variable models; variable tmax; variable thalf; variable t0; variable halves
    if {![dict exists $models $model]} { error "bench/electrode.tcl, cell $cell: no load model '$model' (known: [dict keys $models]); add it to electrode::models" }
    set tend [expr {$t0 + $halves * $thalf}]
    # rusage prints the run's wall time (one thread per run: lib/ngspice.tcl's .spiceinit)
    set ctl "tran 1n [format %.10g $tend] 0 [format %.10g $tmax]\nwrdata $dat i(vm) v(outp) v(outn)\nrusage\necho RESULT done=1\n"
    return "[bench::head $cell $c][bench::klu][bench::dut $cell][dict get $models $model][electrode::pwl [dict get $c vdd] [bench::level_mask $ua]][bench::gear].control\n$ctl.endc\n.end\n"
}

# Read wrdata output (t i t vp t vn): list of {t i vp vn}
proc electrode::load {file} {
    if {![file exists $file]} { error "$file missing: the deck wrote no waveform; read the .log beside it and rerun the .sp there by hand" }
    set fh [open $file]; set pts {}
    foreach line [split [read $fh] \n] {
        if {[llength $line] >= 6 && [string is double -strict [lindex $line 0]]} {
            lappend pts [list [lindex $line 0] [lindex $line 1] [lindex $line 3] [lindex $line 5]]
        }
    }
    close $fh
    return $pts
}

# ------------------------------------------------------------------ reduction (pure Tcl)
# Points of {t i ...} lists inside [ta, tb], with linearly interpolated end points so
# that a window's mean does not depend on where the simulator's time steps fall.
proc electrode::slice {pts ta tb} {
    set out {}
    set prev ""
    foreach p $pts {
        lassign $p t i
        if {$t >= $ta && $prev ne "" && [lindex $prev 0] < $ta && $t > $ta} {
            lassign $prev tp ip
            lappend out [list $ta [expr {$ip + ($i - $ip) * ($ta - $tp) / ($t - $tp)}]]
        }
        if {$t > $tb} {
            if {$prev ne "" && [lindex $prev 0] < $tb} {
                lassign $prev tp ip
                lappend out [list $tb [expr {$ip + ($i - $ip) * ($tb - $tp) / ($t - $tp)}]]
            }
            break
        }
        if {$t >= $ta} { lappend out [list $t $i] }
        set prev $p
    }
    return $out
}

# Time-weighted (trapezoid) mean of i over [ta, tb]
proc electrode::mean {pts ta tb} {
    set w [electrode::slice $pts $ta $tb]
    if {[llength $w] < 2} { error "waveform has fewer than 2 samples between [format %.4g $ta] and [format %.4g $tb] s: the run is shorter than the stimulus" }
    set s 0.0
    foreach a [lrange $w 0 end-1] b [lrange $w 1 end] {
        set s [expr {$s + 0.5 * ([lindex $a 1] + [lindex $b 1]) * ([lindex $b 0] - [lindex $a 0])}]
    }
    expr {$s / ([lindex $w end 0] - [lindex $w 0 0])}
}

# Late level of each half-period k = 0 .. n-1 (half k spans t0 + k*T .. t0 + (k+1)*T)
proc electrode::levels {pts t0 thalf n {late 0.2}} {
    set l {}
    for {set k 0} {$k < $n} {incr k} {
        set te [expr {$t0 + ($k + 1) * $thalf}]
        lappend l [electrode::mean $pts [expr {$te - $late * $thalf}] $te]
    }
    return $l
}

# Crossings of i through level between ta and tb, with hysteresis h: a crossing counts
# when i, having been beyond -h, gets beyond +h (or the reverse); its time is that of
# the last zero crossing in between. Returns the list of crossing times.
proc electrode::crossings {pts ta tb level h} {
    set state 0; set tz ""; set out {}; set prev ""
    foreach p [electrode::slice $pts $ta $tb] {
        lassign $p t i
        set d [expr {$i - $level}]
        if {$prev ne ""} {
            lassign $prev tp dp
            if {$dp * $d < 0} { set tz [expr {$tp + $dp / ($dp - $d) * ($t - $tp)}] }
        }
        if {abs($d) > $h} {
            set s [expr {$d > 0 ? 1 : -1}]
            if {$state != 0 && $s != $state} { lappend out [expr {$tz eq "" ? $t : $tz}] }
            set state $s
        }
        set prev [list $t $d]
    }
    return $out
}

# Peak |i - level| over [ta, tb]
proc electrode::peak {pts ta tb level} {
    set m 0.0
    foreach p [electrode::slice $pts $ta $tb] { set m [expr {max($m, abs([lindex $p 1] - $level))}] }
    return $m
}

# Metrics of the edge at te that ends a half-period at late level lprev and starts one
# at late level lnew (half-period thalf). Returns a dict:
#   step (A), decay (s), settled (0/1), zc (count), tail (ratio), osc (0/1: zc >= 3 and tail >= 0.5),
#   nring (reversals past the band before the decay time), freq (Hz, from them; 0 if < 2),
#   drift (mean over 60..80 % of the half-period minus the late level, over |step|:
#          a slow drift, e.g. the common mode charging the cables, not a ring)
proc electrode::edge_metrics {pts te thalf lprev lnew {band 0.05} {hyst 0.01} {late 0.2}} {
    set step [expr {$lnew - $lprev}]
    if {$step == 0} { error "edge at [format %.4g $te] s: no step between the half-periods (both at [format %.3g $lnew] A): the code gave no current" }
    set tol [expr {$band * abs($step)}]
    set tend [expr {$te + $thalf}]
    set w [electrode::slice $pts $te $tend]
    if {[llength $w] < 2 || [lindex $w end 0] < $tend * (1 - 1e-9)} {
        error "edge at [format %.4g $te] s: the waveform ends before the half-period does ([format %.4g $tend] s)"
    }
    # decay: last excursion outside the band, then the interpolated time it comes back in
    set h [expr {$hyst * abs($step)}]
    set last -1; set first_in ""
    set k 0
    foreach p $w {
        set d [expr {abs([lindex $p 1] - $lnew)}]
        if {$d > $tol} { set last $k }
        if {$d <= $h && $first_in eq ""} { set first_in [lindex $p 0] }
        incr k
    }
    # Not settled also when the last excursion falls inside the late-level window: the
    # level the band is drawn about is then no settled level, and a sustained oscillation
    # that happens to pass through it at the end of the half-period would look settled.
    set settled 1
    if {$last >= 0 && [lindex $w $last 0] > $te + (1 - $late) * $thalf} {
        set settled 0; set decay $thalf
    } elseif {$last < 0} {
        set decay 0.0
    } else {
        lassign [lindex $w $last] ta ia; lassign [lindex $w [expr {$last + 1}]] tb ib
        set da [expr {abs($ia - $lnew)}]; set db [expr {abs($ib - $lnew)}]
        set tin [expr {$da == $db ? $tb : $ta + ($da - $tol) / ($da - $db) * ($tb - $ta)}]
        set decay [expr {$tin - $te}]
    }
    set zc [llength [electrode::crossings $pts [expr {$te + 0.5 * $thalf}] $tend $lnew $h]]
    if {$first_in eq "" || $first_in > $te + 0.25 * $thalf} { set first_in $te }
    set p1 [electrode::peak $pts $first_in [expr {$te + 0.25 * $thalf}] $lnew]
    set p4 [electrode::peak $pts [expr {$te + 0.75 * $thalf}] $tend $lnew]
    set tail [expr {$p1 > 0 ? $p4 / $p1 : 0.0}]
    # ringing that sets the decay: reversals of i about L_k between the edge and the decay
    # time that reach past the band on both sides (a monotonic settle or a drift gives 0,
    # a single overshoot 1, a ring 2 or more); its frequency from their spacing
    set xs [electrode::crossings $pts $te [expr {$te + $decay}] $lnew $tol]
    set nring [llength $xs]
    set freq 0.0
    if {$nring >= 2} { set freq [expr {($nring - 1) / (2.0 * ([lindex $xs end] - [lindex $xs 0]))}] }
    set drift [expr {([electrode::mean $pts [expr {$te + 0.6 * $thalf}] [expr {$te + 0.8 * $thalf}]] - $lnew) / abs($step)}]
    # sustained oscillation: still crossing the level late in the half-period (a drift
    # crosses it once at most, a cycle twice) with a tail as large as the first quarter's
    set osc [expr {$zc >= 3 && $tail >= 0.5}]
    dict create step $step decay $decay settled $settled zc $zc tail $tail osc $osc nring $nring freq $freq drift $drift
}

# Every edge after the first one: list of dicts (edge_metrics plus k, the half-period
# it starts, and te). n half-periods from t0, each thalf long.
proc electrode::reduce {pts t0 thalf n {band 0.05} {late 0.2} {hyst 0.01}} {
    if {$n < 2} { error "need at least 2 half-periods for an edge after the first, got $n" }
    set lev [electrode::levels $pts $t0 $thalf $n $late]
    set out {}
    for {set k 1} {$k < $n} {incr k} {
        set te [expr {$t0 + $k * $thalf}]
        set d [electrode::edge_metrics $pts $te $thalf [lindex $lev [expr {$k - 1}]] [lindex $lev $k] $band $hyst $late]
        dict set d k $k; dict set d te $te
        lappend out $d
    }
    return $out
}

# Worst of a list of edge dicts: {decay zc tail nring}
proc electrode::worst {edges} {
    set dmax 0.0; set zmax 0; set tmax 0.0; set rmax 0
    foreach d $edges {
        set dmax [expr {max($dmax, [dict get $d decay])}]
        set zmax [expr {max($zmax, [dict get $d zc])}]
        set tmax [expr {max($tmax, [dict get $d tail])}]
        set rmax [expr {max($rmax, [dict get $d nring])}]
    }
    list $dmax $zmax $tmax $rmax
}

# Largest relative error of the half step |step|/2 against the nominal current inom (A)
proc electrode::amp_error {edges inom} {
    set e 0.0
    foreach d $edges { set e [expr {max($e, abs(abs([dict get $d step]) / 2.0 / $inom - 1))}] }
    return $e
}

# Output common mode (V) at the end of each half-period and its full range over the run
# (the bridge holds no common mode: a drift that charges the cables shows here, not as
# a ring in the tissue current)
proc electrode::common_mode {rows t0 thalf n} {
    set cm [lmap r $rows { list [lindex $r 0] [expr {0.5 * ([lindex $r 2] + [lindex $r 3])}] }]
    set ends {}
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$t0 + $k * $thalf}]
        lappend ends [electrode::mean $cm [expr {$t - 0.02 * $thalf}] $t]
    }
    set vals [lmap p $cm { lindex $p 1 }]
    list $ends [tcl::mathfunc::min {*}$vals] [tcl::mathfunc::max {*}$vals]
}

# ------------------------------------------------------------------ main
proc electrode::main {argv} {
    variable models; variable codes
    set o [bench::options $argv]
    foreach cell [dict get $o -cells] {
        set conds [bench::conditions [dict get $o -mode] electrode]
        set jobs {}
        foreach c $conds { foreach m [dict keys $models] { foreach ua $codes {
            set lab "[bench::cname $c]/$m/${ua}u"
            set dat [file join [dict get $o -out] bench electrode $cell [string map {/ _} $lab].dat]
            lappend jobs [list $lab [bench::write_deck $o electrode $cell $lab [electrode::deck $cell $c $m $ua $dat]]]
        } } }
        puts "electrode bench: $cell, [llength $jobs] runs"
        set t_start [clock milliseconds]
        set logs [bench::run_all $jobs [dict get $o -jobs] "electrode $cell"]
        puts [format "  %d runs in %.0f s wall" [llength $jobs] [expr {([clock milliseconds] - $t_start) / 1000.0}]]
        set rows [electrode::analyse $o $cell $conds $logs]
        bench::write_results $o $cell electrode $rows
        bench::summary "electrode $cell" $rows
    }
}

# Reduce the waveforms of a cell's runs (logs: label -> ngspice output, for the wall
# times), print every edge, and return the result rows
proc electrode::analyse {o cell conds logs} {
    variable models; variable codes; variable t0; variable thalf; variable halves
    variable band; variable late; variable hyst
    set rows {}
    foreach c $conds {
        set cn [bench::cname $c]
        set worst 0.0; set sustained 0
        set info {}
        puts "\n  $cell $cn: per edge (k = half-period the edge starts; step in uA, decay in ns, freq in MHz, drift and cm in %/V)"
        puts [format "    %-4s %4s %2s %9s %8s %3s %3s %6s %3s %5s %6s %7s  %s" model code k step decay ok zc tail osc nring freq drift "wall s"]
        foreach m [dict keys $models] { foreach ua $codes {
            set lab "$cn/$m/${ua}u"
            set dat [file join [dict get $o -out] bench electrode $cell [string map {/ _} $lab].dat]
            set raw [electrode::load $dat]
            if {[catch {electrode::reduce $raw $t0 $thalf $halves $band $late $hyst} edges]} {
                error "$cell $lab ($dat): $edges; rerun the deck beside it by hand and look at its log"
            }
            set wall nan
            if {[dict exists $logs $lab]} { regexp {Total elapsed time \(seconds\) =\s*(\S+)} [dict get $logs $lab] -> wall }
            foreach d $edges {
                puts [format "    %-4s %4s %2d %+9.3f %8.1f %3s %3d %6.3f %3s %5d %6.2f %+6.2f%%  %s" $m $ua [dict get $d k] \
                    [expr {[dict get $d step] * 1e6}] [expr {[dict get $d decay] * 1e9}] \
                    [expr {[dict get $d settled] ? "yes" : "NO"}] [dict get $d zc] [dict get $d tail] \
                    [expr {[dict get $d osc] ? "YES" : "no"}] [dict get $d nring] \
                    [expr {[dict get $d freq] / 1e6}] [expr {100 * [dict get $d drift]}] $wall]
            }
            lassign [electrode::common_mode $raw $t0 $thalf $halves] ends cmin cmax
            puts [format "    %-4s %4s    common mode at the edges: %s V (range %.3f .. %.3f V)" $m $ua \
                [join [lmap v $ends { format %.3f $v }] " "] $cmin $cmax]
            set dmax [lindex [electrode::worst $edges] 0]
            set worst [expr {max($worst, $dmax)}]
            foreach d $edges { if {[dict get $d osc] || ![dict get $d settled]} { incr sustained } }
            # the late levels against the code's nominal current: the decay is measured about
            # the late levels, so a level the common mode drags away (current into the cables)
            # shows here and not in the decay
            set amp [electrode::amp_error $edges [expr {[bench::mask_ua [bench::level_mask $ua]] * 1e-6}]]
            lappend info [list info_ring_${m}_${ua}u $cn [bench::num [expr {$dmax * 1e9}]] ns] \
                [list info_amp_${m}_${ua}u $cn [bench::num [expr {100 * $amp}]] %]
        } }
        lappend rows [list ring_decay $cn [bench::num [expr {$worst * 1e9}]] ns] \
            [list ring_sustained $cn $sustained edges] {*}$info
    }
    return $rows
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {electrode::main $argv} msg]} { puts stderr "bench/electrode.tcl: $msg"; exit 1 }
}
