"""Delay table of the kit's 5 V inverter (nfet/pfet_g5v0d10v5, L = 0.5 um, Wp = K*Wn), built in ngspice, and lookups.

The inverter under test has Wn = 100 um (nf = 1, junction areas of a contacted 0.29 um source/drain). It is driven
by two inverters of Wn/(4h) and Wn/h (h = its fanout, h = 4 for the fixed loads), so its input edge is that of a
stage of the same fanout, and it drives either h copies of itself (one inverter of h*Wn, itself loaded by 4*h*Wn so
its Miller charge is real) or a fixed 1, 4 or 15 pF. Delays are 50 % to 50 % of the supply; tp_rise is the delay to
the output's rising edge (input falling), tp_fall to its falling edge; slews are 10 % to 90 % of the output.
The input capacitance is the charge drawn from a ramp on the gate of a FO4-loaded copy, per um of Wn (Wp included).
K = 2.5 gives equal FO4 edges at tt, 4.5 V (2.50 interpolated; python3 sizing/delay.py choose-k reproduces it).

Lookups read a stage two ways: from the fanout rows (a stage inside an equal-ratio chain) and from the fixed-cap
rows (a stage into a plain capacitance with a FO4 input edge); both are near linear in load per um of Wn, continued
along their end segments beyond the table (flagged 'extrapolated'), and linear in the supply between table supplies.
A chain reads its inner stages from the fanout rows and its last from the fixed-cap rows.

    python3 sizing/delay.py build                          -> sizing/tables/inv_delay.csv
    python3 sizing/delay.py stage --supply 4.5 --corner ss_hot --cin 0.05p --cload 15p
    python3 sizing/delay.py chain --supply 4.5 --corner ss_hot --cin 0.05p --cload 15p
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizing import kit  # noqa: E402
from sizing.gmid import DEVICES, read_wrdata  # noqa: E402

TABLE = ROOT / "sizing" / "tables" / "inv_delay.csv"
WORK = ROOT / "build" / "work" / "A" / "delay"
K = 2.5
WN = 100.0
L_UM = 0.5
SUPPLIES = (3.0, 4.5, 5.5)
CORNERS = ("tt", "ss_cold", "ss_hot")
FANOUTS = (1, 2, 4, 8, 16)
CAPS = (1e-12, 4e-12, 15e-12)
T_RISE, T_FALL, T_STOP = 1e-9, 21e-9, 40e-9
COLUMNS = ("corner", "supply", "k", "load", "cload_per_um", "tp_rise", "tp_fall", "slew_rise", "slew_fall",
           "cin_per_um")


def crossing(t, v, level, edge, after=0.0):
    """The first time after `after` at which v crosses level on a 'rise' or 'fall' edge (linear interpolation)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.shape != v.shape:
        raise ValueError("need two or more points of equal-length t and v")
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is 'rise' or 'fall', not {edge!r}")
    a, b = v[:-1] - level, v[1:] - level
    hit = (a < 0) & (b >= 0) if edge == "rise" else (a > 0) & (b <= 0)
    hit &= t[1:] > after
    index = np.nonzero(hit)[0]
    if not index.size:
        raise ValueError(f"no {edge} crossing of {level:g} after {after:g}")
    i = index[0]
    return float(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))


def edge_figures(t, vin, vout, supply, after=0.0):
    """tp_fall (input rising, output falling), tp_rise, slew_fall, slew_rise of one inverter after time `after`."""
    half = supply / 2
    t_in_rise = crossing(t, vin, half, "rise", after)
    t_out_fall = crossing(t, vout, half, "fall", t_in_rise)
    t_in_fall = crossing(t, vin, half, "fall", t_out_fall)
    t_out_rise = crossing(t, vout, half, "rise", t_in_fall)
    # an output edge may pass 90 % (10 %) before its input passes 50 %: search from the edge before
    fall_90 = crossing(t, vout, 0.9 * supply, "fall", after)
    fall_10 = crossing(t, vout, 0.1 * supply, "fall", fall_90)
    rise_10 = crossing(t, vout, 0.1 * supply, "rise", t_out_fall)
    rise_90 = crossing(t, vout, 0.9 * supply, "rise", rise_10)
    return {"tp_fall": t_out_fall - t_in_rise, "tp_rise": t_out_rise - t_in_fall,
            "slew_fall": fall_10 - fall_90, "slew_rise": rise_90 - rise_10}


def inverter_subckt(k):
    """The inverter as a bench subcircuit of Wn = wn, Wp = k*wn (junction areas of a contacted 0.29 um diffusion)."""
    return [".subckt inv a y vp wn=1",
            f"xn y a 0 0 {DEVICES['nfet']} w={{wn}} l={L_UM} nf=1 ad={{wn*0.29}} as={{wn*0.29}} "
            "pd={2*(wn+0.29)} ps={2*(wn+0.29)}",
            f"xp y a vp vp {DEVICES['pfet']} w={{{k}*wn}} l={L_UM} nf=1 ad={{{k}*wn*0.29}} as={{{k}*wn*0.29}} "
            f"pd={{2*({k}*wn+0.29)}} ps={{2*({k}*wn+0.29)}}",
            ".ends inv"]


