// reengageclamp: the behavioural model of the 5 V rail ESD clamp macro, for an integrator's simulation in place of
// its transistors. Ports VDD, VSS, PD as the macro's. Every parameter comes from block simulations at one corner
// (model/fit.py, the model command bench); none is typed in here but the smoothing widths and the states' own
// speeds, which carry no figure of the macro.
//
// Each block is an equation. The latch, the Schmitt and the comparator's hysteresis are continuous states (an
// internal node whose rate has a regenerative term and a smooth threshold), so the model has no events: no cross,
// timer, transition, idtmod or absdelay.
`include "disciplines.vams"
`include "constants.vams"

// smooth step, 0 .. 1 across about +/- 2 w about zero
`define SIG(x, w) (0.5 * (1.0 + tanh((x) / (w))))
// smooth max(x, 0) with width w, w ln(1 + exp(x / w)) written so that exp never overflows
`define SPL(x, w) (max((x), 0.0) + (w) * ln(1.0 + exp(-abs(x) / (w))))

module reengageclamp(VDD, VSS, PD);
  inout VDD, VSS, PD;
  electrical VDD, VSS, PD;
  // inner nodes: the held node VH, the array's gate, the detector's DET and the Schmitt's lagged input X; and the
  // states, each a voltage of 0 to 1 on its own node: trg (the Schmitt), q (the latch), tm (the on-time timer, 1
  // at rest, falls while latched), ad (the re-arm timer), dn (the driver's input), fl (the sensed current
  // filtered by the comparator's lag, in A), bl (the comparator says "below"), rd (the bias READY)
  electrical dn_a, sn_a, hd, vh, gate, det, x, z, trg, q, tm, ad, dn, fl, bl, rd;

  // ---- the clamp array: the channel Id = B Veff^a F(Vds / Vdsat) (1 + lam Vds + exp((Vds - vbd) / sbd)),
  // Veff = w ln(1 + exp((Vgs - Vt) / w)), Vdsat = c Veff + 0.05 V, F(x) = x / (1 + x^m)^(1/m), Vds smoothed above
  // zero (5 mV), behind its source and drain buses (a_rs, a_rd)
  parameter real a_b = 1.0;        // A / V^a
  parameter real a_vt = 0.8;       // V
  parameter real a_alpha = 1.3;
  parameter real a_c = 0.1;
  parameter real a_lam = 0.0;      // 1/V
  parameter real a_m = 1.0;
  parameter real a_vbd = 8.0;      // V
  parameter real a_sbd = 1.0;      // V
  parameter real a_w = 0.05;       // V
  parameter real a_rs = 0.15;      // ohm
  parameter real a_rd = 0.15;      // ohm
  parameter real a_cg = 7e-12;     // gate to VSS, F
  parameter real a_cgd = 1.5e-12;  // gate to drain, F
  parameter real a_cd = 1e-12;     // drain to VSS, F
  // ---- the RC detector: C from VDD to DET, R and the bottom plate's C from DET to VSS, the re-arm shunt
  parameter real d_c = 1.9e-12;
  parameter real d_r = 42e3;
  parameter real d_cp = 0.1e-12;
  parameter real d_garm = 1e-4;    // S, the shunt on while ARM is high
  // ---- the Schmitt: V_T+ with VDD = DET (unpowered) and with VDD at the supply, V_T-, its input lag
  parameter real s_vtpu = 2.8;
  parameter real s_vtpp = 2.8;
  parameter real s_vdd = 5.0;      // the supply of the powered V_T+ reading
  parameter real s_vtm = 1.5;
  parameter real s_tau = 1e-9;
  parameter real s_tauo = 0.3e-9;  // the output's own time constant (trg's)
  parameter real s_tauz = 20e-9;   // Z, the output stage's weak pull-up node, lags VDD by s_tauz ...
  parameter real s_vz = 1.5;       // ... and TRIG rises early once VDD - Z passes s_vz (an unpowered rail's fast rise)
  // ---- the driver: its delay, its pull-up and pull-down strength (each rising with VH above vt), and the gate's
  // coupling to VH before the trip
  parameter real g_tau = 0.5e-9;
  parameter real g_up = 0.1;       // S/V
  parameter real g_dn = 0.1;       // S/V
  parameter real g_vt = 0.8;
  parameter real g_cc = 1e-12;     // F, VH to GATE
  // ---- the held diode (VDD to VH), the bypass PMOS (on at rest), the VH limiter, the reservoir
  parameter real h_is = 1e-15;
  parameter real h_n = 1.0;
  parameter real h_rs = 2.0;      // ohm, the diode's series resistance (1 mohm at least)
  parameter real h_gbyp = 0.01;    // S/V above g_vt
  parameter real h_vlim = 6.5;
  parameter real h_slim = 0.1;
  parameter real h_ilim = 1e-6;    // the limiter's current at h_vlim
  parameter real h_cres = 20e-12;
  parameter real h_iq = 4e-6;      // VH's load while latched
  // ---- the latch: minimum on-time, re-arm window, V_UV of the fail-safe release
  parameter real l_ton = 2e-6;
  parameter real l_tarm = 1e-6;
  parameter real l_vuv = 3.0;
  // ---- the comparator: the holding threshold (static), its return hysteresis, its lag; the bias's wake time
  parameter real c_ihold = 0.1;
  parameter real c_ihys = 0.01;
  parameter real c_lag = 0.8e-6;
  parameter real b_twake = 2e-6;

  real vd, vg, vds, vx, veff, iarr, vtp, th, drv, vhv, pds, en, rst, uvq, arm, qa, ex, trgs, qs, vdiode;

  analog begin
    vd = V(VDD, VSS);
    vg = V(gate, VSS);
    vhv = V(vh, VSS);

    // the array: its channel between the inner drain and source, the buses to the pins
    vds = `SPL(V(dn_a, sn_a), 0.005);
    veff = `SPL(V(gate, sn_a) - a_vt, a_w);
    vx = vds / (a_c * veff + 0.05);
    iarr = a_b * pow(veff + 1e-9, a_alpha) * vx / pow(1.0 + pow(vx, a_m), 1.0 / a_m)
           * (1.0 + a_lam * vds + limexp((vds - a_vbd) / a_sbd));
    I(dn_a, sn_a) <+ iarr;
    I(VDD, dn_a) <+ V(VDD, dn_a) / a_rd;
    I(sn_a, VSS) <+ V(sn_a, VSS) / a_rs;
    I(gate, VSS) <+ a_cg * ddt(V(gate, VSS)) + a_cgd * ddt(V(gate, VDD));
    I(VDD, VSS) <+ a_cd * ddt(V(VDD, VSS));

    // the detector: DET = C dVDD/dt through R; the re-arm shunt while ARM is high
    arm = (1.0 - V(q)) * `SIG(V(ad) - 0.3, 0.05);
    I(VDD, det) <+ d_c * ddt(V(VDD, det));
    I(det, VSS) <+ V(det, VSS) / d_r + d_cp * ddt(V(det, VSS)) + d_garm * arm * V(det, VSS);

    // the Schmitt: X lags DET by s_tau; the threshold falls from V_T+ to V_T- as trg rises (its hysteresis); a fast
    // rise of an unpowered rail trips it early: Z lags VDD by s_tauz, and TRIG rises once VDD - Z passes s_vz
    I(x, VSS) <+ s_tau * ddt(V(x, VSS)) + V(x, VSS) - V(det, VSS);
    I(z, VSS) <+ s_tauz * ddt(V(z, VSS)) + V(z, VSS) - vd;
    vtp = s_vtpu + (s_vtpp - s_vtpu) * min(max(V(VDD, det) / s_vdd, 0.0), 1.0);
    th = vtp - V(trg) * (vtp - s_vtm);
    I(trg, VSS) <+ s_tauo * ddt(V(trg, VSS)) + V(trg, VSS)
                   - (1.0 - (1.0 - `SIG(V(x, VSS) - th, 0.005))
                            * (1.0 - `SIG(vd - V(z, VSS) - s_vz, 0.02)));
    trgs = `SIG(V(trg) - 0.5, 0.05);

    // the bias: awake with PD low or Q high; READY follows after its wake time
    pds = `SIG(V(PD, VSS) - 0.5 * max(vd, 0.5), 0.1);
    qs = `SIG(V(q) - 0.5, 0.05);
    en = 1.0 - pds * (1.0 - qs);
    I(rd, VSS) <+ b_twake * ddt(V(rd, VSS)) + V(rd, VSS) - en;

    // the comparator: the array's current through its lag; "below" with hysteresis on the return to "hold"
    I(fl, VSS) <+ c_lag * ddt(V(fl, VSS)) + V(fl, VSS) - iarr;
    I(bl, VSS) <+ 10e-9 * ddt(V(bl, VSS)) + V(bl, VSS)
                  - `SIG(c_ihold + V(bl) * c_ihys - V(fl, VSS), c_ihys / 8.0);

    // the latch: the timer tm runs down while latched, the on-time is out once it passes 0.3; the reset request
    // is "below" while READY, or VH under V_UV, and acts only once the on-time is out and TRIG is low
    ex = `SIG(0.3 - V(tm), 0.005);
    uvq = `SIG(l_vuv - vhv, 0.05);
    rst = ex * (1.0 - trgs) * min(V(bl) * `SIG(V(rd) - 0.7, 0.05) + uvq, 1.0);
    I(q, VSS) <+ 0.1e-9 * ddt(V(q, VSS))
                 - (4.0 * trgs * (1.0 - V(q)) - 2.0 * rst * V(q)
                    + 4.0 * V(q) * (1.0 - V(q)) * (V(q) - 0.5) - 0.01 * V(q));
    // the timer is held at 1 only once Q is fully low (under 0.1), and runs down while Q is above 0.5: a reset, once
    // the time is out, completes and never stalls with Q half-way
    I(tm, VSS) <+ ddt(V(tm, VSS)) - ((1.0 - `SIG(V(q) - 0.1, 0.02)) * (1.0 - V(tm)) / 10e-9
                                      - qs * V(tm) / (l_ton / ln(1.0 / 0.3)));
    I(ad, VSS) <+ ddt(V(ad, VSS)) - (qs * (1.0 - V(ad)) / 10e-9 - (1.0 - qs) * V(ad) / (l_tarm / ln(1.0 / 0.3)));

    // the driver: GATE = Q or TRIG after its delay, pulled to VH or VSS with a strength that grows with VH
    drv = 1.0 - (1.0 - trgs) * (1.0 - qs);
    I(dn, VSS) <+ g_tau * ddt(V(dn, VSS)) + V(dn, VSS) - drv;
    I(vh, gate) <+ g_up * V(dn) * `SPL(vhv - g_vt, 0.05) * V(vh, gate) + g_cc * ddt(V(vh, VSS));
    I(gate, VSS) <+ g_dn * (1.0 - V(dn)) * `SPL(vhv - g_vt, 0.05) * V(gate, VSS);

    // the held node: the diode and the bypass PMOS (on at rest, off while latched or armed) from VDD, the
    // limiter, the reservoir and the control's load while latched
    qa = 1.0 - (1.0 - qs) * (1.0 - `SIG(V(ad) - 0.3, 0.05));
    vdiode = V(hd, vh);
    I(VDD, hd) <+ V(VDD, hd) / max(h_rs, 1e-3);
    I(hd, vh) <+ h_is * (limexp(vdiode / (h_n * $vt)) - 1.0);
    I(VDD, vh) <+ h_gbyp * (1.0 - qa) * `SPL(vd - g_vt, 0.05) * V(VDD, vh);
    I(vh, VSS) <+ h_ilim * limexp((vhv - h_vlim) / h_slim) + h_cres * ddt(V(vh, VSS)) + h_iq * qs + 1e-12 * vhv;
    I(PD, VSS) <+ 1e-12 * V(PD, VSS);
  end
endmodule
