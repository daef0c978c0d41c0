"""Layout of pa_core: the output stage, the envelope detector and the adaptive bias, drawn with gdstk."""

import pathlib
import sys

from layout.rows import (
    Channel, Drawing, HVI, M1, M2, M3, M4, M5, MCON, NWELL, Row, Spine, VIA1, VIA2, VIA3, VIA4,
    device, draw_row, dummy, mim, resistor, ring, snap, split, tap, write,
)

# transistor sizes from cells/*.spice, as (finger width, L, fingers)
CS_LO = (5.0, 0.15, 160)          # XMcs_lo
CS_HI = (5.0, 0.15, 80)           # XMcs_hi
CG_LO = (10.0, 0.5, 8 * 62)       # XMcg_lo1 to XMcg_lo8
CG_HI = (10.0, 0.5, 4 * 62)       # XMcg_hi1 to XMcg_hi4
CG_SWITCH_P = (10.0, 0.5, 4)      # XMcg_p, thick oxide
CG_SWITCH_N = (8.0, 0.5, 1)       # XMcg_n, thick oxide
REF = (5.0, 0.15, 6)              # XMref
REF_LO = (5.0, 0.15, 15)          # XMref_lo
REF_SWITCH = (10.0, 0.5, 2)       # XMref_sw, thick oxide
REF_CASCODE = (10.0, 0.5, 10)     # XMref_cg, thick oxide
SENSE = (5.0, 0.5, 8)             # XMsense, low threshold
SENSE_COPY = (5.0, 0.5, 4)        # XMsense_copy, low threshold
FOLD = (5.0, 0.5, 4)              # XMfold
FOLD_SINK = (5.0, 0.5, 7)         # XMfold_sink
FOLLOWER = (5.0, 0.15, 8)         # XMdet and XMrep, each
FOLLOWER_SINK = (5.0, 1.0, 3)     # XMdet_sink and XMrep_sink, each
DIVIDER_FOOT = (5.0, 0.5, 2)      # XMdiv_foot
IBIAS_DIODE = (5.0, 1.0, 2)       # XMib
PD_SINK = (5.0, 1.0, 2)           # XMsink
PD_DIODE = (5.0, 0.5, 4)          # XMpd
DRIVER_BIAS = (5.0, 0.5, 6)       # XMdrv
DRIVER_BIAS_HI = (5.0, 0.5, 2)    # XMdrv_hi
DRIVER_ON = (2.0, 0.5, 1)         # XMdrv_on, thick oxide
DRIVER_OFF = (2.0, 0.5, 1)        # XMdrv_off, thick oxide
Q_LO = (5.0, 0.5, 8)              # XMq_lo
Q_HI = (5.0, 0.5, 6)              # XMq_hi
Q_SWITCH = (10.0, 0.5, 2)         # XMq_sw, thick oxide
TAIL_LO = (5.0, 0.5, 26)          # XMtail_lo
TAIL_HI = (5.0, 0.5, 52)          # XMtail_hi
TAIL_SWITCH = (10.0, 0.5, 20)     # XMtail_sw, thick oxide
PAIR_DET = (10.0, 0.15, 8)        # XMpair_det
PAIR_REP = (5.0, 0.15, 2)         # XMpair_rep
INV_P = (4.0, 0.5, 1)             # XMinv_p, thick oxide
INV_N = (2.0, 0.5, 1)             # XMinv_n, thick oxide

# MIM sides and high-po resistor lengths
C_CG = (140.0, 70.0)              # XCcg_lo1, XCcg_lo2, XCcg_hi1 and XCcg_hi2, as (w, l)
C_DET = 10.0                      # XCdet
C_VFB = 30.0                      # XCvfb
C_HOLD = 22.0                     # XChold and XCrep
C_REF = 39.0                      # XCref
C_IBIAS = 30.0                    # XCib
R_TOP = 73.0                      # XRtop, _0p69
R_BOTTOM = 137.0                  # XRbot, _0p69
R_FOLLOWER = 5.26                 # XRdet and XRrep, _0p69
R_FEED = (5.73, 3.0)              # XRb, _5p73, as (w, l)

# The stage is four slices stacked in two pairs, each pair mirrored about the drain band it shares.
# Every slice is cut into two halves by a corridor in the middle, which carries the drain, vss and
# pa_gate spines, so that each slice is fed at its middle. Each half holds an eighth of every segment.
SLICES = 4
HALF = 2 * SLICES
REF_SLICES = (0, 2, 3)            # slices whose left half holds a pair of reference fingers
CS_CLUSTER = 8                    # CS fingers in one cluster under its share of CG
CS_CG_GAP = 3.0                   # from the CS fingers' top to the CG fingers' bottom
VSS_GAP = 6.5                     # from the CS fingers' bottom down to the vss band
VSS_BAND = 0.6                    # lower edge of the CS source band above the fingers' bottom
REF_CS_TRACK = 6.3                # from the CS fingers' bottom down to the reference's drain track
VREF_TRACK = 5.0                  # from the CS fingers' bottom down to the reference's gate track
GATE_BUS = 2.4                    # from the CS fingers' bottom down to the gate bus's reach into the corridor
BANDS = (12.0, 14.0, 12.0)        # heights of the three vss bands, bottom to top
SPINE_VSS = 15.0                  # width of each vss spine in the corridor
SPINE_DRAIN = 24.0                # width of the drain spine
STRAP = 8.0                       # width of the CG gate straps beside the stage ends
TILE = 5.0                        # pitch of the blocks of cuts in long straps

