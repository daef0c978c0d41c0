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
REF_LO = (5.0, 0.15, 18)          # XMref_lo
REF_SWITCH = (10.0, 0.5, 2)       # XMref_sw, thick oxide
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

# MIM sides (w = l) and high-po resistor lengths
C_CG = 140.0                      # XCcg_lo and XCcg_hi
C_DET = 10.0                      # XCdet
C_VFB = 30.0                      # XCvfb
C_HOLD = 22.0                     # XChold and XCrep
C_REF = 39.0                      # XCref
C_IBIAS = 30.0                    # XCib
R_TOP = 73.0                      # XRtop, _0p69
R_BOTTOM = 137.0                  # XRbot, _0p69
R_FOLLOWER = 5.26                 # XRdet and XRrep, _0p69
R_FEED = (5.73, 3.0)              # XRb, _5p73, as (w, l)

# floorplan
CS_CLUSTER = 8                    # CS fingers in one cluster under its share of CG
CS_CG_GAP = 3.0                   # from the CS fingers' top to the CG fingers' bottom
DRAIN_EXIT = 60.0                 # width of the drain's way out between the MIMs
DRAIN_BAR = 10.0                  # the drain's met5 north of the CG fingers
VSS_GAP = 6.5                     # from the CS fingers' bottom down to the vss strap
VSS_STRAP = 13.5                  # width of the vss strap's met5
VSS_BAND = 0.6                    # lower edge of the CS source band above the fingers' bottom
VREF_TRACK = 6.3                  # from the CS fingers' bottom down to the reference track
GATE_BUS = 2.4                    # from the CS fingers' bottom down to the gate bus's met3

# met1 spans of the (source, drain) strips inside the rows; each strip carries its current on li
# for the rest of the finger, so that source and drain met1 face each other over 1 to 2 um only.
# The CG drain strips stop 0.31 um short of the fingers' top, because the CG gate sheet beyond
# is wide met1 and needs 0.28 um.
CS_STRIPS = ((0.0, 3.5), (1.5, 5.0))
CG_STRIPS = ((0.0, 5.5), (4.5, 9.85))


