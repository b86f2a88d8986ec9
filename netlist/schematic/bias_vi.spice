* bias_vi: op-amp V-to-I on res_xhigh_po (rival bias 1).
* Sinks IREF = VREF/R from ISNK, which the output stage's PMOS reference diode feeds.
* R is four equal series segments (for a common-centroid resistor layout).
.subckt bias_vi VDD VSS VREF ISNK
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
XR1 X r1 VSS sky130_fd_pr__res_xhigh_po_1p41 L={vi_rl*rtc}
XR2 r1 r2 VSS sky130_fd_pr__res_xhigh_po_1p41 L={vi_rl*rtc}
XR3 r2 r3 VSS sky130_fd_pr__res_xhigh_po_1p41 L={vi_rl*rtc}
XR4 r3 VSS VSS sky130_fd_pr__res_xhigh_po_1p41 L={vi_rl*rtc}
.ends bias_vi
