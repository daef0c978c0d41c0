"""Draws the oshtide-relay core (output stage, envelope detector, adaptive bias) as build/gds/pa_core.gds."""

import math
import pathlib
import sys

import gdstk

# device sizes, as in cells/*.spice
CS_W, CS_L = 5.0, 0.15
CS_LO_FINGERS, CS_HI_FINGERS = 160, 80
CG_W, CG_L = 10.0, 0.5
CG_LO_FINGERS, CG_HI_FINGERS = 8 * 62, 4 * 62
REF_W, REF_FINGERS = 5.0, 4
CG_SWITCH_P_W, CG_SWITCH_N_W = 10.0, 4.0
CG_MIM = 140.0

# grid and layers
GRID = 0.005
NWELL, DIFF, TAP, POLY, POLYRES, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (66, 44)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, VIA4, M5 = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
HVI, RPM, CAPM, NSDM, PSDM, NPC, HVNTM = (75, 20), (86, 20), (89, 44), (93, 44), (94, 20), (95, 20), (125, 20)
METALS = [LI, M1, M2, M3, M4, M5]
LABEL = {LI: 5, M1: 5, M2: 5, M3: 5, M4: 5, M5: 5}

# cut size, spacing, and the enclosure kept on every side by the layers below and above
CUTS = {
    MCON: (0.17, 0.19, 0.0, 0.06),
    VIA1: (0.15, 0.17, 0.085, 0.085),
    VIA2: (0.20, 0.20, 0.085, 0.085),
    VIA3: (0.20, 0.20, 0.09, 0.065),
    VIA4: (0.80, 0.80, 0.19, 0.31),
}
CUT_BETWEEN = {(LI, M1): MCON, (M1, M2): VIA1, (M2, M3): VIA2, (M3, M4): VIA3, (M4, M5): VIA4}


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL[layer]))
        self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        pitch = size + space
        nx = max(0, int((x1 - x0 + space + 1e-6) // pitch))
        ny = max(0, int((y1 - y0 + space + 1e-6) // pitch))
        if nx == 0 or ny == 0:
            return 0
        sx = snap((x0 + x1 - (nx * pitch - space)) / 2)
        sy = snap((y0 + y1 - (ny * pitch - space)) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
        return nx * ny

    def stack(self, x0, y0, x1, y1, bottom, top, plates=True):
        """Plates on every metal from bottom to top over one rectangle, with the cuts between them."""
        first, last = METALS.index(bottom), METALS.index(top)
        for index in range(first, last + 1):
            if plates:
                self.box(METALS[index], x0, y0, x1, y1)
        for index in range(first, last):
            cut = CUT_BETWEEN[(METALS[index], METALS[index + 1])]
            size, space, below, above = CUTS[cut]
            margin = max(below, above)
            self.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


# transistor kinds: contact-to-gate gap, source/drain implant, thick oxide
KINDS = {
    "nfet": (0.08, NSDM, False),
    "pfet": (0.08, PSDM, False),
    "nfet5": (0.06, NSDM, True),
}


class Row:
    """One diffusion strip of gate fingers.

    bars lists (first finger, finger count, side) poly bars that join runs of gates, side being
    "top" or "bottom". Each source/drain column gets licons, li and a 0.26 um met1 strip over the
    full finger width, so callers only add via1s onto the strips.
    """

    def __init__(self, d, x0, y0, kind, w, l, nf, bars):
        gap, implant, thick = KINDS[kind]
        if kind != "nfet5" and l >= 0.5:
            gap = 0.06
        self.d, self.w, self.l, self.nf = d, w, l, nf
        self.y0, self.y1 = y0, y0 + w
        pitch = l + 0.17 + 2 * gap
        self.pitch = pitch
        first = x0 + 0.06 + 0.085
        self.sd = [snap(first + i * pitch) for i in range(nf + 1)]
        self.gate = [snap(first + 0.085 + gap + i * pitch) for i in range(nf)]
        self.x0, self.x1 = x0, self.sd[-1] + 0.085 + 0.06

        d.box(DIFF, self.x0, y0, self.x1, y0 + w)
        d.box(implant, self.x0 - 0.125, y0 - 0.125, self.x1 + 0.125, y0 + w + 0.125)
        if thick:
            d.box(HVI, self.x0 - 0.185, y0 - 0.185, self.x1 + 0.185, y0 + w + 0.185)
            d.box(HVNTM, self.x0 - 0.185, y0 - 0.185, self.x1 + 0.185, y0 + w + 0.185)

        for x in self.sd:
            d.box(LI, x - 0.085, y0 - 0.02, x + 0.085, y0 + w + 0.02)
            d.box(M1, x - 0.13, y0, x + 0.13, y0 + w)
            d.cuts(LICON, x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.17)
            d.cuts(MCON, x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.19)

        # poly contacts keep 0.235 um from p+ diffusion, 0.19 um from n+
        lift = 0.045 if implant == PSDM else 0.0
        ends = {}
        self.bar = {}
        for first_finger, count, side in bars:
            bx0 = self.gate[first_finger]
            bx1 = self.gate[first_finger + count - 1] + l
            if bx1 - bx0 < 0.33:
                middle = (bx0 + bx1) / 2
                bx0, bx1 = middle - 0.165, middle + 0.165
            by = y0 + w + 0.11 + lift if side == "top" else y0 - 0.44 - lift
            d.box(POLY, bx0, by, bx1, by + 0.33)
            d.cuts(LICON, bx0 + 0.08, by + 0.08, bx1 - 0.08, by + 0.25, 0.17, 0.17)
            d.box(LI, bx0, by + 0.08, bx1, by + 0.25)
            d.cuts(MCON, bx0 + 0.06, by + 0.08, bx1 - 0.06, by + 0.25, 0.17, 0.19)
            d.box(M1, bx0, by + 0.05, bx1, by + 0.28)
            lo, hi = ends.get(side, (bx0, bx1))
            ends[side] = (min(lo, bx0), max(hi, bx1))
            for i in range(first_finger, first_finger + count):
                self.bar[i] = side
            self.bar[(first_finger, side)] = (bx0, bx1, by + 0.05, by + 0.28)
        for side, (lo, hi) in ends.items():
            by = y0 + w + 0.09 + lift if side == "top" else y0 - 0.46 - lift
            d.box(NPC, lo - 0.02, by, hi + 0.02, by + 0.37)

        for i, x in enumerate(self.gate):
            side = self.bar[i]
            top = y0 + w + 0.44 + lift if side == "top" else y0 + w + 0.13
            bottom = y0 - 0.44 - lift if side == "bottom" else y0 - 0.13
            d.box(POLY, x, bottom, x + l, top)

    def via1(self, columns, y0, y1):
        """via1s on the met1 strips of the given source/drain columns, between y0 and y1."""
        for i in columns:
            x = self.sd[i]
            self.d.cuts(VIA1, x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085, 0.15, 0.17)


def tap(d, x0, y0, x1, y1, kind="p"):
    """A substrate or well tie, contacted along its length up to met1."""
    d.box(TAP, x0, y0, x1, y1)
    d.box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.cuts(LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    d.box(LI, x0, y0, x1, y1)
    d.cuts(MCON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
    d.box(M1, x0, y0, x1, y1)


def ring(d, x0, y0, x1, y1, width=0.41, kind="p"):
    """A tie ring whose outer edge is the given rectangle."""
    tap(d, x0, y0, x1, y0 + width, kind)
    tap(d, x0, y1 - width, x1, y1, kind)
    tap(d, x0, y0 + width, x0 + width, y1 - width, kind)
    tap(d, x1 - width, y0 + width, x1, y1 - width, kind)


RES_SLOTS = {0.69: [0.0], 2.85: [-1.065, -0.355, 0.355, 1.065]}


def resistor(d, x, y, width, length):
    """A high-po resistor standing on its lower contact; x is its centre line, y the body's lower end.

    Returns the met1 rectangles of its lower and upper ends.
    """
    half = width / 2
    top = y + length
    d.box(POLYRES, x - half, y, x + half, top)
    d.box(POLY, x - half, y - 2.08, x + half, top + 2.08)
    d.box(RPM, x - max(half + 0.2, 0.635), y - 2.28, x + max(half + 0.2, 0.635), top + 2.28)
    d.box(PSDM, x - half - 0.11, y - 2.19, x + half + 0.11, top + 2.19)
    d.box(NPC, x - half - 0.095, y - 2.175, x + half + 0.095, top + 2.175)
    ends = []
    for lo, hi in ((y - 2.0, y), (top, top + 2.0)):
        for slot in RES_SLOTS[width]:
            d.box(LICON, x + slot - 0.095, lo, x + slot + 0.095, hi)
        d.box(LI, x - half, lo - 0.08, x + half, hi + 0.08)
        d.box(M1, x - half + 0.05, lo, x + half - 0.05, hi)
        d.cuts(MCON, x - half + 0.08, lo + 0.06, x + half - 0.08, hi - 0.06, 0.17, 0.19)
        ends.append((x - half + 0.05, lo, x + half - 0.05, hi))
    return ends


def mim(d, x0, y0, w, l):
    """cap_mim_m3_1 of w by l with its capm corner at (x0, y0): met3 below, met4 on top."""
    d.box(M3, x0 - 0.3, y0 - 0.3, x0 + w + 0.3, y0 + l + 0.3)
    d.box(CAPM, x0, y0, x0 + w, y0 + l)
    d.box(M4, x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)
    d.cuts(VIA3, x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2, 0.2, 0.2)


def via1_run(d, x0, y0, x1, y1, gaps=()):
    """via1s along a met1/met2 bus, skipping the x ranges in gaps."""
    edges = [x0] + [edge for gap in sorted(gaps) for edge in gap] + [x1]
    for left, right in zip(edges[::2], edges[1::2]):
        d.cuts(VIA1, left + 0.085, y0 + 0.085, right - 0.085, y1 - 0.085, 0.15, 0.17)


def draw_stage(d, x_left, ycs):
    """CS clusters under the CG rows, their straps, ties and the CG-gate MIMs.

    x_left is the outer edge of the stage's guard ring and ycs the bottom of the CS fingers.
    Returns the places that the quiet group and the ports connect to.
    """
    ycg = ycs + 7.3
    cg_pitch = CG_L + 0.29
    lo_x0 = x_left + 2.5
    lo_x1 = lo_x0 + 0.29 + CG_LO_FINGERS * cg_pitch
    hi_x0 = lo_x1 + 3.0
    hi_x1 = hi_x0 + 0.29 + CG_HI_FINGERS * cg_pitch
    x_right = hi_x1 + 2.5

    # CG rows
    sections = []
    for x0, x1, fingers in ((lo_x0, lo_x1, CG_LO_FINGERS), (hi_x0, hi_x1, CG_HI_FINGERS)):
        row = Row(d, x0, ycg, "nfet5", CG_W, CG_L, fingers, [(0, fingers, "top")])
        row.via1(range(0, fingers + 1, 2), ycg, ycg + 4.5)
        row.via1(range(1, fingers + 1, 2), ycg + 5.5, ycg + CG_W)
        sections.append((x0, x1))

    # CS clusters, each under its share of CG; two of them carry a pair of reference fingers
    cs_per_cluster = 8
    clusters = [(lo_x0, lo_x1, CS_LO_FINGERS // cs_per_cluster), (hi_x0, hi_x1, CS_HI_FINGERS // cs_per_cluster)]
    ref_at = {(0, 7), (1, 2)}
    ref_drains, extents = [], []
    cs_pitch = CS_L + 0.33
    for section, (x0, x1, count) in enumerate(clusters):
        step = (x1 - x0) / count
        for i in range(count):
            has_ref = (section, i) in ref_at
            fingers = cs_per_cluster + (2 if has_ref else 0)
            width = 0.29 + fingers * cs_pitch
            cx = snap(x0 + (i + 0.5) * step - width / 2)
            if has_ref:
                half = cs_per_cluster // 2
                bars = [(0, half, "bottom"), (half, 2, "top"), (half + 2, half, "bottom")]
            else:
                bars = [(0, fingers, "bottom")]
            row = Row(d, cx, ycs, "nfet", CS_W, CS_L, fingers, bars)
            drains = list(range(1, fingers + 1, 2))
            row.via1(range(0, fingers + 1, 2), ycs, ycs + 2.2)
            if has_ref:
                xd = row.sd[cs_per_cluster // 2 + 1]
                drains.remove(cs_per_cluster // 2 + 1)
                d.box(M1, xd - 0.13, ycs - 3.4, xd + 0.13, ycs + CS_W + 0.39)
                ref_drains.append(xd)
            row.via1(drains, ycs + 2.8, ycs + CS_W)
            extents.append((row.x0, row.x1))

    # substrate ties between the clusters and between the rows, and the stage's ring
    ends = [lo_x0 - 1.0] + [(a[1] + b[0]) / 2 - 0.25 for a, b in zip(extents, extents[1:])] + [hi_x1 - 0.5]
    for x in ends:
        x = snap(x)
        tap(d, x, ycs, x + 0.5, ycs + 6.0)
        d.cuts(VIA1, x + 0.175, ycs + 0.085, x + 0.325, ycs + 2.2 - 0.085, 0.15, 0.17)
    tap(d, x_left + 0.5, ycs + 6.0, x_right - 0.5, ycs + 6.5)
    y_ring0, y_ring1 = ycs - 6.2, ycg + 13.1
    tap(d, x_left, y_ring0, x_right, y_ring0 + 2.2)
    tap(d, x_left, y_ring1 - 0.5, x_right, y_ring1)
    tap(d, x_left, y_ring0 + 2.2, x_left + 0.5, y_ring1 - 0.5)
    tap(d, x_right - 0.5, y_ring0 + 2.2, x_right, y_ring1 - 0.5)
    d.stack(x_left + 0.1, y_ring0 + 0.1, x_right - 0.1, y_ring0 + 2.1, M1, M5)

    # CS gate bus, with gaps where the reference drains drop to their track
    gaps = [(x - 0.43, x + 0.43) for x in ref_drains]
    bus_x0, bus_x1 = lo_x0 - 1.5, hi_x1
    edges = [bus_x0] + [edge for gap in sorted(gaps) for edge in gap] + [bus_x1]
    for left, right in zip(edges[::2], edges[1::2]):
        d.box(M1, left, ycs - 2.4, right, ycs - 0.16)
    d.box(M2, bus_x0, ycs - 2.4, bus_x1, ycs - 0.8)
    via1_run(d, bus_x0, ycs - 2.4, bus_x1, ycs - 0.8, gaps)
    d.box(M1, x_left + 1.0, ycs - 3.4, max(ref_drains) + 0.13, ycs - 3.0)
    d.stack(x_left + 1.0, ycs - 3.4, x_left + 1.6, ycs - 3.0, M1, M2)

    # source plate up to the vss strap, CS drain to CG source plates, CG drain plates
    d.stack(lo_x0 - 1.5, ycs, hi_x1, ycs + 2.2, M2, M5)
    for x0, x1 in sections:
        d.stack(x0, ycs + 2.8, x1, ycg + 4.5, M2, M2)
        d.stack(x0, ycs + 3.0, x1, ycg + 4.3, M2, M3)
    d.stack(lo_x0, ycg + 5.5, hi_x1, ycg + CG_W, M2, M5)

    # CG gate buses; met4 runs on up into the MIM top plates
    mims = []
    for (x0, x1), mim_x in zip(sections, (lo_x0 + 20.0, hi_x1 - 20.0 - CG_MIM)):
        d.box(M1, x0, ycg + CG_W + 0.16, x1, ycg + 12.0)
        d.stack(x0, ycg + 10.5, x1, ycg + 12.0, M1, M4)
        d.box(M4, x0, ycg + 10.5, x1, ycg + 14.2)
        mim(d, mim_x, ycg + 14.0, CG_MIM, CG_MIM)
        mims.append(mim_x)

    # MIM bottom plates reach the vss strap down bands outside the ring
    mim_top = ycg + 14.0 + CG_MIM
    for band_x0, mim_x in ((x_left - 6.0, mims[0]), (x_right + 1.0, mims[1])):
        band_x1 = band_x0 + 5.0
        d.box(M3, band_x0, ycs - 16.0, band_x1, mim_top + 0.3)
        d.box(M3, min(band_x0, mim_x), mim_top - CG_MIM - 0.3, max(band_x1, mim_x + CG_MIM), mim_top + 0.3)
        d.stack(band_x0, y_ring0, band_x1, ycs + 2.2, M3, M5)
    d.box(M3, x_left - 6.0, y_ring0 + 0.1, x_right + 6.0, y_ring0 + 2.1)

    # vss and drain straps on met5; the drain leaves upwards between the MIMs
    d.box(M5, x_left - 6.0, ycs - 16.0, x_right + 6.0, ycs + 2.2)
    d.box(M5, lo_x0, ycs + 3.8, hi_x1, ycg + 13.0)
    centre = (lo_x0 + hi_x1) / 2
    d.box(M5, centre - 50.0, ycg + 13.0, centre + 50.0, mim_top + 2.0)

    return dict(x_right=x_right, ycg=ycg, mim_top=mim_top, centre=centre, lo_x0=lo_x0, hi_x1=hi_x1,
                mims=mims, y_bottom=ycs - 16.0)


class Spine:
    """Vertical met3 tracks, one a net, that join the quiet group's channels."""

    def __init__(self, d, x_right, nets, pitch=1.0):
        self.d = d
        self.x = {net: x_right - i * pitch for i, net in enumerate(nets)}
        self.span = {}
        self.done = {}

    def reach(self, net, y):
        lo, hi = self.span.get(net, (y, y))
        self.span[net] = (min(lo, y), max(hi, y))

    def hook(self, net, x_from, y, layer=M2):
        """A horizontal wire from x_from to the net's track, centred on y, with its cuts at the track."""
        x = self.x[net]
        half = {M2: 0.25, M4: 0.3, M5: 0.8}[layer]
        self.d.box(layer, x_from, y - half, x, y + half)
        self.d.box(layer, x - max(0.25, half), y - half, x + max(0.25, half), y + half)
        self.reach(net, y - half)
        self.reach(net, y + half)
        # a hook whose metal overlaps one already cut needs no cuts of its own
        if any(abs(y - y_done) < 2 * half for y_done in self.done.setdefault((net, layer), [])):
            return
        self.done[(net, layer)].append(y)
        if layer == M2:
            self.d.stack(x - 0.25, y - half, x + 0.25, y + half, M2, M3)
        elif layer == M5:
            self.d.box(M4, x - 0.6, y - 0.6, x + 0.6, y + 0.6)
            self.d.cuts(VIA4, x - 0.4, y - 0.4, x + 0.4, y + 0.4, 0.8, 0.8)
            self.d.box(M3, x - 0.25, y - 0.3, x + 0.25, y + 0.3)
            self.d.cuts(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1, 0.2, 0.2)
        else:
            self.d.box(M3, x - 0.25, y - 0.3, x + 0.25, y + 0.3)
            self.d.cuts(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1, 0.2, 0.2)

    def finish(self):
        for net, (lo, hi) in self.span.items():
            x = self.x[net]
            self.d.box(M3, x - 0.25, lo, x + 0.25, hi)


class Channel:
    """Horizontal met2 tracks, one a net, that met1 stubs drop onto."""

    def __init__(self, d, y0, nets, pitch=0.8):
        self.d = d
        self.y = {net: y0 + 0.4 + i * pitch for i, net in enumerate(nets)}
        self.y1 = y0 + 0.4 + len(nets) * pitch
        self.span = {}

    def drop(self, net, x, y_from, width=0.26):
        y = self.y[net]
        self.d.box(M1, x - width / 2, min(y_from, y - 0.2), x + width / 2, max(y_from, y + 0.2))
        self.d.cuts(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075, 0.15, 0.17)
        lo, hi = self.span.get(net, (x, x))
        self.span[net] = (min(lo, x - 0.2), max(hi, x + 0.2))

    def finish(self, spine):
        for net, (lo, hi) in self.span.items():
            y = self.y[net]
            self.d.box(M2, lo, y - 0.2, hi, y + 0.2)
            if spine is not None and net in spine.x:
                spine.hook(net, hi, y)


def draw_row(d, x0, y0, kind, islands, sd_channel, gate_channel, gap=1.6):
    """Devices side by side on one baseline, gate bars on top, a well or substrate tie in every gap.

    Each island is (finger width, L, columns, gates): the source/drain net of every column and
    the gate net of every finger. Every column drops to sd_channel below and every bar rises to
    gate_channel above. Returns the right edge of the row.
    """
    tie, rail = ("n", "vdd") if kind == "pfet" else ("p", "vss")
    x = x0
    for island in islands + [None]:
        tap(d, x - 1.05, y0, x - 0.55, y0 + 2.0, tie)
        sd_channel.drop(rail, x - 0.8, y0 + 1.0)
        if island is None:
            break
        w, l, columns, gates = island
        bars, start = [], 0
        for i in range(1, len(gates) + 1):
            if i == len(gates) or gates[i] != gates[start]:
                bars.append((start, i - start, "top"))
                start = i
        row = Row(d, x, y0, kind, w, l, len(gates), bars)
        for net, xs in zip(columns, row.sd):
            sd_channel.drop(net, xs, y0 + w / 2)
        for first, count, _ in bars:
            bx0, bx1, by0, by1 = row.bar[(first, "top")]
            gate_channel.drop(gates[first], (bx0 + bx1) / 2, by0, width=min(0.26, bx1 - bx0))
        x = row.x1 + gap
    return x - gap + 1.05


# quiet group: islands of (finger width, L, source/drain net of each column, gate net of each finger)
def alternate(first, second, fingers):
    return [first if i % 2 == 0 else second for i in range(fingers + 1)]


def follower_block():
    """XMdet and XMrep in pairs of fingers, ABBA ABBA, with a shorted dummy at each end."""
    columns, gates = ["vdd", "vdd"], ["vdd"]
    for unit in "ABBAABBA":
        source, gate = ("det", "fg") if unit == "A" else ("rep", "fr")
        columns += [source, "vdd"]
        gates += [gate, gate]
    columns.append("vdd")
    gates.append("vdd")
    return (5.0, 0.15, columns, gates)


NFET_ROW = [
    follower_block(),
    (7.5, 0.5, ["det", "vss"], ["ibias"]),                    # XMdet_sink
    (5.0, 0.5, ["ibias", "vss"], ["ibias"]),                  # XMib
    (5.0, 0.5, ["pd", "vss"], ["ibias"]),                     # XMsink
    (7.5, 0.5, ["rep", "vss"], ["ibias"]),                    # XMrep_sink
    (1.0, 0.15, ["range_hi_b", "vss"], ["range_hi"]),         # XMinv_n
    (CG_SWITCH_N_W, 0.15, ["cg_hi", "vss"], ["range_hi_b"]),  # XMcg_n
]

MIRROR_ROW = [
    (10.0, 0.5, ["vdd", "vdd"], ["vdd"]),
    (10.0, 0.5, ["vdd", "pd"], ["pd"]),                        # XMpd
    (5.0, 0.5, alternate("vdd", "vb_drv", 4), ["pd"] * 4),     # XMdrv
    (2.0, 0.5, ["vdd", "vref"], ["pd"]),                       # XMq_lo
    (8.0, 0.5, alternate("vdd", "q_hi", 2), ["pd"] * 2),       # XMq_hi
    (10.0, 0.5, alternate("vdd", "tail", 5), ["pd"] * 5),      # XMtail_lo
    (10.0, 0.5, alternate("vdd", "tail_hi", 9), ["pd"] * 9),   # XMtail_hi
    (10.0, 0.5, ["vdd", "vdd"], ["vdd"]),
]

SWITCH_ROW = [
    (5.0, 0.15, ["q_hi", "vref"], ["range_hi_b"]),                     # XMq_sw
    (5.0, 0.15, alternate("tail_hi", "tail", 4), ["range_hi_b"] * 4),  # XMtail_sw
    (2.0, 0.15, ["vdd", "range_hi_b"], ["range_hi"]),                  # XMinv_p
    (CG_SWITCH_P_W, 0.15, ["vdd", "cg_hi"], ["range_hi_b"]),           # XMcg_p
    (10.0, 0.15, ["vdd", "vdd"], ["vdd"]),
    (10.0, 0.15, alternate("tail", "vss", 4), ["det"] * 4),            # XMpair_det, first half
    (5.0, 0.15, alternate("tail", "vref", 2), ["rep"] * 2),            # XMpair_rep
    (10.0, 0.15, alternate("tail", "vss", 4), ["det"] * 4),            # XMpair_det, second half
    (10.0, 0.15, ["vdd", "vdd"], ["vdd"]),
]

# quiet MIMs in rows, each (net of the top plate, side), bottom plates on vss
QUIET_MIMS = [[("vfb", 30.0), ("det", 22.0)], [("rep", 22.0), ("vref", 39.0)]]
DET_MIM = 10.0
R_DIVIDER_TOP, R_DIVIDER_BOTTOM, R_FOLLOWER, R_FEED = 73.0, 137.0, 5.26, 1.37


def draw_quiet(d, spine, x0, y0):
    """Detector and bias generator: resistor column, three device rows with their channels, MIMs.

    x0, y0 is the lower left corner of the group's tie ring. Returns the ring's upper right corner.
    """
    # divider resistors stand in the left column, follower resistors beside them
    base = y0 + 11.0
    xr = [x0 + 2.0, x0 + 4.5, x0 + 7.0, x0 + 9.5]
    bottom_res = resistor(d, xr[0], base, 0.69, R_DIVIDER_BOTTOM)
    top_res = resistor(d, xr[1], base, 0.69, R_DIVIDER_TOP)
    det_res = resistor(d, xr[2], base, 0.69, R_FOLLOWER)
    rep_res = resistor(d, xr[3], base, 0.69, R_FOLLOWER)

    # nfet row between its source/drain channel and its gate channel
    n_sd = Channel(d, y0 + 1.0, ["vss", "vdd", "vfb", "det", "rep", "ibias", "pd", "range_hi_b", "cg_hi"])
    yn = n_sd.y1 + 0.8
    n_gate = Channel(d, yn + 11.4, ["vdd", "fg", "fr", "ibias", "range_hi", "range_hi_b"])
    x_rows = x0 + 13.0
    n_end = draw_row(d, x_rows, yn, "nfet", NFET_ROW, n_sd, n_gate)
    for (x, lo, x1, hi), net in ((bottom_res[0], "vfb"), (top_res[0], "vfb"), (det_res[0], "vfb"), (rep_res[0], "vfb")):
        n_sd.drop(net, (x + x1) / 2, (lo + hi) / 2)
    n_gate.drop("fg", (det_res[1][0] + det_res[1][2]) / 2, det_res[1][1] + 1.0)
    n_gate.drop("fr", (rep_res[1][0] + rep_res[1][2]) / 2, rep_res[1][1] + 1.0)

    # pfet rows in one well: the mirror, then the switches and the pair
    p1_sd = Channel(d, n_gate.y1 + 1.6, ["vdd", "pd", "vb_drv", "vref", "q_hi", "tail", "tail_hi"])
    yp1 = p1_sd.y1 + 0.8
    p1_gate = Channel(d, yp1 + 10.8, ["vdd", "pd"])
    p2_sd = Channel(d, p1_gate.y1 + 0.4, ["vdd", "vss", "vref", "q_hi", "tail", "tail_hi", "range_hi_b", "cg_hi"])
    yp2 = p2_sd.y1 + 0.8
    p2_gate = Channel(d, yp2 + 10.8, ["vdd", "det", "rep", "range_hi", "range_hi_b"])
    p1_end = draw_row(d, x_rows, yp1, "pfet", MIRROR_ROW, p1_sd, p1_gate)
    p2_end = draw_row(d, x_rows, yp2, "pfet", SWITCH_ROW, p2_sd, p2_gate)
    d.box(NWELL, x_rows - 2.0, p1_sd.y1 - 0.6, max(p1_end, p2_end) + 1.0, p2_gate.y1 - 0.4)

    # feed resistor and follower coupling MIM sit by the pa_gate entry
    x_cdet = n_end + 3.0
    mim(d, x_cdet, yn + 0.3, DET_MIM, DET_MIM)
    d.box(M3, x_cdet + 1.7, yn + DET_MIM, x_cdet + 2.9, yn + DET_MIM + 1.4)
    d.stack(x_cdet + 2.0, yn + DET_MIM + 0.7, x_cdet + 2.6, yn + DET_MIM + 1.3, M1, M3)
    n_gate.drop("fg", x_cdet + 2.3, yn + DET_MIM + 1.0)
    spine.hook("pa_gate", x_cdet + 5.0, yn + 5.3, layer=M4)
    x_feed = x_cdet + DET_MIM + 3.5
    feed = resistor(d, x_feed, yn + 2.5, 2.85, R_FEED)
    for (x, lo, x1, hi), net in zip(feed, ("vref", "pa_gate")):
        d.stack(x, lo, x1, hi, M1, M2)
        spine.hook(net, x1 - 0.5, (lo + hi) / 2)
    x1_ring = x_feed + 4.0

    # quiet MIMs above the rows on one vss plate, in rows; each top plate reaches the spine on met5
    y = p2_gate.y1 + 3.0
    x_plate0 = x0 + 1.5
    mim_right = x_plate0
    for row in QUIET_MIMS:
        x = x_plate0
        for i, (net, side) in enumerate(row):
            mim(d, x, y, side, side)
            lane = y + side - 1.6 - 3.6 * i
            d.cuts(VIA4, x + side / 2 - 0.6, lane - 0.6, x + side / 2 + 0.6, lane + 0.6, 0.8, 0.8)
            spine.hook(net, x + side / 2 - 0.8, lane, layer=M5)
            x += side + 3.0
        mim_right = max(mim_right, x - 3.0)
        y += max(side for _, side in row) + 3.0
    y_sheet = y - 3.0
    d.box(M3, x0, p2_gate.y1 + 2.7, mim_right + 0.3, y_sheet + 0.3)
    d.stack(x0, p2_gate.y1 + 2.7, x0 + 0.5, y_sheet + 0.3, M1, M3)

    # the divider's far ends: vss into the plate, vdd out to the spine
    x, lo, x1, hi = bottom_res[1]
    d.stack(x, lo, x1, hi, M1, M3)
    d.box(M3, x0, lo, x1, hi)
    d.stack(x0, lo, x0 + 0.5, hi, M1, M3)
    x, lo, x1, hi = top_res[1]
    d.stack(x, lo, x1, hi, M1, M2)
    spine.hook("vdd", x1 - 0.5, (lo + hi) / 2)
    y_top = max(y_sheet + 40.0, bottom_res[1][3] + 2.0)

    # tie ring, and the channels out to the spine
    x1_ring = max(x1_ring, mim_right + 2.0)
    ring(d, x0, y0, x1_ring, y_top, width=0.5)
    d.stack(x1_ring - 0.5, yn + 7.75, x1_ring, yn + 8.25, M1, M2)
    spine.hook("vss", x1_ring - 0.5, yn + 8.0)
    for channel in (n_sd, n_gate, p1_sd, p1_gate, p2_sd, p2_gate):
        channel.finish(spine)
    return x1_ring, y_top


SPINE = ["pa_gate", "vref", "det", "rep", "vfb", "ibias", "pd", "vb_drv", "q_hi", "tail", "tail_hi",
         "range_hi_b", "range_hi", "cg_hi", "vdd"]


def main(path):
    d = Drawing("pa_core")
    ycs = 20.0
    stage = draw_stage(d, 0.0, ycs)
    spine = Spine(d, -9.0, SPINE)
    spine.x["vss"] = -3.5

    # stage to spine: CS gate and reference on met2, vdd_pa from the CG gate bus on met4
    spine.hook("pa_gate", 1.5, ycs - 1.6)
    spine.hook("vref", 1.6, ycs - 3.3)
    spine.hook("vdd", stage["lo_x0"] + 1.0, stage["ycg"] + 12.0, layer=M4)

    x0_quiet = spine.x["vdd"] - 2.0 - 70.0
    x1_quiet, y1_quiet = draw_quiet(d, spine, x0_quiet, stage["y_bottom"])

    # cg_hi climbs the spine and crosses above the MIMs to the high-range MIM's top plate
    y_cg = stage["mim_top"] + 3.0
    x_cg = stage["mims"][1] + CG_MIM / 2
    spine.hook("cg_hi", x_cg, y_cg, layer=M4)
    d.box(M4, x_cg - 2.0, stage["mim_top"] - 2.0, x_cg + 2.0, y_cg)

    # ports: control pins at the lower edge of the spine, supplies and drain on their straps
    for net in ("pa_gate", "ibias", "range_hi", "range_hi_b", "vb_drv"):
        spine.reach(net, stage["y_bottom"])
        d.label(M3, net, spine.x[net], stage["y_bottom"] + 0.5)
    spine.finish()
    d.label(M5, "vss_pa", stage["centre"], stage["y_bottom"] + 1.0)
    d.label(M5, "drain", stage["centre"], stage["mim_top"] + 1.0)
    d.label(M4, "vdd_pa", stage["mims"][0] + CG_MIM / 2, stage["mim_top"] - 1.0)

    path.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library()
    lib.add(d.cell)
    lib.write_gds(str(path))


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds"))
