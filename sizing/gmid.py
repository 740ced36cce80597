"""gm/ID tables of the kit's 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5), built in ngspice, and lookups.

A W = 10 um, nf = 1 device (junction areas of a contacted 0.29 um source/drain) is swept in Vgs from 0 to 5 V in
10 mV steps at |Vds| = 2.5 V, source and bulk tied, at L = 0.5, 1, 2, 4, 8 um and at each corner of the limits file.
The small-signal figures are the kit's own operating-point vectors of the BSIM4 instance inside the kit's subcircuit
(@m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm], [gds], [id], [vth], [cgg]); the numerical derivative d ln(Id)/dVgs of the
10 mV sweep is checked against gm/ID at build time. The tables keep every 5th point (50 mV) to stay small; lookups
interpolate linearly in Vgs (log Id for the current) and in log L between table lengths. pfet figures are magnitudes.
Id is the channel current (junction and GIDL leakage are not in it). The nfet at L >= 2 um shows an unphysical rise
of gm/ID below about 0.2 V at sub-pA currents; `width` sizes on the branch below the weak-inversion peak only.
Widths scale from the 10 um device; at other widths the kit picks other model bins and scales its corner Vth shift
by (0.045*7/W + 0.955), so check a final size in a bench.

    python3 sizing/gmid.py build [--corner tt --corner ss_cold ...]          -> sizing/tables/gmid_<device>.csv
    python3 sizing/gmid.py width --device nfet --l 2 --gm-id 20 --id 1e-6 [--corner tt]
    python3 sizing/gmid.py point --device pfet --l 1 --vgs 1.2 [--corner tt]
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import kit  # noqa: E402

TABLES = ROOT / "sizing" / "tables"
WORK = ROOT / "build" / "work" / "A" / "gmid"
DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
W_UM = 10.0
VDS = 2.5
STEP = 0.01   # simulated Vgs step
KEEP = 5      # every 5th point (50 mV) goes in the table
COLUMNS = ("device", "corner", "l_um", "vgs", "vds", "id_per_um", "gm_id", "gm_gds", "vth", "cgg_per_um")
QUANTITIES = ("id", "gm", "gds", "vth", "cgg")


def mos_line(name, d, g, s, b, device, w, l, nf=1):
    """One kit MOS instance with its junction areas and perimeters (0.29 um contacted source/drain per finger)."""
    ext = 0.29
    ad = w * ext
    pd = 2 * (w / nf + ext) * nf
    return (f"{name} {d} {g} {s} {b} {DEVICES[device]} w={w:g} l={l:g} nf={nf} "
            f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}")


def vector(instance, device, quantity):
    return f"@m.{instance}.m{DEVICES[device]}[{quantity}]"


def read_wrdata(path, count):
    """The columns of an ngspice wrdata file of `count` vectors: (sweep, [vector0, vector1, ...]).

    wrdata writes a (scale, value) pair per vector on each line. A missing file, an empty file, a line that is not
    2*count numbers or a scale that differs between the pairs raises ValueError (or FileNotFoundError)."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no ngspice output {path}")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not numbers: {line[:80]!r}") from error
        if len(words) != 2 * count:
            raise ValueError(f"{path}:{number}: {len(words)} numbers, expected {2 * count}")
        rows.append(words)
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    scale = data[:, 0]
    if not np.allclose(data[:, 0::2], scale[:, None], rtol=1e-9, atol=1e-15):
        raise ValueError(f"{path}: the vectors do not share one scale")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return scale, [data[:, 2 * k + 1] for k in range(count)]


