"""The kit's device models at a corner of the locked limits file, and plain ngspice runs of the project's decks.

A deck of the project holds no models: it is run here (or by the sign-off command) with the section of
sky130.lib.spice that its corner names written out as .include lines, which loads in a fraction of the time
that a .lib call takes. Passive corners (res, cap) replace the section's nominal resistor and capacitor files,
since the kit pairs its passive corners with typical transistors only.

    python3 sizing/kit.py run benches/blocks/schmitt_dc.sp --corner ss_cold [--param pd=1] [--dir build/work/x]
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "reengageclamp.limits.toml"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n"



def table_rows(path, columns, generator):
    """The data rows of a generated CSV table as (row number, fields), each with as many fields as columns.
    A missing file, a header other than columns or a row of another width raises; comment lines (#) are skipped."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run python3 {generator} build")
    lines = [line for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != list(columns):
        raise ValueError(f"{path}: header is not {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        if len(words) != len(columns):
            raise ValueError(f"{path}: row {number} has {len(words)} fields")
        rows.append((number, words))
    return rows

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(root, "sky130A", "libs.tech", "combined")
    if not (folder / "sky130.lib.spice").exists():
        raise RuntimeError(f"no sky130.lib.spice under {folder}")
    return folder


def corners():
    """{name: {process, vdd, temp, res, cap}} from the locked limits file."""
    table = tomllib.loads(LIMITS.read_text())
    return {c["name"]: {"process": c["process"], "vdd": c["vdd"], "temp": c["temp"],
                        "res": c.get("res", "typ"), "cap": c.get("cap", "typ")} for c in table["corner"]}


def _section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise RuntimeError(f"no section {name} in {path}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(process="tt", res="typ", cap="typ", mismatch=False):
    """The kit's model cards for a process corner, with the passive corner swapped in."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"unknown process corner {process!r}")
    if (res == "typ") != (cap == "typ") or res not in ("typ", "low", "high") or cap not in ("typ", "low", "high"):
        raise ValueError(f"res and cap move together on this kit: res={res!r} cap={cap!r}")
    text = "\n".join(_section(kit_folder() / "sky130.lib.spice", process + ("_mm" if mismatch else "")))
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text.split("\n")


def header(corner="tt", seed=None, params=None):
    """Models, temperature and parameters of a named corner; a seed draws one mismatch sample."""
    c = corners()[corner]
    lines = model_lines(c["process"], c["res"], c["cap"], seed is not None)
    lines += [f".option seed={seed or 1}", f".temp {c['temp']}"]
    return lines, [f".param vdd={c['vdd']}"] + [f".param {k}={v}" for k, v in (params or {}).items()]


def _expand(path, seen=()):
    """A deck's own lines with its project .include files read in (paths relative to each file)."""
    out = []
    for line in path.read_text().split("\n"):
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = match[1].replace("$ROOT", str(ROOT))
            other = (path.parent / name) if not os.path.isabs(name) else Path(name)
            if not other.exists():
                raise FileNotFoundError(f"{path}: .include {name} not found")
            if other.resolve() not in seen:
                out += _expand(other, (*seen, other.resolve()))
            continue
        out.append(line.replace("$ROOT", str(ROOT)))
    return out


def compose(deck, corner="tt", seed=None, params=None):
    """The text that ngspice runs: the deck's title, the corner's models, the deck, then the corner's parameters."""
    lines = _expand(Path(deck))
    title, body = lines[0], [line for line in lines[1:] if line.strip().lower() != ".end"]
    models, tail = header(corner, seed, params)
    return "\n".join([title, *models, *body, *tail, ".end", ""])


def run(deck, corner="tt", folder=None, seed=None, params=None, timeout=1800):
    """Run a deck at a corner in its own folder; returns ngspice's output. Raises on any ngspice error."""
    folder = Path(folder or ROOT / "build" / "work" / f"{Path(deck).stem}_{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(compose(deck, corner, seed, params))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    bad = [line for line in text.split("\n") if re.search(r"^\s*(Error|error:|Fatal)|Timestep too small|aborted", line)]
    if done.returncode or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return text


def values(text):
    """{name: float} of the 'name = number' lines that ngspice printed; the last value of each name."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", text):
        found[match[1].lower()] = float(match[2])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    one = sub.add_parser("run", help="run a deck at a corner and print what it printed")
    one.add_argument("deck")
    one.add_argument("--corner", default="tt")
    one.add_argument("--param", action="append", default=[], help="name=value, after the deck's own")
    one.add_argument("--seed", type=int)
    one.add_argument("--dir")
    args = parser.parse_args(argv)
    params = dict(word.split("=", 1) for word in args.param)
    text = run(args.deck, args.corner, args.dir, args.seed, params)
    sys.stdout.write("\n".join(line for line in text.split("\n") if re.match(r"\s*\w+\s*=", line)) + "\n")


if __name__ == "__main__":
    main()
