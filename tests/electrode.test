# The electrode bench's waveform reduction (bench/electrode.tcl) on synthetic load
# currents, so its definitions are pinned without ngspice: a clean exponential step,
# a decaying ring, a sustained oscillation (must be reported not settled), an
# overshoot, and a slow drift through the half-period (the common mode charging the
# cables: long decay, but no ring). Also the stimulus: the bridge-off state at t = 0.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
# the bench, without running it (its main runs only as a script)
uplevel #0 [list source [file join $root bench electrode.tcl]]

namespace eval et {
    variable t0 1e-6; variable T 5e-6; variable n 5; variable A 100e-6
    variable pi [expr {acos(-1.0)}]
    # A bipolar square wave of amplitude A (+A, -A, ...; 0 before t0) sampled with the
    # steps dts (cycled, so an uneven grid like the simulator's), ending at the last edge
    # plus a half-period, each edge followed by the response `body`: an expression in tau
    # (time since the edge), a (the old level), b (the new level) and s = b - a, giving i.
    proc wave {body {dts 2e-9}} {
        variable t0; variable T; variable n; variable A
        set pts {}
        set tend [expr {$t0 + $n * $T}]
        set t 0.0
        for {set j 0} {1} {incr j} {
            if {$j > 0} { set t [expr {$t + [lindex $dts [expr {$j % [llength $dts]}]]}] }
            if {$t > $tend} { set t $tend }
            # an edge's own sample still belongs to the half-period it ends (the block
            # answers after its logic edge, so the simulated current does the same)
            set k [expr {min($n - 1, int(ceil(($t - $t0) / $T)) - 1)}]
            if {$k < 0} { lappend pts [list $t 0.0]; continue }
            set tau [expr {$t - $t0 - $k * $T}]
            set a [expr {$k == 0 ? 0.0 : ($k % 2 ? $A : -$A)}]
            set b [expr {$k % 2 ? -$A : $A}]
            set s [expr {$b - $a}]
            lappend pts [list $t [expr $body]]
            if {$t >= $tend} break
        }
        return $pts
    }
    proc run {pts} {
        variable t0; variable T; variable n
        electrode::reduce $pts $t0 $T $n
    }
    # one field of every edge, in ns where it is a time
    proc field {edges key {scale 1}} { lmap d $edges { expr {[dict get $d $key] * $scale} } }
    proc within {vals lo hi} {
        foreach v $vals { if {$v < $lo || $v > $hi} { return "$v outside $lo..$hi" } }
        return ok
    }
}

test electrode-1 {late levels of a square wave are its levels, and the first edge is not measured} -body {
    set pts [et::wave {$b - $s * exp(-$tau / 20e-9)}]
    set lev [electrode::levels $pts $et::t0 $et::T $et::n]
    set e [et::run $pts]
    list [lmap l $lev { format %.3f [expr {$l * 1e6}] }] [llength $e] [et::field $e k] [lmap s [et::field $e step 1e6] { format %.1f $s }]
} -result {{100.000 -100.000 100.000 -100.000 100.000} 4 {1 2 3 4} {-200.0 200.0 -200.0 200.0}}

test electrode-2 {clean exponential step: decay = tau ln 20, settled, no ring, no oscillation} -body {
    set e [et::run [et::wave {$b - $s * exp(-$tau / 20e-9)}]]
    set want [expr {20 * log(20)}]
    list [et::within [et::field $e decay 1e9] [expr {$want - 1}] [expr {$want + 1}]] \
        [et::field $e settled] [et::field $e zc] [et::field $e nring] \
        [et::within [et::field $e tail] 0 0.01] [et::field $e osc]
} -result {ok {1 1 1 1} {0 0 0 0} {0 0 0 0} ok {0 0 0 0}}

test electrode-3 {decaying ring (10 MHz, 200 ns envelope): decay where the envelope meets 5 %, ring counted, its frequency found} -body {
    set e [et::run [et::wave {$b - $s * exp(-$tau / 200e-9) * cos(2 * $et::pi * 10e6 * $tau)}]]
    # envelope 5 % at 200 ns x ln 20 = 599 ns; the last peak past the band is the one at 550 ns
    list [et::within [et::field $e decay 1e9] 550 600] [et::field $e settled] [et::field $e zc] \
        [et::within [et::field $e nring] 8 14] [et::within [et::field $e freq 1e-6] 9.5 10.5] \
        [et::within [et::field $e tail] 0 0.01] [et::field $e osc]
} -result {ok {1 1 1 1} {0 0 0 0} ok ok ok {0 0 0 0}}

