# handover/datasheet/comparison.tcl -- writes reports/comparison.md: rivals A, B, C and
# the three bias rivals side by side on every row of spec/spec.tcl, area and power; then
# the chosen block against the thesis's test chip's measured tables (reference thesis,
# Tables 4.1 to 4.5, tests/fixtures/thesis_tables.tsv read by analysis/thesis.tcl).
# Every number comes from build/results, the benches' logs, the fixture, or the thesis
# decks this script runs (the thesis's own settings and supplies, tt 27 C, into
# build/datasheet/thesis/); only the short 'why' sentences are written text.
#   tclsh handover/datasheet/comparison.tcl ?-results DIR? ?-out FILE? ?-jobs N? ?-rerun 0|1?
source [file join [file dirname [file normalize [info script]]] dsdata.tcl]
# thesis::load/select and m1::thesis_asym (the milestone-1 report's reading of the fixture)
source [file join $ds::root analysis milestone1.tcl]
source [file join $ds::root bench rout.tcl]

namespace eval cmp {
    variable rivals {adimpa_a adimpa_b adimpa_c}
    variable biases {bias_vi bias_vin bias_beta}
    variable fixture [file join $ds::root tests fixtures thesis_tables.tsv]
    variable temp 27
}

# ------------------------------------------------------------ thesis settings
# "SUM C1,2,6 (50uA)", "C4 (20uA)", "SUM C1 to C6 (100uA)", "all OFF" -> weight mask (0 = off)
proc cmp::mask_of {setting} {
    if {$setting eq "all OFF"} { return 0 }
    regsub {\s*\(.*\)$} $setting {} s
    regsub {^SUM\s+} $s {} s
    set s [string map {C ""} $s]
    if {[regexp {^(\d)\s+to\s+(\d)$} $s -> a b]} {
        set ks {}; for {set k $a} {$k <= $b} {incr k} { lappend ks $k }
    } else {
        set ks [split [string map {" " ""} $s] ,]
    }
    set m 0
    foreach k $ks {
        if {![string is integer -strict $k] || $k < 1 || $k > 6} { error "$cmp::fixture: cannot read setting '$setting'" }
        set m [expr {$m | (1 << ($k - 1))}]
    }
    return $m
}
# the nominal current the thesis prints in brackets (uA), checked against our weights
proc cmp::nominal_of {setting} {
    set m [cmp::mask_of $setting]
    if {[regexp {\((\d+)uA\)} $setting -> ua] && $ua != [bench::mask_ua $m]} {
        error "$cmp::fixture: setting '$setting' says $ua uA, our weights give [bench::mask_ua $m] uA"
    }
    return [bench::mask_ua $m]
}
proc cmp::vdd_of {cond} {
    if {![regexp {VDD=([\d.]+)V} $cond -> v]} { error "$cmp::fixture: no supply in condition '$cond'" }
    return $v
}

# ------------------------------------------------------------ thesis decks
# One deck per supply: every thesis setting, both polarities, an op each; prints
# RESULT <pol><mask>_i=<load current> <pol><mask>_s=<supply current>
proc cmp::deck {cell vdd masks} {
    set c [bench::cond tt $vdd $cmp::temp]
    set ctl ""
    foreach m $masks {
        foreach pol {p n} {
            set bits [bench::bits $m]
            set pos [expr {$pol eq "p" ? $bits : [bench::zeros]}]
            set neg [expr {$pol eq "n" ? $bits : [bench::zeros]}]
            append ctl [bench::alter_state $vdd $pos $neg [expr {$m == 0}]] "op\necho RESULT $pol${m}_i=\$&i(vm) $pol${m}_s=\$&i(VDD)\n"
        }
    }
    return "[bench::head $cell $c][bench::dut $cell][bench::load][bench::logic_sources].control\n$ctl.endc\n.end\n"
}

