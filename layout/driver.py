"""Layout of the driver: the CS segments under their switches, the bias diode, the input match and the sw_hi inverter."""

import pathlib
import sys

from layout.rows import (
    Drawing, HVI, M1, M2, M3, M4, NWELL, Row, VIA1, mim, poly_resistor, ring, snap, tap, write,
)

# transistor sizes from cells/driver.spice, as (finger width, L, fingers)
CS_LO = (5.0, 0.15, 20)           # XMlo
CS_HI = (5.0, 0.15, 40)           # XMhi
BIAS = (5.0, 0.15, 1)             # XMbias
SWITCH = (10.0, 0.5, 30)          # XMlo_sw and XMhi_sw, thick oxide
INV_P = (10.0, 0.5, 1)            # XMsw_p, thick oxide
INV_N = (5.0, 0.5, 1)             # XMsw_n, thick oxide

# MIM sides and generic poly resistors as (w, l)
C_IN = 70.0                       # XCin
C_VB = 80.0                       # XCvb
C_SW = 70.0                       # XCsw
R_MATCH = (2.0, 2.0)              # XRmatch
R_SWITCH = (2.0, 2.07)            # XRsw_hi

# floorplan, with the CS fingers' bottom at y = 0 and the ring's left edge at x = 0
SECTION_X = 2.5                   # the low switch's left edge
SECTION_GAP = 3.0                 # between the two switches
SWITCH_Y = 8.5                    # the switches' bottom
RING_Y = -6.0                     # the ring's bottom
MIM_TOP = -10.0                   # top edge of every MIM
GATE_LINK = 1.0                   # half width of the met3 from the gate bus to Cin
VB_TRACK = -3.72                  # centre of the vb_drv track, level with Rmatch's lower end

# met1 spans of the (source, drain) strips; the CS drains and the switch sources meet on met2 over
# the low part of the switches, and the switch drains leave on met2 over the high part
CS_STRIPS = ((0.0, 3.5), (1.5, 5.0))
SWITCH_STRIPS = ((0.0, 5.5), (4.5, 10.0))
VSS_BAND = (0.6, 3.0)             # met2 and met3 over the CS sources
SOURCE_BAND = (0.3, 3.0)          # met2 over the switch sources, from the switches' bottom
OUT_BAR = (10.5, 13.0)            # met2 and met3 north of the switch drains, from the switches' bottom
VDD_TRACK = (6.5, 7.3)            # met3 between the CS rows and the switches


def width(size):
    w, l, fingers = size
    return 0.29 + fingers * (l + 0.17 + 2 * (0.06 if l >= 0.5 else 0.08))


def section(d, x0, cs_size, clusters, with_bias):
    """One segment: its CS clusters under its switch. Returns the switch row and the CS rows."""
    assert BIAS[:2] == cs_size[:2]
    cs_w, cs_l, _ = cs_size
    sw_w, sw_l, sw_fingers = SWITCH
    switch = Row(d, x0, SWITCH_Y, "nfet5", sw_w, sw_l, sw_fingers, [(0, sw_fingers, "bottom")], SWITCH_STRIPS)
    sources, drains = range(0, sw_fingers + 1, 2), range(1, sw_fingers + 1, 2)
    band0, band1 = SWITCH_Y + SOURCE_BAND[0], SWITCH_Y + SOURCE_BAND[1]
    switch.via1(sources, band0, band1)
    d.box(M2, switch.x0, band0, switch.x1, band1)
    switch.via1(drains, SWITCH_Y + 6.0, SWITCH_Y + sw_w)
    for i in drains:
        d.box(M2, switch.sd[i] - 0.16, SWITCH_Y + 6.0, switch.sd[i] + 0.16, SWITCH_Y + OUT_BAR[0] + 0.1)

    # the gate bar widened on met1 below the row
    bar_x0, bar_x1, _, bar_y1 = switch.bar[0]
    d.box(M1, bar_x0, SWITCH_Y - 0.7, bar_x1, bar_y1)

    rows = []
    step = (switch.x1 - switch.x0) / len(clusters)
    for i, count in enumerate(clusters):
        fingers = count + (BIAS[2] if with_bias and i == 0 else 0)
        x = snap(switch.x0 + (i + 0.5) * step - width((cs_w, cs_l, fingers)) / 2)
        bars = [(0, count, "bottom")] + ([(count, fingers - count, "top")] if fingers > count else [])
        row = Row(d, x, 0.0, "nfet", cs_w, cs_l, fingers, bars, CS_STRIPS)
        row.via1(range(0, fingers + 1, 2), VSS_BAND[0], VSS_BAND[1])
        drains = range(1, count + 1, 2)
        row.via1(drains, 3.7, cs_w)
        for j in drains:
            d.box(M2, row.sd[j] - 0.16, 3.7, row.sd[j] + 0.16, band1)
        rows.append(row)
    return switch, rows


