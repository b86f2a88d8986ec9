# Hand analysis: sizes every rival from the square law, ro = 1/(lambda I), fT and
# Pelgrom, with the kit's own numbers (build/kit/kit.tcl, measured by
# analysis/kit_measure.tcl), predicts every row of spec/spec.tcl per rival, and
# writes the one parameter file netlist/schematic/params.spice that every
# netlist and layout script reads.
#
#   tclsh analysis/hand.tcl ?-kit build/kit/kit.tcl? ?-params FILE? ?-table FILE?
#
# Design decisions (the "why" of each number) are the constants in hand::decide.
set here [file dirname [file normalize [info script]]]
source [file join $here formulas.tcl]
source [file join $here kit.tcl]
source [file join $here .. spec spec.tcl]

namespace eval hand {
    variable d [dict create]     ;# decisions and derived sizes
    variable pred [dict create]  ;# predicted figure per rival per row
    variable rivals {a b c}
    variable biases {bias_vi bias_vin bias_beta}
}

# ---------------------------------------------------------------- decisions
# Every choice here is an engineering decision, stated with its reason.
proc hand::decide {} {
    variable d
    dict set d weights {1 1 2 4 4 8}   ;# 5 5 10 20 20 40 uA in units of 5 uA (the statement of work)
    dict set d iunit 5e-6              ;# one weight unit
    dict set d nfu 2                   ;# fingers per unit: the 5 uA source is a pair, so it
                                       ;# can sit common-centroid about the reference
    dict set d iref 2.5e-6             ;# = one NMOS finger: the reference diode is a unit finger
    dict set d vref 1.2                ;# the statement's bias reference input
    dict set d vov_n 1.2               ;# large overdrive: mismatch area and edge time fall with it;
                                       ;# 0.8 + Vth 0.8 = 1.6 V still leaves 1.2 V at 3.0 V
    dict set d vov_p 0.4               ;# PMOS is the bridge top (not precise); keeps VBP high so the
                                       ;# bias device keeps Vds at 3.0 V
    dict set d p_over 3.0              ;# PMOS sources this much stronger than the NMOS sinks: the
                                       ;# NMOS alone sets the current, PMOS rests in triode as a switch,
                                       ;# and its spare current restores the output common mode fast
                                       ;# when an NMOS sink turns on (1.25 left it 200 ns low)
    dict set d l_model_max 20.0        ;# longest L of the HV nfet model bins (20.2 um)
    dict set d asym_margin 1.2         ;# size for 3 sigma asymmetry = limit / margin
    dict set d vdd_min 3.0
    dict set d vdd_nom 3.3
    dict set d lsw 0.5                 ;# minimum L of the 5 V device: switches and logic
    dict set d vsw_max 0.05            ;# largest drop allowed across a switch (V)
    dict set d lg_wn 1.0               ;# logic inverters / NAND: minimum-ish HV devices
    dict set d lg_wp 2.0
    dict set d f_noise 1e5             ;# noise spec frequency (the statement of work)
    dict set d rf 0.2e6                ;# bias-line filter: 0.2 MOhm ...
    dict set d cf 3e-12                ;# ... and 3 pF: pole near 270 kHz; little charge to fill at start-up; noise has margin
    dict set d rf_w 0.35               ;# narrowest xhigh_po: least area for a large value
    dict set d r_w 1.41                ;# bias resistors: a kit standard width, better matched
    dict set d nseg 4                  ;# bias resistor as 4 equal segments (netlist has 4)
    dict set d b_cfrac 0.25            ;# cascode bias branches run at a quarter of IREF (standby)
    dict set d b_kd 0.30               ;# B's charge-balance dummies: long-channel theory gives 1/3
                                       ;# (saturation holds 2/3 of the triode channel charge). With
                                       ;# the PMOS switches at the output end and VCN buffered, VBNF's
                                       ;# kicks set the extracted 1 MHz half-periods: the extracted
                                       ;# dummies scaled from 0.26 by 1.0 / 1.15 / 1.3 / 1.6 gave
                                       ;# settle_1m_100u 5.70 / 4.31 / 3.41 / 3.65 % worst over set
                                       ;# pex (VBNF held ideal: 1.4 % at sf/5.0 V/0 C). 0.34 slowed the
                                       ;# start-up at ll/5.0 V/0 C to 66 us (limit 50); at 0.30 it is
                                       ;# at most 41.5 us over the short form and the schematic's h3
                                       ;# -51.2 dBc. The FFT bench had balanced VBNF at 0.26 with the
                                       ;# PMOS switches at the rail.
    dict set d b_ltg 8.0               ;# B's cascode-gate switches to VCN: one long PMOS each, so the
                                       ;# cascode gate rises slowly and each source turns on later. The
                                       ;# sum's 3rd harmonic follows the pulse widening (turn-on charge of
                                       ;# the sources' inner nodes + late turn-off): 8.7 ns x I on the
                                       ;# schematic and 16.4 on the first extracted layout with short
                                       ;# transmission gates (-41.5 / -35.8 dBc at tt). The delay must
                                       ;# cancel the widening on the schematic and on the layout at once.
                                       ;# make h3-study on the stacked-array layout (worst of tt, ss/3.0V/0C,
                                       ;# ff/5.0V/40C, h3 dBc, schematic / extracted): L 4 - / -43.6,
                                       ;# L 6 -47.1 / -48.1, L 8 -50.3 / -48.5, L 10 -55.4 / -41.9 (the
                                       ;# layout's inner nodes are smaller than the first layout's, so
                                       ;# L 10 over-delays it: pulses narrower by 6.4 ns x I at tt).
                                       ;# L 8 keeps both columns 8 dB under the limit. With the NMOS half
                                       ;# kept (a transmission gate) ff/5.0 V stayed at -37 dBc after
                                       ;# extraction: that half's drive grows with VDD, the PMOS's
                                       ;# (gate 0, source VCN) does not.
    dict set d b_vcn_sag 0.1           ;# largest sag of VCN when every cascode turns on (1/4 of the margin)
    dict set d b_vcn_frac 0.125        ;# VCN reference branch: an eighth of IREF, and the buffer's
                                       ;# follower as much again: the quarter VCN's diodes took before
    dict set d b_vcn_trec 100e-9       ;# the buffer puts back one reversal's cascode-gate charge within this
    dict set d b_vcn_rd 6e3            ;# in series with VCN's reservoir: above its loop bandwidth the
                                       ;# follower's output turns inductive and rang with the reservoir
                                       ;# near 4 MHz (lowest Re(Zout) -164 kOhm at tt). make zout with
                                       ;# 0 / 6 / 10 / 15 / 30 / 60 kOhm (schematic, tt): lowest Re(Zout)
                                       ;# -164 / +2.65 / +2.38 / +1.30 / -2.79 / -10.5 kOhm; 6 kOhm kept
                                       ;# it >= 2.5 kOhm over the short form, and its 16 ns with the
                                       ;# reservoir leave the reservoir's charge to the gates at once
    dict set d b_margin 0.4            ;# cascode bias: this much Vds above the source's saturation
    dict set d vdd_max 5.0             ;# the statement's supply range is 3.0..5.0 V
    dict set d k_zero_frac 0.01        ;# B's off-state keepers: in a zero level (bridge off) the
                                       ;# load may carry at most this fraction of the level before it
    dict set d k_cdl 5e-9              ;# ... with the electrode bench's e1 double layers (10 nF each
    dict set d k_thalf 5e-6            ;# side, in series 5 nF) charged by one 5 us half-period
                                       ;# (tests/electrode.test holds both to bench/electrode.tcl)
    dict set d oa_itail 1.0e-6         ;# op-amp tail, set by VREF on a long NMOS
    dict set d oa_cc 1e-12             ;# op-amp output (dominant-pole) capacitor: UGF gm/Cc ~ 2 MHz,
                                       ;# below the pole at X (~6 MHz); small, so it slews up fast at start-up
    dict set d bm_k 4                  ;# beta multiplier ratio
    dict set d bm_l 8.0                ;# beta multiplier devices, long for ro
}

