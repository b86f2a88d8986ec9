# The list of what is not yet met or built: the one place a miss may stand. The checker
# (verify/check.tcl), the unit-test runner (tests/all.tcl) and make test's closing print
# read it through verify/unmet.tcl, which says how each kind is judged. make test and
# .ci/run print it at the end of every run, the README's status and the datasheet show it
# (tclsh verify/unmet.tcl readme). It is empty only when everything is built and met; no
# release is cut while it holds an entry.
#
# Four kinds of entry; each says in words what closes it:
#   miss ROW -cell CELL -worst FIGURE -cond CONDITION -target "MAKE TARGET" -closes "..."
#       a row measured past its limit. CELL is the chosen rival as the checker names it
#       (adimpa_b, or adimpa_b@pex for the extracted column), or 'flow' for a project row
#       (ci_time, ci_margin). FIGURE is the worst the target measured, in the row's unit, at CONDITION.
#   unmeasured NAME -rows {ROW ..} -cell CELL -conds SET ?-mc 1? -target "..." -closes "..."
#       rows not measured where the specification asks (a view, a condition set of
#       spec/spec.tcl, a rival): stale once CELL's results hold every row at every condition.
#   unbuilt NAME -what "..." (-cell CELL | -fault FAULT) -closes "..."
#       a cell, option or planted fault not built yet: stale once the cell exists with its
#       rows passing, or the run's checks hold the planted fault caught.
#   failing TEST -file tests/NAME.test -closes "..."
#       a test case that fails: it stays in the suite and here, and does not fail CI.

# ---- the chosen rival's schematic (make sim, the short form; make check holds it)
miss gain_abs -cell adimpa_b -worst 21.83 -cond ll/5.0V/0C -target "make sim" \
    -closes "a centred full-scale gain (+6.5 % at tt: the hand analysis must predict it and the sizes move) and the trim of the 40 uA weight for the resistor corners (ll/hh +/-15 %) and the supply slope"
miss amp_abs -cell adimpa_b -worst 21.83 -cond ll/5.0V/0C -target "make sim" \
    -closes "as gain_abs: the absolute error is the gain's (the relative row amp_err passes); a centred gain and the trim of the 40 uA weight"
miss ring_decay -cell adimpa_b -worst 2051 -cond ll/5.0V/0C -target "make sim" \
    -closes "no ringing (ring_sustained 0), but a tail of 1.8-2.1 us into e2's cable capacitances at 100 uA (e3: 0.5-1.2 us; 3.8 us before the off-state keepers parked the outputs at VDD): bias lines that recover within a level"

# ---- the chosen rival's extracted layout (C netlist; make pex-test, set pex; make pex-check)
miss gain_abs -cell adimpa_b@pex -worst 21.85 -cond ll/5.0V/0C -target "make pex-test" \
    -closes "as on the schematic (21.83 %): the absolute gain is the bias resistor's, which extraction does not move; a centred gain and the trim of the 40 uA weight"
miss amp_abs -cell adimpa_b@pex -worst 21.85 -cond ll/5.0V/0C -target "make pex-test" \
    -closes "as gain_abs: the absolute error is the gain's; a centred gain and the trim of the 40 uA weight"
miss zout_re -cell adimpa_b@pex -worst -6389 -cond tt/3.3V/27C -target "make pex-test" \
    -closes "Re(Zout) negative on the layout only (the schematic's stays >= 2.4 kOhm), between 13 kHz and 10 MHz: the outputs couple to the PMOS reference line VBP (OUTP 3.4 fF, OUTN 1.5 fF, and 12.6 fF from the sources of OUTN's PMOS switches in the PMOS region), and VBP carries the difference into every mirror (XMPC, VBN, VBNF). Those capacitors removed from a scratch copy of the extracted netlist leave -12.5 kOhm at tt (1 MHz, 100 uA), and with VCN also held by 1 nF -0.17 kOhm (10 MHz): VBP routed away from the outputs, and VCN's buffer and the mirror lines made stiff for the layout's parasitics (the next issue: bias lines the output swing cannot move)"
miss ring_decay -cell adimpa_b@pex -worst 2126 -cond ll/5.0V/0C -target "make pex-test" \
    -closes "no ringing (ring_sustained 0), but a tail of 1.9-2.1 us into e2's cable capacitances at 100 uA (e3: 0.5-1.2 us; 3.8 us before the off-state keepers parked the outputs at VDD): bias lines that recover within a level"

