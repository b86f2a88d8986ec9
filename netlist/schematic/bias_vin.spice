* bias_vin: op-amp V-to-I on res_xhigh_po with the linear-region series NMOS (rival bias 2).
* The NMOS shares the op-amp output with M1 as gate: its Vgs - Vth = VREF + Vov(M1) whatever
* Vth and VDD do, so in triode it is a resistor whose positive (mobility) tempco
* cancels the negative body tempco of res_xhigh_po; it also saves resistor area.
.subckt bias_vin VDD VSS VREF ISNK
* op-amp: NMOS input pair, PMOS mirror load, tail gated by VREF (no start-up state:
* the tail conducts whenever VREF is present). in+ = VREF, in- = X.
XOT tail VREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={oa_wt} L={oa_lt}
XOIA da VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 W={oa_wi} L={oa_li}
XOIB og X tail VSS sky130_fd_pr__nfet_g5v0d10v5 W={oa_wi} L={oa_li}
XOLA da da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={oa_wl} L={oa_ll}
XOLB og da VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={oa_wl} L={oa_ll}
* Miller-free compensation: the output node's pole is made dominant
XOCC og VSS sky130_fd_pr__cap_mim_m3_1 W={oa_cw} L={oa_cl}
* V-to-I: X = VREF, so I(ISNK) = VREF / R
XM1 ISNK og X VSS sky130_fd_pr__nfet_g5v0d10v5 W={vi_w1} L={vi_l1}
XR1 X r1 VSS sky130_fd_pr__res_xhigh_po_1p41 L={vn_rl*rtc}
XR2 r1 r2 VSS sky130_fd_pr__res_xhigh_po_1p41 L={vn_rl*rtc}
XR3 r2 r3 VSS sky130_fd_pr__res_xhigh_po_1p41 L={vn_rl*rtc}
XR4 r3 Y VSS sky130_fd_pr__res_xhigh_po_1p41 L={vn_rl*rtc}
XMLIN Y og VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={vn_wlin} L={vn_llin}
.ends bias_vin
