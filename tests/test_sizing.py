"""The sizing scripts' measurement code on synthetic signals with known answers (no ngspice, no kit)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import delay, gmid, mismatch  # noqa: E402

UT = 0.025852


# ---- ngspice output -------------------------------------------------------------------------------------------

def write_wrdata(path, x, vectors):
    rows = [" ".join(f"{xi:.10e} {v[i]:.10e}" for v in vectors) for i, xi in enumerate(x)]
    path.write_text("\n".join(rows) + "\n")


def test_read_wrdata_returns_the_columns(tmp_path):
    x = np.linspace(0, 1, 5)
    write_wrdata(tmp_path / "w.txt", x, [2 * x, -x])
    scale, (a, b) = gmid.read_wrdata(tmp_path / "w.txt", 2)
    assert np.allclose(scale, x) and np.allclose(a, 2 * x) and np.allclose(b, -x)


def test_read_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.read_wrdata(tmp_path / "none.txt", 1)


@pytest.mark.parametrize("text", ["", "\n\n", "0 1 0 2\n1 x 1 3\n", "0 1 0 2\n1 2\n", "0 1 0.5 2\n",
                                  "0 nan 0 1\n"])
def test_read_wrdata_garbled_or_empty_raises(tmp_path, text):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(ValueError):
        gmid.read_wrdata(tmp_path / "w.txt", 2)


# ---- gm/ID ----------------------------------------------------------------------------------------------------

def test_log_derivative_of_an_exponential_is_one_over_n_ut():
    n = 1.5
    vgs = np.arange(0, 1, 0.01)
    idd = 1e-12 * np.exp(vgs / (n * UT))
    gm_id = gmid.log_derivative(vgs, idd)
    assert np.allclose(gm_id, 1 / (n * UT), rtol=1e-6)   # 25.79 /V; a factor of 2 in n or Ut fails


def test_log_derivative_of_a_square_law_is_two_over_vov():
    vgs = np.arange(1.0, 3.0, 0.001)
    gm_id = gmid.log_derivative(vgs, (vgs - 0.5) ** 2)
    assert gm_id[500] == pytest.approx(2 / (vgs[500] - 0.5), rel=1e-5)


@pytest.mark.parametrize("x, y", [([], []), ([0, 1, 2], [1, 0, 2]), ([0, 1, 1], [1, 2, 3]), ([0, 1, 2], [1, 2])])
def test_log_derivative_bad_input_raises(x, y):
    with pytest.raises(ValueError):
        gmid.log_derivative(x, y)


def test_vgs_for_gm_id_on_a_falling_line():
    vgs = np.arange(0, 3.001, 0.05)
    assert gmid.vgs_for_gm_id(vgs, 30 - 10 * vgs, 20) == pytest.approx(1.0, abs=1e-9)
    assert gmid.vgs_for_gm_id(vgs, 30 - 10 * vgs, 5) == pytest.approx(2.5, abs=1e-9)


def test_vgs_for_gm_id_ignores_the_model_hump_below_the_peak():
    # a spurious rise at the lowest Vgs (the kit's nfet at L >= 2 um) above the real peak of 25 at 0.3 V
    vgs = np.round(np.arange(0, 2.001, 0.1), 6)
    gm_id = np.where(vgs < 0.3, 40 - 100 * vgs, 25 - 10 * (vgs - 0.3))
    gm_id[1], gm_id[2] = 25.5, 20   # a dip, then the peak
    assert gmid.vgs_for_gm_id(vgs, gm_id, 22) == pytest.approx(0.6, abs=1e-9)
    with pytest.raises(ValueError):
        gmid.vgs_for_gm_id(vgs, gm_id, 30)   # the hump's 40 is not reachable on the branch


@pytest.mark.parametrize("target", [0, -1, 100, 0.5])
def test_vgs_for_gm_id_out_of_range_raises(target):
    vgs = np.arange(0, 3.001, 0.05)
    with pytest.raises(ValueError):
        gmid.vgs_for_gm_id(vgs, 30 - 9 * vgs, target)


def test_interpolate_log_is_exact_on_an_exponential():
    xs = np.arange(0, 1.001, 0.05)
    assert gmid.interpolate(0.123, xs, np.exp(xs / 0.04), log=True) == pytest.approx(math.exp(0.123 / 0.04))
    with pytest.raises(ValueError):
        gmid.interpolate(1.5, xs, xs)
    with pytest.raises(ValueError):
        gmid.interpolate(0.5, [], [])


def synthetic_table(tmp_path, device="nfet"):
    """An exponential device: id/um = 1e-9 exp(vgs/0.05) * (1 um / L) and gm/ID = 30 - 5 vgs (not consistent,
    but each column has a known answer)."""
    rows = []
    for l in (1.0, 4.0):
        for vgs in np.arange(0, 5.001, 0.05):
            rows.append({"device": device, "corner": "tt", "l_um": l, "vgs": round(vgs, 4), "vds": 2.5,
                         "id_per_um": 1e-9 * math.exp(vgs / 0.05) / l, "gm_id": 30 - 5 * vgs, "gm_gds": 100 * l,
                         "vth": 0.8, "cgg_per_um": 1e-15 * l})
    return gmid.write_table(device, rows, tmp_path / f"gmid_{device}.csv")


def test_gmid_table_round_trip_point_and_width(tmp_path):
    table = gmid.load("nfet", synthetic_table(tmp_path))
    p = gmid.point("nfet", 1.0, 1.0, "tt", table)
    assert p["id_per_um"] == pytest.approx(1e-9 * math.exp(20), rel=1e-3)
    assert p["gm_id"] == pytest.approx(25, rel=1e-3)
    w = gmid.width("nfet", 1.0, 20.0, 1e-6, "tt", table)   # gm/ID 20 at vgs = 2
    assert w["vgs"] == pytest.approx(2.0, abs=1e-6)
    assert w["w_um"] == pytest.approx(1e-6 / (1e-9 * math.exp(40)), rel=1e-3)
    # L = 2 um is half way in log L between 1 and 4: id/um is the geometric mean, gm/gds the arithmetic
    p2 = gmid.point("nfet", 2.0, 1.0, "tt", table)
    assert p2["id_per_um"] == pytest.approx(1e-9 * math.exp(20) / 2, rel=1e-3)
    assert p2["gm_gds"] == pytest.approx(250, rel=1e-6)
    with pytest.raises(ValueError):
        gmid.point("nfet", 8.0, 1.0, "tt", table)
    with pytest.raises(ValueError):
        gmid.point("nfet", 1.0, 1.0, "ss_cold", table)


def test_gmid_load_missing_or_garbled_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.load("nfet", tmp_path / "none.csv")
    path = synthetic_table(tmp_path)
    lines = path.read_text().split("\n")
    for bad in (lines[:1] + ["device,corner"] + lines[2:], lines[:3] + ["nfet,tt,1,x,2.5,1,1,1,1,1"] + lines[3:],
                lines[:3] + ["nfet,tt,1"] + lines[3:], lines[:3] + ["pfet,tt,1,9,2.5,1,1,1,1,1"] + lines[3:]):
        path.write_text("\n".join(bad))
        with pytest.raises(ValueError):
            gmid.load("nfet", path)
    with pytest.raises(ValueError):
        gmid.load("jfet", path)


# ---- delay ----------------------------------------------------------------------------------------------------

def test_crossing_on_a_ramp():
    t = np.linspace(0, 1e-9, 11)
    v = 5 * t / 1e-9
    assert delay.crossing(t, v, 2.5, "rise") == pytest.approx(0.5e-9, abs=1e-15)
    assert delay.crossing(t, v, 1.0, "rise") == pytest.approx(0.2e-9, abs=1e-15)
    with pytest.raises(ValueError):
        delay.crossing(t, v, 2.5, "fall")   # a rising ramp has no falling edge
    with pytest.raises(ValueError):
        delay.crossing(t, v, 2.5, "rise", after=0.6e-9)
    with pytest.raises(ValueError):
        delay.crossing(t, v, 2.5, "up")
    with pytest.raises(ValueError):
        delay.crossing([], [], 2.5, "rise")


def trapezoid(t, t_up, t_down, edge, high):
    return high * np.clip(np.minimum((t - t_up) / edge, (t_down + edge - t) / edge), 0, 1)


def test_edge_figures_keep_rise_and_fall_apart():
    t = np.arange(0, 20e-9, 1e-12)
    vin = trapezoid(t, 1e-9, 10e-9, 0.2e-9, 5.0)            # input 50 % at 1.1 ns (rise) and 10.1 ns (fall)
    # output: falls 100 ps after the input rises, rises 300 ps after it falls; its own edges 0.5 ns and 1 ns
    fall_mid, rise_mid = 1.1e-9 + 100e-12, 10.1e-9 + 300e-12
    vout = 5.0 * np.clip(np.maximum((fall_mid - t) / 0.5e-9 + 0.5, (t - rise_mid) / 1e-9 + 0.5), 0, 1)
    f = delay.edge_figures(t, vin, vout, 5.0)
    assert f["tp_fall"] == pytest.approx(100e-12, abs=2e-12)
    assert f["tp_rise"] == pytest.approx(300e-12, abs=2e-12)
    assert f["slew_fall"] == pytest.approx(0.4e-9, abs=2e-12)   # 10..90 % of a 0.5 ns edge
    assert f["slew_rise"] == pytest.approx(0.8e-9, abs=2e-12)


def test_charge_of_a_constant_current():
    t = np.linspace(0, 10e-9, 101)
    assert delay.charge(t, np.full_like(t, 1e-3), 2e-9, 3e-9) == pytest.approx(1e-12, rel=1e-9)
    assert delay.charge(t, -t / 10e-9, 0, 10e-9) == pytest.approx(-5e-9, rel=1e-9)
    with pytest.raises(ValueError):
        delay.charge(t, t, 5e-9, 11e-9)


def test_worst_picks_the_larger_in_both_orders():
    assert delay.worst(1e-10, 2e-10) == ("fall", 2e-10)
    assert delay.worst(2e-10, 1e-10) == ("rise", 2e-10)
    with pytest.raises(ValueError):
        delay.worst(float("nan"), 1.0)


def linear_delay_table(t0=20e-12, b=4e-12 / 1e-15, rise_factor=2.0, cin=5e-15, cap_factor=1.0):
    """tp = t0 + b*(load per um) for the fall, rise_factor times that for the rise, on the fanout rows; cap_factor
    times those on the fixed-cap rows; a stage's own input capacitance is cin per um."""
    def curve(xs, factor):
        fall = factor * (t0 + b * xs)
        return {"cload_per_um": xs, "tp_fall": fall, "tp_rise": rise_factor * fall, "slew_fall": 2 * fall,
                "slew_rise": 4 * fall, "cin_per_um": np.full_like(xs, cin)}
    return {("tt", 4.5): {"cin_per_um": cin, "fanout": curve(np.array([1, 2, 4, 16]) * cin, 1.0),
                          "cap": curve(np.array([10e-15, 40e-15, 150e-15]), cap_factor)}}


