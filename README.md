# Adimpa: bio-impedance excitation current source for SKY130

An excitation current source IP block for an implantable tissue-impedance monitor:
twelve NMOS and twelve PMOS switched current sources (weights 5, 5, 10, 20, 20, 40 uA,
codes C1..C6 for positive and C1I..C6I for negative current), one H-bridge with an off
state (OFF), and the bias that sets Vbiasn/Vbiasp from a 1.2 V reference (VREF). Output
5..100 uA in 5 uA steps, for shortened multilevel square waves (sums of the 18, 30 and
42 degree shortened three-level waves). Devices: sky130_fd_pr nfet_g5v0d10v5,
pfet_g5v0d10v5, res_xhigh_po, cap_mim_m3_1, from `$PDK_ROOT/sky130A`.

## Two commands on a fresh machine (kind `chip`)

    make          # characterise the chosen rival (short form of every bench) and print its table
    make test     # what CI runs (.ci/run): unit tests, stimuli, every bench on all rivals,
                  # Monte Carlo, layout DRC/LVS, and the checker

Both call `make setup`, which checks ngspice, magic, netgen, klayout, xschem, openvaf,
tclsh (with tcltest) and `$PDK_ROOT/sky130A` (default `/opt/pdk`), installs what Debian
packages can supply, and names whatever is still missing. Everything generated goes
under `build/` (ignored).

