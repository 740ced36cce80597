"""datasheet: the datasheet's generated parts, from the last whole sign-off runs and the records.

Reads the runs' spec/values.csv (every value of every row, where it was read and from which netlist) of the macro
(build/signoff/reengageclamp) and of the drawn core (build/signoff/core), and the model bench's own log at tt
(its figures of the main function on the model), and writes:
  - the electrical table: for each row of the configurations, its limit, the least value (and where), the typical
    (tt, the mean over its pd values), the greatest (and where), the spread over mismatch samples where the row has
    them, its bench and its view (extracted, schematic, or model), between <!-- datasheet electrical --> and
    <!-- end datasheet electrical --> of docs/datasheet.md;
  - the main function on the model beside the transistors at tt (cycle and holding), between
    <!-- datasheet model --> and <!-- end datasheet model -->;
  - the endurance at a constant 100 mA (long_hold's printed endurance_us, which no row judges), between
    <!-- datasheet endurance --> and <!-- end datasheet endurance -->;
  - docs/datasheet_standby.png, the standby current against temperature (PD low and high, the corners' values).

    python3 docs/datasheet.py build/signoff/reengageclamp build/signoff/core docs/datasheet.md

A run without its values, a values file with another header, an unreadable line, a row of a configuration that no
value stands for (unless signoff/pending lists it: then it is written as having no figure) or a target without its
markers is an error (exit 1): nothing is written then.
"""

import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import results  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = {"reengageclamp": ROOT / "signoff" / "reengageclamp.toml", "core": ROOT / "signoff" / "core.toml"}
CORNER_TEMP = {"tt": 27, "ss_cold": -40, "ss_hot": 125, "ff_cold": -40, "ff_hot": 125}