# Run (or reuse) the thesis decks; dict vdd -> results dict
proc cmp::simulate {cell rows o} {
    set masks [lsort -integer -unique [lmap r $rows { cmp::mask_of [dict get $r code_or_setting] }]]
    set vdds [lsort -real -unique [lmap r $rows { cmp::vdd_of [dict get $r condition] }]]
    set oo [dict create -out [file join $ds::root build datasheet thesis] -mode thesis]
    set jobs {}
    set out [dict create]
    foreach v $vdds {
        set lab "tt_${v}V_$cmp::temp"
        set text [cmp::deck $cell $v $masks]
        set deck [file join [dict get $oo -out] bench thesis $cell $lab.sp]
        set log [file rootname $deck].log
        # reuse a finished run of the same deck (same text) unless -rerun 1
        if {![dict get $o -rerun] && [file exists $deck] && [file exists $log]} {
            set fh [open $deck]; set old [read $fh]; close $fh
            if {$old eq $text} {
                set fh [open $log]; dict set out [format %g $v] [ngspice::results [read $fh]]; close $fh
                if {[dict exists [dict get $out [format %g $v]] p[lindex $masks end]_i]} continue
            }
        }
        lappend jobs [list $lab [bench::write_deck $oo thesis $cell $lab $text]]
        dict set labs $lab $v
    }
    if {[llength $jobs]} {
        set outs [bench::run_all $jobs [dict get $o -jobs] "thesis $cell"]
        dict for {lab text} $outs { dict set out [format %g [dict get $labs $lab]] [ngspice::results $text] }
    }
    return $out
}

# ------------------------------------------------------------ helpers
# a thesis-deck result at a supply (3, 3.0 and 3.00 are one supply)
proc cmp::at {sim v key} {
    set v [format %g $v]
    if {![dict exists $sim $v $key]} { error "thesis deck at $v V has no result '$key' (see build/datasheet/thesis/bench/thesis/)" }
    dict get $sim $v $key
}
proc cmp::mean {l} { expr {[llength $l] ? [tcl::mathop::+ {*}$l] / double([llength $l]) : "nan"} }
proc cmp::f {v {fmt %.3g}} { expr {[check::isnum $v] ? [format $fmt $v] : "-"} }
# better/worse for a figure where lower (or higher) is better
proc cmp::verdict {ours theirs lower_better} {
    if {![check::isnum $ours] || ![check::isnum $theirs]} { return "not compared" }
    if {$ours == $theirs} { return "equal" }
    expr {($ours < $theirs) == $lower_better ? "**better**" : "**worse**"}
}

# ------------------------------------------------------------ sections
proc cmp::rivals_section {o} {
    variable rivals
    set res [dict get $o -results]
    foreach c $rivals { set data($c) [ds::load $res $c] }
    set L {}
    lappend L "## The three rivals, every row" ""
    lappend L "Worst case over the conditions each bench ran (and Monte Carlo mean +/- 3 sigma where it ran), as verify/check.tcl reduces it; limits from spec/spec.tcl; \"not run\" where a rival has no result. Chosen: **$::chosen**." ""
    set h "| row | limit | unit |"; set sep "|---|---|---|"
    foreach c $rivals { append h " $c |"; append sep "---|" }
    lappend L "$h commands |" "$sep---|"
    foreach id [spec::ids] {
        set lim [expr {[spec::get $id op] eq "report" ? "report" : "[spec::get $id op] [spec::get $id limit]"}]
        set line "| $id | $lim | [spec::get $id unit] |"
        set benches {}
        foreach c $rivals {
            set s [ds::stats $data($c) $id]
            if {[dict get $s n] == 0} { append line " not run |"; continue }
            set w [expr {[dict exists $s worst] ? [ds::fmt [dict get $s worst]] : "no number"}]
            append line " $w [string map {PASS ok REPORT {}} [dict get $s verdict]] |"
            foreach cv [dict get $data($c) $id] { lappend benches [lindex $cv 2] }
        }
        set benches [lsort -unique $benches]
        if {![llength $benches]} { set benches [spec::get $id bench] }
        append line " [join [lmap b $benches { string cat "`" [string map [list $::chosen {<cell>}] [ds::bench_cmd $res $::chosen $b]] "`" }] {; }] |"
        lappend L $line
    }
    # power at the nominal condition, from the supply bench's own operating points
    set nom [ds::nominal]
    set vdd [dict get $spec::nominal vdd]
    foreach {what key} {"power, bridge off" off "power at +100 uA" sp100} {
        set line "| $what ($nom) | - | uW |"
        foreach c $rivals {
            set r [ds::log_results supply $c $nom]
            append line " [expr {[dict exists $r $key] ? [cmp::f [expr {-[dict get $r $key] * $vdd * 1e6}] %.4g] : {not run}}] |"
        }
        lappend L "$line VDD x I(VDD) from the RESULT lines of `tclsh bench/supply.tcl -cells <cell> -mode short` (build/bench/supply/<cell>/[string map {/ _} $nom].log) |"
    }
    lappend L "" "Why: [string map {"\n" " "} $::chosen_reason]"
    return $L
}

