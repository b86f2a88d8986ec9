# waves.tcl -- shortened three-level square waves and their signed sums,
# mapped onto the 13 logic inputs of the excitation current source.
#
# A wave with shortening angle beta (deg) is
#   w_beta(theta) = +1 for beta <= theta < 180-beta
#                   -1 for 180+beta <= theta < 360-beta
#                    0 elsewhere
# (half-open intervals, so every phase has exactly one level and the edges
# sit exactly on the angles).  Its Fourier series is
#   b_n = 4/(n*pi) * cos(n*beta) for odd n, 0 for even n.
# A "terms" list {beta1 sign1 beta2 sign2 ...} is the signed sum of such waves.
#
# Inputs of the block: C1..C6 weights 5,5,10,20,20,40 uA (positive current),
# C1I..C6I the same weights (negative current), OFF = H-bridge off state.

namespace eval waves {
    variable pi [expr {acos(-1.0)}]
    # weight of C1..C6 (and C1I..C6I) in uA
    variable weights {5 5 10 20 20 40}
    # order of the 13 nets in every generated file
    variable nets {C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I OFF}
}

# --- validation -----------------------------------------------------------

# Every public proc validates the terms first so that errors name the problem
# instead of surfacing as a cryptic expr failure later.
proc waves::validate {terms} {
    if {[llength $terms] == 0} {
        error "empty terms: need at least one {angle sign} pair"
    }
    if {[llength $terms] % 2 != 0} {
        error "terms must be {angle sign ...} pairs, got odd length [llength $terms]: $terms"
    }
    foreach {beta sign} $terms {
        if {![string is double -strict $beta]} {
            error "angle '$beta' is not a number"
        }
        if {$beta < 0} {
            error "negative angle $beta deg: shortening angle must be in 0..<90 deg"
        }
        if {$beta >= 90} {
            error "angle $beta deg >= 90 deg: shortening angle must be in 0..<90 deg"
        }
        if {![string is integer -strict $sign]} {
            error "sign '$sign' for angle $beta is not an integer"
        }
        if {$sign == 0} {
            error "sign 0 for angle $beta contributes nothing; drop the term"
        }
    }
    return
}

# --- level and breakpoints ------------------------------------------------

# Level of one unit wave; theta is already reduced to [0,360).
proc waves::unit_level {beta theta} {
    if {$theta >= $beta && $theta < 180.0 - $beta} { return 1 }
    if {$theta >= 180.0 + $beta && $theta < 360.0 - $beta} { return -1 }
    return 0
}

proc waves::wrap {theta} {
    set t [expr {fmod(double($theta), 360.0)}]
    if {$t < 0} { set t [expr {$t + 360.0}] }
    return $t
}

proc waves::level {terms theta} {
    validate $terms
    set t [wrap $theta]
    set sum 0
    foreach {beta sign} $terms {
        incr sum [expr {$sign * [unit_level $beta $t]}]
    }
    return $sum
}

# All phases where some component wave may change level, in [0,360).
proc waves::edge_angles {terms} {
    set a {0.0}
    foreach {beta sign} $terms {
        foreach e [list $beta [expr {180.0 - $beta}] [expr {180.0 + $beta}] \
                       [expr {360.0 - $beta}]] {
            lappend a [expr {double($e)}]
        }
    }
    # beta=0 gives 360, which is the next period's 0
    set out {}
    foreach e [lsort -real -unique $a] {
        if {$e < 360.0} { lappend out $e }
    }
    return $out
}

# {theta level} segments over one period: each segment starts at theta and
# lasts until the next one (the last until 360).  Adjacent equal levels are
# merged, so every listed theta is a real level change (except the first).
proc waves::breakpoints {terms} {
    validate $terms
    set segs {}
    set prev {}
    foreach e [edge_angles $terms] {
        set l [level $terms $e]
        if {$prev eq "" || $l != $prev} {
            lappend segs [list $e $l]
            set prev $l
        }
    }
    return $segs
}

# --- spectrum from the series ---------------------------------------------

