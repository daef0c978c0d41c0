"""IR drop of extracted nets: hand-solved networks, the breakdown on a small resistance file, and refusals."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from layout import ir_drop

ROOT = Path(__file__).resolve().parents[1]
CG = "sky130_fd_pr__nfet_g5v0d10v5"
CS = "sky130_fd_pr__nfet_01v8"
OFFSET = ir_drop.EXT2SPICE_OFFSET


def write(tmp_path, *body, name="core.spice"):
    path = tmp_path / name
    path.write_text("\n".join(["* core, extracted by Magic", ".subckt core drain pa_gate vss_pa vdd_pa",
                               *body, ".ends core", ""]))
    return str(path)


def cg(name, drain, source, width=10):
    return f"{name} {drain} vdd_pa {source} vss_pa {CG} w={width} l=0.5"


def run(capsys, *argv):
    """Exit code, printed lines and error text of one command line."""
    code = ir_drop.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


def millivolts(lines, label):
    """Every figure in mV on the line that begins with label."""
    line = next(line for line in lines if line.startswith(label))
    return [float(word) for word, unit in zip(line.split(), line.split()[1:]) if unit.startswith("mV")]


# Known answers

def test_ladder_with_equal_sinks(tmp_path, capsys):
    # 1 ohm from the pin to each of three terminals in turn, 0.1 A each: 0.3, 0.5 and 0.6 V
    path = write(tmp_path,
                 "R0 drain drain__label6xn1 1", "R1 drain__label6xn1 drain__label6xn2 1",
                 "R2 drain__label6xn2 drain__label6xn3 1",
                 *(cg(f"X{n}", f"drain__label6xn{n}", f"xcs__a_1_1t{n}") for n in (1, 2, 3)))
    code, lines, _ = run(capsys, path, "--net", "drain", "--current", 0.3)
    assert code == 0
    assert lines[0].startswith("drain: 3 resistors, 4 nodes, 300.0 mA into 3 terminals")
    assert millivolts(lines, "largest drop") == pytest.approx([600.0])
    assert "the drain of X3 (drain__label6xn3)" in lines[1]
    assert millivolts(lines, "mean drop") == pytest.approx([1400.0 / 3, 600.0], abs=0.01)


def test_star_shares_current_by_width(tmp_path):
    # widths 1, 2 and 1 share 0.1 A as 25, 50 and 25 mA through 1, 2 and 4 ohm
    path = write(tmp_path,
                 "R0 drain drain__label6xt1 1", "R1 drain drain__label6xt2 2", "R2 drain__label6xt3 drain 4",
                 cg("X1", "xcs__a_1_1t1", "drain__label6xt1", width=1),
                 cg("X2", "drain__label6xt2", "xcs__a_1_1t2", width=2),
                 cg("X3", "drain__label6xt3", "xcs__a_1_1t3", width=1))
    netlist = ir_drop.read_netlist(path)
    sinks = ir_drop.find_sinks(netlist.devices, "drain", 0.1)
    assert [sink.amps for sink in sinks] == pytest.approx([0.025, 0.05, 0.025])
    assert [sink.terminal for sink in sinks] == ["source", "drain", "drain"]
    network, _ = ir_drop.net_network(netlist.resistors, "drain", "drain")
    solution = ir_drop.solve(network, network.index["drain"], ir_drop.injections(network, sinks))
    drops = [solution.volts[network.index[sink.node]] for sink in sinks]
    assert drops == pytest.approx([0.025, 0.1, 0.1])
    result = ir_drop.figures(ir_drop.np.array(drops), ir_drop.np.array([sink.amps for sink in sinks]))
    assert result.worst == pytest.approx(0.1)
    assert result.mean == pytest.approx(0.25 * 0.025 + 0.5 * 0.1 + 0.25 * 0.1)


def test_swapped_drain_and_source_of_the_cs_fingers(tmp_path, capsys):
    # the bias device and the bodies on vss_pa take no current
    path = write(tmp_path,
                 "R0 vss_pa vss_pa__label5xn1 1", "R1 vss_pa__label5xn1 vss_pa__label5xt1 1",
                 "R2 vss_pa__label5xn1 vss_pa__label5xt2 3", "R3 vss_pa vss_pa__label5xt3 0.5",
                 f"X1 xcs__a_1_1t1 pa_gate__label0xt1 vss_pa__label5xt1 vss_pa__label5xt9 {CS} w=5 l=0.15",
                 f"X2 vss_pa__label5xt2 pa_gate__label0xt2 xcs__a_1_1t2 vss_pa__label5xt9 {CS} w=5 l=0.15",
                 f"X3 vss_pa__label5xt3 vref__a_2_2t1 vref__a_2_2t2 vss_pa__label5xt9 {CS} w=50 l=0.15")
    netlist = ir_drop.read_netlist(path)
    sinks = ir_drop.find_sinks(netlist.devices, "vss_pa", 0.2, "pa_gate")
    assert [(sink.device, sink.terminal, sink.amps) for sink in sinks] == [("X1", "source", 0.1), ("X2", "drain", 0.1)]
    code, lines, _ = run(capsys, path, "--net", "vss_pa", "--current", 0.2, "--source-of", "pa_gate")
    assert code == 0
    # 0.2 A through the shared ohm, then 0.1 A through 1 or 3 ohm
    assert millivolts(lines, "largest drop") == pytest.approx([500.0])
    assert "the drain of X2" in lines[1]
    assert millivolts(lines, "mean drop")[0] == pytest.approx(400.0)


def test_internal_net_by_prefix_with_a_chosen_pin(tmp_path, capsys):
    path = write(tmp_path,
                 "R0 xcs xcs__a_1_1n0 2", "R1 xcs__a_1_1n0 xcs__a_1_1t1 2", "R2 xcs__a_1_1n0 xcs_lo__a_3_3t1 7",
                 cg("X1", "drain__label6xt1", "xcs__a_1_1t1"))
    code, lines, _ = run(capsys, path, "--net", "xcs", "--pin", "xcs__a_1_1n0", "--current", 0.01)
    assert code == 0
    assert lines[0].startswith("xcs: 2 resistors, 3 nodes")
    assert "1 resistors from xcs to other nets are left out" in lines[1]
    assert millivolts(lines, "largest drop") == pytest.approx([20.0])


def test_island_without_a_terminal_is_left_out(tmp_path, capsys):
    path = write(tmp_path,
                 "R0 drain drain__label6xt1 1", "R1 drain__label6xn7 drain__label6xn8 1",
                 cg("X1", "drain__label6xt1", "xcs__a_1_1t1"))
    code, lines, _ = run(capsys, path, "--net", "drain", "--current", 0.1)
    assert code == 0
    assert "2 nodes on parts of the net without a terminal are left out" in lines[1]
    assert millivolts(lines, "largest drop") == pytest.approx([100.0])


def test_values_with_suffixes_and_continuations(tmp_path):
    path = write(tmp_path, "R0 drain drain__label6xt1 500m", "R1 drain drain__label6xt1", "+ 1.5", "R2 a b r=2k")
    assert [ohms for *_, ohms in ir_drop.read_netlist(path).resistors] == pytest.approx([0.5, 1.5, 2000])


# Refusals

@pytest.mark.parametrize("body, argv, message", [
    (["R0 drain drain__label6xt1 1", "R1 drain__label6xt1 drain__label6xt2 1", cg("X1", "drain__label6xt1", "s1"),
      cg("X2", "drain__label6xt3", "s2")], [], "(drain__label6xt3) is on no resistor"),
    (["R0 drain drain__label6xt1 1", "R1 drain__label6xt2 drain__label6xt3 1", cg("X1", "drain__label6xt1", "s1"),
      cg("X2", "drain__label6xt3", "s2")], [], "floating part of the net"),
    (["R0 drain drain__label6xt1 1x{a}", cg("X1", "drain__label6xt1", "s1")], [], "cannot read the value"),
    (["R0 drain drain__label6xt1 0", cg("X1", "drain__label6xt1", "s1")], [], "conducts without limit"),
    (["R0 vdd_pa vdd_pa__label7xt1 1", cg("X1", "drain__label6xt1", "s1")], [], "no resistor joins two nodes of drain"),
    (["R0 drain__label6xn1 drain__label6xt1 1", cg("X1", "drain__label6xt1", "s1")], [], "the pin drain is on no resistor"),
    (["R0 drain drain__label6xt1 1", f"X1 drain__label6xt1 g s b {CG} l=0.5"], [], "cannot read the width of X1"),
    (["R0 drain drain__label6xt1 1", cg("X1", "drain__label6xt1", "s1")], ["--source-of", "pa_gate"],
     "no MOS device with its gate on pa_gate"),
    (["R0 drain drain__label6xt1 1", cg("X1", "drain__label6xt1", "drain__label6xt1")], [], "no MOS device has"),
])
def test_broken_nets_are_refused(tmp_path, capsys, body, argv, message):
    code, lines, err = run(capsys, write(tmp_path, *body), "--net", "drain", "--current", 0.1, *argv)
    assert code == 1
    assert lines == []
    assert message in err


def test_missing_netlist_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "layout.ir_drop", str(tmp_path / "none.spice"), "--net", "drain",
                           "--current", "0.1"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "ir_drop:" in done.stderr and "none.spice" in done.stderr


# Places and the breakdown

# A CG finger (t1 at its gate, y 33) reaches its drain strip (n1, y 37) across the row, climbs a via
# (n1 to n2) and runs along the row to n3 and then out of it to the port's own node.
RES_EXT = """scale 1000 1 500000
rnode "label6x" 0 0 2000 10000 0
rnode "label6x.t1" 0 0 1000 6600 0
rnode "label6x.n1" 0 0 1000 7400 0
rnode "label6x.n2" 0 0 1000 7400 0
rnode "label6x.n3" 0 0 2000 7400 0
rnode "a_1_1.t1" 0 0 1000 6000 0
rnode "a_1_1.n0" 0 0 1000 5000 0
rnode "a_1_1.t9" 0 0 1200 5000 0
resist "label6x.t1" "label6x.n1" 3
resist "label6x.n1" "label6x.n2" 2
resist "label6x.n2" "label6x.n3" 1
resist "label6x.n3" "label6x" 4
resist "a_1_1.t1" "a_1_1.n0" 1
resist "a_1_1.n0" "a_1_1.t9" 1
"""


def extracted(tmp_path, res_ext=RES_EXT):
    """The netlist that ext2spice and the reduction make of RES_EXT: n1 and n2 are gone."""
    netlist = write(tmp_path,
                    f"R0 drain__label6xt1 drain__label6xn3 {6 + 3 * OFFSET}",
                    f"R1 drain__label6xn3 drain {4 + OFFSET}",
                    f"R2 xcs__a_1_1t1 xcs__a_1_1n0 {1 + OFFSET}", f"R3 xcs__a_1_1n0 xcs {1 + OFFSET}",
                    cg("X1", "drain__label6xt1", "xcs__a_1_1t1"))
    path = tmp_path / "core.res.ext"
    path.write_text(res_ext)
    return netlist, str(path)


def test_magic_names_of_the_netlist_nodes(tmp_path):
    netlist, res_ext = extracted(tmp_path)
    words = ir_drop.magic_words(ir_drop.read_netlist(netlist).nodes(), ir_drop.read_res_ext(res_ext).places)
    assert words["label6x"] == "drain"
    assert words["label6x.t1"] == "drain__label6xt1"
    assert words["label6x.n2"] == "drain__label6xn2"
    assert words["a_1_1.t1"] == "xcs__a_1_1t1"
    # the internal net bears the name of its last piece in sorted order
    assert words["a_1_1.t9"] == "xcs"


def test_breakdown_of_a_series_path(tmp_path, capsys):
    netlist, res_ext = extracted(tmp_path)
    output = tmp_path / "drop.json"
    code, lines, _ = run(capsys, netlist, "--net", "drain", "--current", 0.1, "--coordinates", res_ext,
                         "--rows", "32:38", "--json", output)
    assert code == 0
    assert lines[0].endswith("pin drain at (10.00, 50.00) um")
    volts = 0.1 * (10 + 4 * OFFSET)
    assert millivolts(lines, "largest drop") == pytest.approx([1e3 * volts], abs=0.01)
    assert "at (5.00, 33.00) um" in lines[1]
    assert "(1 via, 1 finger, 2 strap)" in lines[3]

    report = json.loads(output.read_text())
    assert report["worst"]["drop"] == pytest.approx(volts)
    assert report["worst"]["place"] == pytest.approx([5.0, 33.0])
    shorted = report["unreduced"]["shorted"]
    assert shorted["finger"]["worst"] == pytest.approx(0.1 * (3 + OFFSET), rel=1e-4)
    assert shorted["via"]["worst"] == pytest.approx(0.1 * (2 + OFFSET), rel=1e-4)
    assert shorted["strap"]["mean"] == pytest.approx(0.1 * (5 + 2 * OFFSET), rel=1e-4)
    path = report["unreduced"]["path"]
    assert path["resistors"] == 4
    assert [path[kind] for kind in ir_drop.CLASSES] == pytest.approx(
        [0.1 * (2 + OFFSET), 0.1 * (3 + OFFSET), 0.1 * (5 + 2 * OFFSET)])


def test_breakdown_without_rows_has_no_finger(tmp_path, capsys):
    netlist, res_ext = extracted(tmp_path)
    code, lines, _ = run(capsys, netlist, "--net", "drain", "--current", 0.1, "--coordinates", res_ext)
    assert code == 0
    assert any(line.split() == ["finger", "no", "resistor", "no", "resistor"] for line in lines)


def test_node_without_a_place_is_refused(tmp_path, capsys):
    netlist, res_ext = extracted(tmp_path, RES_EXT.replace('rnode "label6x.n3" 0 0 2000 7400 0\n', ""))
    code, _, err = run(capsys, netlist, "--net", "drain", "--current", 0.1, "--coordinates", res_ext)
    assert code == 1
    assert "1 nodes of drain have no place" in err and "drain__label6xn3" in err


def test_resistance_file_of_another_extraction_is_refused(tmp_path, capsys):
    netlist, res_ext = extracted(tmp_path, RES_EXT.replace('"label6x.n3" "label6x" 4', '"label6x.n3" "label6x" 8'))
    code, _, err = run(capsys, netlist, "--net", "drain", "--current", 0.1, "--coordinates", res_ext)
    assert code == 1
    assert "not of the same extraction" in err


def test_garbled_resistance_file_is_refused(tmp_path, capsys):
    netlist, res_ext = extracted(tmp_path, RES_EXT.replace("resist \"label6x.n2\" \"label6x.n3\" 1",
                                                           "resist \"label6x.n2\" \"label6x.n3\" one"))
    code, _, err = run(capsys, netlist, "--net", "drain", "--current", 0.1, "--coordinates", res_ext)
    assert code == 1
    assert "core.res.ext:" in err and "cannot read" in err


def test_missing_resistance_file_is_refused(tmp_path, capsys):
    netlist, _ = extracted(tmp_path)
    code, _, err = run(capsys, netlist, "--net", "drain", "--current", 0.1, "--coordinates", tmp_path / "none.res.ext")
    assert code == 1
    assert "none.res.ext" in err
