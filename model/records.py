"""The long records of the behavioural model (make sweep, make train, make hbm): too long for CI, recorded, gating
nothing. Each reads the model's parameters from a run of the model bench at tt (its params.json; make runs the
bench first) and writes its figures, the command that made them and a small PNG into docs/records/.

    python3 model/records.py sweep FOLDER   peak rail against the pulse's amplitude, 0.1 to 2 A, 10 ns rise, on the
                                            model, and the transistors at 0.5, 1 and 2 A (FOLDER's header and cells)
    python3 model/records.py train FOLDER   1000 pulses of 1 A on a 29 mA-limited powered rail, each release
                                            completed before the next pulse: peak, VH at the release, recovery
    python3 model/records.py hbm FOLDER     human-body-model discharges of 2 kV and 4 kV into the unpowered rail
    python3 model/records.py curves FOLDER  the datasheet's waveforms at tt: the 1 A discharge (transistors and
                                            model), the holding ramp and its release, the wake-up (transistors)

A simulation that fails is recorded as a failure (the record says so and the command exits non-zero).
"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402

OUT = ROOT / "docs" / "records"

# The human-body-model network: 100 pF discharged through 1.5 kohm with 7.5 uH of series inductance. The values
# are those of the HBM simulator circuit of ANSI/ESDA/JEDEC JS-001, "Electrostatic Discharge Sensitivity Testing -
# Human Body Model (HBM) - Component Level" (its equivalent test circuit), as given in L. Lou, "Design,
# Characterization and Compact Modeling of Novel Silicon Controlled Rectifier (SCR)-Based Devices for Electrostatic
# Discharge (ESD) Protection Applications in Integrated Circuits", section 1.4.1, Figure 1.2.
HBM_C = 100e-12
HBM_R = 1500.0
HBM_L = 7.5e-6

# The sweep's pulse: the discharge bench's line (benches/fixtures/pulse_line.spice, 50 ohm) with its source set so
# that the plateau is about the amplitude: 50 ohm x A plus the clamp's ~3.5 V
SWEEP_A = [0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.25, 1.5, 1.75, 2.0]
SWEEP_TRANSISTORS_A = [0.5, 1.0, 2.0]


def vpk_for(amps):
    return 50.0 * amps + 3.5


def discharge_deck(dut, vpk, name):
    return f""".include {ROOT}/benches/fixtures/pulse_line.spice
