"""Apportioning the holding threshold's mismatch: one device at a time shifted by its kit sigma.

The deck is benches/blocks/comparator_threshold.sp (bias + hold_comparator + clamp_array, VH = 4.5 V, Q high, the
array's current falling 0.5 mA/us): it prints ihold_static_ma, the array current at which RST rises. For each MOS of
hold_comparator and bias, and for the sense finger of clamp_array, a copy of its cell puts a voltage source of
sigma_Vt = A_VT / sqrt(W L) in series with the gate (A_VT from the kit's card: 8.2 mV um nfet, 12 mV um pfet, a
device; an instance with m > 1 is one draw); each res_high_po gets an ideal series resistor of its kit sigma (the
head's 6.3 % / sqrt(w) and the body's 2.06 % / sqrt(w l), from the kit's resistor card). The shift of the threshold
from the unshifted run is that device's one-sigma share; the root-sum-square of the shares is the threshold's sigma.

    python3 sizing/apportion.py run [--corner tt] [--only xmpa,xmpb]  -> sizing/tables/apportion_tt.csv and a table
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import kit  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "comparator_threshold.sp"
CELLS = {"hold_comparator": ROOT / "cells" / "hold_comparator.spice", "bias": ROOT / "cells" / "bias.spice",
         "clamp_array": ROOT / "cells" / "clamp_array.spice"}
# devices of clamp_array that are apportioned: the sense finger only (the 1000-finger array averages its own draws)
ARRAY_DEVICES = ("xms",)
FIGURE = "ihold_static_ma"
# the kit's card (models_global.spice): threshold sigma a device, mV um
A_VT = {"nfet": 8.2, "pfet": 12.0}
# the kit's res_high_po card (models_resistors.spice, parameters_res_nom.spice)
RES_BODY_RS = 325.0
RES_HEAD = 345.8312
RES_MM_BODY = 0.0206
RES_MM_HEAD = 0.063
COLUMNS = ("device", "cell", "kind", "w_um", "l_um", "sigma", "sigma_unit", "shift_ma", "share_pct")


def parse_instance(line):
    """(name, nodes, model, {param: float}) of a kit device instance line, or None for other lines."""
    words = line.split("*", 1)[0].split()
    if not words or not words[0].lower().startswith("x"):
        return None
    model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    at = words.index(model)
    params = {}
    for word in words[at + 1:]:
        key, _, value = word.partition("=")
        if not value:
            raise ValueError(f"garbled parameter {word!r} in {line.strip()!r}")
        params[key.lower()] = float(value)
    return words[0].lower(), words[1:at], model, params


def kind_of(model):
    for kind in ("nfet", "pfet"):
        if f"__{kind}_g5v0d10v5" in model:
            return kind
    if model.endswith("res_high_po"):
        return "res"
    return None


def mos_sigma_mv(kind, w, l):
    """A device's threshold sigma (mV) from the kit's card: A_VT / sqrt(W L), W and L in um."""
    if kind not in A_VT:
        raise ValueError(f"no A_VT for {kind!r}")
    if w <= 0 or l <= 0:
        raise ValueError("W and L must be positive")
    return A_VT[kind] / math.sqrt(w * l)


def res_high_po(w, l):
    """(R in ohm, relative sigma) of one res_high_po piece at the kit's nominal: a head of 345.8 ohm um / (w + 0.156)
    with 6.3 % / sqrt(w) and a body of 325 ohm/sq over l + 0.247 with 2.06 % / sqrt(w l)."""
    if w <= 0 or l <= 0:
        raise ValueError("w and l must be positive")
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0.0)
    head = RES_HEAD / (weff + 0.1558)
    body = RES_BODY_RS * (l + 0.247) / weff
    spread = math.hypot(head * RES_MM_HEAD / math.sqrt(w), body * RES_MM_BODY / math.sqrt(w * l))
    return head + body, spread / (head + body)


def shifted_cell(text, device, cell):
    """The cell's text with one device shifted by its sigma; returns (text, kind, w, l, sigma, unit)."""
    out, found = [], None
    for line in text.split("\n"):
        parsed = parse_instance(line)
        if parsed and parsed[0] == device:
            name, nodes, model, params = parsed
            kind = kind_of(model)
            w, l = params.get("w"), params.get("l")
            if kind is None or w is None or l is None:
                raise ValueError(f"{cell}: {device} is not a MOS or res_high_po with w and l")
            if kind == "res":
                r, rel = res_high_po(w, l)
                r_total = r / params.get("m", 1.0)
                new = [name, nodes[0], f"{nodes[1]}_sh", *nodes[2:], model] + line.split(model, 1)[1].split()
                out += [" ".join(new), f"rsh_{name} {nodes[1]}_sh {nodes[1]} {rel * r_total:.6g}"]
                found = (kind, w, l, rel * 100, "%")
            else:
                sigma = mos_sigma_mv(kind, w, l)
                new = [name, nodes[0], f"{nodes[1]}_sh", *nodes[2:], model] + line.split(model, 1)[1].split()
                out += [" ".join(new), f"vsh_{name} {nodes[1]}_sh {nodes[1]} {sigma * 1e-3:.6g}"]
                found = (kind, w, l, sigma, "mV")
            continue
        out.append(line)
    if found is None:
        raise ValueError(f"{cell}: no device {device!r}")
    return "\n".join(out), *found