def test_extend_interpolates_and_continues_the_end_segments():
    xs, ys = [1.0, 2.0, 4.0], [10.0, 20.0, 30.0]
    assert delay.extend(3.0, xs, ys) == pytest.approx(25.0)
    assert delay.extend(0.0, xs, ys) == pytest.approx(0.0)
    assert delay.extend(6.0, xs, ys) == pytest.approx(40.0)
    with pytest.raises(ValueError):
        delay.extend(1.0, [1.0], [1.0])
    with pytest.raises(ValueError):
        delay.extend(1.0, [2.0, 1.0], [1.0, 2.0])


def test_stage_reads_both_curves():
    table = linear_delay_table(cap_factor=0.5)
    s = delay.stage(4.5, "tt", 50e-15, 500e-15, table)   # Wn = 10 um, load 50 fF/um, fanout 10
    assert s["wn_um"] == pytest.approx(10) and s["wp_um"] == pytest.approx(10 * delay.K)
    assert s["fanout"] == pytest.approx(10)
    assert s["tp_fall"] == pytest.approx(20e-12 + 4e-12 * 50, rel=1e-9)
    assert s["tp_rise"] == pytest.approx(2 * s["tp_fall"], rel=1e-9)
    assert s["tp_fall_cap"] == pytest.approx(0.5 * s["tp_fall"], rel=1e-9)
    assert s["worst_edge"] == "rise" and s["tp_worst"] == s["tp_rise"]
    with pytest.raises(ValueError):
        delay.stage(3.0, "tt", 50e-15, 500e-15, table)
    with pytest.raises(ValueError):
        delay.stage(4.5, "tt", 0, 500e-15, table)


