# The rival handed over as adimpa_top, and why (the checker and the reports read this).
set chosen adimpa_b
set chosen_reason {B (cascoded; its NMOS cascodes are the switches, with charge-balance dummies on the
bias line; its PMOS switches sit at the output end, so an idle PMOS stack's channels stay
behind its open switch; two small PMOS keepers hold its outputs at VDD while the bridge is off)
meets every transistor-level row over the short form's conditions on the schematic but the
untrimmed absolute gain and the settling tail into electrode cable capacitance (ring_decay),
both on the list of figures not yet met (spec/unmet.tcl). Its pulled output holds 23-26 fF on
the schematic and 0.15-0.21 pF extracted (make out-caps) against the 1.59 pF that 1 MOhm at
100 kHz allows. A (simple): the 3rd harmonic of the 18/30/42 sum is about -35 dBc (each
switching edge kicks the shared bias line), its edges do not settle within a microsecond and
its 5 uA half-periods at 1 MHz are 63 % off. C (steered): clean spectrum and the fastest
edges, but every idle source still burns its current, so it fails standby (about 225 uA) and
the supply-current ratio (about 39x) by design. A and C keep their PMOS switches at the rail
and no keepers: their idle PMOS sources hang about 4.7 pF on the pulled output (hand analysis,
reports/milestone1.md) and |Zout(100 kHz)| is 0.05-0.06 MOhm with Re(Zout) negative. The
output-end switch would take that capacitance to about 18 fF and leave |Zout| to Rout (A 8 MOhm,
C 104 MOhm at typical); by the hand analysis only, not simulated, and it would not mend A's
3rd harmonic and edges (bias-line kicks on its NMOS side) or C's standby. Keepers would start
their edges from the on-state common mode as they do B's (B's 5 uA edge out of the off state:
80-118 ns extracted without them, 38-46 ns with them); not simulated on A or C. Bias: bias_vin
(op-amp V-to-I with the linear-region NMOS), whose NMOS cancels res_xhigh_po's negative body
tempco (reports/biases.md: 0.8 % drift 0..40 C against 6.4 % without it); VCN, which the
cascode gates draw their switching charge from, comes from a flipped voltage follower. After
extraction B misses one row the schematic meets, on the list: Re(Zout) (the outputs couple a
few fF into the reference line VBP, and VCN's buffer is damped for the schematic's
parasitics). Every rival's layout is within the 0.06 mm2 area (make area).}