def deck(supply, k=K, fanouts=FANOUTS, caps=CAPS, cin=True):
    """One deck of all the load cases at one supply; writes wave.txt (time, in and out of each case)."""
    edge = 100e-12
    lines = [f"inverter delay, Wn = {WN:g} um, Wp = {k:g}*Wn, L = {L_UM} um",
             f".param vsup={supply}", "vp vp 0 {vsup}", *inverter_subckt(k),
             f"vs s 0 pwl(0 0 {T_RISE:g} 0 {T_RISE + edge:g} {{vsup}} {T_FALL:g} {{vsup}} {T_FALL + edge:g} 0)",
             "rs s s1 100"]
    cases, nodes = [], []
    for h in fanouts:
        cases.append((f"fo{h}", h, None))
    for c in caps:
        cases.append((f"{c * 1e12:g}p", 4, c))
    for j, (name, h, c) in enumerate(cases):
        lines += [f"x{j}a s1 p{j} vp inv wn={WN / (4 * h):g}", f"x{j}b p{j} a{j} vp inv wn={WN / h:g}",
                  f"x{j}d a{j} y{j} vp inv wn={WN:g}"]
        if c is None:
            # separate copies: the kit's bins end at W = 1000 um and ngspice drops m on an instance of these
            lines += [f"x{j}l{i} y{j} z{j} vp inv wn={WN:g}" for i in range(h)]
            lines += [f"x{j}m{i} z{j} u{j} vp inv wn={WN:g}" for i in range(4 * h)]
        else:
            lines.append(f"c{j} y{j} 0 {c:g}")
        nodes += [f"v(a{j})", f"v(y{j})"]
    if cin:
        # a FO4-loaded copy whose gate is a 0.3 ns ramp through 10 ohm: its charge per volt is the input capacitance
        lines += [f"vr r 0 pwl(0 0 {T_RISE:g} 0 {T_RISE + 3e-10:g} {{vsup}} {T_FALL:g} {{vsup}} "
                  f"{T_FALL + 3e-10:g} 0)", "rr r g 10", f"xc g yc vp inv wn={WN:g}",
                  *[f"xcl{i} yc zc vp inv wn={WN:g}" for i in range(4)],
                  *[f"xcm{i} zc uc vp inv wn={WN:g}" for i in range(16)]]
        nodes += ["i(vr)"]
    lines += [".control", "set num_threads=1", "save " + " ".join(nodes),
              f"tran 2p {T_STOP:g} 0 5p", "wrdata wave.txt " + " ".join(nodes), ".endc", ".end"]
    return "\n".join(lines) + "\n", cases, len(nodes)


def charge(t, i, t0, t1):
    """Trapezoidal integral of i over [t0, t1]."""
    t, i = np.asarray(t, float), np.asarray(i, float)
    if t.size < 2 or t.shape != i.shape:
        raise ValueError("need two or more points of equal-length t and i")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:g}..{t1:g} is outside the record")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    ii = np.interp(tt, t, i)
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def simulate(corner, supply, k=K, fanouts=FANOUTS, caps=CAPS, cin=True):
    folder = WORK / f"{corner}_{supply:g}_{k:g}"
    folder.mkdir(parents=True, exist_ok=True)
    text, cases, count = deck(supply, k, fanouts, caps, cin)
    (folder / "bench.sp").write_text(text)
    kit.run(folder / "bench.sp", corner, folder)
    t, vectors = read_wrdata(folder / "wave.txt", count)
    cin_per_um = float("nan")
    if cin:
        current = vectors[-1]   # into the + node of vr: the gate charge leaves the source, so q is negative on rise
        q_rise = -charge(t, current, T_RISE - 1e-10, T_FALL - 1e-10)
        q_fall = charge(t, current, T_FALL - 1e-10, T_STOP)
        cin_per_um = (q_rise + q_fall) / 2 / supply / WN
    rows = []
    for j, (name, h, c) in enumerate(cases):
        f = edge_figures(t, vectors[2 * j], vectors[2 * j + 1], supply, T_RISE)
        load = c / WN if c is not None else h * cin_per_um
        rows.append({"corner": corner, "supply": supply, "k": k, "load": name, "cload_per_um": load,
                     "cin_per_um": cin_per_um, **f})
    return rows


