# handover/model/model_lib.tcl -- shared by fit.tcl and compare.tcl: paths, the
# substitute netlist folders the benches take with -netlists, the .model card, the
# typical-condition run of bench decks, and small numeric helpers.
# The benches are sourced, not edited: their procs build the decks (dc::deck,
# rout::deck, edge::deck, fftb::deck ...), bench::run_all runs them.
set _here [file dirname [file normalize [info script]]]
source [file join $_here .. .. bench lib.tcl]
foreach _b {dc rout edge supply noise fft} { source [file join $bench::root bench $_b.tcl] }
unset _b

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
proc model::dc_levels_ctl {vdd} { dc::control_ops $vdd levels }
proc model::job_dc {o cell tag} {
    set c $model::typ
    list $tag/dc [bench::write_deck $o dc $cell typ [dc::deck $cell $c "" [model::dc_levels_ctl [dict get $c vdd]]]]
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
    set deck [edge::deck $cell $model::typ $ua $dat]
    if {$step ne ""} {
        if {![regsub {tran 1n } $deck "tran $step " deck]} { error "bench/edge.tcl no longer runs 'tran 1n': update model::job_edge" }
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
# Edge: worst 10-90 % time (s) of the bench's four edges
proc model::edge_worst {o cell ua} { edge::worst [edge::load [model::edge_dat $o $cell $ua]] }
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