def log_derivative(x, y):
    """d ln(y)/dx by central differences (one-sided at the ends) on a sorted grid; y must be positive."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 3 or x.shape != y.shape:
        raise ValueError("need at least 3 points of equal-length x and y")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must increase strictly")
    if np.any(y <= 0) or not np.all(np.isfinite(y)):
        raise ValueError("y must be positive and finite")
    return np.gradient(np.log(y), x, edge_order=2)


def deck(device, lengths=LENGTHS):
    """A plain deck sweeping |Vgs| of one instance per length at |Vds| = 2.5 V; writes sweep.txt."""
    sign = 1 if device == "nfet" else -1
    lines = [f"gm/ID sweep of {DEVICES[device]}, W = {W_UM:g} um, |Vds| = {VDS} V",
             "vg g 0 0"]
    names = []
    for k, l in enumerate(lengths):
        lines.append(f"vd{k} d{k} 0 {sign * VDS}")
        lines.append(mos_line(f"xm{k}", f"d{k}", "g", "0", "0", device, W_UM, l))
        names += [vector(f"xm{k}", device, q) for q in QUANTITIES]
    lines += [".control", "set num_threads=1", "save " + " ".join(names),
              f"dc vg 0 {sign * 5} {sign * STEP}", "wrdata sweep.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", len(names)


def simulate(device, corner, lengths=LENGTHS):
    """Run the sweep at a corner: rows (dicts) for the table at the 50 mV grid, and the worst derivative check."""
    folder = WORK / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    text, count = deck(device, lengths)
    (folder / "bench.sp").write_text(text)
    kit.run(folder / "bench.sp", corner, folder)
    scale, vectors = read_wrdata(folder / "sweep.txt", count)
    vgs = np.abs(scale)
    rows, worst = [], 0.0
    for k, l in enumerate(lengths):
        idd, gm, gds, vth, cgg = (np.abs(v) for v in vectors[5 * k:5 * k + 5])
        gm_id = gm / idd
        # the kit's gm against the sweep's own slope, where the current is well above leakage and not saturating
        check = (idd / W_UM > 1e-10) & (gm_id > 2)
        if np.any(check):
            numeric = log_derivative(vgs, idd)
            worst = max(worst, float(np.max(np.abs(numeric[check] / gm_id[check] - 1))))
        for j in range(0, len(vgs), KEEP):
            rows.append({"device": device, "corner": corner, "l_um": l, "vgs": round(vgs[j], 4), "vds": VDS,
                         "id_per_um": idd[j] / W_UM, "gm_id": gm_id[j], "gm_gds": gm[j] / gds[j],
                         "vth": vth[j], "cgg_per_um": cgg[j] / W_UM})
    return rows, worst


def write_table(device, rows, path=None):
    path = Path(path or TABLES / f"gmid_{device}.csv")
    path.parent.mkdir(parents=True, exist_ok=True)
    out = [f"# generated by sizing/gmid.py (do not edit): {DEVICES[device]}, W = {W_UM:g} um, nf = 1, "
           f"|Vds| = {VDS} V, source = bulk; kit op vectors gm, gds, id, vth, cgg; pfet values are magnitudes",
           ",".join(COLUMNS)]
    for r in rows:
        out.append(f"{r['device']},{r['corner']},{r['l_um']:g},{r['vgs']:.3f},{r['vds']:g},{r['id_per_um']:.4e},"
                   f"{r['gm_id']:.4g},{r['gm_gds']:.4g},{r['vth']:.4f},{r['cgg_per_um']:.4e}")
    path.write_text("\n".join(out) + "\n")
    return path


def build(corners=CORNERS, jobs=2):
    """Simulate both devices at the corners (at most 2 ngspice runs at once) and write the tables."""
    if not 1 <= jobs <= 2:
        raise ValueError("at most 2 ngspice runs at once")
    tasks = [(d, c) for d in DEVICES for c in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda t: simulate(*t), tasks))
    for device in DEVICES:
        rows = [r for (d, c), (part, _) in zip(tasks, results) if d == device for r in part]
        print(f"wrote {write_table(device, rows)}")
    for (d, c), (_, worst) in zip(tasks, results):
        print(f"check_{d}_{c} = {worst:.4g}   (largest |d ln Id/dVgs / (gm/ID) - 1|)")


def load(device, path=None):
    """The table of a device: {(corner, l): {column: array over vgs}}. Raises on a missing or garbled file."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}; one of {', '.join(DEVICES)}")
    path = Path(path or TABLES / f"gmid_{device}.csv")
    groups = {}
    for number, words in kit.table_rows(path, COLUMNS, "sizing/gmid.py"):
        line = ",".join(words)
        try:
            values = [float(w) for w in words[2:]]
        except ValueError as error:
            raise ValueError(f"{path}: row {number} is not numeric: {line[:80]!r}") from error
        if words[0] != device:
            raise ValueError(f"{path}: row {number} is for {words[0]}, not {device}")
        groups.setdefault((words[1], values[0]), []).append(values[1:])
    table = {}
    for key, rows in groups.items():
        data = np.array(rows)
        if np.any(np.diff(data[:, 0]) <= 0):
            raise ValueError(f"{path}: vgs does not increase for {key}")
        table[key] = {name: data[:, k] for k, name in enumerate(COLUMNS[3:])}
    return table


def _at_length(table, corner, l):
    """Columns at length l: a table length as is, else interpolated in log L between the two neighbours."""
    lengths = sorted(length for (c, length) in table if c == corner)
    if not lengths:
        raise ValueError(f"no corner {corner!r} in the table")
    if not lengths[0] <= l <= lengths[-1]:
        raise ValueError(f"L = {l} um is outside the table's {lengths[0]}..{lengths[-1]} um")
    if l in lengths:
        return table[(corner, l)]
    hi = next(x for x in lengths if x > l)
    lo = lengths[lengths.index(hi) - 1]
    f = (math.log(l) - math.log(lo)) / (math.log(hi) - math.log(lo))
    a, b = table[(corner, lo)], table[(corner, hi)]
    out = {}
    for name in a:
        if name == "id_per_um":
            out[name] = np.exp((1 - f) * np.log(a[name]) + f * np.log(b[name]))
        else:
            out[name] = (1 - f) * a[name] + f * b[name]
    return out