def draw_stage(d, x_left, y_cs):
    """CS clusters under the CG rows, their straps, ties and the CG-gate MIMs.

    The RF nets are kept apart in plan. Inside the rows the source and drain strips carry met1 on
    opposite halves of the fingers, the CS drains meet the CG sources on met2 between the rows,
    and the drain climbs to met4 and met5 only over the CG drain strips and north of the row,
    where the CG gate is an AC ground. The vss strap lies south of the CS gate bus and crosses it
    on met5 only, at the clusters.
    """
    assert REF[:2] == CS_LO[:2] == CS_HI[:2]
    cs_w, cs_l = CS_LO[:2]
    cg_w, cg_l = CG_LO[:2]
    y_cg = y_cs + cs_w + CS_CG_GAP
    cg_pitch = cg_l + 0.29
    lo_x0 = x_left + 2.5
    lo_x1 = lo_x0 + 0.29 + CG_LO[2] * cg_pitch
    hi_x0 = lo_x1 + 3.0
    hi_x1 = hi_x0 + 0.29 + CG_HI[2] * cg_pitch
    x_right = hi_x1 + 2.5
    centre = (lo_x0 + hi_x1) / 2
    exit_x0, exit_x1 = centre - DRAIN_EXIT / 2, centre + DRAIN_EXIT / 2
    y_bar = y_cg + cg_w + DRAIN_BAR
    y_mim = y_bar + 4.0
    mim_top = y_mim + C_CG

    # CG rows; the sources reach down to a met2 bar below the row, the drains up a met2 and
    # met3 comb into the met4 plate over the drain half
    sections = [(lo_x0, lo_x1, CG_LO[2], CS_LO[2]), (hi_x0, hi_x1, CG_HI[2], CS_HI[2])]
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
        d.cuts(VIA4, x0 + 0.31, y_drain + 0.31, x1 - 0.31, y_cg + cg_w - 0.31, 0.8, 0.8)

    # CS clusters, each centred under its share of CG
    clusters = []
    for x0, x1, _, cs_fingers in sections:
        counts = split(cs_fingers, round(cs_fingers / CS_CLUSTER))
        step = (x1 - x0) / len(counts)
        clusters += [[x0 + (i + 0.5) * step, count, False] for i, count in enumerate(counts)]

    # reference fingers go in pairs into the clusters nearest evenly spread places along the row
    pairs = REF[2] // 2
    for k in range(pairs):
        target = lo_x0 + (k + 0.5) / pairs * (hi_x1 - lo_x0)
        min(clusters, key=lambda cluster: abs(cluster[0] - target))[2] = True

    ref_drains, extents = [], []
    cs_pitch = cs_l + 0.33
    y_vss = y_cs + VSS_BAND + 1.6
    y_dcs = y_cs + CS_STRIPS[0][1] + 0.2
    for middle, count, has_ref in clusters:
        fingers = count + (2 if has_ref else 0)
        x0 = snap(middle - (0.29 + fingers * cs_pitch) / 2)
        drains = list(range(1, fingers + 1, 2))
        if has_ref:
            # an even count of CS fingers on the left, so that a source column flanks the pair
            left = count // 4 * 2
            bars = [(0, left, "bottom"), (left, 2, "top"), (left + 2, count - left, "bottom")]
        else:
            bars = [(0, fingers, "bottom")]
        row = Row(d, x0, y_cs, "nfet", cs_w, cs_l, fingers, bars, CS_STRIPS)
        row.via1(range(0, fingers + 1, 2), y_cs + VSS_BAND, y_vss)
        if has_ref:
            # diode: the drain strip runs up onto the pair's gate bar and down to the vref track
            x = row.sd[left + 1]
            drains.remove(left + 1)
            d.box(M1, x - 0.13, y_cs - VREF_TRACK - 0.2, x + 0.13, y_cs + cs_w + 0.39)
            ref_drains.append(x)
        row.via1(drains, y_dcs, y_cs + cs_w)
        extents.append((row.x0, row.x1))
        for i in drains:
            d.box(M2, row.sd[i] - 0.16, y_dcs, row.sd[i] + 0.16, y_cg - 0.2)

        # sources up to met5, which crosses the gate bus to the vss strap
        d.stack(row.x0, y_cs + VSS_BAND, row.x1, y_vss, M2, M5)
        d.box(M5, row.x0, y_cs - VSS_GAP, row.x1, y_vss)

    # substrate ties between the clusters, on met1 joined to the clusters' outer source strips, and
    # a tie row between the CS and CG rows with met1 from gap to gap; under the clusters the row
    # keeps to li, so that no vss met1 lies under the CS drains' met2
    ties = [lo_x0 - 1.0] + [(a[1] + b[0]) / 2 - 0.25 for a, b in zip(extents, extents[1:])] + [hi_x1 - 0.5]
    for x in ties:
        x = snap(x)
        tap(d, x, y_cs, x + 0.5, y_cs + cs_w + 0.8)
    y_row = y_cs + cs_w + 0.8
    tap(d, x_left + 0.5, y_row, x_right - 0.5, y_row + 0.5, metal=False)
    edges = [x_left] + [edge for extent in extents for edge in extent] + [x_right]
    for left, right in zip(edges[::2], edges[1::2]):
        d.box(M1, max(left - 0.275, x_left), y_cs + 2.6, min(right + 0.275, x_right), y_cs + 3.1)
        d.box(M1, left, y_row, right, y_row + 0.5)
        d.cuts(MCON, max(left, x_left + 0.5) + 0.12, y_row + 0.12, min(right, x_right - 0.5) - 0.12, y_row + 0.38,
               0.17, 0.19)

    # tie ring; its lower side is wide enough to stack up to the vss strap
    y_ring0, y_ring1 = y_cs - VSS_GAP - 2.4, y_mim - 1.0
    tap(d, x_left, y_ring0, x_right, y_ring0 + 2.2)
    tap(d, x_left, y_ring1 - 0.5, x_right, y_ring1)
    tap(d, x_left, y_ring0 + 2.2, x_left + 0.5, y_ring1 - 0.5)
    tap(d, x_right - 0.5, y_ring0 + 2.2, x_right, y_ring1 - 0.5)
    d.stack(x_left + 0.1, y_ring0 + 0.1, x_right - 0.1, y_ring0 + 2.1, M1, M5)

    # CS gate bus on met1 to met3, parted on met1 where the reference drains drop to their track;
    # met3, the least loaded metal, widens down towards the track
    gaps = sorted((x - 0.43, x + 0.43) for x in ref_drains)
    bus_x0, bus_x1 = lo_x0 - 1.5, hi_x1
    edges = [bus_x0] + [edge for gap in gaps for edge in gap] + [bus_x1]
    for left, right in zip(edges[::2], edges[1::2]):
        d.box(M1, left, y_cs - 1.3, right, y_cs - 0.16)
        d.cuts(VIA1, left + 0.085, y_cs - 1.0, right - 0.085, y_cs - 0.6, 0.15, 0.17)
    d.stack(bus_x0, y_cs - 1.0, bus_x1, y_cs - 0.6, M2, M3)
    d.box(M3, bus_x0, y_cs - GATE_BUS, bus_x1, y_cs - 0.6)
    y_vref = y_cs - VREF_TRACK
    d.box(M1, x_left + 1.0, y_vref - 0.2, max(ref_drains) + 0.13, y_vref + 0.2)
    d.stack(x_left + 1.0, y_vref - 0.2, x_left + 1.6, y_vref + 0.2, M1, M2)

    # drain: met5 over the drain half and on north over the CG gate sheet, out between the MIMs
    d.box(M5, lo_x0, y_drain, hi_x1, y_bar)
    d.stack(exit_x0, y_bar - 2.0, exit_x1, mim_top + 2.0, M4, M5)

    # CG gates: a met1 sheet north of each row under the drain's met5, then met1 to met4 along
    # the sheet's far edge, clear of the drain exit, and met4 on up into the MIM top plates
    mims = [lo_x0 + 20.0, hi_x1 - 20.0 - C_CG]
    for (x0, x1, _, _), mim_x in zip(sections, mims):
        d.box(M1, x0, y_cg + cg_w + 0.16, x1, y_bar + 1.5)
        for left, right in ((x0, min(x1, exit_x0 - 0.6)), (max(x0, exit_x1 + 0.6), x1)):
            if right - left > 2.0:
                d.stack(left, y_bar + 0.3, right, y_bar + 1.5, M1, M4)
                d.box(M4, left, y_bar + 0.3, right, y_mim + 0.2)
        mim(d, mim_x, y_mim, C_CG)

    # MIM bottom plates reach vss through bands outside the ring, down to the vss strap
    y_bottom = y_cs - VSS_GAP - VSS_STRAP
    for band_x0, mim_x in ((x_left - 6.0, mims[0]), (x_right + 1.0, mims[1])):
        band_x1 = band_x0 + 5.0
        d.box(M3, band_x0, y_bottom, band_x1, mim_top + 0.3)
        d.box(M3, min(band_x0, mim_x), y_mim - 0.3, max(band_x1, mim_x + C_CG), mim_top + 0.3)
        d.stack(band_x0, y_ring0, band_x1, y_ring0 + 2.2, M3, M5)
    d.box(M3, x_left - 6.0, y_ring0 + 0.1, x_right + 6.0, y_ring0 + 2.1)

    # vss strap south of the gate bus
    d.box(M5, x_left - 6.0, y_bottom, x_right + 6.0, y_cs - VSS_GAP)

    return dict(y_cg=y_cg, mim_top=mim_top, centre=centre, lo_x0=lo_x0, mims=mims, y_bottom=y_bottom,
                y_gate_strip=y_bar + 0.9, gate_bus=(bus_x0, y_cs - GATE_BUS, y_cs - 0.6))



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
    device(INV_N, "vss", "range_hi_b", "range_hi", "nfet5"),
    device(CG_SWITCH_N, "vss", "cg_hi", "range_hi_b", "nfet5"),
    device(DRIVER_ON, "pd", "drv_hi_g", "range_hi", "nfet5"),
    device(REF_SWITCH, "ref_lo", "vref", "range_hi_b", "nfet5"),
]