def load_values(run):
    """{row: [(where, value, unit, netlist)]} from a run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    out = {}
    with path.open(newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected header {header}")
        for line in reader:
            if len(line) != 5:
                raise ValueError(f"{path}: unreadable line {line}")
            try:
                value = float(line[2])
            except ValueError:
                raise ValueError(f"{path}: no number in {line}") from None
            out.setdefault(line[0], []).append((line[1], value, line[3], line[4]))
    return out


def corner_of(where):
    return where.split()[0]


def is_sample(where):
    return " sample " in f" {where} "


def summary(values):
    """(least, where), typical, (greatest, where), (least, greatest) over samples or None, unit, netlists: the
    corner values (not the mismatch samples) give the least and greatest; the typical is the mean of the tt values
    (None without one)."""
    plain = [v for v in values if not is_sample(v[0])]
    samples = [v for v in values if is_sample(v[0])]
    pool = plain or samples
    lo = min(pool, key=lambda v: v[1])
    hi = max(pool, key=lambda v: v[1])
    tt = [v[1] for v in plain if corner_of(v[0]) == "tt"]
    typ = statistics.fmean(tt) if tt else None
    spread = (min(v[1] for v in samples), max(v[1] for v in samples)) if samples and plain else None
    return (lo[1], lo[0]), typ, (hi[1], hi[0]), spread, values[0][2], {v[3] for v in values}


def fmt(x):
    return "-" if x is None else f"{x:.4g}"


def pending_keys(path):
    """The keys of signoff/pending (each line's first word; '#' lines are comments)."""
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def electrical(rows_by_config, values_by_config, pending=frozenset()):
    """The table's lines. A row with no value in the run is written as 'no figure' when signoff/pending lists it
    (CONFIG:spec:NAME), and is an error otherwise."""
    lines = ["| row | limit | least (where) | typical (tt) | greatest (where) | mismatch samples | unit | bench | "
             "view |", "|---|---|---|---|---|---|---|---|---|"]
    for cfg, rows in rows_by_config.items():
        values = values_by_config[cfg]
        for row in rows:
            name = row["name"]
            bench = row["figure"].split(".")[0]
            words = row.get("about", "").replace("|", "/")
            if name not in values:
                if f"{cfg}:spec:{name}" not in pending:
                    raise ValueError(f"row {name} of {cfg}: no value in the run")
                lines.append(f"| {name}: {words} | {results.limit_text(row)} | no figure in the run: missed "
                             f"(signoff/pending) | - | - | - | {row.get('unit', '')} | {bench} | - |")
                continue
            (lo, wlo), typ, (hi, whi), spread, unit, kinds = summary(values[name])
            view = "model" if bench == "model" else results.view_text(kinds)
            sp = f"{spread[0]:.4g} to {spread[1]:.4g}" if spread else "-"
            lines.append(f"| {name}: {words} | {results.limit_text(row)} | {lo:.4g} ({wlo}) | {fmt(typ)} | "
                         f"{hi:.4g} ({whi}) | {sp} | {unit} | {bench} | {view} |")
    return lines


def bench_figures(run, bench, name):
    """[(run folder's name, value)] of a figure that a bench printed ("name = number") in every run of a sign-off run
    (spec/BENCH/*/run.log or command.log), for figures that no row judges."""
    out = []
    for log in sorted((Path(run) / "spec" / bench).glob("*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        for line in log.read_text(errors="replace").splitlines():
            m = re.match(rf"\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", line)
            if m:
                out.append((log.parent.name, float(m.group(1))))
    if not out:
        raise ValueError(f"{run}: no {name} printed by {bench}")
    return out


def endurance_lines(run):
    """The endurance at a constant 100 mA (long_hold's endurance_us: from the set to the release), least and greatest
    over its runs."""
    vals = bench_figures(run, "long_hold", "endurance_us")
    lo = min(vals, key=lambda v: v[1])
    hi = max(vals, key=lambda v: v[1])
    return [f"Endurance at a constant 100 mA (long_hold: from the set to the release), over its {len(vals)} runs: "
            f"{lo[1]:.3g} us ({lo[0]}) to {hi[1]:.3g} us ({hi[0]})."]


def model_log(run):
    """The figures that the model bench printed at tt, pd 0 (its command's log in the run folder)."""
    logs = sorted((Path(run) / "spec" / "model").glob("tt*0*/command.log"))
    if not logs:
        raise ValueError(f"{run}: no log of the model bench at tt")
    figs = {}
    for line in logs[0].read_text().splitlines():
        m = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def model_table(figs, values):
    def tt(row):
        v = [x[1] for x in values.get(row, []) if corner_of(x[0]) == "tt" and not is_sample(x[0])]
        return statistics.fmean(v) if v else None
    need = ("cycle_recover_us", "holding_ihold_ma", "peak_model_v", "peak_transistors_v", "c_ihold")
    missing = [k for k in need if k not in figs]
    if missing:
        raise ValueError(f"the model bench's log has no {', '.join(missing)}")
    return ["| figure at tt | model | transistors | transistors' run |", "|---|---|---|---|",
            f"| peak rail, 1 A discharge (V) | {figs['peak_model_v']:.4g} | {figs['peak_transistors_v']:.4g} | "
            "model bench (the discharge bench's pulse), extracted |",
            f"| cycle: recovery after the 1 A pulse on a 29 mA supply (us) | {figs['cycle_recover_us']:.4g} | "
            f"{fmt(tt('function_typical'))} | cycle, extracted |",
            f"| holding: clamp current at the release on a falling 200 mA limit (mA) | {figs['holding_ihold_ma']:.4g} | "
            f"{fmt(tt('holding_current'))} | holding, extracted |",
            f"| the model's fitted static holding threshold (mA) | {figs['c_ihold'] * 1e3:.4g} | - | model bench |"]


def standby_plot(values, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for row, label in (("standby_pd_low", "PD low"), ("standby_pd_high", "PD high")):
        pts = sorted((CORNER_TEMP[corner_of(w)], v, corner_of(w)) for w, v, _, _ in values.get(row, [])
                     if corner_of(w) in CORNER_TEMP and not is_sample(w))
        if not pts:
            raise ValueError(f"no values of {row}")
        ax.semilogy([p[0] for p in pts], [p[1] for p in pts], "o", label=label)
        for t, v, c in pts:
            ax.annotate(c, (t, v), fontsize=6, xytext=(3, 3), textcoords="offset points")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("standby current (uA)")
    ax.set_title("Standby current, every corner (standby bench, extracted)")
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def put_between(text, name, lines):
    """text with the lines between the markers of name in place of what stood there."""
    start, end = f"<!-- datasheet {name} -->", f"<!-- end datasheet {name} -->"
    i, j = text.find(start), text.find(end)
    if i < 0 or j < i:
        raise ValueError(f"no markers {start} ... {end}")
    note = "<!-- the lines up to the end marker are generated by docs/datasheet.py -->"
    return text[:i] + "\n".join([start, note] + lines + [end]) + text[j + len(end):]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("macro_run")
    parser.add_argument("core_run")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        rows = {cfg: results.load_rows(path) for cfg, path in CONFIGS.items()}
        values = {"reengageclamp": load_values(args.macro_run), "core": load_values(args.core_run)}
        elec = electrical(rows, values, pending_keys(ROOT / "signoff" / "pending"))
        model = model_table(model_log(args.macro_run), values["reengageclamp"])
        text = put_between(Path(args.target).read_text(), "electrical", elec)
        text = put_between(text, "model", model)
        text = put_between(text, "endurance", endurance_lines(args.macro_run))
        standby_plot(values["reengageclamp"], Path(args.target).parent / "datasheet_standby.png")
        Path(args.target).write_text(text)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    print(f"datasheet: {sum(len(r) for r in rows.values())} rows written into {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
