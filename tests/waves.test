# waves.test -- stimuli/waves.tcl, stimuli/fft.tcl, gen_cases/check_ideal.
package require tcltest 2.5
namespace import -force ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
source [file join $::root stimuli waves.tcl]
source [file join $::root stimuli fft.tcl]
source [file join $::root stimuli check_ideal.tcl]

namespace eval wt {
    variable SUM {18 +1 30 -1 42 +1}
    variable pi [expr {acos(-1.0)}]
}

# |b_n| of the ramped ideal current (unit 1), FFT over `periods` periods.
proc wt::fft_harm {terms {freq 100e3} {periods 2} {npts 2048} {nmax 9}} {
    set pwl [waves::ideal_current_pwl $terms 1e6 $freq $periods 1e-9]
    set s [waves::sample_pwl $pwl [waves::coherent_times $freq $periods $npts]]
    return [fft::harmonics $s $periods $nmax]
}
proc wt::rel {a ref} { expr {abs($a) / abs($ref)} }
proc wt::near {a b {tol 1e-12}} { expr {abs($a - $b) < $tol} }
proc wt::errmsg {script} {
    catch {uplevel 1 $script} m
    return $m
}

# --- series -----------------------------------------------------------------
test series-1 {30 deg has no 3rd harmonic} {
    wt::near [waves::ideal_harmonic {30 +1} 3] 0
} 1
test series-2 {18 deg has no 5th harmonic} {
    wt::near [waves::ideal_harmonic {18 +1} 5] 0
} 1
test series-3 {sum 18-30+42 has neither 3rd nor 5th} {
    list [wt::near [waves::ideal_harmonic $wt::SUM 3] 0] \
         [wt::near [waves::ideal_harmonic $wt::SUM 5] 0]
} {1 1}
test series-4 {fundamental of the sum = 4/pi*(cos18-cos30+cos42)} {
    set d [expr {$wt::pi / 180}]
    set want [expr {4 / $wt::pi * (cos(18*$d) - cos(30*$d) + cos(42*$d))}]
    wt::near [waves::ideal_harmonic $wt::SUM 1] $want
} 1
test series-5 {even harmonics are zero, 18 deg 3rd is nonzero} {
    list [waves::ideal_harmonic $wt::SUM 2] \
         [expr {abs([waves::ideal_harmonic {18 +1} 3]) > 0.2}]
} {0.0 1}
test series-6 {beta=0 is the plain square wave 4/pi} {
    wt::near [waves::ideal_harmonic {0 +1} 1] [expr {4 / $wt::pi}]
} 1

# --- FFT of generated samples ------------------------------------------------
test fftgen-1 {FFT: 30 deg has no 3rd (below 1e-2 of fundamental)} {
    lassign [wt::fft_harm {30 +1}] h1 h2 h3
    list [expr {[wt::rel $h3 $h1] < 1e-2}] [expr {abs($h1 - [waves::ideal_harmonic {30 +1} 1]) < 1e-2}]
} {1 1}
test fftgen-2 {FFT: 18 deg has no 5th, but has a 3rd} {
    set h [wt::fft_harm {18 +1}]
    list [expr {[wt::rel [lindex $h 4] [lindex $h 0]] < 1e-2}] \
         [expr {[wt::rel [lindex $h 2] [lindex $h 0]] > 0.1}]
} {1 1}
test fftgen-3 {FFT: sum has no 3rd or 5th, fundamental matches series} {
    set h [wt::fft_harm $wt::SUM]
    set b1 [waves::ideal_harmonic $wt::SUM 1]
    list [expr {[wt::rel [lindex $h 2] $b1] < 1e-2}] \
         [expr {[wt::rel [lindex $h 4] $b1] < 1e-2}] \
         [expr {abs([lindex $h 0] - $b1) < 1e-2 * $b1}]
} {1 1 1}
test fftgen-4 {FFT of generated tests/cases sum file: no 3rd/5th} {
    lassign [check::read_tsv [file join $::root tests cases sum18_30_42_100k_100u.ideal.tsv]] meta t i
    set h [fft::harmonics $i [dict get $meta periods] 5]
    list [expr {[wt::rel [lindex $h 2] [lindex $h 0]] < 1e-2}] \
         [expr {[wt::rel [lindex $h 4] [lindex $h 0]] < 1e-2}]
} {1 1}
test fftgen-5 {FFT of current rebuilt from the generated PWL logic sources} {
    set f [file join $::root tests cases sum18_30_42_100k_100u]
    lassign [check::read_tsv $f.ideal.tsv] meta t i
    set c [check::current_from_logic [check::read_spice_pwl $f.pwl.spice] $t]
    set h [fft::harmonics $c [dict get $meta periods] 5]
    set want [expr {100e-6 * [waves::ideal_harmonic $wt::SUM 1]}]
    list [expr {abs([lindex $h 0] - $want) < 1e-2 * $want}] \
         [expr {[wt::rel [lindex $h 2] $want] < 1e-2}] \
         [expr {[wt::rel [lindex $h 4] $want] < 1e-2}]
} {1 1 1}

