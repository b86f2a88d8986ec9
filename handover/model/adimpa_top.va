// adimpa_top.va -- behavioural model of the Adimpa excitation current source
// (the handed-over cell adimpa_top = one adimpa_b). Ports as the subckt:
//   VDD VSS OUTP OUTN VREF OFF C1..C6 C1I..C6I
// C1..C6 high: current out of OUTP, through the load, into OUTN (weights 5,5,10,20,20,40 uA,
// each with its own fitted gain per polarity); C1I..C6I the other way; OFF high: no current.
// Logic threshold VDD/2. Every number below is a default only: the fitted values come from
// handover/model/fit.tcl as a .model card (build/handover/model/params.spice).
//   output current: target I = sum(gain * weight * code) through two cascaded poles
//     (t1, t2), interpolated between the fitted 5 uA and 100 uA codes on |I|
//   turn-on charge: when |I| rises the sources' internal nodes recharge through the outputs,
//     an extra charge kq*dI (kq interpolated between the 5 and 100 uA fits, per polarity)
//     delivered with time constant tg, in the direction of the current (state x3 = |target|)
//   Rout: conductance g0 + kg*|I| across the outputs (each output 2G to a mid-supply node,
//     so the outputs have a common-mode level and no supply current flows through it)
//   compliance: the sourcing side falls off as VDD-V(out) nears vkh, the sinking side as
//     V(out)-VSS nears vkh (soft knee vsh)
//   supply: istb (bias, standby) + ksup*|I| from VDD (the output current itself included)
//   noise: white output current noise, density sn100 at 100 uA scaled as (|I|/100 uA)^pn
`include "constants.vams"
`include "disciplines.vams"

