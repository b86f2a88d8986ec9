# FFT bench: the 18(+1) 30(-1) 42(+1) sum at 100 kHz, 100 uA steps, driven by the
# generated PWL stimuli (tests/cases, from stimuli/gen_cases.tcl). The load current
# is sampled coherently (2 periods after 1 of settling, 1024 points a period) and
# transformed here; the same transform of the ideal stimulus is printed beside it.
# First the ideal zeros from the cos(n beta)/n series are shown.
# Rows: fft_h3, fft_h5 (dBc); info_fund (fundamental, uA).
#   tclsh bench/fft.tcl ?-cells ..? ?-mode short|full? ?-jobs N? ?-case NAME?
source [file join [file dirname [info script]] lib.tcl]
source [file join $bench::root stimuli fft.tcl]
namespace eval fftb { variable terms {18 +1 30 -1 42 +1} }

# The case's header fields (freq, periods, npoints, settle_periods)
proc fftb::header {file} {
    set h [dict create]
    set fh [open $file]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\*\s*(\w+):\s*(\S+)} $line -> k v]} { dict set h $k $v }
    }
    close $fh
    foreach k {freq periods npoints settle_periods} {
        if {![dict exists $h $k]} { error "$file: header has no '$k:' (regenerate with tclsh stimuli/gen_cases.tcl)" }
    }
    return $h
}

proc fftb::deck {cell c case dat} {
    set pwl [file join $bench::root tests cases $case.pwl.spice]
    set h [fftb::header $pwl]
    set per [expr {1.0 / [dict get $h freq]}]
    set tstep [expr {$per * [dict get $h periods] / [dict get $h npoints]}]
    set t0 [expr {$per * [dict get $h settle_periods]}]
    set tend [expr {$t0 + $per * [dict get $h periods]}]
    # linearize resamples on the tran step from tstart: the coherent grid. Beside the
    # current (for plots) its integral q: the FFT takes bin averages (q[k+1]-q[k])/tstep,
    # i.e. the exact charge in each bin. Point samples of the ~10 ns turn-on spikes alias
    # (at tt the point samples put h5 of B 2 dB below the exact Fourier integral).
    set ctl "tran [format %.10g $tstep] [format %.10g $tend] [format %.10g $t0]\nlet q = integ(i(vm))\nlinearize i(vm) q\nwrdata $dat i(vm) q\necho RESULT done=1\n"
    return "[bench::head $cell $c][bench::klu][bench::dut $cell][bench::load].include \"$pwl\"\n.control\n$ctl.endc\n.end\n"
}

# First npoints samples of a wrdata file: bin averages of the current from the charge
# column (t i t q), the first n bins of the coherent grid
proc fftb::samples {file n} {
    set fh [open $file]; set t {}; set q {}
    foreach line [split [read $fh] \n] {
        if {[llength $line] >= 4 && [string is double -strict [lindex $line 0]]} {
            lappend t [lindex $line 0]; lappend q [lindex $line 3]
        }
    }
    close $fh
    if {[llength $q] < $n + 1} { error "$file: [llength $q] points of i and q, need [expr {$n + 1}] (n bins + 1)" }
    set s {}
    for {set k 0} {$k < $n} {incr k} {
        set dt [expr {[lindex $t [expr {$k + 1}]] - [lindex $t $k]}]
        lappend s [expr {([lindex $q [expr {$k + 1}]] - [lindex $q $k]) / $dt}]
    }
    return $s
}

