# handover/model/model_lib.tcl -- shared by fit.tcl and compare.tcl: paths, the
# substitute netlist folders the benches take with -netlists, the .model card, the
# typical-condition run of bench decks, and small numeric helpers.
# The benches are sourced, not edited: their procs build the decks (dc::deck,
# rout::deck, fftb::deck ...), bench::run_all runs them. The edge deck is the model's
# own (namespace medge below).
set _here [file dirname [file normalize [info script]]]
source [file join $_here .. .. bench lib.tcl]
foreach _b {dc rout supply noise fft} { source [file join $bench::root bench $_b.tcl] }
unset _b

# ------------------------------------------------------------------ the model's edge deck
# What the model's edge terms stand for: the two turn-off poles and the turn-on charge of
# the sources' inner nodes, over the first 250 ns of each state (+I, off, -I, off) after
# 0.3 us in the bridge-off state, levels taken as each state's own late mean. (The transient
# starts from its own operating point, settled: a 2 us lead fitted the same card, every
# parameter equal to 1e-5, in 1.6x the time; reports/ci_cuts.md.) This is the
# fit bench's deck, not a spec bench: the spec rows (bench/edge.tcl) time every edge
# against the DC levels over a microsecond, where the bridge's open output common mode
# adds a slow creep that the model has no term for (issue 14 removes it). The model and
# the layout are compared on this deck by this metric on both sides.
namespace eval medge {
    variable t0 0.3e-6    ;# in the bridge-off state before the first edge
    variable tstate 250e-9
    variable tr 1e-9      ;# logic edge of the stimulus
}
# PWL logic sources for states {pos neg off} of tstate each from t0 (state 0 from time 0)
proc medge::pwl {vdd states} {
    variable t0; variable tstate; variable tr
    bench::pwl $vdd $t0 $tr [lindex $states 0] [lmap s [lrange $states 1 end] { list $s $tstate }]
}
proc medge::deck {cell c ua dat} {
    variable t0; variable tstate
    set m [bench::bits [bench::level_mask $ua]]
    set z [bench::zeros]
    set states [list [list $z $z 1] [list $m $z 0] [list $z $z 1] [list $z $m 0] [list $z $z 1]]
    set tend [expr {$t0 + 4 * $tstate}]
    # saved from 100 ns before the first edge: the first state's level is its last 50 ns
    set ctl "tran 1n $tend [format %.10g [expr {$t0 - 100e-9}]]\nlinearize i(vm)\nwrdata $dat i(vm)\necho RESULT done=1\n"
    # Gear (bench::gear), as bench/edge.tcl: with the PMOS switches at the output end the outputs hold tens
    # of fF, and the trapezoidal rule at 1 ns rang point to point after an edge (the 100 uA
    # 10-90 % time read 10.5 ns on the layout against 1.1 ns on a 0.1 ns step)
    return "[bench::head $cell $c][bench::dut $cell][bench::load][medge::pwl [dict get $c vdd] $states][bench::gear].control\n$ctl.endc\n.end\n"
}
# wrdata output: list of {t i}
proc medge::load {file} {
    set fh [open $file]; set pts {}
    foreach line [split [read $fh] \n] {
        if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]} { lappend pts [lrange $line 0 1] }
    }
    close $fh
    return $pts
}
# Mean of i over [ta, tb] (samples)
proc medge::mean {pts ta tb} {
    set s 0.0; set n 0
    foreach p $pts { lassign $p t i; if {$t >= $ta && $t <= $tb} { set s [expr {$s + $i}]; incr n } }
    if {$n == 0} { error "no samples between $ta and $tb" }
    expr {$s / $n}
}
# First time after ta at which i crosses level (either direction), interpolated
proc medge::cross {pts ta level} {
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
# Worst 10-90 % time of the four edges (s), levels the late 50 ns of each state
proc medge::worst {pts} {
    variable t0; variable tstate
    set worst 0.0
    set lev {}
    for {set k 0} {$k < 5} {incr k} {
        set te [expr {$t0 + $k * $tstate}]
        lappend lev [medge::mean $pts [expr {$te - 50e-9}] $te]
    }
    for {set k 1} {$k < 5} {incr k} {
        set a [lindex $lev [expr {$k - 1}]]; set b [lindex $lev $k]
        set te [expr {$t0 + ($k - 1) * $tstate}]
        set t10 [medge::cross $pts $te [expr {$a + 0.1 * ($b - $a)}]]
        set t90 [medge::cross $pts $te [expr {$a + 0.9 * ($b - $a)}]]
        set worst [expr {max($worst, $t90 - $t10)}]
    }
    return $worst
}

namespace eval model {
    variable here $::_here
    variable build [file join $bench::root build handover model]
    variable osdi [file join $build adimpa_top.osdi]
    variable params [file join $build params.spice]
    variable modelname adimpa_va
    # the condition the model is fitted at and checked at (CI short form: typical only)
    variable typ [bench::cond tt 3.3 27]
}
unset _here

proc model::chosen {} {
    uplevel #0 [list source [file join $bench::root handover chosen.tcl]]
    return $::chosen
}

# Command-line options: a dict of defaults, overridden by -key value pairs
proc model::options {argv defaults what} {
    set o $defaults
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "$what: unknown option '$k' (known: [dict keys $o])" }
        dict set o $k $v
    }
    return $o
}

