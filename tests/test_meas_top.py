"""Range-switch settling and whole-IP gain on synthetic output envelopes."""
import numpy as np
import pytest

from meas import MeasureError, top, wrdata

F0 = 1.95e9
PERIOD = 1 / F0
SAMPLE = 20e-12
WINDOW = 400e-9
SOURCE = 0.1
GAINS = {"hi": 20.0, "lo": 5.0}


def amplitude_for(gain_db):
    return SOURCE * np.sqrt(10 ** (gain_db / 10)) / 2


def output(edges, gains, taus, start_db=-20.0):
    """vout steps between gains; after each edge the level error in dB decays with taus[k]."""
    end = edges[-1] + WINDOW
    time = SAMPLE * np.arange(int(round(end / SAMPLE)) + 1)
    level = np.full_like(time, start_db)
    previous = start_db
    for edge, gain, tau in zip(edges, gains, taus):
        after = time >= edge
        level[after] = gain + (previous - gain) * np.exp(-(time[after] - edge) / tau)
        previous = gain
    phase = 2 * np.pi * F0 * time
    vout = amplitude_for(level) * (np.cos(phase - 0.9) + 0.1 * np.cos(3 * phase))
    return time, SOURCE * np.cos(phase + 0.2), vout


def settling(tau, step_db, tol_db=0.5):
    return 1e9 * tau * np.log(abs(step_db) / tol_db)


EDGES = [50e-9, 50e-9 + WINDOW, 50e-9 + 2 * WINDOW]
RANGES = ["hi", "lo", "hi"]


# Known answers

@pytest.mark.parametrize("taus", [(20e-9, 40e-9, 30e-9), (40e-9, 20e-9, 30e-9)])
def test_settling_per_edge_and_worst(taus):
    gains = [GAINS[selected] for selected in RANGES]
    time, vs, vout = output(EDGES, gains, taus)
    values = top.measure(time, vs, vout, EDGES, WINDOW, RANGES)
    expected = [settling(taus[0], -20 - 20), settling(taus[1], 15), settling(taus[2], 15)]
    for number, settle in enumerate(expected, start=1):
        # Settling is counted in whole carrier periods
        assert values[f"settle_edge_{number}_ns"] == pytest.approx(settle, abs=1e9 * PERIOD)
    assert values["settle_ns"] == max(values[f"settle_edge_{number}_ns"] for number in (1, 2, 3))
    assert values["settle_ns"] == pytest.approx(max(expected), abs=1e9 * PERIOD)


def test_gains_of_both_ranges():
    time, vs, vout = output(EDGES, [20.0, 5.0, 20.0], [20e-9] * 3)
    values = top.measure(time, vs, vout, EDGES, WINDOW, RANGES)
    assert values["gain_hi_db"] == pytest.approx(20.0, abs=1e-4)
    assert values["gain_lo_db"] == pytest.approx(5.0, abs=1e-4)


def test_gain_comes_from_the_last_high_window():
    time, vs, vout = output(EDGES, [19.0, 5.0, 20.0], [20e-9] * 3)
    assert top.measure(time, vs, vout, EDGES, WINDOW, RANGES)["gain_hi_db"] == pytest.approx(20.0, abs=1e-4)
    time, vs, vout = output(EDGES, [20.0, 5.0, 19.0], [20e-9] * 3)
    assert top.measure(time, vs, vout, EDGES, WINDOW, RANGES)["gain_hi_db"] == pytest.approx(19.0, abs=1e-4)


def test_wider_tolerance_settles_sooner():
    time, vs, vout = output(EDGES, [20.0, 5.0, 20.0], [20e-9, 40e-9, 30e-9])
    values = top.measure(time, vs, vout, EDGES, WINDOW, RANGES, tol_db=1.0)
    assert values["settle_edge_2_ns"] == pytest.approx(settling(40e-9, 15, 1.0), abs=1e9 * PERIOD)


def test_window_already_in_band_settles_at_once():
    time, vs, vout = output(EDGES[:2], [20.0, 20.2], [20e-9, 20e-9])
    values = top.measure(time, vs, vout, EDGES[:2], WINDOW, ["hi", "hi"])
    assert values["settle_edge_2_ns"] == 0
    assert "gain_lo_db" not in values


# Failures

def test_unsettled_window_fails_naming_it():
    time, vs, vout = output(EDGES, [20.0, 5.0, 20.0], [20e-9, 150e-9, 20e-9])
    with pytest.raises(MeasureError, match="window 2: .* not settled"):
        top.measure(time, vs, vout, EDGES, WINDOW, RANGES)


def test_dead_output_fails():
    time, vs, vout = output(EDGES, [20.0, 5.0, 20.0], [20e-9] * 3)
    with pytest.raises(MeasureError, match="no carrier at vout"):
        top.measure(time, vs, np.zeros_like(vout), EDGES, WINDOW, RANGES)


@pytest.mark.parametrize(
    "ranges, message",
    [(["hi", "lo"], "3 edges but 2 ranges"), (["hi", "mid", "hi"], "unknown range mid"), (["lo", "lo", "lo"], "no high-range")],
)
def test_bad_ranges_fail(ranges, message):
    time, vs, vout = output(EDGES, [20.0, 5.0, 20.0], [20e-9] * 3)
    with pytest.raises(MeasureError, match=message):
        top.measure(time, vs, vout, EDGES, WINDOW, ranges)


def test_window_past_the_end_fails():
    time, vs, vout = output(EDGES, [20.0, 5.0, 20.0], [20e-9] * 3)
    keep = time < EDGES[-1] + 0.9 * WINDOW
    with pytest.raises(MeasureError, match="window 3: .*outside the record"):
        top.measure(time[keep], vs[keep], vout[keep], EDGES, WINDOW, RANGES)


# Command line

def test_command_line(tmp_path, capsys):
    time, vs, vout = output(EDGES, [20.0, 5.0, 20.0], [20e-9, 25e-9, 30e-9])
    path = tmp_path / "top.txt"
    wrdata.write(path, "time", {"time": time, "vs": vs, "vout": vout})
    assert top.main([str(path), "--edges", "50n,450n,850n", "--window", "400n", "--ranges", "hi,lo,hi"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(lines) == ["settle_ns", "settle_edge_1_ns", "settle_edge_2_ns", "settle_edge_3_ns", "gain_hi_db", "gain_lo_db"]
    assert float(lines["gain_lo_db"]) == pytest.approx(5.0, abs=1e-4)


def test_command_line_names_the_unsettled_window(tmp_path, capsys):
    time, vs, vout = output(EDGES, [20.0, 5.0, 20.0], [20e-9, 20e-9, 150e-9])
    path = tmp_path / "top.txt"
    wrdata.write(path, "time", {"time": time, "vs": vs, "vout": vout})
    assert top.main([str(path), "--edges", "50n,450n,850n", "--window", "400n", "--ranges", "hi,lo,hi"]) == 1
    assert "window 3" in capsys.readouterr().err
