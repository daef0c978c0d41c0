"""Rows of fingers, ties, MIMs, resistors and met2/met3 channels, shared by the drawn blocks."""

import gdstk


# grid and layers
GRID = 0.005
NWELL, DIFF, TAP, POLY, POLYRES, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (66, 44)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, VIA4, M5 = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
HVI, RPM, CAPM, NSDM, PSDM, NPC, HVNTM, LVTN = (75, 20), (86, 20), (89, 44), (93, 44), (94, 20), (95, 20), (125, 20), (125, 44)
METALS = [LI, M1, M2, M3, M4, M5]

# cut size, spacing, and the margin kept inside the plates above and below
CUTS = {
    MCON: (0.17, 0.19, 0.06),
    VIA1: (0.15, 0.17, 0.085),
    VIA2: (0.20, 0.20, 0.085),
    VIA3: (0.20, 0.20, 0.09),
    VIA4: (0.80, 0.80, 0.31),
}
CUT_ABOVE = {LI: MCON, M1: VIA1, M2: VIA2, M3: VIA3, M4: VIA4}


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

    def place(self, other, dx=0.0, dy=0.0, mirror_x=False, mirror_y=False):
        """Copies another drawing's shapes in, mirrored about its own axes first, then moved."""
        for polygon in other.cell.polygons:
            polygon = polygon.copy()
            if mirror_x:
                polygon.mirror((0, 0), (0, 1))
            if mirror_y:
                polygon.mirror((0, 0), (1, 0))
            polygon.translate(snap(dx), snap(dy))
            self.cell.add(polygon)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=5))
        self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many cuts as fit in the rectangle, centred in it."""
        pitch = size + space
        nx = max(0, int((x1 - x0 + space + 1e-6) // pitch))
        ny = max(0, int((y1 - y0 + space + 1e-6) // pitch))
        sx = snap((x0 + x1 - (nx * pitch - space)) / 2)
        sy = snap((y0 + y1 - (ny * pitch - space)) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def stack(self, x0, y0, x1, y1, bottom, top, tile=None):
        """Plates on every metal from bottom to top over one rectangle, with the cuts between them.

        With a tile size the cuts go in separate blocks of that pitch, 2 um apart. Magic's resistance
        extraction takes one unbroken array of cuts as a single contact at its centre, so a long
        strap drawn with one array reaches its upper metal there only.
        """
        first, last = METALS.index(bottom), METALS.index(top)
        for layer in METALS[first:last + 1]:
            self.box(layer, x0, y0, x1, y1)
        blocks = [(x0, y0, x1, y1)]
        if tile:
            xs = [x0 + i * tile for i in range(max(1, round((x1 - x0) / tile)))] + [x1]
            ys = [y0 + i * tile for i in range(max(1, round((y1 - y0) / tile)))] + [y1]
            blocks = [(xa, ya, xb - (2.0 if xb < x1 else 0.0), yb - (2.0 if yb < y1 else 0.0))
                      for xa, xb in zip(xs, xs[1:]) for ya, yb in zip(ys, ys[1:])]
        for layer in METALS[first:last]:
            cut = CUT_ABOVE[layer]
            size, space, margin = CUTS[cut]
            for bx0, by0, bx1, by1 in blocks:
                self.cuts(cut, bx0 + margin, by0 + margin, bx1 - margin, by1 - margin, size, space)


# contact-to-gate gap, source/drain implant and thick-oxide markers of each kind
KINDS = {
    "nfet": (0.08, NSDM, ()),
    "pfet": (0.08, PSDM, ()),
    "nfet5": (0.06, NSDM, (HVI, HVNTM)),
    "pfet5": (0.06, PSDM, (HVI,)),
    "pfetlvt": (0.08, PSDM, (LVTN,)),
}


class Row:
    """One diffusion strip of gate fingers.

    bars lists (first finger, finger count, side) poly bars that join runs of gates on the "top"
    or "bottom" side. Every source/drain column gets licons and li over the full finger width, and
    a 0.26 um met1 strip over the span that strips gives for even and for odd columns (the full
    width by default), so callers only add via1s onto the strips.
    """

    def __init__(self, d, x0, y0, kind, w, l, nf, bars, strips=None, wide=False):
        gap, implant, markers = KINDS[kind]
        if l >= 0.5:
            gap = 0.06
        self.d = d
        self.kind = kind
        # with wide, every even column carries three columns of licons
        half = [0.425 if wide and i % 2 == 0 else 0.085 for i in range(nf + 1)]
        self.sd, self.gate = [snap(x0 + 0.06 + half[0])], []
        for i in range(nf):
            self.gate.append(snap(self.sd[i] + half[i] + gap))
            self.sd.append(snap(self.gate[i] + l + gap + half[i + 1]))
        self.x0, self.x1 = x0, self.sd[-1] + half[-1] + 0.06

        d.box(DIFF, self.x0, y0, self.x1, y0 + w)
        d.box(implant, self.x0 - 0.125, y0 - 0.125, self.x1 + 0.125, y0 + w + 0.125)
        for marker in markers:
            d.box(marker, self.x0 - 0.185, y0 - 0.185, self.x1 + 0.185, y0 + w + 0.185)

        spans = strips or ((0.0, w), (0.0, w))
        for i, x in enumerate(self.sd):
            lo, hi = spans[i % 2]
            h = half[i]
            d.box(LI, x - h, y0 - 0.02, x + h, y0 + w + 0.02)
            d.box(M1, x - h - 0.045, y0 + lo, x + h + 0.045, y0 + hi)
            d.cuts(LICON, x - h, y0 + 0.06, x + h, y0 + w - 0.06, 0.17, 0.17)
            d.cuts(MCON, x - h, y0 + lo + 0.06, x + h, y0 + hi - 0.06, 0.17, 0.19)

        # poly contacts keep 0.235 um from p+ diffusion against 0.19 um from n+
        lift = 0.045 if implant == PSDM else 0.0
        ends = {}
        self.bar = {}
        side_of = {}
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
                side_of[i] = side
            self.bar[first_finger] = (bx0, bx1, by + 0.05, by + 0.28)
        for side, (lo, hi) in ends.items():
            by = y0 + w + 0.09 + lift if side == "top" else y0 - 0.46 - lift
            d.box(NPC, lo - 0.02, by, hi + 0.02, by + 0.37)

        for i, x in enumerate(self.gate):
            top = y0 + w + 0.44 + lift if side_of[i] == "top" else y0 + w + 0.13
            bottom = y0 - 0.44 - lift if side_of[i] == "bottom" else y0 - 0.13
            d.box(POLY, x, bottom, x + l, top)

    def via1(self, columns, y0, y1):
        """via1s on the met1 strips of the given source/drain columns, between y0 and y1."""
        for i in columns:
            x = self.sd[i]
            self.d.cuts(VIA1, x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085, 0.15, 0.17)


def tap(d, x0, y0, x1, y1, kind="p", metal=True):
    """A substrate or well tie, contacted along its length up to li, and to met1 unless metal is False."""
    d.box(TAP, x0, y0, x1, y1)
    d.box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.cuts(LICON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    d.box(LI, x0, y0, x1, y1)
    if metal:
        d.cuts(MCON, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
        d.box(M1, x0, y0, x1, y1)


def ring(d, x0, y0, x1, y1, width=0.5):
    """A substrate tie ring whose outer edge is the given rectangle."""
    tap(d, x0, y0, x1, y0 + width)
    tap(d, x0, y1 - width, x1, y1)
    tap(d, x0, y0 + width, x0 + width, y1 - width)
    tap(d, x1 - width, y0 + width, x1, y1 - width)


RES_SLOTS = {0.69: [0.0], 5.73: [-2.485, -1.775, -1.065, -0.355, 0.355, 1.065, 1.775, 2.485]}


def resistor(d, x, y, width, length):
    """A high-po resistor standing on its lower contact; x is its centre line, y the body's lower end.

    Magic reads the body as the poly.res marker, so the marker is drawn exactly as long as the
    schematic's l. Returns the met1 rectangles of the lower and upper ends.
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