# Kit number at tt 27 C for the longest measured L not above l (model is
# smooth in L beyond the longest point; lambda is scaled 1/L from there).
proc hand::k {dev key {l 8} {corner tt} {temp 27}} {
    set lk 1
    foreach lm {1 2 4 8} { if {$lm <= $l} { set lk $lm } }
    set v [kit::get $dev $corner $temp $lk $key]
    if {$key eq "lambda" && $l > $lk} { set v [expr {$v * $lk / double($l)}] }
    return $v
}

# ---------------------------------------------------------------- sizing
# NMOS unit finger: L from the asymmetry row (Pelgrom), W from the square law.
proc hand::size_nmos_unit {} {
    variable d
    set avt [kit::get mismatch nfet avt]
    set vov [dict get $d vov_n]
    set lim [expr {[spec::get asym limit] / 100.0}]
    # 3*sqrt(2)*sigma(5 uA source) <= lim/margin, sigma = 2*sVt/Vov (beta term is 10x smaller)
    set svt_max [expr {$lim / [dict get $d asym_margin] / (3.0 * sqrt(2.0)) * $vov / 2.0}]
    set area5 [expr {pow($avt / $svt_max, 2)}]          ;# m^2 for one 5 uA source
    set kp [hand::k nfet kp 8]
    set wl5 [hand::wl_for $kp [dict get $d iunit] $vov]
    set l [expr {sqrt($area5 / $wl5) * 1e6}]
    # the model bins stop at L = 20 um: each source is a series pair (netlists), the
    # lower part as long as the model allows, the upper (drain) part the rest; only
    # the upper part's channel charge leaves through the drain at a switching edge,
    # so keeping it short keeps the edge charge small.
    set l [hand::grid $l 0.5]
    set ll [expr {min([dict get $d l_model_max], $l - 2.5)}]
    set lu [expr {$l - $ll}]
    set nfu [dict get $d nfu]
    set w [hand::grid [expr {$wl5 * $l / $nfu}]]
    dict set d n_w $w; dict set d n_lu $lu; dict set d n_ll $ll; dict set d n_ltot $l; dict set d area5 $area5
}

# PMOS source finger (p_over stronger than NMOS) and the PMOS reference diode.
proc hand::size_pmos_unit {} {
    variable d
    set vov [dict get $d vov_p]
    set l 4.0
    set kp [hand::k pfet kp $l]
    set iref [dict get $d iref]
    set wd [hand::grid [expr {[hand::wl_for $kp $iref $vov] * $l}]]
    dict set d p_l $l
    dict set d p_wd $wd
    dict set d p_w [hand::grid [expr {$wd * [dict get $d p_over]}]]
}

# Switch per unit weight: triode drop at the unit current below vsw_max at VDD min.
proc hand::size_switches {} {
    variable d
    set l [dict get $d lsw]
    foreach {dev key} {nfet n pfet p} {
        set vov [expr {[dict get $d vdd_min] - [hand::k $dev vth 1]}]
        set r [expr {[dict get $d vsw_max] / [dict get $d iunit] * ($key eq "p" ? 1.0/[dict get $d p_over] : 1.0)}]
        set w [expr {$l / ($r * [hand::k $dev kp 1] * $vov)}]
        # on a grid of nfu x 0.01 um: the reference's switch is 1/nfu of it and must stay on the 5 nm grid
        dict set d sw_$key [hand::grid [expr {max($w, 0.42 * [dict get $d nfu])}] [expr {0.01 * [dict get $d nfu]}]]
    }
}

# Cascode devices of rival B: L 1 um at the source's W, so their own overdrive is
# small. Each cascode gate must hold its source and switch in saturation (+ margin):
# cn_vc and cp_vc are those least gate-to-rail voltages. VCN itself comes from the buffer
# (hand::size_vcn_buffer), checked against cn_vc; VCP is one PMOS diode carrying
# b_cfrac * IREF, sized here.
proc hand::size_cascodes {} {
    variable d
    set ic [expr {[dict get $d b_cfrac] * [dict get $d iref]}]
    set lc 1.0                         ;# short: less channel charge moved at each switching edge
    set vsw [dict get $d vsw_max]; set m [dict get $d b_margin]
    foreach {dev key w vov} [list nfet n [dict get $d n_w] [dict get $d vov_n] \
                                  pfet p [dict get $d p_w] [dict get $d vov_p]] {
        set vovc [hand::vov_for [hand::k $dev kp $lc] [expr {$w / $lc}] [dict get $d iref]]
        set vc [expr {[hand::k $dev vth 8] + $vovc + $vov + $vsw + $m}]   ;# gate-to-rail voltage wanted
        dict set d c${key}_l $lc; dict set d c${key}_w $w
        dict set d c${key}_vov $vovc; dict set d c${key}_vc $vc
    }
    # VCP: one PMOS diode at cp_vc (L 8, or longer at minimum W)
    set vth [hand::k pfet vth 8]
    set vovd [expr {max(0.1, [dict get $d cp_vc] - $vth)}]
    set ld 8.0
    set wd [expr {[hand::wl_for [hand::k pfet kp $ld] $ic $vovd] * $ld}]
    if {$wd < 0.42} { set ld [hand::grid [expr {$ld * 0.42 / $wd}] 0.5]; set wd 0.42 }
    if {$ld > 20} { error "analysis/hand.tcl: cascode bias diode (pfet) needs L $ld um > 20 um model bin" }
    dict set d cpd_l $ld; dict set d cpd_w [hand::grid $wd]
    # VCN reservoir: the charge of one group's cascode gates (all on) at VCN, over the allowed sag
    set cg [expr {[hand::k nfet cox 2] * 20 * [dict get $d nfu] * [dict get $d cn_w] * $lc * 1e-12}]
    set c [expr {$cg * [dict get $d cn_vc] / [dict get $d b_vcn_sag]}]
    dict set d b_cvn $c
    dict set d b_cvw [hand::grid [expr {sqrt($c / [kit::get mim carea]) * 1e6}] 0.5]
}

