"""The behavioural model's command bench: block simulations at one corner, the parameter fit, the model against the
transistors on the 1 A discharge.

Run by the sign-off (signoff/reengageclamp.toml, bench model) once a corner and pd, in $SIGNOFF_DIR, with
$SIGNOFF_HEADER (models, corner, temperature, .param vdd) and $SIGNOFF_NETLIST (the listed leaf cells, the drawn ones
extracted). It
  1. simulates each block the model has a parameter of (the array's I-V and gate charge, the detector and the Schmitt
     on a 1 V/ns edge and on slow ramps, the driver into the array's gate, the held diode and limiter, the
     reservoir, the latch's on-time, re-arm window and V_UV, the comparator's threshold, hysteresis and lag, the
     bias's wake);
  2. fits the model's parameters to them (numpy, scipy) and writes them to params.json and model.cir; the runs at
     pd 0 and 1 of a corner share one fit (build/model/fits/, keyed on a hash of the header, the netlists, this
     script and the model's source);
  3. compiles model/reengageclamp.va with OpenVAF into build/model (as make model does) unless that is up to date;
  4. runs the transistors and the model on the discharge bench's 1 A pulse (10 ns rise) and prints
     model.peak_error_pct and every fitted parameter as a figure ("name = value").
It exits non-zero when a simulation, a reading or a fit fails.

    python3 model/fit.py              (in a sign-off run)
    python3 model/fit.py --dir D      (by hand: D must hold header.spice and cells.spice)
"""

import argparse
import fcntl
import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parent.parent
VA = ROOT / "model" / "reengageclamp.va"
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(RuntimeError):
    """A simulation, a reading or a fit that failed: the bench must exit non-zero."""


# ---------------------------------------------------------------------------------------------------------------
# readings (product code with tests: tests/test_model_fit.py)

def figures(text):
    """The 'name = number' lines of an ngspice log (print, echo, and meas with its trailing 'from= ... to= ...'), as a
    dict. A name printed twice keeps its last value."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUM + r")(?:\s|$)", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def read_table(path, ncols):
    """A wrdata file of ncols vectors: ngspice writes (x, y) pairs, so 2 * ncols columns; returns x and the ys as
    columns of one array (n, 1 + ncols). Fails on a missing, empty or ragged file."""
    p = Path(path)
    if not p.is_file():
        raise FitError(f"no table {p}")
    rows = []
    for k, line in enumerate(p.read_text().splitlines()):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 * ncols:
            raise FitError(f"{p.name}: line {k + 1} has {len(parts)} columns, not {2 * ncols}")
        try:
            vals = [float(v) for v in parts]
        except ValueError as e:
            raise FitError(f"{p.name}: line {k + 1}: {e}") from None
        rows.append([vals[0]] + vals[1::2])
    if len(rows) < 3:
        raise FitError(f"{p.name}: {len(rows)} rows")
    return np.array(rows)


def crossing(t, y, level, rising=True, after=None):
    """The first time after 'after' at which y crosses level in the given direction (linear between samples)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    s = y - level
    for k in range(1, len(t)):
        if after is not None and t[k] <= after:
            continue
        a, b = s[k - 1], s[k]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a)
    raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


def schmitt_trip(slope, vtp, vtm, s_tau, s_tauz, s_vz, s_tauo, vdd=None, h=None):
    """The DET level (DET = slope * t; VDD = DET, or fixed at vdd and settled) at which the model's Schmitt
    (reengageclamp.va) crosses TRIG = VDD / 2. The static path: X lags DET by s_tau against the threshold (V_T+, V_T-
    once tripped). The early path: Z, the output stage's weak pull-up node, lags VDD by s_tauz, and TRIG rises once
    VDD - Z passes s_vz (a fast rise of an unpowered rail). trg, the bistable state, has its own s_tauo. Implicit
    Euler, 2 mV of DET a step unless h is given; None if it never trips by DET = 8 V."""
    h = h or 0.002 / slope
    x = trg = 0.0
    z = 0.0 if vdd is None else vdd
    u = 0.0
    while u < 8.0:
        u += slope * h
        sup = u if vdd is None else vdd
        x = (x * s_tau + h * u) / (s_tau + h)
        z = (z * s_tauz + h * sup) / (s_tauz + h)
        th = vtp - trg * (vtp - vtm)
        a = 0.5 * (1 + math.tanh((x - th) / 0.005))
        e = 0.5 * (1 + math.tanh((sup - z - s_vz) / 0.02))
        target = 1.0 - (1.0 - a) * (1.0 - e)
        trg = (trg * s_tauo + h * target) / (s_tauo + h)
        if trg >= 0.5:
            return u
    return None


# the fastest rise from rest that must not trip the Schmitt early (V/s): a rail powered up through a current limit
SLOW_RISE = 30e6


