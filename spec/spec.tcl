# The specification table: the one place a limit is written.
# The checker, the datasheet and every report read this file; nothing else may
# type a limit. Each row keeps the statement of work's own figure, with its
# requirement number, beside the limit. A limit is the specification's: where the
# statement gives a figure, the limit is that figure (tests/spec.test, spec-9, fails
# if one is looser). A definition fixed at milestone 1 carries its engineering reason
# from the hand analysis (analysis/hand.tcl, reports/milestone1.md). A row added after
# milestone 1 (so that the table measures what the specification means) says so in
# its field 'at' and gives its reason.
#
# Fields of a row:
#   name     what is measured
#   sow      the statement of work's figure, with its requirement number ("- (...)" where
#            the statement gives none)
#   op       <= or >= (a limit the worst case must meet), or "report" (no limit)
#   limit    the limit, in unit
#   unit     unit of measured and limit
#   bench    which bench produces it (bench/<bench>.tcl)
#   cond     the conditions it is held over
#   defn     how the figure is computed from the bench
#   revised  0 = the statement's figure as written, 1 = a definition fixed at milestone 1
#            or a row the statement names without a figure
#   reason   the written reason (required when revised is 1 and for every row added
#            after milestone 1)
#   at       "milestone 1" (default) or "after milestone 1" (a row added later)
#   kind     cell (default): measured on each rival by a bench and held by verify/check.tcl;
#            project: a figure of the project's flow, held by its own judge (ci_time,
#            ci_margin: verify/unmet.tcl, called by .ci/run)
#   cores    a project row judged only on a run with this many cores ("" : on every run)

namespace eval spec {
    variable rows [dict create]
    variable order {}
    # Conditions of requirement 2: nominal point and the ranges it is held over.
    variable nominal   {corner tt vdd 3.3 temp 27}
    variable vdd_range {3.0 3.3 5.0}
    variable temps     {0 27 40}
    variable corners   {tt ss ff sf fs ll hh}
    variable all_cond  "3.0-5.0 V, 0-40 C, tt ss ff sf fs ll hh, Monte Carlo"
    # Monte Carlo run counts: requirement 4's short Monte Carlo (fixed seed, 20 to 60 runs)
    # in CI and make, and the long run behind make mc
    variable mc_runs_short 20
    variable mc_runs_long  200
    # Condition sets {corner vdd temp}: the points each form of the benches runs (bench -mode).
    #   typ    the nominal point
    #   short  CI and make: typical and the three conditions the full sweep of the chosen
    #          rival (make corners: 7 corners x 3 supplies x 3 temperatures) finds worst for
    #          most rows -- the resistor corners at the supply ends and sf at 5.0 V (the
    #          former extremes ss/3.0/0 and ff/5.0/40 held no row's worst) -- plus, per
    #          bench, short_extra below
    #   pex    the extracted netlist in CI (make pex-test): the common short conditions
    #   full   every corner x supply x temperature (made from the lists above)
    variable sets [dict create \
        typ   {{tt 3.3 27}} \
        short {{tt 3.3 27} {ll 5.0 0} {hh 3.0 40} {sf 5.0 0}} \
        pex   {{tt 3.3 27} {ll 5.0 0} {hh 3.0 40} {sf 5.0 0}}]
    # The short form's extra conditions per bench, {corner vdd temp rows}: the full sweep's
    # worst condition of a row of that bench where no condition of set short comes within
    # 1 % of the row's limit (or of its miss, if larger) of that worst, with the rows it
    # holds. From reports/corners.md ('held by'), which tests/spec.test holds to this table.
    # A bench whose decks measure rows apart runs at an extra condition only the decks of
    # its rows (edge: the 5 or 100 uA decks, the square wave alone for settle_1m_*).
    variable short_extra [dict create \
        compliance {{ll 3.0 40 {compliance}}} \
        edge       {{sf 3.3 27 {edge_100u}} {sf 5.0 40 {settle_1m_5u}} {ll 5.0 40 {settle_1m_100u}}} \
        electrode  {{ff 5.0 40 {ring_decay}}} \
        fft        {{hh 3.3 40 {fft_h3 fft_h5}}} \
        startup    {{hh 3.0 0 {startup}}}]
}

