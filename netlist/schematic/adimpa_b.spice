* adimpa_b: rival B, cascoded switched mirrors and bridge (uses the 5 V device headroom).
* As rival A with a cascode device (gate VCN / VCP) between each source and its output.
* The NMOS sources have no rail switch: each NMOS cascode is the switch, its gate taken
* to VCN (on) or VSS (off) by a PMOS switch and an NMOS pull-down. The source device
* then only moves between saturation and zero-current triode, so it kicks the shared
* bias line far less than a source whose rail switch lets its source node float up.
* Each PMOS stack is source device (VBPF) at VDD, cascode (VCP), then its switch at the output
* end: an idle stack's channels stay on its inner nodes behind the open switch, so the output
* they share sees only the switch's drain. With the switch at the rail the idle stacks floated
* up to the output (which rests near VDD: the PMOS sources are p_over times the NMOS sinks)
* and their whole gate capacitance hung on it (analysis/hand.tcl, hand::out_caps: 5.8 pF
* against 18 fF, budget 1.59 pF for 1 MOhm at 100 kHz; reports/milestone1.md).
* The cascode biases come from low-current diodes of small W/L fed by copies of the reference.
* A cascode gate is taken to VCN by one long PMOS (XTP*, L b_ltg; VCN sits near the top of the
* swing, so a PMOS passes it) and to VSS by a short NMOS (XTD*). The long PMOS lets the gate
* rise slowly, so each source turns on a little later: that cancels most of the pulse widening
* (turn-on charge of the sources' inner nodes, late turn-off) which sets the 3rd harmonic of
* the shortened waves. Its drive (gate at 0, source at VCN) does not follow VDD, which an NMOS
* half's would (analysis/hand.tcl, make h3-study).
.include params.spice
.include adimpa_logic.spice
.include bias_vin.spice
.subckt adimpa_b VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I
XLOG VDD VSS OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I
+ EN1 EN2 EN3 EN4 EN5 EN6 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6
+ ENI1 ENI2 ENI3 ENI4 ENI5 ENI6 ENBI1 ENBI2 ENBI3 ENBI4 ENBI5 ENBI6 OFFB adimpa_logic
XBIAS VDD VSS VREF VBP bias_vin
* off-state keepers: with the bridge off (OFFB low) each output is held at VDD, the common
* mode it rests at when on (the pushing PMOS stack in triode), so the first edge out of a
* settled off state moves it by tens of mV, not from where the leakages left it (0.9 V at
* sf/5.0 V/0 C); off whenever the bridge is on (analysis/hand.tcl, hand::size_keeper)
XKP OUTP OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wk} L={b_lk}
XKN OUTN OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wk} L={b_lk}
* reference devices, each with an always-on switch at VDD so the two stacks match each other
* (the copy XMPC sets the NMOS reference, so its ratio to XMPD is what counts):
* PMOS diode fed by the bias (Vbiasp), PMOS copy into the NMOS diode (Vbiasn)
XMPD VBP VBP sd_p VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wpd} L={b_lp}
XSPD sd_p VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp/nfu} L={lsw}
XMPC VBN VBP sc_p VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wpd} L={b_lp}
XSPC sc_p VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp/nfu} L={lsw}
XMND VBN VBN hd_n VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XMND2 hd_n VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnl}
* RC low-pass on both bias lines: keeps the reference's noise off the sources
XRFN VBN VBNF VSS sky130_fd_pr__res_xhigh_po_0p35 L={rf_l*rtc}
XCFN VBNF VSS sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_l}
XRFP VBP VBPF VSS sky130_fd_pr__res_xhigh_po_0p35 L={rf_l*rtc}
XCFP VBPF VDD sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_l}
* cascode bias VCN: every reversal charges the turning-on cascode gates from VCN (and
* drops the turning-off ones to VSS), 2 f Cg VCN on average at a square wave of frequency f,
* more than a diode fed by a copy of the reference can source. A flipped voltage follower
* holds it: XMF1 (gate VCY, source VCN, drain vcx, biased by the sink XMIB) and the pull-up
* XMF2 (VDD to VCN, gate vcx); VCN = VCY + Vsg(XMF1). VCY: a b_vcn_frac copy of the
* reference into an NMOS diode; the sink is its copy (analysis/hand.tcl, hand::size_vcn_buffer).
XMPV VCY VBP sv_p VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wpv} L={b_lp}
XSPV sv_p VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp/nfu} L={lsw}
XMCN VCY VCY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wvd} L={b_lvd}
XMIB vcx VCY VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wvd} L={b_lvd}
XMF1 vcx VCY VCN VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wf1} L={b_lf1}
XMF2 VCN vcx VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wf2} L={b_lf2}
* VCP: a b_cfrac copy of the reference into one PMOS diode of small W/L
XMNV VCP VBN hv_n VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wnv} L={b_lnu}
XMNV2 hv_n VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wnv} L={b_lnl}
XMCP VCP VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcpd} L={b_lcpd}
XCNN1 OUTN g_nn1 c_nn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k1} L={b_lcn} nf={nfu*k1}
XTPNN1 VCN ENB1 g_nn1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={b_ltg}
XTDNN1 g_nn1 ENB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XMNN1A c_nn1 VBNF h_nn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k1} L={b_lnu} nf={nfu*k1}
XMNN1B h_nn1 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k1} L={b_lnl} nf={nfu*k1}
XCNP1 OUTP g_np1 c_np1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k1} L={b_lcn} nf={nfu*k1}
XTPNP1 VCN ENBI1 g_np1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={b_ltg}
XTDNP1 g_np1 ENBI1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XMNP1A c_np1 VBNF h_np1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k1} L={b_lnu} nf={nfu*k1}
XMNP1B h_np1 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k1} L={b_lnl} nf={nfu*k1}
XCPP1 s_pp1 VCP c_pp1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k1} L={b_lcp} nf={nfu*k1}
XMPP1 c_pp1 VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k1} L={b_lp} nf={nfu*k1}
XSPP1 OUTP ENB1 s_pp1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k1} L={lsw}
XCPN1 s_pn1 VCP c_pn1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k1} L={b_lcp} nf={nfu*k1}
XMPN1 c_pn1 VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k1} L={b_lp} nf={nfu*k1}
XSPN1 OUTN ENBI1 s_pn1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k1} L={lsw}
XCNN2 OUTN g_nn2 c_nn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k2} L={b_lcn} nf={nfu*k2}
XTPNN2 VCN ENB2 g_nn2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={b_ltg}
XTDNN2 g_nn2 ENB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XMNN2A c_nn2 VBNF h_nn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k2} L={b_lnu} nf={nfu*k2}
XMNN2B h_nn2 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k2} L={b_lnl} nf={nfu*k2}
XCNP2 OUTP g_np2 c_np2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k2} L={b_lcn} nf={nfu*k2}
XTPNP2 VCN ENBI2 g_np2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={b_ltg}
XTDNP2 g_np2 ENBI2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XMNP2A c_np2 VBNF h_np2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k2} L={b_lnu} nf={nfu*k2}
XMNP2B h_np2 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k2} L={b_lnl} nf={nfu*k2}
XCPP2 s_pp2 VCP c_pp2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k2} L={b_lcp} nf={nfu*k2}
XMPP2 c_pp2 VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k2} L={b_lp} nf={nfu*k2}
XSPP2 OUTP ENB2 s_pp2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k2} L={lsw}
XCPN2 s_pn2 VCP c_pn2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k2} L={b_lcp} nf={nfu*k2}
XMPN2 c_pn2 VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k2} L={b_lp} nf={nfu*k2}
XSPN2 OUTN ENBI2 s_pn2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k2} L={lsw}
XCNN3 OUTN g_nn3 c_nn3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k3} L={b_lcn} nf={nfu*k3}
XTPNN3 VCN ENB3 g_nn3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={b_ltg}
XTDNN3 g_nn3 ENB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XMNN3A c_nn3 VBNF h_nn3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k3} L={b_lnu} nf={nfu*k3}
XMNN3B h_nn3 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k3} L={b_lnl} nf={nfu*k3}
XCNP3 OUTP g_np3 c_np3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k3} L={b_lcn} nf={nfu*k3}
XTPNP3 VCN ENBI3 g_np3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={b_ltg}
XTDNP3 g_np3 ENBI3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XMNP3A c_np3 VBNF h_np3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k3} L={b_lnu} nf={nfu*k3}
XMNP3B h_np3 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k3} L={b_lnl} nf={nfu*k3}
XCPP3 s_pp3 VCP c_pp3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k3} L={b_lcp} nf={nfu*k3}
XMPP3 c_pp3 VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k3} L={b_lp} nf={nfu*k3}
XSPP3 OUTP ENB3 s_pp3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k3} L={lsw}
XCPN3 s_pn3 VCP c_pn3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k3} L={b_lcp} nf={nfu*k3}
XMPN3 c_pn3 VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k3} L={b_lp} nf={nfu*k3}
XSPN3 OUTN ENBI3 s_pn3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k3} L={lsw}
XCNN4 OUTN g_nn4 c_nn4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k4} L={b_lcn} nf={nfu*k4}
XTPNN4 VCN ENB4 g_nn4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={b_ltg}
XTDNN4 g_nn4 ENB4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XMNN4A c_nn4 VBNF h_nn4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k4} L={b_lnu} nf={nfu*k4}
XMNN4B h_nn4 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k4} L={b_lnl} nf={nfu*k4}
XCNP4 OUTP g_np4 c_np4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k4} L={b_lcn} nf={nfu*k4}
XTPNP4 VCN ENBI4 g_np4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={b_ltg}
XTDNP4 g_np4 ENBI4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XMNP4A c_np4 VBNF h_np4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k4} L={b_lnu} nf={nfu*k4}
XMNP4B h_np4 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k4} L={b_lnl} nf={nfu*k4}
XCPP4 s_pp4 VCP c_pp4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k4} L={b_lcp} nf={nfu*k4}
XMPP4 c_pp4 VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k4} L={b_lp} nf={nfu*k4}
XSPP4 OUTP ENB4 s_pp4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k4} L={lsw}
XCPN4 s_pn4 VCP c_pn4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k4} L={b_lcp} nf={nfu*k4}
XMPN4 c_pn4 VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k4} L={b_lp} nf={nfu*k4}
XSPN4 OUTN ENBI4 s_pn4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k4} L={lsw}
XCNN5 OUTN g_nn5 c_nn5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k5} L={b_lcn} nf={nfu*k5}
XTPNN5 VCN ENB5 g_nn5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={b_ltg}
XTDNN5 g_nn5 ENB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XMNN5A c_nn5 VBNF h_nn5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k5} L={b_lnu} nf={nfu*k5}
XMNN5B h_nn5 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k5} L={b_lnl} nf={nfu*k5}
XCNP5 OUTP g_np5 c_np5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k5} L={b_lcn} nf={nfu*k5}
XTPNP5 VCN ENBI5 g_np5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={b_ltg}
XTDNP5 g_np5 ENBI5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XMNP5A c_np5 VBNF h_np5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k5} L={b_lnu} nf={nfu*k5}
XMNP5B h_np5 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k5} L={b_lnl} nf={nfu*k5}
XCPP5 s_pp5 VCP c_pp5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k5} L={b_lcp} nf={nfu*k5}
XMPP5 c_pp5 VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k5} L={b_lp} nf={nfu*k5}
XSPP5 OUTP ENB5 s_pp5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k5} L={lsw}
XCPN5 s_pn5 VCP c_pn5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k5} L={b_lcp} nf={nfu*k5}
XMPN5 c_pn5 VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k5} L={b_lp} nf={nfu*k5}
XSPN5 OUTN ENBI5 s_pn5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k5} L={lsw}
XCNN6 OUTN g_nn6 c_nn6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k6} L={b_lcn} nf={nfu*k6}
XTPNN6 VCN ENB6 g_nn6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={b_ltg}
XTDNN6 g_nn6 ENB6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XMNN6A c_nn6 VBNF h_nn6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k6} L={b_lnu} nf={nfu*k6}
XMNN6B h_nn6 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k6} L={b_lnl} nf={nfu*k6}
XCNP6 OUTP g_np6 c_np6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k6} L={b_lcn} nf={nfu*k6}
XTPNP6 VCN ENBI6 g_np6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={b_ltg}
XTDNP6 g_np6 ENBI6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XMNP6A c_np6 VBNF h_np6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k6} L={b_lnu} nf={nfu*k6}
XMNP6B h_np6 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k6} L={b_lnl} nf={nfu*k6}
XCPP6 s_pp6 VCP c_pp6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k6} L={b_lcp} nf={nfu*k6}
XMPP6 c_pp6 VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k6} L={b_lp} nf={nfu*k6}
XSPP6 OUTP ENB6 s_pp6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k6} L={lsw}
XCPN6 s_pn6 VCP c_pn6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k6} L={b_lcp} nf={nfu*k6}
XMPN6 c_pn6 VBPF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k6} L={b_lp} nf={nfu*k6}
XSPN6 OUTN ENBI6 s_pn6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k6} L={lsw}
* charge-balance dummies: a source device moving from zero-current triode (off) to saturation
* (on) gives back 1/3 of its channel charge (Cox W L Vov) to VBNF; a MOS capacitor of b_kd
* times its gate area, whose channel forms (S/D at 0) as the source turns on, takes it back.
* Both scale with Cox, W, L and Vov alike, so the balance holds over process and supply.
XDMNN1 ENB1 VBNF ENB1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_kd*b_wn*nfu*k1*(b_lnu+b_lnl)/b_lnl} L={b_lnl}
XDMNP1 ENBI1 VBNF ENBI1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_kd*b_wn*nfu*k1*(b_lnu+b_lnl)/b_lnl} L={b_lnl}
XDMNN2 ENB2 VBNF ENB2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_kd*b_wn*nfu*k2*(b_lnu+b_lnl)/b_lnl} L={b_lnl}
XDMNP2 ENBI2 VBNF ENBI2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_kd*b_wn*nfu*k2*(b_lnu+b_lnl)/b_lnl} L={b_lnl}
XDMNN3 ENB3 VBNF ENB3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_kd*b_wn*nfu*k3*(b_lnu+b_lnl)/b_lnl} L={b_lnl}
XDMNP3 ENBI3 VBNF ENBI3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_kd*b_wn*nfu*k3*(b_lnu+b_lnl)/b_lnl} L={b_lnl}
XDMNN4 ENB4 VBNF ENB4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_kd*b_wn*nfu*k4*(b_lnu+b_lnl)/b_lnl} L={b_lnl}
XDMNP4 ENBI4 VBNF ENBI4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_kd*b_wn*nfu*k4*(b_lnu+b_lnl)/b_lnl} L={b_lnl}
XDMNN5 ENB5 VBNF ENB5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_kd*b_wn*nfu*k5*(b_lnu+b_lnl)/b_lnl} L={b_lnl}
XDMNP5 ENBI5 VBNF ENBI5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_kd*b_wn*nfu*k5*(b_lnu+b_lnl)/b_lnl} L={b_lnl}
XDMNN6 ENB6 VBNF ENB6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_kd*b_wn*nfu*k6*(b_lnu+b_lnl)/b_lnl} L={b_lnl}
XDMNP6 ENBI6 VBNF ENBI6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_kd*b_wn*nfu*k6*(b_lnu+b_lnl)/b_lnl} L={b_lnl}
* VCN reservoir: the switched cascode gates draw their charge from it at once; the buffer
* refills it. The series resistor damps the buffer's inductive output against it.
XRVD VCN vcres VSS sky130_fd_pr__res_xhigh_po_0p35 L={b_lrd*rtc}
XCVN vcres VSS sky130_fd_pr__cap_mim_m3_1 W={b_cvw} L={b_cvw}
* layout dummies (array ends), gates and S/D tied to the rail
* one stacked pair (XDUMLk under XDUMUk) at each end of every row of the NMOS source
* array (layout/cells/adimpa_b.tcl, layout::stack_array): 9 rows, 18 pairs.  Both at the
* upper length b_lnu: a dummy gives the end unit the neighbour every inner unit has (a
* unit's diffusion and gate edge 2 um away, its own tap strip at the same distance); its
* length beyond that edge does not matter, so the short one saves 2 x 15 um of row.
* They carry no current.
XDUML1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML3 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML4 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML5 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML6 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML7 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML8 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML9 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML10 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML11 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML12 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML13 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML14 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML15 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML16 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML17 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUML18 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU3 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU4 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU5 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU6 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU7 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU8 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU9 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU10 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU11 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU12 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU13 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU14 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU15 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU16 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU17 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
XDUMU18 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_lnu}
.ends adimpa_b