# Amplitude of the n-th sine harmonic per unit level: the waves are odd and
# half-wave symmetric, so only odd n survive and all of them are sine terms.
proc waves::ideal_harmonic {terms n} {
    variable pi
    validate $terms
    if {![string is integer -strict $n] || $n < 1} {
        error "harmonic number '$n' must be a positive integer"
    }
    if {$n % 2 == 0} { return 0.0 }
    set s 0.0
    foreach {beta sign} $terms {
        set s [expr {$s + $sign * cos($n * $beta * $pi / 180.0)}]
    }
    return [expr {4.0 / ($n * $pi) * $s}]
}

# --- amplitude to logic code ----------------------------------------------

# 6-element 0/1 list for C1..C6 (or C1I..C6I).  Greedy from the largest
# weight so the choice is deterministic; with weights 5,5,10,20,20,40 greedy
# hits every multiple of 5 up to 100 exactly.
proc waves::code_for {amplitude_uA} {
    variable weights
    if {![string is double -strict $amplitude_uA]} {
        error "amplitude '$amplitude_uA' uA is not a number"
    }
    if {$amplitude_uA < 5 || $amplitude_uA > 100} {
        error "amplitude $amplitude_uA uA outside 5..100 uA"
    }
    if {![string is integer -strict $amplitude_uA] || $amplitude_uA % 5 != 0} {
        error "amplitude $amplitude_uA uA is not a multiple of 5 uA"
    }
    set rest $amplitude_uA
    set code {0 0 0 0 0 0}
    # C6, C4, C5, C3, C1, C2: weight descending, lower index first on ties
    foreach i {5 3 4 2 0 1} {
        set w [lindex $weights $i]
        if {$rest >= $w} {
            lset code $i 1
            incr rest -$w
        }
    }
    return $code
}

# Current in uA encoded by a code list (inverse of code_for).
proc waves::code_value {code} {
    variable weights
    set s 0
    foreach b $code w $weights { incr s [expr {$b * $w}] }
    return $s
}

# 13 logic values (0/1) in net order for level L and unit current unit_uA:
# L>0 -> C code, L<0 -> CI code, L==0 -> everything low and OFF high.
proc waves::logic_for_level {L unit_uA} {
    if {$L == 0} {
        return {0 0 0 0 0 0 0 0 0 0 0 0 1}
    }
    set amp [expr {abs($L) * $unit_uA}]
    if {[catch {code_for $amp} code]} {
        error "level $L x $unit_uA uA: $code"
    }
    if {$L > 0} {
        return [concat $code {0 0 0 0 0 0} 0]
    }
    return [concat {0 0 0 0 0 0} $code 0]
}

# --- time domain ----------------------------------------------------------

proc waves::check_timing {freq periods trise} {
    if {![string is double -strict $freq] || $freq <= 0} {
        error "frequency '$freq' must be a positive number"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "periods '$periods' must be a positive integer"
    }
    if {![string is double -strict $trise] || $trise < 0} {
        error "rise time '$trise' must be a non-negative number"
    }
}

# Level changes over `periods` periods as a list of {time level}; the first
# entry is the level at t=0.  Each edge is later drawn as a ramp of trise
# centred on its time, so the ramped waveform has the same mean phase as the
# ideal one.  Refuses edges closer than trise (the ramps would overlap).
proc waves::edges {terms freq periods trise} {
    validate $terms
    check_timing $freq $periods $trise
    set T [expr {1.0 / $freq}]
    set bp [breakpoints $terms]
    set out {}
    set prev {}
    for {set p 0} {$p < $periods} {incr p} {
        foreach seg $bp {
            lassign $seg theta L
            if {$prev ne "" && $L == $prev} continue
            set t [expr {($p + $theta / 360.0) * $T}]
            if {$prev ne ""} {
                set tlast [lindex $out end 0]
                if {$t - $tlast <= $trise} {
                    error "edges at [fmt $tlast] s and [fmt $t] s are closer than trise=$trise s"
                }
                if {$t < $trise / 2.0} {
                    error "edge at [fmt $t] s is too close to t=0 for trise=$trise s"
                }
            }
            lappend out [list $t $L]
            set prev $L
        }
    }
    return $out
}

# Fixed number formatting keeps generated files byte-identical across runs.
proc waves::fmt {x} {
    return [format %.10g $x]
}