def fit_schmitt(vtp, vtpp, vtm, vdd, ramps):
    """s_tau, s_tauz, s_vz and s_tauo of schmitt_trip from the DET levels at which TRIG crossed on fast ramps
    (slope, level, powered: VDD at vdd and settled, else VDD = DET), four or more, one powered at least (the static
    path's lag) and three not (the early path), by least squares; a slow ramp's step is 20 ps of its time at most
    10 mV. Returns the four and the largest error of a trip
    (V); more than 0.3 V fails."""
    if len(ramps) < 4 or not any(r[2] for r in ramps) or sum(1 for r in ramps if not r[2]) < 3:
        raise FitError("fit_schmitt: needs a powered ramp and three unpowered")
    for f_ in ramps:
        if not (f_[0] > 0 and f_[1] is not None and 0 < f_[1] < 8):
            raise FitError(f"fit_schmitt: a ramp of slope {f_[0]} crossing at {f_[1]}")

    def unpack(x):
        # Z's lag is a share (under 0.9) of the most that keeps a 30 V/us rise from rest clear of the early trip
        # (VDD - Z = 30 V/us x s_tauz < s_vz): the specification's power-up through a current limit
        st, share, vz, so = math.exp(x[0]), x[1], x[2], math.exp(x[3])
        return st, share * vz / SLOW_RISE, vz, so

    def res(x):
        st, sz, vz, so = unpack(x)
        out = []
        for slope, level, powered in ramps:
            got = schmitt_trip(slope, vtpp if powered else vtp, vtm, st, sz, vz, so, vdd=vdd if powered else None,
                               h=max(0.002 / slope, min(0.01 / slope, 1e-9)))
            out.append((got if got is not None else 8.0) - level)
        return out
    starts = [[math.log(st), share, vz, math.log(so)]
              for st in (0.2e-9, 1e-9) for share in (0.2, 0.5, 0.85) for vz in (0.8, 1.5, 2.2) for so in (0.1e-9, 0.4e-9)]
    # the best few starts by their first cost, then each polished
    starts.sort(key=lambda x0: float(np.sum(np.square(res(x0)))))
    best = None
    for x0 in starts[:4]:
        r = least_squares(res, x0, bounds=([math.log(1e-12), 0.01, 0.05, math.log(1e-12)],
                                           [math.log(1e-7), 0.9, 8.0, math.log(1e-8)]), diff_step=0.01)
        if best is None or r.cost < best.cost:
            best = r
    worst = max(abs(v) for v in best.fun)
    if worst > 0.3:
        raise FitError(f"fit_schmitt: a trip {worst:.3g} V off")
    st, sz, vz, so = unpack(best.x)
    return st, sz, vz, so, worst


def spl(x, w):
    return w * np.logaddexp(0.0, x / w)


def array_intrinsic(p, vgs, vds):
    """The array's channel (reengageclamp.va): Id = B Veff^a F(Vds / Vdsat) (1 + lam Vds + exp((Vds - vbd) / sbd)),
    Veff = w ln(1 + exp((Vgs - Vt) / w)) (a smooth Vgs - Vt, w its turn-on's width), Vdsat = c Veff + 0.05 V,
    F(x) = x / (1 + x^m)^(1/m) (triode to saturation), Vds smoothed above zero (5 mV), and the drain's avalanche above
    vbd."""
    b, vt, alpha, c, lam, m, vbd, sbd, w = p[:9]
    veff = spl(np.asarray(vgs, float) - vt, w)
    vds = spl(np.asarray(vds, float), 0.005)
    x = vds / (c * veff + 0.05)
    f = x / (1.0 + x ** m) ** (1.0 / m)
    return b * (veff + 1e-9) ** alpha * f * (1 + lam * vds + np.exp((vds - vbd) / sbd))


def array_current(p, vg, vd):
    """The array at its pins: the channel behind its buses, rs in the source (degenerating the gate) and rd in the
    drain: I = array_intrinsic(Vg - I rs, Vd - I (rs + rd)), solved by bisection point by point."""
    rs, rd = p[9], p[10]
    vg, vd = np.broadcast_arrays(np.asarray(vg, float), np.asarray(vd, float))
    lo = np.zeros(vg.shape)
    hi = np.maximum(vd, 0.0) / max(rs + rd, 1e-6) + 1e-12
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        over = array_intrinsic(p, vg - mid * rs, vd - mid * (rs + rd)) < mid
        hi = np.where(over, mid, hi)
        lo = np.where(over, lo, mid)
    return 0.5 * (lo + hi)


def fit_array(vg, vd, i):
    """B, Vt, a, c, lam, m, vbd, sbd, w, rs, rd of array_current from an I-V grid (Vd at 0 or above), by least
    squares on the current, each point weighted by 1 / (|I| + 50 mA): the clamp's working range (0.1 to 3 A) counts
    relative, the turn-on below it absolute."""
    vg, vd, i = (np.asarray(a, float) for a in (vg, vd, i))
    if len(i) < 16 or not np.all(np.isfinite(i)):
        raise FitError("fit_array: too few or non-finite points")
    wt = 1.0 / (np.abs(i) + 0.05)

    def res(p):
        return (array_current(p, vg, vd) - i) * wt
    r = least_squares(res, [1.0, 0.8, 1.3, 0.8, 0.02, 2.0, 9.0, 1.0, 0.1, 0.15, 0.15],
                      bounds=([1e-4, 0.0, 0.5, 0.05, -0.1, 0.5, 3.0, 0.05, 0.02, 1e-3, 1e-3],
                              [100, 3.0, 2.5, 5, 0.3, 10.0, 30.0, 10.0, 1.0, 2.0, 2.0]))
    if not r.success:
        raise FitError("fit_array: " + r.message)
    return r.x


def rc_response(t, vin, tau, k):
    """DET of the detector: dDET/dt = k dVin/dt - DET / tau (C from the input and R and Cp to ground: tau = R (C +
    Cp), k = C / (C + Cp)), on the samples (t, vin), DET(0) = 0 (an implicit step a sample: stable on any grid)."""
    det = np.zeros(len(t))
    for j in range(1, len(t)):
        h = t[j] - t[j - 1]
        det[j] = (det[j - 1] + k * (vin[j] - vin[j - 1])) / (1.0 + h / tau)
    return det


