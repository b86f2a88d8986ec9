# CI time cuts: what each did to the figures

Issue "Every row held after extraction, and CI within 45 minutes on 2 cores". Tables made by
`tclsh verify/compare_results.tcl -a A -b B` (tolerance: 1 % of the larger of the row's limit
and the figure; a figure dropped from run B, or with a number on one side only, fails).

- Run A, before: `make test JOBS=6` of ae16b50 (the flow of 8c353da, with the timing shim
  added), `build/results` and `build/pex/run/results`.
- Run B, after: `.ci/run` of 72a5921 on 2 cores (`taskset -c 0,1`, fresh clone, empty HOME).

## The cuts, and what shows each one moved no figure

| cut | where | time it saved | held by |
|---|---|---|---|
| one section of the kit's library per deck (ngspice reads the includes of every section of a `.lib` file: models_fet.spice 19 times) | `lib/ngspice.tcl` | netlist loading 7.3 s to 0.2 s a run; rival B's 5-point level deck 8.7 s to 1.5 s | `tests/models.test`: the same numbers as the kit's own library, to the last digit, from one mismatch and one process draw; the 5-point deck identical in all nine sections tried (tt ss ff sf fs ll hh tt_mm mc) |
| operating points of many states in one DC sweep (a select source steps the states) instead of an `op` per state | `bench/lib.tcl` (`bench::op_sweep_sources`); dc, supply, edge levels, Monte Carlo, rout | rival B's 127-state dc deck 40 s to 8.7 s (the kit's full library both) | `tests/sweep.test` (load and supply currents to 1e-4, a state after full scale and after off alike); the dc, supply, mc and edge tables below |
| the KLU solver for the fft, tissue and electrode transients | `bench/lib.tcl` (`bench::klu`) | 0.70x (extracted fft), 0.77x (extracted electrode), 0.84x (fft), 0.91x (electrode); the DC decks ran 2x slower with it and the edge and zout decks no faster, so they keep the default | the waveforms equal to 1e-4 of their peak; the fft and electrode tables below |
| benches, extractions, DRC/LVS cells, planted faults and hand-over checks side by side, at most JOBS tool runs at once | `Makefile`, `verify/pex.mk`, `layout/Makefile.inc`, `scripts/timed/_timed` | the sim stage used 1.77 of the 2 cores, layout-check one | the same decks: every table below |
| each cell extracted once a run (a file rule, not a phony one) | `layout/Makefile.inc` | rival B was extracted three times (pex, pex-sim, the model) | the same netlist |
| at the short form's extra conditions, the edge bench runs only the decks of the rows the condition holds (`spec::short_extra` names them) | `spec/spec.tcl`, `bench/edge.tcl` | 35 to 27 decks | the figures dropped are listed below, each a row its condition is not run for; `tests/spec.test` spec-ci still finds every row of `reports/corners.md` held |
| the model's edge deck leads 0.3 us in the bridge-off state, not 2 us (it starts from its own operating point) | `handover/model/model_lib.tcl` | the fit 104 s to 65 s on 2 cores | the fitted card: 35 of 36 parameters identical, kqp100 1.05098e-08 to 1.05097e-08 |

One precision fix rides with them: the rout decks run at `reltol` 1e-5. At 260 MOhm the
bench's 0.4 V step moves 100 uA by 1.5 nA (1.5e-5), below ngspice's default tolerance (1e-3),
and points converged 0.3-0.5 nA off the rest set the worst of the 40 settings: 203 against
260 MOhm on the extracted netlist at hh/3.0 V/40 C, in the new sweep as in the old ops. At
1e-5 and at 1e-7 every setting gives the same figure (399.4 MOhm at 100 uA, tt, schematic), in
the same time. The worst of the row (2.844 MOhm at sf/5.0 V/0 C) does not move.

## Schematic, every rival (run A against run B)

| bench | figures | largest move (of its tolerance) | at |
|---|---:|---:|---|
| compliance | 14 | 0.000 | adimpa_a compliance tt/3.0V/27C |
| dc | 63 | 0.096 | adimpa_c asym tt/3.3V/27C |
| edge | 54 | 0.003 | adimpa_b settle_1m_5u tt/3.3V/27C |
| electrode | 98 | 0.012 | adimpa_b info_amp_e2_100u tt/3.3V/27C |
| fft | 21 | 0.000 | adimpa_a fft_h3 tt/3.3V/27C |
| mc | 300 | 0.112 | adimpa_b asym mc:tt_mm/3.3V/27C/1005 |
| noise | 12 | 0.000 | adimpa_a noise_100u tt/3.3V/27C |
| psrr | 6 | 0.000 | adimpa_a psrr tt/3.3V/27C |
| rout | 6 | 55.414 | adimpa_b rout tt/3.3V/27C |
| startup | 7 | 0.000 | adimpa_a startup tt/3.3V/27C |
| supply | 12 | 0.001 | adimpa_b supply_ratio tt/3.3V/27C |
| tissue | 9 | 0.000 | adimpa_a info_tissue_h5 tt/3.3V/27C |
| zout | 24 | 0.000 | adimpa_a info_zout_1m tt/3.3V/27C |

Past the tolerance, dropped from run B, or without a number on one side:

