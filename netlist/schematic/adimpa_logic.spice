* adimpa_logic: code gating for the four source groups.
* For every code input X (C1..C6, C1I..C6I): ENBX = NAND(X, not OFF), ENX = not ENBX.
* NMOS switches take ENx (high = on), PMOS switches take ENBx (low = on); OFF high
* forces every switch open, which is the bridge's off (third) state. OFFB (not OFF) is a
* port too: rival B's off-state keepers take it (high = bridge on, keepers off).
* Sizes from params.spice (lg_*), written by analysis/hand.tcl.
.subckt adimpa_logic VDD VSS OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I
+ EN1 EN2 EN3 EN4 EN5 EN6 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6
+ ENI1 ENI2 ENI3 ENI4 ENI5 ENI6 ENBI1 ENBI2 ENBI3 ENBI4 ENBI5 ENBI6 OFFB
* OFFB = not OFF
XPOFF OFFB OFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNOFF OFFB OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
* code C1
XPA1 ENB1 C1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XPB1 ENB1 OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNA1 ENB1 C1 m1 VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XNB1 m1 OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XPI1 EN1 ENB1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNI1 EN1 ENB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
* code C2
XPA2 ENB2 C2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XPB2 ENB2 OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNA2 ENB2 C2 m2 VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XNB2 m2 OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XPI2 EN2 ENB2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNI2 EN2 ENB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
* code C3
XPA3 ENB3 C3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XPB3 ENB3 OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNA3 ENB3 C3 m3 VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XNB3 m3 OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XPI3 EN3 ENB3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNI3 EN3 ENB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
* code C4
XPA4 ENB4 C4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XPB4 ENB4 OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNA4 ENB4 C4 m4 VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XNB4 m4 OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XPI4 EN4 ENB4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNI4 EN4 ENB4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
* code C5
XPA5 ENB5 C5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XPB5 ENB5 OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNA5 ENB5 C5 m5 VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XNB5 m5 OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XPI5 EN5 ENB5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNI5 EN5 ENB5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
* code C6
XPA6 ENB6 C6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XPB6 ENB6 OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNA6 ENB6 C6 m6 VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XNB6 m6 OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XPI6 EN6 ENB6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNI6 EN6 ENB6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
* code C1I
XPA1I ENBI1 C1I VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XPB1I ENBI1 OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNA1I ENBI1 C1I m1I VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XNB1I m1I OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XPI1I ENI1 ENBI1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNI1I ENI1 ENBI1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
* code C2I
XPA2I ENBI2 C2I VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XPB2I ENBI2 OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNA2I ENBI2 C2I m2I VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XNB2I m2I OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XPI2I ENI2 ENBI2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNI2I ENI2 ENBI2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
* code C3I
XPA3I ENBI3 C3I VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XPB3I ENBI3 OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNA3I ENBI3 C3I m3I VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XNB3I m3I OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XPI3I ENI3 ENBI3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNI3I ENI3 ENBI3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
* code C4I
XPA4I ENBI4 C4I VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XPB4I ENBI4 OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNA4I ENBI4 C4I m4I VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XNB4I m4I OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XPI4I ENI4 ENBI4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNI4I ENI4 ENBI4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
* code C5I
XPA5I ENBI5 C5I VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XPB5I ENBI5 OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNA5I ENBI5 C5I m5I VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XNB5I m5I OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XPI5I ENI5 ENBI5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNI5I ENI5 ENBI5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
* code C6I
XPA6I ENBI6 C6I VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XPB6I ENBI6 OFFB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNA6I ENBI6 C6I m6I VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XNB6I m6I OFFB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
XPI6I ENI6 ENBI6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W={lg_wp} L={lg_l}
XNI6I ENI6 ENBI6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W={lg_wn} L={lg_l}
.ends adimpa_logic
