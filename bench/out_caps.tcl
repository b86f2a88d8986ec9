# bench/out_caps.tcl -- the capacitance on each output, measured at its operating voltage,
# held against the hand analysis (analysis/hand.tcl, hand::out_caps): the simulation that
# checks the hand analysis's output-capacitance budget, not a row of the specification.
#
# At each code (5 and 100 uA) and polarity the block first settles into the statement's
# load (one op per state, deck <cond>_op); each output is then held by a DC source at the
# voltage it settled to, with the load removed, and one output at a time carries 1 V AC at
# 100 kHz (deck <cond>_ac): C = -Im(I)/(2 pi f) of that source's current (ngspice's i(V) is
# the current into the source's + node from the circuit, so a capacitor to ground gives
# -j w C). The other output's source holds it at AC ground, so each output's figure is its
# own capacitance to every AC ground (rails, bias lines, the other output).
# The pulled output is the one the NMOS sources drive (OUTN at a + code): its capacitance
# with Rout sets |Zout| at 100 kHz; the pushed output rests on a PMOS stack in triode.
#
#   tclsh bench/out_caps.tcl ?-cells adimpa_b? ?-mode typ? ?-jobs N? ?-out DIR? ?-netlists DIR?
#                            ?-view sch|pex? ?-kit FILE? ?-report FILE?
# Writes <out>/bench/out_caps/<cell>/<cond>.tsv (state, output, role, C in fF) and prints
# a table beside the hand analysis's figure. Exit 1 if a figure is missing or not a
# positive number, if a pulled output holds more than the budget for 1 MOhm at 100 kHz
# (hand::c_budget), or, on the schematic (-view sch) at tt, if the pulled output's
# capacitance at 100 uA is outside 1/2..2 times the hand analysis's (hand::out_caps).
# Ledger (CHECKS_FILE): "out_caps <cell> <view>: <check>" per check, kind flow.
source [file join [file dirname [info script]] lib.tcl]
source [file join $bench::root analysis hand.tcl]
source [file join $bench::root verify ledger.tcl]
namespace eval ocap {
    variable f 1e5                ;# the statement's excitation frequency
    variable codes {5 100}
    variable zmin 1e6             ;# the row zout_100k's 1 MOhm: the budget it leaves
    variable ratio 2.0            ;# hand against simulation: within this factor either way
}

# The states measured: label -> {pos neg}, label p<ua> / n<ua>
proc ocap::states {} {
    set s {}
    foreach ua $ocap::codes {
        set m [bench::bits [bench::level_mask $ua]]
        dict set s p$ua [list $m [bench::zeros]]
        dict set s n$ua [list [bench::zeros] $m]
    }
    return $s
}
# the output a state's NMOS sources pull (p: OUTN, n: OUTP)
proc ocap::pulled {label} { expr {[string index $label 0] eq "p" ? "OUTN" : "OUTP"} }

proc ocap::op_deck {cell c} {
    set vdd [dict get $c vdd]
    set ctl ""
    dict for {label pn} [ocap::states] {
        append ctl [bench::alter_state $vdd {*}$pn 0] "op\n"
        append ctl "echo RESULT ${label}_vp=\$&v(OUTP) ${label}_vn=\$&v(OUTN)\n"
    }
    return "[bench::head $cell $c][bench::dut $cell][bench::load][bench::logic_sources].control\n$ctl.endc\n.end\n"
}