def choose_k(ks=(1.6, 2.0, 2.4, 2.8, 3.2), corner="tt", supply=4.5):
    """The K at which FO4 rise and fall delays are equal (interpolated), with the sweep."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda k: simulate(corner, supply, k, (4,), (), False)[0], ks))
    diff = np.array([r["tp_rise"] - r["tp_fall"] for r in runs])
    for k, r in zip(ks, runs):
        print(f"k = {k:g}: tp_rise = {r['tp_rise']:.4g}  tp_fall = {r['tp_fall']:.4g}")
    if not (diff[0] > 0 > diff[-1]):
        raise ValueError("equal edges are not inside the k sweep")
    return float(np.interp(0.0, -diff, ks))


def build(corners=CORNERS, supplies=SUPPLIES, path=TABLE):
    tasks = [(c, s) for c in corners for s in supplies]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda t: simulate(*t), tasks))
    out = [f"# generated by sizing/delay.py (do not edit): inverter Wn = {WN:g} um, Wp = {K:g}*Wn, L = {L_UM} um, "
           "nf = 1; times in s, capacitances in F per um of Wn; tp_rise = delay to the output's rising edge",
           ",".join(COLUMNS)]
    for rows in results:
        for r in rows:
            out.append(f"{r['corner']},{r['supply']:g},{r['k']:g},{r['load']},{r['cload_per_um']:.4e},"
                       f"{r['tp_rise']:.4e},{r['tp_fall']:.4e},{r['slew_rise']:.4e},{r['slew_fall']:.4e},"
                       f"{r['cin_per_um']:.4e}")
    Path(path).write_text("\n".join(out) + "\n")
    print(f"wrote {path}")


def load(path=TABLE):
    """{(corner, supply): {'cin_per_um': x, 'fanout': {column: array}, 'cap': {column: array}}}, each curve sorted by
    its load per um. A missing file, a garbled row or a curve of fewer than two points raises."""
    path = Path(path)
    groups = {}
    for number, words in kit.table_rows(path, COLUMNS, "sizing/delay.py"):
        line = ",".join(words)
        try:
            numbers = [float(words[1]), float(words[2])] + [float(w) for w in words[4:]]
        except ValueError as error:
            raise ValueError(f"{path}: row {number} is not numeric: {line[:80]!r}") from error
        if not all(math.isfinite(x) for x in numbers):
            raise ValueError(f"{path}: row {number} has a non-finite value")
        kind = "fanout" if words[3].startswith("fo") else "cap"
        groups.setdefault((words[0], numbers[0]), {"fanout": [], "cap": []})[kind].append(numbers[2:])
    table = {}
    for key, kinds in groups.items():
        entry = {}
        for kind, rows in kinds.items():
            if len(rows) < 2:
                raise ValueError(f"{path}: {key} has fewer than two {kind} rows")
            data = np.array(sorted(rows, key=lambda r: r[1]))
            entry[kind] = {name: data[:, i] for i, name in enumerate(COLUMNS[4:])}
            entry["cin_per_um"] = float(np.mean(data[:, -1]))
        table[key] = entry
    return table


def worst(a, b):
    """The larger of two delays, with which of them it was: ('rise'|'fall', value)."""
    if not (math.isfinite(a) and math.isfinite(b)):
        raise ValueError("delays must be finite")
    return ("rise", a) if a >= b else ("fall", b)


def _case(corner, supply, table):
    if (corner, supply) not in table:
        have = sorted({s for (c, s) in table if c == corner})
        raise ValueError(f"no {corner} at {supply} V in the table (supplies {have})")
    return table[(corner, supply)]


def extend(x, xs, ys):
    """ys(xs) at x: linear between points, continued along the end segments outside them (an RC stage's delay is
    near linear in its load)."""
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if xs.size < 2 or xs.shape != ys.shape or np.any(np.diff(xs) <= 0):
        raise ValueError("need two or more points with strictly increasing xs")
    if x < xs[0]:
        return float(ys[0] + (ys[1] - ys[0]) / (xs[1] - xs[0]) * (x - xs[0]))
    if x > xs[-1]:
        return float(ys[-1] + (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]) * (x - xs[-1]))
    return float(np.interp(x, xs, ys))


def stage(supply, corner, cin, cload, table=None):
    """stage_at a table supply, or linear in the supply between the two table supplies around it."""
    table = table or load()
    supplies = sorted(s for (c, s) in table if c == corner)
    if supply in supplies or not supplies:
        return stage_at(supply, corner, cin, cload, table)
    lower, upper = [s for s in supplies if s < supply], [s for s in supplies if s > supply]
    if not lower or not upper:
        raise ValueError(f"{supply} V is outside the table's supplies {supplies[0]:g}..{supplies[-1]:g} V")
    a, b = stage_at(lower[-1], corner, cin, cload, table), stage_at(upper[0], corner, cin, cload, table)
    f = (supply - lower[-1]) / (upper[0] - lower[-1])
    out = {}
    for name, value in a.items():
        if isinstance(value, bool):
            out[name] = value or b[name]
        elif not isinstance(value, str):
            out[name] = value + f * (b[name] - value)
    for suffix in ("", "_cap"):
        out["worst_edge" + suffix], out["tp_worst" + suffix] = worst(out["tp_rise" + suffix], out["tp_fall" + suffix])
    return out


def stage_at(supply, corner, cin, cload, table=None):
    """An inverter whose input capacitance is cin, driving cload: its sizes, and its delays and slews read two ways.

    tp_*, slew_*: from the fanout rows, a stage inside an equal-ratio chain (load = gates of the next stage, input
    edge from a stage of the same fanout). tp_*_cap, slew_*_cap: from the fixed-cap rows, a stage into a plain
    capacitance with a FO4 input edge (the last stage of a chain of ratio about 4)."""
    if cin <= 0 or cload < 0:
        raise ValueError("cin must be positive and cload not negative")
    case = _case(corner, supply, table or load())
    wn = cin / case["cin_per_um"]
    x = cload / wn
    out = {"wn_um": wn, "wp_um": K * wn, "cload_per_um": x, "fanout": cload / cin}
    for kind, suffix in (("fanout", ""), ("cap", "_cap")):
        curve = case[kind]
        out["extrapolated" + suffix] = not curve["cload_per_um"][0] <= x <= curve["cload_per_um"][-1]
        for name in ("tp_rise", "tp_fall", "slew_rise", "slew_fall"):
            out[name + suffix] = extend(x, curve["cload_per_um"], curve[name])
        out["worst_edge" + suffix], out["tp_worst" + suffix] = worst(out["tp_rise" + suffix], out["tp_fall" + suffix])
    return out


def chain(supply, corner, cin, cload, max_stages=8, table=None):
    """The tapered chain of N equal-ratio stages from cin to cload with the least worst-edge delay.

    Inner stages are read from the fanout rows, the last (into the plain load) from the fixed-cap rows. The edge
    alternates down the chain: for a rising input, odd stages fall and even stages rise."""
    table = table or load()
    if cin <= 0 or cload <= cin:
        raise ValueError("need 0 < cin < cload")
    best = None
    for n in range(1, max_stages + 1):
        ratio = (cload / cin) ** (1.0 / n)
        sizes = [cin * ratio ** i for i in range(n)]
        edges, widths = [], []
        for i, c in enumerate(sizes):
            s = stage(supply, corner, c, sizes[i + 1] if i + 1 < n else cload, table)
            widths.append(s["wn_um"])
            suffix = "" if i + 1 < n else "_cap"
            edges.append((s["tp_rise" + suffix], s["tp_fall" + suffix], s["slew_rise" + suffix],
                          s["slew_fall" + suffix]))
        in_rise = sum(e[1] if i % 2 == 0 else e[0] for i, e in enumerate(edges))
        in_fall = sum(e[0] if i % 2 == 0 else e[1] for i, e in enumerate(edges))
        edge, total = worst(in_fall, in_rise)
        if best is None or total < best["tp_total"]:
            best = {"stages": n, "ratio": ratio, "wn_um": widths,
                    "tp_input_rise": in_rise, "tp_input_fall": in_fall, "tp_total": total,
                    "worst_input_edge": "fall" if edge == "rise" else "rise",
                    "inverting": n % 2 == 1, "slew_out": max(edges[-1][2], edges[-1][3])}
    return best


def capacitance(text):
    """'15p', '0.05p', '2f', '1e-12' -> farads."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnu]?)F?\s*", str(text))
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match[2]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    sub.add_parser("build", help="simulate and write sizing/tables/inv_delay.csv")
    sub.add_parser("choose-k", help="the Wp/Wn for equal FO4 edges at tt, 4.5 V")
    for name in ("stage", "chain"):
        s = sub.add_parser(name, help="one stage" if name == "stage" else "a tapered chain")
        s.add_argument("--supply", type=float, required=True)
        s.add_argument("--corner", default="tt", choices=CORNERS)
        s.add_argument("--cin", required=True, help="input capacitance, e.g. 0.05p")
        s.add_argument("--cload", required=True, help="load capacitance, e.g. 15p")
    args = parser.parse_args(argv)
    try:
        if args.what == "build":
            build()
        elif args.what == "choose-k":
            print(f"k_equal = {choose_k():.3g}")
        else:
            fn = stage if args.what == "stage" else chain
            for name, value in fn(args.supply, args.corner, capacitance(args.cin), capacitance(args.cload)).items():
                if isinstance(value, list):
                    print(f"{name} = " + " ".join(f"{v:.4g}" for v in value))
                elif isinstance(value, (bool, str)):
                    print(f"{name} = {value}")
                else:
                    print(f"{name} = {value:.4g}")
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"delay.py: {error}")


if __name__ == "__main__":
    main()
