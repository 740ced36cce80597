"""The apportioning script's netlist edits and arithmetic, on known answers (no ngspice, no kit)."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import apportion  # noqa: E402

CELL = """* a test cell
.subckt t A B VH VSS
* a comment xmq A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
xmp A B VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 B VSS VSS sky130_fd_pr__res_high_po w=5.73 l=6 m=4
xc1 A VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends t
"""


def test_parse_instance_reads_nodes_model_and_sizes():
    name, nodes, model, params = apportion.parse_instance(
        "xmp A B VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58")
    assert name == "xmp" and nodes == ["A", "B", "VH", "VH"] and model.endswith("pfet_g5v0d10v5")
    assert params["w"] == 4 and params["l"] == 16


def test_parse_instance_skips_comments_and_other_lines():
    assert apportion.parse_instance("* xmp A B VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16") is None
    assert apportion.parse_instance("rsup vs VH 100") is None
    assert apportion.parse_instance("") is None


def test_parse_instance_garbled_parameter_raises():
    with pytest.raises(ValueError):
        apportion.parse_instance("xmp A B VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l")
    with pytest.raises(ValueError):
        apportion.parse_instance("xmp A B VH VH sky130_fd_pr__pfet_g5v0d10v5 w=four l=16")


def test_mos_sigma_is_the_cards_a_vt_over_root_area():
    assert apportion.mos_sigma_mv("nfet", 1, 1) == pytest.approx(8.2)
    assert apportion.mos_sigma_mv("pfet", 4, 16) == pytest.approx(1.5)
    assert apportion.mos_sigma_mv("nfet", 4, 16) == pytest.approx(1.025)
    with pytest.raises(ValueError):
        apportion.mos_sigma_mv("nfet", 0, 1)
    with pytest.raises(ValueError):
        apportion.mos_sigma_mv("res", 1, 1)


def test_res_high_po_value_and_sigma():
    # w = 0.35, l = 53: weff = 0.35 - 0.001 - 0.0672 x 0.34 = 0.3261; body 325 x 53.247 / 0.3261 = 53067 ohm, head
    # 345.83 / 0.4819 = 717.6 ohm; sigma: head 717.6 x 6.3 % / sqrt(0.35) = 76.4 ohm, body 53067 x 2.06 % / sqrt(18.55)
    # = 253.8 ohm
    r, rel = apportion.res_high_po(0.35, 53)
    assert r == pytest.approx(53785, rel=2e-3)
    assert rel == pytest.approx(math.hypot(76.4, 253.8) / 53785, rel=1e-2)
    # 5.73 x 6 um: head 58.8 ohm (sigma 1.55 ohm), body 354.4 ohm (sigma 1.25 ohm): 1.99 ohm of 413 ohm
    r1, rel1 = apportion.res_high_po(5.73, 6)
    assert r1 == pytest.approx(413.2, rel=2e-3) and rel1 == pytest.approx(1.99 / 413.2, rel=1e-2)
    with pytest.raises(ValueError):
        apportion.res_high_po(0, 6)


def test_shifted_cell_puts_a_source_in_series_with_the_gate():
    text, kind, w, l, sigma, unit = apportion.shifted_cell(CELL, "xmp", "t")
    assert kind == "pfet" and (w, l) == (4, 16) and sigma == pytest.approx(1.5) and unit == "mV"
    lines = text.split("\n")
    assert any(line.startswith("xmp A B_sh VH VH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16") for line in lines)
    source = next(line for line in lines if line.startswith("vsh_xmp"))
    assert source.split()[1:] == ["B_sh", "B", "0.0015"]
    # the other devices and the comment are untouched
    assert "xmn A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 m=3" in text
    assert "* a comment xmq A B VSS VSS" in text


def test_shifted_cell_diode_connected_device_keeps_its_drain():
    text, *_ = apportion.shifted_cell(CELL, "xmn", "t")
    assert "xmn A A_sh VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 m=3" in text
    # m = 3 is one draw: sigma from W L alone, 8.2 / 4 mV
    assert "vsh_xmn A_sh A 0.00205" in text


def test_shifted_cell_resistor_gets_its_sigma_in_series():
    text, kind, w, l, sigma, unit = apportion.shifted_cell(CELL, "xr1", "t")
    r, rel = apportion.res_high_po(5.73, 6)
    assert kind == "res" and unit == "%" and sigma == pytest.approx(rel * 100)
    series = next(line for line in text.split("\n") if line.startswith("rsh_xr1"))
    assert series.split()[1:3] == ["VSS_sh", "VSS"]
    assert float(series.split()[3]) == pytest.approx(rel * r / 4, rel=1e-4)


def test_shifted_cell_missing_or_unknown_device_raises():
    with pytest.raises(ValueError):
        apportion.shifted_cell(CELL, "xnone", "t")
    with pytest.raises(ValueError):
        apportion.shifted_cell(CELL, "xc1", "t")


def test_devices_lists_mos_and_resistors_only():
    assert apportion.devices("t", CELL) == ["xmp", "xmn", "xr1"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_shares_known_answer_in_both_orders(order):
    values = {"a": 103.0, "b": 96.0}
    rows, rss = apportion.shares(100.0, {k: values[k] for k in order})
    assert rss == pytest.approx(5.0)
    got = {device: (shift, share) for device, shift, share in rows}
    assert got["a"] == pytest.approx((3.0, 36.0)) and got["b"] == pytest.approx((-4.0, 64.0))


@pytest.mark.parametrize("nominal, shifts", [(None, {"a": 1.0}), (float("nan"), {"a": 1.0}),
                                              (100.0, {"a": None}), (100.0, {"a": float("inf")}),
                                              (100.0, {"a": 100.0, "b": 100.0})])
def test_shares_missing_or_garbled_figures_raise(nominal, shifts):
    with pytest.raises(ValueError):
        apportion.shares(nominal, shifts)