def fit_rc(t, vin, det):
    """tau and k of rc_response from a waveform, least squares. A voltage alone fixes only these two: R comes from
    a DC reading, and C = k tau / R, Cp = (1 - k) tau / R."""
    t, vin, det = (np.asarray(a, float) for a in (t, vin, det))
    scale = max(np.max(np.abs(det)), 1e-3)

    def res(x):
        return (rc_response(t, vin, math.exp(x[0]), x[1]) - det) / scale
    r = least_squares(res, [math.log(50e-9), 0.9], bounds=([math.log(1e-12), 0.01], [math.log(1e-3), 1.0]))
    rms = float(np.sqrt(np.mean(r.fun ** 2)))
    if not r.success or rms > 0.05:
        raise FitError(f"fit_rc: rms error {rms:.3f} of the peak")
    return math.exp(r.x[0]), float(r.x[1])


def fit_diode(v, i, vt):
    """is, n and rs of a diode I = is (exp((V - I rs) / (n vt)) - 1) from forward points (V, I), least squares on
    log I over the points from 10 nA to 1 A."""
    v, i = np.asarray(v, float), np.asarray(i, float)
    k = (i > 1e-8) & (i < 1.0)
    if k.sum() < 4:
        raise FitError("fit_diode: fewer than 4 points above 10 nA")
    v, i = v[k], i[k]

    def res(p):
        lis, n, rs = p
        return np.log((i + np.exp(lis)) / np.exp(lis)) * n * vt + i * rs - v
    r = least_squares(res, [math.log(1e-14), 1.0, 1.0], bounds=([-80, 0.5, 0.0], [-5, 3.0, 1e3]))
    if not r.success:
        raise FitError("fit_diode: " + r.message)
    return math.exp(r.x[0]), r.x[1], r.x[2]


def sig(x, w):
    return 0.5 * (1.0 + np.tanh(np.asarray(x, float) / w))


def driver_response(t, q, vh, c, cgd, g_tau, g_up, g_dn, g_vt, g_cc, vq):
    """GATE of the model's driver (reengageclamp.va): the input state dn follows sig(Q / vq - 0.5) with g_tau;
    C dVg/dt = (cgd + g_cc) dVH/dt (the drain on VH) + g_up dn S (VH - Vg) - g_dn (1 - dn) S Vg,
    S = spl(VH - g_vt). Semi-implicit Euler on the samples, Vg(0) = 0."""
    vg = np.zeros(len(t))
    dn = 0.0
    drv = sig(np.asarray(q) / vq - 0.5, 0.05)
    for k in range(1, len(t)):
        h = t[k] - t[k - 1]
        dn = (dn * g_tau + h * drv[k]) / (g_tau + h)
        s_ = math.log1p(math.exp(min((vh[k] - g_vt) / 0.05, 600.0))) * 0.05
        gu, gd = g_up * dn * s_, g_dn * (1.0 - dn) * s_
        vg[k] = (c * vg[k - 1] + (cgd + g_cc) * (vh[k] - vh[k - 1]) + h * gu * vh[k]) / (c + h * (gu + gd))
    return vg


def fit_driver(tab, vdd, p):
    """g_tau, g_up, g_dn, g_vt and g_cc from the driver deck's two copies: columns t, Q, GATE (VH at vdd, drain at
    VSS) and VH, GATE (VH and the drain ramped, Q and TRIG low). Least squares on both gates, on a 20 ps grid."""
    t = np.arange(0.0, tab[-1, 0], 20e-12)
    q1 = np.interp(t, tab[:, 0], tab[:, 1])
    g1 = np.interp(t, tab[:, 0], tab[:, 2])
    h2 = np.interp(t, tab[:, 0], tab[:, 3])
    g2 = np.interp(t, tab[:, 0], tab[:, 4])
    h1 = np.full(len(t), vdd)
    c1 = p["a_cg"] + p["a_cgd"]

    def res(lp):
        g_tau, g_up, g_dn, g_cc = np.exp(lp[:4])
        g_vt = lp[4]
        r1 = driver_response(t, q1, h1, c1, 0.0, g_tau, g_up, g_dn, g_vt, 0.0, vdd) - g1
        r2 = driver_response(t, 0 * t, h2, c1, p["a_cgd"], g_tau, g_up, g_dn, g_vt, g_cc, vdd) - g2
        return np.concatenate([r1, 3.0 * r2]) / vdd
    x0 = [math.log(0.5e-9), math.log(0.02), math.log(0.02), math.log(1e-12), 1.0]
    r = least_squares(res, x0, bounds=([math.log(1e-12), math.log(1e-5), math.log(1e-5), math.log(1e-16), 0.0],
                                       [math.log(1e-7), math.log(10), math.log(10), math.log(1e-9), 3.0]))
    rms = float(np.sqrt(np.mean(r.fun ** 2)))
    if not r.success or rms > 0.05:
        raise FitError(f"fit_driver: rms error {rms:.3f} of the supply")
    g_tau, g_up, g_dn, g_cc = np.exp(r.x[:4])
    return {"g_tau": g_tau, "g_up": g_up, "g_dn": g_dn, "g_cc": g_cc, "g_vt": float(r.x[4])}


# ---------------------------------------------------------------------------------------------------------------
# the block decks: each includes the sign-off's header and netlist and prints or writes what its fit reads

ARRAY_IV = """* the clamp array's I-V: Vg 0 to 6.5 V, Vd 0 to 10 V, the sense finger into R1's 206 ohm
vd d 0 0
vg g 0 0
xa d g sns ks 0 clamp_array
rsk sns ks 206
.control
set num_threads=1
dc vg 0 6.5 0.25 vd 0 10 0.5
wrdata array_iv.txt -i(vd) v(g) v(d)
.endc
"""