# XMtail_hi in two islands, so that every finger lies within 15 um of a well tie
MIRROR_ROW = [
    dummy(PD_DIODE[0], PD_DIODE[1], "vdd"),
    device(PD_DIODE, "vdd", "pd", "pd"),
    device(DRIVER_BIAS, "vdd", "vb_drv", "pd"),
    device(DRIVER_BIAS_HI, "vdd", "vb_drv", "drv_hi_g"),
    device(Q_LO, "vdd", "vref", "pd"),
    device(Q_HI, "vdd", "q_hi", "pd"),
    device(TAIL_LO, "vdd", "tail", "pd"),
] + [device((TAIL_HI[0], TAIL_HI[1], TAIL_HI[2] // 2), "vdd", "tail_hi", "pd")] * 2 + [
    dummy(TAIL_HI[0], TAIL_HI[1], "vdd"),
]

# the pair in a thin-oxide well, the range switches and the inverter's pfet in a thick-oxide one
PAIR_ROW = pair_block()
SWITCH_ROW = [
    device(Q_SWITCH, "q_hi", "vref", "range_hi_b"),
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
# and the follower gates, which stay in their channel; pa_gate and vref sit nearest the stage
ROWS = NFET_ROW + MIRROR_ROW + PAIR_ROW + SWITCH_ROW
SPINE = nets(ROWS, first=["pa_gate", "vref"]) + nets(ROWS, gates=True) + ["vfb", "cg_hi"]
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
    y_cs = 20.0
    stage = draw_stage(d, 0.0, y_cs)
    spine = Spine(d, -9.0, SPINE, band=-3.5)

    # stage to spine: the reference on met2, vdd_pa from the CG gate strip on met4, and the CS gate
    # bus on met4 across the vss band to a met3 and met4 plate beside its track, which reaches
    # down to the pin; the plate's cuts keep clear of the track's own
    x_pa = spine.x["pa_gate"]
    bus_x0, bus_y0, bus_y1 = stage["gate_bus"]
    for layer in (M3, M4):
        d.box(layer, x_pa - 0.25, stage["y_bottom"], x_pa + 2.55, bus_y1)
    d.stack(x_pa + 0.4, stage["y_bottom"], x_pa + 2.55, bus_y1, M3, M4)
    d.box(M4, x_pa - 0.25, bus_y0, bus_x0 + 8.0, bus_y1)
    d.stack(bus_x0, bus_y0, bus_x0 + 8.0, bus_y1, M3, M4)
    spine.hook("vref", 1.6, y_cs - VREF_TRACK)
    spine.hook("vdd", stage["lo_x0"] + 1.0, stage["y_gate_strip"], layer=M4)
    trial = Drawing("trial")
    width = draw_quiet(trial, Spine(trial, -9.0, SPINE, band=-3.5), 0.0, stage["y_bottom"])
    draw_quiet(d, spine, spine.x["vdd"] - 2.0 - width, stage["y_bottom"])

    # cg_hi climbs the spine and crosses above the MIMs to the high-range MIM's top plate
    y_cg_hi = stage["mim_top"] + 3.0
    x_cg_hi = stage["mims"][1] + C_CG / 2
    spine.hook("cg_hi", x_cg_hi, y_cg_hi, layer=M4)
    d.box(M4, x_cg_hi - 2.0, stage["mim_top"] - 2.0, x_cg_hi + 2.0, y_cg_hi)

    # ports: control pins at the lower end of the spine, supplies and drain on their straps
    for net in ("pa_gate", "ibias", "range_hi", "range_hi_b", "vb_drv"):
        spine.reach(net, stage["y_bottom"])
        d.label(M3, net, spine.x[net], stage["y_bottom"] + 0.5)
    spine.finish()
    d.label(M5, "vss_pa", stage["centre"], stage["y_bottom"] + 1.0)
    d.label(M5, "drain", stage["centre"], stage["mim_top"] + 1.0)
    d.label(M4, "vdd_pa", stage["mims"][0] + C_CG / 2, stage["mim_top"] - 1.0)

    write(d, path)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_core.gds"))
