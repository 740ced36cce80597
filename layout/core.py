"""The core's leaf blocks drawn as rectangles on SKY130 (gdstk), each its own top cell in build/gds/{cell}.gds.

    build/venv/bin/python layout/core.py [--out build/gds] [cell ...]

Layers are the kit's GDS numbers (sky130A.tech, cifinput). Devices are drawn by the few helpers below: a 5 V MOS
(g5v0d10v5: thick-oxide marker HVI, implants, diffusion, poly, contacts), tap rings, a MIM capacitor, straight
res_high_po legs, the n+/p-well diode in deep n-well and the vertical PNP. Everything is placed by coordinates in um
on the 5 nm grid; wires are rectangles. Blocks whose schematics are still moving are not drawn here yet.
"""

import argparse
import math
import sys
from pathlib import Path

import gdstk

GRID = 0.005

# (layer, datatype) from the kit's Magic technology file (cifinput section)
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
NPC = (95, 20)
RPM = (86, 20)
POLYRES = (66, 13)
DIODE = (81, 23)
PNPID = (82, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# Cuts: size, spacing, and the enclosure by the layer below / above (the smaller one on all sides)
LICON_S, LICON_SP = 0.17, 0.17
MCON_S, MCON_SP = 0.17, 0.19
VIA1_S, VIA1_SP = 0.15, 0.17
VIA2_S, VIA2_SP = 0.20, 0.20
VIA3_S, VIA3_SP = 0.20, 0.20

# 5 V MOS (g5v0d10v5) drawing constants
SD = 0.29        # source/drain column: 0.06 + licon 0.17 + 0.06 (licon to gate 0.055 or more)
POLY_EXT = 0.15  # poly end cap beyond the diffusion
GBAR_GAP = 0.30  # diffusion edge to the gate's poly bar
GBAR_H = 0.35    # poly bar / metal-1 bar height


def snap(v):
    return round(round(v / GRID) * GRID, 4)


class Box:
    """An axis-aligned rectangle in um."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))

    def grow(self, d, dy=None):
        dy = d if dy is None else dy
        return Box(self.x0 - d, self.y0 - dy, self.x1 + d, self.y1 + dy)

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def __repr__(self):
        return f"Box({self.x0}, {self.y0}, {self.x1}, {self.y1})"


def bbox(boxes):
    boxes = list(boxes)
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes), max(b.x1 for b in boxes), max(b.y1 for b in boxes))


class Layout:
    """One top cell: rectangles by layer, port labels on metal."""

    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.shapes = {}

    def rect(self, layer, box):
        if box.w <= 0 or box.h <= 0:
            raise ValueError(f"{self.name}: empty rectangle on {layer}: {box}")
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer[0], datatype=layer[1]))
        self.shapes.setdefault(layer, []).append(box)
        return box

    def port(self, name, layer, box):
        """A port: the name as text on the metal's label purpose and a pin rectangle over the wire."""
        self.rect(PIN[layer], box)
        t = TEXT[layer]
        self.cell.add(gdstk.Label(name, (box.cx, box.cy), layer=t[0], texttype=t[1]))

    def extent(self, layers=None):
        return bbox(b for l, bs in self.shapes.items() if layers is None or l in layers for b in bs)

    def write(self, folder):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.cell)
        path = Path(folder, f"{self.name}.gds")
        lib.write_gds(str(path))
        return path


# ---- cuts ------------------------------------------------------------------------------------------------------

def cut_row(n_len, size, space, margin):
    """How many cuts of size at pitch size + space fit in n_len with margin at each end, and the offset of the
    first (the row centred)."""
    pitch = size + space
    n = int(math.floor((n_len - 2 * margin + space) / pitch + 1e-9))
    if n < 1:
        return 0, 0.0
    used = n * pitch - space
    return n, math.floor((n_len - used) / 2 / GRID + 1e-6) * GRID


def first_fit(order, spans, gap, ends, track_of):
    """Packs nets onto channel tracks by span, in the given order: each net takes the first track whose last span
    ends more than gap before its own starts, or a new track. ends holds each track's last end and track_of each
    net's track; both are updated in place (a track reserved beforehand has its end at math.inf)."""
    for net in order:
        a, b = spans[net]
        for k, e in enumerate(ends):
            if e + gap < a:
                ends[k] = b
                track_of[net] = k
                break
        else:
            ends.append(b)
            track_of[net] = len(ends) - 1


def cuts(lay, layer, box, size, space, margin=0.0):
    """An array of square cuts filling box (less margin on each side), centred. Returns the count."""
    nx, ox = cut_row(box.w, size, space, margin)
    ny, oy = cut_row(box.h, size, space, margin)
    if nx < 1 or ny < 1:
        raise ValueError(f"{lay.name}: no room for a {layer} cut in {box}")
    for i in range(nx):
        for j in range(ny):
            x = snap(box.x0 + ox + i * (size + space))
            y = snap(box.y0 + oy + j * (size + space))
            lay.rect(layer, Box(x, y, x + size, y + size))
    return nx * ny


def via1(lay, box):
    """Metal 1 to metal 2 over box (both metals drawn over box, which must leave 0.085 around the cuts)."""
    lay.rect(MET1, box)
    lay.rect(MET2, box)
    cuts(lay, VIA1, box, VIA1_S, VIA1_SP, 0.085)


def via2(lay, box):
    lay.rect(MET2, box)
    lay.rect(MET3, box)
    cuts(lay, VIA2, box, VIA2_S, VIA2_SP, 0.085)


def via3(lay, box):
    lay.rect(MET3, box)
    lay.rect(MET4, box)
    cuts(lay, VIA3, box, VIA3_S, VIA3_SP, 0.09)


def licon_li_m1(lay, box, m1=True):
    """Contacts from diffusion, tap or poly under box up to li (and metal 1): li and metal 1 over box."""
    cuts(lay, LICON, box, LICON_S, LICON_SP, 0.0)
    lay.rect(LI, box)
    if m1:
        cuts(lay, MCON, box, MCON_S, MCON_SP, 0.0)
        lay.rect(MET1, box.grow(0.06))


# ---- 5 V MOS ---------------------------------------------------------------------------------------------------

class Mos:
    """A g5v0d10v5 MOS of nf fingers of width wf (um) and length l, fingers side by side along x.

    Columns 0, 2, 4 ... are the source, 1, 3 ... the drain. In the device's own frame the diffusion spans
    [0, width] x [0, wf]; the gate fingers join in a poly bar above the diffusion, contacted to li and to a
    metal-1 bar (pin 'G'); each column has licons, an li strip, mcons and a metal-1 strip; the drain strips carry
    via1s up to a metal-2 bus over the diffusion (pin 'D'); the source strips run down to a metal-1 bus below
    (pin 'S', s_ext below the diffusion, s_h tall). flip mirrors the device about its diffusion's centre line
    (gate bar below, source bus above). x0, y0: the diffusion's lower-left corner.
    """

    def __init__(self, lay, kind, x0, y0, wf, l, nf, flip=False, s_ext=0.6, s_h=0.5, g_h=GBAR_H):
        assert kind in ("n", "p")
        self.kind, self.wf, self.l, self.nf = kind, wf, l, nf
        self.x0, self.y0, self.flip = x0, y0, flip
        pitch = l + SD
        width = nf * pitch + SD
        self.width = snap(width)

        def B(x0_, y0_, x1_, y1_):
            if flip:
                y0_, y1_ = wf - y0_, wf - y1_
            return Box(x0 + x0_, y0 + y0_, x0 + x1_, y0 + y1_)

        self.B = B
        # diffusion, gates, poly bar
        self.diff = lay.rect(DIFF, B(0, 0, width, wf))
        for i in range(nf):
            gx = SD + i * pitch
            lay.rect(POLY, B(gx, -POLY_EXT, gx + l, wf + GBAR_GAP))
        gb = B(SD, wf + GBAR_GAP, SD + (nf - 1) * pitch + l, wf + GBAR_GAP + g_h)
        lay.rect(POLY, gb)
        # gate contacts: licons along the bar, li, mcons, metal 1, NPC around the licons
        gl = gb.grow(-0.06, -0.09)
        n_lic = cuts(lay, LICON, gl, LICON_S, LICON_SP, 0.0)
        lay.rect(NPC, gl.grow(0.1))
        lay.rect(LI, gl.grow(0.08, 0.0))
        cuts(lay, MCON, gl, MCON_S, MCON_SP, 0.0)
        self.G = lay.rect(MET1, B(SD, wf + GBAR_GAP, SD + (nf - 1) * pitch + l, wf + GBAR_GAP + g_h))
        # source / drain columns
        self.S_strips, self.D_strips = [], []
        db0, db1 = (0.15, wf - 0.15) if wf >= 0.9 else (wf / 2 - 0.2, wf / 2 + 0.2)
        n_c, off = cut_row(wf, LICON_S, LICON_SP, 0.06)
        if n_c < 1:
            raise ValueError(f"{lay.name}: finger width {wf} too small for a contact")
        yl0 = off
        yl1 = off + n_c * (LICON_S + LICON_SP) - LICON_SP
        n_m, offm = cut_row(yl1 - yl0 + 0.16, MCON_S, MCON_SP, 0.0)
        ym0 = yl0 - 0.08 + offm
        ym1 = ym0 + n_m * (MCON_S + MCON_SP) - MCON_SP
        for j in range(nf + 1):
            cx = j * pitch + SD / 2
            for k in range(n_c):
                y = snap(yl0 + k * (LICON_S + LICON_SP))
                lay.rect(LICON, B(cx - 0.085, y, cx + 0.085, y + LICON_S))
            lay.rect(LI, B(cx - 0.085, yl0 - 0.08, cx + 0.085, yl1 + 0.08))
            for k in range(n_m):
                y = snap(ym0 + k * (MCON_S + MCON_SP))
                lay.rect(MCON, B(cx - 0.085, y, cx + 0.085, y + MCON_S))
            if j % 2 == 0:
                strip = lay.rect(MET1, B(cx - 0.13, -s_ext, cx + 0.13, ym1 + 0.06))
                self.S_strips.append(strip)
            else:
                strip = lay.rect(MET1, B(cx - 0.13, min(ym0 - 0.06, db0), cx + 0.13, max(ym1 + 0.06, db1)))
                self.D_strips.append(strip)
        # drain bus on metal 2 over the diffusion, via1s on each drain strip
        self.D = lay.rect(MET2, B(SD / 2 - 0.13, db0, width - SD / 2 + 0.13, db1))
        for strip in self.D_strips:
            v = Box(strip.x0, self.D.y0, strip.x1, self.D.y1)
            nv, ov = cut_row(v.h, VIA1_S, VIA1_SP, 0.085)
            for k in range(nv):
                y = snap(v.y0 + ov + k * (VIA1_S + VIA1_SP))
                xv = snap(v.cx - 0.075)
                lay.rect(VIA1, Box(xv, y, xv + VIA1_S, y + VIA1_S))
        # source bus on metal 1
        self.S = lay.rect(MET1, B(SD / 2 - 0.13, -s_ext - s_h, width - SD / 2 + 0.13, -s_ext))
        # implant and the extent of everything drawn
        self.imp = self.diff.grow(0.125)
        self.body = bbox([self.diff, gb, self.S, self.G, Box(self.diff.x0, B(0, -POLY_EXT, 0, 0).y0,
                                                             self.diff.x1, B(0, -POLY_EXT, 0, 0).y1)])

    def junctions(self):
        """Drawn source and drain (area um2, perimeter um), as Magic extracts them: each column's area and its
        whole perimeter (gate edges included), summed over the columns of the source and of the drain."""
        def sums(cols):
            a = sum(SD * self.wf for _ in cols)
            p = sum(2 * (SD + self.wf) for _ in cols)
            return round(a, 4), round(p, 4)
        cols = range(self.nf + 1)
        return sums([j for j in cols if j % 2 == 0]), sums([j for j in cols if j % 2 == 1])


# ---- taps and rings --------------------------------------------------------------------------------------------

def tap_bar(lay, box, kind):
    """A tap bar of kind 'p' (p+ in substrate or p-well) or 'n' (n+ in n-well) over box (0.41 um or more across),
    licons 0.12 um in from its sides, li and metal 1 over it."""
    lay.rect(TAP, box)
    lay.rect(PSDM if kind == "p" else NSDM, box.grow(0.125))
    cuts(lay, LICON, box.grow(-0.12), LICON_S, LICON_SP, 0.0)
    lay.rect(LI, box)
    cuts(lay, MCON, box.grow(-0.12), MCON_S, MCON_SP, 0.0)
    return lay.rect(MET1, box)


def ring(lay, inner, kind, tw=0.41, m1w=None, sides="nsew"):
    """A tap ring of width tw around inner (its inner edge on inner), contacted to li and metal 1 along each side.
    Returns the four side boxes (n, s, e, w) of the tap. Metal 1 over the ring is m1w wide (default tw)."""
    o = inner.grow(tw)
    n = Box(o.x0, inner.y1, o.x1, o.y1)
    s = Box(o.x0, o.y0, o.x1, inner.y0)
    e = Box(inner.x1, inner.y0, o.x1, inner.y1)
    w = Box(o.x0, inner.y0, inner.x0, inner.y1)
    for b in (n, s, e, w):
        lay.rect(TAP, b)
        lay.rect(LI, b)
    imp = PSDM if kind == "p" else NSDM
    lay.rect(imp, Box(o.x0 - 0.125, inner.y1 - 0.125, o.x1 + 0.125, o.y1 + 0.125))
    lay.rect(imp, Box(o.x0 - 0.125, o.y0 - 0.125, o.x1 + 0.125, inner.y0 + 0.125))
    lay.rect(imp, Box(o.x0 - 0.125, inner.y0, inner.x0 + 0.125, inner.y1))
    lay.rect(imp, Box(inner.x1 - 0.125, inner.y0, o.x1 + 0.125, inner.y1))
    # licons and mcons along each side (the corners are left to the north and south sides)
    for b in (n, s):
        cuts(lay, LICON, b.grow(-0.12, -0.12), LICON_S, LICON_SP, 0.0)
        cuts(lay, MCON, b.grow(-0.12, -0.12), MCON_S, MCON_SP, 0.0)
    for b in (e, w):
        r = Box(b.x0 + 0.12, b.y0 + 0.3, b.x1 - 0.12, b.y1 - 0.3)
        cuts(lay, LICON, r, LICON_S, LICON_SP, 0.0)
        cuts(lay, MCON, r, MCON_S, MCON_SP, 0.0)
    m1w = tw if m1w is None else m1w
    for b in (n, s, e, w):
        lay.rect(MET1, b)
    return {"n": n, "s": s, "e": e, "w": w, "outer": o}