def poly_resistor(d, x, y, width, length):
    """A generic n+ poly resistor (res_generic_po), drawn as resistor() draws a high-po one.

    Magic reads poly under the poly.res marker with no rpm as this device, and takes w and l from
    the marker. Returns the met1 rectangles of the lower and upper ends.
    """
    half = width / 2
    top = y + length
    d.box(POLYRES, x - half, y, x + half, top)
    d.box(POLY, x - half, y - 0.62, x + half, top + 0.62)
    ends = []
    for lo, hi in ((y - 0.5, y - 0.17), (top + 0.17, top + 0.5)):
        d.box(NPC, x - half - 0.1, lo - 0.12, x + half + 0.1, hi + 0.12)
        d.cuts(LICON, x - half + 0.08, lo + 0.08, x + half - 0.08, hi - 0.08, 0.17, 0.17)
        d.box(LI, x - half, lo, x + half, hi)
        d.cuts(MCON, x - half + 0.08, lo, x + half - 0.08, hi, 0.17, 0.19)
        d.box(M1, x - half + 0.05, lo, x + half - 0.05, hi)
        ends.append((x - half + 0.05, lo, x + half - 0.05, hi))
    return ends


def mim(d, x0, y0, side, height=None):
    """A cap_mim_m3_1 with its capm corner at (x0, y0), square unless a height is given: met3 below, met4 on top."""
    height = height or side
    d.box(M3, x0 - 0.3, y0 - 0.3, x0 + side + 0.3, y0 + height + 0.3)
    d.box(CAPM, x0, y0, x0 + side, y0 + height)
    d.box(M4, x0 + 0.1, y0 + 0.1, x0 + side - 0.1, y0 + height - 0.1)
    d.cuts(VIA3, x0 + 0.2, y0 + 0.2, x0 + side - 0.2, y0 + height - 0.2, 0.2, 0.2)