proc cmp::bias_section {o} {
    variable biases
    set res [dict get $o -results]
    set L {}
    lappend L "" "## The three bias rivals" ""
    # which bias the chosen rival instantiates, read from its netlist
    set fh [open [file join $ds::root netlist schematic $::chosen.spice]]; set net [read $fh]; close $fh
    set used [lmap b $biases { if {[regexp -nocase -line "^X\\S*\\s.*\\s$b\\s*$" $net] || [regexp -nocase "\\s$b\\M" $net]} { set b } else continue }]
    set usedtxt [expr {[llength $used] ? [join $used ", "] : "(none found in its netlist)"}]
    lappend L "Generated from build/results/<bias>/bias.tsv (`tclsh bench/bias.tcl`, `make bias`) and the layouts' build/layout/<bias>.info. The chosen rival $::chosen uses: **$usedtxt**." ""
    set rows {info_iref info_drift info_supply info_spread info_noise info_startup}
    set h "| figure | unit |"; set sep "|---|---|"
    foreach b $biases { append h " $b |"; append sep "---|" }
    lappend L $h $sep
    foreach b $biases { set d($b) [ds::load $res $b] }
    foreach r $rows {
        set unit ""; set cond ""
        set line ""
        foreach b $biases {
            if {![dict exists $d($b) $r]} { append line " not run |"; continue }
            lassign [lindex [dict get $d($b) $r] 0] cond v
            append line " [ds::fmt $v] |"
        }
        foreach b $biases {
            set f [file join $res $b bias.tsv]
            if {[file exists $f]} {
                set fh [open $f]; foreach l [split [read $fh] \n] { if {[string match "$r\t*" $l]} { set unit [lindex [split $l \t] 3]; set cond [lindex [split $l \t] 1] } }; close $fh
                break
            }
        }
        lappend L "| [string range $r 5 end] ($cond) | $unit |$line"
    }
    set line "| layout area | um2 |"
    foreach b $biases {
        set info [file join $ds::root build layout $b.info]
        set a "not laid out"
        if {[file exists $info]} { set fh [open $info]; regexp -line {^area\s+(\S+)} [read $fh] -> a; close $fh }
        append line " [ds::fmt $a] |"
    }
    lappend L $line "" "Why the chosen bias: lowest drift over 0..40 C and lowest supply sensitivity above; its linear-region NMOS's positive tempco cancels the xhigh_po resistor's negative body tempco, which the plain V-to-I (bias_vi) cannot, and the beta multiplier's current follows mobility and R squared (largest drift, spread and supply figures)."
    return $L
}