ARRAY_CAP = """* the array's gate charge: gate ramped 0 to 5 V with the drain at 0 (Cg + Cgd); drain ramped with the gate at 0 (Cgd,
* and the drain's own charge)
vd1 d1 0 0
vg1 g1 0 pwl(0 0 2n 0 12n 5)
xa1 d1 g1 s1 k1 0 clamp_array
rk1 s1 k1 206
vd2 d2 0 pwl(0 0 2n 0 12n 5)
vg2 g2 0 0
xa2 d2 g2 s2 k2 0 clamp_array
rk2 s2 k2 100
.control
set num_threads=1
tran 10p 40n
meas tran qg1 integ i(vg1) from=0 to=40n
meas tran qg2 integ i(vg2) from=0 to=40n
meas tran qd2 integ i(vd2) from=0 to=40n
.endc
"""

FRONT = """* the detector with the Schmitt on its DET (the rail 0 to 3.5 V at 1 V/ns, then held: the RC fit); the Schmitt
* alone with VDD = DET on ramps of 1, 0.5, 0.25, 0.1, 0.05 and 0.03 V/ns and a slow one (V_T+ unpowered), and at
* the supply on ramps of 1 and 0.01 V/ns (its early trip powered, its lag) and slow ones (V_T+, V_T-);
* the re-arm shunt's conductance. Each crossing is read once its ramp has passed 0.5 V (both sides start at 0 V).
vr r 0 pwl(0 0 2n 0 5.5n 3.5)
vpp pp 0 {vdd}
xd r 0 det arm0 rc_detector
xs det trig r 0 schmitt
varm0 arm0 0 0
vf f 0 pwl(0 0 2n 0 8n 6)
xsf f trigf f 0 schmitt
vf2 f2 0 pwl(0 0 2n 0 26n 6)
xsf2 f2 trigf2 f2 0 schmitt
vf3 f3 0 pwl(0 0 2n 0 122n 6)
xsf3 f3 trigf3 f3 0 schmitt
vf4 f4 0 pwl(0 0 2n 0 62n 6)
xsf4 f4 trigf4 f4 0 schmitt
vf5 f5 0 pwl(0 0 2n 0 14n 6)
xsf5 f5 trigf5 f5 0 schmitt
vf6 f6 0 pwl(0 0 2n 0 202n 6)
xsf6 f6 trigf6 f6 0 schmitt
vg1 g1 0 pwl(0 0 2n 0 8n 6)
xsg1 g1 trigg1 pp 0 schmitt
vg2 g2 0 pwl(0 0 2n 0 602n 6)
xsg2 g2 trigg2 pp 0 schmitt
vu u 0 pwl(0 0 20u 5)
xsu u trigu u 0 schmitt
vp p 0 pwl(0 0 20u 5 40u 0)
xsp p trigp pp 0 schmitt
vsh sh 0 1
vaon aon 0 {vdd}
xdsh 0 0 sh aon rc_detector
vsh0 sh0 0 1
xdsh0 0 0 sh0 0 rc_detector
.control
set num_threads=1
tran 10p 610n
wrdata front_rc.txt v(r) v(det)
let vdd2 = v(f) / 2
meas tran tfc when v(trigf)=vdd2 rise=1 from=2.5n
meas tran vcross find v(f) at=tfc
let vdd22 = v(f2) / 2
meas tran tfc2 when v(trigf2)=vdd22 rise=1 from=4n
meas tran vcross2 find v(f2) at=tfc2
let vdd23 = v(f3) / 2
meas tran tfc3 when v(trigf3)=vdd23 rise=1 from=12n
meas tran vcross3 find v(f3) at=tfc3
let vdd24 = v(f4) / 2
meas tran tfc4 when v(trigf4)=vdd24 rise=1 from=7n
meas tran vcross4 find v(f4) at=tfc4
let vdd25 = v(f5) / 2
meas tran tfc5 when v(trigf5)=vdd25 rise=1 from=3n
meas tran vcross5 find v(f5) at=tfc5
let vdd26 = v(f6) / 2
meas tran tfc6 when v(trigf6)=vdd26 rise=1 from=19n
meas tran vcross6 find v(f6) at=tfc6
let ppd2 = v(pp) / 2
meas tran tg1 when v(trigg1)=ppd2 rise=1 from=2n
meas tran vpow1 find v(g1) at=tg1
meas tran tg2 when v(trigg2)=ppd2 rise=1 from=2n
meas tran vpow2 find v(g2) at=tg2
reset
tran 10n 40u
let u2 = v(u) / 2
meas tran tu when v(trigu)=u2 rise=1 from=2u
meas tran vtpu find v(u) at=tu
let pp2 = v(pp) / 2
meas tran tp when v(trigp)=pp2 rise=1
meas tran vtpp find v(p) at=tp
meas tran tm when v(trigp)=pp2 fall=1
meas tran vtm find v(p) at=tm
meas tran ish avg i(vsh) from=1u to=2u
meas tran ish0 avg i(vsh0) from=1u to=2u
.endc
"""

DRIVER = """* the driver into the array's gate: Q stepped up and down with VH at the supply (its delay and strength); VH and
* the rail ramped 0 to the supply at 1 V/ns with Q and TRIG low (the gate's coupling to VH before the trip)
vh1 h1 0 {vdd}
vq1 q1 0 pwl(0 0 5n 0 5.1n {vdd} 60n {vdd} 60.1n 0)
xdr1 q1 0 g1 h1 0 driver
xa1 0 g1 s1 k1 0 clamp_array
rk1 s1 k1 206
vh2 h2 0 pwl(0 0 5n 0 {5n + vdd * 1n} {vdd})
xdr2 0 0 g2 h2 0 driver
xa2 h2 g2 s2 k2 0 clamp_array
rk2 s2 k2 100
.control
set num_threads=1
tran 5p 120n
wrdata driver.txt v(q1) v(g1) v(h2) v(g2)
.endc
"""