# Generic PWL {t v t v ...} from {time value} edges (value held, ramps
# centred on the edge time), ending at tend.
proc waves::pwl_from_edges {edges trise tend} {
    set h [expr {$trise / 2.0}]
    lassign [lindex $edges 0] t0 v
    set pts [list 0 $v]
    foreach e [lrange $edges 1 end] {
        lassign $e t vn
        if {$vn == $v} continue
        lappend pts [expr {$t - $h}] $v [expr {$t + $h}] $vn
        set v $vn
    }
    lappend pts $tend $v
    return $pts
}

# Ideal output current (A) vs time as a flat PWL list {t i t i ...};
# positive = current selected by C1..C6.
proc waves::ideal_current_pwl {terms unit_uA freq periods trise} {
    set ev {}
    foreach e [edges $terms $freq $periods $trise] {
        lassign $e t L
        lappend ev [list $t [expr {$L * $unit_uA * 1e-6}]]
    }
    return [pwl_from_edges $ev $trise [expr {double($periods) / $freq}]]
}

# Linear interpolation of a flat PWL list at sorted times (one walk, O(n+m)).
proc waves::sample_pwl {pwl times} {
    set n [expr {[llength $pwl] / 2}]
    set k 0
    set out {}
    foreach t $times {
        while {$k < $n - 2 && [lindex $pwl [expr {2 * ($k + 1)}]] <= $t} { incr k }
        set ta [lindex $pwl [expr {2 * $k}]]
        set va [lindex $pwl [expr {2 * $k + 1}]]
        set tb [lindex $pwl [expr {2 * $k + 2}]]
        set vb [lindex $pwl [expr {2 * $k + 3}]]
        if {$t <= $ta || $tb == $ta} {
            lappend out [expr {double($va)}]
        } elseif {$t >= $tb} {
            lappend out [expr {double($vb)}]
        } else {
            lappend out [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    return $out
}

# One SPICE PWL source line (with continuation lines), logic 1 -> {vddparam}.
proc waves::pwl_line {name net pts vddparam} {
    set body {}
    foreach {t v} $pts {
        set vs [expr {$v ? "\{$vddparam\}" : "0"}]
        lappend body "[fmt $t] $vs"
    }
    set lines [list "$name $net 0 PWL("]
    foreach chunk [chunks $body 4] {
        lappend lines "+ [join $chunk {  }]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc waves::chunks {lst n} {
    set out {}
    for {set i 0} {$i < [llength $lst]} {incr i $n} {
        lappend out [lrange $lst $i [expr {$i + $n - 1}]]
    }
    return $out
}

# SPICE text with the 13 PWL voltage sources V<prefix><net> driving nets
# C1..C6 C1I..C6I OFF (referenced to node 0).  All nets switch on the same
# centred ramp (no break-before-make; the H-bridge logic handles that).
proc waves::pwl_sources {terms unit_uA freq periods vddparam trise prefix} {
    variable nets
    set edges [edges $terms $freq $periods $trise]
    set tend [expr {double($periods) / $freq}]
    # per-net edge lists
    set per [dict create]
    foreach e $edges {
        lassign $e t L
        foreach net $nets b [logic_for_level $L $unit_uA] {
            dict lappend per $net [list $t $b]
        }
    }
    set out {}
    foreach net $nets {
        set pts [pwl_from_edges [dict get $per $net] $trise $tend]
        lappend out [pwl_line "V$prefix$net" $net $pts $vddparam]
    }
    return "[join $out \n]\n"
}

# Sample times for an FFT: npoints (power of two) samples covering exactly
# `periods` periods starting at t0, end point excluded (coherent sampling,
# so harmonic n lands exactly on bin periods*n with no leakage).
proc waves::coherent_times {freq periods npoints {t0 0.0}} {
    check_timing $freq $periods 0
    if {![string is integer -strict $npoints] || $npoints < 2
        || ($npoints & ($npoints - 1)) != 0} {
        error "npoints '$npoints' is not a power of two"
    }
    set dt [expr {double($periods) / $freq / $npoints}]
    set out {}
    for {set k 0} {$k < $npoints} {incr k} {
        lappend out [expr {$t0 + $k * $dt}]
    }
    return $out
}
