# handover/model/tolerances.tcl -- how far the Verilog-A model may differ from the extracted
# layout before handover/model/compare.tcl (make model-check) fails. The one place these
# numbers are written; the datasheet reads them from build/handover/model/compare.tsv.
# A relative tolerance is of the layout's value.
namespace eval tol {
    # DC current at each of the 20 levels, both polarities: max(rel * |I|, abs)
    variable dc_rel 0.02
    variable dc_abs_ua 0.2
    # the bridge-off current (uA, absolute)
    variable off_abs_ua 0.2
    # worst 10-90 % edge time at 5 uA and at 100 uA
    variable edge_rel 0.30
    # FFT of the 18/30/42 sum at 100 uA: fundamental (relative); 3rd and 5th harmonics
    # within fft_db, or both below fft_floor_dbc (then neither matters to a user)
    variable fund_rel 0.02
    variable fft_db 3.0
    variable fft_floor_dbc -40.0
    # worst Rout over the levels (the model's is fitted as an envelope: at or below)
    variable rout_rel 0.50
    # standby current, supply current ratio (absolute, x), output noise at 5 and 100 uA
    variable standby_rel 0.10
    variable ratio_abs 0.05
    variable noise_rel 0.25
}
