"""Tests of benches/gate_stress.py on a project-written case (tests/cases/gate_stress) that ngspice runs."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gate_stress  # noqa: E402

CASE = ROOT / "tests" / "cases" / "gate_stress"


def run_case(tmp_path, **params):
    """Copy the case, set its parameters, run ngspice; returns the run folder."""
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    deck = folder / "run.sp"
    text = deck.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert (folder / "stress.raw").is_file(), done.stdout + done.stderr
    return folder


def figures(folder, capsys):
    assert gate_stress.main([str(folder)]) == 0
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = float(value)
    return values, out


def test_known_answer(tmp_path, capsys):
    values, out = figures(run_case(tmp_path), capsys)
    # rail: xm4's gate at 0 V against VDD at 8 V; VH: xm2's gate at 1 V against VH at 6 V. The top-level device's
    # 20 V is outside the core. A factor of 2 or a wrong pair of terminals misses these by volts.
    assert values["gate_max_rail_v"] == pytest.approx(8.0, abs=1e-3)
    assert values["gate_max_vh_v"] == pytest.approx(5.0, abs=1e-3)
    assert values["gate_max_v"] == pytest.approx(8.0, abs=1e-3)
    assert "xdut.xcore.xhd.xm4" in out and "xdut.xcore.xlat.xm2" in out


def test_worst_in_the_other_order(tmp_path, capsys):
    # the Schmitt's device above the held diode's (rail), and a negative gate above xm2 (VH): the sign is dropped
    values, out = figures(run_case(tmp_path, detpk=9, bneg=-7), capsys)
    assert values["gate_max_rail_v"] == pytest.approx(9.0, abs=1e-3)
    assert values["gate_max_vh_v"] == pytest.approx(7.0, abs=1e-3)
    assert values["gate_max_v"] == pytest.approx(9.0, abs=1e-3)
    assert "xdut.xcore.xsch.xm1" in out and "xdut.xcore.xlat.xm3" in out


def test_domains(tmp_path):
    subckts, top = gate_stress.read_netlist(CASE / "run.sp")
    devices = {path: (block, domain, nets) for path, block, domain, nets in gate_stress.core_devices(subckts, top)}
    assert set(devices) == {"xdut.xcore.xsch.xm1", "xdut.xcore.xlat.xm2", "xdut.xcore.xlat.xm3",
                            "xdut.xcore.xhd.xm4"}
    assert devices["xdut.xcore.xsch.xm1"][1] == "rail"
    assert devices["xdut.xcore.xhd.xm4"][1] == "rail"
    assert devices["xdut.xcore.xlat.xm2"][1] == "vh"
    # nets flattened as ngspice names them: ports to the parent's nets, inner nets under the instance path
    assert devices["xdut.xcore.xhd.xm4"][2] == ("vdd", "xdut.xcore.g", "vh", "vh")
    assert devices["xdut.xcore.xsch.xm1"][2] == ("xdut.xcore.trig", "det", "0", "0")


def test_missing_raw_fails(tmp_path, capsys):
    folder = tmp_path / "empty"
    shutil.copytree(CASE, folder)
    assert gate_stress.main([str(folder)]) == 1
    assert "no raw file" in capsys.readouterr().err


def test_truncated_raw_fails(tmp_path, capsys):
    folder = run_case(tmp_path)
    raw = folder / "stress.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    assert gate_stress.main([str(folder)]) == 1
    assert "values for" in capsys.readouterr().err


def test_text_in_place_of_raw_fails(tmp_path):
    bad = tmp_path / "stress.raw"
    bad.write_text("Title: nothing\nNo. Variables: 2\n")
    with pytest.raises(gate_stress.StressError):
        gate_stress.read_raw(bad)


def test_unsaved_net_fails(tmp_path, capsys):
    folder = run_case(tmp_path)
    deck = folder / "run.sp"
    deck.write_text(deck.read_text().replace("save all", "save v(vdd) v(vh)"))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, timeout=120)
    assert gate_stress.main([str(folder)]) == 1
    assert "no saved voltage" in capsys.readouterr().err


def test_no_core_fails(tmp_path):
    subckts, top = gate_stress.read_netlist(CASE / "run.sp")
    with pytest.raises(gate_stress.StressError):
        gate_stress.core_devices(subckts, top, core_name="xnone")


def test_reader_matches_ngspice_values(tmp_path):
    folder = run_case(tmp_path)
    names, data = gate_stress.read_raw(folder / "stress.raw")
    t = data[:, names.index("time")]
    vh = data[:, names.index("v(vh)")]
    # the PWL source's values at its corners, read back exactly
    assert vh[np.argmin(np.abs(t - 1e-6))] == pytest.approx(6.0, abs=1e-6)
    assert vh[-1] == pytest.approx(2.0, abs=1e-6)
