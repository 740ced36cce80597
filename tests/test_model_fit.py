"""The model bench's readings and fits (model/fit.py) on known answers: synthetic data made by the fit's own equations
with known parameters must give them back, tightly enough to catch a factor of 2 or a swapped sign; a missing or
garbled input must fail. No ngspice, no kit."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import fit  # noqa: E402


def test_figures_reads_print_echo_and_meas_lines():
    text = "peak_v = 3.5161\nqg1                 =  -4.09656e-11 from=  0.00000e+00 to=  4.00000e-08\n" \
           "junk line\nx = 1\nx = 2\nname = abc\n"
    f = fit.figures(text)
    assert f == {"peak_v": 3.5161, "qg1": -4.09656e-11, "x": 2.0}


def test_read_table_pairs_and_failures(tmp_path):
    good = tmp_path / "t.txt"
    good.write_text("".join(f"{k} {2 * k} {k} {-k}\n" for k in range(5)))
    tab = fit.read_table(good, 2)
    assert tab.shape == (5, 3) and tab[3, 1] == 6 and tab[3, 2] == -3
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "none.txt", 2)
    bad = tmp_path / "b.txt"
    bad.write_text("0 1 0 2\n1 2 1\n2 3 2 4\n3 4 3 5\n")
    with pytest.raises(fit.FitError):
        fit.read_table(bad, 2)
    nan = tmp_path / "n.txt"
    nan.write_text("0 1\n1 x\n2 3\n")
    with pytest.raises(fit.FitError):
        fit.read_table(nan, 1)


def test_crossing_both_edges_and_none():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 4.0, 2.0, 0.0])
    assert fit.crossing(t, y, 1.0, rising=True) == pytest.approx(0.5)
    assert fit.crossing(t, y, 1.0, rising=False) == pytest.approx(3.5)
    assert fit.crossing(t, y, 3.0, rising=False, after=1.0) == pytest.approx(2.5)
    with pytest.raises(fit.FitError):
        fit.crossing(t, y, 3.0, rising=True, after=2.5)
    with pytest.raises(fit.FitError):
        fit.crossing(t, y, 5.0)


def test_fit_rc_gives_back_tau_and_ratio():
    t = np.linspace(0, 400e-9, 4001)
    vin = np.clip((t - 2e-9) / 1e-9, 0, 3.5)
    det = fit.rc_response(t, vin, 80e-9, 0.9)
    tau, k = fit.fit_rc(t, vin, det)
    assert tau == pytest.approx(80e-9, rel=0.01) and k == pytest.approx(0.9, rel=0.01)
    # a waveform that is no RC response (DET rising on a flat input) fails
    with pytest.raises(fit.FitError):
        fit.fit_rc(t, vin, np.linspace(0, 3, len(t)))


def test_rc_response_known_answer():
    # a step of 1 V at k = 1: DET = exp(-t / tau), within the implicit step's error
    t = np.linspace(0, 100e-9, 10001)
    vin = np.where(t > 0, 1.0, 0.0)
    det = fit.rc_response(t, vin, 20e-9, 1.0)
    assert det[5000] == pytest.approx(math.exp(-50 / 20), rel=0.01)


def test_fit_diode_gives_back_is_and_n():
    vt = fit.thermal_voltage(27.0)
    assert vt == pytest.approx(0.025852, rel=1e-3)
    i = np.logspace(-8, -1, 40)
    v = 1.2 * vt * np.log(i / 1e-14 + 1) + i * 2.0
    is_, n, rs = fit.fit_diode(v, i, vt)
    assert is_ == pytest.approx(1e-14, rel=0.05) and n == pytest.approx(1.2, rel=0.01)
    assert rs == pytest.approx(2.0, rel=0.05)
    with pytest.raises(fit.FitError):
        fit.fit_diode(v[:3], i[:3], vt)


P_ARRAY = [1.0, 0.85, 1.3, 0.07, -0.05, 0.6, 6.5, 0.75, 0.055, 0.12, 0.38]


def test_array_current_solves_its_buses():
    # at the solution the channel's current equals the pin current with the buses' drops taken out
    i = fit.array_current(P_ARRAY, 3.0, 3.5)
    rs, rd = P_ARRAY[9], P_ARRAY[10]
    assert fit.array_intrinsic(P_ARRAY, 3.0 - i * rs, 3.5 - i * (rs + rd)) == pytest.approx(i, rel=1e-6)
    # more gate, more current; no drain voltage, no current
    assert fit.array_current(P_ARRAY, 3.5, 3.5) > i > 0
    assert fit.array_current(P_ARRAY, 3.0, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_fit_array_gives_back_the_currents():
    vg, vd = np.meshgrid(np.arange(0, 6.51, 0.5), np.arange(0, 10.01, 1.0))
    vg, vd = vg.ravel(), vd.ravel()
    i = fit.array_current(P_ARRAY, vg, vd)
    p = fit.fit_array(vg, vd, i)
    got = fit.array_current(p, vg, vd)
    k = i > 0.1
    assert np.max(np.abs(got[k] / i[k] - 1)) < 0.02
    with pytest.raises(fit.FitError):
        fit.fit_array(vg[:5], vd[:5], i[:5])


def test_schmitt_trip_static_and_early():
    # a slow ramp trips at V_T+ plus its lag; a fast rise of an unpowered rail early, once VDD - Z passes s_vz
    args = (2.9, 1.6, 0.3e-9, 40e-9, 1.6, 0.4e-9)
    slow = fit.schmitt_trip(1e6, *args)
    assert slow == pytest.approx(2.9, abs=0.02)
    fast = fit.schmitt_trip(1e9, *args)
    assert 1.6 < fast < 2.2
    # powered (VDD settled at 5 V): no early trip, V_T+ plus the lag times the slope and the output's delay
    powered = fit.schmitt_trip(1e9, *args, vdd=5.0)
    assert 3.0 < powered < 3.6


def test_fit_schmitt_gives_back_its_trips():
    truth = (0.3e-9, 40e-9, 1.6, 0.4e-9)
    ramps = [(s, fit.schmitt_trip(s, 2.9, 1.6, *truth), False) for s in (1e9, 0.5e9, 0.25e9)]
    ramps.append((1e9, fit.schmitt_trip(1e9, 3.0, 1.6, *truth, vdd=5.0), True))
    got = fit.fit_schmitt(2.9, 3.0, 1.6, 5.0, ramps)
    assert got[4] < 0.05
    for s, lv, powered in ramps:
        vtp = 3.0 if powered else 2.9
        assert fit.schmitt_trip(s, vtp, 1.6, *got[:4], vdd=5.0 if powered else None) == pytest.approx(lv, abs=0.05)
    # Z's lag keeps a 30 V/us rise from rest clear of the early trip
    assert got[1] * fit.SLOW_RISE < got[2]
    with pytest.raises(fit.FitError):
        fit.fit_schmitt(2.9, 3.0, 1.6, 5.0, ramps[:3])
    with pytest.raises(fit.FitError):
        fit.fit_schmitt(2.9, 3.0, 1.6, 5.0, ramps[:3] + [(1e9, None, True)])


def test_driver_response_pull_up_known_answer():
    # dn follows a step at once (g_tau tiny), VH flat: the gate charges as an RC of C / (g_up S)
    t = np.linspace(0, 10e-9, 10001)
    q = np.where(t > 0, 5.0, 0.0)
    vh = np.full(len(t), 5.0)
    g = fit.driver_response(t, q, vh, 10e-12, 0.0, 1e-15, 0.01, 0.0, 1.0, 0.0, 5.0)
    s_ = 0.05 * math.log1p(math.exp((5.0 - 1.0) / 0.05))
    tau = 10e-12 / (0.01 * s_)
    assert g[5000] == pytest.approx(5.0 * (1 - math.exp(-5e-9 / tau)), rel=0.01)


def test_model_card_and_main_without_folder(tmp_path):
    card = fit.model_card({"a_b": 1.5, "d_r": 4e4})
    assert card.startswith(".model rcm reengageclamp ") and "a_b=1.5" in card and "d_r=40000" in card
    with pytest.raises(fit.FitError):
        fit.main(["--dir", str(tmp_path / "missing")])
    with pytest.raises(fit.FitError):
        fit.main(["--dir", str(tmp_path)])


def test_fit_key_follows_its_inputs(tmp_path):
    h, n = tmp_path / "h.spice", tmp_path / "n.spice"
    h.write_text(".param vdd=5\n")
    n.write_text(".subckt a\n.ends\n")
    k1 = fit.fit_key(h, n)
    assert fit.fit_key(h, n) == k1
    n.write_text(".subckt a x\n.ends\n")
    assert fit.fit_key(h, n) != k1
    with pytest.raises(OSError):
        fit.fit_key(tmp_path / "none", n)
