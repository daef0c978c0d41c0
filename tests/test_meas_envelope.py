"""Envelope-path corner and overshoot on one- and two-pole steps under a carrier."""
import numpy as np
import pytest

from meas import MeasureError, envelope, wrdata

F0 = 1.95e9
SAMPLE = 10e-12
WINDOW = 150e-9


def one_pole(corner):
    tau = 1 / (2 * np.pi * corner)
    return lambda elapsed: 1 - np.exp(-elapsed / tau)


def two_pole(natural, damping):
    omega = 2 * np.pi * natural
    damped = omega * np.sqrt(1 - damping**2)
    ratio = damping / np.sqrt(1 - damping**2)
    return lambda elapsed: 1 - np.exp(-damping * omega * elapsed) * (np.cos(damped * elapsed) + ratio * np.sin(damped * elapsed))


def overshoot(damping):
    return 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping**2))


def gate(edges, responses, levels, carriers, end=None):
    """Bias at levels[k] after edge k, moving by responses[k]; carrier amplitudes likewise."""
    end = end or edges[-1] + WINDOW
    time = SAMPLE * np.arange(int(round(end / SAMPLE)) + 1)
    bias = np.full_like(time, levels[0])
    carrier = np.full_like(time, carriers[0])
    for number, (edge, response) in enumerate(zip(edges, responses), start=1):
        after = time >= edge
        elapsed = time[after] - edge
        bias[after] = levels[number - 1] + (levels[number] - levels[number - 1]) * response(elapsed)
        carrier[after] = carriers[number]
    return time, bias + carrier * np.cos(2 * np.pi * F0 * time + 0.7)


# Known answers

def test_one_pole_up_step():
    time, vg = gate([20e-9], [one_pole(20e6)], [0.55, 0.60], [0.2, 0.5])
    values = envelope.measure(time, vg, [20e-9], WINDOW)
    assert values["corner_mhz"] == pytest.approx(20, rel=1e-3)
    assert values["corner_edge_1_mhz"] == values["corner_mhz"]
    assert values["overshoot_pct"] < 0.01


def test_one_pole_down_step():
    time, vg = gate([20e-9], [one_pole(35e6)], [0.60, 0.52], [0.5, 0.1])
    values = envelope.measure(time, vg, [20e-9], WINDOW)
    assert values["corner_mhz"] == pytest.approx(35, rel=1e-3)
    assert values["overshoot_pct"] < 0.01


@pytest.mark.parametrize("levels", [(0.55, 0.60), (0.60, 0.55)])
def test_underdamped_step(levels):
    time, vg = gate([20e-9], [two_pole(30e6, 0.5)], levels, [0.2, 0.5])
    values = envelope.measure(time, vg, [20e-9], WINDOW)
    assert values["overshoot_pct"] == pytest.approx(overshoot(0.5), abs=0.05)


def test_slow_pole_that_settles_in_the_window():
    # The window holds 9.4 time constants
    time, vg = gate([20e-9], [one_pole(10e6)], [0.55, 0.60], [0.2, 0.5])
    assert envelope.measure(time, vg, [20e-9], WINDOW)["corner_mhz"] == pytest.approx(10, rel=2e-3)


# Worst over edges

@pytest.mark.parametrize("corners", [(20e6, 40e6), (40e6, 20e6)])
def test_lowest_corner_over_edges(corners):
    edges = [20e-9, 20e-9 + WINDOW]
    responses = [one_pole(corner) for corner in corners]
    time, vg = gate(edges, responses, [0.55, 0.60, 0.56], [0.2, 0.5, 0.25])
    values = envelope.measure(time, vg, edges, WINDOW)
    assert values["corner_mhz"] == pytest.approx(20, rel=1e-3)
    assert values["corner_edge_1_mhz"] == pytest.approx(corners[0] / 1e6, rel=1e-3)
    assert values["corner_edge_2_mhz"] == pytest.approx(corners[1] / 1e6, rel=1e-3)


@pytest.mark.parametrize("dampings", [(0.5, 0.7), (0.7, 0.5)])
def test_highest_overshoot_over_edges(dampings):
    edges = [20e-9, 20e-9 + WINDOW]
    responses = [two_pole(30e6, damping) for damping in dampings]
    time, vg = gate(edges, responses, [0.55, 0.60, 0.56], [0.2, 0.5, 0.25])
    values = envelope.measure(time, vg, edges, WINDOW)
    assert values["overshoot_pct"] == pytest.approx(overshoot(0.5), abs=0.05)


# Failures

def test_no_step_fails():
    time, vg = gate([20e-9], [one_pole(20e6)], [0.55, 0.5505], [0.2, 0.5])
    with pytest.raises(MeasureError, match="no step"):
        envelope.measure(time, vg, [20e-9], WINDOW)


def test_unsettled_window_fails():
    # The window holds 4.7 time constants, which would overstate the corner by 6 %
    time, vg = gate([20e-9], [one_pole(5e6)], [0.55, 0.60], [0.2, 0.5])
    with pytest.raises(MeasureError, match="not settled"):
        envelope.measure(time, vg, [20e-9], WINDOW)


def test_edge_too_close_to_the_start_fails():
    time, vg = gate([3e-9], [one_pole(20e6)], [0.55, 0.60], [0.2, 0.5])
    with pytest.raises(MeasureError, match="outside the record"):
        envelope.measure(time, vg, [3e-9], WINDOW)


def test_window_past_the_end_fails():
    time, vg = gate([20e-9], [one_pole(20e6)], [0.55, 0.60], [0.2, 0.5], end=100e-9)
    with pytest.raises(MeasureError, match="outside the record"):
        envelope.measure(time, vg, [20e-9], WINDOW)


def test_overlapping_windows_fail():
    time, vg = gate([20e-9], [one_pole(20e6)], [0.55, 0.60], [0.2, 0.5])
    with pytest.raises(MeasureError, match="at least the"):
        envelope.measure(time, vg, [20e-9, 100e-9], WINDOW)


# Command line

def test_command_line(tmp_path, capsys):
    edges = [20e-9, 20e-9 + WINDOW]
    time, vg = gate(edges, [one_pole(40e6), one_pole(25e6)], [0.55, 0.60, 0.56], [0.2, 0.5, 0.25])
    path = tmp_path / "envelope.txt"
    wrdata.write(path, "time", {"time": time, "vg": vg})
    assert envelope.main([str(path), "--edges", "20n,170n", "--window", "150ns"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(lines) == ["corner_mhz", "overshoot_pct", "corner_edge_1_mhz", "corner_edge_2_mhz"]
    assert float(lines["corner_mhz"]) == pytest.approx(25, rel=1e-3)


def test_command_line_fails_without_vg(tmp_path, capsys):
    time = SAMPLE * np.arange(1000)
    path = tmp_path / "envelope.txt"
    wrdata.write(path, "time", {"time": time, "v(pa_gate)": np.zeros_like(time)})
    assert envelope.main([str(path), "--edges", "2n", "--window", "5n"]) == 1
    assert "no vector vg" in capsys.readouterr().err