def test_stage_between_table_supplies_is_linear_in_the_supply():
    table = linear_delay_table(t0=20e-12)
    table[("tt", 5.5)] = linear_delay_table(t0=60e-12)[("tt", 4.5)]
    s = delay.stage(5.0, "tt", 50e-15, 500e-15, table)   # half way: t0 = 40 ps
    assert s["tp_fall"] == pytest.approx(40e-12 + 4e-12 * 50, rel=1e-9)
    assert s["worst_edge"] == "rise"
    with pytest.raises(ValueError):
        delay.stage(6.5, "tt", 50e-15, 500e-15, table)


def test_chain_finds_the_optimum_number_of_stages():
    # parasitic delay equal to one fanout's: the optimum ratio is about 3.6, so F = 64 takes 3 stages of 4
    table = linear_delay_table(rise_factor=1.0)
    c = delay.chain(4.5, "tt", 10e-15, 640e-15, table=table)
    assert c["stages"] == 3 and c["ratio"] == pytest.approx(4.0)
    assert c["tp_total"] == pytest.approx(3 * (20e-12 + 20e-12 * 4), rel=1e-9)
    assert c["wn_um"] == pytest.approx([2, 8, 32])


def test_chain_adds_alternate_edges_and_reads_the_last_stage_as_a_plain_load():
    table = linear_delay_table(rise_factor=2.0, cap_factor=0.5)
    c = delay.chain(4.5, "tt", 10e-15, 40e-15, max_stages=1, table=table)
    # one stage of Wn = 2 um into 40 fF: 20 fF/um on the fixed-cap curve, 0.5 * (20 + 80) ps on the fall
    assert c["tp_input_rise"] == pytest.approx(50e-12, rel=1e-9)   # a rising input makes a falling output
    assert c["tp_input_fall"] == pytest.approx(100e-12, rel=1e-9)
    assert c["worst_input_edge"] == "fall" and c["inverting"]
    with pytest.raises(ValueError):
        delay.chain(4.5, "tt", 40e-15, 10e-15, table=table)