def main(path):
    d = Drawing("driver")
    cs_w = CS_LO[0]
    lo_x0 = SECTION_X
    hi_x0 = lo_x0 + width(SWITCH) + SECTION_GAP
    lo_switch, lo_rows = section(d, lo_x0, CS_LO, [10, 10], True)
    hi_switch, hi_rows = section(d, hi_x0, CS_HI, [20, 20], False)
    right = hi_switch.x1
    cs_rows = lo_rows + hi_rows

    # bias diode: its drain column runs up onto its own gate bar and down to the vb_drv track
    diode = lo_rows[0]
    x_vb = diode.sd[-1]
    d.box(M1, x_vb - 0.13, VB_TRACK - 0.2, x_vb + 0.13, cs_w + 0.39)

    # ties between the clusters up to the tie row, joined to the CS sources' band
    gaps = [(a.x1 + b.x0) / 2 for a, b in zip(cs_rows, cs_rows[1:])]
    for x in gaps:
        x = snap(x - 0.25)
        tap(d, x, 0.0, x + 0.5, cs_w + 0.8)
        d.cuts(VIA1, x + 0.085, VSS_BAND[0] + 0.085, x + 0.415, VSS_BAND[1] - 0.085, 0.15, 0.17)
    tap(d, 0.5, cs_w + 0.8, right - 0.3, cs_w + 1.3, metal=False)

    # CS sources' band on met2 and met3, out to the ring's left side
    d.stack(0.0, VSS_BAND[0], right, VSS_BAND[1], M2, M3)
    d.cuts(VIA1, 0.085, VSS_BAND[0] + 0.085, 0.415, VSS_BAND[1] - 0.085, 0.15, 0.17)

    # CS gate bus: met1 under the bars, parted where the diode's drain drops through, and met2
    # and met3 along its whole length
    bus_x0, bus_x1 = lo_x0, right
    for x0, x1 in ((bus_x0, x_vb - 0.43), (x_vb + 0.43, bus_x1)):
        d.box(M1, x0, -1.3, x1, -0.16)
        d.cuts(VIA1, x0 + 0.085, -1.0, x1 - 0.085, -0.6, 0.15, 0.17)
    d.stack(bus_x0, -1.0, bus_x1, -0.6, M2, M3)

    # input match: Rmatch from the bus's left end down to the vb_drv track
    r_w, r_l = R_MATCH
    x_match = lo_x0 + r_w / 2
    poly_resistor(d, x_match, VB_TRACK + 0.335, r_w, r_l)
    d.box(M1, 0.9, VB_TRACK - 0.2, x_vb + 0.13, VB_TRACK + 0.2)
    d.stack(0.9, VB_TRACK - 0.5, 2.1, VB_TRACK + 0.5, M1, M4)

    # low switch's gate to the vdd_drv track at its left end
    bar_x0 = lo_switch.bar[0][0]
    d.box(M1, 1.0, VDD_TRACK[0], 2.0, SWITCH_Y - 0.16)
    d.box(M1, 1.0, SWITCH_Y - 0.7, bar_x0 + 0.5, SWITCH_Y - 0.16)
    d.stack(1.0, VDD_TRACK[0], 2.0, VDD_TRACK[1], M1, M3)

    # high switch's gate resistor, standing beside the switch with its upper end on the gate bar
    r_w, r_l = R_SWITCH
    x_gate_res = right + 0.6 + r_w / 2
    top = SWITCH_Y - 1.2
    gate_lower, gate_upper = poly_resistor(d, x_gate_res, top - r_l, r_w, r_l)
    bar_x1 = hi_switch.bar[0][1]
    d.box(M1, bar_x1 - 0.5, gate_upper[1], gate_upper[2], SWITCH_Y - 0.5)

    # sw_hi inverter beyond it: the nfet level with the CS rows, the pfet level with the switches
    # in its own well, and their gates joined on met1 between them
    x_inv = right + 4.5
    n_w, n_l, _ = INV_N
    p_w, p_l, _ = INV_P
    inv_n = Row(d, x_inv, 0.0, "nfet5", n_w, n_l, 1, [(0, 1, "top")])
    inv_p = Row(d, x_inv, SWITCH_Y, "pfet5", p_w, p_l, 1, [(0, 1, "bottom")])
    n_bar, p_bar = inv_n.bar[0], inv_p.bar[0]
    d.box(M1, n_bar[0], n_bar[2], n_bar[1], p_bar[3])
    x_sw = inv_n.sd[0]
    inv_n.via1([0], 1.0, n_w - 0.5)
    inv_p.via1([0], SWITCH_Y + 0.5, SWITCH_Y + 3.5)
    d.box(M2, x_sw - 0.16, -0.5, x_sw + 0.16, SWITCH_Y + 3.5)
    d.cuts(VIA1, gate_lower[0] + 0.1, gate_lower[1], gate_lower[2] - 0.1, gate_lower[3], 0.15, 0.17)
    d.box(M2, gate_lower[0], gate_lower[1], x_sw + 0.16, gate_lower[3])

    # the pfet's well tie on vdd_drv, down to the track
    tap_x0 = inv_p.x1 + 0.4
    tap(d, tap_x0, SWITCH_Y, tap_x0 + 0.5, SWITCH_Y + p_w, "n")
    d.box(M1, inv_p.sd[1] - 0.13, SWITCH_Y + 4.5, tap_x0 + 0.25, SWITCH_Y + 5.5)
    d.box(M1, tap_x0, VDD_TRACK[0], tap_x0 + 0.5, SWITCH_Y)
    d.stack(tap_x0 - 0.2, VDD_TRACK[0], tap_x0 + 0.7, VDD_TRACK[1], M1, M3)
    d.box(M3, 1.0, VDD_TRACK[0], tap_x0 + 0.7, VDD_TRACK[1])
    for layer in (NWELL, HVI):
        d.box(layer, x_inv - 1.0, SWITCH_Y - 1.0, tap_x0 + 1.5, SWITCH_Y + p_w + 1.0)

    # tie ring; the nfet's source reaches its right side on met1
    x_ring = tap_x0 + 3.0
    y_ring = SWITCH_Y + OUT_BAR[1] + 1.3
    ring(d, 0.0, RING_Y, x_ring, y_ring)
    d.box(M1, inv_n.sd[1] - 0.13, 2.0, x_ring - 0.25, 3.0)

    # switch drains' bar
    out0, out1 = SWITCH_Y + OUT_BAR[0], SWITCH_Y + OUT_BAR[1]
    d.stack(lo_switch.x0, out0, right, out1, M2, M3)

    # MIMs south of the ring: Cin under the gate bus, Cvb west of it, Csw east under the inverter
    sw_x0 = x_inv - 5.0
    in_x0 = sw_x0 - 3.0 - C_IN
    vb_x0 = in_x0 - 3.0 - C_VB
    for x0, side in ((vb_x0, C_VB), (in_x0, C_IN), (sw_x0, C_SW)):
        mim(d, x0, MIM_TOP - side, side)

    # gate bus down to Cin's bottom plate
    x_link = (lo_switch.x1 + hi_switch.x0) / 2
    d.box(M3, x_link - GATE_LINK, MIM_TOP, x_link + GATE_LINK, -0.6)

    # vb_drv on met4 from the track's end over to Cvb's top plate
    x_vb_drop = vb_x0 + C_VB - 8.0
    d.box(M4, 0.9, -8.0, 2.1, VB_TRACK + 0.5)
    d.box(M4, x_vb_drop, -8.0, 2.1, -7.0)
    d.box(M4, x_vb_drop, MIM_TOP - 2.0, x_vb_drop + 2.0, -7.0)

    # vss_drv: the CS sources' band out past the ring's left side and down to Cvb's bottom plate,
    # and the ring's lower right corner down to Csw's
    d.box(M3, -2.0, VSS_BAND[0], 0.2, VSS_BAND[1])
    d.box(M3, -2.0, -8.3, -0.5, VSS_BAND[1])
    d.box(M3, x_vb_drop - 10.0, -8.3, -0.5, -7.5)
    d.box(M3, x_vb_drop - 10.0, MIM_TOP - 0.5, x_vb_drop - 2.0, -7.5)
    d.stack(x_ring - 3.0, RING_Y + 0.05, x_ring - 0.5, RING_Y + 0.45, M1, M3)
    d.box(M3, x_ring - 3.0, MIM_TOP, x_ring - 0.5, RING_Y + 0.45)

    # sw_hi on met4 from the inverter's drains down to Csw's top plate
    d.stack(x_sw - 0.6, -0.5, x_sw + 0.6, 0.5, M2, M4)
    d.box(M4, x_sw - 0.6, MIM_TOP - 2.0, x_sw + 0.6, 0.5)

    # ports
    d.label(M4, "rfin", in_x0 + C_IN / 2, MIM_TOP - C_IN / 2)
    d.label(M3, "out", (lo_switch.x0 + right) / 2, (out0 + out1) / 2)
    d.label(M4, "vb_drv", x_vb_drop + 1.0, -7.5)
    d.label(M1, "range_hi_b", (n_bar[0] + n_bar[1]) / 2, (n_bar[3] + p_bar[2]) / 2)
    d.label(M3, "vdd_drv", (lo_switch.x1 + hi_switch.x0) / 2, sum(VDD_TRACK) / 2)
    d.label(M3, "vss_drv", -1.25, -4.0)

    write(d, path)


if __name__ == "__main__":
    main(pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/driver.gds"))
