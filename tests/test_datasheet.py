"""The datasheet's generator (docs/datasheet.py) on known answers: least, typical and greatest over corners (unequal
values in both orders), the mismatch spread apart, the model's figures read from its log; a garbled or missing
input fails."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))

import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(HEADER + text)


@pytest.mark.parametrize("order", [0, 1])
def test_summary_picks_least_typical_greatest(order):
    vals = [("ss_hot pd=0", 60.0, "mA", "layout"), ("tt pd=0", 90.0, "mA", "layout"),
            ("tt pd=1", 100.0, "mA", "layout"), ("ff_cold pd=1", 140.0, "mA", "layout"),
            ("ff_cold sample 3", 150.0, "mA", "layout"), ("ff_cold sample 4", 120.0, "mA", "layout")]
    if order:
        vals = vals[::-1]
    (lo, wlo), typ, (hi, whi), spread, unit, kinds = datasheet.summary(vals)
    assert (lo, wlo) == (60.0, "ss_hot pd=0") and (hi, whi) == (140.0, "ff_cold pd=1")
    assert typ == pytest.approx(95.0) and spread == (120.0, 150.0) and unit == "mA" and kinds == {"layout"}


def test_summary_of_samples_alone():
    vals = [("tt sample 1", 2.0, "V", "schematic"), ("tt sample 2", 1.0, "V", "schematic")]
    (lo, _), typ, (hi, _), spread, _, _ = datasheet.summary(vals)
    assert (lo, hi) == (1.0, 2.0) and typ is None and spread is None


def test_load_values_and_failures(tmp_path):
    write_values(tmp_path, "a,tt,1.5,V,layout\na,ss_cold,2.5,V,layout\n")
    v = datasheet.load_values(tmp_path)
    assert v["a"] == [("tt", 1.5, "V", "layout"), ("ss_cold", 2.5, "V", "layout")]
    write_values(tmp_path, "a,tt,x,V,layout\n")
    with pytest.raises(ValueError):
        datasheet.load_values(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("row,value\na,1\n")
    with pytest.raises(ValueError):
        datasheet.load_values(tmp_path)
    with pytest.raises(OSError):
        datasheet.load_values(tmp_path / "none")


def test_model_log_and_table(tmp_path):
    log = tmp_path / "spec" / "model" / "tt_pd_0.0" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("peak_model_v = 3.5\npeak_transistors_v = 3.4\ncycle_recover_us = 3.0\nholding_ihold_ma = 95\n"
                   "c_ihold = 0.1\nnoise line\n")
    figs = datasheet.model_log(tmp_path)
    assert figs["c_ihold"] == 0.1 and figs["holding_ihold_ma"] == 95
    vals = {"function_typical": [("tt pd=0", 2.0, "us", "layout"), ("tt pd=1", 4.0, "us", "layout")],
            "holding_current": [("tt pd=0", 90.0, "mA", "layout"), ("ss_hot pd=0", 60.0, "mA", "layout")]}
    lines = datasheet.model_table(figs, vals)
    assert any("| 3 | 3 |" in ln for ln in lines) and any("| 95 | 90 |" in ln for ln in lines)
    assert any("| 100 | - |" in ln for ln in lines)
    del figs["c_ihold"]
    with pytest.raises(ValueError):
        datasheet.model_table(figs, vals)
    with pytest.raises(ValueError):
        datasheet.model_log(tmp_path / "none")


def test_put_between_needs_both_markers():
    text = "a\n<!-- datasheet x -->\nold\n<!-- end datasheet x -->\nb\n"
    out = datasheet.put_between(text, "x", ["new"])
    assert "old" not in out and "new" in out and out.startswith("a\n") and out.endswith("b\n")
    with pytest.raises(ValueError):
        datasheet.put_between("no markers", "x", ["new"])


def test_bench_figures_and_endurance(tmp_path):
    for where, val in (("tt_pd_0", 3.1), ("ss_cold_pd_1", 30.9), ("ff_hot_pd_0", 2.4)):
        d = tmp_path / "spec" / "long_hold" / where
        d.mkdir(parents=True)
        (d / "run.log").write_text(f"x = 1\nendurance_us = {val}\n")
    vals = dict(datasheet.bench_figures(tmp_path, "long_hold", "endurance_us"))
    assert vals == {"tt_pd_0": 3.1, "ss_cold_pd_1": 30.9, "ff_hot_pd_0": 2.4}
    line = datasheet.endurance_lines(tmp_path)[0]
    assert "2.4 us (ff_hot_pd_0) to 30.9 us (ss_cold_pd_1)" in line
    with pytest.raises(ValueError):
        datasheet.bench_figures(tmp_path, "long_hold", "missing_figure")


def test_row_without_value_needs_a_pending_row(tmp_path):
    rows = {"core": [{"name": "a", "figure": "b.x", "min": 1.0, "unit": "V", "about": "A"},
                     {"name": "c", "figure": "b.y", "max": 2.0, "unit": "us", "about": "C"}]}
    vals = {"core": {"c": [("tt", 1.5, "us", "layout"), ("ss_cold", 0.5, "us", "layout")]}}
    with pytest.raises(ValueError):
        datasheet.electrical(rows, vals)
    with pytest.raises(ValueError):
        datasheet.electrical(rows, vals, {"core:spec:c"})
    lines = datasheet.electrical(rows, vals, {"core:spec:a"})
    assert any(ln.startswith("| a: A |") and "no figure in the run" in ln for ln in lines)
    assert any(ln.startswith("| c: C |") and "0.5 (ss_cold)" in ln and "1.5 (tt)" in ln for ln in lines)
    p = tmp_path / "pending"
    p.write_text("# comment\ncore:spec:a   open: why\n\nx:faults:y  open\n")
    assert datasheet.pending_keys(p) == {"core:spec:a", "x:faults:y"}
    with pytest.raises(OSError):
        datasheet.pending_keys(tmp_path / "none")