@pytest.mark.parametrize("text, value", [("15p", 15e-12), ("0.05p", 5e-14), ("2f", 2e-15), ("1e-12", 1e-12),
                                         ("3nF", 3e-9)])
def test_capacitance_parses_units(text, value):
    assert delay.capacitance(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "p", "15 pico", "1.2.3p", "15k"])
def test_capacitance_garbled_raises(text):
    with pytest.raises(ValueError):
        delay.capacitance(text)


def test_delay_load_missing_or_garbled_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        delay.load(tmp_path / "none.csv")
    path = tmp_path / "d.csv"
    header = ",".join(delay.COLUMNS)
    good = ["tt,4.5,2.5,fo1,6e-15,5e-11,5e-11,7e-11,7e-11,6e-15",
            "tt,4.5,2.5,fo4,2.4e-14,1.4e-10,1.3e-10,2e-10,2e-10,6e-15",
            "tt,4.5,2.5,1p,1e-14,9e-11,9e-11,1e-10,1e-10,6e-15", "tt,4.5,2.5,4p,4e-14,2e-10,2e-10,3e-10,3e-10,6e-15"]
    path.write_text("# c\n" + "\n".join([header] + good[::-1]) + "\n")
    case = delay.load(path)[("tt", 4.5)]
    assert list(case["fanout"]["tp_rise"]) == pytest.approx([5e-11, 1.4e-10])   # sorted by load, kinds apart
    assert list(case["cap"]["cload_per_um"]) == pytest.approx([1e-14, 4e-14])
    assert case["cin_per_um"] == pytest.approx(6e-15)
    for bad in ([header, "tt,4.5,2.5,fo4,2e-14,1e-10"] + good, [header, "tt,4.5,2.5,fo4,2e-14,x,1,1,1,1"] + good,
                ["corner,supply"] + good, [header, "tt,4.5,2.5,fo4,2e-14,nan,1,1,1,1"] + good, [""],
                [header] + good[:3]):
        path.write_text("\n".join(bad))
        with pytest.raises(ValueError):
            delay.load(path)


