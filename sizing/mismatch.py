"""Threshold mismatch of the kit's 5 V devices from fixed-seed Monte Carlo of matched pairs, and A_VT.

Each sample is the kit's tt mismatch section (tt_mm, drawn by the runner's --seed) of one deck that holds, for each
device and W x L, PAIRS independent pairs of separate instances (copies made with m would share one draw). Every
device is swept in |Vgs| at |Vds| = 2.5 V, source = bulk, and the Vgs at a fixed weak-inversion current of
I_SQ = 5 nA per square (Id = I_SQ * W/L) is read by interpolation in log Id; the pair's difference is dVgs. Over
SEEDS seeds, sigma(dVgs) (sample standard deviation) gives A_VT = sigma * sqrt(W*L), the figure of the pair's
difference (sqrt(2) times a single device's). The kit's card sets each device's sigma to
sw_mm_vth0 / sqrt(W*L) (8.2 mV*um nfet, 12 mV*um pfet), so a pair's A_VT is 11.6 and 17.0 mV*um.

    python3 sizing/mismatch.py build            -> sizing/tables/mismatch.csv
    python3 sizing/mismatch.py sigma --device nfet --w 20 --l 4     -> sigma of a pair's dVgs (largest and pooled A_VT)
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
from sizing.gmid import DEVICES, mos_line, read_wrdata  # noqa: E402

TABLE = ROOT / "sizing" / "tables" / "mismatch.csv"
WORK = ROOT / "build" / "work" / "A" / "mismatch"
SIZES = ((2.0, 0.5), (4.0, 2.0), (20.0, 4.0), (40.0, 10.0))
SEEDS = tuple(range(1, 21))
PAIRS = 4
I_SQ = 5e-9
VDS = 2.5
CORNER = "tt"
COLUMNS = ("device", "w_um", "l_um", "samples", "id_a", "mean_dvgs_mv", "sigma_dvgs_mv", "avt_mv_um",
           "avt_low_mv_um", "avt_high_mv_um")


def deck():
    """Both devices, every size, PAIRS pairs each; writes sweep.txt of the drain currents over |Vgs|."""
    lines = [f"threshold mismatch pairs, |Vds| = {VDS} V", "vgn gn 0 0", "egp gp 0 gn 0 -1"]
    names, index = [], []
    for device in DEVICES:
        sign = 1 if device == "nfet" else -1
        gate = "gn" if device == "nfet" else "gp"
        for w, l in SIZES:
            for p in range(PAIRS):
                for side in "ab":
                    tag = f"{device[0]}{w:g}x{l:g}_{p}{side}".replace(".", "p")
                    lines.append(f"vd_{tag} d_{tag} 0 {sign * VDS}")
                    lines.append(mos_line(f"x_{tag}", f"d_{tag}", gate, "0", "0", device, w, l))
                    names.append(f"i(vd_{tag})")
                    index.append((device, w, l, p, side))
    lines += [".control", "set num_threads=1", "save " + " ".join(names), "dc vgn 0 2 0.005",
              "wrdata sweep.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n", index


def vgs_at(vgs, current, target):
    """The Vgs at which |current| reaches target, interpolated in log current (which must rise with vgs there)."""
    vgs, current = np.asarray(vgs, float), np.abs(np.asarray(current, float))
    if vgs.size < 2 or vgs.shape != current.shape:
        raise ValueError("need two or more points of equal-length vgs and current")
    if target <= 0 or np.any(current <= 0):
        raise ValueError("currents must be positive")
    above = np.nonzero(current >= target)[0]
    if not above.size or above[0] == 0:
        raise ValueError(f"current {target:g} A is not crossed inside the sweep")
    i = above[0]
    x0, x1 = math.log(current[i - 1]), math.log(current[i])
    return float(vgs[i - 1] + (math.log(target) - x0) / (x1 - x0) * (vgs[i] - vgs[i - 1]))


def sample(seed):
    """{(device, w, l): [dVgs of each pair in V]} for one mismatch draw."""
    folder = WORK / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    text, index = deck()
    (folder / "bench.sp").write_text(text)
    kit.run(folder / "bench.sp", CORNER, folder, seed=seed)
    sweep, currents = read_wrdata(folder / "sweep.txt", len(index))
    vgs = {}
    for (device, w, l, p, side), current in zip(index, currents):
        vgs[(device, w, l, p, side)] = vgs_at(np.abs(sweep), current, I_SQ * w / l)
    out = {}
    for device, w, l, p, side in index:
        if side == "a":
            out.setdefault((device, w, l), []).append(vgs[(device, w, l, p, "a")] - vgs[(device, w, l, p, "b")])
    return out


def sigma_and_avt(differences, w, l):
    """Sample standard deviation of the differences (V -> mV) and A_VT = sigma * sqrt(W*L) (mV*um), with the
    approximate 95 % bounds of A_VT (the sample sigma's relative spread taken as 1 / sqrt(2(n-1)))."""
    d = np.asarray(differences, float)
    if d.size < 3 or not np.all(np.isfinite(d)):
        raise ValueError("need three or more finite differences")
    if w <= 0 or l <= 0:
        raise ValueError("W and L must be positive")
    s = float(np.std(d, ddof=1)) * 1e3
    spread = 1.96 / math.sqrt(2 * (d.size - 1))
    area = math.sqrt(w * l)
    return {"mean_dvgs_mv": float(np.mean(d)) * 1e3, "sigma_dvgs_mv": s, "avt_mv_um": s * area,
            "avt_low_mv_um": s * area / (1 + spread), "avt_high_mv_um": s * area / max(1 - spread, 1e-9)}


def build(seeds=SEEDS, path=TABLE):
    with ThreadPoolExecutor(max_workers=2) as pool:
        draws = list(pool.map(sample, seeds))
    out = [f"# generated by sizing/mismatch.py (do not edit): kit {CORNER}_mm, seeds {seeds[0]}..{seeds[-1]}, "
           f"{PAIRS} pairs a seed, |Vds| = {VDS} V, Id = {I_SQ:g} A * W/L; A_VT of the pair's dVgs",
           ",".join(COLUMNS)]
    for device in DEVICES:
        for w, l in SIZES:
            d = [x for draw in draws for x in draw[(device, w, l)]]
            f = sigma_and_avt(d, w, l)
            out.append(f"{device},{w:g},{l:g},{len(d)},{I_SQ * w / l:.4g},{f['mean_dvgs_mv']:.3f},"
                       f"{f['sigma_dvgs_mv']:.3f},{f['avt_mv_um']:.2f},{f['avt_low_mv_um']:.2f},"
                       f"{f['avt_high_mv_um']:.2f}")
            print(f"avt_{device}_{w:g}x{l:g} = {f['avt_mv_um']:.3f}")
    Path(path).write_text("\n".join(out) + "\n")
    print(f"wrote {path}")


def load(path=TABLE):
    """[{column: value}] of the table; a missing or garbled file raises."""
    path = Path(path)
    rows = []
    for number, words in kit.table_rows(path, COLUMNS, "sizing/mismatch.py"):
        line = ",".join(words)
        if words[0] not in DEVICES:
            raise ValueError(f"{path}: row {number} is garbled: {line[:80]!r}")
        try:
            rows.append({"device": words[0], **{c: float(v) for c, v in zip(COLUMNS[1:], words[1:])}})
        except ValueError as error:
            raise ValueError(f"{path}: row {number} is not numeric: {line[:80]!r}") from error
    return rows


def avt(device, rows=None):
    """The device's A_VT (mV*um): the largest of the table's sizes, so a sizing from it is not optimistic."""
    found = [r["avt_mv_um"] for r in (rows if rows is not None else load()) if r["device"] == device]
    if not found:
        raise ValueError(f"no rows for {device!r}")
    return max(found)


def pooled_avt(device, rows=None):
    """The device's A_VT pooled over the table's sizes (root mean square), the best single estimate of the card."""
    found = [r["avt_mv_um"] for r in (rows if rows is not None else load()) if r["device"] == device]
    if not found:
        raise ValueError(f"no rows for {device!r}")
    return math.sqrt(sum(a * a for a in found) / len(found))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    sub.add_parser("build", help="run the seeds and write sizing/tables/mismatch.csv")
    s = sub.add_parser("sigma", help="sigma of a pair's Vgs difference at a W x L")
    s.add_argument("--device", choices=DEVICES, required=True)
    s.add_argument("--w", type=float, required=True, help="um")
    s.add_argument("--l", type=float, required=True, help="um")
    args = parser.parse_args(argv)
    try:
        if args.what == "build":
            build()
        else:
            if args.w <= 0 or args.l <= 0:
                raise ValueError("W and L must be positive")
            a, pooled = avt(args.device), pooled_avt(args.device)
            print(f"avt_mv_um = {a:.4g}")
            print(f"avt_pooled_mv_um = {pooled:.4g}")
            print(f"sigma_dvgs_mv = {a / math.sqrt(args.w * args.l):.4g}")
            print(f"sigma_dvgs_pooled_mv = {pooled / math.sqrt(args.w * args.l):.4g}")
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"mismatch.py: {error}")


if __name__ == "__main__":
    main()
