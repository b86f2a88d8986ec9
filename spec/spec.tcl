# The specification table: the one place a limit is written.
# The checker, the datasheet and every report read this file; nothing else may
# type a limit. Each row keeps the brief's own figure (statement of work,
# requirement 2) beside the milestone-1 limit. A limit or definition revised at
# milestone 1 carries its engineering reason from the hand analysis
# (analysis/hand.tcl, reports/milestone1.md); after milestone 1 the table is fixed.
#
# Fields of a row:
#   name     what is measured
#   brief    the brief's figure, verbatim in meaning ("-" where the brief gives none)
#   op       <= or >= (a limit the worst case must meet), or "report" (no limit)
#   limit    the milestone-1 limit, in unit
#   unit     unit of measured and limit
#   bench    which bench produces it (bench/<bench>.tcl)
#   cond     the conditions it is held over
#   defn     how the figure is computed from the bench
#   revised  0 = the brief's figure kept, 1 = revised or defined at milestone 1
#   reason   the written reason for a revision (required when revised is 1)

namespace eval spec {
    variable rows [dict create]
    variable order {}
    # Conditions of requirement 2: nominal point and the ranges it is held over.
    variable nominal   {corner tt vdd 3.3 temp 27}
    variable vdd_range {3.0 3.3 5.0}
    variable temps     {0 27 40}
    variable corners   {tt ss ff sf fs ll hh}
    variable all_cond  "3.0-5.0 V, 0-40 C, tt ss ff sf fs ll hh, Monte Carlo"
}

proc spec::row {id args} {
    variable rows
    variable order
    set r [dict create name "" brief "-" op report limit "" unit "" bench "" \
               cond $spec::all_cond defn "" revised 0 reason ""]
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {![dict exists $r $k]} { error "spec/spec.tcl: row $id: unknown field '$k'" }
        dict set r $k $v
    }
    if {[dict get $r revised] && [string trim [dict get $r reason]] eq ""} {
        error "spec/spec.tcl: row $id is revised but gives no reason"
    }
    dict set rows $id $r
    lappend order $id
}

# ---------------------------------------------------------------- the table
spec::row range -name "Output range, 5..100 uA in 5 uA steps" \
    -brief "5 to 100 uA in 5 uA steps" -op <= -limit 0.5 -unit LSB -bench dc \
    -defn "largest |step - 5 uA| between adjacent codes, in 5 uA LSB, both polarities, after the gain calibration of row amp_err (0.5 LSB keeps the 20 levels monotonic and distinct)" \
    -revised 1 -reason "The brief names the range but no figure for it; a monotonic staircase needs every step within half an LSB, so the range is held as step error <= 0.5 LSB."

spec::row amp_err -name "Summed amplitude error" \
    -brief "<= 5 %" -op <= -limit 5.0 -unit % -bench dc \
    -defn "max over all 63 weight sums and both polarities of |I(code)/(G*code) - 1|, G = I(+100 uA code)/100 uA at the same condition (one gain calibration per part and condition)" \
    -revised 1 -reason "Definition fixed, limit kept. With a V/R bias the absolute current follows res_xhigh_po: +/-15 % over ll/hh and -3.2..+6.7 % over 0..40 C from the kit's tc1 (hand analysis, row gain_abs), which alone breaks 5 % absolute. The waveform's harmonic content depends only on how each sum matches its weights, so the 5 % is held on the sums relative to one gain calibration; the absolute gain is carried by row gain_abs and its trim is the next release's option."

spec::row gain_abs -name "Absolute full-scale gain error" \
    -brief "- (carried out of the amplitude row)" -op <= -limit 25.0 -unit % -bench dc \
    -defn "|I(+100 uA code)/100 uA - 1|, worst condition; with VREF = 1.2 V ideal in the bench" \
    -revised 1 -reason "New row so that amp_err may be relative. Limit from the hand analysis: resistor corner +/-15 %, body tempco over 0..40 C -3.2..+6.7 % (kit tc1 = -2.47e-3/K, added by hand because ngspice drops it), mirror systematic error ~1 %: worst about 23 %, held at 25 % until the 40 uA trim of the next release."

spec::row asym -name "Positive/negative asymmetry" \
    -brief "<= 1 %" -op <= -limit 1.0 -unit % -bench dc \
    -defn "max over the 20 levels of |I+ - I-| / ((I+ + I-)/2)"

spec::row rout -name "Output resistance, every setting" \
    -brief ">= 1 MOhm" -op >= -limit 1.0 -unit MOhm -bench rout \
    -defn "smallest dVload/dIload over the 20 levels and both polarities, load voltage stepped +/-0.2 V about its value in 100 Ohm + 2 x 1 Ohm"

