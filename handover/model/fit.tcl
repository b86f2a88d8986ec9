# handover/model/fit.tcl -- fit the Verilog-A model's parameters (adimpa_top.va) from the
# transistor-level schematic of the chosen rival at the typical condition (tt, 3.3 V, 27 C)
# and write them as a .model card.
#   tclsh handover/model/fit.tcl ?-cell adimpa_b? ?-jobs 3? ?-params FILE? ?-out DIR? ?-from schematic|layout?
# -from layout fits to the extracted layout (build/pex/<cell>.spice) instead; the TSVs
# (schematic results) are then not used and every bench runs here on the extracted netlist.
# Sources of each parameter:
#   gp1..6, gn1..6   least squares over the six single weights and the 20 levels, each
#                    polarity (own fit run: bench/dc.tcl's decks with the level masks)
#   g0, kg           1/Rout per level, both polarities: kg through the lowest Rout, g0 the floor
#                    that keeps every level at or below the model (bench/rout.tcl decks)
#   t1*, t2*         two-pole fit of the turn-off edges at 5 and 100 uA (the model's own edge
#                    deck, medge in model_lib.tcl, on a 0.1 ns step; 1 ns is too coarse for a fit)
#   kq*, tg          the turn-on edges of the same decks: the charge beyond the two-pole
#                    response, per ampere (kq = Q/I + t1 + t2), and tg from the spike's height
#   istb, ksup       standby and supply_ratio rows of build/results/<cell>/supply.tsv
#   sn100, pn        noise_5u and noise_100u rows of noise.tsv (power law in the current)
#   vkh              compliance row of compliance.tsv (tt/3.0V/27C)
# A TSV row is used only if the file is newer than the schematic netlists; otherwise that
# bench is run here in its typical form (-mode typ) under the fit folder.
source [file join [file dirname [file normalize [info script]]] model_lib.tcl]
namespace eval fit {
    variable o
    variable tsv_cache [dict create]
}