def split(total, parts):
    return [total // parts + (1 if i < total % parts else 0) for i in range(parts)]



class Spine:
    """Vertical met3 tracks, one a net, that join the quiet group's channels to each other and the stage."""

    def __init__(self, d, x_right, nets, band, pitch=1.0):
        self.d = d
        self.x = {net: x_right - i * pitch for i, net in enumerate(nets)}
        self.x["vss"] = band
        self.span = {}
        self.done = {}
        self.wires = []

    def reach(self, net, y):
        lo, hi = self.span.get(net, (y, y))
        self.span[net] = (min(lo, y), max(hi, y))

    def hook(self, net, x_from, y, layer=M2):
        """A horizontal wire from x_from to the net's track, centred on y, with its cuts at the track."""
        x = self.x[net]
        half = {M2: 0.25, M4: 0.3, M5: 0.8}[layer]
        space = {M2: 0.14, M4: 0.3, M5: 1.6}[layer]
        x0, x1 = min(x_from, x) - 0.6, max(x_from, x) + 0.6
        for other, other_layer, ox0, ox1, oy in self.wires:
            if other != net and other_layer == layer and x0 < ox1 and ox0 < x1 and abs(y - oy) < 2 * half + space:
                raise ValueError(f"hooks of {net} and {other} meet at y = {y:.2f}")
        self.wires.append((net, layer, x0, x1, y))
        self.d.box(layer, x_from, y - half, x, y + half)
        self.d.box(layer, x - max(0.25, half), y - half, x + max(0.25, half), y + half)
        self.reach(net, y - half)
        self.reach(net, y + half)
        # cuts of two hooks whose metal overlaps would clash, and one set joins them anyway
        if any(abs(y - y_done) < 2 * half for y_done in self.done.setdefault((net, layer), [])):
            return
        self.done[(net, layer)].append(y)
        if layer == M2:
            self.d.stack(x - 0.25, y - half, x + 0.25, y + half, M2, M3)
            return
        if layer == M5:
            self.d.box(M4, x - 0.6, y - 0.6, x + 0.6, y + 0.6)
            self.d.cuts(VIA4, x - 0.4, y - 0.4, x + 0.4, y + 0.4, 0.8, 0.8)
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
            if net in spine.x:
                spine.hook(net, hi, y)


def draw_row(d, x0, y0, kind, islands, sd_channel, gate_channel, gap=1.6):
    """Devices side by side on one baseline, gate bars on top, a well or substrate tie in every gap.

    Each island is (finger width, L, columns, gates, kind): the source/drain net of every column,
    the gate net of every finger, and its own kind or None for the row's. Every column drops to
    sd_channel below and every bar rises to gate_channel above. Returns the right edge of the row.
    """
    tie, rail = ("n", "vdd") if kind.startswith("pfet") else ("p", "vss")
    x = x0
    for island in islands + [None]:
        tap(d, x - 1.05, y0, x - 0.55, y0 + 2.0, tie)
        sd_channel.drop(rail, x - 0.8, y0 + 1.0)
        if island is None:
            return x - gap + 1.05
        w, l, columns, gates, own_kind = island
        bars, start = [], 0
        for i in range(1, len(gates) + 1):
            if i == len(gates) or gates[i] != gates[start]:
                bars.append((start, i - start, "top"))
                start = i
        row = Row(d, x, y0, own_kind or kind, w, l, len(gates), bars)
        for net, x_column in zip(columns, row.sd):
            sd_channel.drop(net, x_column, y0 + w / 2)
        for first, _, _ in bars:
            bx0, bx1, by0, _ = row.bar[first]
            gate_channel.drop(gates[first], (bx0 + bx1) / 2, by0)
        x = row.x1 + gap


def device(size, source, drain, gate, kind=None):
    """An island of one transistor, its source on the outer columns."""
    w, l, fingers = size
    return (w, l, [source if i % 2 == 0 else drain for i in range(fingers + 1)], [gate] * fingers, kind)


def dummy(w, l, rail):
    return (w, l, [rail, rail], [rail], None)



def write(drawing, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    library.add(drawing.cell)
    library.write_gds(str(path))