proc cmp::thesis_section {o} {
    variable fixture
    set cell $::chosen
    set rows [thesis::load $fixture]
    set sim [cmp::simulate $cell $rows $o]
    set L {}
    lappend L "" "## $cell against the thesis's test chip (measured)" ""
    lappend L "Thesis figures from tests/fixtures/thesis_tables.tsv (transcribed from the thesis, Tables 4.1 to 4.5; its header names the table, row and chip of each reading note). Ours: $cell simulated at the thesis's own settings and supplies, tt, $cmp::temp C, VREF $bench::vref V, [lindex [ds::load_ohms] 0] Ohm + 2 x [lindex [ds::load_ohms] 1] Ohm load, by `tclsh handover/datasheet/comparison.tcl` (decks and logs in build/datasheet/thesis/bench/thesis/$cell/). Their chips are silicon (10 measured, process spread and mismatch included); ours are simulations at typical, so the per-code spread is compared with our Monte Carlo where the spec table has it." ""

    # --- Table 4.1: supply current
    lappend L "### Table 4.1: supply current (average of the measured chips) against ours" ""
    lappend L "| setting | VDD (V) | thesis I(VDD) (uA) | ours I(VDD) (uA) | thesis overhead above the load (uA) | ours overhead (uA) | |" "|---|---|---|---|---|---|---|"
    set vrated_min [tcl::mathfunc::min {*}$spec::vdd_range]
    foreach r [thesis::select $rows 4.1] {
        set s [dict get $r code_or_setting]; set v [cmp::vdd_of [dict get $r condition]]
        set m [cmp::mask_of $s]; set nom [cmp::nominal_of $s]
        set ours [expr {-[cmp::at $sim $v p${m}_s] * 1e6}]
        set il [expr {abs([cmp::at $sim $v p${m}_i]) * 1e6}]
        set th [dict get $r value]
        set note [cmp::verdict $ours $th 1]
        if {$v < $vrated_min} { append note " (below our rated $vrated_min V)" }
        lappend L "| $s | $v | $th | [cmp::f $ours %.4g] | [cmp::f [expr {$th - $nom}]] | [cmp::f [expr {$ours - $il}]] | $note |"
    }
    lappend L "" "Thesis overhead = I(VDD) minus the nominal setting (its load current is not in the table); ours = I(VDD) minus the simulated load current. Why: our standby is the bias alone ($cell's bias branch and op-amp, held under the [spec::get standby limit] uA row), and the bridge passes the load current from VDD without a second copy, so the overhead stays at the bias while the thesis's grows with the setting."

    # --- Table 4.2: output resistance
    lappend L "" "### Table 4.2: output resistance" ""
    lappend L "The thesis computed r_out from the 3 V and 5 V measurements (the current change over a 2 V change of supply, hence of the output's voltage headroom). Ours the same way from the decks at 3 V and 5 V, and, for the real small-signal figure, the rout bench (load voltage +/- $rout::dv V, at [ds::nominal]) at the same amplitude." ""
    lappend L "| setting | thesis r_out (MOhm) | ours, thesis method (MOhm) | ours, rout bench at that amplitude (MOhm) | |" "|---|---|---|---|---|"
    set rlog [ds::log_results rout $cell [ds::nominal]]
    foreach r [thesis::select $rows 4.2] {
        set s [dict get $r code_or_setting]; set m [cmp::mask_of $s]; set nom [cmp::nominal_of $s]
        set va [tcl::mathfunc::min {*}$spec::vdd_range]; set vb [tcl::mathfunc::max {*}$spec::vdd_range]
        set ia [expr {([cmp::at $sim $va p${m}_i] - [cmp::at $sim $va n${m}_i]) / 2.0}]
        set ib [expr {([cmp::at $sim $vb p${m}_i] - [cmp::at $sim $vb n${m}_i]) / 2.0}]
        set di [expr {abs($ib - $ia)}]
        set ours [expr {$di > 0 ? ($vb - $va) / $di / 1e6 : "nan"}]
        set bench "not run"
        if {[dict exists $rlog p$nom]} {
            set d1 [dict get $rlog p$nom]; set d2 [dict get $rlog n$nom]
            set bench [cmp::f [expr {2 * $rout::dv / max($d1, $d2) / 1e6}] %.4g]
        }
        lappend L "| $s | [dict get $r value] | [cmp::f $ours %.4g] | $bench | [cmp::verdict $ours [dict get $r value] 0] |"
    }
    lappend L "" "Why: $cell's precision sources sit under cascodes (its NMOS cascodes are the bridge switches), so a volt on the output moves the current less than on the thesis chip (numbers above); the 3-5 V figure also includes the bias's supply sensitivity (bias_vin's op-amp V-to-I, see the bias table)."

    # --- Tables 4.3 to 4.5: output currents
    foreach t {4.3 4.4 4.5} {
        set sel [thesis::select $rows $t]
        if {![llength $sel]} continue
        set v [cmp::vdd_of [dict get [lindex $sel 0] condition]]
        set chips [lsort -unique [lmap r $sel { dict get $r chip }]]
        lappend L "" "### Table $t: output currents at $v V ([llength $chips] chip(s): [join $chips {, }])[expr {$v < $vrated_min ? " -- below our rated $vrated_min V, simulated for comparison only" : ""}]" ""
        lappend L "| setting | nominal (uA) | thesis + mean (uA) | thesis - mean (uA) | thesis chip spread (%) | ours + (uA) | ours - (uA) | thesis mean error (%) | ours error (%) | |" \
                  "|---|---|---|---|---|---|---|---|---|---|"
        set settings {}
        foreach r $sel { if {[dict get $r code_or_setting] ni $settings} { lappend settings [dict get $r code_or_setting] } }
        set errs_t {}; set errs_o {}
        foreach s $settings {
            set m [cmp::mask_of $s]; set nom [cmp::nominal_of $s]
            set pos [lmap r [thesis::select $rows $t code_or_setting $s quantity Iout_pos] { dict get $r value }]
            set neg [lmap r [thesis::select $rows $t code_or_setting $s quantity Iout_neg] { dict get $r value }]
            set all [concat $pos $neg]
            set spread [expr {[llength $all] > 1 ? ([tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all]) / [cmp::mean $all] * 100 : "nan"}]
            set op [expr {[cmp::at $sim $v p${m}_i] * 1e6}]; set on [expr {-[cmp::at $sim $v n${m}_i] * 1e6}]
            set et [expr {([cmp::mean $all] / $nom - 1) * 100}]
            set eo [expr {(($op + $on) / 2.0 / $nom - 1) * 100}]
            lappend errs_t [expr {abs($et)}]; lappend errs_o [expr {abs($eo)}]
            lappend L "| $s | $nom | [cmp::f [cmp::mean $pos] %.4g] | [cmp::f [cmp::mean $neg] %.4g] | [cmp::f $spread] | [cmp::f $op %.4g] | [cmp::f $on %.4g] | [cmp::f $et] | [cmp::f $eo] | [cmp::verdict [expr {abs($eo)}] [expr {abs($et)}] 1] |"
        }
        lassign [m1::thesis_asym $rows $t] ta where
        set oa 0.0
        foreach s $settings {
            set m [cmp::mask_of $s]
            set op [cmp::at $sim $v p${m}_i]; set on [expr {-[cmp::at $sim $v n${m}_i]}]
            set oa [expr {max($oa, abs($op - $on) / (($op + $on) / 2.0) * 100)}]
        }
        # the written 'why' is chosen by what the numbers show: a uniform error is the gain, not the weights
        set eos [lmap s $settings { set m [cmp::mask_of $s]; expr {([cmp::at $sim $v p${m}_i] * 1e6 / [cmp::nominal_of $s] - 1) * 100} }]
        set espread [expr {[tcl::mathfunc::max {*}$eos] - [tcl::mathfunc::min {*}$eos]}]
        if {$espread < 1.0} {
            set why "our error is the same on every setting (within [cmp::f $espread] %), so it is the gain (VREF over the bias's xhigh_po resistor, row gain_abs), not the weights' matching (row amp_err); the thesis chips' errors vary from setting to setting and chip to chip by their mismatch."
        } else {
            set why "our error varies by [cmp::f $espread] % between settings: the weights' matching (row amp_err) adds to the gain error."
        }
        if {$v < $vrated_min} { append why " Below the rated [cmp::f $vrated_min] V the bias's op-amp and the cascoded stack lose headroom, which is why the block is rated from [cmp::f $vrated_min] V." }
        lappend L "" "Why: $why"
        lappend L "" "Worst absolute error: thesis [cmp::f [tcl::mathfunc::max {*}$errs_t]] % (chip mean), ours [cmp::f [tcl::mathfunc::max {*}$errs_o]] % (tt) -- [cmp::verdict [tcl::mathfunc::max {*}$errs_o] [tcl::mathfunc::max {*}$errs_t] 1]. Worst +/- asymmetry: thesis [cmp::f $ta] % ($where), ours [cmp::f $oa] % at tt (no mismatch; the Monte Carlo figure is in the summary below)."
    }

    # --- summary
    lappend L "" "### Summary: where $cell is better or worse than the thesis's test chip, and why" ""
    set sch [ds::load [dict get $o -results] $cell]
    set va [tcl::mathfunc::min {*}$spec::vdd_range]; set vb [tcl::mathfunc::max {*}$spec::vdd_range]
    set full [expr {(1 << [llength $bench::weights]) - 1}]
    set fs [tcl::mathop::+ {*}$bench::weights]
    lappend L "| figure | thesis | ours | | why |" "|---|---|---|---|---|"
    set th_off [dict get [lindex [thesis::select $rows 4.1 condition VDD=[format %g $va]V code_or_setting "all OFF"] 0] value]
    set ou_off [expr {-[cmp::at $sim $va p0_s] * 1e6}]
    lappend L "| standby at $va V (uA) | $th_off | [cmp::f $ou_off %.4g] | [cmp::verdict $ou_off $th_off 1] | the bias alone runs with the bridge off in both; ours is a V-to-I bias held to the [spec::get standby limit] uA row |"
    set th_fs [dict get [lindex [thesis::select $rows 4.1 condition VDD=[format %g $va]V code_or_setting "SUM C1 to C6 (${fs}uA)"] 0] value]
    set ou_fs [expr {-[cmp::at $sim $va p${full}_s] * 1e6}]
    lappend L "| supply current at $fs uA, $va V (uA) | $th_fs | [cmp::f $ou_fs %.4g] | [cmp::verdict $ou_fs $th_fs 1] | the load current is drawn once from VDD through the bridge; the thesis chip draws about half the setting again |"
    set th_ro [dict get [lindex [thesis::select $rows 4.2 code_or_setting "SUM C1 to 6 (${fs}uA)"] 0] value]
    set s [ds::stats $sch rout]
    set ou_ro [expr {[dict exists $s worst] ? [dict get $s worst] : "nan"}]
    lappend L "| output resistance at $fs uA (MOhm) | $th_ro (3-5 V method) | [cmp::f $ou_ro %.4g] (rout bench, worst condition) | [cmp::verdict $ou_ro $th_ro 0] | cascoded sources; the worst condition is ff 5 V 40 C, where impact ionisation lowers it |"
    set i3 [expr {([cmp::at $sim $va p${full}_i] - [cmp::at $sim $va n${full}_i]) / 2.0}]
    set i5 [expr {([cmp::at $sim $vb p${full}_i] - [cmp::at $sim $vb n${full}_i]) / 2.0}]
    set t3 [cmp::mean [lmap r [thesis::select $rows 4.4 code_or_setting "SUM C1 to 6 (${fs}uA)"] { dict get $r value }]]
    set t5 [cmp::mean [lmap r [thesis::select $rows 4.5 code_or_setting "SUM C1 to 6 (${fs}uA)"] { dict get $r value }]]
    set th_sup [expr {($t5 / $t3 - 1) * 100}]; set ou_sup [expr {($i5 / $i3 - 1) * 100}]
    lappend L "| full-scale change $va V -> $vb V (%) | [cmp::f $th_sup] | [cmp::f $ou_sup] | [cmp::verdict [expr {abs($ou_sup)}] [expr {abs($th_sup)}] 1] | cascodes and the op-amp V-to-I bias hold the current against the supply |"
    set th_g [expr {abs($t3 / $fs - 1) * 100}]
    set s [ds::stats $sch gain_abs]
    set ou_g [expr {abs($i3 / ($fs * 1e-6) - 1) * 100}]
    lappend L "| full-scale error at $va V (%) | [cmp::f $th_g] (chip mean) | [cmp::f $ou_g] (tt); [cmp::f [expr {[dict exists $s worst] ? [dict get $s worst] : "nan"}]] worst over corners | [cmp::verdict $ou_g $th_g 1] | both set the gain by VREF over an on-chip resistor; ours has no trim, and xhigh_po's corner spread (row gain_abs) dominates its worst case |"
    lassign [m1::thesis_asym $rows 4.4] ta where
    set s [ds::stats $sch asym]
    set ou_a [expr {[dict exists $s mc] ? [dict get $s mc held] : "nan"}]
    lappend L "| worst +/- asymmetry at $va V (%) | [cmp::f $ta] ($where) | [cmp::f $ou_a] (Monte Carlo mean + 3 sigma) | [cmp::verdict $ou_a $ta 1] | one set of weighted sources serves both polarities through the bridge, so the polarities differ only by the bridge switches' mismatch |"
    set s [ds::stats $sch area]
    lappend L "| area (mm2) | - (not in Tables 4.1-4.5) | [expr {[dict exists $s worst] ? [cmp::f [dict get $s worst] %.4g] : {not run}}] | not compared | the thesis gives no area in these tables |"
    return $L
}