# VCN buffer of rival B. Every reversal charges the turning-on cascode gates (20 units at
# 100 uA) from VCN and discharges the turning-off ones to VSS, so VCN must source
# 2 f Cg VCN on average at a square wave of frequency f; the diode-fed VCN of b_cfrac
# IREF could not (hand::b_charges). A flipped voltage follower sources it: XMF1 (PMOS,
# gate VCY, source VCN, biased by the sink XMIB) and the pull-up XMF2 (VDD -> VCN, gate at
# XMF1's drain); VCN = VCY + Vsg(XMF1). VCY is an NMOS diode fed by b_vcn_frac IREF; the
# sink is its copy, so XMF1 carries that current too. The diode and the follower are at
# minimum W and L 8 (the longest L the kit was measured at), which puts VCN above the
# least value the sources need (cn_vc); the buffer's output is checked against it.
proc hand::size_vcn_buffer {} {
    variable d
    set ic [expr {[dict get $d b_vcn_frac] * [dict get $d iref]}]
    set wd 0.42; set ld 8.0; set wf1 0.42; set lf1 8.0
    set vcy [expr {[hand::k nfet vth 8] + [hand::vov_for [hand::k nfet kp 8] [expr {$wd / $ld}] $ic]}]
    set vsg1 [expr {[hand::k pfet vth 8] + [hand::vov_for [hand::k pfet kp 8] [expr {$wf1 / $lf1}] $ic]}]
    set vcn [expr {$vcy + $vsg1}]
    if {$vcn < [dict get $d cn_vc]} { error "analysis/hand.tcl: VCN buffer gives [format %.3f $vcn] V, below the [format %.3f [dict get $d cn_vc]] V the sources need: lengthen the follower" }
    # pull-up: one reversal's cascode-gate charge back within b_vcn_trec at Vov 0.3 V, L 1
    set cg [expr {[hand::k nfet cox 1] * 20 * [dict get $d nfu] * [dict get $d cn_w] * [dict get $d cn_l] * 1e-12}]
    set i2 [expr {$cg * $vcn / [dict get $d b_vcn_trec]}]
    set lf2 1.0
    set wf2 [hand::grid [expr {max(0.42, [hand::wl_for [hand::k pfet kp 1] $i2 0.3] * $lf2)}]]
    # the damping resistor in xhigh_po of the filters' width (heads included)
    set rsh [kit::get xhigh rsh tt]; set rh [kit::get xhigh rhead tt]; set rw [dict get $d rf_w]
    dict set d vcn_lrd [hand::grid [expr {([dict get $d b_vcn_rd] - 2.0 * $rh / $rw) / $rsh * $rw}]]
    foreach {k v} [list vcn_ic $ic vcn_vsg1 $vsg1 vcn_vcy $vcy vcn $vcn vcn_wd $wd vcn_ld $ld \
                       vcn_wf1 $wf1 vcn_lf1 $lf1 vcn_wf2 $wf2 vcn_lf2 $lf2 vcn_i2 $i2 vcn_cg $cg] { dict set d $k $v }
}

# Off-state keepers of rival B (XKP, XKN: PMOS from VDD to each output, gate OFFB, so on
# only with the bridge off). With the bridge off nothing else holds the outputs: they drift
# to where the off stacks' leakages balance (0.9 V at sf/5.0 V/0 C), and the first edge
# out of that state had to lift both outputs to the on-state common mode near VDD
# (hand::out_vop) with the PMOS sources' spare current: 80-118 ns on the extracted layout
# (edge_5u, limit 50 ns). Parked at VDD the common mode moves only VDD - out_vop at an edge.
# Their width is the least the kit allows; their length keeps the load's off-state current
# small: after a half-period k_thalf at I the e1 electrodes hold I k_thalf / k_cdl, and the
# keepers pass it in series (2 Ron) while the bridge is off, at most k_zero_frac of I:
#   2 Ron >= k_thalf / (k_zero_frac k_cdl), at the strongest corner (ff, VDD max, 0 C),
# Ron = L / (W kp (VDD - |Vtp|)) (deep triode, Vds ~ 0).
proc hand::size_keeper {} {
    variable d
    set w 0.42
    set rmin [expr {[dict get $d k_thalf] / ([dict get $d k_zero_frac] * [dict get $d k_cdl]) / 2.0}]
    set ron {apply {{l w corner temp vdd} {
        hand::r_triode [hand::k pfet kp $l $corner $temp] [expr {$w / $l}] [expr {$vdd - [hand::k pfet vth $l $corner $temp]}]
    }}}
    # the shortest L on a 0.5 um grid that meets rmin (kp and Vth taken at that L)
    set l 0.5
    while {[set strong [{*}$ron $l $w ff 0 [dict get $d vdd_max]]] < $rmin} {
        set l [expr {$l + 0.5}]
        if {$l > 20} { error "analysis/hand.tcl: keeper needs L > 20 um for [format %.3g $rmin] Ohm: widen k_zero_frac or shorten k_thalf" }
    }
    dict set d k_w $w; dict set d k_l [format %g $l]; dict set d k_rmin $rmin
    dict set d k_ron_strong $strong
    dict set d k_ron_weak [{*}$ron $l $w ss 40 [dict get $d vdd_min]]
    dict set d k_ron_tt [{*}$ron $l $w tt 27 [dict get $d vdd_nom]]
}

# Every decision and size, in order (the kit loaded first)
proc hand::size_all {} {
    hand::decide
    hand::size_nmos_unit
    hand::size_pmos_unit
    hand::size_switches
    hand::size_cascodes
    hand::size_vcn_buffer
    hand::size_keeper
    hand::size_bias
}