xsrc rail pulse_line trise=10n width=100n tdel=20n vpk={vpk:.4g}
crail rail 0 1n
vsense rail vddpin 0
rpdl pdpin 0 1k
{dut}
.control
set num_threads=1
tran 20p 400n 0 0.1n
meas tran peak_v max v(rail)
meas tran iplateau_a avg i(vsense) from=60n to=110n
.endc
"""


def folder_params(folder):
    folder = Path(folder).resolve()
    p = folder / "params.json"
    if not p.is_file():
        raise fit.FitError(f"no params.json in {folder}: run the model bench first")
    return folder, json.loads(p.read_text())


def model_runner(folder, params):
    osdi = fit.compile_model()
    run = fit.Runner(folder, folder / "header.spice", folder / "cells.spice")
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n")
    return run


def write_record(name, lines, command):
    OUT.mkdir(parents=True, exist_ok=True)
    text = [f"# Record: {name}", "", f"Made by `{command}` (model/records.py; generated, committed with its generator).",
            ""] + lines + [""]
    (OUT / f"{name}.md").write_text("\n".join(text))


def plot(name, draw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    draw(ax)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / f"{name}.png")
    plt.close(fig)


def sweep(folder):
    folder, p = folder_params(folder)
    run = model_runner(folder, p)
    macro = fit.macro_netlist(folder)
    rows, failed = [], []
    for a in SWEEP_A:
        try:
            f = run.run(f"sweep_model_{a:g}", discharge_deck("nclamp vddpin 0 pdpin rcm", vpk_for(a), "m"),
                        need=("peak_v", "iplateau_a"), extra=fit.model_card(p), netlist=False)
            rows.append(("model", a, f["iplateau_a"], f["peak_v"]))
        except fit.FitError as e:
            failed.append(f"model at {a:g} A: {e}")
    (folder / ".spiceinit").unlink()
    for a in SWEEP_TRANSISTORS_A:
        try:
            f = run.run(f"sweep_transistors_{a:g}", discharge_deck("xdut vddpin 0 pdpin reengageclamp", vpk_for(a), "t"),
                        need=("peak_v", "iplateau_a"), extra=f".include {macro}\n")
            rows.append(("transistors", a, f["iplateau_a"], f["peak_v"]))
        except fit.FitError as e:
            failed.append(f"transistors at {a:g} A: {e}")
    lines = ["Peak rail against the pulse's amplitude: the discharge bench's 50 ohm line into the unpowered rail",
             "(1 nF), 10 ns rise, 100 ns, PD low, at tt; the model with its parameters fitted at tt (the drawn",
             "blocks extracted), the transistors (the same netlists) at three amplitudes.", "",
             "| view | set amplitude (A) | plateau (A) | peak rail (V) |", "|---|---|---|---|"]
    lines += [f"| {v} | {a:g} | {i:.3f} | {pk:.3f} |" for v, a, i, pk in rows]
    lines += ["", "Failed: " + ("; ".join(failed) if failed else "none")]
    write_record("sweep", lines, "make sweep")

    def draw(ax):
        m = [(i, pk) for v, a, i, pk in rows if v == "model"]
        t = [(i, pk) for v, a, i, pk in rows if v == "transistors"]
        if m:
            ax.plot(*zip(*m), "o-", label="model")
        if t:
            ax.plot(*zip(*t), "s", ms=8, mfc="none", label="transistors")
        ax.set_xlabel("clamp current, plateau (A)")
        ax.set_ylabel("peak rail (V)")
        ax.set_title("Peak rail against amplitude, tt, 10 ns rise")
        ax.legend()
    plot("sweep", draw)
    return not failed


def train(folder, pulses=1000, period=20e-6):
    """1000 pulses of 1 A (the discharge bench's line, 10 ns rise) on {vdd} behind a 29 mA limit, one every
    period: each pulse's peak, VH at its release (the clamp current falling through 5 mA) and its recovery (the
    clamp under 1 mA and the rail above 0.9 of the supply, from the pulse's end)."""
    folder, p = folder_params(folder)
    run = model_runner(folder, p)
    tend = 10e-6 + pulses * period
    deck = f""".include {ROOT}/benches/fixtures/limited_supply.spice
vset set 0 pwl(0 0 5u {{vdd}})
vlim lim 0 29m
xsup rail set lim limited_supply
vp src 0 pulse(0 {vpk_for(1.0):.4g} 10u 10n 10n 100n {period:.6g})
rsrc src s1 50
dser s1 rail dbench
.model dbench d(is=1e-12 n=1 rs=0.05 cjo=1p)
crail rail 0 1n
vsense rail vddpin 0
rpdl pdpin 0 1k
nclamp vddpin 0 pdpin rcm
.control
set num_threads=1
option reltol=1e-4
tran 2n {tend:.6g} 0 2n
wrdata train.txt v(rail) i(vsense) v(nclamp#vh) v(set)
.endc
"""
    ok = True
    try:
        run.run("train", deck, extra=fit.model_card(p), netlist=False)
        tab = run.table("train.txt", 4)
    except fit.FitError as e:
        write_record("train", [f"Failed: {e}"], "make train")
        return False
    t, v, i, vh, vset = tab[:, 0], tab[:, 1], tab[:, 2], tab[:, 3], tab[:, 4]
    recs = []
    for k in range(pulses):
        t0 = 10e-6 + k * period
        w = (t >= t0) & (t < t0 + period)
        tw, vw, iw, hw = t[w], v[w], i[w], vh[w]
        if len(tw) < 5:
            recs.append((k, np.nan, np.nan, np.nan))
            continue
        peak = float(np.max(vw))
        on = np.nonzero(iw > 5e-3)[0]
        if len(on) == 0:
            recs.append((k, peak, np.nan, np.nan))
            continue
        krel = on[-1]
        vh_rel = float(hw[krel])
        bad = np.nonzero((iw > 1e-3) | (vw < 0.9 * vset[w]))[0]
        rec_us = (tw[bad[-1]] - (t0 + 120e-9)) * 1e6 if len(bad) and bad[-1] < len(tw) - 1 else np.nan
        recs.append((k, peak, vh_rel, rec_us))
    arr = np.array([r[1:] for r in recs], float)
    n_ok = int(np.sum(np.all(np.isfinite(arr), axis=1)))
    ok = n_ok == pulses
    first, last = arr[:100], arr[-100:]

    def drift(col):
        return float(np.nanmean(last[:, col]) - np.nanmean(first[:, col]))
    lines = [f"{pulses} pulses of 1 A (10 ns rise, 100 ns) on the supply behind a 29 mA limit (1 nF), one every",
             f"{period * 1e6:g} us, PD low, on the model at tt (parameters fitted at tt, the drawn blocks extracted).",
             "Every release comes at 29 mA here, so the holding current is not read: each pulse records its peak,",
             "VH at its release and its recovery.", "",
             f"- pulses clamped, released and recovered within their period: {n_ok} of {pulses}",
             "| figure | first pulse | min | max | mean of the last 100 - mean of the first 100 |", "|---|---|---|---|---|"]
    for col, name in ((0, "peak rail (V)"), (1, "VH at the release (V)"), (2, "recovery (us)")):
        lines.append(f"| {name} | {arr[0, col]:.4g} | {np.nanmin(arr[:, col]):.4g} | {np.nanmax(arr[:, col]):.4g} | "
                     f"{drift(col):+.3g} |")
    lines += ["", "Failed: " + ("none" if ok else f"{pulses - n_ok} pulses not clamped, released or recovered")]
    write_record("train", lines, "make train")
    np.savetxt(folder / "train_pulses.csv", arr, delimiter=",", header="peak_v,vh_release_v,recover_us")

    def draw(ax):
        k = np.arange(pulses)
        ax.plot(k, arr[:, 0], ".", ms=2, label="peak rail (V)")
        ax.plot(k, arr[:, 1], ".", ms=2, label="VH at release (V)")
        ax.plot(k, arr[:, 2], ".", ms=2, label="recovery (us)")
        ax.set_xlabel("pulse")
        ax.set_title("1000 pulses of 1 A, 29 mA supply, model, tt")
        ax.legend(fontsize=7)
    plot("train", draw)
    return ok


def hbm(folder):
    folder, p = folder_params(folder)
    run = model_runner(folder, p)
    rows, failed, waves = [], [], {}
    for kv in (2.0, 4.0):
        deck = f"""* HBM: C charged to {kv:g} kV, switched at 1 ns into R and L, into the unpowered rail
ch hv 0 {HBM_C:g} ic={kv * 1e3:g}
sw hv h1 ctl 0 swm
.model swm sw(vt=0.5 vh=0.1 ron=0.1 roff=1e12)
vctl ctl 0 pwl(0 0 1n 0 1.1n 1)
lhbm h1 h2 {HBM_L:g}
rhbm h2 rail {HBM_R:g}
crail rail 0 1n
vsense rail vddpin 0
rpdl pdpin 0 1k
nclamp vddpin 0 pdpin rcm
.control
set num_threads=1
tran 20p 1u 0 1n uic
meas tran peak_v max v(rail)
meas tran ipeak_a max i(vsense)
wrdata hbm_{kv:g}kv.txt v(rail) i(vsense)
.endc
"""
        try:
            f = run.run(f"hbm_{kv:g}kv", deck, need=("peak_v", "ipeak_a"), extra=fit.model_card(p), netlist=False)
            rows.append((kv, f["ipeak_a"], f["peak_v"]))
            waves[kv] = run.table(f"hbm_{kv:g}kv.txt", 2)
        except fit.FitError as e:
            failed.append(f"{kv:g} kV: {e}")
    lines = ["Human-body-model discharges into the unpowered rail (1 nF on it), PD low, on the model at tt: 100 pF",
             "charged to the voltage, then switched through 7.5 uH and 1.5 kohm (the HBM simulator circuit of",
             "ANSI/ESDA/JEDEC JS-001, \"Electrostatic Discharge Sensitivity Testing - Human Body Model (HBM) -",
             "Component Level\"; the values as given in L. Lou's dissertation on SCR-based ESD protection, section",
             "1.4.1, Figure 1.2). Reported, gates nothing.", "",
             "| charge (kV) | peak clamp current (A) | peak rail (V) |", "|---|---|---|"]
    lines += [f"| {kv:g} | {i:.3f} | {pk:.3f} |" for kv, i, pk in rows]
    lines += ["", "Failed: " + ("; ".join(failed) if failed else "none")]
    write_record("hbm", lines, "make hbm")

    def draw(ax):
        for kv, tab in waves.items():
            ax.plot(tab[:, 0] * 1e9, tab[:, 1], label=f"{kv:g} kV")
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("rail (V)")
        ax.set_title("HBM into the unpowered rail, model, tt")
        ax.legend()
    plot("hbm", draw)
    return not failed


def curves(folder):
    """The datasheet's waveforms at tt on FOLDER's netlists (the drawn blocks extracted) and the model fitted there:
    the 1 A discharge of the discharge bench (transistors and model), the holding bench's ramp and release (200 mA
    limit falling to zero over 10 us after a 1 ns pulse, pd 0) and the wake bench's PD fall (READY and V_REF)."""
    folder, p = folder_params(folder)
    run = model_runner(folder, p)
    macro = fit.macro_netlist(folder)
    failed = []
    waves = {}
    try:
        run.run("curve_dis_model", discharge_deck("nclamp vddpin 0 pdpin rcm", vpk_for(1.0), "m")
                .replace(".endc", "wrdata curve_dis_model.txt v(rail) i(vsense)\n.endc"),
                extra=fit.model_card(p), netlist=False)
        waves["dis_model"] = run.table("curve_dis_model.txt", 2)
    except fit.FitError as e:
        failed.append(f"discharge, model: {e}")
    (folder / ".spiceinit").unlink()
    dut = "xdut vddpin 0 pdpin reengageclamp"
    try:
        run.run("curve_dis", discharge_deck(dut, vpk_for(1.0), "t")
                .replace(".endc", "wrdata curve_dis.txt v(rail) i(vsense) v(xdut.vh) v(xdut.gate)\n.endc"),
                extra=f".include {macro}\n")
        waves["dis"] = run.table("curve_dis.txt", 4)
    except fit.FitError as e:
        failed.append(f"discharge, transistors: {e}")
    holding = f""".include {ROOT}/benches/fixtures/limited_supply.spice
.include {ROOT}/benches/fixtures/pulse_line.spice
vset set 0 pwl(0 0 5u {{vdd}})
vlim lim 0 pwl(0 200m 21u 200m 31u 0)
xsup rail set lim limited_supply
xsrc rail pulse_line trise=1n width=100n tdel=15u vpk=60
crail rail 0 1n
vsense rail vddpin 0
rpdl pdpin 0 1k
{dut}
.control
set num_threads=1
tran 2n 36u 0 2n
wrdata curve_hold.txt v(rail) i(vsense) v(xdut.vh) v(xdut.gate)
.endc
"""
    wake = f""".include {ROOT}/benches/fixtures/limited_supply.spice
vset set 0 pwl(0 0 20u {{vdd}})
vlim lim 0 1
xsup rail set lim limited_supply
crail rail 0 1n
vpd pdsrc 0 pwl(0 0 1u 0 2u {{vdd}} 60u {{vdd}} 60.1u 0)
rpd pdsrc pdpin 100
{dut}
.control
set num_threads=1
tran 5n 80u 0 5n
let vref = v(xdut.xcore.vref) - v(xdut.ks)
wrdata curve_wake.txt v(pdpin) v(xdut.xcore.ready) vref v(xdut.vh)
.endc
"""
    for name, deck, n in (("curve_hold", holding, 4), ("curve_wake", wake, 4)):
        try:
            run.run(name, deck, extra=f".include {macro}\n")
            waves[name] = run.table(f"{name}.txt", n)
        except fit.FitError as e:
            failed.append(f"{name}: {e}")
    lines = ["The datasheet's waveforms at tt, the drawn blocks extracted: the discharge bench's 1 A pulse into the",
             "unpowered rail (transistors, and the model fitted at tt), the holding ramp and its release (a 200 mA",
             "limit falling to zero over 10 us from 21 us, the 1 ns pulse at 15 us, pd 0) and the wake-up (PD falling",
             "at 60 us on a settled 5 V supply).", "", "Failed: " + ("; ".join(failed) if failed else "none")]
    write_record("curves", lines, "make curves")
    if "dis" in waves:
        def d1(ax):
            t = waves["dis"]
            ax.plot(t[:, 0] * 1e9, t[:, 1], label="rail, transistors")
            ax.plot(t[:, 0] * 1e9, t[:, 3], label="VH", lw=0.8)
            ax.plot(t[:, 0] * 1e9, t[:, 4], label="gate", lw=0.8)
            if "dis_model" in waves:
                m = waves["dis_model"]
                ax.plot(m[:, 0] * 1e9, m[:, 1], "--", label="rail, model")
            ax.set_xlim(0, 200)
            ax.set_xlabel("time (ns)")
            ax.set_ylabel("V")
            ax.set_title("1 A discharge, unpowered rail, tt")
            ax.legend(fontsize=7)
        plot("curve_discharge", d1)
    if "curve_hold" in waves:
        def d2(ax):
            t = waves["curve_hold"]
            k = t[:, 0] > 14e-6
            ax.plot(t[k, 0] * 1e6, t[k, 2] * 1e3, label="clamp current (mA)")
            ax2 = ax.twinx()
            ax2.plot(t[k, 0] * 1e6, t[k, 1], "C1", lw=0.8, label="rail (V)")
            ax2.plot(t[k, 0] * 1e6, t[k, 3], "C2", lw=0.8, label="VH (V)")
            ax2.set_ylabel("V")
            ax.set_ylim(-10, 260)
            ax.set_xlabel("time (us)")
            ax.set_ylabel("mA")
            ax.set_title("Holding: 200 mA limit ramped to zero, tt, pd 0")
            ax.legend(loc="upper right", fontsize=7)
            ax2.legend(loc="center right", fontsize=7)
        plot("curve_holding", d2)
    if "curve_wake" in waves:
        def d3(ax):
            t = waves["curve_wake"]
            k = t[:, 0] > 59e-6
            ax.plot(t[k, 0] * 1e6, t[k, 1], label="PD (V)")
            ax.plot(t[k, 0] * 1e6, t[k, 2], label="READY (V)")
            ax.plot(t[k, 0] * 1e6, t[k, 3] * 1e2, label="V_REF (x100 V)")
            ax.set_xlabel("time (us)")
            ax.set_title("Wake-up: PD falls at 60 us, tt")
            ax.legend(fontsize=7)
        plot("curve_wake", d3)
    return not failed


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("record", choices=("sweep", "train", "hbm", "curves"))
    ap.add_argument("folder", help="a model bench run folder (params.json, header.spice, cells.spice)")
    args = ap.parse_args(argv)
    ok = {"sweep": sweep, "train": train, "hbm": hbm, "curves": curves}[args.record](args.folder)
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    try:
        main()
    except fit.FitError as e:
        print(f"records: {e}", file=sys.stderr)
        sys.exit(1)
