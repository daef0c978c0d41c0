"""Quiescent supply power after the start-up transient."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, idle, wrdata

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = 0.1e-9
START = 200e-9

# Currents settle to 2, 1 and 0.1 mA at 1.8 V, so the quiescent power is 5.58 mW
SETTLED = {"pa": 2e-3, "drv": 1e-3, "bias": 0.1e-3}


def quiescent(signs=None):
    signs = signs or {}
    time = SAMPLE * np.arange(5001)
    data = {"time": time}
    for number, (supply, current) in enumerate(SETTLED.items()):
        # A start-up surge that is gone long before START, plus a ripple of whole cycles
        surge = 20 * current * np.exp(-time / 10e-9)
        ripple = 0.1 * current * np.sin(2 * np.pi * time / 50e-9 + number)
        data[f"v_{supply}"] = np.full_like(time, 1.8)
        data[f"i_{supply}"] = signs.get(supply, 1) * (current + surge + ripple)
    return data


def test_quiescent_power():
    data = quiescent()
    values = idle.measure(data["time"], data, START)
    assert values["p_lo_mw"] == pytest.approx(5.58, rel=1e-6)


def test_start_up_surge_is_left_out():
    data = quiescent()
    assert idle.measure(data["time"], data, 0)["p_lo_mw"] > 5.58 * 1.1


def test_swapped_sign_fails():
    data = quiescent({"pa": -1, "drv": -1, "bias": -1})
    with pytest.raises(MeasureError, match="not positive"):
        idle.measure(data["time"], data, START)


def test_one_swapped_supply_fails():
    data = quiescent({"drv": -1})
    with pytest.raises(MeasureError, match="supply drv"):
        idle.measure(data["time"], data, START)


def test_no_draw_fails():
    data = quiescent()
    for supply in SETTLED:
        data[f"i_{supply}"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="not positive"):
        idle.measure(data["time"], data, START)


@pytest.mark.parametrize("start", [-1e-9, 500e-9, 600e-9])
def test_start_outside_the_record_fails(start):
    data = quiescent()
    with pytest.raises(MeasureError, match="outside the record"):
        idle.measure(data["time"], data, start)


def test_command_line_from_the_project_root(tmp_path):
    path = tmp_path / "idle_lo.txt"
    wrdata.write(path, "time", quiescent())
    result = subprocess.run(
        [sys.executable, "-m", "meas.idle", str(path), "--from", "200n"],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "p_lo_mw"
    assert float(value) == pytest.approx(5.58, rel=1e-5)


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert idle.main([str(tmp_path / "absent.txt"), "--from", "200n"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err
