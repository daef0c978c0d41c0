import subprocess
import sys
from pathlib import Path

import pytest

from layout import netcap

ROOT = Path(__file__).resolve().parents[1]


def write(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return path


def test_capacitance_summed_per_net_and_pair(tmp_path):
    path = write(tmp_path, """* extracted
.subckt core a b c
C0 a b 1.5f
C1 b a 0.5f
C2 a c 2e-15
C3 c c 9f
X0 a b c c sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
""")
    pairs, totals = netcap.tally(netcap.capacitors(path))
    assert pairs[("a", "b")] == pytest.approx(2e-15)
    assert pairs[("a", "c")] == pytest.approx(2e-15)
    assert totals["a"] == pytest.approx(4e-15)
    assert totals["b"] == pytest.approx(2e-15)
    assert totals["c"] == pytest.approx(2e-15)


@pytest.mark.parametrize("text, farads", [("1.5f", 1.5e-15), ("2p", 2e-12), ("30a", 30e-18), ("1e-15", 1e-15)])
def test_capacitance_units(text, farads):
    assert netcap.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["C0 a b 1.5q\n", "C0 a b\n", "* no capacitor here\n"])
def test_garbled_netlist_fails(tmp_path, text):
    path = write(tmp_path, text)
    with pytest.raises(ValueError):
        netcap.capacitors(path)


def test_missing_netlist_fails_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "netcap.py"), str(tmp_path / "none.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "netcap:" in done.stderr
