# handover/model/compare.tcl -- the Verilog-A model against the extracted layout, at the
# typical condition (tt, 3.3 V, 27 C), with the benches' own decks (bench/dc.tcl, edge.tcl,
# fft.tcl, rout.tcl, supply.tcl, noise.tcl) and their -netlists substitution: a folder whose
# <cell>.spice is one N instance of the compiled model, and one whose <cell>.spice is
# build/pex/<cell>.spice. Tolerances: handover/model/tolerances.tcl.
#   tclsh handover/model/compare.tcl ?-jobs 3? ?-benches {dc edge fft rout supply noise}?
#       ?-layout build/pex/adimpa_b.spice? ?-fault {gp6 1.1 ...}? ?-tsv FILE? ?-reuse-ref 0|1? ?-cache FILE?
# Prints bench, quantity, model, layout, difference, tolerance, PASS/FAIL and writes the
# table to build/handover/model/compare.tsv. Exit 0 all pass, 1 some row fails, 2 error.
# If the layout is not extracted the schematic stands in, and the table says so.
# -fault {param factor ...}: a planted fault, the model card with parameters scaled (built
# under the compare folder); the run must then fail (make model-faults).
# -reuse-ref 1: take the layout's numbers from the last run if the netlist is unchanged
# (the planted-fault runs only need the model side); -cache FILE: where those numbers are
# kept (default: ref_cache.tcl in the -out folder).
# Ledger (verify/ledger.tcl, kind handover): each row of the table is judged on its own and
# recorded as "model check <bench>: <quantity>" with its PASS/FAIL; a run that stops with
# an error records "model check <cell>" fail. A run with -fault records nothing (make
# model-faults records each planted fault itself, and runs this with CHECKS_FILE emptied).
source [file join [file dirname [file normalize [info script]]] model_lib.tcl]
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] verify ledger.tcl]
source [file join $model::here tolerances.tcl]
namespace eval cmp { variable rows {}; variable record 0 }

# One table row; the status from ok (1/0)
proc cmp::row {bench q unit m r diff tol ok} {
    variable rows
    lappend rows [list $bench $q $unit $m $r $diff $tol [expr {$ok ? "PASS" : "FAIL"}]]
}
proc cmp::f {x} { format %.4g $x }
# relative check: |m - r| <= rel * |r|
proc cmp::rel {bench q unit m r rel} {
    set d [expr {$m - $r}]
    cmp::row $bench $q $unit [cmp::f $m] [cmp::f $r] [cmp::f $d] "[cmp::f [expr {$rel * 100}]] %" [expr {abs($d) <= $rel * abs($r)}]
}

# The model card, or a copy with one parameter scaled (the planted fault)
proc cmp::params {o} {
    set f [dict get $o -params]
    if {![llength [dict get $o -fault]]} { return $f }
    set p [model::read_params $f]
    foreach {name factor} [dict get $o -fault] {
        if {![dict exists $p $name]} { error "-fault: the model card $f has no parameter '$name'" }
        puts "planted fault: $name [dict get $p $name] -> [expr {[dict get $p $name] * $factor}]"
        dict set p $name [expr {[dict get $p $name] * $factor}]
    }
    set ff [file join [dict get $o -out] fault params.spice]
    model::write_params $ff $p [list "PLANTED FAULT: [dict get $o -fault] (parameter factor ...; handover/model/compare.tcl -fault)"]
    return $ff
}

# The jobs of one variant (tag model|ref) for the chosen benches
proc cmp::jobs {o cell tag benches} {
    set j {}
    foreach b $benches {
        switch -- $b {
            dc     { lappend j [model::job_dc $o $cell $tag] }
            edge   { # on the fit's 0.1 ns step: the layout's turn-on spikes last about a
                     # nanosecond, and a 1 ns grid reads the 10-90 % time across a spike it
                     # does not resolve (10.4 against 1.1 ns on B's extracted 100 uA edge)
                     lappend j [model::job_edge $o $cell $tag 5 0.1n] [model::job_edge $o $cell $tag 100 0.1n] }
            fft    { lappend j [model::job_fft $o $cell $tag] }
            rout   { lappend j [model::job_rout $o $cell $tag] }
            supply { lappend j [model::job_supply $o $cell $tag] }
            noise  { lappend j [model::job_noise $o $cell $tag 5] [model::job_noise $o $cell $tag 100] }
            default { error "unknown bench '$b' (known: dc edge fft rout supply noise)" }
        }
    }
    return $j
}