`make test` runs its stages one by one (`scripts/stages.sh`), prints each stage's time as
it ends and a table at the end: setup, kit, params-check, unit, stimuli, layout-check (Magic
and KLayout DRC, LVS of every cell), query (guard rings and dummies of every rival), sim (every
bench on the chosen rival at the short form's conditions -- typical and the conditions the
full sweep found worst, `spec/spec.tcl` set `short` -- on the other two rivals at typical
only, and the short Monte Carlo on the chosen rival; `make sim SIM_OTHERS_MODE=short`
or `make corners` for the rest), area, check-layout (the checker, gated on the chosen rival,
and the layout's area row on every rival), pex-test
(extraction of every rival and bias rival, the operating-point smoke test, the bias bench
on the extracted bias cells, every bench on the chosen rival's extracted netlist at the
conditions of set `pex`, dc and compliance included: schematic beside extracted, gated on
every extracted row; and every bench on rivals A and C's extracted netlists at typical,
beside their schematics, not judged, but a row without a number fails; the capacitance on
each output, `bench/out_caps.tcl`: the schematic's held to the hand analysis within 2x, every
pulled output within the 1.59 pF that 1 MOhm at 100 kHz allows), handover-check
(symbol, LEF, Verilog-A model against the extracted layout, datasheet, each with planted
faults) and faults (planted spec, DRC, LVS and layout-query faults). Within a stage the
benches, cells and checks run side by side (`make -j`); the timing shim
(`scripts/timed/_timed`, first on PATH) lets at most `JOBS` ngspice, Magic, netgen and
KLayout runs go at once and records each run's wall time and deck or cell
(`build/times/<stage>.tsv`). Last, whether the stages passed or not (`make test-summary`),
it prints where the time went (the ten slowest runs, the largest deck folders, each stage's
wall time beside its runs' summed time: `verify/times.tcl`), the list of what is not yet met
or built (below), judged against the run, and ends with the line `N passed, M failed`.

Every check records its verdict as it decides, in the ledger of its stage
(`build/checks/<stage>.tsv`, `verify/ledger.tcl`): each unit test, each gated row of the
chosen rival per view (schematic, extracted), each DRC (Magic, KLayout) and LVS per cell,
each layout query, each extraction and its smoke test, each hand-over check and each planted
fault (caught: passed). Each stage's own exit status is a check too. A stage that never ran,
a stage whose checks recorded nothing, a garbled ledger line and a missing verdict each count
as a failed check. A miss that stands on the list is counted apart as "listed", not as
failed. `.ci/run` runs the stages, holds its own wall time against the project rows
`ci_time` (the statement's 60 min, on any core count) and `ci_margin` (45 min when it runs
on 2 cores: a quarter to spare for a slow shared machine), each a check of its own, then
prints the list and the count; it exits non-zero if any check failed.

CI on 2 cores: 1945 s (32.4 min, f155f42: the off-state keepers), one fresh-clone run
(`572 passed, 0 failed`); 1589 s for eaf46dc (the design before the keepers, `571 passed, 0
failed`); 2085 s (34.8 min, 0431187: the PMOS switches at the output end, VCN's buffer),
one fresh-clone run (`571 passed, 0 failed`); 2150 s for e7222e5 (the same design before a
dead-code cut and one more unit test, `570 passed, 0 failed`); 2270 s for 2ba20c7 (the same without b_kd 0.30,
`569 passed, 0 failed`). The two Monte Carlo decks took 60-98 s each in these five runs (32-36 s
for 34e729f; not yet traced). Before this design: 2037 s (34.0 min, 34e729f), the median of three runs, each a fresh clone,
empty HOME, `taskset -c 0,1 bash .ci/run`, one run at a time: 1768 s and 2037 s for 34e729f
(`543 passed, 0 failed`), 2226 s for 72a5921 (`540 passed, 2 failed`: the two failures were
the stale list entry of row `ci_time`, which that run met, removed since; the flow's decks are
the same). Before the cuts the same stages took 3761 s for ae16b50 (the flow of 8c353da with the
timing shim; 4853, 4146 and 3783 s for the three runs of that flow before, median 4146 s).

| stage | setup | kit | params-check | unit | stimuli | layout-check | query | sim | area | check-layout | pex-test | handover-check | faults | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| s (f155f42) | 0 | 2 | 0 | 17 | 0 | 48 | 2 | 715 | 0 | 0 | 746 | 170 | 245 | 1945 |
| s (eaf46dc) | 0 | 2 | 0 | 14 | 0 | 41 | 2 | 602 | 0 | 0 | 582 | 130 | 216 | 1589 |
| s (0431187) | 0 | 5 | 0 | 19 | 1 | 48 | 3 | 787 | 0 | 0 | 766 | 163 | 293 | 2085 |
| s (e7222e5) | 0 | 2 | 0 | 23 | 0 | 61 | 3 | 829 | 0 | 0 | 812 | 152 | 268 | 2150 |
| s (2ba20c7) | 0 | 2 | 0 | 21 | 1 | 63 | 3 | 899 | 0 | 0 | 845 | 163 | 273 | 2270 |
| s (34e729f) | 0 | 3 | 0 | 27 | 1 | 72 | 4 | 822 | 0 | 0 | 794 | 133 | 181 | 2037 |
| s (34e729f) | 0 | 3 | 0 | 25 | 1 | 69 | 4 | 719 | 0 | 0 | 685 | 115 | 147 | 1768 |
| s (72a5921) | 0 | 3 | 0 | 23 | 1 | 69 | 4 | 817 | 1 | 0 | 948 | 167 | 193 | 2226 |
| s (ae16b50) | 0 | 28 | 0 | 5 | 0 | 125 | 4 | 1829 | 0 | 0 | 1140 | 364 | 266 | 3761 |

Since 72a5921 the pex-test stage does more than at ae16b50: it runs the dc and compliance benches on the chosen
rival's extracted netlist and every bench on rivals A and C's at typical. Where the time went
(`make test` prints this at its end; `tclsh verify/times.tcl readme build/times`):

After, 34e729f (the 2037 s run): 582 tool runs timed, 3891 s summed (runs overlap on the cores); the stages took 2037 s of wall time.

| rank | seconds | share | stage | tool | deck or cell |
|---:|---:|---:|---|---|---|
| 1 | 47.6 | 1.2 % | handover-check | ngspice | `build/handover/model/fit_layout/bench/edge/adimpa_b/typ_100u.sp` |
| 2 | 37.5 | 1.0 % | handover-check | ngspice | `build/handover/model/fit_layout/bench/edge/adimpa_b/typ_5u.sp` |
| 3 | 36.3 | 0.9 % | sim | ngspice | `build/bench/mc/adimpa_b/job0.sp` |
| 4 | 35.7 | 0.9 % | sim | ngspice | `build/bench/fft/adimpa_b/ll_5.0V_0C.sp` |
| 5 | 32.9 | 0.8 % | pex-test | ngspice | `build/pex/run/bench/fft/adimpa_b/hh_3.0V_40C.sp` |
| 6 | 32.4 | 0.8 % | pex-test | ngspice | `build/pex/run/bench/fft/adimpa_b/ll_5.0V_0C.sp` |
| 7 | 32.1 | 0.8 % | sim | ngspice | `build/bench/mc/adimpa_b/job1.sp` |
| 8 | 32.0 | 0.8 % | sim | ngspice | `build/bench/fft/adimpa_b/tt_3.3V_27C.sp` |
| 9 | 30.7 | 0.8 % | pex-test | ngspice | `build/pex/run/bench/edge/adimpa_b/tt_3.3V_27C_5u_square.sp` |
| 10 | 29.8 | 0.8 % | pex-test | ngspice | `build/pex/run/bench/edge/adimpa_b/ll_5.0V_0C_100u_square.sp` |

| runs | seconds | share | deck folder (tool) |
|---:|---:|---:|---|
| 27 | 432 | 11.1 % | `ngspice build/bench/edge/adimpa_b` |
| 20 | 371 | 9.5 % | `ngspice build/pex/run/bench/edge/adimpa_b` |
| 30 | 298 | 7.7 % | `ngspice build/bench/electrode/adimpa_b` |
| 24 | 251 | 6.4 % | `ngspice build/pex/run/bench/electrode/adimpa_b` |
| 19 | 179 | 4.6 % | `klayout sky130A_mr.drc` |
| 5 | 143 | 3.7 % | `ngspice build/bench/fft/adimpa_b` |
| 4 | 123 | 3.1 % | `ngspice build/pex/run/bench/fft/adimpa_b` |
| 18 | 95 | 2.4 % | `magic extract.tcl` |
| 2 | 85 | 2.2 % | `ngspice build/handover/model/fit_layout/bench/edge/adimpa_b` |
| 5 | 74 | 1.9 % | `ngspice build/pex/run/bench/edge/adimpa_c` |

Before, ae16b50: 496 tool runs timed, 6461 s summed (runs overlap on the cores); the stages took 3761 s of wall time.

| rank | seconds | share | stage | tool | deck or cell |
|---:|---:|---:|---|---|---|
| 1 | 226.7 | 3.5 % | sim | ngspice | `build/bench/mc/adimpa_b/job0.sp` |
| 2 | 221.0 | 3.4 % | sim | ngspice | `build/bench/mc/adimpa_b/job1.sp` |
| 3 | 103.8 | 1.6 % | handover-check | ngspice | `build/handover/model/fit_layout/bench/edge/adimpa_b/typ_5u.sp` |
| 4 | 97.3 | 1.5 % | handover-check | ngspice | `build/handover/model/fit_layout/bench/edge/adimpa_b/typ_100u.sp` |
| 5 | 54.5 | 0.8 % | pex-test | ngspice | `build/pex/run/bench/fft/adimpa_b/ll_5.0V_0C.sp` |
| 6 | 49.6 | 0.8 % | pex-test | ngspice | `build/pex/run/bench/fft/adimpa_b/tt_3.3V_27C.sp` |
| 7 | 48.5 | 0.8 % | handover-check | ngspice | `build/handover/model/compare/ref/bench/fft/adimpa_b/typ.sp` |
| 8 | 46.8 | 0.7 % | sim | ngspice | `build/bench/fft/adimpa_b/sf_5.0V_0C.sp` |
| 9 | 43.0 | 0.7 % | pex-test | ngspice | `build/pex/run/bench/fft/adimpa_b/hh_3.0V_40C.sp` |
| 10 | 42.5 | 0.7 % | pex-test | ngspice | `build/pex/run/bench/fft/adimpa_b/sf_5.0V_0C.sp` |

The cuts (`reports/ci_cuts.md` holds each against the figures it could move, run before
against run after): every deck reads one section of the kit's library (ngspice read the
includes of all 19 sections of the kit's `.lib` file, 7 s a run); the operating points of
many states come from one DC sweep, not an `op` each; the KLU solver runs the fft, tissue and
electrode transients; benches, extractions, layout checks, planted faults and hand-over checks
run side by side, at most `JOBS` tool runs at once; each cell is extracted once a run; at the
short form's extra conditions the edge bench runs only the decks of the rows they hold; the
model's edge deck leads 0.3 us, not 2 us, in the bridge-off state.

## Status (read before use)

Not releasable: the list of what is not yet met or built (`spec/unmet.tcl`) holds entries
of four kinds: **miss**, a row measured past its limit; **unmeasured**, rows not measured
where the specification asks (a view, a condition set, a rival); **unbuilt**, a cell, option
or planted fault not built yet (the statement's five options for the next release stand
here); **failing**, a test case that fails (it stays in the suite, and does not fail CI).
`make test`, `make check` and `.ci/run` print it at the end of every run. A miss on it is
printed and does not fail; a miss not on it fails, and so does an entry whose row now passes,
whose rows are now measured, whose cell or fault is now built, or whose test now passes
("stale"), and a miss that measures worse than listed. The list as it stands (`tclsh
verify/unmet.tcl readme`):

<!-- unmet: made by 'tclsh verify/unmet.tcl readme' from spec/unmet.tcl; tests/unmet.test holds it current -->
| kind | entry | cell, view or file | limit | listed worst (condition) or what | measured by | closed by |
|---|---|---|---|---|---|---|
| miss | gain_abs | adimpa_b | <= 5.0 % | 21.83 (ll/5.0V/0C) | `make sim` | a centred full-scale gain (+6.5 % at tt: the hand analysis must predict it and the sizes move) and the trim of the 40 uA weight for the resistor corners (ll/hh +/-15 %) and the supply slope |
| miss | amp_abs | adimpa_b | <= 5.0 % | 21.83 (ll/5.0V/0C) | `make sim` | as gain_abs: the absolute error is the gain's (the relative row amp_err passes); a centred gain and the trim of the 40 uA weight |
| miss | ring_decay | adimpa_b | <= 333 ns | 2051 (ll/5.0V/0C) | `make sim` | no ringing (ring_sustained 0), but a tail of 1.8-2.1 us into e2's cable capacitances at 100 uA (e3: 0.5-1.2 us; 3.8 us before the off-state keepers parked the outputs at VDD): bias lines that recover within a level |
| miss | gain_abs | adimpa_b@pex | <= 5.0 % | 21.85 (ll/5.0V/0C) | `make pex-test` | as on the schematic (21.83 %): the absolute gain is the bias resistor's, which extraction does not move; a centred gain and the trim of the 40 uA weight |
| miss | amp_abs | adimpa_b@pex | <= 5.0 % | 21.85 (ll/5.0V/0C) | `make pex-test` | as gain_abs: the absolute error is the gain's; a centred gain and the trim of the 40 uA weight |
| miss | zout_re | adimpa_b@pex | >= 0.0 kOhm | -6389 (tt/3.3V/27C) | `make pex-test` | Re(Zout) negative on the layout only (the schematic's stays >= 2.4 kOhm), between 13 kHz and 10 MHz: the outputs couple to the PMOS reference line VBP (OUTP 3.4 fF, OUTN 1.5 fF, and 12.6 fF from the sources of OUTN's PMOS switches in the PMOS region), and VBP carries the difference into every mirror (XMPC, VBN, VBNF). Those capacitors removed from a scratch copy of the extracted netlist leave -12.5 kOhm at tt (1 MHz, 100 uA), and with VCN also held by 1 nF -0.17 kOhm (10 MHz): VBP routed away from the outputs, and VCN's buffer and the mirror lines made stiff for the layout's parasitics (the next issue: bias lines the output swing cannot move) |
| miss | ring_decay | adimpa_b@pex | <= 333 ns | 2126 (ll/5.0V/0C) | `make pex-test` | no ringing (ring_sustained 0), but a tail of 1.9-2.1 us into e2's cable capacitances at 100 uA (e3: 0.5-1.2 us; 3.8 us before the off-state keepers parked the outputs at VDD): bias lines that recover within a level |
| unmeasured | rival_a_corners | adimpa_a | set short | rows range, amp_err, gain_abs, amp_abs, asym, rout, zout_100k, zout_re, compliance, edge_5u, edge_100u, settle_1m_5u, settle_1m_100u, ring_decay, ring_sustained, supply_ratio, standby, noise_5u, noise_100u, fft_h3, fft_h5, startup + Monte Carlo | `make sim SIM_OTHERS_MODE=short; make mc-short MC_CELLS=adimpa_a` | rival A's short form at the extreme corners and its short Monte Carlo in make test |
| unmeasured | rival_c_corners | adimpa_c | set short | rows range, amp_err, gain_abs, amp_abs, asym, rout, zout_100k, zout_re, compliance, edge_5u, edge_100u, settle_1m_5u, settle_1m_100u, ring_decay, ring_sustained, supply_ratio, standby, noise_5u, noise_100u, fft_h3, fft_h5, startup + Monte Carlo | `make sim SIM_OTHERS_MODE=short; make mc-short MC_CELLS=adimpa_c` | rival C's short form at the extreme corners and its short Monte Carlo in make test |
| unmeasured | rival_a_extracted | adimpa_a@pex | set pex | rows range, amp_err, gain_abs, amp_abs, asym, rout, zout_100k, zout_re, compliance, edge_5u, edge_100u, settle_1m_5u, settle_1m_100u, ring_decay, ring_sustained, supply_ratio, standby, noise_5u, noise_100u, fft_h3, fft_h5, startup | `make pex-check PEX_CELLS=adimpa_a` | rival A's post-layout table at the extreme corners of set pex in make test (it runs at typical) |
| unmeasured | rival_c_extracted | adimpa_c@pex | set pex | rows range, amp_err, gain_abs, amp_abs, asym, rout, zout_100k, zout_re, compliance, edge_5u, edge_100u, settle_1m_5u, settle_1m_100u, ring_decay, ring_sustained, supply_ratio, standby, noise_5u, noise_100u, fft_h3, fft_h5, startup | `make pex-check PEX_CELLS=adimpa_c` | rival C's post-layout table at the extreme corners of set pex in make test (it runs at typical) |
| unbuilt | response_buffer | cell adimpa_rbuf | - | the response buffer (option for the next release) | - | a response buffer cell drawn, sized by hand analysis, simulated against rows of its own in spec/spec.tcl and laid out clean in DRC and LVS |
| unbuilt | sync_demodulator | cell adimpa_demod | - | the synchronous demodulator front end (option for the next release) | - | a synchronous demodulator front-end cell, with rows of its own, simulated and laid out clean |
| unbuilt | xspice_sequencer | cell adimpa_seq | - | an XSPICE sequencer for the c1..c6 codes (option for the next release) | - | an XSPICE digital model that steps C1..C6/C1I..C6I through the 18/30/42 degree sums, driving the block in the FFT bench in place of the PWL sources, with its codes checked against stimuli/ |
| unbuilt | trim_40u | cell adimpa_trim | - | a trim of the 40 uA weight (option for the next release) | - | a trim cell for the 40 uA weight (and the full scale through it) whose step and range the hand analysis sets from the resistor corners and the supply slope, measured over corners |
| unbuilt | sg13g2_port | cell adimpa_top_sg13g2 | - | a port of the block to SG13G2 (option for the next release) | - | the chosen block redrawn on ihp-sg13g2 (the kit on this machine), simulated against the same table and laid out clean in its DRC and LVS |
| unbuilt | model_fault_kq | fault model fault kqp5 2.5 kqp100 2.5 kqn5 2.5 kqn100 2.5: fft h3 | - | model fault: the turn-on charge x2.5, caught on the model check's h3 row | - | with the off-state keepers the fit finds a turn-on charge at both codes (5 uA: 14.4 / 13.4 ns x I, 100 uA: 2.4 / 4.2 ns x I, p / n), and the fault moves the model's h3 from -51.9 to -42.6 dBc, 14.8 dB from the layout's -57.4 dBc at typical, but both stay under the -40 dBc floor, where the row passes on that clause alone: a fault the h3 row's 3 dB clause can see (a larger charge or the clause's floor argued from the model's accuracy), then the fault caught |
| unbuilt | lvs_w_just_past | fault lvs_w_just_past | - | LVS fault: one device's W (or L) just past the LVS setup's 1 % tolerance | - | a damaged copy with one unmerged device 1.1 % wide (and one 0.9 %, which must pass) that LVS alone fails, reading every subcell's property errors |
| unbuilt | lvs_ports_swapped | fault lvs_ports_swapped | - | LVS fault: two ports swapped in the subcircuit line | - | a damaged copy with two ports of the top cell's .subckt line swapped (OUTP/OUTN, C1/C1I) that LVS alone fails, by comparing the port order of the layout's and the schematic's subcircuit lines |
<!-- /unmet -->
<!-- /unmet -->
<!-- /unmet -->

- The benches measure what the specification means: edges against the DC operating
  points of the two codes, from the settled bridge-off state, with an overshoot past 110 %
  or a wrong-polarity excursion counted as not settled (`bench/edge.tcl`); the 1 MHz square
  wave's half-period charge against the DC level (`settle_1m_*`); the output impedance at
  the 100 kHz excitation and its real part from 1 kHz to 10 MHz (`bench/zout.tcl`, AC,
  Zout = -1/I - 102 Ohm, checked on known impedances by `-selftest 1`); three electrode
  loads (`bench/electrode.tcl`); the statement's absolute amplitude error (`amp_abs`) beside
  the relative one, and `gain_abs` at the statement's 5 % (`tests/spec.test` spec-9 fails
  if any row is looser than the figure the statement of work gives it).
- What they show on the chosen rival B: each PMOS switch sits at the output end of its stack,
  so an idle stack's channels stay behind its open switch and the pulled output holds 23-26
  fF on the schematic, 0.15-0.21 pF extracted (`make out-caps`, `bench/out_caps.tcl`,
  against the 1.59 pF that 1 MOhm at 100 kHz allows; the hand analysis's table is in
  `reports/milestone1.md`). VCN, which the cascode gates draw their switching charge from
  and never give back, comes from a flipped voltage follower: with the diode-fed VCN the
  extracted 100 uA level sagged 31.7 % over a 6 us square wave at 1 MHz. Two small PMOS
  keepers (0.42/4 um, gate OFFB) hold both outputs at VDD while the bridge is off, where the
  pushing stack's triode holds them when it is on; without them the open bridge's outputs
  drifted to 0.91 V and the first 5 uA edge out of it took 80-118 ns extracted. On the
  schematic over the short form (`make sim`): |Zout(100 kHz)| at least 50.7 MOhm, Re(Zout)
  at least 2.47 kOhm from 1 kHz to 10 MHz, edges 8-15 ns, 1 MHz half-periods within 1.5 %.
  Extracted (`make pex-test`, set pex): |Zout(100 kHz)| at least 7.58 MOhm, edge_5u 38-46 ns,
  edge_100u 26-39 ns, the 1 MHz half-periods within 4.1 % at 5 uA and 4.7 % at 100 uA, but
  Re(Zout) is negative (the outputs couple a few fF into the reference line VBP, and VCN's
  buffer is damped for the schematic's parasitics): on the list. Also open: the 2 us tail
  into electrode cable capacitance (`ring_decay`) and the absolute gain, 6.5 % high at
  typical and 21.8 % at ll/5.0 V/0 C (a centred gain and the 40 uA trim).
- The short form's conditions come from a full sweep of B (`make corners CORNER_CELLS=adimpa_b`,
  `reports/corners.md`): typical, ll/5.0 V/0 C, hh/3.0 V/40 C and sf/5.0 V/0 C for every
  bench, plus per bench the worst condition of a row those do not reach within 1 % of its
  limit (`spec/spec.tcl`, `short_extra`); `tests/spec.test` holds the report to the table.
- The 3rd harmonic of the 18/30/42 sum follows the pulse widening: the charge the sources'
  inner nodes draw from the output at turn-on plus a late turn-off. The cascode gates rise
  through one long PMOS each (L = `b_ltg`, analysis/hand.tcl), so the sources turn on later
  and the widening cancels (`make h3-study`); worst -51.6 dBc at sf/5.0 V/0 C on the schematic
  (h5 -59.8 dBc) and -43.0 dBc extracted (h5 -51.4 dBc), with the PMOS switches at the output
  end, VCN's buffer, b_kd 0.30 and the off-state keepers (-48.8 dBc on the schematic as first
  drawn).
- The FFT bench holds 50 us of settling before the analysed periods (the bias lines need
  about 35 us to reach the wave's periodic steady state; the bench fails when the analysed
  periods differ) and transforms bin averages of the load current (its integral), not point
  samples, which aliased the turn-on spikes.
- The Verilog-A model's 3rd harmonic is pessimistic: -51.9 dBc against the extracted layout's
  -57.4 dBc at typical (`make model-check` passes it on the "both under -40 dBc" clause). Its
  edge poles come from the worst 10-90 % edge (2.7 ns at 5 uA, 3.6 ns at 100 uA, on a 0.1 ns
  step); with the off-state keepers the fit finds a turn-on charge at both codes, but its
  planted fault (that charge x2.5) moves the model's h3 to -42.6 dBc, still under the floor
  where the row passes on the clause alone, so it is on the list (`model_fault_kq`).
- Area: every rival's layout is under the 0.06 mm2 limit (`make area`): the source arrays are
  stacked units (one finger of the long and one of the short device with a tap strip between,
  no ring per finger), the regions carry no ring where their tiles have theirs, the MiM caps
  lie over the PMOS devices, and the array's end dummies are short (layout/README.md).

## The design flow, by folder

| step | where | what |
|---|---|---|
| specification | `spec/spec.tcl` | the one table of limits: every row of the statement of work with its figure and requirement number, the limit (never looser than the statement's figure) and, where a definition was fixed or a row added, the reason; the condition sets each bench form runs (`typ`, `short` = CI, `pex`, `full`); the Monte Carlo run counts |
| not yet met or built | `spec/unmet.tcl` | the one list of what is not yet met or built, four kinds (miss, unmeasured, unbuilt, failing), each saying in words what closes it; the checker, the unit-test runner and make test's closing print judge it (`verify/unmet.tcl`) |
| checks run | `verify/ledger.tcl` | the ledger every check writes its verdict to (`build/checks/<stage>.tsv`) and the count `N passed, M failed` that `make test` and `.ci/run` end with |
| kit numbers | `analysis/kit_measure.tcl` -> `build/kit/kit.tcl` | KP, Vth, lambda, Cox, Pelgrom coefficients, xhigh_po sheet resistance and tempco, MIM C/area, measured by ngspice (`make kit`) |
| hand analysis | `analysis/hand.tcl`, `analysis/formulas.tcl` | sizes every rival, predicts every row, writes `netlist/schematic/params.spice` (`make params`, `make hand`) |
| cells (schematic netlists) | `netlist/schematic/<cell>.spice` | `adimpa_a` (simple), `adimpa_b` (cascoded, chosen), `adimpa_c` (steered), `adimpa_top` (= B), `adimpa_logic`, `bias_vi`, `bias_vin`, `bias_beta`; sizes only from `params.spice` |
| stimuli | `stimuli/*.tcl` -> `tests/cases/` | the 18/30/42 degree waves and their sums as PWL code sources, the ideal spectra |
| benches | `bench/<bench>.tcl` | dc, rout, zout (output impedance 1 kHz..10 MHz), out_caps (each output's capacitance at its operating voltage, against the hand analysis: `make out-caps`), compliance, supply, noise, edge (edges against the DC levels, the 1 MHz square wave), electrode (three electrode loads), fft, startup, psrr, tissue, mc, area, bias; results in `build/results/<cell>/<bench>.tsv`, the full sweep in `build/corners/results` |
| checker | `verify/check.tcl`, `verify/unmet.tcl` | holds results against the table and the list of what is not yet met or built, prints the rivals side by side and the list, writes `reports/rivals.md` |
| ngspice runs | `lib/ngspice.tcl`, `scripts/timed/` | every deck reads one section of the kit's library (`build/models/sky130.<section>.lib.spice`: the kit's lines, its files where they lie; ngspice otherwise reads every section's includes, 7 s a run); the timing shim records each tool run and holds the runs at once to `JOBS` |
| CI time | `verify/times.tcl`, `verify/compare_results.tcl` | where make test's time goes (printed at its end); two runs of the benches compared figure by figure, to show a cut moved no figure past its tolerance (`reports/ci_cuts.md`) |
| layout | `layout/cells/<cell>.tcl`, `layout/lib/` | Magic Tcl, one cell per file; `make layout drc lvs`, `make signoff` |
| verification | `verify/` | Magic and KLayout DRC, extraction, netgen LVS, PEX (`verify/pex.mk`: `make pex pex-sim pex-check pex-corners`), layout query, planted faults |
| hand-over | `handover/<part>/` | symbol (xschem), LEF, Verilog-A model, datasheet and comparison report; `make handover`, `make handover-check` |
| documents | `docs/`, `reports/` | `docs/datasheet.md` (generated), `docs/adimpa_top.yaml` (CACE), `reports/comparison.md` |
| reports | `reports/` | `milestone1.md` (hand analysis), `rivals.md` (measured), `biases.md`, `corners.md` (the full sweep's worst condition of every row: where the short form's conditions come from) |
| tests | `tests/*.test` (`tests/all.tcl`) | tcltest: spec (no limit looser than the statement's figure), hand analysis, stimuli, checker (every gated row just inside and just past its limit), the list and its four kinds, the ledger and its count, the edge, zout and electrode reductions, the output-capacitance checks, netlists, thesis data, layout library, the timing shim and its slots, the kit's section files (the same numbers as the kit's library), the DC sweep of many states (the same currents as an op per state), the comparison of two runs; a skipped test fails, a failing test on the list is listed |

A cell's files share its name: `netlist/schematic/adimpa_b.spice`, `layout/cells/adimpa_b.tcl`,
`build/lvs/adimpa_b.*`, `build/results/adimpa_b/*.tsv`.

## Interface

Every rival is one subckt with the ports, in order:
`VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I`.
C1..C6 high select the weights for positive current (out of OUTP, through the load, into
OUTN); C1I..C6I for negative; OFF high opens every switch (the bridge's third state).
Logic levels are 0 and VDD. VREF is a 1.2 V reference input.

## Other targets

`make corners` (every bench over tt ss ff sf fs ll hh, 3.0/3.3/5.0 V, 0/27/40 C, into
`build/corners`; `CORNER_CELLS=adimpa_b` for one rival; writes `reports/corners.md`),
`make mc` (Monte Carlo, `MC_RUNS=200`), `make bias` (bias rivals), `make check`,
`make check-layout` (gates the layout rows too), `make report-m1`, `make stimuli`,
`make layout drc lvs pex`, `make signoff` (every rival: DRC, LVS, extraction, query),
`make pex-check` (post-layout table, gated), `make pex-corners` (every rival's extracted
netlist over every corner), `make handover`, `make faults`, `make clean`.

## Notes

- ngspice drops the body temperature coefficient of res_xhigh_po that the kit's model
  file states; the netlists scale every xhigh_po body by `rtc`, which the benches set
  from the kit's tc1/tc2 at each temperature (1 at 27 C and in LVS).
- The kit's HV nfet model bins stop at L = 20 um: the precision NMOS sources are series
  pairs (L = 20 + 5 um).
- No package outside this machine's kind is needed; nothing was substituted.