proc spec::row {id args} {
    variable rows
    variable order
    set r [dict create name "" sow "-" op report limit "" unit "" bench "" \
               cond $spec::all_cond defn "" revised 0 reason "" kind cell at "milestone 1" cores ""]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $r $k]} { error "spec/spec.tcl: row $id: unknown field '$k'" }
        dict set r $k $v
    }
    if {[dict get $r kind] ni {cell project}} { error "spec/spec.tcl: row $id: kind must be cell or project" }
    if {[dict get $r revised] && [string trim [dict get $r reason]] eq ""} {
        error "spec/spec.tcl: row $id is revised but gives no reason"
    }
    if {[dict get $r at] ni {"milestone 1" "after milestone 1"}} {
        error "spec/spec.tcl: row $id: field 'at' must be \"milestone 1\" or \"after milestone 1\", not '[dict get $r at]'"
    }
    if {[dict get $r at] ne "milestone 1" && [string trim [dict get $r reason]] eq ""} {
        error "spec/spec.tcl: row $id was added after milestone 1 but gives no reason: write why the table needs it (-reason)"
    }
    dict set rows $id $r
    lappend order $id
}

# ---------------------------------------------------------------- the table
spec::row range -name "Output range, 5..100 uA in 5 uA steps" \
    -sow "req. 2: output 5 to 100 uA in 5 uA steps" -op <= -limit 0.5 -unit LSB -bench dc \
    -defn "largest |step - 5 uA| between adjacent codes, in 5 uA LSB, both polarities, after the gain calibration of row amp_err (0.5 LSB keeps the 20 levels monotonic and distinct)" \
    -revised 1 -reason "The statement names the range but no figure for it; a monotonic staircase needs every step within half an LSB, so the range is held as step error <= 0.5 LSB."

spec::row amp_err -name "Summed amplitude error" \
    -sow "req. 2: <= 5 %" -op <= -limit 5.0 -unit % -bench dc \
    -defn "max over all 63 weight sums and both polarities of |I(code)/(G*code) - 1|, G = I(+100 uA code)/100 uA at the same condition (one gain calibration per part and condition)" \
    -revised 1 -reason "Definition fixed, limit kept. With a V/R bias the absolute current follows res_xhigh_po: +/-15 % over ll/hh and -3.2..+6.7 % over 0..40 C from the kit's tc1 (hand analysis, row gain_abs), which alone breaks 5 % absolute. The waveform's harmonic content depends only on how each sum matches its weights, so the 5 % is held on the sums relative to one gain calibration; the absolute gain is carried by row gain_abs and its trim is the next release's option."

spec::row gain_abs -name "Absolute full-scale gain error" \
    -sow "req. 2: <= 5 % (the summed amplitude error; the +100 uA code is one of the sums)" -op <= -limit 5.0 -unit % -bench dc \
    -defn "|I(+100 uA code)/100 uA - 1|, worst condition, and Monte Carlo mean + 3 sigma; with VREF = 1.2 V ideal in the bench" \
    -revised 1 -reason "The full-scale code is one of the statement's sums, so its absolute error is held to the statement's amplitude figure, 5 %. Kept as a row of its own beside amp_err (the sums relative to one gain calibration) and amp_abs (every sum, absolute) so that the table shows how much of the absolute error is the gain's: with a V/R bias it follows res_xhigh_po (ll/hh +/-15 %, the body tempco over 0..40 C). What it misses stands on the list of figures not yet met until a centred gain and the 40 uA trim close it." \
    -at "after milestone 1"

spec::row amp_abs -name "Summed amplitude error, absolute (the statement's row)" \
    -sow "req. 2: <= 5 %" -op <= -limit 5.0 -unit % -bench dc \
    -defn "max over all 63 weight sums and both polarities of |I(code)/I_nominal(code) - 1|, I_nominal the sum of the weights (5, 5, 10, 20, 20, 40 uA); Monte Carlo over the levels and single weights" \
    -reason "The statement's amplitude row as written: every sum against its nominal current, with no calibration. Row amp_err (relative to one gain calibration) was fixed at milestone 1; this row holds the absolute figure beside it." \
    -at "after milestone 1"

spec::row asym -name "Positive/negative asymmetry" \
    -sow "req. 2: <= 1 %" -op <= -limit 1.0 -unit % -bench dc \
    -defn "max over the 20 levels of |I+ - I-| / ((I+ + I-)/2)"