proc model::write_file {f text} {
    file mkdir [file dirname $f]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}

# A folder for -netlists DIR holding CELL.spice = the Verilog-A model (one N instance),
# and adimpa_top.spice for a user. pre_osdi sits in the included file's .control block:
# ngspice runs pre_ commands before it parses the circuit, wherever the block is.
proc model::model_netdir {dir cell osdi params} {
    foreach f [list $osdi $params] {
        if {![file exists $f]} { error "model: $f is missing: run 'make model' (fit and compile)" }
    }
    set ports [join $bench::ports]
    foreach c [list $cell adimpa_top] {
        model::write_file [file join $dir $c.spice] [join [list \
            "* $c as the Verilog-A behavioural model (handover/model/adimpa_top.va), written by handover/model" \
            ".control" "pre_osdi [file normalize $osdi]" ".endc" \
            ".include \"[file normalize $params]\"" \
            ".subckt $c $ports" "N1 $ports $model::modelname" ".ends $c" ""] \n]
    }
    return $dir
}

# A folder for -netlists DIR whose CELL.spice is the extracted layout (its wrapper
# subckt has the schematic's port order); the schematic's params.spice is included
# first, as verify/pex_op.sh does.
proc model::layout_netdir {dir cell pex} {
    if {![file exists $pex]} { error "model: no extracted netlist $pex: run 'make pex-$cell'" }
    model::write_file [file join $dir $cell.spice] [join [list \
        "* $cell: extracted layout [file normalize $pex], written by handover/model" \
        ".include \"[file join $bench::root netlist schematic params.spice]\"" \
        ".include \"[file normalize $pex]\"" ""] \n]
    return $dir
}

# ------------------------------------------------------------------ decks at typical
# Each returns {label deck} jobs for bench::run_all; o must carry -out (the deck folder)
# and bench::netdir must point at the netlist folder of the variant.
proc model::job_dc {o cell tag} {
    set c $model::typ
    list $tag/dc [bench::write_deck $o dc $cell typ [dc::deck $cell $c "" "" levels]]
}
proc model::job_rout {o cell tag} {
    list $tag/rout [bench::write_deck $o rout $cell typ [rout::deck $cell $model::typ]]
}
proc model::job_supply {o cell tag} {
    list $tag/supply [bench::write_deck $o supply $cell typ [supply::deck $cell $model::typ]]
}
proc model::job_noise {o cell tag ua} {
    list $tag/noise$ua [bench::write_deck $o noise $cell typ_$ua [noise::deck $cell $model::typ $ua]]
}
# the edge deck, optionally on a finer time step than the bench's 1 ns (for the fit)
proc model::edge_dat {o cell ua} { file join [dict get $o -out] bench edge $cell typ_${ua}u.dat }
proc model::job_edge {o cell tag ua {step ""}} {
    set dat [model::edge_dat $o $cell $ua]
    file mkdir [file dirname $dat]
    set deck [medge::deck $cell $model::typ $ua $dat]
    if {$step ne ""} {
        if {![regsub {tran 1n } $deck "tran $step " deck]} { error "medge::deck no longer runs 'tran 1n': update model::job_edge" }
    }
    list $tag/edge$ua [bench::write_deck $o edge $cell typ_${ua}u $deck]
}
proc model::fft_case {} { return sum18_30_42_100k_100u }
proc model::fft_dat {o cell} { file join [dict get $o -out] bench fft $cell typ.dat }
proc model::job_fft {o cell tag} {
    set dat [model::fft_dat $o $cell]
    file mkdir [file dirname $dat]
    list $tag/fft [bench::write_deck $o fft $cell typ [fftb::deck $cell $model::typ [model::fft_case] $dat]]
}