# ops: dict label -> {vp vn}
proc ocap::ac_deck {cell c ops} {
    variable f
    set vdd [dict get $c vdd]
    set ctl ""
    dict for {label pn} [ocap::states] {
        lassign [dict get $ops $label] vp vn
        append ctl [bench::alter_state $vdd {*}$pn 0] "alter VFP dc=$vp\nalter VFN dc=$vn\n"
        foreach {src other out} {VFP VFN OUTP VFN VFP OUTN} {
            append ctl "alter @$src\[acmag\]=1\nalter @$other\[acmag\]=0\nac lin 1 $f $f\n"
            append ctl "let c_$out = -imag(i([string tolower $src])) / (2 * pi * $f)\n"
            append ctl "echo RESULT ${label}_c_$out=\$&c_$out\ndestroy all\n"
        }
    }
    set hold "VFP OUTP 0 dc 0 ac 0\nVFN OUTN 0 dc 0 ac 0\n"
    return "[bench::head $cell $c][bench::dut $cell]$hold[bench::logic_sources].control\n$ctl.endc\n.end\n"
}

proc ocap::need {r key where} {
    if {![dict exists $r $key]} { error "bench/out_caps.tcl: $where: ngspice printed no $key (see the deck's log)" }
    set v [bench::num [dict get $r $key]]
    if {$v eq "nan"} { error "bench/out_caps.tcl: $where: $key is not a number ([dict get $r $key])" }
    return $v
}

# The checks, on numbers alone (tests/out_caps.test holds them on made-up cases).
# pulled: list of {C label output} of the pulled outputs of one condition (F). The
# largest must be within the budget; an empty list, or a C that is not a positive
# number, fails. Returns {ok detail}.
proc ocap::budget_verdict {pulled budget} {
    if {![llength $pulled]} { return [list 0 "no pulled output measured"] }
    set worst ""
    foreach p $pulled {
        lassign $p cf label out
        if {![string is double -strict $cf] || !($cf > 0)} { return [list 0 "$label $out: C = $cf is not a positive number"] }
        if {$worst eq "" || $cf > [lindex $worst 0]} { set worst $p }
    }
    lassign $worst cw lw ow
    list [expr {$cw <= $budget}] [format "largest %.4g fF (%s, %s) against %.4g fF for 1 MOhm at 100 kHz" \
        [expr {$cw * 1e15}] $lw $ow [expr {$budget * 1e15}]]
}
# sim against hand: the largest pulled C at 100 uA (list of C) within ratio of hand
proc ocap::ratio_verdict {c100s hand ratio} {
    if {![llength $c100s]} { return [list 0 "no pulled output at 100 uA measured"] }
    foreach c $c100s { if {![string is double -strict $c] || !($c > 0)} { return [list 0 "C = $c is not a positive number"] } }
    set c [tcl::mathfunc::max {*}$c100s]
    set q [expr {$c / $hand}]
    list [expr {$q <= $ratio && $q >= 1.0 / $ratio}] \
        [format "pulled output at 100 uA: simulated %.4g fF, hand %.4g fF (ratio %.3g)" [expr {$c * 1e15}] [expr {$hand * 1e15}] $q]
}

# One ledger line per check (kind flow), and the list of failures for the exit code
proc ocap::judge {name ok detail} {
    ledger::record flow $name [expr {$ok ? "pass" : "fail"}] $detail
    if {!$ok} { return [list "$name: $detail"] }
    return {}
}