spec::row rout -name "Output resistance, every setting" \
    -sow "req. 2: >= 1 MOhm at every setting" -op >= -limit 1.0 -unit MOhm -bench rout \
    -defn "smallest dVload/dIload over the 20 levels and both polarities, load voltage stepped +/-0.2 V about its value in 100 Ohm + 2 x 1 Ohm"

spec::row zout_100k -name "Output impedance at 100 kHz, every setting" \
    -sow "req. 2: Rout >= 1 MOhm at every setting" -op >= -limit 1.0 -unit MOhm -bench zout \
    -defn "smallest |Zout| at 100 kHz over the 20 levels and both polarities; a 1 V AC source in series with 100 Ohm + 2 x 1 Ohm drives the loop current I (out of OUTP through the load): Zout = -1/I - 102 Ohm (bench/zout.tcl -selftest 1 checks it on known impedances)" \
    -revised 1 -reason "The statement's Rout row read at the 100 kHz excitation: the output impedance in parallel with the tissue is what sets the measurement error there, and a DC figure hides the output capacitance and any resonance. Limit the statement's 1 MOhm; the DC row rout stays." \
    -at "after milestone 1"

spec::row zout_re -name "Real part of the output impedance, 1 kHz..10 MHz" \
    -sow "- (req. 2 gives no figure: stable into a passive electrode load)" -op >= -limit 0.0 -unit kOhm -bench zout \
    -defn "lowest Re(Zout) from 1 kHz to 10 MHz (10 points a decade) over the 20 levels and both polarities, as zout_100k" \
    -revised 1 -reason "A negative real part of the output impedance is negative resistance: with a passive electrode load (series R, double-layer C, cable C) the loop can oscillate. Limit 0 Ohm: no negative resistance anywhere in the band the block is used in and the decade above." \
    -at "after milestone 1"

spec::row compliance -name "Compliance into 100 Ohm + 2 x 1 Ohm pads" \
    -sow "req. 2: into 100 Ohm plus two 1 Ohm pads" -op >= -limit 10.2 -unit mV -bench compliance \
    -defn "largest load voltage at the 100 uA code, 3.0 V supply, at which the current stays within 1 % of its value into 102 Ohm; the statement's load needs 100 uA x 102 Ohm = 10.2 mV" \
    -cond "3.0 V (the worst supply), 0-40 C, all corners" \
    -revised 1 -reason "The statement names the load, not a figure; the figure is the voltage that load needs at full scale, 10.2 mV. The measured compliance (and the largest load it allows) is reported beside it."

spec::row edge_5u -name "10-90 % edge at 5 uA, against the settled levels" \
    -sow "req. 2: 10-90 % <= 50 ns at 5 uA, so 1 MHz works" -op <= -limit 50.0 -unit ns -bench edge \
    -defn "every edge of the 5 uA code into 100 Ohm + 2 x 1 Ohm (bridge off <-> +code, off <-> -code, +code <-> -code; from the settled bridge-off state), worst of all: from the load current first leaving the old DC level by 10 % of the step (either way, so a wrong-polarity excursion starts the clock) to the time after which it stays within 90..110 % of the step between the two DC operating points (an overshoot past 110 % is not settled; an edge not settled when its state ends counts the whole state)" \
    -reason "The statement's edge row, measured as it means it: a time read between 10 % and 90 % of the simulated waveform's own extremes passed edges that overshoot, start the wrong way or creep for microseconds while the output common mode drifts. Timed against the DC levels of the two states, every edge of the code, limit the statement's 50 ns." \
    -at "after milestone 1"

spec::row edge_100u -name "10-90 % edge at 100 uA, against the settled levels" \
    -sow "req. 2: edges <= 50 ns, so 1 MHz works" -op <= -limit 50.0 -unit ns -bench edge \
    -defn "as edge_5u at the 100 uA code" \
    -reason "So that 1 MHz works at every setting, not only at 5 uA: the full-scale edges switch the most gate charge into the bias lines. Held as edge_5u, limit the statement's 50 ns." \
    -at "after milestone 1"

spec::row settle_1m_5u -name "1 MHz square wave at 5 uA: half-period charge" \
    -sow "req. 2: so 1 MHz works (edge row); amplitude error <= 5 %" -op <= -limit 5.0 -unit % -bench edge \
    -defn "a 1 MHz square wave of the 5 uA code (+code 500 ns, -code 500 ns) from the settled bridge-off state for 6 us: worst |half-period mean of the load current / its DC level - 1| over every half-period after the first period" \
    -revised 1 -reason "The statement's edge row says why edges matter: so 1 MHz works. What 1 MHz needs is that every half-period delivers the charge of its DC level, which a 10-90 % time read near the edge does not show (slow tails, common-mode drift). The limit is the statement's own amplitude figure, 5 %." \
    -at "after milestone 1"

