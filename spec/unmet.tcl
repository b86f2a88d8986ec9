# The list of figures not yet met: the one place a miss may stand. The checker
# (verify/check.tcl, through verify/unmet.tcl) prints a listed miss and does not fail it;
# it fails a miss that is not here, an entry whose row now meets its limit (stale), and a
# listed row that measures worse than its entry says. make test and make check print
# this list at the end of every run, and the README's status shows it
# (tclsh verify/unmet.tcl readme). No release is cut while it holds a row.
#
# One entry per row and cell:
#   entry ROW -cell CELL -worst FIGURE -cond CONDITION -target "MAKE TARGET" -closes "WHAT CLOSES IT"
# CELL is the chosen rival as the checker names it (adimpa_b, or adimpa_b@pex for the
# extracted column of make pex-check), or 'flow' for a project row (ci_time). FIGURE is the
# worst the named make target measured, in the row's unit, at CONDITION.

# ---- the chosen rival's schematic (make sim, the short form; make check holds it)
entry gain_abs -cell adimpa_b -worst 21.72 -cond ll/5.0V/0C -target "make sim" \
    -closes "issue 16: centre the gain (+6.5 % at tt) and add a one-point trim; the ll/hh resistor corners and the body tempco stay untrimmed"
entry amp_abs -cell adimpa_b -worst 21.73 -cond ll/5.0V/0C -target "make sim" \
    -closes "issue 16: the absolute error is the gain's (the relative row amp_err passes): centred gain and trim"
entry zout_100k -cell adimpa_b -worst 0.05528 -cond ll/5.0V/0C -target "make sim" \
    -closes "issue 14: bias lines the output swing cannot move, stiff cascode gates, a common-mode loop"
entry zout_re -cell adimpa_b -worst -126400 -cond hh/3.0V/40C -target "make sim" \
    -closes "issue 14: Re(Zout) < 0 from about 250 Hz to 300 kHz at every setting (the filtered bias lines carry the swing across the bridge)"
entry edge_5u -cell adimpa_b -worst 998.3 -cond hh/3.0V/40C -target "make sim" \
    -closes "issue 14: the 5 uA turn-on overshoots about 40 % and creeps back over a microsecond while the output common mode drifts; a common-mode loop"
entry edge_100u -cell adimpa_b -worst 76.28 -cond sf/3.3V/27C -target "make sim" \
    -closes "issue 14: the 100 uA turn-on has a wrong-polarity spike and an overshoot past 110 %; a cascode bias that switching cannot kick"
entry settle_1m_5u -cell adimpa_b -worst 9.904 -cond sf/5.0V/40C -target "make sim" \
    -closes "issue 14: half-period means run high while the output common mode drifts (0.7 V in 6 us); a common-mode loop"
entry settle_1m_100u -cell adimpa_b -worst 9.733 -cond ll/5.0V/40C -target "make sim" \
    -closes "issue 14: as settle_1m_5u"
entry ring_decay -cell adimpa_b -worst 3887 -cond ff/5.0V/40C -target "make sim" \
    -closes "issue 14: no ringing (ring_sustained 0), but a common-mode tail of 2-4 us into the cable capacitances (e2, e3) at 100 uA; a common-mode loop"

# ---- the chosen rival's extracted layout (C netlist; make pex-test, set pex; make pex-check)
entry zout_100k -cell adimpa_b@pex -worst 0.0613 -cond ll/5.0V/0C -target "make pex-test" \
    -closes "issue 14: as on the schematic"
entry zout_re -cell adimpa_b@pex -worst -436700 -cond tt/3.3V/27C -target "make pex-test" \
    -closes "issue 14: as on the schematic"
entry edge_5u -cell adimpa_b@pex -worst 999.6 -cond sf/5.0V/0C -target "make pex-test" \
    -closes "issue 14: as on the schematic"
entry edge_100u -cell adimpa_b@pex -worst 498.1 -cond hh/3.0V/40C -target "make pex-test" \
    -closes "issue 14: the 1 MHz reversals do not settle within their 500 ns (the level sags period by period, below); the steps deck's turn-ons take 48-57 ns"
entry settle_1m_5u -cell adimpa_b@pex -worst 6.907 -cond sf/5.0V/0C -target "make pex-test" \
    -closes "issue 14: as on the schematic"
entry settle_1m_100u -cell adimpa_b@pex -worst 54.95 -cond sf/5.0V/0C -target "make pex-test" \
    -closes "issue 14: on the layout the 100 uA level sags every 1 MHz period (111 -> 49 uA over 6 us at sf/5.0 V/0 C, 110 -> 72 uA at tt) while the output common mode climbs to 4.9 V: switching charge the bias cannot restore at 1 MHz; a cascode bias that no switching event can kick"
entry ring_decay -cell adimpa_b@pex -worst 3230 -cond sf/5.0V/0C -target "make pex-test" \
    -closes "issue 14: as on the schematic"