test electrode-4 {sustained oscillation (10 % of the step at 1 MHz): not settled, decay = the half-period, crossings and tail show it} -body {
    set e [et::run [et::wave {$b - $s * exp(-$tau / 20e-9) + 0.1 * abs($s) * sin(2 * $et::pi * 1e6 * $tau)}]]
    list [et::field $e decay 1e9] [et::field $e settled] [et::within [et::field $e zc] 4 6] \
        [et::within [et::field $e tail] 0.9 1.1] [et::field $e osc]
} -result {{5000.0 5000.0 5000.0 5000.0} {0 0 0 0} ok ok {1 1 1 1}}

test electrode-5 {a small sustained oscillation inside the band is settled, but the crossings and the tail still show it} -body {
    set e [et::run [et::wave {$b - $s * exp(-$tau / 20e-9) + 0.02 * abs($s) * sin(2 * $et::pi * 1e6 * $tau)}]]
    list [et::field $e settled] [et::within [et::field $e decay 1e9] 0 100] [et::within [et::field $e zc] 4 6] \
        [et::within [et::field $e tail] 0.9 1.1] [et::field $e osc]
} -result {{1 1 1 1} ok ok ok {1 1 1 1}}

test electrode-6 {overshoot (20 % of the step at 100 ns): decay until it is back inside 5 %, one reversal, no ring} -body {
    set e [et::run [et::wave {$b - $s * exp(-$tau / 10e-9) + 0.2 * $s * ($tau / 100e-9) * exp(1 - $tau / 100e-9)}]]
    # 0.2 x e^(1-x) = 0.05 past the peak: x = 3.69, i.e. 369 ns (the 10 ns rise adds nothing)
    list [et::within [et::field $e decay 1e9] 360 378] [et::field $e settled] [et::field $e nring] [et::field $e zc] \
        [et::within [et::field $e tail] 0 0.05] [et::field $e osc]
} -result {ok {1 1 1 1} {1 1 1 1} {0 0 0 0} ok {0 0 0 0}}

test electrode-7 {a slow drift through the half-period (common mode charging the cables): long decay, no ring, one crossing at most, and the drift column shows it} -body {
    # a ramp of 20 % of the step over the half-period, zero at 90 % (the late level),
    # starting with the edge (the current is continuous at the edge, as the block's is)
    set e [et::run [et::wave {$b - $s * exp(-$tau / 20e-9) + 0.2 * $s * ($tau / $et::T - 0.9) * (1 - exp(-$tau / 20e-9))}]]
    # outside +/-5 % until 0.2 (x - 0.9) = -0.05: x = 0.65, 3250 ns
    list [et::within [et::field $e decay 1e9] 3240 3260] [et::field $e nring] [et::field $e zc] \
        [et::within [lmap d [et::field $e drift] { expr {abs($d)} }] 0.039 0.041] [et::field $e osc]
} -result {ok {0 0 0 0} {1 1 1 1} ok {0 0 0 0}}

