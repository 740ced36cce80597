"""Generated picture: docs/core_layout.png is made by this script from build/gds (make layout-png); do not edit it.

    build/venv/bin/python layout/plot.py [--gds build/gds] [--out docs/core_layout.png]

Draws every drawn block of the core (layout/core.py's BLOCKS, each build/gds/{cell}.gds) side by side at one scale,
a few layers in fixed colours (wells, diffusion and taps, poly, metal 1 to 4, the MIM plate, the poly resistor
implant), each block labelled with its name and its size in um.
"""

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402

# (layer, datatype): (name, face colour, alpha), drawn in this order (bottom first)
LAYERS = [
    (core.DNWELL, ("deep n-well", "#c9b3e6", 0.35)),
    (core.NWELL, ("n-well", "#e8d28a", 0.45)),
    (core.RPM, ("poly resistor implant", "#f2a7c9", 0.35)),
    (core.DIFF, ("diffusion", "#4caf50", 0.8)),
    (core.TAP, ("tap", "#1b7a3a", 0.8)),
    (core.POLY, ("poly", "#d62728", 0.75)),
    (core.MET1, ("metal 1", "#1f77b4", 0.45)),
    (core.MET2, ("metal 2", "#9467bd", 0.4)),
    (core.MET3, ("metal 3", "#17becf", 0.4)),
    (core.MET4, ("metal 4", "#7f7f7f", 0.35)),
    (core.CAPM, ("MIM plate", "#ff7f0e", 0.5)),
]


def polygons(path):
    """{(layer, datatype): [polygon points]} of the top cell of a GDS, flattened."""
    lib = gdstk.read_gds(str(path))
    top = lib.top_level()
    if len(top) != 1:
        raise SystemExit(f"plot.py: {path} has {len(top)} top cells, expected 1")
    cell = top[0].copy(top[0].name).flatten()
    out = {}
    for p in cell.polygons:
        out.setdefault((p.layer, p.datatype), []).append(p.points)
    if not out:
        raise SystemExit(f"plot.py: {path} has no shapes")
    return top[0].name, cell.bounding_box(), out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", default="build/gds")
    ap.add_argument("--out", default="docs/core_layout.png")
    args = ap.parse_args(argv)
    blocks = []
    for name in core.BLOCKS:
        path = Path(args.gds, f"{name}.gds")
        if not path.exists():
            raise SystemExit(f"plot.py: {path} missing: run make gds first")
        blocks.append(polygons(path))
    widths = [bb[1][0] - bb[0][0] for _, bb, _ in blocks]
    heights = [bb[1][1] - bb[0][1] for _, bb, _ in blocks]
    gap = 0.08 * max(widths)
    span = sum(widths) + gap * (len(blocks) - 1)
    fig_w = 11.0
    fig_h = fig_w * max(heights) / span * 1.2 + 1.4
    fig, ax = plt.subplots(figsize=(fig_w, fig_h), dpi=110)
    x = 0.0
    for (name, bb, polys), w, h in zip(blocks, widths, heights):
        dx, dy = x - bb[0][0], -bb[0][1]
        for key, (_, colour, alpha) in LAYERS:
            pts = [[(px + dx, py + dy) for px, py in p] for p in polys.get(key, [])]
            if pts:
                ax.add_collection(PolyCollection(pts, facecolors=colour, edgecolors="none", alpha=alpha))
        ax.add_patch(plt.Rectangle((x, 0), w, h, fill=False, lw=0.6, ec="black"))
        ax.text(x + w / 2, h + 0.03 * max(heights), f"{name}\n{w:.1f} x {h:.1f} um", ha="center", va="bottom",
                fontsize=9)
        x += w + gap
    ax.set_xlim(-gap / 2, span + gap / 2)
    ax.set_ylim(-0.05 * max(heights), 1.2 * max(heights))
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title("reengageclamp core: drawn blocks (layout/core.py)", fontsize=10, pad=34)
    ax.legend(handles=[Patch(facecolor=c, alpha=min(1.0, a + 0.2), label=n) for _, (n, c, a) in LAYERS],
              loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=6, fontsize=7, frameon=False)
    fig.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out, dpi=110)
    print(f"{args.out}: {', '.join(n for n, _, _ in blocks)}")


if __name__ == "__main__":
    main()