HELD = """* the held diode (VDD to VH, the bypass off: QA at VH), the bypass on (QA low), the limiter (VDD = VH swept), the
* reservoir's charge
vvh vh 0 3
vdd1 d1 0 3
xh1 d1 vh vh 0 held_diode
vh2 vh2 0 4
vd2 d2 0 4.1
xh2 d2 vh2 0 0 held_diode
vl l 0 5
xh3 l l l 0 held_diode
vr r 0 pwl(0 0 10n 0 110n 5)
xr r 0 reservoir
.control
set num_threads=1
op
let ibyp = -i(vd2)
print ibyp
dc vdd1 3.0 4.5 0.01
let ivh = i(vvh)
let idd = -i(vdd1)
wrdata held_diode.txt ivh idd
dc vl 5.0 10.0 0.01
let il = -i(vl)
wrdata held_lim.txt il
tran 1n 150n
meas tran qres integ i(vr) from=0 to=150n
.endc
"""

LATCH = """* the latch (with the driver on Q): its minimum on-time and re-arm window with the reset requested from the set on;
* its V_UV with VH ramped down at 100 mV/us and no request; the control's load on VH while latched (latch, driver,
* bias and comparator at VH = the supply (each VH ramped up in 0.5 us, so the latch powers up reset), PD high, the comparator's input at 60 mV, in "hold")
vh1 h1 0 pwl(0 0 0.5u {vdd})
vt1 t1 0 pwl(0 0 1u 0 1.0003u {vdd} 1.0203u {vdd} 1.0206u 0)
xl1 t1 h1 q1 qb1 qa1 arm1 h1 0 sr_latch
xd1 q1 t1 g1 h1 0 driver
cg1 g1 0 13p
vh2 h2 0 pwl(0 0 1u {vdd} 12u {vdd} {12u + (vdd - 1.5) / 100e3} 1.5)
vt2 t2 0 pwl(0 0 2u 0 2.0003u {vdd} 2.0203u {vdd} 2.0206u 0)
xl2 t2 0 q2 qb2 qa2 arm2 h2 0 sr_latch
xd2 q2 t2 g2 h2 0 driver
cg2 g2 0 13p
vh3 h3 0 pwl(0 0 0.5u {vdd})
vt3 t3 0 pwl(0 0 1u 0 1.0003u {vdd} 1.0203u {vdd} 1.0206u 0)
vpd pd 0 {vdd}
vsn sn 0 60m
xl3 t3 rst3 q3 qb3 qa3 arm3 h3 0 sr_latch
xd3 q3 t3 g3 h3 0 driver
cg3 g3 0 13p
xb3 pd q3 h3 0 ibn3 iref3 rdy3 bias
xc3 sn 0 q3 rst3 h3 0 ibn3 iref3 rdy3 hold_comparator
.control
set num_threads=1
tran 10n 20u
let h12 = v(h1) / 2
meas tran tset when v(q1)=h12 rise=1 from=0.9u
meas tran toff when v(q1)=h12 fall=1 from=0.9u
meas tran tarm0 when v(arm1)=h12 rise=1 from=0.9u
meas tran tarm1 when v(arm1)=h12 fall=1 from=0.9u
meas tran iq avg i(vh3) from=12u to=20u
reset
tran 20n @TEND@
let h22 = v(h2) / 2
meas tran tuv when v(q2)=h22 fall=1 from=3u
meas tran vuv find v(h2) at=tuv
.endc
"""

COMPARATOR = """* the holding comparator with its bias and the array's sense finger, VH and the gate at 4.5 V, Q high, PD high: the
* array's current ramped down at 2 mA/us through the threshold and back up (the release trip and the return), and
* a copy ramped at 20 mA/us: the two release trips give the static threshold and the lag
vsup vs 0 4.5
rsup vs VH 100
cvh VH 0 20p
vg gi 0 4.5
rg gi GATE 1k
vpd pdi 0 {vdd}
rpd pdi PD 1k
vq qi 0 pwl(0 0 0.5u 0 0.51u 4.5)
rq qi Q 1k
i1 0 R1 pwl(0 260m 20u 260m 140u 20m 150u 20m 270u 260m)
cr1 R1 0 1n
dcl1 R1 c7 dclamp
vm1 R1 D1 0
xa1 D1 GATE S1 K1 0 clamp_array
xb1 PD Q VH 0 IBN1 IREF1 RDY1 bias
xc1 S1 K1 Q RST1 VH 0 IBN1 IREF1 RDY1 hold_comparator
i2 0 R2 pwl(0 260m 20u 260m 32u 20m)
cr2 R2 0 1n
dcl2 R2 c7 dclamp
vm2 R2 D2 0
xa2 D2 GATE S2 K2 0 clamp_array
xb2 PD Q VH 0 IBN2 IREF2 RDY2 bias
xc2 S2 K2 Q RST2 VH 0 IBN2 IREF2 RDY2 hold_comparator
* the rails clamped at ~7.5 V, off in any working array (the rail sits at ~0.1 V at 260 mA), so that an array too
* weak to carry the forced current leaves the run readable
vc7 c7 0 7
.model dclamp d(is=1e-14 n=1)
.control
set num_threads=1
tran 20n 270u
let hh = v(VH) / 2
meas tran t1 when v(RST1)=hh rise=1 from=20u
meas tran ihold find i(vm1) at=t1
meas tran t1r when v(RST1)=hh fall=1 from=150u
meas tran iret find i(vm1) at=t1r
meas tran t2 when v(RST2)=hh rise=1 from=20u
meas tran ifast find i(vm2) at=t2
.endc
"""

