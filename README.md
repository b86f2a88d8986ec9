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
under `build/` (ignored). On 2 cores `make test` takes about 55 minutes: measured here with
`taskset -c 0,1 .ci/run` on a fresh clone while the other cores were busy (setup, kit, unit
tests, stimuli and layout DRC/LVS 2.5 min; dc 5; rout 4; compliance, supply, noise about 9;
edge 4; fft 11; then start-up, PSRR, tissue, Monte Carlo, checker and faults). The fft and
dc benches are the ones to shorten first. `.ci/run` prints the total at the end.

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
| verification | `verify/` | Magic and KLayout DRC, extraction, netgen LVS, PEX, layout query |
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
`make layout drc lvs`, `make signoff`, `make clean`.

## Notes

- ngspice drops the body temperature coefficient of res_xhigh_po that the kit's model
  file states; the netlists scale every xhigh_po body by `rtc`, which the benches set
  from the kit's tc1/tc2 at each temperature (1 at 27 C and in LVS).
- The kit's HV nfet model bins stop at L = 20 um: the precision NMOS sources are series
  pairs (L = 20 + 5 um).
- No package outside this machine's kind is needed; nothing was substituted.
