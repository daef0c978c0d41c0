"""Thin-oxide stress from a netlist and a raw record with known terminal voltages."""
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, rawfile, stress

CASES = Path(__file__).parent / "cases"
F0 = 1.95e9

# Stand-in devices for the synthetic netlists, whose contents do not matter.
KIT = """
.subckt sky130_fd_pr__nfet_01v8 d g s b
R1 d s 1meg
.ends
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
R1 d s 1meg
.ends
"""


def netlist_file(tmp_path, body, name="deck.sp"):
    path = tmp_path / name
    path.write_text(f"* test deck\n{KIT}\n{body}\n.end\n")
    return path


def devices(tmp_path, body):
    return stress.thin_devices(stress.read_netlist(netlist_file(tmp_path, body)))


def record(**nets):
    """A record over two carrier periods, 32 samples each, with the nets given as functions of time."""
    time = np.arange(65) / (32 * F0)
    result = {"time": time}
    for name, value in nets.items():
        result[f"v({name})"] = np.broadcast_to(value(time) if callable(value) else value, time.shape).astype(float)
    return result


def carrier(offset, amplitude):
    return lambda time: offset + amplitude * np.sin(2 * np.pi * F0 * time)


# ngspice's own record of a small hierarchy

def test_devices_of_the_case_deck():
    found = stress.thin_devices(stress.read_netlist(CASES / "stress_tran.cir"))
    # The thick-oxide Xthick across 5.5 V is not among them.
    assert [(device.path, device.model, device.nets) for device in found] == [
        ("xdut.xsw", "sky130_fd_pr__nfet_01v8", ("high", "rf", "xdut.inner", "0")),
        ("xdut.xleaf.xp", "sky130_fd_pr__pfet_01v8_hvt", ("xdut.inner", "rf", "mid", "mid")),
        ("xdut.xleaf.mn", "sky130_fd_pr__nfet_01v8__model", ("rf", "mid", "0", "0")),
    ]


def test_peaks_of_the_case_record(stress_raw):
    found = stress.thin_devices(stress.read_netlist(CASES / "stress_tran.cir"))
    peaks = stress.peaks(found, rawfile.read(stress_raw))
    period = 1 / F0

    # high (2 V) over rf at its -0.5 V trough
    assert peaks[0].pair == "d-g"
    assert peaks[0].volts == pytest.approx(2.5, rel=1e-3)
    assert peaks[0].time % period == pytest.approx(0.75 * period, abs=1e-12)
    # mid (1.2 V) over rf at its trough, source and bulk alike, the first pair is kept
    assert (peaks[1].pair, peaks[1].volts) == ("s-g", pytest.approx(1.7, rel=1e-3))
    assert (peaks[2].pair, peaks[2].volts) == ("g-d", pytest.approx(1.7, rel=1e-3))


def test_worst_of_the_case(stress_raw):
    values = stress.measure_files(CASES / "stress_tran.cir", stress_raw)
    assert values["stress_max_v"] == pytest.approx(2.5, rel=1e-3)
    assert values["stress_worst"].startswith("xdut.xsw d-g 2.49")
    assert values["stress_worst"].endswith("(sky130_fd_pr__nfet_01v8)")


# Synthetic netlists

def test_all_six_pairs_with_their_sign(tmp_path):
    found = devices(tmp_path, "X1 nd ng ns nb sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    cases = [
        ({"nd": 1.0, "ng": 0.0, "ns": 0.2, "nb": 0.1}, "d-g", 1.0),
        ({"nd": 0.0, "ng": 0.1, "ns": 1.1, "nb": 0.1}, "s-d", 1.1),
        ({"nd": 0.0, "ng": -0.1, "ns": -0.2, "nb": -1.2}, "d-b", 1.2),
        ({"nd": 0.0, "ng": -1.3, "ns": 0.2, "nb": 0.1}, "s-g", 1.5),
        ({"nd": 0.0, "ng": 1.4, "ns": 0.0, "nb": -0.1}, "g-b", 1.5),
        ({"nd": 0.0, "ng": 0.0, "ns": -0.9, "nb": 0.9}, "b-s", 1.8),
    ]
    for nets, pair, volts in cases:
        peak = stress.peaks(found, record(**nets))[0]
        assert (peak.pair, peak.volts) == (pair, pytest.approx(volts))


def test_largest_magnitude_over_time_either_sign(tmp_path):
    found = devices(tmp_path, "X1 nd ng 0 0 sky130_fd_pr__nfet_01v8")
    # The gate swings 0.2 V up and 1.7 V down from the drain.
    values = stress.measure(found, record(nd=0.9, ng=carrier(0.15, 0.95)))
    assert values["stress_max_v"] == pytest.approx(1.7)
    assert values["stress_worst"] == "x1 d-g 1.7 V at 0.3846 ns (sky130_fd_pr__nfet_01v8)"


@pytest.mark.parametrize("order", [("xa", "xb"), ("xb", "xa")])
def test_worst_device_in_either_order(tmp_path, order):
    lines = {
        "xa": "Xa n1 n2 0 0 sky130_fd_pr__nfet_01v8",
        "xb": "Xb n3 n2 0 0 sky130_fd_pr__nfet_01v8",
    }
    found = devices(tmp_path, "\n".join(lines[name] for name in order))
    values = stress.measure(found, record(n1=1.1, n2=carrier(0.6, 0.5), n3=2.3))
    assert values["stress_max_v"] == pytest.approx(2.3)
    assert values["stress_worst"].startswith("xb d-s 2.3 V")