# Bias resistors, op-amp and beta multiplier.
proc hand::size_bias {} {
    variable d
    set vref [dict get $d vref]; set iref [dict get $d iref]
    set rsh [kit::get xhigh rsh tt]; set rh [kit::get xhigh rhead tt]
    set rw [dict get $d r_w]; set nseg [dict get $d nseg]
    set rtot [expr {$vref / $iref}]
    # bias_vi: all of rtot in xhigh_po (heads scale with 1/W)
    dict set d vi_rl [hand::grid [expr {($rtot / $nseg - 2.0 * $rh / $rw) / $rsh * $rw}]]
    # bias_vin: split rtot so the tempcos cancel: R*tcR + Rn*tcN = 0. The linear
    # NMOS's gate is the op-amp output, VREF + Vth + Vov1 above ground, so its
    # Vgs - Vth = VREF + Vov1 (Vth cancels) less Vds/2; its tempco is the mobility's.
    set tcr [kit::get xhigh tc1]
    set vov1 0.3
    set frac_n 0.4
    foreach it {1 2 3 4 5} {
        set vovl [expr {$vref + $vov1 - $frac_n * $vref / 2.0}]
        set rn0  [hand::r_triode [hand::k nfet kp 8 tt 0]  1.0 $vovl]
        set rn40 [hand::r_triode [hand::k nfet kp 8 tt 40] 1.0 $vovl]
        set rn27 [hand::r_triode [hand::k nfet kp 8] 1.0 $vovl]
        set tcn [expr {($rn40 - $rn0) / 40.0 / $rn27}]
        set frac_n [expr {-$tcr / ($tcn - $tcr)}]
    }
    dict set d tcn $tcn
    if {$frac_n <= 0 || $frac_n >= 1} { error "analysis/hand.tcl: bias_vin: NMOS tempco $tcn cannot cancel tc1 $tcr" }
    set rn [expr {$rtot * $frac_n}]
    # W/L of the linear NMOS for rn (rn27 is the resistance of W/L = 1), L = 8 um
    set wl [expr {$rn27 / $rn}]
    dict set d vn_wlin [hand::grid [expr {max(0.42, 8.0 * $wl)}]]
    dict set d vn_llin [hand::grid [expr {[dict get $d vn_wlin] / $wl}] 0.5]
    dict set d vn_rl [hand::grid [expr {(($rtot - $rn) / $nseg - 2.0 * $rh / $rw) / $rsh * $rw}]]
    dict set d frac_n $frac_n
    set vovl [expr {$vref - [hand::k nfet vth 8]}]   ;# the op-amp tail's overdrive (gate at VREF)
    # op-amp: tail from VREF on a long NMOS; pair and load at gm for a fast loop
    set lt 8.0
    dict set d oa_lt $lt
    dict set d oa_wt [hand::grid [expr {max(0.42, [hand::wl_for [hand::k nfet kp 8] [dict get $d oa_itail] $vovl] * $lt)}]]
    dict set d oa_wi 10.0; dict set d oa_li 2.0
    dict set d oa_wl 2.0;  dict set d oa_ll 4.0
    set side [hand::grid [expr {sqrt([dict get $d oa_cc] / [kit::get mim carea]) * 1e6}] 0.5]
    dict set d oa_cw $side; dict set d oa_cl $side
    # V-to-I device: 2.5 uA at Vov 0.3 V, L = 2 um
    dict set d vi_l1 2.0
    dict set d vi_w1 [hand::grid [expr {[hand::wl_for [hand::k nfet kp 2] $iref 0.3] * 2.0}]]
    # beta multiplier: I = 2 (1-1/sqrt K)^2 / (KP (W/L) R^2); choose W/L, solve R
    set kk [dict get $d bm_k]; set bl [dict get $d bm_l]
    set kp [hand::k nfet kp 8]
    dict set d bm_ln $bl
    dict set d bm_wn 2.0
    set wl [expr {2.0 / $bl}]
    set rbm [expr {sqrt(2.0 * pow(1.0 - 1.0/sqrt($kk), 2) / ($kp * $wl * $iref))}]
    dict set d bm_r $rbm
    dict set d bm_rl [hand::grid [expr {($rbm / 2.0 - 2.0 * $rh / $rw) / $rsh * $rw}]]
    dict set d bm_lp 4.0
    dict set d bm_wp [dict get $d p_wd]
    dict set d bm_wsu 0.42; dict set d bm_lsu 20.0   ;# start-up pull-up: weakest the model allows (L <= 20 um)
    dict set d bm_wsk 2.0
    # filters
    dict set d rf_l [hand::grid [expr {([dict get $d rf] - 2.0 * $rh / [dict get $d rf_w]) / $rsh * [dict get $d rf_w]}]]
    set side [hand::grid [expr {sqrt([dict get $d cf] / [kit::get mim carea]) * 1e6}] 0.5]
    dict set d cf_w $side; dict set d cf_l $side
}

# ---------------------------------------------------------------- output capacitance
# What hangs on the output that the NMOS sources drive (the pulled output: OUTN at a
# + code), and what each switching event moves. Rival B's sources push with PMOS stacks
# p_over times stronger than the NMOS sinks, so the pushing stack rests in triode: the
# pushed output sits a few tens of mV below VDD, and the pulled one (102 Ohm below it)
# too. Its |Zout| at 100 kHz is Rout in parallel with the capacitance of every device
# whose drain, or whose channel, is tied to it.
#
# hand::out_vop vdd i     the outputs' operating voltage: VDD less the pushing stack's
#                         triode drop at the code current i (source, cascode, switch)
# hand::out_caps r topo ?vdd?  the pulled output's capacitance by device class (dict,
#                         F, all 20 units of one output): topo rail = each PMOS switch
#                         at the rail (as A and C, and B as first drawn), output = B's
#                         PMOS switch between its cascode and the output
# hand::zout_at rout c f  |Z| of rout in parallel with c at f
# hand::b_charges ?vdd?   B's charge per switching event on the output and each bias line
#                         (dict, C), for the output-end switch and for the gated route