WAKE = """* the bias's wake: PD falls with Q low, VH at the supply, into the comparator's loads
vh h 0 {vdd}
vpd pdi 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
rpd pdi pd 1k
vsn sn 0 20m
xb pd 0 h 0 ibn iref rdy bias
xc sn 0 0 rst h 0 ibn iref rdy hold_comparator
.control
set num_threads=1
tran 10n 40u
let hh = v(h) / 2
meas tran tr when v(rdy)=hh rise=1 from=5u
let ready_s = tr - 5.01e-6
print ready_s
.endc
"""

# the discharge of the discharge bench (benches/fixtures/discharge_pulse.spice): 1 A, 10 ns rise, 100 ns, through the
# 50 ohm line into the unpowered rail's 1 nF; PD tied to the rail through 1 kohm (pd 1) or to VSS (pd 0)
DISCHARGE = """.include @ROOT@/benches/fixtures/pulse_line.spice
xsrc rail pulse_line trise=10n width=100n tdel=20n vpk=60
crail rail 0 1n
vsense rail vddpin 0
rpdh rail pdpin @RPDH@
rpdl pdpin 0 @RPDL@
@DUT@
.control
set num_threads=1
tran 20p 400n 0 0.1n
meas tran peak_v max v(rail)
meas tran iplateau_a avg i(vsense) from=60n to=110n
wrdata @NAME@.txt v(rail) i(vsense)
.endc
"""


# the main function on the model alone, as the cycle and holding benches run the transistors: the supply ({vdd}
# behind a current limit into 1 nF, its set point ramped in 5 us) and the 1 A pulse at 15 us (benches/fixtures)
POWERED = """.include @ROOT@/benches/fixtures/limited_supply.spice
.include @ROOT@/benches/fixtures/pulse_line.spice
vset set 0 pwl(0 0 5u {vdd})
xsup rail set lim limited_supply
xsrc rail pulse_line trise=@TRISE@ width=100n tdel=15u vpk=60
crail rail 0 1n
vsense rail vddpin 0
rpdh rail pdpin @RPDH@
rpdl pdpin 0 @RPDL@
nclamp vddpin 0 pdpin rcm
"""

MODEL_CYCLE = POWERED + """vlim lim 0 29m
.control
set num_threads=1
* a tighter tolerance than the header's: at ff_cold, pd 1 the Schmitt's trip on the pulse's edge stalled the step
* control at 1e-3 ('timestep too small')
option reltol=1e-4
tran 1n 55u 0 2n
meas tran cycle_peak_v max v(rail) from=14.9u to=15.5u
meas tran cycle_iclamp_max_a max i(vsense) from=14.9u to=55u
let v09 = 0.9 * v(set)
meas tran t_i when i(vsense)=1m fall=last
meas tran t_v when v(rail)=v09 rise=last
let t_end = 15.11e-6
let t_last = t_i
if t_v > t_i
  let t_last = t_v
end
let cycle_recover_us = (t_last - t_end) * 1e6
print cycle_recover_us
.endc
"""

MODEL_HOLDING = POWERED + """vlim lim 0 pwl(0 200m 21u 200m 31u 0)
.control
set num_threads=1
* a tighter tolerance than the header's: at ff_cold, pd 1 the Schmitt's trip on the pulse's edge stalled the step
* control at 1e-3 ('timestep too small')
option reltol=1e-4
tran 1n 35u 0 2n
meas tran t_rel when i(vsense)=5m fall=1 from=15.2u
let t_read = t_rel - 50n
meas tran ih find i(vsense) at=t_read
let holding_ihold_ma = ih * 1e3
print holding_ihold_ma
.endc
"""


# ---------------------------------------------------------------------------------------------------------------
# running

class Runner:
    """Writes a deck that includes the sign-off's header and netlist, runs ngspice in batch (one thread), and returns
    its figures; any ngspice error or a missing figure fails."""

    def __init__(self, folder, header, netlist):
        self.dir = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for f in (self.header, self.netlist):
            if not f.is_file():
                raise FitError(f"no file {f}")

    def run(self, name, body, need=(), extra="", netlist=True):
        deck = self.dir / f"{name}.cir"
        inc = f".include {self.header}\n" + (f".include {self.netlist}\n" if netlist else "") + extra
        deck.write_text(f"* {name}\n{inc}{body}.end\n")
        log = self.dir / f"{name}.log"
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=self.dir, capture_output=True, text=True, timeout=1800)
        text = p.stdout + "\n" + p.stderr
        log.write_text(text)
        if p.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Error:", text, re.M):
            raise FitError(f"{name}: ngspice failed (see {log})")
        fig = figures(text)
        missing = [n for n in need if n not in fig]
        if missing:
            raise FitError(f"{name}: no {', '.join(missing)} (see {log})")
        return fig

    def table(self, name, ncols):
        return read_table(self.dir / name, ncols)


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


