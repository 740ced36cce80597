"""gate_stress: the largest voltage across any core device's gate oxide over a bench's run.

For every MOS of the core (the kit's 5 V nfet and pfet, schematic or extracted), the stress is the largest of
|Vg - Vs|, |Vg - Vd| and |Vg - Vb| over the run's saved window. Devices split into two domains: the rail domain (every
device of the Schmitt, which runs on the rail, and any device with a terminal on the core's VDD) and the VH domain
(every other core device, supplied by the held node). Prints, as figures:

    gate_max_vh_v    the largest stress in the VH domain
    gate_max_rail_v  the largest stress in the rail domain
    gate_max_v       the larger of the two

It reads the run folder that a bench leaves ($SIGNOFF_DIR, or the folder given): the deck (run.sp), the netlists it
includes from that folder (cells.spice) and the binary raw file the deck wrote with `write` after `save all`
(stress.raw). Nets are flattened from the bench's top instance (xdut) as ngspice names them (xdut.xcore.xsch.x).
A missing file, a netlist with no core device, or a device net with no saved voltage fails (exit 1).

    python3 benches/gate_stress.py [RUN_FOLDER] [--raw stress.raw] [--top xdut] [--core xcore]
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
GROUND = {"0", "gnd"}


class StressError(Exception):
    """The run cannot be read or does not hold what the measurement needs."""


def read_raw(path):
    """ngspice's binary raw file of a real (transient) plot: (names, data[points, variables])."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not a binary raw file (no 'Binary:' section)")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields, names, in_vars = {}, [], False
    for line in header:
        if in_vars:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_vars = False
        if line.startswith("Variables:"):
            in_vars = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise StressError(f"{path}: complex data, not a transient run")
    try:
        nvars = int(fields["no. variables"])
        npoints = int(fields["no. points"])
    except (KeyError, ValueError) as err:
        raise StressError(f"{path}: header without its counts ({err})") from err
    if len(names) != nvars or nvars == 0:
        raise StressError(f"{path}: {len(names)} variable names for {nvars} variables")
    body = len(blob) - marker - len(b"Binary:\n")
    if body != 8 * nvars * npoints:
        raise StressError(f"{path}: {body / 8:g} values for {npoints} points of {nvars} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    return names, data.reshape(npoints, nvars)


def _logical_lines(path):
    """The lines of a SPICE file, lower case, comments dropped and '+' continuations joined."""
    out = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:].strip().lower()
        else:
            out.append(stripped.lower())
    return out


def read_netlist(deck):
    """Subcircuits (name -> (ports, instances)) and the top level's instances of a deck and the files it
    includes from its own folder (the kit's model files, elsewhere, are not read)."""
    deck = Path(deck)
    if not deck.is_file():
        raise StressError(f"no deck {deck}")
    subckts, top, seen = {}, [], set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        current = None
        for line in _logical_lines(path):
            words = line.split()
            head = words[0]
            if head in (".include", ".inc"):
                target = (path.parent / words[1].strip("'\"")).resolve()
                if target.parent == deck.parent.resolve() and target.is_file():
                    read(target)
            elif head == ".subckt":
                ports = []
                for w in words[2:]:
                    if "=" in w or w == "params:":
                        break
                    ports.append(w)
                current = (words[1], ports, [])
            elif head == ".ends":
                if current is not None:
                    subckts[current[0]] = (current[1], current[2])
                current = None
            elif head.startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w and w != "params:"]
                if len(nodes) < 2:
                    raise StressError(f"{path}: unreadable instance '{line}'")
                inst = (head, nodes[:-1], nodes[-1])
                (current[2] if current is not None else top).append(inst)

    read(deck)
    return subckts, top