# ------------------------------------------------------------------ TSV rows
# Newest modification time of the schematic netlists: a TSV older than this is stale
proc fit::netlist_mtime {} {
    set t 0
    foreach f [glob [file join $bench::root netlist schematic *.spice]] { set t [expr {max($t, [file mtime $f])}] }
    return $t
}
proc fit::read_tsv {f} {
    set rows {}
    set fh [open $f]
    foreach line [split [read $fh] \n] {
        set l [split $line \t]
        if {[llength $l] == 4 && [lindex $l 0] ne "row" && ![string match #* $line]} { lappend rows $l }
    }
    close $fh
    return $rows
}
proc fit::lookup {rows row cond} {
    foreach r $rows { if {[lindex $r 0] eq $row && [lindex $r 1] eq $cond} { return [lindex $r 2] } }
    return ""
}
# A row of a bench at a condition: from build/results if fresh, else from a typ run here
proc fit::row {bench row cond} {
    variable o
    set cell [dict get $o -cell]
    set f [file join [dict get $o -results] $cell $bench.tsv]
    if {[dict get $o -from] eq "schematic" && [file exists $f] && [file mtime $f] >= [fit::netlist_mtime]} {
        set v [fit::lookup [fit::read_tsv $f] $row $cond]
        if {$v ne ""} { puts "  $bench $row $cond = $v (from $f)"; return $v }
    }
    set f [file join [dict get $o -out] results $cell $bench.tsv]
    if {![dict exists $fit::tsv_cache $bench]} {
        puts "  $bench.tsv has no fresh $row row at $cond: running bench/$bench.tcl -mode typ"
        exec [info nameofexecutable] [file join $bench::root bench $bench.tcl] -cells $cell -mode typ \
            -jobs [dict get $o -jobs] -out [dict get $o -out] -netlists $bench::netdir >@ stdout 2>@ stderr
        dict set fit::tsv_cache $bench 1
    }
    set v [fit::lookup [fit::read_tsv $f] $row $cond]
    if {$v eq "" || ![string is double -strict $v]} { error "fit: $f has no number for row $row at $cond" }
    puts "  $bench $row $cond = $v (from $f)"
    return $v
}

# ------------------------------------------------------------------ fits
# Per-weight gains of one polarity: I(mask) = sum_i bit_i * g_i * w_i
proc fit::gains {r pol} {
    set A {}; set b {}
    dict for {k v} $r {
        if {![regexp "^$pol\(\\d+)\$" $k -> m]} continue
        lappend A [lmap bit [bench::bits $m] w $bench::weights { expr {$bit * $w * 1e-6} }]
        lappend b [expr {$pol eq "p" ? $v : -$v}]
    }
    model::lsq $A $b
}
# Worst relative residual of the gain fit (a check that the additive model holds)
proc fit::gain_residual {r pol g} {
    set worst 0.0
    dict for {k v} $r {
        if {![regexp "^$pol\(\\d+)\$" $k -> m]} continue
        set pred 0.0
        foreach bit [bench::bits $m] w $bench::weights gi $g { set pred [expr {$pred + $bit * $w * 1e-6 * $gi}] }
        set meas [expr {$pol eq "p" ? $v : -$v}]
        set worst [expr {max($worst, abs($meas / $pred - 1))}]
    }
    return $worst
}

# Rout: G = g0 + kg*|I|. The measured 1/Rout is not smooth in the code (it depends on
# which weights are on), so kg is the upper envelope of G/|I| over the 20 levels and both
# polarities: the model's Rout is at or below the transistor level's at every code, and
# equal at the worst one. g0 (bridge off) is not measured: 1 TOhm.
proc fit::rout {ro dcres} {
    # kg through the level of the lowest Rout (the figure a user designs against), then g0
    # the smallest floor that keeps every level's conductance at or below the model's
    set gw 0.0; set iw 1.0
    foreach ua [model::levels] {
        set m [bench::level_mask $ua]
        foreach pol {p n} {
            set g [expr {1.0 / [dict get $ro $pol$ua]}]
            if {$g > $gw} { set gw $g; set iw [expr {abs([dict get $dcres $pol$m])}] }
        }
    }
    set kg [expr {$gw / $iw}]
    set g0 1e-12
    foreach ua [model::levels] {
        set m [bench::level_mask $ua]
        foreach pol {p n} {
            set g0 [expr {max($g0, 1.0 / [dict get $ro $pol$ua] - $kg * abs([dict get $dcres $pol$m]))}]
        }
    }
    list $g0 $kg
}

# Linear interpolation of a sampled waveform at time t
proc fit::interp {pts t} {
    set lo 0; set hi [expr {[llength $pts] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $pts $mid 0] <= $t} { set lo $mid } else { set hi $mid }
    }
    lassign [lindex $pts $lo] t0 i0; lassign [lindex $pts $hi] t1 i1
    if {$t1 == $t0} { return $i0 }
    expr {$i0 + ($i1 - $i0) * ($t - $t0) / ($t1 - $t0)}
}
# The normalised turn-off responses s(t') = (i - after)/(before - after) of the two
# turn-off edges (from +I and from -I), t' from the logic midpoint, on a log time grid
proc fit::turnoff_samples {pts} {
    set t0 $medge::t0; set ts $medge::tstate
    set lev {}
    for {set k 0} {$k < 5} {incr k} {
        set te [expr {$t0 + $k * $ts}]
        lappend lev [medge::mean $pts [expr {$te - 50e-9}] $te]
    }
    set grid {}
    for {set j 0} {$j <= 40} {incr j} { lappend grid [expr {0.2e-9 * pow(1000.0, $j / 40.0)}] }
    set out {}
    foreach k {2 4} {
        set a [lindex $lev [expr {$k - 1}]]; set b [lindex $lev $k]
        set te [expr {$t0 + ($k - 1) * $ts + $medge::tr / 2}]
        foreach tp $grid {
            if {$tp > $ts - 10e-9} break
            lappend out [list $tp [expr {([fit::interp $pts [expr {$te + $tp}]] - $b) / ($a - $b)}]]
        }
    }
    return $out
}
# Turn-on charge of one edge (k 1: off -> +I, k 3: off -> -I): {kq tg}. The charge
# beyond the final level over the state, per ampere, plus the two poles' own deficit
# (t1 + t2); tg = that charge over the spike's height above the final level.
proc fit::turnon_charge {pts k t1 t2} {
    set te [expr {$medge::t0 + ($k - 1) * $medge::tstate + $medge::tr / 2}]
    set tend [expr {$te + $medge::tstate - 10e-9}]
    set fin [medge::mean $pts [expr {$tend - 50e-9}] $tend]
    set q 0.0; set pk 0.0; set prev ""
    foreach p $pts {
        lassign $p t i
        if {$t < $te || $t > $tend} continue
        if {$prev ne ""} { set q [expr {$q + (($i + [lindex $prev 1]) / 2 - $fin) * ($t - [lindex $prev 0])}] }
        set pk [expr {max($pk, ($i - $fin) / $fin)}]
        set prev $p
    }
    set kq [expr {max(0.0, $q / $fin + $t1 + $t2)}]
    set tg [expr {$pk > 0 && $kq > 0 ? $kq / $pk : 1e-9}]
    list $kq $tg
}
# Step-down response of two cascaded poles t1, t2 at time t
proc fit::two_pole {t t1 t2} {
    if {abs($t1 - $t2) < 1e-3 * $t2} { return [expr {(1 + $t / $t2) * exp(-$t / $t2)}] }
    expr {($t1 * exp(-$t / $t1) - $t2 * exp(-$t / $t2)) / ($t1 - $t2)}
}
# Least-squares fit of the two poles (t1 <= t2) on a grid; the charge-injection spike
# right after the logic edge is clipped to 1 so it does not pull the fit
proc fit::two_pole_fit {samples} {
    set grid {}
    for {set i 0} {$i <= 60} {incr i} { lappend grid [expr {0.05e-9 * pow(10.0, $i / 20.0)}] }   ;# 0.05 .. 50 ns
    set best ""
    foreach t1 $grid {
        foreach t2 $grid {
            if {$t2 < $t1} continue
            set err 0.0
            foreach s $samples {
                lassign $s tp y
                set err [expr {$err + (min($y, 1.0) - [fit::two_pole $tp $t1 $t2]) ** 2}]
            }
            if {$best eq "" || $err < [lindex $best 0]} { set best [list $err $t1 $t2] }
        }
    }
    lrange $best 1 end
}

# ------------------------------------------------------------------ main
proc fit::main {argv} {
    variable o
    set cell [model::chosen]
    set o [model::options $argv [dict create -cell $cell -jobs 3 -params $model::params \
        -out [file join $model::build fit] -results [file join $bench::root build results] -from schematic] handover/model/fit.tcl]
    # a layout fit keeps its runs apart from the schematic's
    if {[dict get $o -from] eq "layout" && ![dict exists [dict create {*}$argv] -out]} { dict append o -out _layout }
    dict set o -out [file normalize [dict get $o -out]]
    set cell [dict get $o -cell]
    switch -- [dict get $o -from] {
        schematic { set bench::netdir [file join $bench::root netlist schematic] }
        layout { set bench::netdir [model::layout_netdir [file join [dict get $o -out] net_layout] $cell \
                     [file join $bench::root build pex $cell.spice]] }
        default { error "-from [dict get $o -from]: use schematic or layout" }
    }
    set c $model::typ
    puts "model fit: $cell [dict get $o -from] at [bench::cname $c]"

    # own fit bench: DC levels and single weights, Rout per level, edges on a fine step
    set jobs [list [model::job_dc $o $cell sch] [model::job_rout $o $cell sch] \
        [model::job_edge $o $cell sch 5 0.1n] [model::job_edge $o $cell sch 100 0.1n]]
    set outs [bench::run_all $jobs [dict get $o -jobs] "fit $cell"]
    set dcr [ngspice::results [dict get $outs sch/dc]]
    set ro [model::rout_levels [ngspice::results [dict get $outs sch/rout]]]

    set p [dict create]
    foreach w $bench::weights i {1 2 3 4 5 6} { dict set p w$i [expr {$w * 1e-6}] }
    foreach pol {p n} {
        set g [fit::gains $dcr $pol]
        foreach gi $g i {1 2 3 4 5 6} { dict set p g$pol$i $gi }
        puts [format "  gains %s: %s (worst residual over the levels %.3g %%)" $pol \
            [join [lmap x $g { format %.5f $x }]] [expr {100 * [fit::gain_residual $dcr $pol $g]}]]
    }
    lassign [fit::rout $ro $dcr] g0 kg
    dict set p g0 $g0; dict set p kg $kg
    puts [format "  Rout: G = %.4g S + %.4g S/A * |I| (Rout at 100 uA %.4g MOhm)" $g0 $kg [expr {1e-6 / ($g0 + $kg * 100e-6)}]]
    foreach ua {5 100} {
        set pts [medge::load [model::edge_dat $o $cell $ua]]
        lassign [fit::two_pole_fit [fit::turnoff_samples $pts]] t1 t2
        # The model's edge is two poles; the compared figure is the worst 10-90 % time of the
        # four edges (two equal poles: 3.36 t). When the turn-off poles would give a time more
        # than 20 % off the worst edge, either way, the poles are set from the worst edge (the
        # turn-on charge below is measured against these poles, so it stays consistent):
        # B's cascode gates rise through a long PMOS, so a turn-on can be the slower edge; and
        # with the PMOS switches at the output end every edge crosses 10-90 % within about a
        # nanosecond while the turn-off's slow tail stretches a two-pole fit.
        set worst [medge::worst $pts]
        set fitted [expr {3.36 * max($t1, $t2)}]
        if {$fitted < 0.8 * $worst || $fitted > 1.2 * $worst} {
            set t1 [expr {$worst / 3.36}]; set t2 $t1
            puts [format "  edge %3d uA: turn-off poles (10-90 %% %.3g ns) off the worst edge (%.3g ns): both poles %.3g ns" \
                $ua [expr {$fitted * 1e9}] [expr {$worst * 1e9}] [expr {$t1 * 1e9}]]
        }
        dict set p t1$ua $t1; dict set p t2$ua $t2
        puts [format "  edge %3d uA: poles %.3g ns and %.3g ns (%s's worst 10-90 %% %.3g ns on a 0.1 ns step)" \
            $ua [expr {$t1 * 1e9}] [expr {$t2 * 1e9}] [dict get $o -from] [expr {$worst * 1e9}]]
        foreach pol {p n} k {1 3} {
            lassign [fit::turnon_charge $pts $k $t1 $t2] kq tg
            dict set p kq$pol$ua $kq
            lappend tgs $tg
            puts [format "  turn-on %s %3d uA: charge %.3g ns x I, spike time constant %.3g ns" $pol $ua [expr {$kq * 1e9}] [expr {$tg * 1e9}]]
        }
    }
    # one time constant: the median of the four edges
    dict set p tg [lindex [lsort -real $tgs] 1]

    # from the benches' TSVs (or a typ run of the bench)
    set cn [bench::cname $c]
    set stb [expr {[fit::row supply standby $cn] * 1e-6}]
    dict set p istb $stb
    dict set p ksup [fit::row supply supply_ratio $cn]
    set i5 [expr {abs([dict get $dcr p[bench::level_mask 5]])}]
    set i100 [expr {abs([dict get $dcr p[bench::level_mask 100]])}]
    set n5 [expr {[fit::row noise noise_5u $cn] * 1e-12}]
    set n100 [expr {[fit::row noise noise_100u $cn] * 1e-12}]
    set pn [expr {2.0 * log($n100 / $n5) / log($i100 / $i5)}]
    dict set p pn $pn
    dict set p sn100 [expr {$n100 * $n100 / pow($i100 / 100e-6, $pn)}]
    # compliance: both sides at equal headroom h; a side gives 0.99 of its current at
    # h = vkh + vsh*atanh(0.98); the load voltage is vmin - 2h
    set vmin [lindex [lsort -real $spec::vdd_range] 0]
    set vl [expr {[fit::row compliance compliance [bench::cname [bench::cond tt $vmin 27]]] * 1e-3}]
    set vsh 0.1
    dict set p vsh $vsh
    dict set p vkh [expr {($vmin - $vl) / 2.0 - $vsh * 0.5 * log(1.98 / 0.02)}]
    dict set p vlw 0.05

    model::write_params [dict get $o -params] $p [list \
        "fitted to the [dict get $o -from] of $cell at [bench::cname $c] by 'tclsh handover/model/fit.tcl' ([clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC)" \
        "fit decks and runs: [dict get $o -out]"]
    puts "model fit: wrote [dict get $o -params]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $argv} msg]} { puts stderr "handover/model/fit.tcl: $msg"; exit 1 }
}
