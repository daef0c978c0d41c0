"""Finger merge of extracted netlists: known answers, what stays apart, and broken input."""
import subprocess
import sys
from pathlib import Path

import pytest

from layout import merge_fingers
from layout.merge_fingers import NetlistError

ROOT = Path(__file__).resolve().parents[1]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def netlist(*body):
    return "\n".join(["* cell, extracted by Magic", ".subckt cell d g s b", *body, ".ends cell", ""])


def merged(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    result, _, _ = merge_fingers.merge(path)
    return result


def devices(text):
    """MOS lines as {name: (nets, params)}."""
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "fet" in line:
            nets = tuple(tokens[1:5])
            params = {key: merge_fingers.parse_number(value)
                      for key, value in (token.split("=") for token in tokens[6:])}
            found[tokens[0]] = (nets, params)
    return found


# Known answers

def test_four_fingers_become_one_device(tmp_path):
    fingers = [f"X{n} d g s b {NFET} ad=0.3 pd=2.6 as=0.2 ps=2.4 w=1 l=0.15" for n in range(4)]
    result = devices(merged(tmp_path, netlist(*fingers)))
    assert list(result) == ["X0"]
    nets, params = result["X0"]
    assert nets == ("d", "g", "s", "b")
    assert params == pytest.approx({"ad": 0.3, "pd": 2.6, "as": 0.2, "ps": 2.4, "w": 1, "l": 0.15, "m": 4, "mult": 4})


def test_counts_before_and_after(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(netlist(*(f"X{n} d g s b {NFET} w=1 l=0.15" for n in range(6)),
                            f"X9 d g s b {PFET} w=1 l=0.15"))
    _, before, after = merge_fingers.merge(path)
    assert (before, after) == (7, 2)


def test_junctions_are_the_mean_of_the_fingers(tmp_path):
    # an end finger of a row has the larger outer diffusion
    text = netlist(f"X0 d g s b {NFET} ad=0.3 pd=2.6 as=0.5 ps=4.0 w=1 l=0.15",
                   f"X1 d g s b {NFET} ad=0.3 pd=2.6 as=0.2 ps=2.4 w=1 l=0.15",
                   f"X2 d g s b {NFET} ad=0.3 pd=2.6 as=0.2 ps=2.4 w=1 l=0.15")
    _, params = devices(merged(tmp_path, text))["X0"]
    assert params["as"] == pytest.approx(0.3) and params["ps"] == pytest.approx(8.8 / 3)
    assert params["m"] == 3


def test_swapped_drain_and_source_merge_with_their_areas(tmp_path):
    # the drain side is the one with 1.0 of area in both fingers
    text = netlist(f"X0 d g s b {NFET} ad=1.0 pd=4 as=0.5 ps=3 w=1 l=0.15",
                   f"X1 s g d b {NFET} ad=0.5 pd=3 as=1.0 ps=4 w=1 l=0.15")
    result = devices(merged(tmp_path, text))
    assert list(result) == ["X0"]
    nets, params = result["X0"]
    assert nets == ("d", "g", "s", "b")
    assert params["ad"] == pytest.approx(1.0) and params["as"] == pytest.approx(0.5)
    assert params["pd"] == pytest.approx(4.0) and params["ps"] == pytest.approx(3.0)


def test_first_finger_keeps_its_orientation(tmp_path):
    text = netlist(f"X0 s g d b {NFET} ad=0.5 as=1.0 w=1 l=0.15",
                   f"X1 d g s b {NFET} ad=1.0 as=0.5 w=1 l=0.15")
    nets, params = devices(merged(tmp_path, text))["X0"]
    assert nets == ("s", "g", "d", "b")
    assert params["ad"] == pytest.approx(0.5) and params["as"] == pytest.approx(1.0)


def test_merged_devices_merge_by_their_counts(tmp_path):
    text = netlist(f"X0 d g s b {NFET} w=1 l=0.15 ad=0.3 as=0.2 m=3 mult=3",
                   f"X1 d g s b {NFET} w=1 l=0.15 ad=0.7 as=0.6")
    _, params = devices(merged(tmp_path, text))["X0"]
    assert params == pytest.approx({"w": 1, "l": 0.15, "ad": 0.4, "as": 0.3, "m": 4, "mult": 4})


def test_merging_twice_changes_nothing(tmp_path):
    once = merged(tmp_path, netlist(*(f"X{n} d g s b {NFET} ad=0.3 as=0.2 w=1 l=0.15" for n in range(3))))
    assert merged(tmp_path, once) == once


def test_continuation_lines_are_read(tmp_path):
    text = netlist(f"X0 d g s b {NFET}", "+ ad=0.3 as=0.2", "* a comment inside the card", "+ w=1 l=0.15",
                   f"X1 d g s b {NFET} ad = 0.3 as = 0.2 w = 1 l = 0.15")
    result = merged(tmp_path, text)
    _, params = devices(result)["X0"]
    assert params == pytest.approx({"ad": 0.3, "as": 0.2, "w": 1, "l": 0.15, "m": 2, "mult": 2})
    assert "+" not in result


def test_values_with_scale_suffixes(tmp_path):
    text = netlist(f"X0 d g s b {NFET} w=1u l=150n", f"X1 d g s b {NFET} w=1e-6 l=0.15u")
    _, params = devices(merged(tmp_path, text))["X0"]
    assert params["w"] == pytest.approx(1e-6) and params["m"] == 2


# What stays apart

@pytest.mark.parametrize("other", [
    f"X1 d g s b {NFET} w=1 l=0.5",
    f"X1 d g s b {PFET} w=1 l=0.15",
    f"X1 d g2 s b {NFET} w=1 l=0.15",
    f"X1 d g s b2 {NFET} w=1 l=0.15",
    f"X1 d2 g s b {NFET} w=1 l=0.15",
    f"X1 d g s b {NFET} w=2 l=0.15",
    f"X1 d g s b {NFET} w=2 l=0.15 nf=2",
    f"X1 d g s b {NFET} w=1 l=0.15 mult=2",
], ids=["length", "model", "gate", "body", "drain", "width", "finger_count", "mult"])
def test_fingers_that_differ_stay_apart(tmp_path, other):
    text = netlist(f"X0 d g s b {NFET} w=1 l=0.15", other)
    assert merged(tmp_path, text) == text


def test_other_subcircuits_are_merged_separately(tmp_path):
    text = netlist(f"X0 d g s b {NFET} w=1 l=0.15") + netlist(f"X0 d g s b {NFET} w=1 l=0.15").replace(
        "* cell, extracted by Magic\n", "")
    assert merged(tmp_path, text) == text


def test_finger_with_expression_is_copied(tmp_path):
    text = netlist(f"X0 d g s b {NFET} w={{2*wf}} l=0.15", f"X1 d g s b {NFET} w=1 l=0.15")
    assert merged(tmp_path, text) == text


# Everything else passes through

def test_capacitors_resistors_and_header_are_untouched(tmp_path):
    kept = [
        "Cw0 d s 1.25e-15",
        "C1 g b 3.5e-16",
        "X20 d s sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
        "X21 d g b sky130_fd_pr__res_high_po_0p69 l=5.26",
        "R1 g b 1k",
        "Xsub d s other_cell",
        "+ p=1",
    ]
    text = netlist(f"X0 d g s b {NFET} w=1 l=0.15", *kept, f"X1 d g s b {NFET} w=1 l=0.15")
    result = merged(tmp_path, text)
    assert "\n".join(kept) in result
    assert result.startswith("* cell, extracted by Magic\n.subckt cell d g s b\n")
    assert result.endswith(".ends cell\n")
    assert len(devices(result)) == 1


def test_control_block_is_copied(tmp_path):
    text = netlist(f"X0 d g s b {NFET} w=1 l=0.15", ".control", "op", "print v(d)", ".endc")
    assert merged(tmp_path, text) == text


def test_line_endings_are_kept(tmp_path):
    text = netlist(f"X0 d g s b {NFET} w=1 l=0.15", f"X1 d g s b {NFET} w=1 l=0.15", "C0 d s 1f")
    result = merged(tmp_path, text.replace("\n", "\r\n"))
    assert "\n" not in result.replace("\r\n", "")


# Broken input

def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        merge_fingers.merge(tmp_path / "absent.spice")


def test_empty_file(tmp_path):
    with pytest.raises(NetlistError, match="empty"):
        merged(tmp_path, "\n  \n")


@pytest.mark.parametrize("text, message", [
    (netlist(f"X0 d g s b {NFET} w=1 l=0.15")[:-len(".ends cell\n")], "no .ends"),
    (f"X0 d g s b {NFET} w=1 l=0.15\n", "no .subckt"),
    (netlist(f"X0 d g s {NFET} w=1 l=0.15"), "3 nets"),
    (netlist(f"X0 d g s b {NFET} l=0.15"), "no w"),
    (netlist(f"X0 d g s b {NFET} w=1 l=0.15 nf=1.5"), "whole count"),
    (netlist(f"X0 d g s b {NFET} w=1 l=0.15 m=0"), "whole count"),
    (netlist("hello"), "too short"),
    (netlist("@@ d g s b"), "not a SPICE card"),
    ("+ w=1\n" + netlist(), "continuation"),
    (".ends cell\n", ".ends with no .subckt"),
], ids=["cut_short", "no_subckt", "three_nets", "no_width", "fractional_nf", "zero_m", "short", "symbol",
        "leading_continuation", "stray_ends"])
def test_garbled_netlist(tmp_path, text, message):
    with pytest.raises(NetlistError, match=message):
        merged(tmp_path, text)


def test_binary_file(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(NetlistError, match="cannot read"):
        merge_fingers.merge(path)


# Command line

def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(netlist(*(f"X{n} d g s b {NFET} w=1 l=0.15" for n in range(4))))
    target = tmp_path / "out" / "cell_merged.spice"
    run = subprocess.run([sys.executable, "-m", "layout.merge_fingers", str(source), str(target)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "4 MOS devices merged into 1" in run.stdout
    assert "m=4 mult=4" in target.read_text()


def test_command_fails_and_leaves_no_stale_output(tmp_path, capsys):
    target = tmp_path / "cell_merged.spice"
    target.write_text("left from an earlier run")
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(target)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not target.exists()
