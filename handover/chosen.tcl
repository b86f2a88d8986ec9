# The rival handed over as adimpa_top, and why (the checker and the reports read this).
set chosen adimpa_b
set chosen_reason {B (cascoded; its NMOS cascodes are the switches, with charge-balance dummies on the
bias line) misses only rows that every rival misses at typical already and that the list of
figures not yet met names (spec/unmet.tcl): the bridge's open output common mode (edges against
the DC levels, the 1 MHz square wave, Zout at 100 kHz and its real part, settling into
electrodes) and the untrimmed absolute gain. It meets every other transistor-level row over
the short form's conditions. A (simple): the 3rd harmonic of the 18/30/42 sum is about -35 dBc
(each switching edge kicks the shared bias line), its edges do not settle within a microsecond
and its 5 uA half-periods at 1 MHz are 63 % off. C (steered): clean spectrum and the fastest
edges, but every idle source still burns its current, so it fails standby (about 225 uA) and
the supply-current ratio (about 39x) by design. Bias: bias_vin (op-amp V-to-I with the
linear-region NMOS), whose NMOS cancels res_xhigh_po's negative body tempco (reports/biases.md:
0.8 % drift 0..40 C against 6.4 % without it). After extraction B keeps the rows the schematic
meets (make pex-check), but its 100 uA level sags period by period in the 1 MHz square wave
(spec/unmet.tcl). Every rival's layout is within the 0.06 mm2 area (make area).}