# ---- rows not measured where the specification asks
# every row a transistor-level bench measures (the layout's area row is measured on every rival)
set bench_rows {range amp_err gain_abs amp_abs asym rout zout_100k zout_re compliance edge_5u edge_100u
    settle_1m_5u settle_1m_100u ring_decay ring_sustained supply_ratio standby noise_5u noise_100u
    fft_h3 fft_h5 startup}
# "the checker prints each measured figure ... for all three rivals"; CI holds "typical and at
# least two extreme corners, plus a short fixed-seed Monte Carlo": make test runs rivals A
# and C at typical only (SIM_OTHERS_MODE=typ) and the Monte Carlo on the chosen rival only
foreach {r R} {a A c C} {
    unmeasured rival_${r}_corners -rows $bench_rows -cell adimpa_$r -conds short -mc 1 \
        -target "make sim SIM_OTHERS_MODE=short; make mc-short MC_CELLS=adimpa_$r" \
        -closes "rival $R's short form at the extreme corners and its short Monte Carlo in make test"
}
# "each layout ... meets its figures after parasitic extraction": make test runs every bench
# on rivals A and C's extracted netlists at typical only (verify/pex.mk, pex-rivals-table)
foreach {r R} {a A c C} {
    unmeasured rival_${r}_extracted -rows $bench_rows -cell adimpa_$r@pex -conds pex \
        -target "make pex-check PEX_CELLS=adimpa_$r" \
        -closes "rival $R's post-layout table at the extreme corners of set pex in make test (it runs at typical)"
}

# ---- cells, options and planted faults not built yet
# the statement's options for the next release
unbuilt response_buffer -cell adimpa_rbuf -what "the response buffer (option for the next release)" \
    -closes "a response buffer cell drawn, sized by hand analysis, simulated against rows of its own in spec/spec.tcl and laid out clean in DRC and LVS"
unbuilt sync_demodulator -cell adimpa_demod -what "the synchronous demodulator front end (option for the next release)" \
    -closes "a synchronous demodulator front-end cell, with rows of its own, simulated and laid out clean"
unbuilt xspice_sequencer -cell adimpa_seq -what "an XSPICE sequencer for the c1..c6 codes (option for the next release)" \
    -closes "an XSPICE digital model that steps C1..C6/C1I..C6I through the 18/30/42 degree sums, driving the block in the FFT bench in place of the PWL sources, with its codes checked against stimuli/"
unbuilt trim_40u -cell adimpa_trim -what "a trim of the 40 uA weight (option for the next release)" \
    -closes "a trim cell for the 40 uA weight (and the full scale through it) whose step and range the hand analysis sets from the resistor corners and the supply slope, measured over corners"
unbuilt sg13g2_port -cell adimpa_top_sg13g2 -what "a port of the block to SG13G2 (option for the next release)" \
    -closes "the chosen block redrawn on ihp-sg13g2 (the kit on this machine), simulated against the same table and laid out clean in its DRC and LVS"
# faults CI must plant so that LVS alone proves what it claims (the project's sign-off rules)
unbuilt model_fault_kq -fault "model fault kqp5 2.5 kqp100 2.5 kqn5 2.5 kqn100 2.5: fft h3" -what "model fault: the turn-on charge x2.5, caught on the model check's h3 row" \
    -closes "with the off-state keepers the fit finds a turn-on charge at both codes (5 uA: 14.4 / 13.4 ns x I, 100 uA: 2.4 / 4.2 ns x I, p / n), and the fault moves the model's h3 from -51.9 to -42.6 dBc, 14.8 dB from the layout's -57.4 dBc at typical, but both stay under the -40 dBc floor, where the row passes on that clause alone: a fault the h3 row's 3 dB clause can see (a larger charge or the clause's floor argued from the model's accuracy), then the fault caught"
unbuilt lvs_w_just_past -fault lvs_w_just_past -what "LVS fault: one device's W (or L) just past the LVS setup's 1 % tolerance" \
    -closes "a damaged copy with one unmerged device 1.1 % wide (and one 0.9 %, which must pass) that LVS alone fails, reading every subcell's property errors"
unbuilt lvs_ports_swapped -fault lvs_ports_swapped -what "LVS fault: two ports swapped in the subcircuit line" \
    -closes "a damaged copy with two ports of the top cell's .subckt line swapped (OUTP/OUTN, C1/C1I) that LVS alone fails, by comparing the port order of the layout's and the schematic's subcircuit lines"