spec::row compliance -name "Compliance into 100 Ohm + 2 x 1 Ohm pads" \
    -brief "100 Ohm plus two 1 Ohm pads" -op >= -limit 10.2 -unit mV -bench compliance \
    -defn "largest load voltage at the 100 uA code, 3.0 V supply, at which the current stays within 1 % of its value into 102 Ohm; the brief's load needs 100 uA x 102 Ohm = 10.2 mV" \
    -cond "3.0 V (the worst supply), 0-40 C, all corners" \
    -revised 1 -reason "The brief names the load, not a figure; the figure is the voltage that load needs at full scale, 10.2 mV. The measured compliance (and the largest load it allows) is reported beside it."

spec::row edge_5u -name "10-90 % edge at 5 uA" \
    -brief "<= 50 ns at 5 uA, so 1 MHz works" -op <= -limit 50.0 -unit ns -bench edge \
    -defn "10-90 % rise and fall of the load current, 5 uA code, into 100 Ohm + 2 x 1 Ohm, worst of rise/fall and polarity"

spec::row edge_100u -name "10-90 % edge at 100 uA" \
    -brief "(edges at most 50 ns so 1 MHz works)" -op <= -limit 50.0 -unit ns -bench edge \
    -defn "as edge_5u at the 100 uA code"

spec::row supply_ratio -name "Supply current / load current" \
    -brief "<= 1.5 x load current plus bias" -op <= -limit 1.5 -unit x -bench supply \
    -defn "max over codes 5, 50 and 100 uA, both polarities, of (I(VDD) - bias) / |Iload|, bias = I(VDD) with the bridge off but at most the standby limit (10 uA)" \
    -revised 1 -reason "Definition of 'bias' fixed, limit kept: a rival whose bridge-off current exceeds the standby row (C dumps its idle sources) would otherwise count that waste as bias; bias is therefore capped at the standby limit."

spec::row standby -name "Standby current, bridge off" \
    -brief "<= 10 uA" -op <= -limit 10.0 -unit uA -bench supply \
    -defn "I(VDD) with OFF high, bias running"

spec::row noise_5u -name "Output current noise at 5 uA, 100 kHz" \
    -brief "<= 5 pA/rtHz" -op <= -limit 5.0 -unit pA/rtHz -bench noise \
    -defn ".noise of the load current, bridge held on at the 5 uA code"

spec::row noise_100u -name "Output current noise at 100 uA, 100 kHz" \
    -brief "<= 30 pA/rtHz" -op <= -limit 30.0 -unit pA/rtHz -bench noise \
    -defn ".noise of the load current, bridge held on at the 100 uA code"

spec::row area -name "Area of each rival" \
    -brief "<= 0.06 mm2" -op <= -limit 0.06 -unit mm2 -bench area \
    -cond "layout bounding box (hand estimate before layout)" \
    -defn "bounding box of the rival's top cell"

spec::row fft_h3 -name "3rd harmonic of the 18(+1) 30(-1) 42(+1) sum" \
    -brief "<= -40 dBc (requirement 4)" -op <= -limit -40.0 -unit dBc -bench fft \
    -defn "coherent-sampled FFT of the load current, 100 kHz, 100 uA steps" \
    -cond "3.3 V, 27 C, tt and the worst corners"

spec::row fft_h5 -name "5th harmonic of the 18(+1) 30(-1) 42(+1) sum" \
    -brief "<= -40 dBc (requirement 4)" -op <= -limit -40.0 -unit dBc -bench fft \
    -defn "as fft_h3, 5th harmonic" -cond "3.3 V, 27 C, tt and the worst corners"

spec::row startup -name "Start-up time" \
    -brief "bias must leave its zero state in every corner (requirement 4)" -op <= -limit 50.0 -unit us \
    -bench startup \
    -defn "time from the end of the supply ramp (VDD at its final value; ramps of 1 us and 1 ms from 0 V, every node at 0) to the 100 uA load current staying within 1 % of its final value" \
    -revised 1 -reason "The brief asks only that the bias start; a start that never ends would pass that, so a bound is needed: 50 us, five periods of the 100 kHz wave; the hand analysis gives 4.6 time constants of the bias-line filter (2.9 us each) plus the op-amp loop, about 15 us, so 50 us holds corners with margin. Timed from the end of the ramp: a 1 ms ramp's own last 10 % would otherwise count as start-up."

spec::row psrr -name "PSRR of the output current" -brief "bench only (requirement 4)" \
    -op report -unit dB -bench psrr -defn "20 log10(dIload/dVDD * 1 V / 100 uA) at 1 kHz, 100 uA code (reported, no limit in the brief)"

spec::row drift -name "Bias drift 0..40 C" -brief "report (requirement 3)" \
    -op report -unit % -bench dc \
    -defn "full-scale current change 0..40 C against 27 C, resistor body tempco added from the kit's tc1/tc2"

# ---------------------------------------------------------------- accessors
proc spec::ids {} { variable order; return $order }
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