def fit_all(run, vdd, temp, fit_err):
    """Every block run and fit at this corner: returns the model's parameters, by the names of reengageclamp.va, and
    puts the fits' largest errors into fit_err."""
    p = {}
    # -- the array
    run.run("array_iv", ARRAY_IV)
    iv = run.table("array_iv.txt", 3)
    ids, vg, vd = iv[:, 1], iv[:, 2], iv[:, 3]
    (p["a_b"], p["a_vt"], p["a_alpha"], p["a_c"], p["a_lam"], p["a_m"], p["a_vbd"],
     p["a_sbd"], p["a_w"], p["a_rs"], p["a_rd"]) = fit_array(vg, vd, ids)
    f = run.run("array_cap", ARRAY_CAP, need=("qg1", "qg2", "qd2"))
    cgt = abs(f["qg1"]) / 5.0
    p["a_cgd"] = abs(f["qg2"]) / 5.0
    p["a_cg"] = cgt - p["a_cgd"]
    p["a_cd"] = max(abs(f["qd2"]) / 5.0 - p["a_cgd"], 0.0)
    # -- the detector and the Schmitt
    f = run.run("front", FRONT, need=("vcross", "vcross2", "vcross3", "vcross4", "vcross5", "vcross6", "vpow1", "vpow2", "vtpu", "vtpp", "vtm", "ish", "ish0"))
    rc = run.table("front_rc.txt", 2)
    tau, k = fit_rc(rc[:, 0], rc[:, 1], rc[:, 2])
    p["d_r"] = 1.0 / abs(f["ish0"])
    p["d_c"], p["d_cp"] = k * tau / p["d_r"], (1.0 - k) * tau / p["d_r"]
    p["d_garm"] = max(abs(f["ish"]) - abs(f["ish0"]), 1e-9)
    p["s_vtpu"], p["s_vtpp"], p["s_vtm"], p["s_vdd"] = f["vtpu"], f["vtpp"], f["vtm"], vdd
    # the lag (a powered ramp of 1 V/ns) and the early trip (ramps of DET = VDD at 1, 0.5 and 0.25 V/ns)
    # (the slow unpowered ramp, 0.25 V/us, that read V_T+ itself, keeps the early path off on a power-up ramp)
    ramps = [(1e9, f["vcross"], False), (0.5e9, f["vcross5"], False), (0.25e9, f["vcross2"], False),
             (1e9, f["vpow1"], True), (0.25e6, f["vtpu"], False)]
    p["s_tau"], p["s_tauz"], p["s_vz"], p["s_tauo"], fit_err["schmitt_fit_err_v"] = fit_schmitt(
        f["vtpu"], f["vtpp"], f["vtm"], vdd, ramps)
    # the slower ramps, not fitted (the early trip there is a race the model does not carry): the transistors' trip
    # and the model's, unpowered from rest at 100, 50 and 30 V/us and powered at 10 V/us
    for key, slope, powered in (("vcross4", 0.1e9, False), ("vcross3", 0.05e9, False), ("vcross6", 0.03e9, False),
                                ("vpow2", 0.01e9, True)):
        got = schmitt_trip(slope, f["vtpp"] if powered else f["vtpu"], f["vtm"], p["s_tau"], p["s_tauz"], p["s_vz"],
                           p["s_tauo"], vdd=vdd if powered else None)
        tag = f"{slope / 1e6:g}vus" + ("_powered" if powered else "")
        fit_err[f"schmitt_trip_{tag}_transistors_v"] = f[key]
        fit_err[f"schmitt_trip_{tag}_model_v"] = got if got is not None else 8.0
    # -- the driver
    run.run("driver", DRIVER)
    dr = run.table("driver.txt", 4)
    p.update(fit_driver(dr, vdd, p))
    # -- the held diode, the bypass, the limiter, the reservoir
    f = run.run("held", HELD, need=("ibyp", "qres"))
    hd = run.table("held_diode.txt", 2)
    p["h_is"], p["h_n"], p["h_rs"] = fit_diode(hd[:, 0] - 3.0, hd[:, 1], thermal_voltage(temp))
    p["h_gbyp"] = f["ibyp"] / (0.1 * float(spl(4.1 - p["g_vt"], 0.05)))
    lim = run.table("held_lim.txt", 1)
    p["h_ilim"] = 1e-6
    p["h_vlim"] = _v_at(lim[:, 0], lim[:, 1], 1e-6)
    p["h_slim"] = (_v_at(lim[:, 0], lim[:, 1], 1e-5) - p["h_vlim"]) / math.log(10.0)
    p["h_cres"] = abs(f["qres"]) / 5.0
    # -- the latch
    tend = 12e-6 + (vdd - 1.5) / 100e3 + 2e-6
    f = run.run("latch", LATCH.replace("@TEND@", f"{tend:.4g}"), need=("tset", "toff", "tarm0", "tarm1", "iq", "vuv"))
    p["l_ton"] = f["toff"] - f["tset"]
    p["l_tarm"] = f["tarm1"] - f["tarm0"]
    p["l_vuv"] = f["vuv"]
    p["h_iq"] = abs(f["iq"])
    # -- the comparator and the bias
    f = run.run("comparator", COMPARATOR, need=("ihold", "iret", "ifast"))
    # a trip on a ramp of r A/s comes at I_hold - r x lag: two rates give both
    i1, i2 = abs(f["ihold"]), abs(f["ifast"])
    p["c_lag"] = (i1 - i2) / (20e3 - 2e3)
    p["c_ihold"] = i1 + 2e3 * p["c_lag"]
    p["c_ihys"] = max(abs(f["iret"]) - 2e3 * p["c_lag"] - p["c_ihold"], 1e-4)
    if not (p["c_lag"] > 0 and p["c_ihold"] > 0):
        raise FitError(f"comparator: no lag from the trips at {i1:.4g} and {i2:.4g} A")
    f = run.run("wake", WAKE, need=("ready_s",))
    p["b_twake"] = f["ready_s"] / math.log(1.0 / 0.3)
    for k, v in p.items():
        if not math.isfinite(v):
            raise FitError(f"fit: {k} is not finite")
    return p


def _v_at(v, i, level):
    """The first voltage of a rising I(V) sweep at which I reaches level."""
    return crossing(v, i, level, rising=True)


def macro_netlist(folder):
    """core.spice and reengageclamp.spice without their .include lines (the leaf cells come from the sign-off's
    netlist): the macro's two upper levels, written into the run folder."""
    out = []
    for name in ("core.spice", "reengageclamp.spice"):
        text = (ROOT / "cells" / name).read_text()
        out += [ln for ln in text.splitlines() if not ln.lower().startswith(".include")]
    path = Path(folder) / "macro.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def model_card(p):
    return ".model rcm reengageclamp " + " ".join(f"{k}={v:.6g}" for k, v in sorted(p.items())) + "\n"


