* adimpa_b: rival B, cascoded switched mirrors and bridge (uses the 5 V device headroom).
* As rival A with a cascode device (gate VCN / VCP) between each source and its output.
* The cascode biases come from low-current diodes of small W/L fed by copies of the reference.
.include params.spice
.include adimpa_logic.spice
.include bias_vin.spice
.subckt adimpa_b VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I
XLOG VDD VSS OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I
+ EN1 EN2 EN3 EN4 EN5 EN6 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6
+ ENI1 ENI2 ENI3 ENI4 ENI5 ENI6 ENBI1 ENBI2 ENBI3 ENBI4 ENBI5 ENBI6 adimpa_logic
XBIAS VDD VSS VREF VBP bias_vin
* reference devices, each with an always-on switch so its stack matches a source's:
* PMOS diode fed by the bias (Vbiasp), PMOS copy into the NMOS diode (Vbiasn)
XMPD VBP VBP sd_p VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wpd} L={b_lp}
XSPD sd_p VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp/nfu} L={lsw}
XMPC VBN VBP sc_p VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wpd} L={b_lp}
XSPC sc_p VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp/nfu} L={lsw}
XMND VBN VBN hd_n VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_ln}
XMND2 hd_n VBN sd_n VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn} L={b_ln}
XSND sd_n VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn/nfu} L={lsw}
* RC low-pass on both bias lines: keeps the reference's noise off the sources
XRFN VBN VBNF VSS sky130_fd_pr__res_xhigh_po W={rf_w} L={rf_l}
XCFN VBNF VSS sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_l}
XRFP VBP VBPF VSS sky130_fd_pr__res_xhigh_po W={rf_w} L={rf_l}
XCFP VBPF VDD sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_l}
* cascode bias: a b_cfrac copy of the reference into two stacked NMOS diodes (VCN)
* and into one PMOS diode of small W/L (VCP)
XMPV VCN VBP sv_p VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wpd*b_cfrac} L={b_lp}
XSPV sv_p VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp/nfu} L={lsw}
XMCN VCN VCN cn_m VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcnd} L={b_lcnd}
XMCN2 cn_m cn_m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcnd} L={b_lcnd}
XMNV VCP VBN hv_n VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*b_cfrac} L={b_ln}
XMNV2 hv_n VBN sv_n VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*b_cfrac} L={b_ln}
XSNV sv_n VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn/nfu} L={lsw}
XMCP VCP VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcpd} L={b_lcpd}
XCNN1 OUTN VCN c_nn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k1} L={b_lcn} nf={nfu*k1}
XMNN1A c_nn1 VBNF h_nn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k1} L={b_ln} nf={nfu*k1}
XMNN1B h_nn1 VBNF s_nn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k1} L={b_ln} nf={nfu*k1}
XSNN1 s_nn1 EN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn*k1} L={lsw}
XCNP1 OUTP VCN c_np1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k1} L={b_lcn} nf={nfu*k1}
XMNP1A c_np1 VBNF h_np1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k1} L={b_ln} nf={nfu*k1}
XMNP1B h_np1 VBNF s_np1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k1} L={b_ln} nf={nfu*k1}
XSNP1 s_np1 ENI1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn*k1} L={lsw}
XCPP1 OUTP VCP c_pp1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k1} L={b_lcp} nf={nfu*k1}
XMPP1 c_pp1 VBPF s_pp1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k1} L={b_lp} nf={nfu*k1}
XSPP1 s_pp1 ENB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k1} L={lsw}
XCPN1 OUTN VCP c_pn1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k1} L={b_lcp} nf={nfu*k1}
XMPN1 c_pn1 VBPF s_pn1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k1} L={b_lp} nf={nfu*k1}
XSPN1 s_pn1 ENBI1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k1} L={lsw}
XCNN2 OUTN VCN c_nn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k2} L={b_lcn} nf={nfu*k2}
XMNN2A c_nn2 VBNF h_nn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k2} L={b_ln} nf={nfu*k2}
XMNN2B h_nn2 VBNF s_nn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k2} L={b_ln} nf={nfu*k2}
XSNN2 s_nn2 EN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn*k2} L={lsw}
XCNP2 OUTP VCN c_np2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k2} L={b_lcn} nf={nfu*k2}
XMNP2A c_np2 VBNF h_np2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k2} L={b_ln} nf={nfu*k2}
XMNP2B h_np2 VBNF s_np2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k2} L={b_ln} nf={nfu*k2}
XSNP2 s_np2 ENI2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn*k2} L={lsw}
XCPP2 OUTP VCP c_pp2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k2} L={b_lcp} nf={nfu*k2}
XMPP2 c_pp2 VBPF s_pp2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k2} L={b_lp} nf={nfu*k2}
XSPP2 s_pp2 ENB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k2} L={lsw}
XCPN2 OUTN VCP c_pn2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k2} L={b_lcp} nf={nfu*k2}
XMPN2 c_pn2 VBPF s_pn2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k2} L={b_lp} nf={nfu*k2}
XSPN2 s_pn2 ENBI2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k2} L={lsw}
XCNN3 OUTN VCN c_nn3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k3} L={b_lcn} nf={nfu*k3}
XMNN3A c_nn3 VBNF h_nn3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k3} L={b_ln} nf={nfu*k3}
XMNN3B h_nn3 VBNF s_nn3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k3} L={b_ln} nf={nfu*k3}
XSNN3 s_nn3 EN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn*k3} L={lsw}
XCNP3 OUTP VCN c_np3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k3} L={b_lcn} nf={nfu*k3}
XMNP3A c_np3 VBNF h_np3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k3} L={b_ln} nf={nfu*k3}
XMNP3B h_np3 VBNF s_np3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k3} L={b_ln} nf={nfu*k3}
XSNP3 s_np3 ENI3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn*k3} L={lsw}
XCPP3 OUTP VCP c_pp3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k3} L={b_lcp} nf={nfu*k3}
XMPP3 c_pp3 VBPF s_pp3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k3} L={b_lp} nf={nfu*k3}
XSPP3 s_pp3 ENB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k3} L={lsw}
XCPN3 OUTN VCP c_pn3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k3} L={b_lcp} nf={nfu*k3}
XMPN3 c_pn3 VBPF s_pn3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k3} L={b_lp} nf={nfu*k3}
XSPN3 s_pn3 ENBI3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k3} L={lsw}
XCNN4 OUTN VCN c_nn4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k4} L={b_lcn} nf={nfu*k4}
XMNN4A c_nn4 VBNF h_nn4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k4} L={b_ln} nf={nfu*k4}
XMNN4B h_nn4 VBNF s_nn4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k4} L={b_ln} nf={nfu*k4}
XSNN4 s_nn4 EN4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn*k4} L={lsw}
XCNP4 OUTP VCN c_np4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k4} L={b_lcn} nf={nfu*k4}
XMNP4A c_np4 VBNF h_np4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k4} L={b_ln} nf={nfu*k4}
XMNP4B h_np4 VBNF s_np4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k4} L={b_ln} nf={nfu*k4}
XSNP4 s_np4 ENI4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn*k4} L={lsw}
XCPP4 OUTP VCP c_pp4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k4} L={b_lcp} nf={nfu*k4}
XMPP4 c_pp4 VBPF s_pp4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k4} L={b_lp} nf={nfu*k4}
XSPP4 s_pp4 ENB4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k4} L={lsw}
XCPN4 OUTN VCP c_pn4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k4} L={b_lcp} nf={nfu*k4}
XMPN4 c_pn4 VBPF s_pn4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k4} L={b_lp} nf={nfu*k4}
XSPN4 s_pn4 ENBI4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k4} L={lsw}
XCNN5 OUTN VCN c_nn5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k5} L={b_lcn} nf={nfu*k5}
XMNN5A c_nn5 VBNF h_nn5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k5} L={b_ln} nf={nfu*k5}
XMNN5B h_nn5 VBNF s_nn5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k5} L={b_ln} nf={nfu*k5}
XSNN5 s_nn5 EN5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn*k5} L={lsw}
XCNP5 OUTP VCN c_np5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k5} L={b_lcn} nf={nfu*k5}
XMNP5A c_np5 VBNF h_np5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k5} L={b_ln} nf={nfu*k5}
XMNP5B h_np5 VBNF s_np5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k5} L={b_ln} nf={nfu*k5}
XSNP5 s_np5 ENI5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn*k5} L={lsw}
XCPP5 OUTP VCP c_pp5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k5} L={b_lcp} nf={nfu*k5}
XMPP5 c_pp5 VBPF s_pp5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k5} L={b_lp} nf={nfu*k5}
XSPP5 s_pp5 ENB5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k5} L={lsw}
XCPN5 OUTN VCP c_pn5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k5} L={b_lcp} nf={nfu*k5}
XMPN5 c_pn5 VBPF s_pn5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k5} L={b_lp} nf={nfu*k5}
XSPN5 s_pn5 ENBI5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k5} L={lsw}
XCNN6 OUTN VCN c_nn6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k6} L={b_lcn} nf={nfu*k6}
XMNN6A c_nn6 VBNF h_nn6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k6} L={b_ln} nf={nfu*k6}
XMNN6B h_nn6 VBNF s_nn6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k6} L={b_ln} nf={nfu*k6}
XSNN6 s_nn6 EN6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn*k6} L={lsw}
XCNP6 OUTP VCN c_np6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wcn*nfu*k6} L={b_lcn} nf={nfu*k6}
XMNP6A c_np6 VBNF h_np6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k6} L={b_ln} nf={nfu*k6}
XMNP6B h_np6 VBNF s_np6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wn*nfu*k6} L={b_ln} nf={nfu*k6}
XSNP6 s_np6 ENI6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={b_wsn*k6} L={lsw}
XCPP6 OUTP VCP c_pp6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k6} L={b_lcp} nf={nfu*k6}
XMPP6 c_pp6 VBPF s_pp6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k6} L={b_lp} nf={nfu*k6}
XSPP6 s_pp6 ENB6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k6} L={lsw}
XCPN6 OUTN VCP c_pn6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wcp*nfu*k6} L={b_lcp} nf={nfu*k6}
XMPN6 c_pn6 VBPF s_pn6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wp*nfu*k6} L={b_lp} nf={nfu*k6}
XSPN6 s_pn6 ENBI6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={b_wsp*k6} L={lsw}
.ends adimpa_b
