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
it ends and a table at the end: kit, params-check, unit, stimuli, layout-check (Magic and
KLayout DRC, LVS of every cell), query (guard rings and dummies of every rival), sim (every
bench on the chosen rival at typical and the two extreme corners, on the other two rivals at
typical only, and the short Monte Carlo on the chosen rival; `make sim SIM_OTHERS_MODE=short`
or `make corners` for the rest), area, check (the checker, gated on the chosen rival), pex-test
(extraction of every rival and bias rival, the operating-point smoke test, the bias bench
on the extracted bias cells, and the post-layout table of the chosen rival: schematic
beside extracted, gated on every extracted row), handover-check (symbol, LEF, Verilog-A model against the extracted
layout, datasheet, each with planted faults) and faults (planted spec, DRC, LVS and
layout-query faults). Measured on fresh clones: with `taskset -c 0,1 .ci/run` (2 cores, commit f4ccbfa)
4981 s (sim 1744, pex-test 1513, handover-check 1216, faults 320, layout-check 141) -- under
the 90-minute cut-off but over the 60 minutes the brief wants on 2 cores; on all 8 cores
(commit 591346d, no other load) 1970 s (sim 686, pex-test 456, handover-check 380, faults
273, layout-check 153). `.ci/run` uses every core (`JOBS=$(nproc)`). Next cuts: the dc bench
as one `.dc` sweep per state instead of 127 separate operating points, and the model
comparison's reference runs (handover-check) reused from pex-test's.

## Status (read before use)

- The chosen rival B meets every transistor-level row at typical and the extreme corners
  (`make check`) and, after extraction, every row the post-layout table re-runs
  (`make pex-check`, schematic beside extracted). The 3rd harmonic of the 18/30/42 sum follows
  the pulse widening: the charge the sources' inner nodes draw from the output at turn-on plus
  a late turn-off. The cascode gates rise through one long PMOS each (L = `b_ltg`,
  analysis/hand.tcl), so the sources turn on later and the widening cancels. Its length is
  chosen on the schematic and the extracted layout at once (`make h3-study`): 8 um keeps the
  worst of tt and the two extreme corners at -50.3 dBc on the schematic and -49.4 extracted;
  10 um over-delayed the stacked-array layout, whose inner nodes are smaller than the first
  layout's (-41.9 dBc at ff/5.0 V).
- The FFT bench holds 50 us of settling before the analysed periods (the bias lines need
  about 35 us to reach the wave's periodic steady state; the bench fails when the analysed
  periods differ) and transforms bin averages of the load current (its integral), not point
  samples, which aliased the turn-on spikes.
- The Verilog-A model's 3rd harmonic is pessimistic (`make model-check` passes it on the "both
  under -40 dBc" clause). Its edge poles come from the slow turn-on edge; it has no turn-on
  delay term.
- Area: every rival's layout is under the 0.06 mm2 limit (`make area`): the source arrays are
  stacked units (one finger of the long and one of the short device with a tap strip between,
  no ring per finger), the regions carry no ring where their tiles have theirs, the MiM caps
  lie over the PMOS devices, and the array's end dummies are short (layout/README.md).

## The design flow, by folder

| step | where | what |
|---|---|---|
| specification | `spec/spec.tcl` | the one table of limits: every row of the brief, its figure, the milestone-1 limit and, where revised, the reason |
| kit numbers | `analysis/kit_measure.tcl` -> `build/kit/kit.tcl` | KP, Vth, lambda, Cox, Pelgrom coefficients, xhigh_po sheet resistance and tempco, MIM C/area, measured by ngspice (`make kit`) |
| hand analysis | `analysis/hand.tcl`, `analysis/formulas.tcl` | sizes every rival, predicts every row, writes `netlist/schematic/params.spice` (`make params`, `make hand`) |
| cells (schematic netlists) | `netlist/schematic/<cell>.spice` | `adimpa_a` (simple), `adimpa_b` (cascoded, chosen), `adimpa_c` (steered), `adimpa_top` (= B), `adimpa_logic`, `bias_vi`, `bias_vin`, `bias_beta`; sizes only from `params.spice` |
| stimuli | `stimuli/*.tcl` -> `tests/cases/` | the 18/30/42 degree waves and their sums as PWL code sources, the ideal spectra |
| benches | `bench/<bench>.tcl` | dc, rout, compliance, supply, noise, edge, fft, startup, psrr, tissue, mc, area, bias; results in `build/results/<cell>/<bench>.tsv` |
| checker | `verify/check.tcl` | holds results against the table, prints the rivals side by side, writes `reports/rivals.md` |
| layout | `layout/cells/<cell>.tcl`, `layout/lib/` | Magic Tcl, one cell per file; `make layout drc lvs`, `make signoff` |
| verification | `verify/` | Magic and KLayout DRC, extraction, netgen LVS, PEX (`verify/pex.mk`: `make pex pex-sim pex-check pex-corners`), layout query, planted faults |
| hand-over | `handover/<part>/` | symbol (xschem), LEF, Verilog-A model, datasheet and comparison report; `make handover`, `make handover-check` |
| documents | `docs/`, `reports/` | `docs/datasheet.md` (generated), `docs/adimpa_top.yaml` (CACE), `reports/comparison.md` |
| reports | `reports/` | `milestone1.md` (hand analysis), `rivals.md` (measured), `biases.md` |
| tests | `tests/*.test` (`tests/all.tcl`) | tcltest: spec, hand analysis, stimuli, checker, netlists, thesis data, layout library |

A cell's files share its name: `netlist/schematic/adimpa_b.spice`, `layout/cells/adimpa_b.tcl`,
`build/lvs/adimpa_b.*`, `build/results/adimpa_b/*.tsv`.

## Interface

Every rival is one subckt with the ports, in order:
`VDD VSS OUTP OUTN VREF OFF C1 C2 C3 C4 C5 C6 C1I C2I C3I C4I C5I C6I`.
C1..C6 high select the weights for positive current (out of OUTP, through the load, into
OUTN); C1I..C6I for negative; OFF high opens every switch (the bridge's third state).
Logic levels are 0 and VDD. VREF is a 1.2 V reference input.

## Other targets

`make corners` (every bench over tt ss ff sf fs ll hh, 3.0/3.3/5.0 V, 0/27/40 C),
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
