* adimpa_c: rival C, always-on NMOS sources steered by switch pairs into the bridge or a dump.
* Each NMOS source conducts all the time; its switch pair sends the current either to the
* output (EN high) or to VDD, the dump (ENB high), so its drain never stops and the edge is
* set by the steering pair alone. The PMOS top of the bridge is switched as in rival A.
.include params.spice
.include adimpa_logic.spice
.include bias_vin.spice
.subckt adimpa_c VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I
XLOG VDD VSS OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I
+ EN1 EN2 EN3 EN4 EN5 EN6 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6
+ ENI1 ENI2 ENI3 ENI4 ENI5 ENI6 ENBI1 ENBI2 ENBI3 ENBI4 ENBI5 ENBI6 OFFB adimpa_logic
XBIAS VDD VSS VREF VBP bias_vin
* reference devices, each with an always-on switch so its stack matches a source's:
* PMOS diode fed by the bias (Vbiasp), PMOS copy into the NMOS diode (Vbiasn)
XMPD VBP VBP sd_p VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wpd} L={c_lp}
XSPD sd_p VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp/nfu} L={lsw}
XMPC VBN VBP sc_p VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wpd} L={c_lp}
XSPC sc_p VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp/nfu} L={lsw}
XMND VBN VBN hd_n VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XMND2 hd_n VBN sd_n VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnl}
XSND sd_n VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn/nfu} L={lsw}
* RC low-pass on both bias lines: keeps the reference's noise off the sources
XRFN VBN VBNF VSS sky130_fd_pr__res_xhigh_po_0p35 L={rf_l*rtc}
XCFN VBNF VSS sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_l}
XRFP VBP VBPF VSS sky130_fd_pr__res_xhigh_po_0p35 L={rf_l*rtc}
XCFP VBPF VDD sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_l}
XMNN1A d_nn1 VBNF h_nn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k1} L={c_lnu} nf={nfu*k1}
XMNN1B h_nn1 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k1} L={c_lnl} nf={nfu*k1}
XSNN1 OUTN EN1 d_nn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k1} L={lsw}
XDNN1 VDD ENB1 d_nn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k1} L={lsw}
XMNP1A d_np1 VBNF h_np1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k1} L={c_lnu} nf={nfu*k1}
XMNP1B h_np1 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k1} L={c_lnl} nf={nfu*k1}
XSNP1 OUTP ENI1 d_np1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k1} L={lsw}
XDNP1 VDD ENBI1 d_np1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k1} L={lsw}
XMPP1 OUTP VBPF s_pp1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wp*nfu*k1} L={c_lp} nf={nfu*k1}
XSPP1 s_pp1 ENB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp*k1} L={lsw}
XMPN1 OUTN VBPF s_pn1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wp*nfu*k1} L={c_lp} nf={nfu*k1}
XSPN1 s_pn1 ENBI1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp*k1} L={lsw}
XMNN2A d_nn2 VBNF h_nn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k2} L={c_lnu} nf={nfu*k2}
XMNN2B h_nn2 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k2} L={c_lnl} nf={nfu*k2}
XSNN2 OUTN EN2 d_nn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k2} L={lsw}
XDNN2 VDD ENB2 d_nn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k2} L={lsw}
XMNP2A d_np2 VBNF h_np2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k2} L={c_lnu} nf={nfu*k2}
XMNP2B h_np2 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k2} L={c_lnl} nf={nfu*k2}
XSNP2 OUTP ENI2 d_np2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k2} L={lsw}
XDNP2 VDD ENBI2 d_np2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k2} L={lsw}
XMPP2 OUTP VBPF s_pp2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wp*nfu*k2} L={c_lp} nf={nfu*k2}
XSPP2 s_pp2 ENB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp*k2} L={lsw}
XMPN2 OUTN VBPF s_pn2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wp*nfu*k2} L={c_lp} nf={nfu*k2}
XSPN2 s_pn2 ENBI2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp*k2} L={lsw}
XMNN3A d_nn3 VBNF h_nn3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k3} L={c_lnu} nf={nfu*k3}
XMNN3B h_nn3 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k3} L={c_lnl} nf={nfu*k3}
XSNN3 OUTN EN3 d_nn3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k3} L={lsw}
XDNN3 VDD ENB3 d_nn3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k3} L={lsw}
XMNP3A d_np3 VBNF h_np3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k3} L={c_lnu} nf={nfu*k3}
XMNP3B h_np3 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k3} L={c_lnl} nf={nfu*k3}
XSNP3 OUTP ENI3 d_np3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k3} L={lsw}
XDNP3 VDD ENBI3 d_np3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k3} L={lsw}
XMPP3 OUTP VBPF s_pp3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wp*nfu*k3} L={c_lp} nf={nfu*k3}
XSPP3 s_pp3 ENB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp*k3} L={lsw}
XMPN3 OUTN VBPF s_pn3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wp*nfu*k3} L={c_lp} nf={nfu*k3}
XSPN3 s_pn3 ENBI3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp*k3} L={lsw}
XMNN4A d_nn4 VBNF h_nn4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k4} L={c_lnu} nf={nfu*k4}
XMNN4B h_nn4 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k4} L={c_lnl} nf={nfu*k4}
XSNN4 OUTN EN4 d_nn4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k4} L={lsw}
XDNN4 VDD ENB4 d_nn4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k4} L={lsw}
XMNP4A d_np4 VBNF h_np4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k4} L={c_lnu} nf={nfu*k4}
XMNP4B h_np4 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k4} L={c_lnl} nf={nfu*k4}
XSNP4 OUTP ENI4 d_np4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k4} L={lsw}
XDNP4 VDD ENBI4 d_np4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k4} L={lsw}
XMPP4 OUTP VBPF s_pp4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wp*nfu*k4} L={c_lp} nf={nfu*k4}
XSPP4 s_pp4 ENB4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp*k4} L={lsw}
XMPN4 OUTN VBPF s_pn4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wp*nfu*k4} L={c_lp} nf={nfu*k4}
XSPN4 s_pn4 ENBI4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp*k4} L={lsw}
XMNN5A d_nn5 VBNF h_nn5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k5} L={c_lnu} nf={nfu*k5}
XMNN5B h_nn5 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k5} L={c_lnl} nf={nfu*k5}
XSNN5 OUTN EN5 d_nn5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k5} L={lsw}
XDNN5 VDD ENB5 d_nn5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k5} L={lsw}
XMNP5A d_np5 VBNF h_np5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k5} L={c_lnu} nf={nfu*k5}
XMNP5B h_np5 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k5} L={c_lnl} nf={nfu*k5}
XSNP5 OUTP ENI5 d_np5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k5} L={lsw}
XDNP5 VDD ENBI5 d_np5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k5} L={lsw}
XMPP5 OUTP VBPF s_pp5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wp*nfu*k5} L={c_lp} nf={nfu*k5}
XSPP5 s_pp5 ENB5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp*k5} L={lsw}
XMPN5 OUTN VBPF s_pn5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wp*nfu*k5} L={c_lp} nf={nfu*k5}
XSPN5 s_pn5 ENBI5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp*k5} L={lsw}
XMNN6A d_nn6 VBNF h_nn6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k6} L={c_lnu} nf={nfu*k6}
XMNN6B h_nn6 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k6} L={c_lnl} nf={nfu*k6}
XSNN6 OUTN EN6 d_nn6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k6} L={lsw}
XDNN6 VDD ENB6 d_nn6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k6} L={lsw}
XMNP6A d_np6 VBNF h_np6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k6} L={c_lnu} nf={nfu*k6}
XMNP6B h_np6 VBNF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn*nfu*k6} L={c_lnl} nf={nfu*k6}
XSNP6 OUTP ENI6 d_np6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k6} L={lsw}
XDNP6 VDD ENBI6 d_np6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wsn*k6} L={lsw}
XMPP6 OUTP VBPF s_pp6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wp*nfu*k6} L={c_lp} nf={nfu*k6}
XSPP6 s_pp6 ENB6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp*k6} L={lsw}
XMPN6 OUTN VBPF s_pn6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wp*nfu*k6} L={c_lp} nf={nfu*k6}
XSPN6 s_pn6 ENBI6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={c_wsp*k6} L={lsw}
* layout dummies (array ends), gates and S/D tied to the rail
* one stacked pair (XDUMLk under XDUMUk) at each end of every row of the NMOS source
* array (layout/lib/bridge.tcl, layout::stack_array): 9 rows, 18 pairs.  Both at the
* upper length c_lnu: a dummy gives the end unit the neighbour every inner unit has (a
* unit's diffusion and gate edge 2 um away, its own tap strip at the same distance); its
* length beyond that edge does not matter.  They carry no current.
XDUML1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML3 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML4 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML5 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML6 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML7 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML8 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML9 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML10 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML11 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML12 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML13 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML14 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML15 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML16 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML17 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUML18 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU3 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU4 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU5 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU6 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU7 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU8 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU9 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU10 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU11 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU12 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU13 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU14 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU15 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU16 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU17 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
XDUMU18 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={c_wn} L={c_lnu}
.ends adimpa_c