# ---- MIM capacitor, poly resistor, diode, PNP -------------------------------------------------------------------

def mim(lay, x0, y0, w, l):
    """cap_mim_m3_1 of w x l um: the capm plate over a metal-3 bottom plate (0.14 around it), via3s on the plate up
    to a metal-4 top plate. Returns the boxes 'top' (metal 4, the schematic's first terminal) and 'bot' (metal 3).
    Keep other metal 3 1.34 um or more from the plate, and via2s 0.1 um off it. The via3s sit 0.14 um or more
    inside the plate (capm.4)."""
    cap = lay.rect(CAPM, Box(x0, y0, x0 + w, y0 + l))
    bot = lay.rect(MET3, cap.grow(0.14))
    cuts(lay, VIA3, cap, VIA3_S, VIA3_SP + 0.1, 0.14)
    top = lay.rect(MET4, cap)
    return {"cap": cap, "bot": bot, "top": top}


RES_HEAD = 2.16   # res_high_po head: a 0.19 x 2.0 um licon with 0.08 of poly around it


def res_high_po(lay, x0, y0, w, l, legs=1, gap=1.0):
    """Straight res_high_po legs side by side along x (gap between legs), each a body of w x (l - 0.16) um drawn
    between two contact heads, joined head to head by metal 1 alternately at the top and the bottom: a series
    resistor that the extractor reads as legs devices of w x l (it adds 0.16 to the drawn body). Each head is
    p+ poly 2.16 um long with a 0.19 x 2.0 licon, li and metal 1. Returns 'ends' (the two free heads' metal-1
    boxes), 'bodies' and 'extent' (the RPM implant)."""
    lb = snap(l - 0.16)
    heads = []
    for k in range(legs):
        x = snap(x0 + k * (w + gap))
        lay.rect(POLY, Box(x, y0 - RES_HEAD, x + w, y0 + lb + RES_HEAD))
        lay.rect(POLYRES, Box(x, y0 - 0.08, x + w, y0 + lb + 0.08))
        for hb in (Box(x, y0 - RES_HEAD, x + w, y0), Box(x, y0 + lb, x + w, y0 + lb + RES_HEAD)):
            lic = lay.rect(LICON, Box(hb.cx - 0.095, hb.y0 + 0.08, hb.cx + 0.095, hb.y1 - 0.08))
            li = lay.rect(LI, Box(hb.x0, lic.y0, hb.x1, lic.y1))
            cuts(lay, MCON, li, MCON_S, MCON_SP, 0.06)
            heads.append(lay.rect(MET1, li))
    span = Box(x0, y0 - RES_HEAD, snap(x0 + legs * w + (legs - 1) * gap), y0 + lb + RES_HEAD)
    rpm = lay.rect(RPM, span.grow(0.2))
    lay.rect(PSDM, span.grow(0.11))
    lay.rect(NPC, span.grow(0.095))
    for k in range(legs - 1):
        top = 1 if k % 2 == 0 else 0
        lay.rect(MET1, bbox([heads[2 * k + top], heads[2 * (k + 1) + top]]))
    last = 2 * (legs - 1) + (1 if legs % 2 == 1 else 0)
    return {"ends": [heads[0], heads[last]], "extent": rpm}


def diode_pw2nd(lay, x0, y0, w, l, gap=0.6):
    """diode_pw2nd_05v5: an n+ diffusion of w x l um (the cathode) in a p-well isolated by deep n-well: a p+ ring
    (the anode, the p-well's contact) around it, an n-well ring with its n+ tap over the deep n-well's edge (1.2 um
    inside, 0.5 um outside), all 5 V-diode (not thick-oxide) layers. Returns 'k' (cathode metal 1), 'a' (anode
    ring sides), 'nw' (n-well tap ring sides) and 'outer' (the n-well's extent)."""
    d = lay.rect(DIFF, Box(x0, y0, x0 + w, y0 + l))
    lay.rect(DIODE, d)
    lay.rect(NSDM, d.grow(0.125))
    cuts(lay, LICON, d.grow(-0.06), LICON_S, LICON_SP, 0.0)
    lay.rect(LI, d)
    cuts(lay, MCON, d.grow(-0.06), MCON_S, MCON_SP, 0.0)
    k = lay.rect(MET1, d)
    a = ring(lay, d.grow(gap), "p")
    ni = a["outer"].grow(0.6)            # the n-well ring's inner edge
    dnw = ni.grow(1.2)
    nwo = dnw.grow(0.5)
    for b in (Box(nwo.x0, ni.y1, nwo.x1, nwo.y1), Box(nwo.x0, nwo.y0, nwo.x1, ni.y0),
              Box(nwo.x0, ni.y0, ni.x0, ni.y1), Box(ni.x1, ni.y0, nwo.x1, ni.y1)):
        lay.rect(NWELL, b)
    lay.rect(DNWELL, dnw)
    nt = ring(lay, ni.grow(0.6), "n")
    return {"k": k, "a": a, "nw": nt, "outer": nwo, "diff": d}


def pnp_cell(lay, cx, cy):
    """pnp_05v5_W0p68L0p68: a 0.68 um p+ emitter centred at (cx, cy) in its own n-well island (2.45 um, marked
    PNPID), an n+ base ring in it; the collector is the substrate (a p+ ring around the array, drawn by the
    caller). Returns 'e' (emitter metal 1, 0.8 um) and 'b' (base ring sides)."""
    e = lay.rect(DIFF, Box(cx - 0.34, cy - 0.34, cx + 0.34, cy + 0.34))
    lay.rect(PSDM, e.grow(0.13))
    cuts(lay, LICON, e, LICON_S, LICON_SP, 0.06)
    lay.rect(LI, e)
    cuts(lay, MCON, e, MCON_S, MCON_SP, 0.0)
    em = lay.rect(MET1, e.grow(0.06))
    b = ring(lay, Box(cx - 0.62, cy - 0.62, cx + 0.62, cy + 0.62), "n", tw=0.425)
    nw = lay.rect(NWELL, Box(cx - 1.225, cy - 1.225, cx + 1.225, cy + 1.225))
    lay.rect(PNPID, nw.grow(0.4))
    return {"e": em, "b": b, "nw": nw}


# ---- matched groups ---------------------------------------------------------------------------------------------
# A group is rows of fingers (or resistor legs) in a guard ring. Each row's source/drain columns go up on metal 1 to
# one metal-2 bus per net above the row; each finger's gate is contacted below the diffusion and goes down on metal 1
# to one metal-2 bus per gate net below the row. The buses run east past the ring, where every net has its own
# metal-3 riser joining all its buses (the group's pin for that net); nets in `tie` are also tied by via1 to the
# ring's metal 1 where their buses cross its west side. Letters name the devices; 'd' is a dummy (its source and
# drain on the neighbouring column's net, and its gate too unless dummy_gate names a net: a dummy with all three on
# one net is off and LVS drops it; one with only source and drain shorted stays in the netlist); '|' breaks the
# diffusion. A finger shares its column with its neighbour where they share a net, and is flipped to do so.

BUS_H, BUS_SP = 0.5, 0.4      # metal-2 bus height and spacing
BREAK = 0.6                   # diffusion to diffusion at a break in a row
RISER_W, RISER_SP = 0.6, 0.5  # the metal-3 risers east of the ring


