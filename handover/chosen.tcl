# The rival handed over as adimpa_top, and why (the checker and the reports read this).
set chosen adimpa_b
set chosen_reason {B (cascoded; its NMOS cascodes are the switches, with charge-balance dummies on the
bias line) is the only rival that meets every transistor-level row at typical and the extreme
corners. A (simple): its precision sources see up to 4.9 V drain-source at 5.0 V, where the
model's impact-ionisation current drops Rout under 1 MOhm, and each switching edge kicks the
shared bias line, so the 3rd harmonic of the 18/30/42 sum is about -35 dBc and the 5 uA edge
about 80 ns. C (steered): clean spectrum and the fastest edges, but every idle source still burns
its current, so it fails standby (about 240 uA) and the supply-current ratio (about 39x) by design.
Bias: bias_vin (op-amp V-to-I with the linear-region NMOS), whose NMOS cancels res_xhigh_po's
negative body tempco (reports/biases.md: 0.8 % drift 0..40 C against 6.4 % without it).
After extraction B keeps every row the post-layout table re-runs (make pex-check,
reports/comparison.md): its cascode gates rise through long PMOS switches, which cancels the pulse
widening that the inner nodes of its NMOS sources add (README Status). Every rival's layout is
within the 0.06 mm2 area (make area).}