def devices(cell, text):
    """Names of the cell's MOS and res_high_po instances, in order."""
    names = []
    for line in text.split("\n"):
        parsed = parse_instance(line)
        if parsed and kind_of(parsed[2]) is not None:
            names.append(parsed[0])
    if cell == "clamp_array":
        names = [n for n in names if n in ARRAY_DEVICES]
    return names


def shares(nominal, shifts):
    """[(device, shift, share %)] and the root-sum-square from the nominal figure and {device: shifted figure};
    a missing or non-finite figure raises."""
    if nominal is None or not math.isfinite(nominal):
        raise ValueError("the unshifted run gave no figure")
    rows = []
    for device, value in shifts.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"{device}: no figure")
        rows.append((device, value - nominal))
    rss = math.sqrt(sum(d * d for _, d in rows))
    if rss == 0:
        raise ValueError("no device moved the figure")
    return [(device, d, 100 * d * d / rss ** 2) for device, d in rows], rss


def _run(job):
    name, texts, corner, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text()
    for cell, text in texts.items():
        (folder / f"{cell}.spice").write_text(text)
        deck = re.sub(rf"\.include\s+\S*/{cell}\.spice", f".include {folder / (cell + '.spice')}", deck)
    (folder / "apportion.sp").write_text(deck)
    text = kit.run(folder / "apportion.sp", corner, folder / "run")
    value = kit.values(text).get(FIGURE)
    if value is None:
        raise RuntimeError(f"{name}: the deck printed no {FIGURE} ({folder})")
    return name, value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("what", choices=["run"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--only", help="comma-separated device names (default: every device)")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    base = {cell: path.read_text() for cell, path in CELLS.items()}
    work = ROOT / "build" / "work" / "apportion" / args.corner
    jobs, info = [("nominal", base, args.corner, work / "nominal")], {}
    only = set(args.only.split(",")) if args.only else None
    for cell, text in base.items():
        for device in devices(cell, text):
            if only and device not in only:
                continue
            shifted, *found = shifted_cell(text, device, cell)
            key = f"{cell}.{device}"
            info[key] = (cell, device, *found)
            jobs.append((key, base | {cell: shifted}, args.corner, work / key))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(pool.map(_run, jobs))
    nominal = results.pop("nominal")
    rows, rss = shares(nominal, results)
    rows.sort(key=lambda r: -r[2])
    out = [f"# generated by sizing/apportion.py (do not edit): corner {args.corner}, deck "
           f"benches/blocks/comparator_threshold.sp, {FIGURE} unshifted {nominal:.3f} mA, rss {rss:.3f} mA",
           ",".join(COLUMNS)]
    for key, shift, share in rows:
        cell, device, kind, w, l, sigma, unit = info[key]
        out.append(f"{device},{cell},{kind},{w:g},{l:g},{sigma:.3g},{unit},{shift:.3f},{share:.2f}")
        print(f"{cell:16s} {device:8s} {kind:4s} {w:7g} x {l:<5g} sigma {sigma:7.3g} {unit:2s}  "
              f"shift {shift:+8.3f} mA  share {share:6.2f} %")
    if not only:
        path = ROOT / "sizing" / "tables" / f"apportion_{args.corner}.csv"
        path.write_text("\n".join(out) + "\n")
        print(f"wrote {path.relative_to(ROOT)}")
    print(f"ihold_static_ma = {nominal:.4g}")
    print(f"sigma_rss_ma = {rss:.4g}")


if __name__ == "__main__":
    main()