proc ocap::main {argv} {
    set o [bench::options $argv {-cells adimpa_b -mode typ -view sch -kit "" -report ""}]
    if {[dict get $o -view] ni {sch pex}} { error "-view [dict get $o -view]: sch or pex" }
    set kitf [dict get $o -kit]
    if {$kitf eq ""} { set kitf [file join $bench::root build kit kit.tcl] }
    kit::load $kitf
    hand::size_all
    set budget [hand::c_budget $ocap::zmin $ocap::f]
    set conds [bench::conditions [dict get $o -mode] zout]
    set view [dict get $o -view]
    set fails {}
    set table {}
    foreach cell [dict get $o -cells] {
        set r [string index $cell end]
        set hand [hand::csum [hand::out_caps $r [expr {$r eq "b" ? "output" : "rail"}]]]
        set jobs {}
        foreach c $conds { lappend jobs [list [bench::cname $c] [bench::write_deck $o out_caps $cell "[bench::cname $c]_op" [ocap::op_deck $cell $c]]] }
        set outs [bench::run_all $jobs [dict get $o -jobs] "out_caps $cell op"]
        set jobs {}
        foreach c $conds {
            set cn [bench::cname $c]
            set res [ngspice::results [dict get $outs $cn]]
            set ops [dict create]
            foreach label [dict keys [ocap::states]] {
                dict set ops $label [list [ocap::need $res ${label}_vp "$cell $cn op"] [ocap::need $res ${label}_vn "$cell $cn op"]]
            }
            dict set opsof $cn $ops
            lappend jobs [list $cn [bench::write_deck $o out_caps $cell "${cn}_ac" [ocap::ac_deck $cell $c $ops]]]
        }
        set outs [bench::run_all $jobs [dict get $o -jobs] "out_caps $cell ac"]
        foreach c $conds {
            set cn [bench::cname $c]
            set res [ngspice::results [dict get $outs $cn]]
            set dir [file join [dict get $o -out] bench out_caps $cell]
            set fh [open [file join $dir [string map {/ _} $cn].tsv] w]
            puts $fh "# bench/out_caps.tcl: $cell ($view) at $cn, C at [format %g $ocap::f] Hz (fF)\nstate\toutput\trole\tv_op\tc_fF"
            set pulled {}; set c100s {}
            dict for {label pn} [ocap::states] {
                lassign [dict get $opsof $cn $label] vp vn
                foreach out {OUTP OUTN} v [list $vp $vn] {
                    set cf [ocap::need $res ${label}_c_$out "$cell $cn ac"]
                    set role [expr {$out eq [ocap::pulled $label] ? "pulled" : "pushed"}]
                    puts $fh [join [list $label $out $role [format %.4f $v] [format %.4g [expr {$cf * 1e15}]]] \t]
                    lappend table [list $cell $view $cn $label $out $role $v $cf]
                    if {$role eq "pulled"} {
                        lappend pulled [list $cf $label $out]
                        if {[string match *100 $label]} { lappend c100s $cf }
                    }
                }
            }
            close $fh
            lappend fails {*}[ocap::judge "out_caps $cell $view: pulled output within the budget at $cn" {*}[ocap::budget_verdict $pulled $budget]]
            if {$view eq "sch" && [dict get $c corner] eq "tt"} {
                lappend fails {*}[ocap::judge "out_caps $cell $view: hand analysis within ${ocap::ratio}x at $cn" {*}[ocap::ratio_verdict $c100s $hand $ocap::ratio]]
                set held 1
            }
        }
        # the schematic run is there to hold the hand analysis: a form without tt cannot
        if {$view eq "sch" && ![info exists held]} {
            lappend fails {*}[ocap::judge "out_caps $cell $view: hand analysis within ${ocap::ratio}x" 0 "form [dict get $o -mode] has no tt condition"]
        }
        unset -nocomplain held
    }
    set lines [list "| cell | view | condition | state | output | role | V op (V) | C (fF) |" "|---|---|---|---|---|---|---|---|"]
    foreach row $table {
        lassign $row ce ve cne la ou ro v cf
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %.3f | %.4g |" $ce $ve $cne $la $ou $ro $v [expr {$cf * 1e15}]]
    }
    puts [join $lines \n]
    puts [format "hand analysis (hand::out_caps, tt 3.3 V): pulled output %.4g fF; budget for 1 MOhm at 100 kHz %.4g fF" \
        [expr {[hand::csum [hand::out_caps b output]] * 1e15}] [expr {$budget * 1e15}]]
    if {[dict get $o -report] ne ""} {
        set fh [open [dict get $o -report] w]; puts $fh [join $lines \n]; close $fh
    }
    if {[llength $fails]} { error "[llength $fails] check(s) failed:\n  [join $fails "\n  "]" }
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ocap::main $argv} msg]} { puts stderr "bench/out_caps.tcl: $msg"; exit 1 }
}