def interpolate(x, xs, ys, log=False):
    """Linear interpolation of ys(xs) at x (in log ys when log); x outside xs raises."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if xs.size < 2 or xs.shape != ys.shape:
        raise ValueError("need two or more points of equal-length xs and ys")
    if np.any(np.diff(xs) <= 0):
        raise ValueError("xs must increase strictly")
    if not xs[0] <= x <= xs[-1]:
        raise ValueError(f"{x} is outside {xs[0]}..{xs[-1]}")
    if log:
        return float(np.exp(np.interp(x, xs, np.log(ys))))
    return float(np.interp(x, xs, ys))


def point(device, l, vgs, corner="tt", table=None):
    """Figures of the device at |Vgs| (per um of width where so named)."""
    cols = _at_length(table or load(device), corner, l)
    out = {"vgs": vgs}
    for name in ("id_per_um", "gm_id", "gm_gds", "vth", "cgg_per_um"):
        out[name] = interpolate(vgs, cols["vgs"], cols[name], log=(name == "id_per_um"))
    out["ft_hz"] = out["gm_id"] * out["id_per_um"] / (2 * math.pi * out["cgg_per_um"])
    return out


def vgs_for_gm_id(vgs, gm_id, target):
    """The Vgs at which gm/ID falls to target on the device's useful branch.

    The useful branch runs down from the top of the sweep while gm/ID does not decrease, to the weak-inversion peak;
    below that peak the kit's model shows a second, unphysical rise at sub-pA currents (nfet at L >= 2 um), which is
    never a design point. A target above the branch's peak or below its last point raises."""
    vgs, gm_id = np.asarray(vgs, float), np.asarray(gm_id, float)
    if vgs.size < 2 or vgs.shape != gm_id.shape:
        raise ValueError("need two or more points of equal-length vgs and gm_id")
    if np.any(np.diff(vgs) <= 0) or not np.all(np.isfinite(gm_id)):
        raise ValueError("vgs must increase strictly and gm_id be finite")
    if target <= 0:
        raise ValueError("gm/ID must be positive")
    start = vgs.size - 1
    while start > 0 and gm_id[start - 1] >= gm_id[start]:
        start -= 1
    branch_v, branch_g = vgs[start:], gm_id[start:]
    if target > branch_g[0]:
        raise ValueError(f"gm/ID = {target} is above the device's weak-inversion peak {branch_g[0]:.3g} /V")
    if target < branch_g[-1]:
        raise ValueError(f"gm/ID = {target} is below the table's last point {branch_g[-1]:.3g} /V")
    # branch_g does not increase: the last point at or above the target and its neighbour bracket the crossing
    above = np.nonzero(branch_g >= target)[0][-1]
    if above == branch_v.size - 1:
        return float(branch_v[-1])
    g0, g1 = branch_g[above], branch_g[above + 1]
    return float(branch_v[above] + (g0 - target) / (g0 - g1) * (branch_v[above + 1] - branch_v[above]))


def width(device, l, gm_id, current, corner="tt", table=None):
    """W (um) that carries `current` (A) at the given gm/ID and L; with its Vgs, gm/gds, cgg, fT and Vth."""
    if current <= 0:
        raise ValueError("the current must be positive")
    cols = _at_length(table or load(device), corner, l)
    vgs = vgs_for_gm_id(cols["vgs"], cols["gm_id"], gm_id)
    p = point(device, l, vgs, corner, table={(corner, l): cols})
    w = current / p["id_per_um"]
    return {"w_um": w, "vgs": vgs, "gm_gds": p["gm_gds"], "gm": gm_id * current, "cgg": p["cgg_per_um"] * w,
            "ft_hz": p["ft_hz"], "vth": p["vth"], "id_per_um": p["id_per_um"]}


def _show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    b = sub.add_parser("build", help="simulate and write sizing/tables/gmid_<device>.csv")
    b.add_argument("--corner", action="append", choices=CORNERS, help="default: all five")
    b.add_argument("--jobs", type=int, default=2)
    w = sub.add_parser("width", help="W, Vgs, gm/gds for a gm/ID and a current")
    p = sub.add_parser("point", help="figures at a Vgs")
    for s in (w, p):
        s.add_argument("--device", choices=DEVICES, required=True)
        s.add_argument("--l", type=float, required=True, help="um")
        s.add_argument("--corner", default="tt", choices=CORNERS)
    w.add_argument("--gm-id", type=float, required=True, help="1/V")
    w.add_argument("--id", type=float, required=True, help="A")
    p.add_argument("--vgs", type=float, required=True, help="|Vgs| in V")
    args = parser.parse_args(argv)
    try:
        if args.what == "build":
            build(tuple(args.corner or CORNERS), args.jobs)
        elif args.what == "width":
            _show(width(args.device, args.l, args.gm_id, args.id, args.corner))
        else:
            _show(point(args.device, args.l, args.vgs, args.corner))
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"gmid.py: {error}")


if __name__ == "__main__":
    main()