# The numbers a variant gives: dict bench -> its reduced values
proc cmp::reduce {o cell tag outs benches} {
    set v [dict create]
    foreach b $benches {
        switch -- $b {
            dc { dict set v dc [ngspice::results [dict get $outs $tag/dc]] }
            edge { foreach ua {5 100} { dict set v edge$ua [model::edge_worst $o $cell $ua] } }
            fft { dict set v fft [model::fft_result $o $cell] }
            rout {
                set ro [model::rout_levels [ngspice::results [dict get $outs $tag/rout]]]
                dict set v rout [tcl::mathfunc::min {*}[dict values $ro]]
            }
            supply { dict set v supply [supply::reduce [ngspice::results [dict get $outs $tag/supply]]] }
            noise { foreach ua {5 100} { dict set v noise$ua [dict get [ngspice::results [dict get $outs $tag/noise$ua]] n] } }
        }
    }
    return $v
}

proc cmp::table {m r benches} {
    foreach b $benches {
        switch -- $b {
            dc {
                set dm [dict get $m dc]; set dr [dict get $r dc]
                foreach ua [model::levels] {
                    set k [bench::level_mask $ua]
                    foreach pol {p n} sign {1 -1} {
                        set im [expr {$sign * [dict get $dm $pol$k] * 1e6}]
                        set ir [expr {$sign * [dict get $dr $pol$k] * 1e6}]
                        set tol [expr {max($tol::dc_rel * abs($ir), $tol::dc_abs_ua)}]
                        cmp::row dc "I [expr {$pol eq "p" ? "+" : "-"}]${ua}uA" uA [cmp::f $im] [cmp::f $ir] \
                            [cmp::f [expr {$im - $ir}]] "max([cmp::f [expr {$tol::dc_rel * 100}]] %, $tol::dc_abs_ua uA)" [expr {abs($im - $ir) <= $tol}]
                    }
                }
                set im [expr {[dict get $dm off] * 1e6}]; set ir [expr {[dict get $dr off] * 1e6}]
                cmp::row dc "I off" uA [cmp::f $im] [cmp::f $ir] [cmp::f [expr {$im - $ir}]] "$tol::off_abs_ua uA" [expr {abs($im - $ir) <= $tol::off_abs_ua}]
            }
            edge {
                foreach ua {5 100} {
                    cmp::rel edge "10-90 % ${ua}uA" ns [expr {[dict get $m edge$ua] * 1e9}] [expr {[dict get $r edge$ua] * 1e9}] $tol::edge_rel
                }
            }
            fft {
                lassign [dict get $m fft] fm h3m h5m
                lassign [dict get $r fft] fr h3r h5r
                cmp::rel fft "fundamental" uA [expr {$fm * 1e6}] [expr {$fr * 1e6}] $tol::fund_rel
                foreach n {3 5} hm [list $h3m $h5m] hr [list $h3r $h5r] {
                    set ok [expr {abs($hm - $hr) <= $tol::fft_db || ($hm < $tol::fft_floor_dbc && $hr < $tol::fft_floor_dbc)}]
                    cmp::row fft "h$n" dBc [cmp::f $hm] [cmp::f $hr] [cmp::f [expr {$hm - $hr}]] "$tol::fft_db dB or both < $tol::fft_floor_dbc" $ok
                }
            }
            rout { cmp::rel rout "worst Rout" MOhm [expr {[dict get $m rout] / 1e6}] [expr {[dict get $r rout] / 1e6}] $tol::rout_rel }
            supply {
                lassign [dict get $m supply] sm rm
                lassign [dict get $r supply] sr rr
                cmp::rel supply standby uA $sm $sr $tol::standby_rel
                cmp::row supply supply_ratio x [cmp::f $rm] [cmp::f $rr] [cmp::f [expr {$rm - $rr}]] "$tol::ratio_abs x" [expr {abs($rm - $rr) <= $tol::ratio_abs}]
            }
            noise {
                foreach ua {5 100} {
                    cmp::rel noise "noise ${ua}uA 100kHz" pA/rtHz [expr {[dict get $m noise$ua] * 1e12}] [expr {[dict get $r noise$ua] * 1e12}] $tol::noise_rel
                }
            }
        }
    }
}

proc cmp::print_and_write {tsv reflabel header} {
    variable rows
    set fmt "%-7s %-18s %-8s %11s %11s %11s %-26s %s"
    puts "\nModel against $reflabel"
    puts [format $fmt bench quantity unit model layout difference tolerance status]
    foreach r $rows { puts [format $fmt {*}$r] }
    file mkdir [file dirname $tsv]
    set fh [open $tsv w]
    foreach h $header { puts $fh "# $h" }
    puts $fh [join {bench quantity unit model layout difference tolerance status} \t]
    foreach r $rows { puts $fh [join $r \t] }
    close $fh
    set nf [llength [lsearch -all -index 7 $rows FAIL]]
    puts "model-check: [llength $rows] rows, $nf FAIL (table $tsv)"
    if {$cmp::record} {
        foreach r $rows {
            lassign $r b q unit m ref d tol st
            ledger::record handover "model check $b: $q" [expr {$st eq "PASS" ? "pass" : "fail"}] \
                "model $m $unit, layout $ref $unit, difference $d (tolerance $tol; against $reflabel)"
        }
    }
    return $nf
}

