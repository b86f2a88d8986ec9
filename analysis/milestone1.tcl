# Writes reports/milestone1.md: the hand analysis's predicted figure per row per
# rival beside the statement's figure and the milestone-1 limit, the revisions with
# their reasons, the sizes, the bias rivals, and the thesis's test chip's
# measured figures (reference thesis, Tables 4.1 to 4.5, tests/fixtures/thesis_tables.tsv) beside ours.
#   tclsh analysis/milestone1.tcl ?-kit build/kit/kit.tcl? ?-out reports/milestone1.md?
set here [file dirname [file normalize [info script]]]
source [file join $here hand.tcl]
source [file join $here thesis.tcl]

namespace eval m1 {}

proc m1::fmt {v} { if {[string is double -strict $v]} { return [format %.3g $v] }; return $v }

# Rows of the thesis fixture as numbers
proc m1::thesis {rows table args} { lmap r [thesis::select $rows $table {*}$args] { dict get $r value } }

# Largest |pos - neg| / mean over the chips and settings of one thesis table
proc m1::thesis_asym {rows table} {
    set worst 0.0; set where ""
    foreach p [thesis::select $rows $table quantity Iout_pos] {
        set n [thesis::select $rows $table quantity Iout_neg chip [dict get $p chip] code_or_setting [dict get $p code_or_setting]]
        if {![llength $n]} continue
        set a [dict get $p value]; set b [dict get [lindex $n 0] value]
        set x [expr {abs($a - $b) / (($a + $b) / 2.0) * 100}]
        if {$x > $worst} { set worst $x; set where "[dict get $p chip] [dict get $p code_or_setting]" }
    }
    list $worst $where
}