# ------------------------------------------------------------ after extraction
# Every rival's rows that were also run on its extracted (C) netlist (make pex-sim, results in
# build/pex/run/results/<cell>), schematic beside extracted: what the layout changes.
proc cmp::pex_section {o} {
    variable rivals
    set pexres [file join $ds::root build pex run results]
    set L [list "" "## After extraction" "" \
        "Worst case per row on the schematic and on the extracted (C) netlist of each rival, for the rows whose bench ran on it (`make pex-sim PEX_CELLS=<cell>`, form short; `make pex-check` prints the same side by side). \"-\" where that bench did not run on the extracted netlist." ""]
    set h "| row | limit | unit |"; set sep "|---|---|---|"
    foreach c $rivals { append h " $c schematic | $c extracted |"; append sep "---|---|" }
    lappend L $h $sep
    foreach c $rivals {
        set sch($c) [ds::load [dict get $o -results] $c]
        set pex($c) [expr {[file isdirectory [file join $pexres $c]] ? [ds::load $pexres $c] : [dict create]}]
    }
    foreach id [spec::ids] {
        if {[spec::get $id bench] in {mc area}} continue
        set any 0
        set lim [expr {[spec::get $id op] eq "report" ? "report" : "[spec::get $id op] [spec::get $id limit]"}]
        set line "| $id | $lim | [spec::get $id unit] |"
        foreach c $rivals {
            foreach d [list $sch($c) $pex($c)] {
                set st [ds::stats $d $id]
                if {[dict get $st n] == 0 || ![dict exists $st worst]} { append line " - |"; continue }
                if {$d eq $pex($c)} { set any 1 }
                append line " [ds::fmt [dict get $st worst]] [string map {PASS ok REPORT {}} [dict get $st verdict]] |"
            }
        }
        if {$any} { lappend L $line }
    }
    return $L
}

proc cmp::main {argv} {
    set o [dict create -results [file join $ds::root build results] -out [file join $ds::root reports comparison.md] \
               -jobs [bench::ncpu] -rerun 0]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { error "unknown option '$k' (known: [dict keys $o])" }
        dict set o $k $v
    }
    set L [list "# Comparison: rivals, biases, and the thesis's test chip" "" \
        "Generated by `tclsh handover/datasheet/comparison.tcl` (`make comparison`, part of `make datasheet`) from spec/spec.tcl, build/results, the benches' logs, tests/fixtures/thesis_tables.tsv and the thesis decks it runs; do not edit. The datasheet of the chosen block is docs/datasheet.md." ""]
    lappend L {*}[cmp::rivals_section $o] {*}[cmp::pex_section $o] {*}[cmp::bias_section $o] {*}[cmp::thesis_section $o]
    file mkdir [file dirname [dict get $o -out]]
    set fh [open [dict get $o -out] w]; puts $fh [join $L \n]; close $fh
    puts "wrote [string range [file normalize [dict get $o -out]] [string length $ds::root/] end]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cmp::main $argv} msg]} { puts stderr "handover/datasheet/comparison.tcl: $msg"; exit 1 }
}