proc cmp::main {argv} {
    set cell [model::chosen]
    set o [model::options $argv [dict create -cell $cell -jobs 3 -benches {dc edge fft rout supply noise} \
        -params $model::params -osdi $model::osdi -layout "" -out [file join $model::build compare] \
        -tsv [file join $model::build compare.tsv] -fault {} -reuse-ref 0 -cache ""] handover/model/compare.tcl]
    set cell [dict get $o -cell]
    set benches [dict get $o -benches]
    set out [file normalize [dict get $o -out]]
    if {[dict get $o -layout] eq ""} { dict set o -layout [file join $bench::root build pex $cell.spice] }
    set pex [dict get $o -layout]

    # the reference: the extracted layout, or (not extracted yet) the schematic, labelled
    if {[file exists $pex]} {
        set refdir [model::layout_netdir [file join $out net_layout] $cell $pex]
        set reflabel "extracted layout ([bench::rel $pex])"
        set refsrc $pex
    } else {
        set refdir [file join $bench::root netlist schematic]
        set reflabel "SCHEMATIC (layout not extracted: no [bench::rel $pex]; run 'make pex-$cell')"
        set refsrc [file join $refdir $cell.spice]
        puts "model-check: $pex not found: comparing with the schematic instead"
    }
    set moddir [model::model_netdir [file join $out net_model] $cell [dict get $o -osdi] [cmp::params $o]]

    set om [dict create -out [file join $out model] -mode typ]
    set or [dict create -out [file join $out ref] -mode typ]
    set bench::netdir $moddir
    set jobs [cmp::jobs $om $cell model $benches]
    # the reference's numbers from the last run, per bench, if asked and the netlist has
    # not changed since (the planted-fault runs need only the model side)
    set cache [dict get $o -cache]
    if {$cache eq ""} { set cache [file join $out ref_cache.tcl] }
    set cached [dict create]
    if {[dict get $o -reuse-ref] && [file exists $cache] && [file mtime $cache] >= [file mtime $refsrc]} {
        set fh [open $cache]; set c [read $fh]; close $fh
        if {[dict get $c label] eq $reflabel} { set cached [dict get $c values] }
    }
    set refrun [lmap b $benches { if {[dict exists $cached $b]} continue; set b }]
    if {[llength $refrun]} {
        set bench::netdir $refdir
        lappend jobs {*}[cmp::jobs $or $cell ref $refrun]
    }
    if {[llength $refrun] < [llength $benches]} { puts "model-check: the reference's numbers for [lmap b $benches { if {$b in $refrun} continue; set b }] from $cache (netlist unchanged)" }
    puts "model-check: $cell model against $reflabel at [bench::cname $model::typ], benches $benches, [llength $jobs] runs"
    set outs [bench::run_all $jobs [dict get $o -jobs] "compare"]
    set mv [cmp::reduce $om $cell model $outs $benches]
    set refv [dict create]
    foreach b $benches {
        if {$b in $refrun} {
            dict set cached $b [cmp::reduce $or $cell ref $outs [list $b]]
        }
        set refv [dict merge $refv [dict get $cached $b]]
    }
    if {[llength $refrun]} { model::write_file $cache [list label $reflabel values $cached] }
    cmp::table $mv $refv $benches
    set header [list "model (handover/model/adimpa_top.va, card [bench::rel [dict get $o -params]]) against $reflabel" \
        "cell $cell at [bench::cname $model::typ]; produced by: tclsh handover/model/compare.tcl (make model-check), [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC" \
        "tolerances: handover/model/tolerances.tcl"]
    if {[llength [dict get $o -fault]]} { lappend header "PLANTED FAULT: [dict get $o -fault]" }
    return [cmp::print_and_write [dict get $o -tsv] $reflabel $header]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    # a planted-fault run (-fault) is not the model's check
    set cmp::record [expr {[lsearch -exact $argv -fault] < 0}]
    if {[catch {cmp::main $argv} nf]} {
        puts stderr "handover/model/compare.tcl: $nf"
        if {$cmp::record} {
            set c [expr {[catch {model::chosen} c0] ? "adimpa_top" : $c0}]
            set i [lsearch -exact $argv -cell]; if {$i >= 0} { set c [lindex $argv $i+1] }
            ledger::record handover "model check $c" fail "the comparison stopped: [lindex [split $nf \n] 0]"
        }
        exit 2
    }
    exit [expr {$nf > 0 ? 1 : 0}]
}