# Rival B: what hangs on the pulled output, the budget, the charge each switching event
# moves, and the route chosen to keep the idle PMOS stacks off the output (hand::out_caps,
# hand::b_charges).
proc m1::fF {c} { format %.3g [expr {$c * 1e15}] }
proc m1::outcaps {lv} {
    upvar $lv L
    set d $hand::d
    set rail [hand::out_caps b rail]; set outp [hand::out_caps b output]
    set budget [hand::c_budget 1e6 1e5]
    set pb [hand::predict b]
    set rout [expr {[dict get $pb rout] * 1e6}]
    set q [hand::b_charges]
    lappend L "" "## Rival B: what hangs on the output, and where the PMOS switch sits" ""
    lappend L "The PMOS sources are sized p_over = [dict get $d p_over] times the NMOS sinks, so the pushing PMOS stack rests in triode and both outputs sit just below VDD: [format %.3f [hand::out_vop 3.3 100e-6]] V at 3.3 V (VDD less the triode drops of the pushing source, cascode and switch, hand::out_vop; the same at every code, since each weight has its own stack). The pushed output is held by that stack (about [format %.0f [expr {(3.3 - [hand::out_vop 3.3 100e-6]) / 100e-6}]] Ohm at 100 uA, 20 times that at 5 uA), so |Zout| is that of the pulled output: Rout in parallel with everything tied to it. For |Zout(100 kHz)| >= 1 MOhm the pulled output may hold at most **[format %.3g [expr {$budget * 1e12}]] pF** (1 / (2 pi 100 kHz 1 MOhm))."
    lappend L "" "Capacitance on the pulled output at that voltage, all 20 units of one output (fF; kit Cox and gate-drain overlap, junctions left to extraction):" ""
    lappend L "| device | PMOS switch at the rail (as first drawn) | PMOS switch at the output end (drawn now) |" "|---|---|---|"
    foreach {k what} {nmos_cascode_cgd "NMOS cascodes (the switches): gate-drain overlap" pmos_idle_source "idle PMOS source devices: channel formed (output above VBPF + Vtp), whole gate" pmos_idle_cascode "idle PMOS cascodes: channel formed (output above VCP + Vtp), whole gate" pmos_switch_cgd "PMOS output switches, off (gate at VDD): gate-drain overlap" pmos_keeper_cgd "off-state keeper, off (gate OFFB at VDD): gate-drain overlap"} {
        set a [expr {[dict exists $rail $k] ? [m1::fF [dict get $rail $k]] : "-"}]
        set b [expr {[dict exists $outp $k] ? [m1::fF [dict get $outp $k]] : "-"}]
        lappend L "| $what | $a | $b |"
    }
    set cr [hand::csum $rail]; set co [hand::csum $outp]
    lappend L "| **total** | **[m1::fF $cr]** | **[m1::fF $co]** |"
    lappend L "| \\|Zout(100 kHz)\\| with the hand Rout ([format %.3g [expr {$rout / 1e6}]] MOhm) | [format %.3g [expr {[hand::zout_at $rout $cr 1e5] / 1e6}]] MOhm | [format %.3g [expr {[hand::zout_at $rout $co 1e5] / 1e6}]] MOhm |"
    lappend L "" "With the switch at the rail an idle stack's inner nodes float up to the output it shares, and at [format %.2f [hand::out_vop 3.3 100e-6]] V its channels form: their whole gate capacitance hangs on the output, [format %.2g [expr {$cr / $budget}]] times the budget, so no bias, however stiff, reaches 1 MOhm at 100 kHz. Three routes keep the idle stacks off the output:"
    lappend L "" "- **Gate each idle PMOS cascode to VDD** (a pass device from VCP and a pull-up per weight). The output then sees only the cascodes' drains, but every 100 uA reversal takes the turning-on cascode gates from VDD back to VCP: [format %.3g [expr {[dict get $q vcp_gated] * 1e12}]] pC into VCP (Cox W L x (VDD - VCP), one sign at every reversal, since the turning-off side is pulled up from VDD). VCP's diode bias carries [format %.3g [expr {[dict get $d b_cfrac] * [dict get $d iref] * 1e6}]] uA and only sources; at 1 MHz the charge needs [format %.2g [expr {[dict get $q vcp_gated] / 0.5e-6 * 1e6}]] uA of sink, so VCP needs a regulator that sinks (area and a loop) or it climbs. Adds 24 devices."
    lappend L "- **Move each PMOS switch to the output end** (source device at VDD, cascode gate at VCP always, the switch between the cascode and the output; no device added). The idle stack's channels stay on its inner nodes behind the open switch; the output sees the switch's gate-drain overlap: [m1::fF $co] fF, [format %.2g [expr {$budget / $co}]] times under the budget. Nothing switches on VCP or VBPF: at a reversal one output's stacks leave Vsd = 0 as the other's return to it, on the same lines, so their triode channel charges ([format %.3g [expr {[dict get $q vbpf_step] * 1e15}]] fC on VBPF, [format %.3g [expr {[dict get $q vcp_step] * 1e15}]] fC on VCP for each 100 uA step from off) cancel to first order. The thesis put the switches at the rail to keep switching charge off the output: here a turning-on switch gives half its channel charge to the output, [format %.3g [expr {[dict get $q out_switch] * 1e15}]] fC at 100 uA, [format %.2g [expr {100.0 * [dict get $q out_switch] / [dict get $q half_period_100u]}]] % of the charge of a 500 ns half-period, and the same share at every weight (both scale with W). **Chosen.**"
    lappend L "- **A common-mode loop** setting the outputs near mid-supply would keep the idle channels off (the output below VBPF + Vtp) but a symmetric correction that sinks from both outputs makes the load current (I_P + I_N)/2, [format %.0f [expr {100.0 * ([dict get $d p_over] - 1) / 2}]] % above the code with p_over = [dict get $d p_over]; both cascodes stay saturated only within a narrow common-mode window, and the loop gain follows the code over 20x. Rejected."
    lappend L "" "**VCN, the cascode gates' supply.** The NMOS cascodes are B's switches: each reversal charges the turning-on cascode gates from VCN and drops the turning-off ones to VSS, so VCN gives [format %.3g [expr {[dict get $q vcn_reversal] * 1e12}]] pC per 100 uA reversal (gates alone, [format %.3g [expr {[dict get $d vcn_cg] * 1e15}]] fF at [format %.2f [dict get $d vcn]] V; with the layout's gate wiring the extracted netlist holds about 0.26 pF) and never gets it back: [format %.3g [expr {[dict get $q vcn_avg_1m] * 1e6}]] uA on average at a 1 MHz square wave. A VCN from two diodes fed by [format %.3g [expr {[dict get $q vcn_diode_src] * 1e6}]] uA sources no more than that, so on the extracted layout VCN fell from 3.09 to 2.0 V over 6 us and the 100 uA level with it (109 -> 83 uA). VCN now comes from a flipped voltage follower (hand::size_vcn_buffer): a PMOS follower XMF1 ([dict get $d vcn_wf1]/[dict get $d vcn_lf1] um) from VCY, biased by a copy of VCY's diode ([format %.3g [expr {[dict get $d vcn_ic] * 1e6}]] uA each: together the quarter of IREF the diodes took before), and a PMOS pull-up XMF2 ([dict get $d vcn_wf2]/[dict get $d vcn_lf2] um, [format %.3g [expr {[dict get $d vcn_i2] * 1e6}]] uA at 0.3 V overdrive puts a reversal's gate charge back within [format %.0f [expr {[dict get $d b_vcn_trec] * 1e9}]] ns) that sources whatever the gates draw: VCN = VCY + Vsg(XMF1) = [format %.2f [dict get $d vcn_vcy]] + [format %.2f [dict get $d vcn_vsg1]] = [format %.2f [dict get $d vcn]] V by the square law (at least the [format %.2f [dict get $d cn_vc]] V the sources need). A [format %.3g [expr {[dict get $d b_vcn_rd] / 1e3}]] kOhm resistor in series with VCN's reservoir damps the follower's inductive output above its loop bandwidth."
    lappend L "" "**The off state.** With the bridge off every switch is open and nothing held the outputs: they drifted to where the off stacks' leakages balance (0.91 V at sf/5.0 V/0 C), and the first edge out of that state had to lift both outputs to the on-state common mode ([format %.2f [hand::out_vop 3.3 5e-6]] V at 3.3 V, hand::out_vop) on the pushing stack's spare current, (p_over - 1) times the code: 80-118 ns for the 5 uA code on the extracted layout, whose pulled outputs carried 0.14-0.19 pF (make out-caps; edge_5u, limit 50 ns). Two PMOS keepers (XKP, XKN, gate OFFB from the logic: on only with the bridge off) now hold each output at VDD, so an edge out of the off state moves the common mode by VDD - [format %.2f [hand::out_vop 3.3 5e-6]] V = [format %.0f [expr {1e3 * (3.3 - [hand::out_vop 3.3 5e-6])}]] mV. Each is [dict get $d k_w]/[dict get $d k_l] um (hand::size_keeper): in a zero level the pair lies across the load (2 Ron), and after a [format %.3g [expr {[dict get $d k_thalf] * 1e6}]] us half-period the electrode bench's e1 double layers ([format %.3g [expr {[dict get $d k_cdl] * 1e9}]] nF in series) hold I x [format %.3g [expr {[dict get $d k_thalf] * 1e6}]] us / [format %.3g [expr {[dict get $d k_cdl] * 1e9}]] nF; passing at most [format %g [expr {100 * [dict get $d k_zero_frac]}]] % of I needs 2 Ron >= [format %.3g [expr {2 * [dict get $d k_rmin] / 1e3}]] kOhm at the strongest corner. The shortest L on a 0.5 um grid that meets it gives Ron [format %.3g [expr {[dict get $d k_ron_strong] / 1e3}]] kOhm at ff/5.0 V/0 C, [format %.3g [expr {[dict get $d k_ron_tt] / 1e3}]] kOhm at tt/3.3 V/27 C and [format %.3g [expr {[dict get $d k_ron_weak] / 1e3}]] kOhm at ss/3.0 V/40 C (deep triode, Vds near 0), so even the weakest pulls an output carrying 0.2 pF back to VDD within [format %.0f [expr {5 * [dict get $d k_ron_weak] * 0.2e-12 * 1e9}]] ns (5 RC), inside the shortest zero level of the 100 kHz sum (333 ns): every level then starts from the same common mode. Off, each adds its gate-drain overlap to its output (table above)."
    lappend L "" "The 3rd-harmonic cancellation is set on the NMOS side (the slow cascode-gate switches, b_ltg, delay each source's turn-on to cancel its pulse widening): the output-end switch leaves it, and adds per edge the switch charge above, the same at both edges of a pulse. The FFT bench measures fft_h3 and fft_h5 (at most -40 dBc at every condition; aim -60). The capacitance on each output is measured by bench/out_caps.tcl (make out-caps: schematic against this table within 2x, extracted against the budget)."
}