module adimpa_top(VDD, VSS, OUTP, OUTN, VREF, OFF, C1, C2, C3, C4, C5, C6, C1I, C2I, C3I, C4I, C5I, C6I);
    inout VDD, VSS, OUTP, OUTN, VREF, OFF, C1, C2, C3, C4, C5, C6, C1I, C2I, C3I, C4I, C5I, C6I;
    electrical VDD, VSS, OUTP, OUTN, VREF, OFF, C1, C2, C3, C4, C5, C6, C1I, C2I, C3I, C4I, C5I, C6I;
    electrical x1, x2, x3, cm;   // the two poles (1 V = 1 uA), |target| lag (1 V = 1 uA), mid-supply node

    // nominal weights (A) and per-weight gains, per polarity (p: C1..C6, n: C1I..C6I)
    parameter real w1 = 5e-6, w2 = 5e-6, w3 = 10e-6, w4 = 20e-6, w5 = 20e-6, w6 = 40e-6;
    parameter real gp1 = 1.0, gp2 = 1.0, gp3 = 1.0, gp4 = 1.0, gp5 = 1.0, gp6 = 1.0;
    parameter real gn1 = 1.0, gn2 = 1.0, gn3 = 1.0, gn4 = 1.0, gn5 = 1.0, gn6 = 1.0;
    // edge: the two poles' time constants at 5 uA and at 100 uA
    parameter real t15 = 1e-9 from (0:inf), t25 = 2e-9 from (0:inf);
    parameter real t1100 = 1e-9 from (0:inf), t2100 = 2e-9 from (0:inf);
    // turn-on charge per ampere of rise (s), per polarity at 5 and 100 uA, and its time constant
    parameter real kqp5 = 0 from [0:inf), kqp100 = 0 from [0:inf), kqn5 = 0 from [0:inf), kqn100 = 0 from [0:inf);
    parameter real tg = 5e-9 from (0:inf);
    // output conductance, compliance
    parameter real g0 = 1e-12 from [0:inf), kg = 4e-5 from [0:inf);
    parameter real vkh = 0.4, vsh = 0.1 from (0:inf);
    // supply
    parameter real istb = 8e-6, ksup = 1.0;
    // noise
    parameter real sn100 = 7e-23 from [0:inf), pn = 2.0 from [0:4];
    // logic input transition width (V)
    parameter real vlw = 0.05 from (0:inf);

    real vdd, bo, ip, in, itgt, y, m, u, t1, t2, yp, yn, gout, sn, rise, sg, kq, yg;

    // a logic input as 0..1, threshold at VDD/2
    analog function real lgc;
        input v, vd, w;
        real v, vd, w;
        lgc = 0.5 * (1.0 + tanh((v - 0.5 * vd) / w));
    endfunction
    // compliance factor: 1 with headroom, 0 without
    analog function real cpl;
        input v, k, s;
        real v, k, s;
        cpl = 0.5 * (1.0 + tanh((v - k) / s));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        bo = lgc(V(OFF, VSS), vdd, vlw);
        ip = gp1 * w1 * lgc(V(C1, VSS), vdd, vlw) + gp2 * w2 * lgc(V(C2, VSS), vdd, vlw)
           + gp3 * w3 * lgc(V(C3, VSS), vdd, vlw) + gp4 * w4 * lgc(V(C4, VSS), vdd, vlw)
           + gp5 * w5 * lgc(V(C5, VSS), vdd, vlw) + gp6 * w6 * lgc(V(C6, VSS), vdd, vlw);
        in = gn1 * w1 * lgc(V(C1I, VSS), vdd, vlw) + gn2 * w2 * lgc(V(C2I, VSS), vdd, vlw)
           + gn3 * w3 * lgc(V(C3I, VSS), vdd, vlw) + gn4 * w4 * lgc(V(C4I, VSS), vdd, vlw)
           + gn5 * w5 * lgc(V(C5I, VSS), vdd, vlw) + gn6 * w6 * lgc(V(C6I, VSS), vdd, vlw);
        itgt = (1.0 - bo) * (ip - in);

        // two-pole response to code changes (t1 then t2), both time constants
        // interpolated on the larger of the target and the present current
        y = 1e-6 * V(x2);
        m = max(abs(itgt), abs(y));
        u = min(max((m - 5e-6) / 95e-6, 0.0), 1.0);
        t1 = t15 + u * (t1100 - t15);
        t2 = t25 + u * (t2100 - t25);
        I(x1) <+ V(x1) - 1e6 * itgt;
        I(x1) <+ t1 * ddt(V(x1));
        I(x2) <+ V(x2) - V(x1);
        I(x2) <+ t2 * ddt(V(x2));

        // turn-on charge: x3 lags |target| by tg; only a rise (smoothed max(.,0)) injects
        I(x3) <+ V(x3) - 1e6 * sqrt(itgt * itgt + 1e-24);
        I(x3) <+ tg * ddt(V(x3));
        // the rise rate is (|target| - x3)/tg: algebraic in the state, no ddt of a nonlinearity
        rise = sqrt(itgt * itgt + 1e-24) - 1e-6 * V(x3);
        rise = 0.5 * (rise + sqrt(rise * rise + 1e-18)) / tg;
        sg = itgt / sqrt(itgt * itgt + 1e-14);
        kq = 0.5 * (1.0 + sg) * (kqp5 + u * (kqp100 - kqp5)) + 0.5 * (1.0 - sg) * (kqn5 + u * (kqn100 - kqn5));
        yg = y + kq * rise * sg;

        // the two polarities, smooth at zero
        yp = 0.5 * (yg + sqrt(yg * yg + 1e-24));
        yn = 0.5 * (-yg + sqrt(yg * yg + 1e-24));
        I(VDD, OUTP) <+ yp * cpl(V(VDD, OUTP), vkh, vsh);
        I(OUTN, VSS) <+ yp * cpl(V(OUTN, VSS), vkh, vsh);
        I(VDD, OUTN) <+ yn * cpl(V(VDD, OUTN), vkh, vsh);
        I(OUTP, VSS) <+ yn * cpl(V(OUTP, VSS), vkh, vsh);

        // finite output resistance 1/gout across the outputs, centred on mid-supply
        gout = g0 + kg * abs(y);
        V(cm, VSS) <+ 0.5 * vdd;
        I(OUTP, cm) <+ 2.0 * gout * V(OUTP, cm);
        I(OUTN, cm) <+ 2.0 * gout * V(OUTN, cm);

        // supply: bias plus what the output stage draws beyond the output current
        I(VDD, VSS) <+ istb + (ksup - 1.0) * abs(y);
        // the reference input is a high-impedance gate
        I(VREF, VSS) <+ 1e-12 * V(VREF, VSS);

        // output current noise across the load
        sn = sn100 * pow(abs(y) / 100e-6 + 1e-9, pn);
        I(OUTP, OUTN) <+ white_noise(sn, "iout");
    end
endmodule