# ------------------------------------------------------------------ reductions
# DC: dict state -> current (A) for the levels (p<mask>, n<mask>, off)
proc model::levels {} { set l {}; for {set ua 5} {$ua <= 100} {incr ua 5} { lappend l $ua }; return $l }
# Rout: dict pol+ua -> Rout (Ohm)
proc model::rout_levels {r} {
    set out [dict create]
    foreach ua [model::levels] { foreach pol {p n} {
        set di [dict get $r $pol$ua]
        dict set out $pol$ua [expr {$di > 0 ? 2 * $rout::dv / $di : 1e15}]
    } }
    return $out
}
# Edge: worst 10-90 % time (s) of the model deck's four edges
proc model::edge_worst {o cell ua} { medge::worst [medge::load [model::edge_dat $o $cell $ua]] }
# FFT: {fundamental(A) h3(dBc) h5(dBc)}
proc model::fft_result {o cell} {
    set h [fftb::header [file join $bench::root tests cases [model::fft_case].pwl.spice]]
    set s [fftb::samples [model::fft_dat $o $cell] [dict get $h npoints]]
    fftb::analyse $s [dict get $h periods]
}

# Least squares: A (rows of coefficients), b -> x, by the normal equations
proc model::lsq {A b} {
    set n [llength [lindex $A 0]]
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set s 0.0
            foreach a $A { set s [expr {$s + [lindex $a $i] * [lindex $a $j]}] }
            lappend row $s
        }
        set s 0.0
        foreach a $A y $b { set s [expr {$s + [lindex $a $i] * $y}] }
        lappend row $s
        lappend M $row
    }
    # Gauss-Jordan with partial pivoting
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r $c} {$r < $n} {incr r} {
            if {abs([lindex $M $r $c]) > abs([lindex $M $p $c])} { set p $r }
        }
        if {abs([lindex $M $p $c]) < 1e-300} { error "least squares: singular system (column $c)" }
        set t [lindex $M $c]; lset M $c [lindex $M $p]; lset M $p $t
        set piv [lindex $M $c $c]
        lset M $c [lmap v [lindex $M $c] { expr {$v / $piv} }]
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set f [lindex $M $r $c]
            lset M $r [lmap v [lindex $M $r] w [lindex $M $c] { expr {$v - $f * $w} }]
        }
    }
    lmap r $M { lindex $r end }
}

# Read a .model card written by fit.tcl: dict name -> value
proc model::read_params {f} {
    if {![file exists $f]} { error "model: $f is missing: run 'make model'" }
    set fh [open $f]; set t [read $fh]; close $fh
    set d [dict create]
    foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} $t] { dict set d $k $v }
    return $d
}
# Write the .model card (one parameter a line, with a comment saying where it came from)
proc model::write_params {f p notes} {
    set t "* Verilog-A model card for adimpa_top, written by handover/model/fit.tcl -- do not edit\n"
    foreach n $notes { append t "* $n\n" }
    append t ".model $model::modelname adimpa_top\n"
    dict for {k v} $p { append t "+ $k=[format %.6g $v]\n" }
    model::write_file $f $t
}