# Triode drops of the pushing PMOS stack at the code current i: i / iunit units are on,
# each with its own stack, so the drop is the same at every code
proc hand::out_vop {vdd i} {
    variable d
    set nfu [dict get $d nfu]
    set n [expr {$i / [dict get $d iunit]}]          ;# units on
    set wp [expr {$n * $nfu * [dict get $d p_w]}]    ;# their source fingers, um
    set wc [expr {$n * $nfu * [dict get $d cp_w]}]
    set ws [expr {$n * [dict get $d sw_p]}]
    set vtp [hand::k pfet vth 4]
    set rsrc [hand::r_triode [hand::k pfet kp 4] [expr {$wp / [dict get $d p_l]}] [dict get $d vov_p]]
    set rcas [hand::r_triode [hand::k pfet kp 1] [expr {$wc / [dict get $d cp_l]}] [expr {[dict get $d cp_vc] - $vtp}]]
    set rsw  [hand::r_triode [hand::k pfet kp 1] [expr {$ws / [dict get $d lsw]}] [expr {$vdd - $vtp}]]
    return [expr {$vdd - $i * ($rsrc + $rcas + $rsw)}]
}

proc hand::out_caps {r topo {vdd 3.3}} {
    variable d
    if {$topo ni {rail output}} { error "hand::out_caps: topology '$topo' (rail or output)" }
    if {$topo eq "output" && $r ne "b"} { error "hand::out_caps: the output-end switch is drawn for rival b only" }
    set nfu [dict get $d nfu]
    set um2 1e-12; set um 1e-6
    set wn [expr {20 * $nfu * [dict get $d n_w]}]
    set wp [expr {20 * $nfu * [dict get $d p_w]}]
    set ws [expr {20 * [dict get $d sw_p]}]
    set vout [hand::out_vop $vdd 100e-6]
    set vtp [hand::k pfet vth 4]
    set vbpf [expr {$vdd - $vtp - [dict get $d vov_p]}]
    set c [dict create]
    # the NMOS devices whose drain is the output: gate at a bias or a rail (AC ground),
    # so their gate-drain overlap (kit cgd_sat: in saturation the intrinsic part is near 0)
    if {$r eq "b"} {
        dict set c nmos_cascode_cgd [expr {[hand::k nfet cgd_sat 1] * [dict get $d cn_w] * 20 * $nfu * $um}]
    } else {
        dict set c nmos_source_cgd [expr {[hand::k nfet cgd_sat 4] * $wn * $um}]
    }
    if {$topo eq "rail"} {
        # idle stacks (rail switch open): their nodes float up to the output, and where
        # the output is above gate + |Vtp| their channels form and tie the whole gate
        # capacitance to it (the gate sits at a filtered bias: an AC ground)
        set vcp [expr {$vdd - ($r eq "b" ? [dict get $d cp_vc] : 0.0)}]
        set src [expr {$vout > $vbpf + $vtp ? [hand::k pfet cox 4] * $wp * [dict get $d p_l] * $um2 : [hand::k pfet cgd_sat 4] * $wp * $um}]
        dict set c pmos_idle_source $src
        if {$r eq "b"} {
            set wc [expr {20 * $nfu * [dict get $d cp_w]}]
            dict set c pmos_idle_cascode [expr {$vout > $vcp + $vtp ? [hand::k pfet cox 1] * $wc * [dict get $d cp_l] * $um2 : [hand::k pfet cgd_sat 1] * $wc * $um}]
        }
    } else {
        # the idle stacks sit behind their open switch: only its gate-drain overlap
        # (gate at VDD) is on the output; the stack's channels stay on its inner nodes
        dict set c pmos_switch_cgd [expr {[hand::k pfet cgd_sat 1] * $ws * $um}]
        # the off-state keeper (hand::size_keeper): off in every on-state (gate at VDD), so
        # its gate-drain overlap alone
        dict set c pmos_keeper_cgd [expr {[hand::k pfet cgd_sat 4] * [dict get $d k_w] * $um}]
    }
    return $c
}

proc hand::csum {c} { set s 0.0; dict for {k v} $c { set s [expr {$s + $v}] }; return $s }

proc hand::zout_at {rout c f} {
    set w [expr {2.0 * acos(-1) * $f}]
    expr {$rout / sqrt(1.0 + pow($w * $rout * $c, 2))}
}

# Largest output capacitance that leaves |Z| >= z at f (an ideal Rout)
proc hand::c_budget {z f} { expr {1.0 / (2.0 * acos(-1) * $f * $z)} }

proc hand::b_charges {{vdd 3.3}} {
    variable d
    set nfu [dict get $d nfu]
    set um2 1e-12
    set vtp [hand::k pfet vth 4]
    set wp [expr {20 * $nfu * [dict get $d p_w]}]
    set wc [expr {20 * $nfu * [dict get $d cp_w]}]
    set ws [expr {20 * [dict get $d sw_p]}]
    set vout [hand::out_vop $vdd 100e-6]
    set q [dict create]
    # output-end switch turning on (gate 0 -> VDD off, here on): its channel charge
    # Cox W L (Vsg - |Vtp|), half of it leaving through the output
    dict set q out_switch [expr {0.5 * [hand::k pfet cox 1] * $ws * [dict get $d lsw] * $um2 * ($vout - $vtp)}]
    # the source devices move from Vsd = 0 (no current) to their triode drop at 100 uA:
    # triode channel charge Cox W L (Vov - Vsd/2), so VBPF gives back Cox W L Vsd/2
    set vsd [expr {100e-6 * [hand::r_triode [hand::k pfet kp 4] [expr {$wp / [dict get $d p_l]}] [dict get $d vov_p]]}]
    dict set q vbpf_step [expr {0.5 * [hand::k pfet cox 4] * $wp * [dict get $d p_l] * $um2 * $vsd}]
    set vsdc [expr {100e-6 * [hand::r_triode [hand::k pfet kp 1] [expr {$wc / [dict get $d cp_l]}] [expr {[dict get $d cp_vc] - $vtp}]]}]
    dict set q vcp_step [expr {0.5 * [hand::k pfet cox 1] * $wc * [dict get $d cp_l] * $um2 * $vsdc}]
    # at a reversal one output's stacks turn on as the other's turn off, on the same
    # lines: the two steps cancel to first order
    dict set q vbpf_reversal 0.0
    dict set q vcp_reversal 0.0
    # the gated route: each idle cascode gate at VDD, taken back to VCP as its weight
    # turns on; the turning-off side is pulled up from VDD, so every reversal puts the
    # same sign on VCP
    dict set q vcp_gated [expr {[hand::k pfet cox 1] * $wc * [dict get $d cp_l] * $um2 * [dict get $d cp_vc]}]
    dict set q half_period_100u [expr {100e-6 * 500e-9}]
    # VCN: every reversal charges the turning-on cascode gates (20 units) from VCN and drops
    # the turning-off ones to VSS, so the charge is drawn, never returned: on average
    # 2 f Cg VCN at a square wave of frequency f (1 MHz here), against the b_cfrac IREF a
    # diode-fed VCN could source; the buffer (hand::size_vcn_buffer) sources it
    dict set q vcn_reversal [expr {[dict get $d vcn_cg] * [dict get $d vcn]}]
    dict set q vcn_avg_1m [expr {2 * 1e6 * [dict get $q vcn_reversal]}]
    dict set q vcn_diode_src [expr {[dict get $d b_cfrac] * [dict get $d iref]}]
    return $q
}