# ---- mismatch -------------------------------------------------------------------------------------------------

def test_vgs_at_an_exponential_current():
    vgs = np.arange(0, 2.001, 0.005)
    current = 1e-15 * np.exp(vgs / (1.4 * UT))
    target = 1e-15 * math.exp(0.7123 / (1.4 * UT))
    assert mismatch.vgs_at(vgs, current, target) == pytest.approx(0.7123, abs=1e-9)
    assert mismatch.vgs_at(vgs, -current, target) == pytest.approx(0.7123, abs=1e-9)   # pfet sign
    with pytest.raises(ValueError):
        mismatch.vgs_at(vgs, current, 1e12)
    with pytest.raises(ValueError):
        mismatch.vgs_at(vgs, current, 1e-16)


def test_sigma_and_avt_known_answer():
    d = np.array([1e-3, -1e-3] * 5)                      # sample sigma = 1 mV * sqrt(10/9)
    f = mismatch.sigma_and_avt(d, 4.0, 1.0)
    assert f["sigma_dvgs_mv"] == pytest.approx(math.sqrt(10 / 9), rel=1e-9)
    assert f["avt_mv_um"] == pytest.approx(2 * math.sqrt(10 / 9), rel=1e-9)   # sqrt(4 um2) = 2 um
    assert f["mean_dvgs_mv"] == pytest.approx(0, abs=1e-12)
    assert f["avt_low_mv_um"] < f["avt_mv_um"] < f["avt_high_mv_um"]
    with pytest.raises(ValueError):
        mismatch.sigma_and_avt([1e-3, 2e-3], 1, 1)
    with pytest.raises(ValueError):
        mismatch.sigma_and_avt([], 1, 1)
    with pytest.raises(ValueError):
        mismatch.sigma_and_avt([1e-3, float("nan"), 0, 1e-3], 1, 1)


def test_avt_picks_the_largest_in_both_orders():
    a = {"device": "nfet", "avt_mv_um": 10.0}
    b = {"device": "nfet", "avt_mv_um": 13.0}
    p = {"device": "pfet", "avt_mv_um": 99.0}
    assert mismatch.avt("nfet", [a, b, p]) == 13.0
    assert mismatch.avt("nfet", [b, a, p]) == 13.0
    with pytest.raises(ValueError):
        mismatch.avt("nfet", [p])
    assert mismatch.pooled_avt("nfet", [a, b, p]) == pytest.approx(math.sqrt((100 + 169) / 2))
    with pytest.raises(ValueError):
        mismatch.pooled_avt("pfet", [a, b])


def test_mismatch_load_missing_or_garbled_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatch.load(tmp_path / "none.csv")
    path = tmp_path / "m.csv"
    header = ",".join(mismatch.COLUMNS)
    path.write_text(f"{header}\nnfet,4,2,80,1e-8,0.1,4.1,11.6,10,13\n")
    assert mismatch.load(path)[0]["avt_mv_um"] == 11.6
    for bad in (f"{header}\nnfet,4,2\n", f"{header}\nnfet,4,2,80,1e-8,0.1,x,11.6,10,13\n",
                f"{header}\njfet,4,2,80,1e-8,0.1,4.1,11.6,10,13\n", "device\n", ""):
        path.write_text(bad)
        with pytest.raises(ValueError):
            mismatch.load(path)