# --- levels / breakpoints --------------------------------------------------------
test level-1 {levels of the sum} {
    lmap th {10 20 35 90 140 155 170 200 215 270 330 350 380} {waves::level $wt::SUM $th}
} {0 1 0 1 0 1 0 -1 0 -1 -1 0 1}
test level-2 {breakpoints of the sum are exact} {
    lmap s [waves::breakpoints $wt::SUM] {list [expr {int([lindex $s 0])}] [lindex $s 1]}
} {{0 0} {18 1} {30 0} {42 1} {138 0} {150 1} {162 0} {198 -1} {210 0} {222 -1} {318 0} {330 -1} {342 0}}
test level-3 {multi-level sums reach +-3} {
    set t {10 +1 20 +1 30 +1}
    list [waves::level $t 90] [waves::level $t 270] [waves::level $t 15] [waves::level $t -90]
} {3 -3 1 -3}
test level-4 {edge is exactly at the angle (half-open)} {
    list [waves::level {30 +1} 29.999999] [waves::level {30 +1} 30] [waves::level {30 +1} 150]
} {0 1 0}

# --- validation -------------------------------------------------------------
test valid-1 {negative angle} -body {
    waves::level {-5 +1} 10
} -returnCodes error -match glob -result {negative angle -5*}
test valid-2 {angle >= 90} -body {
    waves::breakpoints {90 +1}
} -returnCodes error -match glob -result {*90 deg >= 90 deg*}
test valid-3 {empty terms} -body {
    waves::ideal_harmonic {} 1
} -returnCodes error -match glob -result {empty terms*}
test valid-4 {non-integer sign} -body {
    waves::level {18 +1.5} 10
} -returnCodes error -match glob -result {sign '+1.5' for angle 18 is not an integer}
test valid-5 {odd-length terms} -body {
    waves::level {18 +1 30} 10
} -returnCodes error -match glob -result {*odd length*}
test valid-6 {non-numeric angle} -body {
    waves::level {x +1} 10
} -returnCodes error -result {angle 'x' is not a number}

# --- code mapping -----------------------------------------------------------
test code-1 {every 5..100 step 5 maps to a code summing to it} {
    set bad {}
    for {set a 5} {$a <= 100} {incr a 5} {
        set c [waves::code_for $a]
        if {[llength $c] != 6 || [waves::code_value $c] != $a} { lappend bad $a }
    }
    set bad
} {}
test code-2 {greedy from the largest weight} {
    list [waves::code_for 100] [waves::code_for 5] [waves::code_for 45] [waves::code_for 60]
} {{1 1 1 1 1 1} {1 0 0 0 0 0} {1 0 0 0 0 1} {0 0 0 1 0 1}}
test code-3 {7 uA is not a multiple of 5} {
    wt::errmsg {waves::code_for 7}
} {amplitude 7 uA is not a multiple of 5 uA}
test code-4 {0, 105, -5 are out of range} {
    lmap a {0 105 -5} {wt::errmsg [list waves::code_for $a]}
} {{amplitude 0 uA outside 5..100 uA} {amplitude 105 uA outside 5..100 uA} {amplitude -5 uA outside 5..100 uA}}
test code-5 {non-numeric and fractional amplitudes} {
    list [wt::errmsg {waves::code_for abc}] [wt::errmsg {waves::code_for 7.5}]
} {{amplitude 'abc' uA is not a number} {amplitude 7.5 uA is not a multiple of 5 uA}}
test code-6 {level mapping: +1, -1, 0} {
    list [waves::logic_for_level 1 25] [waves::logic_for_level -1 25] [waves::logic_for_level 0 25]
} {{1 0 0 1 0 0 0 0 0 0 0 0 0} {0 0 0 0 0 0 1 0 0 1 0 0 0} {0 0 0 0 0 0 0 0 0 0 0 0 1}}
test code-7 {level 3 x 50 uA exceeds the range} {
    wt::errmsg {waves::logic_for_level 3 50}
} {level 3 x 50 uA: amplitude 150 uA outside 5..100 uA}