# ---------------------------------------------------------------- predictions
# One dict per rival: row -> predicted value in the row's unit.
proc hand::predict {r} {
    variable d
    variable rivals
    if {$r ni $rivals} { error "unknown rival '$r': the rivals are $rivals (A simple, B cascoded, C steered)" }
    set nfu [dict get $d nfu]
    set wn [expr {[dict get $d n_w] * 1e-6}]; set ln [expr {[dict get $d n_ltot] * 1e-6}]
    set vov [dict get $d vov_n]
    set avt [kit::get mismatch nfet avt]; set ab [kit::get mismatch nfet abeta]
    set s5 [hand::sigma_id $avt $ab [expr {$nfu * $wn * $ln}] $vov]
    set p [dict create]
    # amplitude error: 3 sigma of the 5 uA sum against the calibrated gain (the
    # full-scale sum's own sigma adds in quadrature); systematic ~0 as every
    # source has the same stack and Vds.
    set s100 [hand::sigma_id $avt $ab [expr {20 * $nfu * $wn * $ln}] $vov]
    dict set p amp_err [expr {300.0 * sqrt($s5*$s5 + $s100*$s100)}]
    dict set p asym [expr {300.0 * sqrt(2.0) * $s5}]
    dict set p range [expr {3.0 * sqrt(2.0) * $s5 * 1.0}]   ;# LSB: a step is two 5 uA-size errors
    # absolute gain: resistor corner + body tempco over 0..40 C + lambda systematic
    set rc [expr {max(abs([kit::get xhigh rsh ll] / [kit::get xhigh rsh tt] - 1), abs([kit::get xhigh rsh hh] / [kit::get xhigh rsh tt] - 1))}]
    set tc [kit::get xhigh tc1]
    set drift [expr {max(abs($tc * -27), abs($tc * 13))}]
    set lam [hand::k nfet lambda [dict get $d n_ltot]]
    set vdsout [expr {[dict get $d vdd_nom] - 0.2}]
    set sys [expr {$lam * ($vdsout - ([hand::k nfet vth 8] + $vov))}]
    # the rivals use bias_vin: its linear NMOS cancels the body tempco (see hand::predict_bias)
    set fr [dict get $d frac_n]
    set drift [expr {max(abs(($tc * (1 - $fr) + [dict get $d tcn] * $fr) * -27), abs(($tc * (1 - $fr) + [dict get $d tcn] * $fr) * 13))}]
    dict set p gain_abs [expr {100.0 * ($rc + $drift + $sys)}]
    dict set p drift [expr {100.0 * $drift}]
    # Rout at 100 uA (the lowest): ro of the on sources, boosted per topology
    set itop 100e-6
    set ro [hand::ro $lam $itop]
    set gm [hand::gm $itop $vov]
    set rsw [expr {[dict get $d vsw_max] / $itop * 8}]   ;# at the weight unit, all on: ~ vsw/Iunit / (sum k)
    switch $r {
        a { set rout [expr {$ro * (1 + $gm * [dict get $d vsw_max] / $itop)}] }
        b { set lc [hand::k nfet lambda [dict get $d cn_l]]
            set rout [expr {$ro * [hand::gm $itop 0.5] * [hand::ro $lc $itop]}] }
        c { # the steering switch in saturation cascodes the source
            set lsw [hand::k nfet lambda 1]
            set rout [expr {$ro * [hand::gm $itop 0.3] * [hand::ro $lsw $itop]}] }
    }
    dict set p rout [expr {$rout / 1e6}]
    # Zout at 100 kHz: that Rout in parallel with the pulled output's capacitance
    # (hand::out_caps; B with its PMOS switches at the output end). Re(Zout) of R || C
    # is positive; its lowest value in 1 kHz..10 MHz is at 10 MHz. A negative real part
    # (the bias lines carrying the swing across the bridge) is outside this model.
    set cout [hand::csum [hand::out_caps $r [expr {$r eq "b" ? "output" : "rail"}]]]
    dict set p zout_100k [expr {[hand::zout_at $rout $cout 1e5] / 1e6}]
    set w10 [expr {2.0 * acos(-1) * 1e7}]
    dict set p zout_re [expr {$rout / (1.0 + pow($w10 * $rout * $cout, 2)) / 1e3}]
    # compliance at 3.0 V: VDD - PMOS triode drop - NMOS stack saturation
    set vp 0.1
    switch $r {
        a { set stack [expr {$vov + [dict get $d vsw_max]}] }
        b { set stack [expr {$vov + [dict get $d vsw_max] + [dict get $d b_margin] + [dict get $d cn_vov]}] }
        c { set stack [expr {$vov + 0.3}] }
    }
    dict set p compliance [expr {1000.0 * ([dict get $d vdd_min] - $vp - $stack)}]
    # edges: tau = Cgs/gm of the turning-on source (A, B), or of the steering switch (C)
    set cox [hand::k nfet cox 8]
    foreach {row i k} {edge_5u 5e-6 1 edge_100u 100e-6 20} {
        set cgs [expr {2.0/3.0 * $cox * $k * $nfu * $wn * $ln}]
        set tau [expr {$cgs / [hand::gm $i $vov]}]
        if {$r eq "c"} {
            set ws [expr {[dict get $d sw_n] * 1e-6 * $k}]
            set tau [expr {2.0/3.0 * $cox * $ws * 0.5e-6 / [hand::gm $i 0.3] + 1e-9}]
        }
        if {$r eq "b"} { set tau [expr {$tau * 1.3}] }
        dict set p $row [expr {2.2 * $tau * 1e9}]
    }
    # supply: PMOS top carries the NMOS current; C also dumps every idle NMOS source
    set istb [expr {[dict get $d iref] * 2 + [dict get $d oa_itail]}]
    if {$r eq "b"} { set istb [expr {$istb + ([dict get $d b_cfrac] + 2 * [dict get $d b_vcn_frac]) * [dict get $d iref]}] }
    dict set p supply_ratio [expr {$r eq "c" ? (200e-6) / 5e-6 : 1.0}]
    if {$r eq "c"} { set istb [expr {$istb + 200e-6}] }
    dict set p standby [expr {$istb * 1e6}]
    # noise: output devices' thermal noise + the reference's (diode, mirror ratio)
    # through the RC filter; 1/f is not in the hand model (the .noise bench has it)
    set fp [expr {1.0 / (2 * acos(-1) * [dict get $d rf] * [dict get $d cf])}]
    set h [hand::lowpass [dict get $d f_noise] $fp]
    foreach {row i} {noise_5u 5e-6 noise_100u 100e-6} {
        set gmo [hand::gm $i $vov]
        set gmr [hand::gm [dict get $d iref] $vov]
        set iref_n [expr {sqrt(pow([hand::in_thermal $gmr], 2) + pow([hand::in_resistor [expr {[dict get $d vref] / [dict get $d iref]}]], 2))}]
        set n [expr {sqrt(pow([hand::in_thermal $gmo], 2) + pow($h * $iref_n * $i / [dict get $d iref], 2))}]
        dict set p $row [expr {$n * 1e12}]
    }
    dict set p area [hand::area $r]
    # FFT: edges symmetric by construction; the residue comes from edge-time
    # difference dt between levels: 3rd ~ n*pi*dt*f relative (report as dBc)
    set dt [expr {[dict get $p edge_100u] * 1e-9 * 0.1}]
    dict set p fft_h3 [expr {20 * log10(3 * acos(-1) * $dt * 1e5 + 1e-6)}]
    dict set p fft_h5 [expr {20 * log10(5 * acos(-1) * $dt * 1e5 + 1e-6)}]
    # start-up: the op-amp output slews up on its tail current (Cc x ~VREF+Vgs), then
    # the reference copy charges the Vbiasn line (filter cap and source gates) to ~Vth+Vov,
    # then the filter settles to 1 % (4.6 RfCf)
    set vog [expr {[dict get $d vref] + [hand::k nfet vth 2] + 0.3}]
    set cgates [expr {[hand::k nfet cox 8] * 2 * 20 * $nfu * $wn * $ln}]
    set cline [expr {[dict get $d cf] + $cgates}]
    set vbn [expr {[hand::k nfet vth 8] + $vov}]
    dict set p startup [expr {([dict get $d oa_cc] * $vog / [dict get $d oa_itail] + $cline * $vbn / [dict get $d iref] \
                               + 4.6 * [dict get $d rf] * [dict get $d cf]) * 1e6}]
    dict set p psrr [expr {20 * log10($lam * 1.0)}]
    return $p
}

