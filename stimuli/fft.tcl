# fft.tcl -- iterative radix-2 complex FFT in pure Tcl (no tcllib here) and
# harmonic extraction for coherently sampled periodic waveforms.

namespace eval fft {
    variable pi [expr {acos(-1.0)}]
}

proc fft::is_pow2 {n} {
    return [expr {[string is integer -strict $n] && $n >= 1 && ($n & ($n - 1)) == 0}]
}

# Bit-reversal permutation of a list (first stage of the in-place FFT).
proc fft::bitrev {lst} {
    set n [llength $lst]
    set bits 0
    while {(1 << $bits) < $n} { incr bits }
    set out $lst
    for {set i 0} {$i < $n} {incr i} {
        set r 0
        set x $i
        for {set b 0} {$b < $bits} {incr b} {
            set r [expr {($r << 1) | ($x & 1)}]
            set x [expr {$x >> 1}]
        }
        lset out $r [lindex $lst $i]
    }
    return $out
}

# Forward DFT X[k] = sum x[j] exp(-2*pi*i*j*k/N); returns {re im} lists.
proc fft::fft {re im} {
    variable pi
    set n [llength $re]
    if {![is_pow2 $n]} {
        error "FFT length $n is not a power of two"
    }
    if {[llength $im] != $n} {
        error "FFT: re has $n samples but im has [llength $im]"
    }
    set re [bitrev $re]
    set im [bitrev $im]
    for {set len 2} {$len <= $n} {set len [expr {$len * 2}]} {
        set half [expr {$len / 2}]
        set ang [expr {-2.0 * $pi / $len}]
        for {set j 0} {$j < $half} {incr j} {
            # twiddle computed directly (not by recurrence) to keep accuracy
            set wr [expr {cos($ang * $j)}]
            set wi [expr {sin($ang * $j)}]
            for {set s $j} {$s < $n} {incr s $len} {
                set t [expr {$s + $half}]
                set ar [lindex $re $s]; set ai [lindex $im $s]
                set br [lindex $re $t]; set bi [lindex $im $t]
                set xr [expr {$br * $wr - $bi * $wi}]
                set xi [expr {$br * $wi + $bi * $wr}]
                lset re $s [expr {$ar + $xr}]
                lset im $s [expr {$ai + $xi}]
                lset re $t [expr {$ar - $xr}]
                lset im $t [expr {$ai - $xi}]
            }
        }
    }
    return [list $re $im]
}

# Amplitudes (peak, same unit as the samples) of harmonics 1..nmax of a real
# signal sampled coherently over `periods` periods: harmonic n is bin
# periods*n, amplitude 2*|X|/N.
proc fft::harmonics {samples periods nmax} {
    set n [llength $samples]
    if {![is_pow2 $n]} {
        error "FFT length $n is not a power of two"
    }
    if {$periods * $nmax >= $n / 2} {
        error "harmonic $nmax of $periods periods needs bin [expr {$periods*$nmax}] >= Nyquist bin [expr {$n/2}]"
    }
    set zeros [lrepeat $n 0.0]
    lassign [fft $samples $zeros] re im
    set out {}
    for {set h 1} {$h <= $nmax} {incr h} {
        set k [expr {$periods * $h}]
        lappend out [expr {2.0 * hypot([lindex $re $k], [lindex $im $k]) / $n}]
    }
    return $out
}

# Level relative to a carrier in dB; floored so exact zeros stay printable.
proc fft::dbc {amp ref {floor -200.0}} {
    if {$ref <= 0} { error "dbc: reference amplitude $ref must be positive" }
    set a [expr {abs($amp)}]
    if {$a == 0} { return $floor }
    set d [expr {20.0 * log10($a / $ref)}]
    return [expr {$d < $floor ? $floor : $d}]
}