test electrode-8 {sampling: the same ring on an uneven time grid (as the simulator's steps) gives the same decay} -body {
    set a [et::run [et::wave {$b - $s * exp(-$tau / 200e-9) * cos(2 * $et::pi * 10e6 * $tau)} 1e-9]]
    set b [et::run [et::wave {$b - $s * exp(-$tau / 200e-9) * cos(2 * $et::pi * 10e6 * $tau)} {0.3e-9 3.7e-9 1.1e-9 6.2e-9}]]
    set d {}
    foreach x [et::field $a decay 1e9] y [et::field $b decay 1e9] { lappend d [expr {abs($x - $y) < 2.0}] }
    set d
} -result {1 1 1 1}

test electrode-9 {worst, and the amplitude error against the nominal current} -body {
    set e [et::run [et::wave {$b - $s * exp(-$tau / 20e-9)}]]
    lassign [electrode::worst $e] d z t r
    list [expr {abs($d * 1e9 - 20 * log(20)) < 1}] $z $r [format %.4f [electrode::amp_error $e 80e-6]]
} -result {1 0 0 0.2500}

test electrode-10 {a waveform shorter than the stimulus is refused, naming the window} -body {
    set pts [et::wave {$b - $s * exp(-$tau / 20e-9)}]
    electrode::reduce [lrange $pts 0 end-1000] $et::t0 $et::T $et::n
} -returnCodes error -match glob -result {*fewer than 2 samples between 2.5e-05 and 2.6e-05 s*shorter than the stimulus*}

test electrode-11 {a code that gives no current is refused} -body {
    electrode::reduce [et::wave {0.0}] $et::t0 $et::T $et::n
} -returnCodes error -match glob -result {*no step between the half-periods*the code gave no current*}

# The deck head reads the kit's res_xhigh_po tempco (bench::rtc). The deck tests load a
# committed cut of the kit file (tests/cases/kit_xhigh_tc.tcl) instead of build/kit/kit.tcl,
# which 'make kit' writes, and put back whatever kit was loaded before, for the test
# files that follow in the same process.
proc et::kit_save {} {
    variable kitsave [list [info exists ::kit::kit] [expr {[info exists ::kit::kit] ? $::kit::kit : ""}] $::kit::file]
}
proc et::kit_restore {} {
    variable kitsave
    lassign $kitsave had d f
    if {$had} { set ::kit::kit $d } else { unset -nocomplain ::kit::kit }
    set ::kit::file $f
}

# the deck: the transient's operating point is the bridge-off state (OFF high, every
# code low at t = 0), the first edge at t0, +code then -code; the ammeter beside the tissue
test electrode-12 {stimulus: bridge off at t = 0, first edge at t0, +code then -code} -body {
    set src [electrode::pwl 3.3 [bench::level_mask 5]]
    set off [lindex [regexp -inline -line {^VOFF OFF 0 PWL\(.*\)$} $src] 0]
    set c1 [lindex [regexp -inline -line {^VC1 C1 0 PWL\(.*\)$} $src] 0]
    set c1i [lindex [regexp -inline -line {^VC1I C1I 0 PWL\(.*\)$} $src] 0]
    list [string match "VOFF OFF 0 PWL(0 3.3 1e-06 3.3 1.001e-06 0 *" $off] \
        [string match "VC1 C1 0 PWL(0 0 1e-06 0 1.001e-06 3.3 6e-06 3.3 6.001e-06 0 *" $c1] \
        [string match "VC1I C1I 0 PWL(0 0 1e-06 0 1.001e-06 0 6e-06 0 6.001e-06 3.3 *" $c1i] \
        [llength [regexp -all -inline -line {^V\S+ \S+ 0 PWL} $src]]
} -result {1 1 1 13}

test electrode-13 {every load model has the ammeter in series with the tissue resistor, and the largest step is at most 10 ns (checked against 1 ns)} -setup {
    et::kit_save
    kit::load [file join $root tests cases kit_xhigh_tc.tcl]
} -cleanup {
    et::kit_restore
} -body {
    set r {}
    dict for {m text} $electrode::models {
        lappend r $m [regexp -line {^RT la lb } $text] [regexp -line {^VM lb lc 0$} $text]
    }
    lappend r [expr {$electrode::tmax <= 10e-9}] [string match "*.option method=gear*" [electrode::deck adimpa_b [bench::cond tt 3.3 27] e1 5 x.dat]]
} -result {e1 1 1 e2 1 1 e3 1 1 1 1}

# the committed cut above must not hide a missing kit in a real run: with no kit loaded
# and none on disk (a made-up kit folder as the bench's root) the deck is refused
test electrode-14 {without the kit the deck is refused, naming the kit file and 'make kit' (no default)} -setup {
    et::kit_save
    unset -nocomplain ::kit::kit
    set et_root $bench::root
    set bench::root [file join $root build nokit]
} -cleanup {
    set bench::root $et_root
    et::kit_restore
} -body {
    electrode::deck adimpa_b [bench::cond tt 3.3 27] e1 5 x.dat
} -returnCodes error -match glob -result "*kit file [file join $root build nokit build kit kit.tcl] missing: run 'make kit'*"

# The hand analysis sizes B's off-state keepers for the e1 electrodes after one half-period
# (hand::decide, k_cdl and k_thalf): its numbers are this bench's, not a copy that may drift
test electrode-15 {the keeper's electrode (hand::decide) is this bench's e1: its half-period and its two double layers in series} -setup {
    namespace eval ::hand {}
    uplevel #0 [list source [file join $root analysis hand.tcl]]
    set saved [expr {[info exists ::hand::d] ? $::hand::d : ""}]
} -body {
    hand::decide
    set e1 [dict get $electrode::models e1]
    regexp -line {^CE1 \S+ \S+ (\S+)$} $e1 -> c1
    regexp -line {^CE2 \S+ \S+ (\S+)$} $e1 -> c2
    set c1 [string map {n e-9} $c1]; set c2 [string map {n e-9} $c2]
    list [expr {abs([dict get $::hand::d k_thalf] - $electrode::thalf) <= 1e-12 * $electrode::thalf}] \
         [expr {abs([dict get $::hand::d k_cdl] - $c1 * $c2 / ($c1 + $c2)) <= 1e-9 * [dict get $::hand::d k_cdl]}]
} -cleanup {
    set ::hand::d $saved
} -result {1 1}

cleanupTests