# Area estimate: gate area x 3 for diffusion and spacing, resistors and caps x 1.5,
# logic 74 small devices at 25 um2 each, guard rings 10 % on top.
proc hand::area {r} {
    variable d
    set nfu [dict get $d nfu]
    set units [expr {2 * 20 * $nfu}]     ;# NMOS fingers in the two groups
    set a [expr {$units * [dict get $d n_w] * [dict get $d n_ltot]}]
    set a [expr {$a + $units * [dict get $d p_w] * [dict get $d p_l]}]
    if {$r eq "b"} { set a [expr {$a + $units * ([dict get $d cn_w] * [dict get $d cn_l] + [dict get $d cp_w] * [dict get $d cp_l])}] }
    set a [expr {$a * 3.0}]
    set a [expr {$a + 1.5 * (2 * [dict get $d rf_w] * [dict get $d rf_l] + 2 * [dict get $d cf_w] * [dict get $d cf_l])}]
    set a [expr {$a + [hand::bias_area bias_vin] + 74 * 25.0}]
    expr {$a * 1.1 * 1e-6}
}

proc hand::bias_area {b} {
    variable d
    set oa [expr {3 * ([dict get $d oa_wt] * [dict get $d oa_lt] + 2 * [dict get $d oa_wi] * [dict get $d oa_li] + 2 * [dict get $d oa_wl] * [dict get $d oa_ll]) + 1.5 * [dict get $d oa_cw] * [dict get $d oa_cl]}]
    switch $b {
        bias_vi   { return [expr {$oa + 1.5 * 4 * [dict get $d r_w] * [dict get $d vi_rl] * 3}] }
        bias_vin  { return [expr {$oa + 1.5 * 4 * [dict get $d r_w] * [dict get $d vn_rl] * 3 + 3 * [dict get $d vn_wlin] * [dict get $d vn_llin]}] }
        bias_beta { return [expr {3 * (5 + [dict get $d bm_k]) * [dict get $d bm_wn] * [dict get $d bm_ln] + 1.5 * 2 * [dict get $d r_w] * [dict get $d bm_rl] * 3 + 3 * 0.42 * 40}] }
    }
}

# Bias rivals: noise of IREF at 100 kHz, drift 0..40 C, supply sensitivity, area.
proc hand::predict_bias {b} {
    variable d
    variable biases
    if {$b ni $biases} { error "unknown bias rival '$b': the bias rivals are $biases" }
    set iref [dict get $d iref]
    set tc [kit::get xhigh tc1]
    set lam1 [hand::k nfet lambda 2]
    switch $b {
        bias_vi   { set drift [expr {100 * abs($tc) * 40}]
                    set rn [expr {[dict get $d vref] / $iref}]
                    set ps [expr {100 * 0.01}] }
        bias_vin  { set drift [expr {100 * abs($tc * (1 - [dict get $d frac_n]) + [dict get $d tcn] * [dict get $d frac_n]) * 40}]
                    set rn [expr {[dict get $d vref] / $iref}]
                    set ps [expr {100 * 0.01}] }
        bias_beta { # I ~ 1/(mu R^2): mu ~ T^-1.5 gives +0.5 %/K, R^2 gives -2 tc1
                    set drift [expr {100 * abs(1.5 / 300.0 - 2 * $tc) * 40}]
                    set rn [dict get $d bm_r]
                    set ps [expr {100 * [hand::k pfet lambda 4] * 1.0}] }
    }
    set n [expr {[hand::in_resistor $rn] * 1e12}]
    return [dict create noise_pA $n drift_pct $drift supply_pct_per_V $ps area_um2 [hand::bias_area $b]]
}