# Periodic steady state: the fundamental of each analysed period against the first's
# (relative change).  A bias line still settling moves the level from period to period
# (and the FFT shows it as false harmonics), so the bench refuses such a window.  The
# fundamental, not the sample-by-sample difference: the edge samples jitter with the
# simulator's time steps without the wave being unsettled.
namespace eval fftb { variable settle_max 0.001 }
proc fftb::unsettled {s periods} {
    set n [expr {[llength $s] / $periods}]
    set f0 [lindex [fft::harmonics [lrange $s 0 [expr {$n - 1}]] 1 1] 0]
    if {$f0 == 0} { return 0.0 }
    set worst 0.0
    for {set k 1} {$k < $periods} {incr k} {
        set fk [lindex [fft::harmonics [lrange $s [expr {$k * $n}] [expr {($k + 1) * $n - 1}]] 1 1] 0]
        set worst [expr {max($worst, abs($fk / $f0 - 1))}]
    }
    return $worst
}

# Harmonics 1, 3, 5 in dBc of a sample list
proc fftb::analyse {s periods} {
    set a [fft::harmonics $s $periods 7]
    set f [lindex $a 0]
    list $f [fft::dbc [lindex $a 2] $f] [fft::dbc [lindex $a 4] $f]
}

proc fftb::ideal_table {} {
    variable terms
    puts "Ideal harmonics of the sum $terms from the cos(n beta)/n series (per unit level):"
    foreach n {1 3 5 7} { puts [format "  n=%d  %+.6f" $n [waves::ideal_harmonic $terms $n]] }
    foreach n {3 5} {
        if {abs([waves::ideal_harmonic $terms $n]) > 1e-12} { error "the series says harmonic $n of the sum is not zero: the stimulus is wrong" }
    }
    puts "  3rd and 5th are ideal zeros."
}

proc fftb::main {argv} {
    set o [bench::options $argv {-case sum18_30_42_100k_100u}]
    fftb::ideal_table
    set case [dict get $o -case]
    set h [fftb::header [file join $bench::root tests cases $case.pwl.spice]]
    set np [dict get $h npoints]; set per [dict get $h periods]
    # the ideal stimulus through the same FFT, for reference
    set fh [open [file join $bench::root tests cases $case.ideal.tsv]]
    set ideal {}
    foreach line [split [read $fh] \n] { if {[llength $line] == 2 && [string is double -strict [lindex $line 0]]} { lappend ideal [lindex $line 1] } }
    close $fh
    lassign [fftb::analyse $ideal $per] f0 h3 h5
    puts [format "Ideal stimulus FFT: fundamental %.4g uA, 3rd %.1f dBc, 5th %.1f dBc (sampling floor)" [expr {$f0 * 1e6}] $h3 $h5]
    foreach cell [dict get $o -cells] {
        set conds [bench::conditions [dict get $o -mode] fft]
        set jobs {}
        foreach c $conds {
            set lab [bench::cname $c]
            set dat [file join [dict get $o -out] bench fft $cell [string map {/ _} $lab].dat]
            lappend jobs [list $lab [bench::write_deck $o fft $cell $lab [fftb::deck $cell $c $case $dat]]]
        }
        puts "fft bench: $cell, [llength $jobs] runs"
        bench::run_all $jobs [dict get $o -jobs] "fft $cell"
        set rows {}
        foreach c $conds {
            set lab [bench::cname $c]
            set s [fftb::samples [file join [dict get $o -out] bench fft $cell [string map {/ _} $lab].dat] $np]
            set u [fftb::unsettled $s $per]
            if {$u > $fftb::settle_max} {
                error [format "%s %s: the fundamental moves by %.3g %% between analysed periods (at most %.3g %%): not in steady state; raise SETTLE_TIME in stimuli/gen_cases.tcl and run make stimuli" \
                           $cell $lab [expr {100 * $u}] [expr {100 * $fftb::settle_max}]]
            }
            lassign [fftb::analyse $s $per] f h3 h5
            lappend rows [list fft_h3 $lab [bench::num $h3] dBc] [list fft_h5 $lab [bench::num $h5] dBc] \
                         [list info_fund $lab [bench::num [expr {$f * 1e6}]] uA]
        }
        bench::write_results $o $cell fft $rows
        bench::summary "fft $cell" $rows
    }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fftb::main $argv} msg]} { puts stderr "bench/fft.tcl: $msg"; exit 1 }
}