def expand(order, nf, dummies=1):
    """Rows of fingers from an order such as "ABBA" or "ABBA/BAAB" (rows split by '/', bottom row first): each
    letter's nf fingers shared equally among its places, each place drawn as that many adjacent fingers, and
    `dummies` dummy fingers at both ends of every row. expand("ABBA", 4) gives ["dAABBBBAAd"]."""
    rows = order.split("/")
    count = {}
    for r in rows:
        for c in r:
            if c != "|":
                count[c] = count.get(c, 0) + 1
    nfs = nf if isinstance(nf, dict) else {c: nf for c in count}
    out = []
    for r in rows:
        row = ""
        for c in r:
            if c == "|":
                row += c
                continue
            if nfs[c] % count[c]:
                raise ValueError(f"{nfs[c]} fingers of {c} do not share equally among {count[c]} places in {order}")
            row += c * (nfs[c] // count[c])
        out.append("d" * dummies + row + "d" * dummies)
    return out


def _columns(row, devs):
    """Segments of a row of fingers: [(fingers, column nets)], each a continuous diffusion."""
    segs, cur = [], None
    toks = list(row)
    for i, t in enumerate(toks):
        if t == "|":
            cur = None
            continue
        if cur is None:
            cur = ([], [None])
            segs.append(cur)
        if t == "d":
            cur[0].append(t)
            cur[1].append(None)
            continue
        d, _, s = devs[t]
        known = [c for c in cur[1] if c is not None]
        prev = cur[1][-1]
        if prev is None and known and known[-1] in (d, s):
            prev = known[-1]
        if prev is not None and prev not in (d, s):        # no net in common with the neighbour: a break
            cur = ([], [None])
            segs.append(cur)
            prev = None
        if prev is None:
            nxt = next((c for c in toks[i + 1:] if c not in "d|"), None) if "|" not in toks[i + 1:i + 2] else None
            left = s
            if nxt is not None:
                nd, _, ns = devs[nxt]
                if s in (nd, ns) and d not in (nd, ns):
                    left = d
        else:
            left = prev
        cur[1][-1] = left
        cur[0].append(t)
        cur[1].append(s if left == d else d)
    for fingers, cols in segs:
        known = [c for c in cols if c is not None]
        if not known:
            raise ValueError(f"row {row}: a diffusion of dummies only")
        last = known[0]
        for j, c in enumerate(cols):
            cols[j] = last = c if c is not None else last
    return segs


def _finish(lay, inner, kind, top_buses, ring_net, tie, hvi=True, apart=()):
    """Ring (and n-well) around inner, buses drawn from inner's west (the ring's outer edge for tied nets) east to
    each net's metal-3 riser past the ring. top_buses: [(net, y0, y1)] or [(net, y0, y1, x_west)], the latter a bus
    cut to start at x_west (its net's westmost contact in that row). apart: nets whose risers come last, 2 um east of
    the others (a fast node's riser away from the bias and tail risers it would couple into). Returns the group's
    dict."""
    rg = ring(lay, inner, "p" if kind in ("n", "r") else "n")
    outer = rg["outer"]
    if kind == "p":
        outer = lay.rect(NWELL, outer.grow(0.4))
    if hvi and kind != "r":
        lay.rect(HVI, outer.grow(0.2 if kind == "p" else 0.6))
    nets = []
    west = {}
    for b in top_buses:
        if len(b) == 4:
            west[(b[0], b[1])] = b[3]
    top_buses = [b[:3] for b in top_buses]
    for net, _, _ in top_buses:
        if net not in nets:
            nets.append(net)
    xr = snap(outer.x1 + 0.2 + 0.6)
    risers, buses = {}, {}
    nets = [n for n in nets if n not in apart] + [n for n in nets if n in apart]
    for k, net in enumerate(nets):
        x0 = snap(xr + k * (RISER_W + RISER_SP) + (2.0 if net in apart and k > 0 else 0.0))
        ys = [(y0, y1) for n, y0, y1 in top_buses if n == net]
        for y0, y1 in ys:
            xw = rg["w"].x0 if net in tie else west.get((net, y0), inner.x0)
            b = lay.rect(MET2, Box(xw, y0, x0 + RISER_W, y1))
            buses.setdefault(net, []).append(b)
            via2(lay, Box(x0, y0, x0 + RISER_W, y1))
            if net in tie:
                via1(lay, Box(rg["w"].x0, y0, rg["w"].x1, y1))
        risers[net] = lay.rect(MET3, Box(x0, min(y for y, _ in ys), x0 + RISER_W, max(y for _, y in ys)))
    if ring_net is not None and ring_net not in risers:
        risers[ring_net] = rg["s"]
    return {"pins": risers, "buses": buses, "ring": rg, "outer": outer,
            "extent": Box(outer.x0, outer.y0, max(outer.x1, max(r.x1 for r in risers.values())), outer.y1)}


def mos_group(lay, kind, x0, y0, wf, l, rows, devs, dummy_gate, ring_net, tie=(), cut=False, apart=(),
              bus_order=()):
    """Rows of 5 V MOS fingers (kind 'n' or 'p'), each finger wf x l um, in one guard ring: a p+ ring for NMOS, an
    n+ ring in the group's n-well for PMOS (the ring's net is the well's). rows: strings of fingers, bottom row first
    (see expand); devs: {letter: (drain, gate, source)}. cut: each untied net's bus in a row starts at that net's
    westmost column or gate in the row, not at the group's west edge (less metal on a slow node); apart: as in
    _finish; bus_order: the column buses' order from the row up (nets not named come last; default: as the columns
    meet them, left to right). Returns 'pins' (a
    metal-3 riser a net, the ring's south side for the ring's net), 'buses', 'ring', 'outer' (ring or n-well),
    'extent', 'fingers' (count a letter) and 'centroid' (x, y a letter, to check the common centroid). x0, y0: the
    lower-left of the lowest gate bus."""
    pitch = l + SD
    def gate(f, cols, i):
        return devs[f][1] if f != "d" else (dummy_gate or cols[i])
    buses, bodies, counts, cents = [], [], {}, {}
    yb = y0
    plan = []
    for row in rows:
        segs = _columns(row, devs)
        gnets = []
        for fingers, cols in segs:
            for i, f in enumerate(fingers):
                if gate(f, cols, i) not in gnets:
                    gnets.append(gate(f, cols, i))
        cnets = []
        for _, cols in segs:
            for c in cols:
                if c not in cnets:
                    cnets.append(c)
        if bus_order:
            cnets.sort(key=lambda n: bus_order.index(n) if n in bus_order else len(bus_order))
        plan.append((row, segs, gnets, cnets))
    # every row as tall as the tallest (the same bus count), so the rows' centres are evenly spaced
    n_g = max(len(p[2]) for p in plan)
    n_t = max(len(p[3]) for p in plan)
    for row, segs, gnets, cnets in plan:
        gnets = [None] * (n_g - len(gnets)) + gnets
        # gate buses (the first one nearest the row), the gate heads, the diffusion, then the column buses
        gbus = {n: snap(yb + (len(gnets) - 1 - k) * (BUS_H + BUS_SP)) for k, n in enumerate(gnets) if n is not None}
        yh = snap(yb + len(gnets) * (BUS_H + BUS_SP) - BUS_SP + 0.6)
        yd = snap(yh + GBAR_GAP + GBAR_H)
        ytop = snap(yd + wf + POLY_EXT + 0.5)
        cbus = {n: snap(ytop + k * (BUS_H + BUS_SP)) for k, n in enumerate(cnets)}
        # column contacts (as in Mos)
        n_c, off = cut_row(wf, LICON_S, LICON_SP, 0.06)
        if n_c < 1:
            raise ValueError(f"{lay.name}: finger width {wf} too small for a contact")
        yl0, yl1 = off, off + n_c * (LICON_S + LICON_SP) - LICON_SP
        n_m, offm = cut_row(yl1 - yl0 + 0.16, MCON_S, MCON_SP, 0.0)
        ym0 = yl0 - 0.08 + offm
        x = x0
        diffs = []
        wx = {}          # (bus y, net): the westmost x that the bus must reach in this row
        for fingers, cols in segs:
            width = snap(len(fingers) * pitch + SD)
            diffs.append(lay.rect(DIFF, Box(x, yd, x + width, yd + wf)))
            for j, net in enumerate(cols):
                cx = x + j * pitch + SD / 2
                for k in range(n_c):
                    y = snap(yd + yl0 + k * (LICON_S + LICON_SP))
                    lay.rect(LICON, Box(cx - 0.085, y, cx + 0.085, y + LICON_S))
                lay.rect(LI, Box(cx - 0.085, yd + yl0 - 0.08, cx + 0.085, yd + yl1 + 0.08))
                for k in range(n_m):
                    y = snap(yd + ym0 + k * (MCON_S + MCON_SP))
                    lay.rect(MCON, Box(cx - 0.085, y, cx + 0.085, y + MCON_S))
                yb_ = cbus[net]
                lay.rect(MET1, Box(cx - 0.13, yd + ym0 - 0.06, cx + 0.13, yb_ + BUS_H))
                lay.rect(VIA1, Box(snap(cx - 0.075), snap(yb_ + 0.175), snap(cx + 0.075), snap(yb_ + 0.325)))
                wx.setdefault((yb_, net), snap(cx - 0.3))
            for i, f in enumerate(fingers):
                gx = x + SD + i * pitch
                head = Box(gx, yh, gx + l, yh + GBAR_H)
                lay.rect(POLY, Box(gx, yh, gx + l, yd + wf + POLY_EXT))
                gl = head.grow(-0.06, -0.09)
                cuts(lay, LICON, gl, LICON_S, LICON_SP, 0.0)
                lay.rect(LI, gl.grow(0.08, 0.0))
                cuts(lay, MCON, gl, MCON_S, MCON_SP, 0.0)
                lay.rect(MET1, gl.grow(0.03, 0.06))
                gy = gbus[gate(f, cols, i)]
                cx = gx + l / 2
                lay.rect(MET1, Box(cx - 0.16, gy, cx + 0.16, gl.y1 + 0.06))
                lay.rect(VIA1, Box(snap(cx - 0.075), snap(gy + 0.175), snap(cx + 0.075), snap(gy + 0.325)))
                wx.setdefault((gy, gate(f, cols, i)), snap(cx - 0.3))
                if f != "d":
                    counts[f] = counts.get(f, 0) + 1
                    sx, sy = cents.get(f, (0.0, 0.0))
                    cents[f] = (sx + gx + l / 2, sy + yd + wf / 2)
            lay.rect(NPC, Box(x + SD - 0.04, gl.y0 - 0.1, x + width - SD + 0.04, gl.y1 + 0.1))
            x = snap(x + width + BREAK)
        lay.rect(PSDM if kind == "p" else NSDM, bbox(diffs).grow(0.125))
        bodies.append(Box(x0, yb, bbox(diffs).x1, ytop + len(cnets) * (BUS_H + BUS_SP) - BUS_SP))
        for n, y in list(gbus.items()) + list(cbus.items()):
            b = (n, y, snap(y + BUS_H))
            buses.append(b + (wx[(y, n)],) if cut and n not in tie and (y, n) in wx else b)
        yb = snap(ytop + n_t * (BUS_H + BUS_SP) - BUS_SP + 1.0)
    g = _finish(lay, bbox(bodies).grow(0.6), kind, buses, ring_net, tie, apart=apart)
    g["buses_west"] = {(b[0], b[1]): b[3] for b in buses if len(b) == 4}
    g["fingers"] = counts
    g["centroid"] = {f: (round(sx / counts[f], 3), round(sy / counts[f], 3)) for f, (sx, sy) in cents.items()}
    return g


def diff_pair(lay, kind, x0, y0, wf, l, nf, nets, ring_net, order="ABBA", dummies=1, dummy_gate=None, tie=(),
              cut=False, bus_order=()):
    """A differential pair, common-centroid: nf fingers a side of wf x l, in the order given ("ABBA" one row,
    "ABBA/BAAB" two rows), dummies at both ends of each row (wholly on the neighbouring column's net: off).
    nets: {'A': (drain, gate, source), 'B': (...)}, the sources shared. Returns mos_group's dict."""
    return mos_group(lay, kind, x0, y0, wf, l, expand(order, nf, dummies), nets, dummy_gate, ring_net,
                     tie=set(tie) | {ring_net}, cut=cut, bus_order=bus_order)


def mirror(lay, kind, x0, y0, wf, l, nf, nets, ring_net, order="ABBA", dummies=1, dummy_gate=None, tie=(),
           cut=False, bus_order=()):
    """A current mirror interdigitated: the diode side 'A' (drain = gate) and copies 'B', 'C' ... of nf fingers
    each (nf a dict for unequal copies), in the order given ("ABBA", "AB|AB", "AB|CC|BA": where neighbours share no
    net the diffusion breaks anyway, found left to right, so write such breaks where symmetry wants them), dummies
    at both ends as in diff_pair. nets as in diff_pair. Returns mos_group's dict."""
    return mos_group(lay, kind, x0, y0, wf, l, expand(order, nf, dummies), nets, dummy_gate, ring_net,
                     tie=set(tie) | {ring_net}, cut=cut, bus_order=bus_order)


def ratio_group(lay, kind, x0, y0, wf, l, nets, ring_net, order="B|B|B/B|A|B/B|B|B", dummies=1, dummy_gate=None,
                tie=(), cut=False, apart=()):
    """A ratioed common-centroid group of unit fingers wf x l: each letter of order is one unit, rows split by '/'
    (the 1:8 of the beta multiplier, 1 unit in the middle of a 3 x 3 array: "B|B|B/B|A|B/B|B|B", where A and B share
    no source and so break the diffusion between them, and the same breaks in every row keep the columns in line;
    or one row "BBBB|A|BBBB"), dummies at both ends of each row.
    nets as in diff_pair. Returns mos_group's dict."""
    rows = ["d" * dummies + r + "d" * dummies for r in order.split("/")]
    return mos_group(lay, kind, x0, y0, wf, l, rows, nets, dummy_gate, ring_net, tie=set(tie) | {ring_net}, cut=cut,
                     apart=apart)


def res_group(lay, x0, y0, w, l, order, nets, ring_net, gap=1.0, parallel=(), tie=()):
    """res_high_po legs side by side, in a p+ ring (ring_net): one leg a letter of order ('d' a dummy, both ends on
    the ring's net, as wide and long as its nearest leg), each leg a straight body w x l um (w and l numbers or
    {letter: value}; l is what the extractor reads: the body is drawn 0.16 shorter) between two contact heads. A
    resistor's legs are in series (joined bottom, top, bottom ... as they come left to right), or in parallel for
    the letters in `parallel` (R1's m=4). nets: {letter: (end_a, end_b)}; a series resistor's inner joints are nets
    named letter + '_1', '_2' ... Heads go on metal 1 to a metal-2 bus a net (below and above the legs), and each
    bus east to its metal-3 riser, as in mos_group. x0, y0: the lower-left of the lowest bus."""
    def per(v, c):
        return v[c] if isinstance(v, dict) else v
    legs = {c: sum(1 for o in order if o == c) for c in nets}
    real = [i for i, c in enumerate(order) if c != "d"]
    ends, seen = [], {}
    for i, c in enumerate(order):
        if c == "d":
            near = order[min(real, key=lambda j: abs(j - i))]
            ends.append((ring_net, ring_net, per(w, near), per(l, near)))
            continue
        k = seen.get(c, 0)
        seen[c] = k + 1
        a, b = nets[c]
        if c in parallel:
            ends.append((a, b, per(w, c), per(l, c)))
            continue
        node = [a] + [f"{c}_{i}" for i in range(1, legs[c])] + [b]
        lo, hi = node[k], node[k + 1]
        ends.append((lo, hi) + (per(w, c), per(l, c)) if k % 2 == 0 else (hi, lo, per(w, c), per(l, c)))
    bot, top = [], []
    for lo, hi, _, _ in ends:
        if lo not in bot:
            bot.append(lo)
        if hi not in top:
            top.append(hi)
    bbus = {n: snap(y0 + (len(bot) - 1 - k) * (BUS_H + BUS_SP)) for k, n in enumerate(bot)}
    lmax = snap(max(e[3] for e in ends) - 0.16)
    yr = snap(y0 + len(bot) * (BUS_H + BUS_SP) - BUS_SP + 0.6 + RES_HEAD)      # the bodies' bottom
    tbus = {n: snap(yr + lmax + RES_HEAD + 0.6 + k * (BUS_H + BUS_SP)) for k, n in enumerate(top)}
    x = x0
    for lo, hi, wl, ll in ends:
        lb = snap(ll - 0.16)
        lay.rect(POLY, Box(x, yr - RES_HEAD, x + wl, yr + lb + RES_HEAD))
        lay.rect(POLYRES, Box(x, yr - 0.08, x + wl, yr + lb + 0.08))
        for hb, net, up in ((Box(x, yr - RES_HEAD, x + wl, yr), lo, False),
                            (Box(x, yr + lb, x + wl, yr + lb + RES_HEAD), hi, True)):
            # 0.19 x 2.0 um licon slots, one centred on a narrow head, a row at 0.36 um pitch across a wide one
            lic = Box(hb.cx - 0.095, hb.y0 + 0.08, hb.cx + 0.095, hb.y1 - 0.08)
            n_s, o_s = cut_row(wl, 0.19, 0.17, 0.2) if wl >= 1.0 else (1, snap(wl / 2 - 0.095))
            for i in range(n_s):
                xs = snap(x + o_s + i * 0.36)
                lay.rect(LICON, Box(xs, lic.y0, xs + 0.19, lic.y1))
            li = lay.rect(LI, Box(hb.x0, lic.y0, hb.x1, lic.y1))
            cuts(lay, MCON, li, MCON_S, MCON_SP, 0.06)
            lay.rect(MET1, li)
            yb_ = tbus[net] if up else bbus[net]
            sw = min(wl, 1.0)
            if up:
                lay.rect(MET1, Box(hb.cx - sw / 2, li.y0, hb.cx + sw / 2, yb_ + BUS_H))
            else:
                lay.rect(MET1, Box(hb.cx - sw / 2, yb_, hb.cx + sw / 2, li.y1))
            via1(lay, Box(hb.cx - sw / 2, yb_, hb.cx + sw / 2, yb_ + BUS_H))
        x = snap(x + wl + gap)
    span = Box(x0, yr - RES_HEAD, snap(x - gap), yr + lmax + RES_HEAD)
    lay.rect(RPM, span.grow(0.2))
    lay.rect(PSDM, span.grow(0.11))
    lay.rect(NPC, span.grow(0.095))
    buses = [(n, y, snap(y + BUS_H)) for n, y in bbus.items()] + [(n, y, snap(y + BUS_H)) for n, y in tbus.items()]
    body = Box(x0, y0, span.x1, max(y for _, _, y in buses))
    return _finish(lay, body.grow(0.8), "r", buses, ring_net, set(tie) | {ring_net})


# ---- blocks ----------------------------------------------------------------------------------------------------

def driver():
    """driver: stage 1 NOR (TRIG, Q), then three inverters to GATE, on VH; PMOS row in one n-well on VH with its
    n+ ring, NMOS row in a p+ ring on VSS. Each stage is a column (PMOS above NMOS); its gate strap (metal 2) and
    its drain strap (metal 3) cross the channel between the rows, and metal 2 in the channel links each drain to
    the next stage's gate."""
    lay = Layout("driver")
    L = 0.5
    gap = 1.2          # between devices in a row
    # y of the channel: NMOS gate bars end at y = -ch, PMOS gate bars start at y = +ch
    ch = 3.2
    # PMOS (flip: gate bar below) diffusion bottom = ch + GBAR_GAP + GBAR_H
    yp = ch + GBAR_GAP + GBAR_H
    # NMOS (gate bar above): diffusion top = -ch - GBAR_GAP - GBAR_H
    ynt = -ch - GBAR_GAP - GBAR_H
    # stage columns: (pmos list, nmos list); finger widths from the schematic's w / nf
    x = 0.0
    dev = {}
    cols = []
    spec_p = [("mp1a", 4.0, 2), ("mp1b", 4.0, 2), ("mp2", 6.0, 4), ("mp3", 5.0, 8), ("mp4", 10.0, 60)]
    spec_n = [("mn1a", 3.0, 1), ("mn1b", 3.0, 1), ("mn2", 6.0, 1), ("mn3", 5.0, 16), ("mn4", 5.0, 24)]
    pw = {n: nf * (L + SD) + SD for n, _, nf in spec_p}
    nw = {n: nf * (L + SD) + SD for n, _, nf in spec_n}
    # ring on each row: the source buses of VH / VSS devices are extended into the ring's metal 1
    s_ext = 0.9      # diffusion edge to the source bus
    s_h = 0.6
    ring_tw = 0.41
    # place column by column, every device at its column's left edge; column width = the wider of the two
    for (pn, pwf, pnf), (nn, nwf, nnf) in zip(spec_p, spec_n):
        wcol = max(pw[pn], nw[nn])
        dev[pn] = Mos(lay, "p", snap(x), snap(yp), pwf, L, pnf, flip=True, s_ext=s_ext, s_h=s_h)
        dev[nn] = Mos(lay, "n", snap(x), snap(ynt - nwf), nwf, L, nnf, flip=False, s_ext=s_ext, s_h=s_h)
        cols.append((x, x + wcol))
        x += wcol + gap
    pmos = [d for k, d in dev.items() if k.startswith("mp")]
    nmos = [d for k, d in dev.items() if k.startswith("mn")]
    m = 0.6
    pin = bbox(d.body for d in pmos).grow(m)
    nin = bbox(d.body for d in nmos).grow(m)
    # the VH / VSS source buses reach their ring: the ring's far side starts at the farthest bus
    pin = Box(pin.x0, pin.y0, pin.x1, max(d.S.y1 for d in pmos))
    nin = Box(nin.x0, min(d.S.y0 for d in nmos), nin.x1, nin.y1)
    lay.rect(PSDM, bbox(d.imp for d in pmos))
    lay.rect(NSDM, bbox(d.imp for d in nmos))
    pr = ring(lay, pin, "n", tw=ring_tw)
    nr = ring(lay, nin, "p", tw=ring_tw)
    # n-well over the PMOS row and its ring (a 5 V n-tap is enclosed by 0.33 or more)
    lay.rect(NWELL, pr["outer"].grow(0.4))
    # source buses into the rings (every PMOS source is on VH but mp1b's, which is n1a; every NMOS source on VSS)
    for k, d in dev.items():
        if k == "mp1b":
            continue
        if k.startswith("mp"):
            lay.rect(MET1, Box(d.S.x0, d.S.y0, d.S.x1, pr["n"].y1))
        else:
            lay.rect(MET1, Box(d.S.x0, nr["s"].y0, d.S.x1, d.S.y1))
    # ---- wiring
    sw = 0.6    # strap width

    def gate_strap(p, n):
        """Metal 2 across the channel at the column's left, via1 onto both gate bars."""
        xs = max(p.G.x0, n.G.x0)
        top = Box(xs, p.G.y0, xs + sw, p.G.y1)
        bot = Box(xs, n.G.y0, xs + sw, n.G.y1)
        via1(lay, top)
        via1(lay, bot)
        return lay.rect(MET2, Box(xs, bot.y0, xs + sw, top.y1))

    def drain_strap(p, n, x0_, x1_, reach=2.0):
        """Metal 3 across the channel over x0_..x1_, via2 onto both drain buses (each extended on metal 2 to
        cover x0_..x1_) over the reach nearest the channel."""
        for d, near_top in ((p, False), (n, True)):
            ext = Box(min(d.D.x0, x0_), d.D.y0, max(d.D.x1, x1_), d.D.y1)
            lay.rect(MET2, ext)
        a = Box(x0_, p.D.y0, x1_, min(p.D.y1, p.D.y0 + reach))
        b = Box(x0_, max(n.D.y0, n.D.y1 - reach), x1_, n.D.y1)
        via2(lay, a)
        via2(lay, b)
        return lay.rect(MET3, Box(x0_, b.y0, x1_, a.y1))

    straps = {"TRIG": gate_strap(dev["mp1a"], dev["mn1a"]), "Q": gate_strap(dev["mp1b"], dev["mn1b"]),
              "N1": gate_strap(dev["mp2"], dev["mn2"]), "N2": gate_strap(dev["mp3"], dev["mn3"]),
              "N3": gate_strap(dev["mp4"], dev["mn4"])}
    # N1: mn1a's and mn1b's drain buses joined on metal 2, and mp1b's drain to them across the channel
    a, b = dev["mn1a"], dev["mn1b"]
    lay.rect(MET2, Box(a.D.x0, a.D.y0, b.D.x1, a.D.y1))
    drains = {}
    for net, (p, n), col in (("N1", ("mp1b", "mn1b"), 1), ("N2", ("mp2", "mn2"), 2), ("N3", ("mp3", "mn3"), 3)):
        x1_ = snap(cols[col][1] - 0.015)
        drains[net] = drain_strap(dev[p], dev[n], x1_ - sw, x1_)
    # GATE: one wide metal-3 plate across the channel, over the NMOS output device right of its gate strap
    g0 = snap(straps["N3"].x1 + 0.6)
    drains["GATE"] = drain_strap(dev["mp4"], dev["mn4"], g0, dev["mn4"].D.x1)
    # n1a: mp1a's drain bus up on metal 2 to the height of mp1b's source bus (above the diffusion), across to it,
    # via1 down onto it
    a, b = dev["mp1a"], dev["mp1b"]
    sb = b.S
    lay.rect(MET2, Box(a.D.x0, a.D.y0, a.D.x0 + sw, sb.y1))
    lay.rect(MET2, Box(a.D.x0, sb.y0, sb.x1, sb.y1))
    via1(lay, sb)
    # links in the channel (metal 2): the drain strap of stage k (via2) to the gate strap of stage k + 1
    ylink = -0.3
    for net in ("N1", "N2", "N3"):
        ds, gs = drains[net], straps[net]
        via2(lay, Box(ds.x0, ylink - 0.3, ds.x1, ylink + 0.3))
        lay.rect(MET2, Box(ds.x0, ylink - 0.3, gs.x1, ylink + 0.3))
    # ports
    lay.port("Q", MET2, Box(straps["Q"].x0, -1.0, straps["Q"].x1, 1.0))
    lay.port("TRIG", MET2, Box(straps["TRIG"].x0, -1.0, straps["TRIG"].x1, 1.0))
    lay.port("GATE", MET3, drains["GATE"].grow(-0.5))
    lay.port("VH", MET1, pr["n"])
    lay.port("VSS", MET1, nr["s"])
    # the thick-oxide marker over everything
    lay.rect(HVI, lay.extent([DIFF, TAP, NWELL, POLY]).grow(0.2))
    return lay, dev


def held_diode():
    """held_diode: the n+/p-well diode in its deep n-well, the bypass PMOS's PNP (12 kit-sized vertical PNPs), the
    bypass PMOS, the VH limiter's six diode-connected PMOS (each in its own n-well on its source) and its shunt
    NMOS with the 580 um res_high_po pull-down. Left to right: the diode (5 V diode layers, its own p+ ring on
    VSS), the PNP array (ringed by its collector, VSS), then under the thick-oxide marker the bypass in its n-well
    ring (VH), the limiter stack and the shunt with the resistor in one p+ ring (VSS). Metal-4 rails across the
    top (VSS, VDD, VH, QA, G) take each pin up on a metal-3 riser."""
    lay = Layout("held_diode")
    risers = []          # (x0, x1, y_from, rail name): drawn once the rails' height is known
    dev = {}

    def up_m1(m1, x0, x1, rail):
        """Via1 onto a metal-1 pin over x0..x1, metal 2 up 1.3 um past it, then via2 and a metal-3 riser."""
        via1(lay, Box(x0, m1.y0, x1, m1.y1))
        lay.rect(MET2, Box(x0, m1.y0, x1, m1.y1 + 1.3))
        risers.append((x0, x1, snap(m1.y1 + 0.5), snap(m1.y1 + 1.3), rail))

    def up_m2(m2, x0, x1, rail, y0=None, y1=None):
        """Via2 onto a metal-2 pin over x0..x1 (and y0..y1), then a metal-3 riser."""
        risers.append((x0, x1, m2.y0 if y0 is None else y0, m2.y1 if y1 is None else y1, rail))

    # ---- the diode: 5 x 5 um n+ (area 25, perimeter 20), cathode VH, anode (p-well and deep n-well) VDD
    dd = diode_pw2nd(lay, 5.22, 5.22, 5.0, 5.0)
    ro = ring(lay, dd["outer"].grow(1.5), "p")
    k, a, nt = dd["k"], dd["a"], dd["nw"]
    lay.rect(MET1, Box(nt["w"].x1, k.cy - 0.5, a["w"].x0, k.cy + 0.5))     # p-well contact to the n-well ring
    up_m1(k, snap(k.cx - 0.4), snap(k.cx + 0.4), "VH")
    up_m1(nt["n"], snap(nt["n"].x0 + 0.8), snap(nt["n"].x0 + 1.6), "VDD")
    up_m1(ro["n"], snap(ro["n"].x1 - 1.6), snap(ro["n"].x1 - 0.8), "VSS")
    xa = ro["outer"].x1

    # ---- PNP array: 4 x 3 cells at a 4 um pitch, emitters VDD, bases VH, collector ring VSS
    pitch = 4.0
    x_bus = snap(xa + 2.0 + 0.41 + 0.3)                 # the emitters' metal-3 riser, inside the collector ring
    c0x = snap(x_bus + 0.8 + 0.9 + 1.225)
    c0y = snap(0.41 + 0.6 + 1.225 + 1.0)
    cells = {}
    for i in range(4):
        for j in range(3):
            cells[i, j] = pnp_cell(lay, snap(c0x + i * pitch), snap(c0y + j * pitch))
    for (i, j), c in cells.items():
        if i < 3:       # base rings joined along x and y on metal 1
            lay.rect(MET1, Box(c["b"]["e"].x1, c["b"]["e"].cy - 0.2, cells[i + 1, j]["b"]["w"].x0, c["b"]["e"].cy + 0.2))
        if j < 2:
            lay.rect(MET1, Box(c["b"]["n"].cx - 0.2, c["b"]["n"].y1, c["b"]["n"].cx + 0.2, cells[i, j + 1]["b"]["s"].y0))
        via1(lay, c["e"])
    for j in range(3):
        e_last = cells[3, j]["e"]
        row = lay.rect(MET2, Box(x_bus, e_last.y0, e_last.x1, e_last.y1))
        up_m2(row, x_bus, snap(x_bus + 0.8), "VDD")
    pins = bbox(c["nw"] for c in cells.values())
    pr_ = ring(lay, Box(x_bus - 0.3, 0.41, pins.x1 + 0.6, pins.y1 + 0.6), "p")
    top_b = cells[3, 2]["b"]["n"]
    up_m1(top_b, snap(top_b.cx - 0.4), snap(top_b.cx + 0.4), "VH")
    up_m1(pr_["n"], snap(pr_["n"].x1 - 0.8), pr_["n"].x1, "VSS")
    xb = pr_["outer"].x1

    # ---- the thick-oxide part: bypass PMOS (w 20, one finger), gate QA, drain VDD, source and n-well VH
    x = snap(xb + 4.0)
    by = Mos(lay, "p", x + 1.01, 2.5, 20.0, 0.5, 1, s_ext=0.9, s_h=0.6)
    dev["mbyp"] = by
    lay.rect(PSDM, by.imp)
    bin_ = by.body.grow(0.6)
    bin_ = Box(bin_.x0, by.S.y0, bin_.x1 + 2.6, bin_.y1)
    br = ring(lay, bin_, "n")
    lay.rect(NWELL, br["outer"].grow(0.4))
    lay.rect(MET1, Box(by.S.x0, br["s"].y0, by.S.x1, by.S.y1))
    gq = lay.rect(MET1, Box(by.G.x0, by.G.y0, by.G.x1 + 2.2, by.G.y0 + 0.6))
    up_m1(gq, snap(gq.x1 - 0.8), gq.x1, "QA")
    up_m2(by.D, by.D.x0, by.D.x1, "VDD", y0=snap(by.D.y1 - 2.0))
    xc = br["outer"].x1 + 0.4

    # ---- VH limiter: six diode-connected PMOS (W 0.5, L 2), each in its own n-well on its source
    x = snap(xc + 2.0 + 1.5)
    lim = []
    for n in range(6):
        d = Mos(lay, "p", x, 3.0, 0.5, 2.0, 1, s_ext=0.6, s_h=0.5)
        lay.rect(PSDM, d.imp)
        tap = tap_bar(lay, Box(x - 1.0, d.S.y0, x - 0.59, d.G.y1), "n")
        lay.rect(MET1, Box(tap.x1, d.S.y0, d.S.x0 + 0.1, d.S.y1))          # n-well on the source
        lay.rect(NWELL, bbox([tap, d.body]).grow(0.5))
        g = Box(snap(d.G.cx - 0.3), d.G.y0, snap(d.G.cx + 0.3), d.G.y1)
        via1(lay, g)
        lay.rect(MET2, Box(g.x0, d.D.y0, g.x1, g.y1))                       # gate on drain
        lim.append((d, tap))
        dev[f"mpl{n + 1}"] = d
        x = snap(x + 7.0)
    for n in range(5):   # drain of one to the source (tap) of the next, on metal 2
        d, _ = lim[n]
        _, tap = lim[n + 1]
        lay.rect(MET2, Box(d.D.x1, d.D.y0, tap.x1, d.D.y1))
        via1(lay, Box(tap.x0, d.D.y0, tap.x1, d.D.y1))
    d1, tap1 = lim[0]
    lay.rect(MET1, Box(tap1.x0, tap1.y1, tap1.x1, tap1.y1 + 0.8))
    up_m1(Box(tap1.x0, tap1.y1, tap1.x1, tap1.y1 + 0.8), tap1.x0, tap1.x1, "VH")
    d6, _ = lim[5]
    up_m2(d6.D, snap(d6.D.x1 - 0.6), d6.D.x1, "G", y0=d6.D.y0, y1=snap(d6.D.y0 + 0.6))
    lay.rect(MET2, Box(snap(d6.D.x1 - 0.6), d6.D.y0, d6.D.x1, snap(d6.D.y0 + 0.6)))
    xd = x

    # ---- shunt NMOS (w 100 as 10 fingers of 10 um): drain VH, gate G, source VSS; the pull-down resistor beside it
    x = snap(xd + 2.0)
    sh = Mos(lay, "n", x + 2.6, 2.0, 10.0, 0.5, 10, s_ext=0.9, s_h=0.6)
    dev["msh"] = sh
    lay.rect(NSDM, sh.imp)
    gx = lay.rect(MET1, Box(sh.G.x0 - 2.3, sh.G.y0, sh.G.x1, sh.G.y0 + 0.6))
    up_m1(gx, gx.x0, snap(gx.x0 + 0.8), "G")
    up_m2(sh.D, snap(sh.D.x1 - 1.0), sh.D.x1, "VH", y0=snap(sh.D.y1 - 2.0))
    rx = snap(sh.diff.x1 + 3.0)
    res = res_high_po(lay, rx, 2.0 + RES_HEAD + 0.6, 0.35, 58.0, legs=10, gap=1.0)
    e_g, e_s = res["ends"]
    inner = bbox([sh.body.grow(0.6), res["extent"].grow(1.0), Box(gx.x0 - 0.6, sh.S.y0, gx.x1, gx.y1)])
    inner = Box(inner.x0, min(sh.S.y0, inner.y0), inner.x1, inner.y1)
    er = ring(lay, inner, "p")
    lay.rect(MET1, Box(sh.S.x0, er["s"].y0, sh.S.x1, sh.S.y1))
    lay.rect(MET1, Box(e_s.x0, er["s"].y0, e_s.x1, e_s.y1))
    via1(lay, e_g)
    lay.rect(MET2, Box(e_g.x0, e_g.y0, snap(e_g.x0 + 0.8), e_g.y1))
    up_m2(Box(e_g.x0, e_g.y0, snap(e_g.x0 + 0.8), e_g.y1), e_g.x0, snap(e_g.x0 + 0.8), "G")
    up_m1(er["n"], snap(er["n"].x1 - 1.6), snap(er["n"].x1 - 0.8), "VSS")
    # the bypass's VH: its n-ring, taken up at the ring's east side top
    up_m1(br["n"], snap(br["n"].x1 - 1.0), snap(br["n"].x1 - 0.2), "VH")
    # thick-oxide marker over the bypass, the limiter and the shunt (the diode and the PNPs are 5 V-diode layers)
    hv = bbox([br["outer"].grow(0.4), er["outer"]] + [bbox([t, d.body]).grow(0.5) for d, t in lim])
    lay.rect(HVI, hv.grow(0.5))

    # ---- rails and risers
    top = max(b.y1 for l_, bs in lay.shapes.items() for b in bs)
    rails = {}
    y = snap(top + 2.0)
    x_end = lay.extent().x1
    for name in ("VSS", "VDD", "VH", "QA", "G"):
        rails[name] = lay.rect(MET4, Box(0, y, x_end, y + 1.5))
        y = snap(y + 3.0)
    done = set()
    for x0, x1, y0, y1, rail in risers:
        via2(lay, Box(x0, y0, x1, y1))
        r = rails[rail]
        lay.rect(MET3, Box(x0, y0, x1, r.y1))
        if (x0, rail) not in done:
            via3(lay, Box(x0, r.y0, x1, r.y1))
            done.add((x0, rail))
    for name in ("VDD", "VH", "QA", "VSS"):
        r = rails[name]
        lay.port(name, MET4, Box(r.x0 + 0.5, r.y0, r.x0 + 3.0, r.y1))
    return lay, dev


def schmitt():
    """schmitt: one row of guarded groups left to right, then metal-4 rails above the MOS groups (DET lowest, for the
    MIM's top plate; X, Y1, Z, TRIG, VDD, VSS), beside the taller resistors, that each group's metal-3 risers reach
    by via3. The row: Rx (8 legs of 25 um) and RY (13 legs of 30 um) of res_high_po in one p+ ring (VSS); the NMOS
    diode MND in its p+ ring right beside the sense PMOS MPS in its n-well on DET (the two that set V_T+, kept
    close); MNH; MZ, MZ2 and MNO as one diffusion (Z | z1 | VSS | TRIG); MPZ and MPO, each in its n-well ring on
    VDD; the 4.4 x 4.4 um MIM (DET on its metal-4 top plate, Y1 on its metal-3 bottom plate) at the east end."""
    lay = Layout("schmitt")
    dev = {}
    risers = []          # (metal-3 riser box, net): each is carried up to its rail
    GAP = 2.0            # from one group's risers to the next group's ring (or n-well)

    def riser_out(m1, y0, y1, xr, net):
        """Via1 onto a metal-1 pin over its x and y0..y1, metal 2 east to xr, via2 there and a metal-3 riser."""
        b = Box(m1.x0, y0, m1.x1, y1)
        via1(lay, b)
        lay.rect(MET2, Box(m1.x0, y0, xr + RISER_W, y1))
        r = Box(xr, y0, xr + RISER_W, y1)
        via2(lay, r)
        risers.append((r, net))

    # ---- the resistors: Rx DET..X (8 legs of 0.35 x 25), RY Y1..VSS (13 legs of 0.35 x 30), one ring on VSS
    yr = 2.0 + RES_HEAD
    rx = res_high_po(lay, 0.0, yr, 0.35, 25.0, legs=8, gap=1.0)
    xry = snap(8 * 1.35 + 0.65)
    ry = res_high_po(lay, xry, yr, 0.35, 30.0, legs=13, gap=1.0)
    inner = bbox([rx["extent"], ry["extent"]]).grow(1.0)
    rr = ring(lay, inner, "p")
    (e_det, e_x), (e_y1, e_vss) = rx["ends"], ry["ends"]
    lay.rect(MET1, Box(e_vss.x0, e_vss.y0, e_vss.x1, rr["n"].y1))          # RY's VSS end onto the ring
    xr = snap(rr["outer"].x1 + 0.8)
    h0 = e_det.y0                                                           # the bottom heads' li, 2.0 um tall
    for k, (e, net) in enumerate(((e_det, "DET"), (e_x, "X"), (e_y1, "Y1"))):
        riser_out(e, snap(h0 + 0.75 * k), snap(h0 + 0.75 * k + 0.45), snap(xr + k * (RISER_W + RISER_SP)), net)
    e = rr["e"]
    riser_out(e, snap(e.y0 + 0.3), snap(e.y0 + 0.9), snap(xr + 3 * (RISER_W + RISER_SP)), "VSS")
    x = snap(xr + 4 * (RISER_W + RISER_SP) + GAP)

    # ---- MOS groups, each in its own ring: (name, kind, finger width, length, row, devices, ring net)
    groups = [
        ("mnd", "n", 0.5, 3.0, "A", {"A": ("X", "X", "VSS")}, "VSS"),
        ("mps", "p", 2.0, 1.0, "A", {"A": ("Y1", "X", "DET")}, "DET"),
        ("mnh", "n", 1.0, 0.5, "A", {"A": ("X", "TRIG", "VSS")}, "VSS"),
        ("mz", "n", 4.0, 0.5, "ABC", {"A": ("Z", "Y1", "z1"), "B": ("z1", "DET", "VSS"), "C": ("TRIG", "Z", "VSS")},
         "VSS"),
        ("mpz", "p", 1.0, 1.0, "A", {"A": ("Z", "VSS", "VDD")}, "VDD"),
        ("mpo", "p", 6.0, 0.5, "AA", {"A": ("TRIG", "Z", "VDD")}, "VDD"),
    ]
    for name, kind, wf, l, row, devs, rnet in groups:
        x0 = snap(x + 0.6 + 0.41 + (0.4 if kind == "p" else 0.0))
        g = mos_group(lay, kind, x0, 0.0, wf, l, [row], devs, None, rnet, tie={rnet})
        dev[name] = g
        for net, r in g["pins"].items():
            if r.x0 > g["outer"].x1 and net != "z1":
                risers.append((r, net))
        x = snap(g["extent"].x1 + GAP)

    # ---- CY: 4.4 x 4.4 um MIM, top plate (metal 4) DET, bottom plate (metal 3) Y1 taken up on its east side
    c = mim(lay, snap(x + 0.5), 3.0, 4.4, 4.4)
    dev["cy"] = c
    yb = c["bot"]
    risers.append((lay.rect(MET3, Box(yb.x1, yb.y0, snap(yb.x1 + RISER_W), yb.y1)), "Y1"))

    # thick-oxide marker over every MOS group (and the resistors between them)
    lay.rect(HVI, bbox([g["outer"] for n, g in dev.items() if n != "cy"] + [rr["outer"]]).grow(0.6))

    # ---- rails and risers
    # the rails run beside the resistors (taller than the MOS groups), from their risers east
    top = max([g["extent"].y1 for n, g in dev.items() if n != "cy"] + [c["bot"].y1] +
              [r.y1 for r, _ in risers])
    x_end = lay.extent().x1
    rails = {}
    y = snap(top + 2.0)
    for net in ("DET", "X", "Y1", "Z", "TRIG", "VDD", "VSS"):
        rails[net] = lay.rect(MET4, Box(snap(xr - 0.4), y, x_end, y + 1.2))
        y = snap(y + 2.2)
    for r, net in risers:
        rail = rails[net]
        lay.rect(MET3, Box(r.x0, r.y0, r.x1, rail.y1))
        via3(lay, Box(r.x0, rail.y0, r.x1, rail.y1))
    top_plate = c["top"]
    lay.rect(MET4, Box(top_plate.x0, top_plate.y0, top_plate.x1, rails["DET"].y1))
    for net in ("DET", "TRIG", "VDD", "VSS"):
        r = rails[net]
        lay.port(net, MET4, Box(r.x0 + 0.5, r.y0, r.x0 + 3.0, r.y1))
    return lay, dev



def sr_latch():
    """sr_latch: the set-dominant latch on VH with its minimum on-time, its re-arm one-shot and the fail-safe V_UV
    detector. Bottom tier, left to right: four groups of one finger a device (the latch core, the on-time timer and
    its NOR, the re-arm gates, the V_UV detector), each a PMOS row in its n-well with an n+ ring on VH beside an NMOS
    row in a p+ ring on VSS; every device's gate, drain and (where it is not the ring's rail) source go up on metal 2
    into a channel of metal-3 tracks, a net a track. Top tier, left to right: the latch core's skew capacitors CQB
    and CQ side by side, mirror images of each other, centred over the core, the on-time RC (RT's legs beside CT) in
    one p+ ring, the re-arm RC (RA's legs beside CA) in another, and RB's two parts (RBA and RBB, the V_UV
    detector's tap t between them) each in its own p+ ring; each of their terminals comes down into the channel on
    metal 4. Every leg count is even, so both ends of a resistor are at the
    bottom."""
    lay = Layout("sr_latch")
    # name: (kind, w, l, drain, gate, source), from cells/sr_latch.spice (every device one finger)
    spec = {
        "mpd": ("p", 1, 0.5, "AD", "QB", "VH"), "mpad": ("p", 0.42, 4, "ADB", "AD", "VH"),
        "mpr1": ("p", 2, 0.5, "ar1", "ADB", "VH"), "mpr2": ("p", 2, 0.5, "ARM", "Q", "ar1"),
        "mpq1": ("p", 2, 0.5, "QA", "QB", "VH"), "mpq2": ("p", 2, 0.5, "QA", "ADB", "VH"),
        "mnda": ("n", 1, 0.5, "ad1", "QB", "VSS"), "mnad": ("n", 1, 1, "ADB", "AD", "VSS"),
        "mnr1": ("n", 1, 0.5, "ARM", "ADB", "VSS"), "mnr2": ("n", 1, 0.5, "ARM", "Q", "VSS"),
        "mnq1": ("n", 2, 0.5, "QA", "QB", "qa1"), "mnq2": ("n", 2, 0.5, "qa1", "ADB", "VSS"),
        "mpt": ("p", 1, 0.5, "TM", "Q", "VH"), "mpe1": ("p", 0.42, 20, "e1", "TRIG", "VH"),
        "mpe1b": ("p", 0.42, 20, "e1b", "TRIG", "e1"), "mpe2": ("p", 0.42, 20, "e2", "TM", "e1b"),
        "mpe2b": ("p", 0.42, 20, "EXPN", "TM", "e2"), "mpe3": ("p", 0.42, 8, "EXPB", "EXPN", "VH"),
        "mpe4": ("p", 1, 0.5, "EXP", "EXPB", "VH"),
        "mnt": ("n", 1, 0.5, "tm1", "Q", "VSS"), "mne1": ("n", 1, 1, "EXPN", "TM", "VSS"),
        "mne2": ("n", 1, 0.5, "EXPN", "TRIG", "VSS"), "mne3": ("n", 0.42, 8, "EXPB", "EXPN", "VSS"),
        "mne4": ("n", 0.42, 0.5, "EXP", "EXPB", "VSS"),
        "mpa": ("p", 4, 0.5, "Q", "QB", "VH"), "mpb": ("p", 1, 0.5, "QB", "Q", "VH"),
        "mqh": ("p", 2, 0.5, "QB", "REQB", "VH"),
        "mr1": ("n", 6, 0.5, "Q", "RST", "r1"), "mr1b": ("n", 6, 0.5, "Q", "UV", "r1"),
        "mr2": ("n", 6, 0.5, "r1", "EXP", "VSS"), "ms": ("n", 4, 0.5, "QB", "TRIG", "VSS"),
        "mna": ("n", 4, 0.5, "Q", "QB", "VSS"), "mnb": ("n", 0.42, 2, "QB", "Q", "VSS"),
        "muh": ("p", 1, 0.5, "st", "QB", "VH"), "mu1": ("p", 4, 8, "u1", "u1", "st"),
        "mu2": ("p", 4, 8, "b", "b", "u1"), "mup": ("p", 1, 8, "pu", "u1", "st"),
        "musw": ("p", 1, 0.5, "OKB", "QB", "pu"), "mur": ("p", 0.42, 0.5, "OKB", "Q", "VH"),
        "mui1p": ("p", 0.42, 4, "UVB", "OKB", "VH"), "mui2p": ("p", 1, 0.5, "UV", "UVB", "VH"),
        "mus": ("n", 1, 4, "OKB", "b", "us"), "musx": ("n", 1, 0.5, "us", "UVB", "VSS"),
        "mus2": ("n", 1, 4, "OKB", "t", "us2"), "mus2x": ("n", 1, 0.5, "us2", "UV", "VSS"),
        "mui1n": ("n", 0.42, 4, "UVB", "OKB", "VSS"), "mui2n": ("n", 0.42, 0.5, "UV", "UVB", "VSS"),
        "mprq1": ("p", 1, 0.5, "rq1", "UVB", "VH"), "mprq2": ("p", 1, 0.5, "rq2", "EXPB", "rq1"),
        "mprq3": ("p", 1, 0.5, "REQ", "TRIG", "rq2"), "mnrq1": ("n", 0.42, 0.5, "REQ", "UVB", "VSS"),
        "mnrq2": ("n", 0.42, 0.5, "REQ", "EXPB", "VSS"), "mnrq3": ("n", 1, 0.5, "REQ", "TRIG", "VSS"),
        "mpri": ("p", 1, 0.5, "REQB", "REQ", "VH"), "mnri": ("n", 1, 0.5, "REQB", "REQ", "VSS"),
    }
    # the latch core first (mna and mnb side by side at the middle of the NMOS ring, mpa, mpb and mqh alone in
    # theirs, CQB and CQ above them), then the on-time timer, the re-arm gates and the V_UV detector with the
    # fail-safe request's NOR
    rows = [["mpa", "mpb", "mqh"], ["mr1", "ms", "mna", "mnb", "mr2", "mr1b"],
            ["mpt", "mpe1", "mpe1b", "mpe2", "mpe2b", "mpe3", "mpe4"], ["mnt", "mne1", "mne2", "mne3", "mne4"],
            ["mpd", "mpad", "mpr1", "mpr2", "mpq1", "mpq2"], ["mnda", "mnad", "mnr1", "mnr2", "mnq1", "mnq2"],
            ["muh", "mu1", "mup", "musw", "mur", "mui1p", "mui2p", "mprq1", "mprq2", "mprq3", "mpri"], ["mu2"],
            ["mus", "musx", "mus2", "mus2x", "mui1n", "mui2n", "mnrq1", "mnrq2", "mnrq3", "mnri"]]
    rail = {"n": "VSS", "p": "VH"}
    # a row in a well of its own net: MU2's n-well on its source u1 (no body effect against MU1)
    well = {"mu2": "u1"}
    gap = 1.4           # diffusion to diffusion in a row: room for a source's riser left of its device
    up = []             # metal-2 risers from the bottom tier: (net, x0, x1, y from)
    down = []           # metal-4 drops from the top tier: (net, x0, x1, y from)
    dev = {}
    groups = {}
    x = 0.0
    prev_kind = None
    for names in rows:
        kind = spec[names[0]][0]
        if kind == "p" and prev_kind == "p":
            x = snap(x + 1.0)       # two n-wells side by side: 2.0 um apart (nwell.8), not 1.2
        prev_kind = kind
        xd = snap(x + 0.41 + 1.6)
        ds = []
        for nm in names:
            k, w, l, dn, gn, sn = spec[nm]
            d = Mos(lay, k, xd, 0.0, w, l, 1, s_ext=0.6, s_h=0.5)
            dev[nm] = d
            ds.append(d)
            lay.rect(PSDM if k == "p" else NSDM, d.imp)
            gv = Box(d.x0 - 0.1, d.G.y0, d.x0 + 0.3, d.G.y1)
            via1(lay, gv)
            up.append((gn, gv.x0, gv.x1, gv.y0))
            dv = lay.rect(MET2, Box(snap(d.x0 + d.width - 0.3), d.D.y0, snap(d.x0 + d.width + 0.1), d.D.y1))
            up.append((dn, dv.x0, dv.x1, dv.y0))
            if sn != rail[k]:
                lay.rect(MET1, Box(d.x0 - 0.9, d.S.y0, d.S.x1, d.S.y1))
                sv = Box(d.x0 - 0.9, d.S.y0, d.x0 - 0.5, d.S.y1)
                via1(lay, sv)
                up.append((sn, sv.x0, sv.x1, sv.y0))
            xd = snap(xd + d.width + gap)
        inner = Box(snap(ds[0].x0 - 1.6), min(d.S.y0 for d in ds) - 0.5,
                    snap(ds[-1].x0 + ds[-1].width + 0.8), max(d.body.y1 for d in ds) + 0.6)
        rg = ring(lay, inner, "n" if kind == "p" else "p")
        outer = rg["outer"]
        if kind == "p":
            outer = lay.rect(NWELL, outer.grow(0.4))
        for nm, d in zip(names, ds):
            if spec[nm][5] == rail[kind]:
                lay.rect(MET1, Box(d.S.x0, rg["s"].y0, d.S.x1, d.S.y1))
        n = rg["n"]
        tv = Box(snap(n.x1 - 0.9), n.y0, snap(n.x1 - 0.1), n.y1)
        via1(lay, tv)
        up.append((well.get(names[0], rail[kind]), tv.x0, tv.x1, tv.y0))
        groups[names[0]] = outer
        x = snap(outer.x1 + 1.6)
    bottom_top = max(o.y1 for o in groups.values())
    core_x = (groups["mpa"].x0 + groups["mr1"].x1) / 2

    def nets_spans(items):
        sp = {}
        for net, x0, x1, _ in items:
            a, b = sp.get(net, (x0, x1))
            sp[net] = (min(a, x0), max(b, x1))
        return sp

    # ---- top tier, placed in x first (the drops' x), drawn once the channel's height is known.
    # Left to right: CQB and CQ centred over the core, RT (16 legs) beside CT, RA (16 legs) beside CA, RBA (32 legs
    # of 50 um) and RBB (128 legs of 50 um); legs 0.35 um wide, 0.5 um apart
    wleg, lgap = 0.35, 0.5
    res = {"RT": (16, 46.875, "TM", "tm1"), "RA": (16, 40.625, "AD", "ad1"), "RBA": (32, 50.0, "b", "t"),
           "RBB": (128, 50.0, "t", "VSS")}
    caps = {"RT": (33.25, "TM"), "RA": (22.0, "AD")}

    def legs_w(n):
        return snap(n * wleg + (n - 1) * lgap)

    def leg_cx(x0, k):
        return snap(x0 + k * (wleg + lgap) + wleg / 2)

    cq_x0 = snap(core_x - 5.0)
    drops_x = [("VH", snap(cq_x0 + 0.6)), ("QB", snap(cq_x0 + 3.1 - 0.6)),
               ("Q", snap(cq_x0 + 6.9 + 0.6)), ("VSS", snap(cq_x0 + 10.0 - 0.6))]
    place = {}
    x = snap(cq_x0 + 10.0 + 3.0)
    for r in ("RT", "RA", "RBA", "RBB"):
        n, l, ea, eb = res[r]
        xl = snap(x + 0.41 + 1.2)                   # the first leg (ring inner 1.2 um left of it)
        xc = snap(xl + legs_w(n) + 3.5) if r in caps else None
        x_in1 = snap((xc + caps[r][0] if xc is not None else xl + legs_w(n)) + 1.2)
        place[r] = (xl, xc, x_in1)
        drops_x += [(ea, leg_cx(xl, 0))]
        if eb != "VSS":
            drops_x += [(eb, leg_cx(xl, n - 1))]
        if xc is not None:
            drops_x += [(caps[r][1], snap(xc + 1.0)), ("VSS", snap(xc + caps[r][0] - 1.0))]
        drops_x.append(("VSS", snap(x_in1 + 0.41 - 0.7)))    # the ring tie, at its south-east corner
        x = snap(x_in1 + 0.41 + 2.0)
    for net, cx in drops_x:
        down.append((net, snap(cx - 0.3), snap(cx + 0.3), None))

    # ---- channel: one metal-3 track a net, packed by span (left edge first)
    TH, TP = 0.6, 1.0
    # Q's and QB's tracks run the whole width: Q's lies next to VSS's at the bottom and QB's next to VH's at the top,
    # so their wiring capacitance adds to the power-up skew (Q low, QB high) and not against it; packed side by side
    # they had 25 fF from Q to QB and 26 fF from Q to VH, which lifted Q to 0.65 V on a 100 ns ramp of VH (tt)
    spans = nets_spans(up + down)
    fixed_lo, fixed_hi = ["VSS", "Q"], ["QB", "VH"]
    order = sorted((n for n in spans if n not in fixed_lo + fixed_hi), key=lambda n: (spans[n][0], spans[n][1]))
    ends = []
    track_of = {}
    first_fit(order, spans, 0.5, ends, track_of)
    track_of = {n: k + len(fixed_lo) for n, k in track_of.items()}
    track_of.update({n: k for k, n in enumerate(fixed_lo)})
    track_of.update({n: len(ends) + len(fixed_lo) + k for k, n in enumerate(fixed_hi)})
    ends += [0.0] * (len(fixed_lo) + len(fixed_hi))
    ch_y0 = snap(bottom_top + 1.0)
    tracks = {}
    for net, k in track_of.items():
        a, b = spans[net]
        y = snap(ch_y0 + k * TP)
        tracks[net] = lay.rect(MET3, Box(a, y, b, y + TH))
    ch_y1 = snap(ch_y0 + len(ends) * TP - (TP - TH))
    for net, x0, x1, y0 in up:
        t = tracks[net]
        lay.rect(MET2, Box(x0, y0, x1, t.y1))
        via2(lay, Box(x0, t.y0, x1, t.y1))

    # ---- top tier, drawn now that its y is known
    ty0 = snap(ch_y1 + 2.0)                       # the res rings' outer south edge
    in_y0 = snap(ty0 + 0.41)
    body_y0 = snap(in_y0 + 0.8 + 0.2 + RES_HEAD)  # the legs' bodies start here
    drop_from = {}

    def res_end(head, net):
        """A bottom head up to metal 4: via1, a metal-2 pad, via2, a metal-3 pad, via3."""
        cx = head.cx
        via1(lay, Box(head.x0, head.y0, head.x1, snap(head.y0 + 0.6)))
        pad = Box(snap(cx - 0.3), head.y0, snap(cx + 0.3), snap(head.y0 + 0.6))
        via2(lay, pad)
        via3(lay, pad)
        drop_from[(net, snap(cx - 0.3))] = pad.y1

    def mim_drops(m, top_x, bot_x, top_net, bot_net):
        cap = m["cap"]
        drop_from[(top_net, snap(top_x - 0.3))] = snap(cap.y0 + 0.6)
        tab = lay.rect(MET3, Box(snap(bot_x - 0.4), snap(cap.y0 - 2.4), snap(bot_x + 0.4), cap.y0))
        via3(lay, Box(tab.x0, tab.y0, tab.x1, snap(tab.y0 + 0.8)))
        drop_from[(bot_net, snap(bot_x - 0.3))] = snap(tab.y0 + 0.8)

    def res_ring(x_in0, x_in1, y_in1):
        rg = ring(lay, Box(x_in0, in_y0, x_in1, y_in1), "p")
        s = rg["s"]
        st = Box(snap(s.x1 - 1.1), s.y0, snap(s.x1 - 0.3), s.y1)
        via1(lay, st)
        via2(lay, st)
        via3(lay, st)
        drop_from[("VSS", snap(s.x1 - 1.0))] = st.y1
        return rg

    # CQB (QB over VH) and CQ (Q over VSS): mirror images about the core's axis, their bottom tabs outside
    cy = snap(in_y0 + 4.0)
    cqb = mim(lay, cq_x0, cy, 3.1, 3.1)
    cq = mim(lay, snap(cq_x0 + 6.9), cy, 3.1, 3.1)
    mim_drops(cqb, cq_x0 + 3.1 - 0.6, cq_x0 + 0.6, "QB", "VH")
    mim_drops(cq, cq_x0 + 6.9 + 0.6, cq_x0 + 10.0 - 0.6, "Q", "VSS")
    # the three resistors, each in its p+ ring; RT and RA with their MIMs beside them
    for r in ("RT", "RA", "RBA", "RBB"):
        n, l, ea, eb = res[r]
        xl, xc, x_in1 = place[r]
        rr = res_high_po(lay, xl, body_y0, wleg, l, legs=n, gap=lgap)
        res_end(rr["ends"][0], ea)
        top = rr["extent"].y1 + 0.8
        if xc is not None:
            w = caps[r][0]
            m = mim(lay, xc, cy, w, w)
            mim_drops(m, xc + 1.0, xc + w - 1.0, caps[r][1], "VSS")
            top = max(top, m["bot"].y1 + 1.0)
        rg = res_ring(snap(xl - 1.2), x_in1, snap(top))
        if eb != "VSS":
            res_end(rr["ends"][1], eb)
        else:
            e = rr["ends"][1]
            lay.rect(MET1, Box(e.x0, rg["s"].y0, e.x1, e.y1))
    # the drops: metal 4 from each top-tier terminal down to its track, via3 onto it
    for net, x0, x1, _ in down:
        t = tracks[net]
        y1 = drop_from[(net, x0)]
        lay.rect(MET4, Box(x0, t.y0, x1, y1))
        via3(lay, Box(x0, t.y0, x1, t.y1))
    # ports on the tracks
    for p in ("TRIG", "RST", "Q", "QB", "QA", "ARM", "VH", "VSS"):
        t = tracks[p]
        lay.port(p, MET3, Box(t.x0, t.y0, min(t.x1, snap(t.x0 + 2.0)), t.y1))
    lay.rect(HVI, lay.extent([DIFF, TAP, NWELL, POLY]).grow(0.2))
    return lay, dev



def hold_comparator():
    """hold_comparator: two tiers of guarded groups about a channel of metal-4 rails, a net a rail. Bottom tier, left
    to right: R1 (two 5.73 x 6 um legs in parallel) and R2 (four 0.35 x 42.5 um legs in series) side by side in one
    p+ ring, R2's legs between R1's two, R1's own size of dummy at both ends ("dABBBBAd"); the input pair MPA /
    MPB common-centroid in two rows (ABBA over BAAB, two 12 x 12 um fingers a place, a dummy at each row's ends) in
    its n-well on VH, an n+ tap bar between the rows; the tail's and INA's current-source units on IBN (MPD, MPT x 3,
    MPTB x 5, MPIS x 4: thirteen 1/1 units, each its own device) interdigitated in one group of two rows. Top tier,
    over the resistors and the pair's west half: QN's and READYB's inverters; then the mirror load MN3A / MN3B (ABBA,
    1 x 16 um fingers) over the pair's east half, its risers just west of the pair's; then the devices on T, O1 and
    O2 beside those risers (MPTS, MND, O1's catch MCA, MPF0, MN6, MP8's four units, MNCL with O2's follower stop MNF,
    INA with MPCL and MPHS), INB, MPH, the NAND (its O3 devices long, its READY devices short), the output inverter,
    and at the east end the quiet chain of the catch and the stop (MPVC, MC1, MCB, MCC, each in its own ring);
    each group of one size in its own ring (PMOS n-wells on VH). P8 (MP8 to MNF) has the channel's top track, next
    to the top tier, so that its risers are short. The matched groups' buses stop at each net's westmost column
    (cut). Every group's metal-3 risers reach their net's rail (bottom tier up, top tier down, never over each other)
    by via3; nets of one group have no rail. Ports are labelled on their rails."""
    lay = Layout("hold_comparator")
    dev = {}
    GAP = 2.0
    PORTS = ("SNS", "KS", "Q", "RST", "VH", "VSS", "IBN", "IREF", "READY")
    risers = []          # (group, net, metal-3 box, tier)

    def place(name, g, tier):
        dev[name] = g
        for net, r in g["pins"].items():
            if r.x0 > g["outer"].x1:
                risers.append((name, net, r, tier))
        return snap(g["extent"].x1 + GAP)

    def x0_of(x, kind):
        return snap(x + 0.6 + 0.41 + (0.4 if kind == "p" else 0.0))

    def ring_to_vh(name, side, x0, tier):
        """A group with no VH column: its ring (the n-well's tie) reaches VH's rail by a 0.6 um riser from one side."""
        tie = Box(x0, side.y0, snap(x0 + 0.6), side.y1)
        via1(lay, tie)
        via2(lay, tie)
        risers.append((name, "VH", tie, tier))

    # ---- bottom tier
    x = 0.0
    g = res_group(lay, snap(x + 0.8 + 0.41), 0.0, {"A": 5.73, "B": 0.35}, {"A": 6.0, "B": 42.5}, "dABBBBAd",
                  {"A": ("KS", "SNS"), "B": ("KS", "IREF")}, "VSS", parallel=("A",))
    x = place("r12", g, 0)
    g = diff_pair(lay, "p", x0_of(x, "p"), 0.0, 12.0, 12.0, 8, {"A": ("DA", "SNS", "T"), "B": ("O1", "IREF", "T")},
                  "VH", order="ABBA/BAAB", cut=True, bus_order=("DA", "T", "O1"))
    # an n+ tap bar across the n-well between the two rows (in the 1 um between one row's column buses and the next
    # row's gate buses), on the ring's metal 1 at both ends: no p+ diffusion 15 um or more from an n-tap (LU.3)
    ys = sorted((b.y0, b.y1) for bs in g["buses"].values() for b in bs)
    gaps = [(a1, b0) for (_, a1), (b0, _) in zip(ys, ys[1:]) if 0.9 < b0 - a1 < 1.1]
    if len(gaps) != 1:
        raise ValueError(f"hold_comparator: the pair's rows not found ({gaps})")
    yg = snap((gaps[0][0] + gaps[0][1]) / 2)
    rg = g["ring"]
    tap_bar(lay, Box(rg["w"].x1, snap(yg - 0.205), rg["e"].x0, snap(yg + 0.205)), "n")
    x = place("pair", g, 0)
    # the pair has no VH column, so its ring (the n-well's tie) goes up to VH's rail from its north side
    ring_to_vh("pair", rg["n"], snap(rg["n"].x1 - 1.5), 0)
    units = {"D": ("IBN", "IBN", "VH"), "T": ("T", "IBN", "VH"), "B": ("TB", "IBN", "VH"), "S": ("IS", "IBN", "VH")}
    g = ratio_group(lay, "p", x0_of(x, "p"), 0.0, 1.0, 1.0, units, "VH", order="B|T|S|S|D|S|T|B/B|T|S|B|B", cut=True)
    x = place("units", g, 0)
    bottom_top = max(g_["outer"].y1 for g_ in dev.values())
    bottom_x1 = x

    # ---- the channel's nets and height (rails placed once every riser is known): laid out after the top tier's x
    # is known, so the top tier is first drawn at a trial height, and its rails computed from both tiers' risers.
    # Left to right: QN's and READYB's inverters over the resistors and the pair's west half; the mirror over the
    # pair's east half, its risers landing just west of the pair's, so that
    # DA's and O1's rails are a few um long; then every device on T, O1 and O2 close beside those risers (MPTS, MND,
    # MCA, MPF0, MN6, MP8's four units: O2 has no riser from the bottom tier, MNCL and MNF, INA), INB (O2B short: its
    # starved pull-up lifts it on the return to "hold"), MPH, the NAND and output inverter (O3 short), then the quiet
    # stacks on CG, CM and VC (their rails long, their nets DC). The wiring of O2, P8, O1, DA and O2B sets the lag
    # (comparator_alone_lag, extracted).
    top_groups = [
        ("pl", "p", 1.0, 0.5, "A|B", {"A": ("QN", "Q", "VH"), "B": ("READYB", "READY", "VH")}, "VH"),
        ("nh", "n", 0.5, 0.5, "A|B", {"A": ("QN", "Q", "VSS"), "B": ("READYB", "READY", "VSS")}, "VSS"),
        ("mirror", "n", 1.0, 16.0, None, {"A": ("DA", "DA", "VSS"), "B": ("O1", "DA", "VSS")}, "VSS"),
        ("pw", "p", 2.0, 0.5, "A", {"A": ("T", "QN", "TB")}, "VH"),
        ("nd", "n", 0.5, 2.0, "A", {"A": ("O1", "O1", "VSS")}, "VSS"),
        ("ncat", "n", 2.0, 2.0, "A", {"A": ("VH", "CG", "O1")}, "VSS"),
        ("pq", "p", 1.0, 4.0, "F", {"F": ("O1", "IBN", "VH")}, "VH"),
        ("n6", "n", 4.25, 1.0, "A", {"A": ("O2", "O1", "VSS")}, "VSS"),
        ("p8", "p", 1.0, 1.0, "E|E|E|E", {"E": ("P8", "IBN", "VH")}, "VH"),
        ("ncl", "n", 1.0, 0.5, "F|A", {"A": ("O2", "READYB", "VSS"), "F": ("P8", "VC", "O2")}, "VSS"),
        ("nina", "n", 2.0, 0.5, "A", {"A": ("O2B", "O2", "VSS")}, "VSS"),
        ("po2b", "p", 1.0, 0.5, "D|C|E",
         {"D": ("O2B", "O2", "IS"), "C": ("O2B", "READY", "VH"), "E": ("IREF", "O2B", "HS")}, "VH"),
        ("pinb", "p", 0.42, 4.0, "A", {"A": ("O3", "O2B", "VH")}, "VH"),
        ("ninb", "n", 0.42, 4.0, "A", {"A": ("O3", "O2B", "VSS")}, "VSS"),
        ("ph", "p", 1.0, 8.0, "H", {"H": ("HS", "IBN", "VH")}, "VH"),
        ("pnd", "p", 0.42, 4.0, "F", {"F": ("RSTB", "O3", "VH")}, "VH"),
        ("pndr", "p", 1.0, 0.5, "G", {"G": ("RSTB", "READY", "VH")}, "VH"),
        ("nnd", "n", 0.42, 4.0, "B", {"B": ("RSTB", "O3", "NDM")}, "VSS"),
        ("nl", "n", 1.0, 0.5, "C", {"C": ("NDM", "READY", "VSS")}, "VSS"),
        ("pout", "p", 0.42, 2.0, "B", {"B": ("RST", "RSTB", "VH")}, "VH"),
        ("nout", "n", 0.42, 2.0, "D", {"D": ("RST", "RSTB", "VSS")}, "VSS"),
        ("pcv", "p", 1.0, 8.0, "V", {"V": ("VC", "IBN", "VH")}, "VH"),
        ("nvc", "n", 1.0, 4.0, "A", {"A": ("VC", "VC", "CG")}, "VSS"),
        ("ncb", "n", 1.0, 2.0, "B", {"B": ("CG", "CG", "CM")}, "VSS"),
        ("ncc", "n", 4.0, 2.0, "CCCC", {"C": ("CM", "CM", "VSS")}, "VSS"),
    ]
    # the mirror's x: its risers end 0.5 um west of the pair's first riser
    pair_r0 = min(r.x0 for gname, _, r, _ in risers if gname == "pair" and r.x0 > dev["pair"]["outer"].x1)

    # the bottom tier's risers climb into the channel: the top tier's come down into it beside them, never over
    keepout = [(snap(r.x0 - 0.35), snap(r.x1 + 0.35)) for _, _, r, _ in risers]

    def top_group(into, name, x, y0):
        _, kind, wf, l, row, devs, rnet = next(t for t in top_groups if t[0] == name)
        if name == "mirror":
            return mirror(into, kind, x0_of(x, kind), y0, wf, l, 2, devs, rnet, order="ABBA", cut=True,
                          bus_order=("DA", "VSS", "O1"))
        return mos_group(into, kind, x0_of(x, kind), y0, wf, l, [row], devs, None, rnet, tie={rnet}, cut=True,
                         apart=("O2",))

    def top_x():
        """Each top-tier group's x: left to right, each pushed east until its risers clear the bottom tier's, the
        mirror no further west than its risers' place beside the pair's."""
        xs, found = {}, []
        x = 0.0
        prev = None
        for name, kind, *_ in top_groups:
            if kind == "p" and prev == "p":
                x = snap(x + 0.6)
            prev = kind
            if name == "mirror":
                m = top_group(Layout("trial"), name, 0.0, 0.0)
                m_x1 = max(r.x1 for r in m["pins"].values() if r.x0 > m["outer"].x1)
                x = max(x, snap(pair_r0 - 0.5 - m_x1))
            while True:
                g = top_group(Layout("trial"), name, x, 0.0)
                rs = [(net, r) for net, r in g["pins"].items() if r.x0 > g["outer"].x1]
                hit = [b for net, r in rs for a, b in keepout if r.x0 < b and r.x1 > a]
                if not hit:
                    break
                x = snap(x + max(hit) - min(r.x0 for _, r in rs) + 0.05)
            xs[name] = x
            found += [(name, net, r, 1) for net, r in rs]
            x = snap(g["extent"].x1 + GAP)
        return xs, found

    def pack(items):
        """The channel: a rail for each net with risers in two groups or more, and for each port. VSS's track is the
        lowest (beside the bottom tier's rings), VH's the highest, the others packed by span, left edge first.
        Returns {net: track} and {net: (x0, x1)}."""
        groups_of = {}
        for gname, net, r, _ in items:
            groups_of.setdefault(net, set()).add(gname)
        need = [n for n, gs in groups_of.items() if len(gs) > 1 or n in PORTS]
        spans = {}
        for _, net, r, _ in items:
            if net in need:
                a, b = spans.get(net, (r.x0, r.x1))
                spans[net] = (min(a, r.x0), max(b, r.x1))
        # a rail 3 um long at least (a port's label)
        spans = {n: (a, max(b, snap(a + 3.0))) for n, (a, b) in spans.items()}
        # The quiet nets lowest, each on its own track, beside the bottom tier that they come from: VSS, then the
        # inputs KS, SNS and IREF (a coupling from a switching rail into them reads as input: RST's rail beside
        # IREF's cost 0.4 us of comparator_alone_lag, extracted), the tail T and TB, the current sources' gate line
        # IBN (RST's rail beside it, 11 fF, kicked every source at each edge and the return to "hold" oscillated in
        # comparator_dc), then VH as a shield. The nets that switch between the rails are packed above, by span. O1
        # and O2 on the highest tracks (their risers short, most from the top tier), an empty track under O1 and one
        # between O2B and O2 (INA's input and output, never neighbours).
        lo = ["VSS", "KS", "SNS", "IREF", "T", "TB", "IBN", "VH"]
        hi = [None, "O1", "O2B", None, "O2", "P8"]
        order = sorted((n for n in spans if n not in lo + hi), key=lambda n: (spans[n][0], spans[n][1]))
        ends, track_of = [], {}
        for net in lo:
            ends.append(math.inf)
            track_of[net] = len(ends) - 1
        first_fit(order, spans, 1.0, ends, track_of)
        for net in hi:
            ends.append(math.inf)
            if net is not None:
                track_of[net] = len(ends) - 1
        return track_of, spans

    TH, TP = 0.8, 1.3
    ch_y0 = snap(bottom_top + 2.0)
    xs, trial = top_x()
    track_of, spans = pack(risers + trial)
    n_tracks = max(track_of.values()) + 1
    y_top = snap(ch_y0 + n_tracks * TP - (TP - TH) + 2.0 + 1.41)
    for name, *_ in top_groups:
        g = top_group(lay, name, xs[name], y_top)
        place(name, g, 1)
        if name == "pw":
            # MPTS alone has no VH column, so its ring (the n-well's tie) comes down to VH's rail from its south side
            ring_to_vh("pw", g["ring"]["s"], snap(g["ring"]["s"].x0 + 0.9), 1)
    track_of, spans = pack(risers)
    rails = {}
    for net, k in track_of.items():
        a, b = spans[net]
        y = snap(ch_y0 + k * TP)
        rails[net] = lay.rect(MET4, Box(a, y, b, y + TH))
    for gname, net, r, tier in risers:
        if net not in rails:
            continue
        t = rails[net]
        if tier == 0:
            lay.rect(MET3, Box(r.x0, r.y0, r.x1, t.y1))
        else:
            lay.rect(MET3, Box(r.x0, t.y0, r.x1, r.y1))
        via3(lay, Box(r.x0, t.y0, r.x1, t.y1))
    for p in PORTS:
        t = rails[p]
        lay.port(p, MET4, Box(t.x0, t.y0, snap(t.x0 + 2.0), t.y1))
    lay.rect(HVI, lay.extent([DIFF, TAP, NWELL, POLY]).grow(0.2))
    return lay, dev


def bias():
    """bias: one row of guarded groups left to right, then metal-4 rails above them (VH lowest, for the MIM's top
    plate; the others packed by span), that each group's metal-3 risers reach by via3. The row: Rc (30 legs), RR and
    Rp (14 legs each, side by side) of 0.35 x 50 um res_high_po in one p+ ring (VSS); beside them the 4/4 NMOS units
    on NB in one ring: MN1 : MN2 = 1 : 8 common-centroid (B|B|B/B|A|B/B|B|B), MN2R's 8 units in a row above (the
    replica beside MN2), MNSD and MNBO above it; the CTAT stack MN3, MN4; MN5; RY1's NMOS; the enable and sleep NMOS
    (1/0.5 and 0.5/0.5); MS and MS2; MEN; then the PB mirror (MP1, MP2, MP7, MP3, 8/16 fingers) in an n-well ring
    on VH; the 4/8 PMOS in another: the PC mirror interdigitated (MP5 x 7 about MP6) and the four cascodes; MPR
    (5/8); MPCR (1/1.6); the enable and sleep PMOS (1/0.5); MPPRE; RY1's PMOS; and Csu (16 x 16 um MIM, VH on its
    metal-4 top plate, SU on its metal-3 bottom plate) at the east end. Groups with no column on their ring's net take
    the ring up on a riser of its own (the ring's south-east corner). Ports are labelled on their rails.
    The restart: RK (81 legs, KR..VSS) in the resistors' ring, its net end on the top head; MRDD's four 4/4 units in
    the NB group's last row beside MNSD and MNBO; MKE and MKS beside MEN; the NOR's, RDB's and Z's small devices in the
    0.5/0.5 NMOS group and in a 1/0.5 PMOS group of their own beside Z's (short RDB, READY and ZB rails); Z's cluster (MZN with Z's sleep clamp, ZB's NMOS 0.42/4, MZP 2/2, ZB's PMOS
    2/0.5) in four adjacent groups where the NMOS groups meet the PMOS ones, so that Z's rail stays short."""
    lay = Layout("bias")
    dev = {}
    risers = []          # (group, net, metal-3 riser box)
    GAP = 2.0
    PORTS = ("PD", "Q", "VH", "VSS", "IBN", "IREF", "READY")

    def riser_out(m1, y0, y1, xr, net, gname):
        b = Box(m1.x0, y0, m1.x1, y1)
        via1(lay, b)
        lay.rect(MET2, Box(m1.x0, y0, xr + RISER_W, y1))
        r = Box(xr, y0, xr + RISER_W, y1)
        via2(lay, r)
        risers.append((gname, net, r))

    # ---- the resistors: Rc X..VSS (30 legs), RR SR..VSS and Rp S2..VSS (14 legs each), legs 0.35 x 50 um
    yr = 2.0 + RES_HEAD
    res = [("rc", 30, "X"), ("rr", 14, "SR"), ("rp", 14, "S2"), ("rk", 81, "KR")]
    xl = 0.0
    rr_ = {}
    for name, n, net in res:
        rr_[name] = res_high_po(lay, xl, yr, 0.35, 50.0, legs=n, gap=1.0)
        xl = snap(xl + n * 1.35 + 0.65)
    inner = bbox([r["extent"] for r in rr_.values()]).grow(1.0)
    rg = ring(lay, inner, "p")
    dev["res"] = {"ring": rg, "outer": rg["outer"]}
    xr = snap(rg["outer"].x1 + 0.8)
    for k, (name, n, net) in enumerate(res):
        e_net, e_vss = rr_[name]["ends"]
        if n % 2:
            # an odd count ends at the top: the first (bottom) head is VSS's, the last (top) one the net's, out on a
            # bar of its own above the others' bottom bars
            e_vss, e_net = e_net, e_vss
            h0 = snap(e_net.y1 - 0.45)
        else:
            h0 = snap(e_net.y0 + 0.75 * k)
        lay.rect(MET1, Box(e_vss.x0, rg["s"].y0, e_vss.x1, e_vss.y1))      # the VSS end onto the ring
        riser_out(e_net, h0, snap(h0 + 0.45), snap(xr + k * (RISER_W + RISER_SP)), net, name)
    e = rg["e"]
    riser_out(e, snap(e.y0 + 0.3), snap(e.y0 + 0.9), snap(xr + len(res) * (RISER_W + RISER_SP)), "VSS", "res")
    x = snap(xr + (len(res) + 1) * (RISER_W + RISER_SP) + GAP)

    def x0_of(x, kind):
        return snap(x + 0.6 + 0.41 + (0.4 if kind == "p" else 0.0))

    def row_taps(g, kind):
        """A tap bar across the ring between each two rows (in the gap between one row's column buses and the
        next row's gate buses, where no metal 1 runs), on the ring's metal 1 at both ends: no diffusion 15 um or
        more from a tap (LU.2, LU.3)."""
        ys = sorted(set((b.y0, b.y1) for bs in g["buses"].values() for b in bs))
        rg = g["ring"]
        o = rg["outer"]
        diffs = [d for d in lay.shapes[DIFF] if o.x0 < d.x0 < o.x1 and o.y0 < d.y0 < o.y1]
        for (_, a1), (b0, _) in zip(ys, ys[1:]):
            if b0 - a1 < 0.9 or any(d.y1 > a1 and d.y0 < b0 for d in diffs):
                continue
            yg = snap((a1 + b0) / 2)
            tap_bar(lay, Box(rg["w"].x1, snap(yg - 0.205), rg["e"].x0, snap(yg + 0.205)), "n" if kind == "p" else "p")

    def place(name, g, rnet):
        dev[name] = g
        for net, r in g["pins"].items():
            if r.x0 > g["outer"].x1:
                risers.append((name, net, r))
        x1 = g["extent"].x1
        if rnet not in g["buses"]:
            # no column on the ring's net: the ring goes up on its own riser from its south-east corner
            c = Box(g["ring"]["e"].x0, g["ring"]["s"].y0, g["ring"]["e"].x1, g["ring"]["s"].y1)
            via1(lay, c)
            via2(lay, c)
            risers.append((name, rnet, c))
        return snap(x1 + GAP)

    # ---- the 4/4 NMOS units on NB: the 1:8, MN2R's eight, MNSD and MNBO
    units = {"A": ("NB", "NB", "VSS"), "B": ("PCAS", "NB", "S2"), "C": ("Y", "NB", "SR"),
             "E": ("SU", "NB", "VSS"), "F": ("IBN", "NB", "VSS"), "G": ("RDS", "NB", "VSS")}
    g = ratio_group(lay, "n", x0_of(x, "n"), 0.0, 4.0, 4.0, units, "VSS",
                    order="B|B|B/B|A|B/B|B|B/CCCCCCCC/EFGGGG")
    row_taps(g, "n")
    x = place("n44", g, "VSS")

    # ---- the other groups: (name, kind, finger width, length, rows, devices, ring net)
    groups = [
        ("n34", "n", 8.0, 1.0, ["dAAAABBBBd"], {"A": ("NS", "NS", "M34"), "B": ("M34", "M34", "VSS")}, "VSS"),
        ("n5", "n", 1.0, 16.0, ["A"], {"A": ("PC", "NS", "X")}, "VSS"),
        ("nry1", "n", 2.0, 1.0, ["A"], {"A": ("YB", "Y", "VSS")}, "VSS"),
        ("nw1", "n", 1.0, 0.5, ["ABCDE"],
         {"A": ("EN", "PD", "ENM"), "B": ("ENM", "QN", "VSS"), "C": ("NB", "ENB", "VSS"), "D": ("NS", "ENB", "VSS"),
          "E": ("Y", "ENB", "VSS")}, "VSS"),
        ("nh", "n", 0.5, 0.5, ["ABCDE"],
         {"A": ("QN", "Q", "VSS"), "B": ("ENB", "EN", "VSS"), "C": ("READY", "YB", "VSS"), "D": ("READY", "ZB", "VSS"),
          "E": ("RDB", "READY", "RDS")}, "VSS"),
        ("nms", "n", 1.0, 2.0, ["AB"], {"A": ("PB", "SU", "SX"), "B": ("PCAS", "SU", "SX")}, "VSS"),
        ("nmen", "n", 1.0, 1.0, ["ABC"],
         {"A": ("SX", "EN", "NB"), "B": ("PCAS", "EN", "KE"), "C": ("KE", "RDB", "KR")}, "VSS"),
        ("nz", "n", 1.0, 1.0, ["AB"], {"A": ("Z", "NB", "VSS"), "B": ("Z", "ENB", "VSS")}, "VSS"),
        ("nzb", "n", 0.42, 4.0, ["A"], {"A": ("ZB", "Z", "VSS")}, "VSS"),
        ("pz", "p", 2.0, 2.0, ["A"], {"A": ("Z", "PB", "VH")}, "VH"),
        ("pzb", "p", 2.0, 0.5, ["A"], {"A": ("ZB", "Z", "VH")}, "VH"),
        ("pnr", "p", 1.0, 0.5, ["ABC"], {"A": ("RN", "YB", "VH"), "B": ("READY", "ZB", "RN"), "C": ("RDB", "READY", "VH")},
         "VH"),
        ("p816", "p", 8.0, 16.0, ["dBADCd"],
         {"A": ("PB", "PB", "VH"), "B": ("A1", "PB", "VH"), "C": ("NS", "PB", "VH"), "D": ("O7", "PB", "VH")}, "VH"),
        ("p48", "p", 4.0, 8.0, ["dEEEFEEEEd", "dGHIJd"],
         {"E": ("PC", "PC", "VH"), "F": ("O6", "PC", "VH"), "G": ("PCAS", "PCAS", "PB"),
          "H": ("NB", "PCAS", "A1"), "I": ("IREF", "PCAS", "O7"), "J": ("IREF", "PCAS", "O6")}, "VH"),
        ("pr", "p", 5.0, 8.0, ["A"], {"A": ("OR", "PB", "VH")}, "VH"),
        ("prc", "p", 1.0, 1.6, ["A"], {"A": ("Y", "PCAS", "OR")}, "VH"),
        ("pl", "p", 1.0, 0.5, ["ABCDEFG"],
         {"A": ("QN", "Q", "VH"), "B": ("EN", "PD", "VH"), "C": ("EN", "QN", "VH"), "D": ("ENB", "EN", "VH"),
          "E": ("PB", "EN", "VH"), "F": ("PCAS", "EN", "VH"), "G": ("PC", "EN", "VH")}, "VH"),
        ("ppre", "p", 1.0, 1.0, ["A"], {"A": ("SU", "EN", "VH")}, "VH"),
        ("pry1", "p", 0.42, 4.0, ["A"], {"A": ("YB", "Y", "VH")}, "VH"),
    ]
    prev = "n"
    for name, kind, wf, l, rows, devs, rnet in groups:
        if kind == "p" and prev == "p":
            x = snap(x + 0.6)
        prev = kind
        g = mos_group(lay, kind, x0_of(x, kind), 0.0, wf, l, rows, devs, None, rnet, tie={rnet})
        if len(rows) > 1:
            row_taps(g, kind)
        x = place(name, g, rnet)

    # ---- Csu: 16 x 16 um MIM, SU's riser on its bottom plate's west side (via3s 0.14 um inside the plate, capm.4)
    xs = snap(x + 0.6)
    cap = lay.rect(CAPM, Box(snap(xs + RISER_W + 0.14), 3.0, snap(xs + RISER_W + 16.14), 19.0))
    c = {"cap": cap, "bot": lay.rect(MET3, cap.grow(0.14)), "top": lay.rect(MET4, cap)}
    cuts(lay, VIA3, cap, VIA3_S, VIA3_SP + 0.1, 0.14)
    dev["csu"] = c
    b = c["bot"]
    risers.append(("csu", "SU", lay.rect(MET3, Box(xs, b.y0, b.x0, b.y1))))

    lay.rect(HVI, lay.extent([DIFF, TAP, NWELL, POLY]).grow(0.2))

    # ---- rails: a net with risers in two groups or more, or a port; VH lowest (the MIM's top plate reaches it
    # without crossing another rail), VSS next, the others packed by span
    groups_of = {}
    for gname, net, r in risers:
        groups_of.setdefault(net, set()).add(gname)
    # Z (the dead-loop detector's node, pulled down by ~Ip only) does not go up to the rail band: its risers stop at a
    # short metal-4 strap just above its groups' pins (its four groups are adjacent), ~4x less capacitance
    LOW = ("Z",)
    need = [n for n, gs in groups_of.items() if (len(gs) > 1 or n in PORTS) and n not in LOW]
    for net in LOW:
        rs = [r for _, n, r in risers if n == net]
        y0 = snap(max(r.y1 for r in rs) + 0.5)
        strap = lay.rect(MET4, Box(min(r.x0 for r in rs), y0, max(r.x1 for r in rs), snap(y0 + 0.8)))
        for r in rs:
            lay.rect(MET3, Box(r.x0, r.y0, r.x1, strap.y1))
            via3(lay, Box(r.x0, strap.y0, r.x1, strap.y1))
    spans = {}
    for _, net, r in risers:
        if net in need:
            a, b_ = spans.get(net, (r.x0, r.x1))
            spans[net] = (min(a, r.x0), max(b_, r.x1))
    spans["VH"] = (spans["VH"][0], max(spans["VH"][1], cap.x1))
    spans = {n: (a, max(b_, snap(a + 3.0))) for n, (a, b_) in spans.items()}
    # the loop's VH-referenced lines beside VH and its ground-referenced ones beside VSS, so that neither carries
    # C x dV/dt from a rail that does not follow it (Y's and PCAS's swings coupled into NB on adjacent tracks)
    lo = ["VH", "PB", "PCAS", "PC", "VSS", "NB", "NS"]
    ends, track_of = [], {}
    for net in lo:
        ends.append(spans[net][1])
        track_of[net] = len(ends) - 1
    for net in sorted((n for n in spans if n not in lo), key=lambda n: spans[n]):
        a, b_ = spans[net]
        for k, e_ in enumerate(ends):
            if k >= len(lo) and e_ + 1.0 < a:
                ends[k] = b_
                track_of[net] = k
                break
        else:
            ends.append(b_)
            track_of[net] = len(ends) - 1
    TH, TP = 0.8, 1.3
    top = max([g["outer"].y1 for g in dev.values() if "outer" in g] + [c["bot"].y1] + [r.y1 for _, _, r in risers])
    ch_y0 = snap(top + 2.0)
    rails = {}
    for net, k in track_of.items():
        a, b_ = spans[net]
        y = snap(ch_y0 + k * TP)
        rails[net] = lay.rect(MET4, Box(a, y, b_, y + TH))
    for gname, net, r in risers:
        if net not in rails:
            continue
        t = rails[net]
        lay.rect(MET3, Box(r.x0, r.y0, r.x1, t.y1))
        via3(lay, Box(r.x0, t.y0, r.x1, t.y1))
    tp = c["top"]
    lay.rect(MET4, Box(snap(tp.x0 + 0.5), tp.y1 - 1.0, tp.x1, rails["VH"].y1))
    for p in PORTS:
        t = rails[p]
        lay.port(p, MET4, Box(t.x0, t.y0, snap(t.x0 + 2.0), t.y1))
    return lay, dev


BLOCKS = {"driver": driver, "held_diode": held_diode, "schmitt": schmitt, "sr_latch": sr_latch,
          "hold_comparator": hold_comparator, "bias": bias}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/gds")
    ap.add_argument("cells", nargs="*", default=list(BLOCKS))
    args = ap.parse_args(argv)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in BLOCKS:
            sys.exit(f"core.py: no block named {name}; drawn: {', '.join(BLOCKS)}")
        lay, dev = BLOCKS[name]()
        path = lay.write(args.out)
        print(f"{path}: {lay.extent().w:.1f} x {lay.extent().h:.1f} um")
        for k, d in dev.items():
            if isinstance(d, Mos):
                (as_, ps), (ad, pd) = d.junctions()
                print(f"  {k}: w={d.wf * d.nf:g} nf={d.nf} as={as_:g} ps={ps:g} ad={ad:g} pd={pd:g}")


if __name__ == "__main__":
    main()