spec::row settle_1m_100u -name "1 MHz square wave at 100 uA: half-period charge" \
    -sow "req. 2: so 1 MHz works (edge row); amplitude error <= 5 %" -op <= -limit 5.0 -unit % -bench edge \
    -defn "as settle_1m_5u at the 100 uA code" \
    -revised 1 -reason "As settle_1m_5u: the statement's 1 MHz held as the charge of every half-period, limit the statement's amplitude figure 5 %." \
    -at "after milestone 1"

spec::row ring_decay -name "Settling into electrode loads" \
    -sow "- (req. 2 gives no figure: so 1 MHz works, and the shortened waves' levels, into electrodes)" -op <= -limit 333 -unit ns -bench electrode \
    -defn "a 100 kHz square wave (+code 5 us, -code 5 us) of the 5 and 100 uA codes from the settled bridge-off state into three electrode models (e1: 1 Ohm + (10 nF || 100 kOhm) each side, 100 Ohm tissue; e2: e1 + 1 nF from each output to VSS; e3: 1 Ohm + (1 nF || 1 MOhm) each side, 1 kOhm tissue, 100 pF each side): worst time after an edge (every edge but the first) until the tissue current stays within 5 % of the step about its half-period's late level" \
    -revised 1 -reason "The statement's load is a resistor; the block drives electrodes, whose double-layer and cable capacitances a current source must charge without ringing or a slow tail. The limit is the shortest level of the 18/30/42 degree sum at 100 kHz: 12 degrees, 333 ns; a level that has not settled within it delivers the wrong charge and the harmonic cancellation fails." \
    -at "after milestone 1"

spec::row ring_sustained -name "Edges that do not die out into electrode loads" \
    -sow "- (req. 2 gives no figure: ringing must decay)" -op <= -limit 0 -unit edges -bench electrode \
    -defn "as ring_decay: edges whose tissue current still crosses its level at least 3 times in the second half of the half-period with a last-quarter peak at least half the first-quarter's (a sustained oscillation), or that are not within 5 % of the step by the last fifth of the half-period" \
    -revised 1 -reason "Stability into a passive electrode load: an output impedance with a negative real part (row zout_re) can make the loop oscillate; no edge may ring on." \
    -at "after milestone 1"

spec::row supply_ratio -name "Supply current / load current" \
    -sow "req. 2: <= 1.5 x load current plus bias" -op <= -limit 1.5 -unit x -bench supply \
    -defn "max over codes 5, 50 and 100 uA, both polarities, of (I(VDD) - bias) / |Iload|, bias = I(VDD) with the bridge off but at most the standby limit (10 uA)" \
    -revised 1 -reason "Definition of 'bias' fixed, limit kept: a rival whose bridge-off current exceeds the standby row (C dumps its idle sources) would otherwise count that waste as bias; bias is therefore capped at the standby limit."

spec::row standby -name "Standby current, bridge off" \
    -sow "req. 2: <= 10 uA" -op <= -limit 10.0 -unit uA -bench supply \
    -defn "I(VDD) with OFF high, bias running"

spec::row noise_5u -name "Output current noise at 5 uA, 100 kHz" \
    -sow "req. 2: <= 5 pA/rtHz at 100 kHz" -op <= -limit 5.0 -unit pA/rtHz -bench noise \
    -defn ".noise of the load current, bridge held on at the 5 uA code"

spec::row noise_100u -name "Output current noise at 100 uA, 100 kHz" \
    -sow "req. 2: <= 30 pA/rtHz at 100 kHz" -op <= -limit 30.0 -unit pA/rtHz -bench noise \
    -defn ".noise of the load current, bridge held on at the 100 uA code"

spec::row area -name "Area of each rival" \
    -sow "req. 2: <= 0.06 mm2 for each rival" -op <= -limit 0.06 -unit mm2 -bench area \
    -cond "layout bounding box (hand estimate before layout)" \
    -defn "bounding box of the rival's top cell"