| cell | bench | row | condition | A | B | tolerance |
|---|---|---|---|---:|---:|---:|
| adimpa_b | edge | edge_100u | ll/5.0V/40C | 22.6612 | (dropped) | dropped |
| adimpa_b | edge | edge_100u | sf/5.0V/40C | 27.9134 | (dropped) | dropped |
| adimpa_b | edge | edge_5u | ll/5.0V/40C | 997.893 | (dropped) | dropped |
| adimpa_b | edge | edge_5u | sf/3.3V/27C | 997.707 | (dropped) | dropped |
| adimpa_b | edge | edge_5u | sf/5.0V/40C | 997.501 | (dropped) | dropped |
| adimpa_b | edge | info_cm_1m_100u | sf/3.3V/27C | 2.04513 | (dropped) | dropped |
| adimpa_b | edge | info_cm_1m_100u | sf/5.0V/40C | 4.82841 | (dropped) | dropped |
| adimpa_b | edge | info_cm_1m_5u | ll/5.0V/40C | 1.8836 | (dropped) | dropped |
| adimpa_b | edge | info_cm_1m_5u | sf/3.3V/27C | 1.98399 | (dropped) | dropped |
| adimpa_b | edge | settle_1m_100u | sf/3.3V/27C | 8.9897 | (dropped) | dropped |
| adimpa_b | edge | settle_1m_100u | sf/5.0V/40C | 9.52401 | (dropped) | dropped |
| adimpa_b | edge | settle_1m_5u | ll/5.0V/40C | 7.31773 | (dropped) | dropped |
| adimpa_b | edge | settle_1m_5u | sf/3.3V/27C | 8.99169 | (dropped) | dropped |
| adimpa_b | rout | rout | tt/3.3V/27C | 257.022 | 399.449 | 2.57 |
| adimpa_c | rout | rout | tt/3.3V/27C | 91.9938 | 104.483 | 0.9199 |

222 figure(s) only run B gives (new): adimpa_a/dc/amp_abs/tt/3.3V/0C, adimpa_a/dc/amp_abs/tt/3.3V/40C, adimpa_a/dc/amp_err/tt/3.3V/0C, adimpa_a/dc/amp_err/tt/3.3V/40C, adimpa_a/dc/asym/tt/3.3V/0C, adimpa_a/dc/asym/tt/3.3V/40C, adimpa_a/dc/drift/tt/3.3V/0-40C, adimpa_a/dc/gain_abs/tt/3.3V/0C, ....

The dropped edge figures are the rows the extra conditions sf/3.3 V/27 C (held for edge_100u),
sf/5.0 V/40 C (settle_1m_5u) and ll/5.0 V/40 C (settle_1m_100u) are not run for; none was a
row's worst. The two rout figures are the precision fix above: both far above the 1 MOhm limit.

## Extracted (C netlist): rival B at set pex, rivals A and C at typical (new)

| bench | figures | largest move (of its tolerance) | at |
|---|---:|---:|---|
| compliance | 12 | - | no figure on both sides |
| dc | 63 | - | no figure on both sides |
| edge | 36 | 0.061 | adimpa_b edge_100u tt/3.3V/27C |
| electrode | 84 | 0.013 | adimpa_b info_ring_e3_5u ll/5.0V/0C |
| fft | 18 | 0.000 | adimpa_b fft_h3 hh/3.0V/40C |
| noise | 12 | 0.000 | adimpa_b noise_100u hh/3.0V/40C |
| psrr | 6 | 0.000 | adimpa_b psrr hh/3.0V/40C |
| rout | 6 | 0.044 | adimpa_b rout tt/3.3V/27C |
| startup | 6 | 0.000 | adimpa_b startup hh/3.0V/40C |
| supply | 12 | 0.000 | adimpa_b standby hh/3.0V/40C |
| tissue | 9 | 0.000 | adimpa_b info_tissue_fund tt/3.3V/27C |
| zout | 24 | 0.000 | adimpa_b info_zout_1m hh/3.0V/40C |

Every figure of run A is in run B within its tolerance.

149 figure(s) only run B gives (new): adimpa_a/compliance/compliance/tt/3.0V/27C, adimpa_a/compliance/info_rload_max/tt/3.0V/27C, adimpa_a/dc/amp_abs/tt/3.3V/0C, adimpa_a/dc/amp_abs/tt/3.3V/27C, adimpa_a/dc/amp_abs/tt/3.3V/40C, adimpa_a/dc/amp_err/tt/3.3V/0C, adimpa_a/dc/amp_err/tt/3.3V/27C, adimpa_a/dc/amp_err/tt/3.3V/40C, ....

## Rout: one sweep against an op per setting, both at reltol 1e-5

Schematic (B short form, A and C typical):

| bench | figures | largest move (of its tolerance) | at |
|---|---:|---:|---|
| rout | 6 | 0.002 | adimpa_c rout tt/3.3V/27C |

Every figure of run A is in run B within its tolerance.

Extracted (B set pex, A and C typical):

| bench | figures | largest move (of its tolerance) | at |
|---|---:|---:|---|
| rout | 6 | 0.000 | adimpa_a rout tt/3.3V/27C |

Every figure of run A is in run B within its tolerance.