def compile_model():
    """build/model/reengageclamp.osdi (make model), compiled here if it is missing or older than the source: into a
    file of this process's own, then moved into place, so that runs in parallel never read a half-written one."""
    osdi = ROOT / "build" / "model" / "reengageclamp.osdi"
    if osdi.is_file() and osdi.stat().st_mtime >= VA.stat().st_mtime:
        return osdi
    osdi.parent.mkdir(parents=True, exist_ok=True)
    tmp = osdi.with_name(f".reengageclamp.{os.getpid()}.osdi")
    r = subprocess.run(["openvaf", str(VA), "-o", str(tmp)], capture_output=True, text=True, timeout=600)
    if r.returncode != 0 or not tmp.is_file():
        raise FitError("openvaf failed: " + (r.stdout + r.stderr)[-2000:])
    os.replace(tmp, osdi)
    return osdi


def discharge(run, name, dut, pd, extra="", netlist=True):
    body = (DISCHARGE.replace("@ROOT@", str(ROOT)).replace("@DUT@", dut).replace("@NAME@", name)
            .replace("@RPDH@", "1k" if pd else "1e12").replace("@RPDL@", "1e12" if pd else "1k"))
    return run.run(name, body, need=("peak_v", "iplateau_a"), extra=extra, netlist=netlist)


def fit_key(header, netlist):
    """The fit's inputs, hashed: the corner's header, the cells' netlists, this script and the model's source."""
    h = hashlib.sha256()
    for f in (header, netlist, Path(__file__), VA):
        h.update(Path(f).read_bytes())
    return h.hexdigest()[:20]


def shared_fit(run, vdd, temp):
    """fit_all, done once for a corner's netlists: the runs at pd 0 and 1 of one corner share their inputs, so the
    first to take the lock fits and leaves its parameters in build/model/fits/, and the other reads them (the fit
    does not depend on pd). Returns the parameters and the fits' errors."""
    folder = ROOT / "build" / "model" / "fits"
    folder.mkdir(parents=True, exist_ok=True)
    key = fit_key(run.header, run.netlist)
    done = folder / f"{key}.json"
    with open(folder / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if done.is_file():
            saved = json.loads(done.read_text())
            return saved["params"], saved["errors"]
        fit_err = {}
        p = fit_all(run, vdd, temp, fit_err)
        done.write_text(json.dumps({"params": p, "errors": fit_err}, indent=1, sort_keys=True) + "\n")
        return p, fit_err


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", "")).resolve()
    if not str(folder) or not folder.is_dir():
        raise FitError("no run folder: give --dir or set SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER", str(folder / "header.spice"))
    netlist = os.environ.get("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    htext = Path(header).read_text() if Path(header).is_file() else ""
    m = re.search(r"^\.param vdd=(" + NUM + ")", htext, re.M)
    t = re.search(r"^\.temp (" + NUM + ")", htext, re.M)
    if not (m and t):
        raise FitError(f"the header {header} gives no .param vdd or .temp")
    vdd, temp = float(m.group(1)), float(t.group(1))
    pd = int(float(os.environ.get("SIGNOFF_PD", "0")))
    run = Runner(folder, header, netlist)

    p, fit_err = shared_fit(run, vdd, temp)
    (folder / "params.json").write_text(json.dumps(p, indent=1, sort_keys=True) + "\n")
    (folder / "model.cir").write_text(model_card(p))
    osdi = compile_model()

    macro = macro_netlist(folder)
    ft = discharge(run, "discharge_transistors", "xdut vddpin 0 pdpin reengageclamp\n", pd,
                   extra=f".include {macro}\n")
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    fm = discharge(run, "discharge_model", "nclamp vddpin 0 pdpin rcm\n", pd, extra=model_card(p), netlist=False)
    err = abs(fm["peak_v"] - ft["peak_v"]) / ft["peak_v"] * 100.0
    # the main function on the model: clamps, holds, releases at its holding current and recovers
    main_fn = {}
    for name, deck, trise in (("model_cycle", MODEL_CYCLE, "10n"), ("model_holding", MODEL_HOLDING, "1n")):
        body = (deck.replace("@ROOT@", str(ROOT)).replace("@TRISE@", trise)
                .replace("@RPDH@", "1k" if pd else "1e12").replace("@RPDL@", "1e12" if pd else "1k"))
        need = ("cycle_peak_v", "cycle_recover_us") if name == "model_cycle" else ("holding_ihold_ma",)
        main_fn.update({k: v for k, v in run.run(name, body, need=need, extra=model_card(p), netlist=False).items()
                        if k in need})
    print(f"peak_transistors_v = {ft['peak_v']:.6g}")
    print(f"peak_model_v = {fm['peak_v']:.6g}")
    print(f"iplateau_transistors_a = {ft['iplateau_a']:.6g}")
    print(f"iplateau_model_a = {fm['iplateau_a']:.6g}")
    # the fitted array's strength: its current at a 5 V gate and a 3.5 V drain (about the 1 A discharge's peak)
    pa = [p[k] for k in ("a_b", "a_vt", "a_alpha", "a_c", "a_lam", "a_m", "a_vbd", "a_sbd", "a_w", "a_rs", "a_rd")]
    print(f"i_array_a = {float(array_current(pa, 5.0, 3.5)):.6g}")
    for k, v in sorted(main_fn.items()) + sorted(fit_err.items()):
        print(f"{k} = {v:.6g}")
    for k, v in sorted(p.items()):
        print(f"{k} = {v:.6g}")
    print(f"peak_error_pct = {err:.6g}")


if __name__ == "__main__":
    try:
        main()
    except FitError as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