def test_thick_oxide_device_is_ignored(tmp_path):
    found = devices(tmp_path, """
X1 top in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X2 low in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
""")
    assert [device.path for device in found] == ["x2"]
    values = stress.measure(found, record(top=5.0, low=1.0, **{"in": 0.4}))
    assert values["stress_max_v"] == pytest.approx(1.0)


def test_hierarchy_resolves_ports_globals_and_ground(tmp_path):
    found = devices(tmp_path, """
.global vpwr
Xdut a gnd cell
.subckt cell p q
Xinner p inner q vpwr sky130_fd_pr__nfet_01v8
Xdeeper inner leaf
.ends
.subckt leaf x
Xm x vpwr 0 x sky130_fd_pr__nfet_01v8
.ends
""")
    assert [(device.path, device.nets) for device in found] == [
        ("xdut.xinner", ("a", "xdut.inner", "0", "vpwr")),
        ("xdut.xdeeper.xm", ("xdut.inner", "vpwr", "0", "xdut.inner")),
    ]


def test_deck_syntax_ngspice_accepts(tmp_path):
    # Continuations, spaced parameters, braces, inline comments and a second definition,
    # which ngspice ignores.
    include = tmp_path / "models"
    include.mkdir()
    (include / "cells.spice").write_text("""* cells
.subckt pair a b c
Xone a b c c sky130_fd_pr__nfet_01v8
+ w = {2*wunit} l = 0.15 ; a comment
.ends
""")
    found = devices(tmp_path, """
.include models/cells.spice
.subckt pair a b c
Xother a b c c sky130_fd_pr__nfet_01v8
.ends
Xtop
+ n1 n2 n3 pair $ a comment
.control
xnot a control line
.endc
""")
    assert [(device.path, device.nets) for device in found] == [("xtop.xone", ("n1", "n2", "n3", "n3"))]


def test_title_line_and_what_follows_end_are_not_read(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text(f"X9 a b c d sky130_fd_pr__nfet_01v8\n{KIT}\nX1 a b 0 0 sky130_fd_pr__nfet_01v8\n.end\nX2 a b 0 0 sky130_fd_pr__nfet_01v8\n")
    assert [device.path for device in stress.thin_devices(stress.read_netlist(path))] == ["x1"]


def test_flat_extracted_core(tmp_path):
    found = devices(tmp_path, """
.subckt pa_core gate drain vss
X0 drain gate vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X1 drain vdd_int drain vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
C0 gate vss 1f
.ends
Xdut g d 0 pa_core
""")
    assert [(device.path, device.nets) for device in found] == [("xdut.x0", ("d", "g", "0", "0"))]


# Missing or garbled input

def test_net_without_a_voltage_fails(tmp_path):
    found = devices(tmp_path, "Xdut a b cell\n.subckt cell p q\nX1 p q inner q sky130_fd_pr__nfet_01v8\n.ends")
    with pytest.raises(MeasureError, match=r"no voltage v\(xdut.inner\) in the record, for terminal s of xdut.x1"):
        stress.measure(found, record(a=1.0, b=0.0))


def test_netlist_without_thin_oxide_fails(tmp_path):
    found = devices(tmp_path, "X1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5")
    with pytest.raises(MeasureError, match="no thin-oxide transistor"):
        stress.measure(found, record(a=1.0, b=0.0))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read the netlist"):
        stress.read_netlist(tmp_path / "run.sp")


def test_missing_record_fails(tmp_path):
    path = netlist_file(tmp_path, "X1 a b 0 0 sky130_fd_pr__nfet_01v8")
    with pytest.raises(MeasureError, match="cannot read the file"):
        stress.measure_files(path, tmp_path / "stress.raw")


@pytest.mark.parametrize(
    "body, message",
    [
        (".include absent.spice", "absent.spice: cannot read"),
        (".include deck.sp", "includes itself"),
        (".lib /models/sky130.lib.spice tt", "a .lib call is not followed"),
        (".subckt cell a\nX1 a a a a sky130_fd_pr__nfet_01v8", "has no .ends"),
        (".ends", ".ends without .subckt"),
        (".subckt outer a\n.subckt inner b\n.ends\n.ends", ".subckt inside .subckt outer"),
        (".control\nrun", ".control without .endc"),
        ("X1 a b c sky130_fd_pr__nfet_01v8", "x1 is a sky130_fd_pr__nfet_01v8 with 3 nodes"),
        ("X1 sky130_fd_pr__nfet_01v8 w=1", "x1 has no node or no subcircuit name"),
        (".subckt cell a b\n.ends\nX1 n cell", "x1 gives 1 nodes to cell, which has 2 ports"),
        (".subckt loop a\nX1 a loop\n.ends\nX1 n loop", "loop instantiates itself"),
        ("M1 a b 0 nmos", "m1 has fewer than four nodes and a model"),
    ],
)
def test_garbled_netlist_fails(tmp_path, body, message):
    with pytest.raises(stress.NetlistError, match=message):
        devices(tmp_path, body)