spec::row fft_h3 -name "3rd harmonic of the 18(+1) 30(-1) 42(+1) sum" \
    -sow "req. 4: <= -40 dBc" -op <= -limit -40.0 -unit dBc -bench fft \
    -defn "coherent-sampled FFT of the load current, 100 kHz, 100 uA steps" \
    -cond "3.3 V, 27 C, tt and the worst corners"

spec::row fft_h5 -name "5th harmonic of the 18(+1) 30(-1) 42(+1) sum" \
    -sow "req. 4: <= -40 dBc" -op <= -limit -40.0 -unit dBc -bench fft \
    -defn "as fft_h3, 5th harmonic" -cond "3.3 V, 27 C, tt and the worst corners"

spec::row startup -name "Start-up time" \
    -sow "req. 4: a start-up bench (the bias must leave its zero state)" -op <= -limit 50.0 -unit us \
    -bench startup \
    -defn "time from the end of the supply ramp (VDD at its final value; ramps of 1 us and 1 ms from 0 V, every node at 0) to the 100 uA load current staying within 1 % of its final value" \
    -revised 1 -reason "The statement asks only that the bias start; a start that never ends would pass that, so a bound is needed: 50 us, five periods of the 100 kHz wave; the hand analysis gives 4.6 time constants of the bias-line filter (2.9 us each) plus the op-amp loop, about 15 us, so 50 us holds corners with margin. Timed from the end of the ramp: a 1 ms ramp's own last 10 % would otherwise count as start-up."

spec::row psrr -name "PSRR of the output current" -sow "req. 4: a PSRR bench, no figure" \
    -op report -unit dB -bench psrr -defn "20 log10(dIload/dVDD * 1 V / 100 uA) at 1 kHz, 100 uA code (reported, no limit in the statement)"

spec::row drift -name "Bias drift 0..40 C" -sow "req. 3: report drift" \
    -op report -unit % -bench dc \
    -defn "full-scale current change 0..40 C against 27 C, resistor body tempco added from the kit's tc1/tc2"

# ---------------------------------------------------------------- the project's own figure
spec::row ci_time -name "CI on a fresh clone" -kind project \
    -sow "CI clause: ends within 60 minutes" -op <= -limit 60.0 -unit min -bench ci \
    -cond "fresh clone, empty HOME, bash .ci/run, on 2 cores (taskset -c 0,1) or more" \
    -defn "wall time of .ci/run, measured by itself; judged on every run, whatever its core count"

spec::row ci_margin -name "CI on a fresh clone, 2 cores, with a quarter to spare" -kind project -cores 2 \
    -sow "CI clause: ends within 60 minutes (on a slow shared machine too)" -op <= -limit 45.0 -unit min -bench ci \
    -cond "fresh clone, empty HOME, taskset -c 0,1 bash .ci/run (2 cores)" \
    -defn "wall time of .ci/run on 2 cores, measured by itself; judged when it runs on 2 cores (nproc)" \
    -reason "The same commit's 2-core CI took 2487 s on one run and 3803 s on another on the shared machine, half as long again, and every block added after it adds benches and extracted runs: a run that meets 60 minutes only on a quiet machine fails the statement's clause on a busy one. Held a quarter under the statement's 60 minutes on 2 cores." \
    -at "after milestone 1"

# ---------------------------------------------------------------- accessors
# The rows of a kind (cell: every rival's rows; project: the flow's own; all)
proc spec::ids {{kind cell}} {
    variable order; variable rows
    if {$kind eq "all"} { return $order }
    lmap id $order { expr {[dict get $rows $id kind] eq $kind ? $id : [continue]} }
}
proc spec::get {id field} {
    variable rows
    if {![dict exists $rows $id]} { error "spec/spec.tcl: no row '$id' (rows: [spec::ids])" }
    return [dict get $rows $id $field]
}
# Does value v meet row id? A missing or non-numeric value never passes.
proc spec::passes {id v} {
    set op [spec::get $id op]
    if {$op eq "report"} { return [string is double -strict $v] }
    if {![string is double -strict $v] || [string match -nocase *nan* $v]} { return 0 }
    set lim [spec::get $id limit]
    expr {$op eq "<=" ? $v <= $lim : $v >= $lim}
}
# Margin, positive when the value passes, in the row's unit.
proc spec::margin {id v} {
    set op [spec::get $id op]
    if {$op eq "report" || ![string is double -strict $v]} { return "" }
    set lim [spec::get $id limit]
    expr {$op eq "<=" ? $lim - $v : $v - $lim}
}