proc m1::main {argv} {
    global here
    set o [dict create -kit [file join $here .. build kit kit.tcl] -out [file join $here .. reports milestone1.md]]
    foreach {k v} $argv { dict set o $k $v }
    kit::load [dict get $o -kit]
    hand::size_all
    set L {}
    lappend L "# Milestone 1: specification, hand analysis and sizing" ""
    lappend L "Generated by `tclsh analysis/milestone1.tcl` (`make report-m1`) from the hand analysis (analysis/hand.tcl, with the kit's numbers measured by analysis/kit_measure.tcl into build/kit/kit.tcl), spec/spec.tcl and tests/fixtures/thesis_tables.tsv. Do not edit; rerun." ""
    lappend L "## Predicted table (hand analysis, tt 27 C; mismatch rows at 3 sigma)" ""
    lappend L "| row | statement | limit | A simple | B cascoded | C steered |" "|---|---|---|---|---|---|"
    foreach r {a b c} { set p($r) [hand::predict $r] }
    foreach id [spec::ids] {
        set lim [expr {[spec::get $id op] eq "report" ? "report" : "[spec::get $id op] [spec::get $id limit] [spec::get $id unit]"}]
        set line "| $id | [spec::get $id sow] | $lim |"
        foreach r {a b c} { append line " [expr {[dict exists $p($r) $id] ? [m1::fmt [dict get $p($r) $id]] : {-}}] |" }
        lappend L $line
    }
    lappend L "" "The hand model leaves out 1/f noise, impact ionisation and the charge moved at each switching edge; the benches (bench/*.tcl) measure them, and reports/rivals.md holds the measured table."
    lappend L "" "## Revisions made at milestone 1 (each with the statement's figure kept beside it)" ""
    foreach id [spec::ids] {
        if {[spec::get $id revised] && [spec::get $id at] eq "milestone 1"} { lappend L "- **$id** (statement: [spec::get $id sow]; limit [spec::get $id op] [spec::get $id limit] [spec::get $id unit]): [spec::get $id reason]" }
    }
    lappend L "" "## Bias rivals (hand analysis)" "" "| bias | IREF noise from R (pA/rtHz) | drift 0..40 C (%) | supply (%/V) | area (um2) |" "|---|---|---|---|---|"
    foreach b {bias_vi bias_vin bias_beta} {
        set q [hand::predict_bias $b]
        lappend L "| $b | [m1::fmt [dict get $q noise_pA]] | [m1::fmt [dict get $q drift_pct]] | [m1::fmt [dict get $q supply_pct_per_V]] | [m1::fmt [dict get $q area_um2]] |"
    }
    lappend L "" "## Sizes (um; the one parameter file is netlist/schematic/params.spice)" "" "```" [string trimright [hand::sizes_table]] "```"
    m1::outcaps L
    lappend L "" "## Expected winner" "" \
        "The hand analysis expects **B** (cascoded): A and B share the accuracy, noise and supply figures, but B's cascode gives Rout three orders above the 1 MOhm row and shields the precision sources from the 5 V supply, while C, whose always-on sources are steered to a dump, fails the standby and supply-current rows by design (every idle source still burns its current). The bias is the op-amp V-to-I with the linear-region NMOS (bias_vin): its NMOS's positive tempco cancels res_xhigh_po's negative body tempco (kit tc1 = [kit::get xhigh tc1]/K), which the plain V-to-I cannot, and the beta multiplier's current moves with mobility and R squared."
    # the thesis's test chip
    set rows [thesis::load [file join $here .. tests fixtures thesis_tables.tsv]]
    lappend L "" "## The thesis's test chip (measured) beside ours" ""
    lappend L "| figure | thesis (table) | ours (hand, chosen B) |" "|---|---|---|"
    set off3 [m1::thesis $rows 4.1 condition VDD=3V code_or_setting "all OFF"]
    lappend L "| standby, all off, 3 V | [join $off3] uA (Table 4.1, average of chips) | [m1::fmt [dict get $p(b) standby]] uA |"
    set c4 [m1::thesis $rows 4.1 condition VDD=3V code_or_setting "C4 (20uA)"]
    lappend L "| supply ratio at 20 uA, 3 V | [format %.2f [expr {([lindex $c4 0] - [lindex $off3 0]) / 20.0}]] x ((I(C4) - I(off))/20 uA, Table 4.1) | [m1::fmt [dict get $p(b) supply_ratio]] x |"
    set ro [m1::thesis $rows 4.2]
    lappend L "| Rout, 3 V..5 V | [m1::fmt [tcl::mathfunc::min {*}$ro]]..[m1::fmt [tcl::mathfunc::max {*}$ro]] MOhm over the 11 settings (Table 4.2) | [m1::fmt [dict get $p(b) rout]] MOhm at 100 uA |"
    foreach t {4.4 4.5} v {3V 5V} {
        lassign [m1::thesis_asym $rows $t] a where
        lappend L "| worst +/- asymmetry at $v | [format %.2f $a] % ($where, Table $t) | [m1::fmt [dict get $p(b) asym]] % (3 sigma) |"
    }
    lappend L "" "Thesis numbers are transcribed from the thesis's Tables 4.1 to 4.5 into tests/fixtures/thesis_tables.tsv (its header cites the thesis and names the table, row and chip of each reading note); the supply ratio and asymmetry above are computed here from them."
    file mkdir [file dirname [dict get $o -out]]
    set fh [open [dict get $o -out] w]; puts $fh [join $L \n]; close $fh
    puts "wrote [dict get $o -out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {m1::main $argv} msg]} { puts stderr "analysis/milestone1.tcl: $msg"; exit 1 }
}