# --- PWL sources ------------------------------------------------------------
test pwl-1 {13 named sources on the right nets, {vdd} as high} {
    set txt [waves::pwl_sources $wt::SUM 100 100e3 1 vdd 1e-9 X]
    set heads [regexp -all -inline -line {^V\S+ \S+ 0 PWL\(} $txt]
    list [llength $heads] [lindex $heads 0] [lindex $heads end] [string match "*{vdd}*" $txt]
} {13 {VXC1 C1 0 PWL(} {VXOFF OFF 0 PWL(} 1}
test pwl-2 {sampled logic maps back to the ideal levels} {
    set f [makeFile [waves::pwl_sources {10 +1 20 +1} 50 1e3 1 vdd 1e-6 s] pwl2.spice]
    set nets [check::read_spice_pwl $f]
    removeFile pwl2.spice
    set T 1e-3
    lmap th {5 15 90 185 195 270 355} {
        expr {round([lindex [check::current_from_logic $nets [list [expr {$th / 360.0 * $T}]]] 0] * 1e6)}
    }
} {0 50 100 0 -50 -100 0}
test pwl-3 {edges closer than trise are refused} -body {
    waves::pwl_sources {18 +1 18.0001 -1} 100 100e3 1 vdd 1e-9 X
} -returnCodes error -match glob -result {*closer than trise*}
test pwl-4 {ideal current PWL: centred ramps, right values} {
    set p [waves::ideal_current_pwl {30 +1} 100 1e3 1 1e-6]
    lmap v [lrange $p 0 7] {format %.6g $v}
} {0 0 8.28333e-05 0 8.38333e-05 0.0001 0.000416167 0.0001}

# --- coherent sampling / FFT -------------------------------------------------
test coh-1 {coherent times: npoints samples over exactly N periods} {
    set t [waves::coherent_times 1e3 4 8]
    list [llength $t] [lindex $t 0] [format %.6g [lindex $t 1]] [format %.6g [lindex $t end]]
} {8 0.0 0.0005 0.0035}
test coh-2 {coherent times: non-power-of-two refused} -body {
    waves::coherent_times 1e3 4 1000
} -returnCodes error -result {npoints '1000' is not a power of two}
test fft-1 {pure sine gives its amplitude on its bin} {
    set n 256; set p 3
    set s {}
    for {set k 0} {$k < $n} {incr k} {
        lappend s [expr {0.7 * sin(2 * $wt::pi * $p * $k / $n + 0.3) + 0.2}]
    }
    lmap a [fft::harmonics $s $p 3] {format %.9f $a}
} {0.700000000 0.000000000 0.000000000}
test fft-2 {FFT agrees with a direct DFT} {
    set re {1 2 0 -1 3 0.5 -2 4}; set im {0 1 0 0 -1 0 2 0}
    lassign [fft::fft $re $im] fr fi
    set n 8; set err 0
    for {set k 0} {$k < $n} {incr k} {
        set sr 0; set si 0
        for {set j 0} {$j < $n} {incr j} {
            set a [expr {-2 * $wt::pi * $j * $k / $n}]
            set xr [lindex $re $j]; set xi [lindex $im $j]
            set sr [expr {$sr + $xr * cos($a) - $xi * sin($a)}]
            set si [expr {$si + $xr * sin($a) + $xi * cos($a)}]
        }
        set err [expr {max($err, hypot($sr - [lindex $fr $k], $si - [lindex $fi $k]))}]
    }
    expr {$err < 1e-12}
} 1
test fft-3 {non-power-of-two length refused} -body {
    fft::fft {1 2 3} {0 0 0}
} -returnCodes error -result {FFT length 3 is not a power of two}
test fft-4 {harmonics: non-power-of-two refused} -body {
    fft::harmonics [lrepeat 100 0.0] 1 3
} -returnCodes error -result {FFT length 100 is not a power of two}
test fft-5 {dbc helper} {
    list [fft::dbc 0.1 1] [fft::dbc 0 1]
} {-20.0 -200.0}

# --- generated files --------------------------------------------------------
test gen-1 {gen_cases is deterministic and tests/cases is up to date} {
    set d [makeDirectory gen1]
    exec [info nameofexecutable] [file join $::root stimuli gen_cases.tcl] $d
    set diff {}
    foreach f [lsort [glob -directory $d *]] {
        set g [file join $::root tests cases [file tail $f]]
        if {![file exists $g] || [viewFile $f] ne [viewFile $g]} { lappend diff [file tail $f] }
    }
    removeDirectory gen1
    set diff
} {}
test gen-2 {check_ideal passes on the generated cases} {
    list [catch {exec [info nameofexecutable] [file join $::root stimuli check_ideal.tcl] \
                     [file join $::root tests cases]} out] [string match "*0 disagreements*" $out]
} {0 1}

# --- settling: the cases settle 50 us; the FFT bench refuses an unsettled window ---
test settle-1 {settling periods: 50 us in whole periods (100 kHz: 5, 1 MHz: 50)} {
    set h {}
    foreach c {sum18_30_42_100k_100u sum18_30_42_1M_100u} {
        set f [open [file join $::root tests cases $c.pwl.spice]]; set t [read $f]; close $f
        regexp -line {settle_periods: (\d+)} $t -> n
        lappend h $n
    }
    set h
} {5 50}
namespace eval wt {
    # the bench, without running it (its main runs only as a script)
    proc bench_fft {} { uplevel #0 [list source [file join $::root bench fft.tcl]] }
    # two periods of the ideal sum; the second scaled by 1+g (a level still drifting)
    proc two_periods {g} {
        set pwl [waves::ideal_current_pwl {18 +1 30 -1 42 +1} 1e-4 100e3 2 1e-9]
        set s [waves::sample_pwl $pwl [waves::coherent_times 100e3 2 2048]]
        set out [lrange $s 0 1023]
        foreach x [lrange $s 1024 end] { lappend out [expr {$x * (1 + $g)}] }
        return $out
    }
}
test settle-2 {steady state passes, a 1 % level drift between periods fails} {
    wt::bench_fft
    set a [fftb::unsettled [wt::two_periods 0.0] 2]
    set b [fftb::unsettled [wt::two_periods 0.01] 2]
    list [expr {$a < 1e-9}] [expr {abs($b - 0.01) < 1e-6}] [expr {$b > $fftb::settle_max}] [expr {$fftb::settle_max <= 0.001}]
} {1 1 1 1}

test samples-1 {fft samples are bin averages of the charge column, not point samples} {
    wt::bench_fft
    # 4 bins of 1 s; the current column is 0 at every grid point, but 2 C pass in bin 1
    # (a spike between the points): the bin average sees it, a point sample would not
    set f [makeFile "0.0 0 0.0 0.0\n1.0 0 1.0 0.0\n2.0 0 2.0 2.0\n3.0 0 3.0 2.0\n4.0 0 4.0 3.0\n" samples1.dat]
    set r [fftb::samples $f 4]
    removeFile samples1.dat
    set r
} {0.0 2.0 0.0 1.0}
test samples-2 {a wrdata file without the charge column is refused} -body {
    wt::bench_fft
    set f [makeFile "0 0\n1 0\n2 0\n" samples2.dat]
    catch {fftb::samples $f 2} m
    removeFile samples2.dat
    string match "*points of i and q, need 3*" $m
} -result 1

cleanupTests