def core_devices(subckts, top, top_name="xdut", core_name="xcore", rail_block="schmitt"):
    """Every MOS under TOP.CORE: (instance path, block, domain, (d, g, s, b) as flat net names). The block is the
    subcircuit that the core instantiates and the device sits in."""
    found = [i for i in top if i[0] == top_name]
    if not found:
        raise StressError(f"no top instance {top_name}")
    core_path = f"{top_name}.{core_name}"
    cells, devices, core_ports = {}, [], {}

    def resolve(net, prefix, portmap):
        if net in GROUND:
            return "0"
        if net in portmap:
            return portmap[net]
        return f"{prefix}.{net}" if prefix else net

    def walk(path, nodes, cell, parent_prefix, parent_map):
        if cell not in subckts:
            raise StressError(f"{path}: no subcircuit {cell}")
        ports, instances = subckts[cell]
        if len(ports) != len(nodes):
            raise StressError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        portmap = {p: resolve(n, parent_prefix, parent_map) for p, n in zip(ports, nodes)}
        cells[path] = cell
        if path == core_path:
            core_ports.update(portmap)
        for inst, inst_nodes, inst_cell in instances:
            child = f"{path}.{inst}"
            if MOS.match(inst_cell):
                if len(inst_nodes) != 4:
                    raise StressError(f"{child}: a MOS with {len(inst_nodes)} nodes")
                devices.append((child, tuple(resolve(n, path, portmap) for n in inst_nodes)))
            elif inst_cell in subckts:
                walk(child, inst_nodes, inst_cell, path, portmap)

    inst, nodes, cell = found[0]
    walk(inst, nodes, cell, "", {})
    if core_path not in cells:
        raise StressError(f"{top_name}: no core instance {core_name}")
    if "vdd" not in core_ports:
        raise StressError(f"{cells[core_path]} has no port VDD")
    vdd = core_ports["vdd"]
    out = []
    for path, nets in devices:
        if not path.startswith(core_path + "."):
            continue
        block_path = ".".join(path.split(".")[:3])
        block = cells.get(block_path, cells[core_path])
        domain = "rail" if block == rail_block or vdd in nets else "vh"
        out.append((path, block, domain, nets))
    if not out:
        raise StressError(f"no MOS under {core_path}")
    return out


def stress(devices, names, data):
    """Per device: (largest |Vg - Vx| over x in d, s, b and the run, the time index where it occurs)."""
    index = {n: i for i, n in enumerate(names)}

    def volts(net):
        if net == "0":
            return np.zeros(data.shape[0])
        key = f"v({net})"
        if key not in index:
            raise StressError(f"no saved voltage for net {net}")
        return data[:, index[key]]

    result = []
    for path, block, domain, (d, g, s, b) in devices:
        vg = volts(g)
        worst = np.max(np.abs(np.stack([vg - volts(d), vg - volts(s), vg - volts(b)])), axis=0)
        k = int(np.argmax(worst))
        result.append((path, domain, float(worst[k]), k))
    return result


def domain_max(result, domain):
    """The device of largest stress in one domain: (path, volts, time index)."""
    rows = [r for r in result if r[1] == domain]
    if not rows:
        raise StressError(f"no device in the {domain} domain")
    path, _, volts, k = max(rows, key=lambda r: r[2])
    return path, volts, k


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--raw", default="stress.raw")
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--top", default="xdut")
    parser.add_argument("--core", default="xcore")
    args = parser.parse_args(argv)
    if not args.folder:
        print("gate_stress: no run folder (give one, or set SIGNOFF_DIR)", file=sys.stderr)
        return 1
    folder = Path(args.folder)
    try:
        names, data = read_raw(folder / args.raw)
        subckts, top = read_netlist(folder / args.deck)
        devices = core_devices(subckts, top, args.top, args.core)
        result = stress(devices, names, data)
        vh = domain_max(result, "vh")
        rail = domain_max(result, "rail")
    except StressError as err:
        print(f"gate_stress: {err}", file=sys.stderr)
        return 1
    time = data[:, names.index("time")] if "time" in names else None
    for label, (path, volts, k) in (("VH", vh), ("rail", rail)):
        when = f" at {time[k] * 1e6:.4f} us" if time is not None else ""
        print(f"gate_stress: worst {label}-domain device {path}, {volts:.3f} V{when}")
    print(f"gate_stress: {len(devices)} core devices, "
          f"{sum(1 for r in result if r[1] == 'rail')} in the rail domain")
    print(f"gate_max_vh_v = {vh[1]:.6g}")
    print(f"gate_max_rail_v = {rail[1]:.6g}")
    print(f"gate_max_v = {max(vh[1], rail[1]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