# ---------------------------------------------------------------- outputs
proc hand::params_text {} {
    variable d
    set lines [list "* params.spice: the one parameter file every netlist and layout script reads." \
        "* GENERATED by 'make params' (tclsh analysis/hand.tcl) from the hand analysis and" \
        "* build/kit/kit.tcl; do not edit: change analysis/hand.tcl. Sizes in microns." \
        ".param nfu=[dict get $d nfu] lsw=[dict get $d lsw]"]
    set i 0
    foreach k [dict get $d weights] { lappend lines ".param k[incr i]=$k" }
    lappend lines ".param lg_wn=[dict get $d lg_wn] lg_wp=[dict get $d lg_wp] lg_l=[dict get $d lsw]"
    foreach r {a b c} {
        lappend lines "* rival [string toupper $r]"
        lappend lines ".param ${r}_wn=[dict get $d n_w] ${r}_lnu=[dict get $d n_lu] ${r}_lnl=[dict get $d n_ll] ${r}_wp=[dict get $d p_w] ${r}_lp=[dict get $d p_l] ${r}_wpd=[dict get $d p_wd]"
        lappend lines ".param ${r}_wsn=[dict get $d sw_n] ${r}_wsp=[dict get $d sw_p]"
    }
    lappend lines ".param b_wcn=[dict get $d cn_w] b_lcn=[dict get $d cn_l] b_wcp=[dict get $d cp_w] b_lcp=[dict get $d cp_l]"
    lappend lines ".param b_wcpd=[dict get $d cpd_w] b_lcpd=[dict get $d cpd_l] b_cfrac=[dict get $d b_cfrac]"
    lappend lines ".param b_wpv=[hand::grid [expr {max(0.42, [dict get $d p_wd] * [dict get $d b_vcn_frac])}] 0.01]"
    lappend lines ".param b_wvd=[dict get $d vcn_wd] b_lvd=[dict get $d vcn_ld] b_wf1=[dict get $d vcn_wf1] b_lf1=[dict get $d vcn_lf1] b_wf2=[dict get $d vcn_wf2] b_lf2=[dict get $d vcn_lf2] b_lrd=[dict get $d vcn_lrd]"
    lappend lines ".param b_wnv=[hand::grid [expr {max(0.42, [dict get $d n_w] * [dict get $d b_cfrac])}]]"
    lappend lines ".param b_kd=[format %.4f [dict get $d b_kd]] b_cvw=[dict get $d b_cvw] b_ltg=[dict get $d b_ltg]"
    lappend lines ".param b_wk=[dict get $d k_w] b_lk=[dict get $d k_l]"
    lappend lines "* bias-line filters" ".param rf_l=[dict get $d rf_l] cf_w=[dict get $d cf_w] cf_l=[dict get $d cf_l]"
    lappend lines "* bias rivals; rtc scales the xhigh_po bodies for the kit's tc1/tc2, which" \
                  "* ngspice drops (benches set it per temperature; 1 at 27 C and in LVS)"
    lappend lines ".param rtc=1"
    lappend lines ".param oa_wt=[dict get $d oa_wt] oa_lt=[dict get $d oa_lt] oa_wi=[dict get $d oa_wi] oa_li=[dict get $d oa_li] oa_wl=[dict get $d oa_wl] oa_ll=[dict get $d oa_ll]"
    lappend lines ".param oa_cw=[dict get $d oa_cw] oa_cl=[dict get $d oa_cl] vi_w1=[dict get $d vi_w1] vi_l1=[dict get $d vi_l1]"
    lappend lines ".param vi_rl=[dict get $d vi_rl]"
    lappend lines ".param vn_rl=[dict get $d vn_rl] vn_wlin=[dict get $d vn_wlin] vn_llin=[dict get $d vn_llin]"
    lappend lines ".param bm_wn=[dict get $d bm_wn] bm_ln=[dict get $d bm_ln] bm_k=[dict get $d bm_k] bm_wp=[dict get $d bm_wp] bm_lp=[dict get $d bm_lp]"
    lappend lines ".param bm_rl=[dict get $d bm_rl] bm_wsu=[dict get $d bm_wsu] bm_lsu=[dict get $d bm_lsu] bm_wsk=[dict get $d bm_wsk]"
    return [join $lines \n]\n
}

proc hand::fmt {v} {
    if {![string is double -strict $v]} { return $v }
    if {$v != 0 && (abs($v) >= 1e4 || abs($v) < 1e-2)} { return [format %.3g $v] }
    return [format %.3g $v]
}

# The predicted table: one line per row, a column per rival, the limit and the statement's figure.
proc hand::table {} {
    variable rivals
    set out [format "%-13s %10s %10s %10s  %-8s %8s  %-9s %s\n" row A B C op limit unit statement]
    foreach r $rivals { set p($r) [hand::predict $r] }
    foreach id [spec::ids] {
        set line [format "%-13s" $id]
        foreach r $rivals {
            append line [format " %10s" [expr {[dict exists $p($r) $id] ? [hand::fmt [dict get $p($r) $id]] : "-"}]]
        }
        append line [format "  %-8s %8s  %-9s %s" [spec::get $id op] [spec::get $id limit] [spec::get $id unit] [spec::get $id sow]]
        append out $line\n
    }
    return $out
}

proc hand::bias_table {} {
    variable biases
    set out [format "%-10s %12s %10s %12s %10s\n" bias "noise pA/rtHz" "drift %" "supply %/V" "area um2"]
    foreach b $biases {
        set p [hand::predict_bias $b]
        append out [format "%-10s %12.3g %10.3g %12.3g %10.0f\n" $b [dict get $p noise_pA] [dict get $p drift_pct] [dict get $p supply_pct_per_V] [dict get $p area_um2]]
    }
    return $out
}

proc hand::sizes_table {} {
    variable d
    set out ""
    foreach k {n_w n_lu n_ll n_ltot p_w p_wd p_l sw_n sw_p cn_w cn_l vcn vcn_wf2 cpd_w vi_rl vn_rl vn_wlin frac_n tcn oa_wt oa_cw vi_w1 bm_r bm_rl rf_l cf_w} {
        append out [format "  %-8s %s\n" $k [hand::fmt [dict get $d $k]]]
    }
    return $out
}

proc hand::run {argv} {
    set opts [dict create -kit build/kit/kit.tcl -params netlist/schematic/params.spice -table ""]
    foreach {k v} $argv {
        if {![dict exists $opts $k]} { error "analysis/hand.tcl: unknown option '$k' (use -kit, -params, -table)" }
        dict set opts $k $v
    }
    kit::load [dict get $opts -kit]
    hand::size_all
    set f [open [dict get $opts -params] w]; puts -nonewline $f [hand::params_text]; close $f
    set t "Predicted table (hand analysis, tt 27 C; 3 sigma where mismatch enters)\n[hand::table]\nBias rivals\n[hand::bias_table]\nChosen sizes (um)\n[hand::sizes_table]"
    if {[dict get $opts -table] ne ""} { set f [open [dict get $opts -table] w]; puts -nonewline $f $t; close $f }
    puts $t
    puts "wrote [dict get $opts -params]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hand::run $argv} msg]} { puts stderr $msg; exit 1 }
}