# met1 spans of the (source, drain) strips inside the rows
CS_STRIPS = ((0.0, 5.0), (1.5, 5.0))
CG_STRIPS = ((0.0, 5.5), (4.5, 9.85))


def draw_half(d, has_ref):
    """One half slice in its own frame: outer end at x = 0, vss band edge at y = 0, CS row, CG row, gate sheets.

    The high-range section sits at the outer end. Its gate sheet leaves on met1 and the low-range
    sheet passes over it on met2 and met3, so both reach the straps beyond the outer end.
    Returns the frame's features.
    """
    assert REF[:2] == CS_LO[:2] == CS_HI[:2]
    cs_w, cs_l = CS_LO[:2]
    cg_w, cg_l = CG_LO[:2]
    y_cs = VSS_GAP
    y_cg = y_cs + cs_w + CS_CG_GAP
    cg_pitch = cg_l + 0.29
    hi_x0 = 2.5
    hi_x1 = hi_x0 + 0.29 + CG_HI[2] // HALF * cg_pitch
    lo_x0 = hi_x1 + 3.0
    lo_x1 = lo_x0 + 0.29 + CG_LO[2] // HALF * cg_pitch
    x_end = lo_x1 + 2.5

    # CG rows; sources down to a met2 bar below the row, drains up a met2 and met3 comb into met4
    sections = [(hi_x0, hi_x1, CG_HI[2] // HALF, CS_HI[2] // HALF), (lo_x0, lo_x1, CG_LO[2] // HALF, CS_LO[2] // HALF)]
    y_source = y_cg + CG_STRIPS[0][1] - 2.3
    y_drain = y_cg + CG_STRIPS[1][0] + 2.3
    for x0, x1, cg_fingers, _ in sections:
        row = Row(d, x0, y_cg, "nfet5", cg_w, cg_l, cg_fingers, [(0, cg_fingers, "top")], CG_STRIPS)
        sources, drains = range(0, cg_fingers + 1, 2), range(1, cg_fingers + 1, 2)
        row.via1(sources, y_cg, y_source)
        row.via1(drains, y_drain, y_cg + CG_STRIPS[1][1])
        for i in sources:
            d.box(M2, row.sd[i] - 0.16, y_cg - 1.2, row.sd[i] + 0.16, y_source)
        for i in drains:
            x = row.sd[i]
            d.box(M2, x - 0.16, y_drain, x + 0.16, y_cg + cg_w)
            d.box(M3, x - 0.18, y_drain, x + 0.18, y_cg + cg_w)
            d.cuts(VIA2, x - 0.1, y_drain + 0.085, x + 0.1, y_cg + cg_w - 0.085, 0.2, 0.2)
            d.cuts(VIA3, x - 0.1, y_drain + 0.09, x + 0.1, y_cg + cg_w - 0.09, 0.2, 0.2)
        d.box(M2, x0, y_cg - 1.4, x1, y_cg - 0.2)
        d.box(M4, x0, y_drain, x1, y_cg + cg_w)
        for start in range(0, int(x1 - x0 - 3.0), round(TILE)):
            d.cuts(VIA4, x0 + start + 0.31, y_drain + 0.31, x0 + start + TILE - 2.31, y_cg + cg_w - 0.31, 0.8, 0.8)

    # CS clusters, each centred under its share of CG; a reference pair goes into the middle one
    clusters = []
    for x0, x1, _, cs_fingers in sections:
        counts = split(cs_fingers, round(cs_fingers / CS_CLUSTER))
        step = (x1 - x0) / len(counts)
        clusters += [[x0 + (i + 0.5) * step, count, False] for i, count in enumerate(counts)]
    if has_ref:
        clusters[len(clusters) // 2][2] = True

    ref_drains, extents = [], []
    cs_pitch = cs_l + 0.33
    y_vss = y_cs + VSS_BAND + 2.6
    y_dcs = y_vss + 0.5
    for middle, count, ref in clusters:
        fingers = count + (2 if ref else 0)
        x0 = snap(middle - (0.12 + (fingers // 2 + 1) * 0.85 + (fingers + 1) // 2 * 0.17 + fingers * (cs_l + 0.16)) / 2)
        drains = list(range(1, fingers + 1, 2))
        if ref:
            # an even count of CS fingers on the left, so that a source column flanks the pair
            left = count // 4 * 2
            bars = [(0, left, "bottom"), (left, 2, "top"), (left + 2, count - left, "bottom")]
        else:
            bars = [(0, fingers, "bottom")]
        row = Row(d, x0, y_cs, "nfet", cs_w, cs_l, fingers, bars, CS_STRIPS, wide=True)
        row.via1(range(0, fingers + 1, 2), y_cs + VSS_BAND, y_vss)
        if ref:
            # the pair's drain strip runs down to the ref_cs track on met1; its gate bar reaches
            # the vref track on met2 down the same column, through gaps in the source plates and
            # the gate bus
            x = row.sd[left + 1]
            drains.remove(left + 1)
            d.box(M1, x - 0.13, y_cs - REF_CS_TRACK - 0.2, x + 0.13, y_cs + 2.0)
            y_bar = row.bar[left][2]
            d.box(M1, x - 0.2, y_bar, x + 0.2, y_bar + 0.5)
            d.cuts(VIA1, x - 0.075, y_bar + 0.14, x + 0.075, y_bar + 0.29, 0.15, 0.17)
            d.box(M2, x - 0.16, y_bar + 0.055, x + 0.16, y_bar + 0.375)
            d.box(M2, x - 0.07, y_cs - VREF_TRACK - 0.2, x + 0.07, y_bar + 0.2)
            ref_drains.append(x)
        row.via1(drains, y_dcs, y_cs + cs_w)
        extents.append((row.x0, row.x1))
        for i in drains:
            d.box(M2, row.sd[i] - 0.16, y_dcs, row.sd[i] + 0.16, y_cg - 0.2)

        # sources up to met5, which alone crosses the gate bus into the vss band
        if ref:
            for x0, x1 in ((row.x0, x - 0.3), (x + 0.3, row.x1)):
                d.stack(x0, y_cs + VSS_BAND, x1, y_vss, M2, M3)
            d.stack(row.x0, y_cs + VSS_BAND, row.x1, y_vss, M3, M5)
        else:
            d.stack(row.x0, y_cs + VSS_BAND, row.x1, y_vss, M2, M5)
        d.box(M5, row.x0, -1.0, row.x1, y_vss)

    # substrate ties between the clusters, on met1 joined to the clusters' outer source strips, and
    # a tie row between the CS and CG rows with met1 from gap to gap; under the clusters the row
    # keeps to li, so that no vss met1 lies under the CS drains' met2
    ties = [(a[1] + b[0]) / 2 - 0.25 for a, b in zip(extents, extents[1:])]
    for x in ties:
        x = snap(x)
        tap(d, x, y_cs, x + 0.5, y_cs + cs_w + 0.8)
    y_row = y_cs + cs_w + 0.8
    tap(d, 0.5, y_row, x_end - 0.5, y_row + 0.5, metal=False)
    edges = [0.0] + [edge for extent in extents for edge in extent] + [x_end]
    for left, right in zip(edges[::2], edges[1::2]):
        d.box(M1, max(left - 0.275, 0.0), y_cs + 2.6, min(right + 0.275, x_end), y_cs + 3.1)
        d.box(M1, left, y_row, right, y_row + 0.5)
        d.cuts(MCON, max(left, 0.5) + 0.12, y_row + 0.12, min(right, x_end - 0.5) - 0.12, y_row + 0.38, 0.17, 0.19)

    # end ties, 2 um clear of the thick-oxide rows
    for x in (0.0, x_end - 0.5):
        tap(d, x, y_cs, x + 0.5, y_cg + cg_w)

    # CS gate bus on met1 to met3, parted on met1 and met2 where the reference's drain and gate
    # cross it to their tracks
    def pieces(half_gap):
        gaps = sorted((x - half_gap, x + half_gap) for x in ref_drains)
        edges = [hi_x0 - 1.5] + [edge for gap in gaps for edge in gap] + [x_end]
        return zip(edges[::2], edges[1::2])

    for left, right in pieces(0.43):
        d.box(M1, left, y_cs - 1.3, right, y_cs - 0.16)
        d.cuts(VIA1, left + 0.085, y_cs - 1.0, right - 0.085, y_cs - 0.6, 0.15, 0.17)
    for left, right in pieces(0.3):
        d.stack(left, y_cs - 1.0, right, y_cs - 0.6, M2, M3)
    d.box(M3, hi_x0 - 1.5, y_cs - 1.0, x_end, y_cs - 0.6)
    y_ref_cs, y_vref = y_cs - REF_CS_TRACK, y_cs - VREF_TRACK
    if ref_drains:
        d.box(M1, min(ref_drains) - 0.13, y_ref_cs - 0.2, x_end, y_ref_cs + 0.2)
        d.box(M2, min(ref_drains) - 0.07, y_vref - 0.2, x_end, y_vref + 0.2)

    # CG gate sheets, and the drain's met4 and met5 band over them up to the mirror line
    y_sheet = y_cg + cg_w + 0.16
    y_mirror = y_sheet + 3.84
    d.box(M1, -STRAP - 1.5, y_sheet, hi_x1, y_sheet + 1.34)
    d.box(M1, lo_x0, y_sheet, lo_x1, y_sheet + 3.34)
    d.stack(lo_x0, y_sheet + 1.74, lo_x1, y_sheet + 3.34, M1, M3, tile=TILE)
    d.stack(-2 * STRAP - 3.25, y_sheet + 1.74, lo_x0 - 0.5, y_sheet + 3.34, M2, M3, tile=TILE)
    for layer in (M2, M3):
        d.box(layer, lo_x0 - 0.5, y_sheet + 1.74, lo_x0 + 1.0, y_sheet + 3.34)
    d.box(M4, hi_x0, y_drain, x_end, y_mirror)
    d.box(M5, hi_x0, y_drain, x_end - 1.7, y_mirror)
    return dict(x_end=x_end, y_mirror=y_mirror, y_ref_cs=y_ref_cs, y_vref=y_vref, y_bus=(y_cs - GATE_BUS, y_cs - 0.6),
                y_drain=y_drain, y_sheet=y_sheet, rows=((y_cs, y_cs + cs_w), (y_cg, y_cg + cg_w)))


def corridor(x_end):
    """The stage's width and the corridor's edges, for halves of the given length."""
    width = 2 * x_end + 2 * SPINE_VSS + SPINE_DRAIN + 2 * 1.7
    return width, x_end, width - x_end


def pa_spines(xc0, xc1):
    """x spans of the two pa_gate spines, each under its vss spine."""
    return [(xc0 + 2.75, xc0 + 3.25), (xc1 - 3.25, xc1 - 2.75)]


def draw_stage(d):
    """Four slices, the vss bands and the corridor's spines; returns the places that main needs.

    The stage's lower left corner (the left halves' outer end and the bottom band's lower edge)
    is at the origin.
    """
    plain = Drawing("half")
    frame = draw_half(plain, False)
    with_ref = Drawing("half_ref")
    draw_half(with_ref, True)
    x_end, y_mirror = frame["x_end"], frame["y_mirror"]
    width, xc0, xc1 = corridor(x_end)
    centre = width / 2

    # slices: the lower of each pair upright, the upper one mirrored about the pair's drain band;
    # each slice's right half is its left half mirrored about the corridor's centre line
    bands = []
    bases = []
    y = 0.0
    for pair in range(SLICES // 2):
        bands.append((y, y + BANDS[pair]))
        y += BANDS[pair]
        bases += [(y, False), (y + 2 * y_mirror, True)]
        y += 2 * y_mirror
    bands.append((y, y + BANDS[-1]))
    for index, (base, flipped) in enumerate(bases):
        left = with_ref if index in REF_SLICES else plain
        d.place(left, 0.0, base, mirror_y=flipped)
        d.place(plain, width, base, mirror_x=True, mirror_y=flipped)

    def frame_y(index, y_local):
        base, flipped = bases[index]
        return base - y_local if flipped else base + y_local

    # vss bands: a tie strip under met1 to met5 across each half, met4 and met5 on into the corridor
    for y0, y1 in bands:
        for x0, x1 in ((0.0, x_end), (width - x_end, width)):
            tap(d, x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5)
            d.stack(x0 + 0.5, y0 + 0.5, x1 - 0.5, y1 - 0.5, M1, M5, tile=TILE)
        for x0, x1 in ((x_end - 1.0, xc0 + 1.0), (xc1 - 1.0, width - x_end + 1.0)):
            d.box(M4, x0, y0 + 0.5, x1, y1 - 0.5)
            d.box(M5, x0, y0 + 0.5, x1, y1 - 0.5)
    y_top = bands[-1][1]

    # corridor: a vss spine on each side over a pa_gate spine, and the drain spine between them
    drain_bands = [(frame_y(2 * pair, frame["y_drain"]), frame_y(2 * pair + 1, frame["y_drain"]))
                   for pair in range(SLICES // 2)]
    for x0, x1 in ((xc0, xc0 + SPINE_VSS), (xc1 - SPINE_VSS, xc1)):
        d.box(M5, x0, bands[0][0] + 0.5, x1, y_top - 0.5)
        lows = [bands[0][0] + 0.5] + [top + 0.6 for _, top in drain_bands]
        highs = [bottom - 0.6 for bottom, _ in drain_bands] + [y_top - 0.5]
        # met4 keeps off the pa_gate and vref spines below
        inner = (x0 + 5.0, x1) if x0 < centre else (x0, x1 - 5.0)
        for low, high in zip(lows, highs):
            d.stack(inner[0], low, inner[1], high, M4, M5, tile=TILE)
        for bottom, top in drain_bands:
            # the drain's met4 crosses here: a vss met3 shield keeps it off the pa_gate spine
            d.box(M3, x0 + 1.0, bottom - 2.0, x1 - 1.0, top + 2.0)
            for y_cut in (bottom - 1.7, top + 0.9):
                d.cuts(VIA3, max(x0 + 1.1, inner[0] + 0.1), y_cut, min(x1 - 1.1, inner[1] - 0.1), y_cut + 0.8, 0.2, 0.2)
    x_drain0, x_drain1 = xc0 + SPINE_VSS + 1.7, xc1 - SPINE_VSS - 1.7
    y_exit = y_top + 10.0
    d.stack(x_drain0, drain_bands[0][0], x_drain1, y_exit, M4, M5, tile=TILE)
    for bottom, top in drain_bands:
        d.box(M4, xc0 - 0.5, bottom, xc1 + 0.5, top)
    # below the first drain band the corridor's middle is vss as well
    d.stack(xc0 + SPINE_VSS, bands[0][0] + 0.5, xc1 - SPINE_VSS, drain_bands[0][0] - 1.6, M4, M5, tile=TILE)

    # pa_gate spines under the vss spines, joined below the bottom band; each gate bus reaches
    # its spine on met2
    y_gate = bands[0][0] - 2.0
    pa_x = pa_spines(xc0, xc1)
    buses = [sorted((frame_y(index, frame["y_bus"][0]), frame_y(index, frame["y_bus"][1]))) for index in range(SLICES)]
    for x0, x1 in pa_x:
        d.box(M2, x0, y_gate - 0.5, x1, max(top for _, top in buses))
    d.box(M2, pa_x[0][0], y_gate - 0.5, pa_x[1][1], y_gate + 0.5)
    for low, high in buses:
        d.box(M2, xc0 - 0.5, low, pa_x[0][1], high)
        d.box(M2, pa_x[1][0], low, xc1 + 0.5, high)

    # the reference's spines at the corridor's left edge, down past the quiet group's lower edge,
    # where no channel's hook runs: ref_cs on met1 and, just inside the gate buses' met3 ends, vref on met3
    y_ref_cs, y_vref = y_gate - 8.0, y_gate - 9.5
    tracks = [frame_y(index, frame["y_ref_cs"]) for index in REF_SLICES]
    d.box(M1, xc0 + 0.6, y_ref_cs - 0.2, xc0 + 1.1, max(tracks) + 0.2)
    for y in tracks:
        d.box(M1, x_end - 1.0, y - 0.2, xc0 + 1.1, y + 0.2)
    # The met3 run keeps 0.4 um from the shields' wide met3, so it is narrower than its via2 pads.
    x_vref = xc0 + 0.425
    tracks = [frame_y(index, frame["y_vref"]) for index in REF_SLICES]
    d.box(M3, xc0 + 0.3, y_vref - 0.2, xc0 + 0.6, max(tracks) + 0.2)
    for y in tracks + [y_vref]:
        d.box(M3, xc0 + 0.25, y - 0.2, xc0 + 0.6, y + 0.2)
        d.box(M2, x_end - 1.0, y - 0.2, xc0 + 0.6, y + 0.2)
        d.cuts(VIA2, x_vref - 0.1, y - 0.1, x_vref + 0.1, y + 0.1, 0.2, 0.2)

    # CG gate straps beyond each end: cg_hi nearer the stage, vdd_pa beyond it, then the MIMs and a
    # vss strap that joins their bottom plates to the bands' met5
    sheets = [frame_y(index, frame["y_sheet"]) for index in range(SLICES)]
    columns = []
    for side in (-1, 1):
        end = 0.0 if side < 0 else width
        cg_hi = sorted((end + side * 1.5, end + side * (1.5 + STRAP)))
        vdd = sorted((end + side * (3.0 + STRAP), end + side * (3.0 + 2 * STRAP)))
        mim_edge = end + side * (5.0 + 2 * STRAP)
        mim_x = mim_edge if side > 0 else mim_edge - C_CG[0]
        vss = sorted((end + side * (7.5 + 2 * STRAP + C_CG[0]), end + side * (11.5 + 2 * STRAP + C_CG[0])))
        columns.append(dict(cg_hi=cg_hi, vdd=vdd, vss=vss))
        for x0, x1 in (cg_hi, vdd):
            d.box(M4, x0, bands[0][1], x1, y_top + 8.0)
        for index, y in enumerate(sheets):
            flipped = bases[index][1]
            hi_sheet = sorted((y, y - 1.34 if flipped else y + 1.34))
            lo_sheet = sorted((y - 1.74 if flipped else y + 1.74, y - 3.34 if flipped else y + 3.34))
            d.stack(cg_hi[0], hi_sheet[0], cg_hi[1], hi_sheet[1], M1, M4)
            d.stack(vdd[0], lo_sheet[0], vdd[1], lo_sheet[1], M3, M4)
        d.stack(vss[0], bands[0][0] + 0.5, vss[1], y_top - 0.5, M3, M5, tile=TILE)
        for y0, y1 in (bands[0], bands[-1]):
            d.box(M5, min(end - side, vss[0]), y0 + 0.5, max(end - side, vss[1]), y1 - 0.5)
        y_low, y_high = bands[0][0] + 3.0, y_top - 3.0 - C_CG[1]
        for y_mim in (y_low, y_high):
            mim(d, mim_x, y_mim, C_CG[0], C_CG[1])
            d.box(M3, min(mim_x, vss[0]), y_mim + 10.0, max(mim_x + C_CG[0], vss[1]), y_mim + 20.0)
        # vdd_pa plate out to its strap on met4, the cg_hi plate over it on met5
        plate = mim_edge + side * 0.1
        d.box(M4, min(plate, vdd[0]), y_low + 0.1, max(plate, vdd[1]), y_low + C_CG[1] - 0.1)
        y_bridge = y_high + C_CG[1] / 2
        d.stack(min(plate, plate + side * 3.0), y_bridge - 1.5, max(plate, plate + side * 3.0), y_bridge + 1.5, M4, M5)
        d.stack(cg_hi[0], y_bridge - 1.5, cg_hi[1], y_bridge + 1.5, M4, M5)
        d.box(M5, min(cg_hi[0], plate + side * 3.0), y_bridge - 1.5, max(cg_hi[1], plate + side * 3.0), y_bridge + 1.5)

    return dict(width=width, centre=centre, y_top=y_top, y_exit=y_exit, y_gate=y_gate,
                y_ref_cs=y_ref_cs, x_ref_cs=xc0 + 0.85, y_vref=y_vref, x_vref=x_vref, columns=columns, bands=bands)


def draw_slice(d):
    """One slice alone, with its vss band below, the half drain band above and its piece of the corridor.

    It is the unit of the folded stage, drawn by itself to see what its fingers, vias and straps drop.
    Each half's gate sheets end in pins of their own at the outer end.
    """
    plain = Drawing("half")
    frame = draw_half(plain, False)
    x_end, y_mirror = frame["x_end"], frame["y_mirror"]
    width, xc0, xc1 = corridor(x_end)
    base = BANDS[0]
    d.place(plain, 0.0, base)
    d.place(plain, width, base, mirror_x=True)

    for x0, x1 in ((0.0, x_end), (width - x_end, width)):
        tap(d, x0 + 0.5, 0.5, x1 - 0.5, base - 0.5)
        d.stack(x0 + 0.5, 0.5, x1 - 0.5, base - 0.5, M1, M5, tile=TILE)
    d.stack(x_end - 1.0, 0.5, width - x_end + 1.0, base - 0.5, M4, M5, tile=TILE)
    y_band = base + frame["y_drain"]
    d.stack(xc0, base - 1.0, xc1, y_band - 1.6, M4, M5, tile=TILE)

    # drain band into the corridor, then the drain spine up to the pin
    x_drain0, x_drain1 = xc0 + SPINE_VSS + 1.7, xc1 - SPINE_VSS - 1.7
    y_top = base + y_mirror
    d.box(M4, xc0 - 0.5, y_band, xc1 + 0.5, y_top)
    d.stack(x_drain0, y_band, x_drain1, y_top + 6.0, M4, M5, tile=TILE)

    # pa_gate spines down to a bar below the band
    y_bus = sorted(base + y for y in frame["y_bus"])
    y_gate = -2.0
    pa_x = pa_spines(xc0, xc1)
    for x0, x1 in pa_x:
        d.box(M2, x0, y_gate - 0.5, x1, y_bus[1])
    d.box(M2, pa_x[0][0], y_gate - 0.5, pa_x[1][1], y_gate + 0.5)
    d.box(M2, xc0 - 0.5, y_bus[0], pa_x[0][1], y_bus[1])
    d.box(M2, pa_x[1][0], y_bus[0], xc1 + 0.5, y_bus[1])

    centre = width / 2
    y_sheet = base + frame["y_sheet"]
    d.label(M2, "pa_gate", centre, y_gate)
    d.label(M5, "vss_pa", centre, 1.0)
    d.label(M5, "drain", centre, y_top + 5.0)
    for side, x in (("left", -3.0), ("right", width + 3.0)):
        d.label(M1, f"cg_hi_{side}", x, y_sheet + 0.67)
        d.label(M3, f"vdd_pa_{side}", x + (-4.0 if side == "left" else 4.0), y_sheet + 2.54)


def follower_block():
    """XMdet and XMrep in pairs of fingers sharing their vdd_pa drains, ABBA ABBA, a dummy at each end.

    Each dummy shares its inner column with a follower drain, so only its gate and outer column can
    go to vss. It is then an off nfet with its drain on vdd, which the schematic lists as XMdet_dummy.
    """
    w, l, fingers = FOLLOWER
    columns, gates = ["vss", "vdd"], ["vss"]
    for unit in "ABBA" * (fingers // 4):
        source, gate = ("det", "fg") if unit == "A" else ("rep", "fr")
        columns += [source, "vdd"]
        gates += [gate, gate]
    return (w, l, columns + ["vss"], gates + ["vss"], None)


def pair_block():
    """XMpair_rep between the two halves of XMpair_det, a shorted dummy at each end."""
    w, l, fingers = PAIR_DET
    half = device((w, l, fingers // 2), "tail", "vss", "det")
    return [dummy(w, l, "vdd"), half, device(PAIR_REP, "tail", "vref", "rep"), half, dummy(w, l, "vdd")]


NFET_ROW = [
    follower_block(),
    device(FOLLOWER_SINK, "vss", "det", "ibias"),
    device(IBIAS_DIODE, "vss", "ibias", "ibias"),
    device(PD_SINK, "vss", "pd", "ibias"),
    device(FOLLOWER_SINK, "vss", "rep", "ibias"),
    device(DIVIDER_FOOT, "vss", "div_foot", "ibias"),
    device(REF_LO, "vss", "ref_lo", "vref"),
    device(FOLD, "vss", "fold", "fold"),
    device(FOLD_SINK, "vss", "vref", "fold"),
    device(INV_N, "vss", "range_hi_b", "range_hi", "nfet5"),
    device(CG_SWITCH_N, "vss", "cg_hi", "range_hi_b", "nfet5"),
    device(DRIVER_ON, "pd", "drv_hi_g", "range_hi", "nfet5"),
    device(REF_SWITCH, "ref_lo", "vref", "range_hi_b", "nfet5"),
    device(REF_CASCODE, "ref_cs", "ref_top", "vdd", "nfet5"),
]

# XMtail_hi in two islands, so that every finger lies within 15 um of a well tie
MIRROR_ROW = [
    dummy(PD_DIODE[0], PD_DIODE[1], "vdd"),
    device(PD_DIODE, "vdd", "pd", "pd"),
    device(DRIVER_BIAS, "vdd", "vb_drv", "pd"),
    device(DRIVER_BIAS_HI, "vdd", "vb_drv", "drv_hi_g"),
    device(Q_LO, "vdd", "vref", "pd"),
    device(Q_HI, "vdd", "q_hi", "pd"),
    device(SENSE, "vdd", "ref_top", "ref_top", "pfetlvt"),
    device(SENSE_COPY, "vdd", "fold", "ref_top", "pfetlvt"),
    device(TAIL_LO, "vdd", "tail", "pd"),
] + [device((TAIL_HI[0], TAIL_HI[1], TAIL_HI[2] // 2), "vdd", "tail_hi", "pd")] * 2 + [
    dummy(TAIL_HI[0], TAIL_HI[1], "vdd"),
]

# the pair in a thin-oxide well, the range switches and the inverter's pfet in a thick-oxide one
PAIR_ROW = pair_block()
SWITCH_ROW = [
    device(Q_SWITCH, "q_hi", "ref_top", "range_hi_b"),
    device(DRIVER_OFF, "vdd", "drv_hi_g", "range_hi"),
    device(TAIL_SWITCH, "tail_hi", "tail", "range_hi_b"),
    device(INV_P, "vdd", "range_hi_b", "range_hi"),
    device(CG_SWITCH_P, "vdd", "cg_hi", "range_hi_b"),
]

# quiet MIMs in rows of (net of the top plate, side); every bottom plate is on vss
QUIET_MIMS = [[("vfb", C_VFB), ("det", C_HOLD), ("rep", C_HOLD)], [("vref", C_REF), ("ibias", C_IBIAS)]]


def nets(islands, gates=False, first=()):
    """The source/drain nets (or the gate nets) of a row, in order of appearance, after those in first."""
    found = list(first)
    for _, _, columns, gate_nets, _ in islands:
        for net in gate_nets if gates else columns:
            if net not in found:
                found.append(net)
    return found


# the spine carries every net that leaves a channel, except vss, which lands on the stage's band,
# and the follower gates, which stay in their channel; pa_gate and the reference's nets sit nearest the stage
ROWS = NFET_ROW + MIRROR_ROW + PAIR_ROW + SWITCH_ROW
SPINE = nets(ROWS, first=["pa_gate", "vref", "ref_cs"]) + nets(ROWS, gates=True) + ["vfb", "cg_hi"]
SPINE = [net for i, net in enumerate(SPINE) if net not in SPINE[:i] and net not in ("vss", "vdd", "fg", "fr")]
SPINE.append("vdd")


def draw_quiet(d, spine, x0, y0):
    """Detector and bias generator: resistor column, three device rows with their channels, MIMs.

    x0, y0 is the lower left corner of the group's tie ring.
    """
    # divider resistors in the left column, follower resistors beside them
    base = y0 + 11.0
    bottom_res = resistor(d, x0 + 2.0, base, 0.69, R_BOTTOM)
    top_res = resistor(d, x0 + 4.5, base, 0.69, R_TOP)
    det_res = resistor(d, x0 + 7.0, base, 0.69, R_FOLLOWER)
    rep_res = resistor(d, x0 + 9.5, base, 0.69, R_FOLLOWER)

    # nfet row between its source/drain channel and its gate channel
    n_sd = Channel(d, y0 + 1.0, nets(NFET_ROW, first=["vss", "vfb"]))
    y_n = n_sd.y1 + 0.8
    n_gate = Channel(d, y_n + 11.4, nets(NFET_ROW, gates=True, first=["fg", "fr"]))
    x_rows = x0 + 13.0
    n_end = draw_row(d, x_rows, y_n, "nfet", NFET_ROW, n_sd, n_gate)
    for x, lo, x1, hi in (bottom_res[0], top_res[0], det_res[0], rep_res[0]):
        n_sd.drop("vfb", (x + x1) / 2, (lo + hi) / 2)
    n_gate.drop("fg", (det_res[1][0] + det_res[1][2]) / 2, det_res[1][1] + 1.0)
    n_gate.drop("fr", (rep_res[1][0] + rep_res[1][2]) / 2, rep_res[1][1] + 1.0)

    # pfet rows: the mirror in a thin-oxide well; above it the pair in the same well and the
    # thick-oxide switches in a well of their own, 2 um clear of the thin one
    tallest = max(w for w, _, _, _, _ in MIRROR_ROW + PAIR_ROW + SWITCH_ROW)
    p1_sd = Channel(d, n_gate.y1 + 1.6, nets(MIRROR_ROW, first=["vdd"]))
    y_p1 = p1_sd.y1 + 0.8
    p1_gate = Channel(d, y_p1 + tallest + 0.8, nets(MIRROR_ROW, gates=True))
    p2_sd = Channel(d, p1_gate.y1 + 0.4, nets(PAIR_ROW + SWITCH_ROW, first=["vdd"]))
    y_p2 = p2_sd.y1 + 0.8
    p2_gate = Channel(d, y_p2 + tallest + 0.8, nets(PAIR_ROW + SWITCH_ROW, gates=True))
    p1_end = draw_row(d, x_rows, y_p1, "pfet", MIRROR_ROW, p1_sd, p1_gate)
    pair_end = draw_row(d, x_rows, y_p2, "pfet", PAIR_ROW, p2_sd, p2_gate)
    x_thick = pair_end + 4.0
    p2_end = draw_row(d, x_thick, y_p2, "pfet5", SWITCH_ROW, p2_sd, p2_gate)
    d.box(NWELL, x_rows - 2.0, y_p1 - 1.0, p1_end + 1.0, y_p1 + tallest + 0.6)
    d.box(NWELL, x_rows - 2.0, y_p1 - 1.0, pair_end + 0.4, y_p2 + tallest + 0.6)
    for layer in (NWELL, HVI):
        d.box(layer, x_thick - 1.6, y_p2 - 0.6, p2_end + 0.6, y_p2 + tallest + 0.6)

    # coupling MIM and feed resistor by the pa_gate entry; the MIM's bottom plate is fg
    x_det = n_end + 3.0
    mim(d, x_det, y_n + 0.3, C_DET)
    d.box(M3, x_det + 1.7, y_n + C_DET, x_det + 2.9, y_n + C_DET + 1.4)
    d.stack(x_det + 2.0, y_n + C_DET + 0.7, x_det + 2.6, y_n + C_DET + 1.3, M1, M3)
    n_gate.drop("fg", x_det + 2.3, y_n + C_DET + 1.0)
    spine.hook("pa_gate", x_det + 5.0, y_n + 5.3, layer=M4)
    x_feed = x_det + C_DET + 3.5
    for (x, lo, x1, hi), net in zip(resistor(d, x_feed, y_n + 2.5, *R_FEED), ("vref", "pa_gate")):
        d.stack(x, lo, x1, hi, M1, M2)
        spine.hook(net, x1 - 0.5, (lo + hi) / 2)

    # quiet MIMs above the rows on one vss plate; each top plate reaches the spine on met5,
    # over the plates to its right
    y = p2_gate.y1 + 3.0
    mim_right = x0
    for mim_row in QUIET_MIMS:
        x = x0 + 1.5
        for i, (net, side) in enumerate(mim_row):
            mim(d, x, y, side)
            lane = y + side - 1.6 - 3.6 * i
            d.cuts(VIA4, x + side / 2 - 0.6, lane - 0.6, x + side / 2 + 0.6, lane + 0.6, 0.8, 0.8)
            spine.hook(net, x + side / 2 - 0.8, lane, layer=M5)
            x += side + 3.0
        mim_right = max(mim_right, x - 3.0)
        y += max(side for _, side in mim_row) + 3.0
    d.box(M3, x0, p2_gate.y1 + 2.7, mim_right + 0.3, y - 2.7)
    d.stack(x0, p2_gate.y1 + 2.7, x0 + 0.5, y - 2.7, M1, M3)

    # far ends of the divider out to the spine: the foot switch's drain and vdd
    for (x, lo, x1, hi), net in ((bottom_res[1], "div_foot"), (top_res[1], "vdd")):
        d.stack(x, lo, x1, hi, M1, M2)
        spine.hook(net, x1 - 0.5, (lo + hi) / 2)

    # tie ring, its vss hook, and the channels out to the spine
    x_ring = max(x_feed + 4.0, mim_right + 2.0, p1_end + 2.0, p2_end + 2.0)
    y_ring = max(y, bottom_res[1][3] + 2.0)
    ring(d, x0, y0, x_ring, y_ring)
    d.stack(x_ring - 0.5, y0, x_ring, y0 + 0.5, M1, M2)
    spine.hook("vss", x_ring - 0.5, y0 + 0.25)
    for channel in (n_sd, n_gate, p1_sd, p1_gate, p2_sd, p2_gate):
        channel.finish(spine)
    return x_ring - x0


def main(path):
    d = Drawing("pa_core")
    stage = draw_stage(d)
    left = stage["columns"][0]
    right = stage["columns"][1]
    band = (left["vss"][0] + left["vss"][1]) / 2
    spine = Spine(d, left["vss"][0] - 3.0, SPINE, band=band)
    # the quiet group's lower edge stays above the reference's hooks
    y_bottom = stage["y_ref_cs"] + 2.5

    # quiet group left of its spine
    trial = Drawing("trial")
    width = draw_quiet(trial, Spine(trial, left["vss"][0] - 3.0, SPINE, band=band), 0.0, y_bottom)
    draw_quiet(d, spine, spine.x["vdd"] - 2.0 - width, y_bottom)

    # below the stage: pa_gate from the corridor's spines and the reference's nets from theirs,
    # out to the spine
    spine.hook("pa_gate", stage["centre"], stage["y_gate"])
    x_ref_cs, y_ref_cs = stage["x_ref_cs"], stage["y_ref_cs"]
    d.box(M1, x_ref_cs - 0.25, y_ref_cs - 0.25, x_ref_cs + 0.25, y_ref_cs + 0.25)
    d.cuts(VIA1, x_ref_cs - 0.075, y_ref_cs - 0.075, x_ref_cs + 0.075, y_ref_cs + 0.075, 0.15, 0.17)
    spine.hook("ref_cs", x_ref_cs + 0.3, y_ref_cs)
    spine.hook("vref", stage["x_vref"], stage["y_vref"])
    spine.reach("vss", stage["bands"][0][0] + 10.0)

    # above the stage: cg_hi and vdd_pa across to both columns' straps
    # vdd_pa runs on a 6 um met3 bar, because it is the CG gates' way to the supply pin's decoupling
    # and the bias generator's supply
    y_cg_hi, y_vdd = stage["y_top"] + 1.0, stage["y_top"] + 5.0
    spine.hook("cg_hi", right["cg_hi"][1], y_cg_hi)
    spine.hook("vdd", spine.x["vdd"] + 1.0, y_vdd)
    d.box(M3, spine.x["vdd"] - 0.25, y_vdd - 3.0, right["vdd"][1], y_vdd + 3.0)
    for column in (left, right):
        x0, x1 = column["cg_hi"]
        d.stack(x0, y_cg_hi - 0.25, x1, y_cg_hi + 0.25, M2, M4)
        x0, x1 = column["vdd"]
        d.stack(x0, y_vdd - 3.0, x1, y_vdd + 3.0, M3, M4)

    # ports: control pins at the lower end of the spine, the rest on the stage
    for net in ("ibias", "range_hi", "range_hi_b", "vb_drv"):
        spine.reach(net, y_bottom)
        d.label(M3, net, spine.x[net], y_bottom + 0.5)
    spine.finish()
    d.label(M2, "pa_gate", stage["centre"], stage["y_gate"])
    d.label(M5, "vss_pa", stage["centre"], stage["bands"][0][0] + 1.0)
    d.label(M5, "drain", stage["centre"], stage["y_exit"] - 1.0)
    d.label(M4, "vdd_pa", sum(left["vdd"]) / 2, stage["y_top"] + 7.5)

    write(d, path)


def device_rows(slices):
    """y spans of the CS and CG rows of the first slices of the stage, as ir_drop's --rows takes them."""
    frame = draw_half(Drawing("trial"), False)
    spans, base = [], 0.0
    for index in range(slices):
        if index % 2 == 0:
            base += BANDS[index // 2]
            spans += [(base + low, base + high) for low, high in frame["rows"]]
        else:
            top = base + 2 * frame["y_mirror"]
            spans += [(top - high, top - low) for low, high in frame["rows"]]
            base = top
    return ",".join(f"{low:g}:{high:g}" for low, high in sorted(spans))


def main_slice(path):
    d = Drawing("pa_slice")
    draw_slice(d)
    write(d, path)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--rows"]:
        print(device_rows(int(sys.argv[2])))
    elif sys.argv[1:2] == ["--slice"]:
        main_slice(pathlib.Path(sys.argv[2]))
    else:
        main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds"))
