"""The merged netlist against Magic's one-device-a-finger netlist, in ngspice with the kit's models."""
import os
import re
import subprocess

import numpy as np
import pytest

from design import gmid
from layout import merge_fingers

from tests.test_merge_fingers import ROOT

ARRAY = ROOT / "tests" / "cases" / "finger_array.spice"


def renamed(text, name):
    return re.sub(r"\bfinger_array\b", name, text)


def nf_form(text):
    """The same array written the old way, one device with nf fingers (a shared body network)."""
    def rewrite(match):
        width = float(match.group("w")) * int(match.group("m"))
        return f"{match.group('head')} w={width:g} l={match.group('l')} nf={match.group('m')}"
    return re.sub(r"(?P<head>X\S+ .*?) w=(?P<w>[\d.]+) l=(?P<l>[\d.]+) m=(?P<m>\d+) mult=\d+", rewrite, text)


def deck(variants):
    lines = ["* finger merge against the unmerged array"]
    lines += gmid.kit_section("tt", gmid.kit_folder())
    for name, text in variants.items():
        lines.append(renamed(text, f"array_{name}"))
        # 50 ohm source and load, the load returned to the supply
        lines += [f"Vs_{name} src_{name} 0 dc 0.8 ac 1",
                  f"Rs_{name} src_{name} g_{name} 50",
                  f"Vd_{name} sup_{name} 0 1.8",
                  f"Rl_{name} sup_{name} d_{name} 50",
                  f"Vcg_{name} cg_{name} 0 1.8",
                  f"X{name} d_{name} g_{name} cg_{name} 0 array_{name}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"echo drain_{name} = $&i(vd_{name})" for name in variants]
    lines += ["ac dec 4 1e9 2e10", "set wr_singlescale"]
    lines += [f"wrdata ac_{name}.txt v(d_{name})" for name in variants]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(tmp_path, variants):
    # the kit is read as signoff reads it
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (tmp_path / "merge.cir").write_text(deck(variants))
    result = subprocess.run(["ngspice", "-b", "merge.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr[-2000:]
    figures = {}
    for name in variants:
        current = re.search(rf"^drain_{name} = (\S+)$", result.stdout, re.MULTILINE)
        assert current, f"no drain current for {name}"
        table = np.loadtxt(tmp_path / f"ac_{name}.txt", ndmin=2)
        assert table.shape == (6, 3), f"{name}: AC table of shape {table.shape}"
        # 50 ohm at both ends, so S21 is twice the load voltage over the source's
        figures[name] = (float(current.group(1)), 2 * (table[:, 1] + 1j * table[:, 2]))
    return figures


def test_merged_array_simulates_as_its_fingers(tmp_path):
    fingers = ARRAY.read_text()
    merged, before, after = merge_fingers.merge(ARRAY)
    assert (before, after) == (12, 2)
    figures = run(tmp_path, {"fingers": fingers, "merged": merged, "nf": nf_form(merged)})

    current, s21 = figures["fingers"]
    assert current < -3e-4, "the array should draw a bias current from its supply"
    merged_current, merged_s21 = figures["merged"]
    assert merged_current == pytest.approx(current, rel=1e-4)
    assert 20 * np.log10(np.abs(merged_s21 / s21)) == pytest.approx(0, abs=0.01)
    assert np.degrees(np.angle(merged_s21 / s21)) == pytest.approx(0, abs=0.1)

    # the old form shares one body network among its fingers, and the comparison sees it
    _, nf_s21 = figures["nf"]
    assert np.max(np.abs(20 * np.log10(np.abs(nf_s21 / s21)))) > 0.05
