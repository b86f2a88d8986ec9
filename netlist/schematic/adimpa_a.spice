* adimpa_a: rival A, simple switched mirrors into a single-transistor bridge.
* Each of the 24 sources is one long-channel device (NMOS: a series pair of L/2,
* as the mismatch area asks for more L than the model's 20 um bin) (gate on the filtered bias line)
* whose source is switched to the rail (switch at the rail, source floating, so the
* drain node is not kicked). NMOS groups NN (C codes, sink from OUTN) and NP (CI codes,
* sink from OUTP) set the amplitude; the PMOS groups PP (into OUTP) and PN (into OUTN)
* are sized p_over stronger so that they sit at the top of the bridge as switches and
* the output common mode rests near VDD with no common-mode loop.
* Fingers: nfu per 5 uA, weights k1..k6 = 1 1 2 4 4 8; sizes in params.spice.
.include params.spice
.include adimpa_logic.spice
.include bias_vin.spice
.subckt adimpa_a VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I
XLOG VDD VSS OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I
+ EN1 EN2 EN3 EN4 EN5 EN6 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6
+ ENI1 ENI2 ENI3 ENI4 ENI5 ENI6 ENBI1 ENBI2 ENBI3 ENBI4 ENBI5 ENBI6 OFFB adimpa_logic
XBIAS VDD VSS VREF VBP bias_vin
* reference devices, each with an always-on switch so its stack matches a source's:
* PMOS diode fed by the bias (Vbiasp), PMOS copy into the NMOS diode (Vbiasn)
XMPD VBP VBP sd_p VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wpd} L={a_lp}
XSPD sd_p VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp/nfu} L={lsw}
XMPC VBN VBP sc_p VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wpd} L={a_lp}
XSPC sc_p VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp/nfu} L={lsw}
XMND VBN VBN hd_n VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XMND2 hd_n VBN sd_n VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnl}
XSND sd_n VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn/nfu} L={lsw}
* RC low-pass on both bias lines: keeps the reference's noise off the sources
XRFN VBN VBNF VSS sky130_fd_pr__res_xhigh_po_0p35 L={rf_l*rtc}
XCFN VBNF VSS sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_l}
XRFP VBP VBPF VSS sky130_fd_pr__res_xhigh_po_0p35 L={rf_l*rtc}
XCFP VBPF VDD sky130_fd_pr__cap_mim_m3_1 W={cf_w} L={cf_l}
XMNN1A OUTN VBNF h_nn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k1} L={a_lnu} nf={nfu*k1}
XMNN1B h_nn1 VBNF s_nn1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k1} L={a_lnl} nf={nfu*k1}
XSNN1 s_nn1 EN1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn*k1} L={lsw}
XMNP1A OUTP VBNF h_np1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k1} L={a_lnu} nf={nfu*k1}
XMNP1B h_np1 VBNF s_np1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k1} L={a_lnl} nf={nfu*k1}
XSNP1 s_np1 ENI1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn*k1} L={lsw}
XMPP1 OUTP VBPF s_pp1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wp*nfu*k1} L={a_lp} nf={nfu*k1}
XSPP1 s_pp1 ENB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp*k1} L={lsw}
XMPN1 OUTN VBPF s_pn1 VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wp*nfu*k1} L={a_lp} nf={nfu*k1}
XSPN1 s_pn1 ENBI1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp*k1} L={lsw}
XMNN2A OUTN VBNF h_nn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k2} L={a_lnu} nf={nfu*k2}
XMNN2B h_nn2 VBNF s_nn2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k2} L={a_lnl} nf={nfu*k2}
XSNN2 s_nn2 EN2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn*k2} L={lsw}
XMNP2A OUTP VBNF h_np2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k2} L={a_lnu} nf={nfu*k2}
XMNP2B h_np2 VBNF s_np2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k2} L={a_lnl} nf={nfu*k2}
XSNP2 s_np2 ENI2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn*k2} L={lsw}
XMPP2 OUTP VBPF s_pp2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wp*nfu*k2} L={a_lp} nf={nfu*k2}
XSPP2 s_pp2 ENB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp*k2} L={lsw}
XMPN2 OUTN VBPF s_pn2 VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wp*nfu*k2} L={a_lp} nf={nfu*k2}
XSPN2 s_pn2 ENBI2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp*k2} L={lsw}
XMNN3A OUTN VBNF h_nn3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k3} L={a_lnu} nf={nfu*k3}
XMNN3B h_nn3 VBNF s_nn3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k3} L={a_lnl} nf={nfu*k3}
XSNN3 s_nn3 EN3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn*k3} L={lsw}
XMNP3A OUTP VBNF h_np3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k3} L={a_lnu} nf={nfu*k3}
XMNP3B h_np3 VBNF s_np3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k3} L={a_lnl} nf={nfu*k3}
XSNP3 s_np3 ENI3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn*k3} L={lsw}
XMPP3 OUTP VBPF s_pp3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wp*nfu*k3} L={a_lp} nf={nfu*k3}
XSPP3 s_pp3 ENB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp*k3} L={lsw}
XMPN3 OUTN VBPF s_pn3 VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wp*nfu*k3} L={a_lp} nf={nfu*k3}
XSPN3 s_pn3 ENBI3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp*k3} L={lsw}
XMNN4A OUTN VBNF h_nn4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k4} L={a_lnu} nf={nfu*k4}
XMNN4B h_nn4 VBNF s_nn4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k4} L={a_lnl} nf={nfu*k4}
XSNN4 s_nn4 EN4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn*k4} L={lsw}
XMNP4A OUTP VBNF h_np4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k4} L={a_lnu} nf={nfu*k4}
XMNP4B h_np4 VBNF s_np4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k4} L={a_lnl} nf={nfu*k4}
XSNP4 s_np4 ENI4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn*k4} L={lsw}
XMPP4 OUTP VBPF s_pp4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wp*nfu*k4} L={a_lp} nf={nfu*k4}
XSPP4 s_pp4 ENB4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp*k4} L={lsw}
XMPN4 OUTN VBPF s_pn4 VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wp*nfu*k4} L={a_lp} nf={nfu*k4}
XSPN4 s_pn4 ENBI4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp*k4} L={lsw}
XMNN5A OUTN VBNF h_nn5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k5} L={a_lnu} nf={nfu*k5}
XMNN5B h_nn5 VBNF s_nn5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k5} L={a_lnl} nf={nfu*k5}
XSNN5 s_nn5 EN5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn*k5} L={lsw}
XMNP5A OUTP VBNF h_np5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k5} L={a_lnu} nf={nfu*k5}
XMNP5B h_np5 VBNF s_np5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k5} L={a_lnl} nf={nfu*k5}
XSNP5 s_np5 ENI5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn*k5} L={lsw}
XMPP5 OUTP VBPF s_pp5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wp*nfu*k5} L={a_lp} nf={nfu*k5}
XSPP5 s_pp5 ENB5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp*k5} L={lsw}
XMPN5 OUTN VBPF s_pn5 VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wp*nfu*k5} L={a_lp} nf={nfu*k5}
XSPN5 s_pn5 ENBI5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp*k5} L={lsw}
XMNN6A OUTN VBNF h_nn6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k6} L={a_lnu} nf={nfu*k6}
XMNN6B h_nn6 VBNF s_nn6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k6} L={a_lnl} nf={nfu*k6}
XSNN6 s_nn6 EN6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn*k6} L={lsw}
XMNP6A OUTP VBNF h_np6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k6} L={a_lnu} nf={nfu*k6}
XMNP6B h_np6 VBNF s_np6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn*nfu*k6} L={a_lnl} nf={nfu*k6}
XSNP6 s_np6 ENI6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wsn*k6} L={lsw}
XMPP6 OUTP VBPF s_pp6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wp*nfu*k6} L={a_lp} nf={nfu*k6}
XSPP6 s_pp6 ENB6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp*k6} L={lsw}
XMPN6 OUTN VBPF s_pn6 VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wp*nfu*k6} L={a_lp} nf={nfu*k6}
XSPN6 s_pn6 ENBI6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={a_wsp*k6} L={lsw}
* layout dummies (array ends), gates and S/D tied to the rail
* one stacked pair (XDUMLk under XDUMUk) at each end of every row of the NMOS source
* array (layout/lib/bridge.tcl, layout::stack_array): 9 rows, 18 pairs.  Both at the
* upper length a_lnu: a dummy gives the end unit the neighbour every inner unit has (a
* unit's diffusion and gate edge 2 um away, its own tap strip at the same distance); its
* length beyond that edge does not matter.  They carry no current.
XDUML1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML3 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML4 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML5 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML6 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML7 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML8 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML9 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML10 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML11 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML12 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML13 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML14 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML15 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML16 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML17 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUML18 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU3 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU4 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU5 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU6 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU7 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU8 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU9 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU10 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU11 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU12 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU13 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU14 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU15 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU16 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU17 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
XDUMU18 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={a_wn} L={a_lnu}
.ends adimpa_a
